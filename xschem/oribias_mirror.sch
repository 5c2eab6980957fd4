v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=iout}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=vbn}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=vbc}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MC W=40 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=iout}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=vbc}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
T {cascode, W/L 20 keeps Vdsat near 0.1 V, L 2 for output resistance} 60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MB W=40 L=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {two units, W/L 5 at 20 uA: low gm for noise, 320 um2 of gate for matching} 60 70 0 0 0.2 0.2 {}
