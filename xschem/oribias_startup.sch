v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -760 -420 -580 -420 {}
N -580 -420 -400 -420 {}
N -400 -420 560 -420 {}
N -760 40 -580 40 {}
N -580 40 20 40 {}
N 20 40 560 40 {}
N 560 40 720 40 {}
N -580 -420 -580 -380 {}
N -400 -420 -400 -380 {}
N 560 -420 560 -370 {}
N -580 -120 -580 40 {}
N 20 -20 20 40 {}
N 560 -70 560 40 {}
N 720 -70 720 40 {}
N -580 -320 -580 -290 {}
N -580 -290 -580 -180 {}
N -400 -320 -400 -290 {}
N -580 -290 -400 -290 {}
N -400 -290 -100 -290 {}
N -100 -290 480 -290 {}
N -100 -290 -100 -200 {}
N -100 -200 -20 -200 {}
N 480 -340 480 -290 {}
N 480 -290 480 -100 {}
N 480 -100 520 -100 {}
N 480 -340 520 -340 {}
N 20 -260 20 -230 {}
N 20 -260 160 -260 {}
N 20 -170 20 -80 {}
N -760 -350 -620 -350 {}
N -760 -150 -620 -150 {}
N 560 -310 560 -280 {}
N 560 -180 720 -180 {}
N 720 -180 860 -180 {}
N 560 -180 560 -130 {}
N 720 -180 720 -130 {}
N 380 -220 500 -220 {}
N 500 -250 500 -220 {}
N 500 -250 520 -250 {}
N 500 -220 500 -160 {}
N 500 -160 640 -160 {}
N 640 -160 640 -100 {}
N 640 -100 680 -100 {}
C {devices/iopin.sym} 160 -260 0 0 {name=p1 lab=vp}
C {devices/ipin.sym} -760 -150 0 0 {name=p2 lab=vb}
C {devices/ipin.sym} 380 -220 0 0 {name=p3 lab=lowhd}
C {devices/opin.sym} 860 -180 0 0 {name=p4 lab=ok_a}
C {devices/ipin.sym} -760 -350 0 0 {name=p5 lab=pd_ab}
C {devices/iopin.sym} -760 -420 0 1 {name=p6 lab=VDDA}
C {devices/iopin.sym} -760 120 0 1 {name=p7 lab=VSS}
C {devices/iopin.sym} -760 40 0 1 {name=p8 lab=vss_su}
C {sky130_fd_pr/pfet_01v8.sym} -600 -350 0 0 {name=MPRE W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -350 0 0 {name=CX W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -150 0 0 {name=MSEN W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MINJ W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {long and narrow: 5 to 20 uA at every corner, so no PMOS leg runs away} 60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MEN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l11 lab=inj}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l12 lab=pd_ab}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l13 lab=vss_su}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l14 lab=VSS}
T {series enable, off in power-down} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -340 0 0 {name=MNP1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 -250 0 0 {name=MNP2 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 -100 0 0 {name=MNN1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MNN2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -350 0 1 {name=l101 lab=VDDA}
C {devices/lab_pin.sym} 560 -340 0 1 {name=l102 lab=VDDA}
C {devices/lab_pin.sym} 560 -250 0 1 {name=l103 lab=VDDA}
C {devices/lab_pin.sym} -580 -150 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l107 lab=VSS}
T {START-UP, INJECTOR AND RUN FLAG} -760 -620 0 0 0.4 0.4 {}
T {PRESET AND SUPPLY COUPLING} -760 -540 0 0 0.3 0.3 {}
T {presets x high in power-down, off when running} -760 -490 0 0 0.2 0.2 {}
T {MIM, 0.2 pF: x follows a supply ramp with en already high.
A MOS cap would lose its value with no bias across it.} -280 -380 0 0 0.2 0.2 {}
T {INJECTOR} -60 -540 0 0 0.3 0.3 {}
T {sensor: empties x within 0.4 us once vb nears 0.5 V.
Nothing pulls x up again while running, so the injector draws only leakage.} -560 -100 0 0 0.2 0.2 {}
T {RUN FLAG, ok_a = not x, not lowhd and not lowleg} 440 -540 0 0 0.3 0.3 {}
T {L 0.5 for leakage at ff, 85 C} 760 -60 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -250 -290 0 0 {name=l108 lab=x}
C {devices/lab_pin.sym} 560 -220 0 1 {name=ln1 lab=nor2}
C {devices/lab_pin.sym} 560 -180 0 1 {name=ln2 lab=ok_a}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MNP3 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=ln3 lab=nor2}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=ln4 lab=ok_a}
C {devices/lab_pin.sym} 980 -300 0 0 {name=ln5 lab=lowleg}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=ln6 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MNN3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=ln7 lab=ok_a}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=ln8 lab=vss_su}
C {devices/lab_pin.sym} 980 -100 0 0 {name=ln9 lab=lowleg}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=ln10 lab=VSS}
C {devices/ipin.sym} 380 -400 0 0 {name=p9 lab=lowleg}
C {devices/lab_pin.sym} 380 -400 0 1 {name=ln11 lab=lowleg}
T {third input: the leg check} 940 -380 0 0 0.2 0.2 {}
