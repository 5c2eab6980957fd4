v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -360 -260 -60 -260 {}
N -60 -260 20 -260 {}
N 20 -260 20 -180 {}
N -60 -260 -60 -60 {}
N -60 -60 -20 -60 {}
N 20 -120 20 -90 {}
N 220 -220 220 -150 {}
N 220 -150 220 -120 {}
N 220 -120 220 -90 {}
N 220 -220 540 -220 {}
N 540 -220 560 -220 {}
N 540 -220 540 -150 {}
N 540 -150 940 -150 {}
N 940 -150 940 -60 {}
N 940 -60 960 -60 {}
N 160 -60 180 -60 {}
N 160 -120 160 -60 {}
N 160 -120 220 -120 {}
N 60 -150 220 -150 {}
N 220 -150 480 -150 {}
N 480 -150 480 -90 {}
N 380 -60 440 -60 {}
N -360 0 20 0 {}
N 20 0 220 0 {}
N 220 0 480 0 {}
N 20 -30 20 0 {}
N 220 -30 220 0 {}
N 480 -30 480 0 {}
N 480 0 1000 0 {}
N 1000 -30 1000 0 {}
N 1000 -90 1040 -90 {}
N 1040 -90 1040 0 {}
N 1000 0 1040 0 {}
C {devices/iopin.sym} -360 -260 0 1 {name=p1 lab=vbn_raw}
C {devices/iopin.sym} 560 -220 0 0 {name=p2 lab=vbc}
C {devices/ipin.sym} 380 -60 0 0 {name=p3 lab=pd_a}
C {devices/iopin.sym} -360 0 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MB W=20 L=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 -150 0 1 {name=MC W=20 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=MD W=3 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 -60 0 0 {name=MPD W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 480 -60 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 -60 0 0 {name=CD W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -60 0 1 {name=l5 lab=VSS}
T {WIDE-SWING CASCODE BIAS} -360 -420 0 0 0.4 0.4 {}
T {BIAS BRANCH, 10 uA IN AT vbn_raw} -360 -350 0 0 0.3 0.3 {}
T {two output units' cascode, four 5 x 2 um fingers} -360 -170 0 0 0.2 0.2 {}
T {two output units' bottom device, four 5 x 8 um fingers,
so the branch matches the array finger for finger} -360 -110 0 0 0.2 0.2 {}
T {CASCODE GATE, 10 uA IN AT vbc} 160 -350 0 0 0.3 0.3 {}
T {W/L 0.5 puts every bottom device 0.2 to 0.3 V into saturation.
18 um2 of gate, because its flicker noise reaches the outputs.} 160 -310 0 0 0.2 0.2 {}
T {vbc to VSS in power-down turns every output off} 580 -80 0 0 0.2 0.2 {}
T {MOS cap, about 0.85 pF. The diode alone holds vbc
at 10 to 15 kOhm, too weak for the kick of the bypass release (R33)} 900 30 0 0 0.2 0.2 {}
