v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WIDE-SWING CASCODE BIAS} -400 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=vbn_raw}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=vbc}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=pd_a}
C {devices/iopin.sym} -400 -390 0 0 {name=p4 lab=VSS}

T {BIAS BRANCH, 10 uA IN AT vbn_raw} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=MC W=20 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l1 lab=vbn_raw}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l2 lab=vbc}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l4 lab=VSS}
T {one unit of the output cascode} 60 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MB W=20 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=vbn_raw}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
T {one unit of the output bottom device, W/L 2.5 per unit
keeps gm low for noise} 60 -350 0 0 0.2 0.2 {}

T {CASCODE GATE, 10 uA IN AT vbc} 400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -450 0 0 {name=MD W=3 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l9 lab=vbc}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l10 lab=vbc}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l12 lab=VSS}
T {W/L 0.5 puts every bottom device 0.2 to 0.3 V into saturation.
18 um2 of gate, because its flicker noise reaches the outputs.} 460 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MPD W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l13 lab=vbc}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l14 lab=pd_a}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l16 lab=VSS}
T {vbc to VSS in power-down turns every output off} 460 -280 0 0 0.2 0.2 {}

