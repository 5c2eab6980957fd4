v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -230 20 -180 {}
N 20 -230 100 -230 {}
N 20 -120 20 -90 {}
N 20 -30 20 0 {}
N -100 0 20 0 {}
N 20 0 60 0 {}
N -100 -150 -20 -150 {}
N -100 -60 -20 -60 {}
C {devices/iopin.sym} 100 -230 0 0 {name=p1 lab=iout}
C {devices/ipin.sym} -100 -60 0 0 {name=p2 lab=vbn}
C {devices/ipin.sym} -100 -150 0 0 {name=p3 lab=vbc}
C {devices/iopin.sym} -100 0 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MC W=40 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MB W=40 L=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 lab=VSS}
T {cascode, W/L 20 keeps Vdsat near 0.1 V, L 2 for output resistance} 100 -190 0 0 0.2 0.2 {}
T {two units, W/L 5 at 20 uA: low gm for noise, 320 um2 of gate for matching} 100 -100 0 0 0.2 0.2 {}
