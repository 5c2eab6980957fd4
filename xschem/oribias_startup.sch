v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START-UP, INJECTOR AND RUN FLAG} -400 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=vp}
C {devices/ipin.sym} -400 -450 0 0 {name=p2 lab=vb}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=lowhd}
C {devices/opin.sym} -400 -390 0 0 {name=p4 lab=ok_a}
C {devices/ipin.sym} -400 -360 0 0 {name=p5 lab=pd_ab}
C {devices/iopin.sym} -400 -330 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=VSS}
C {devices/iopin.sym} -400 -270 0 0 {name=p8 lab=vss_su}

T {PRESET AND SUPPLY COUPLING} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=MPRE W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l2 lab=pd_ab}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l3 lab=x}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l4 lab=VDDA}
T {presets x high in power-down, off when running} 60 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -450 0 0 {name=CX W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -480 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 300 -420 0 1 {name=l6 lab=x}
T {MIM, 0.2 pF: x follows a supply ramp with en already high.
A MOS cap would lose its value with no bias across it.} 340 -500 0 0 0.2 0.2 {}

T {INJECTOR} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MINJ W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l7 lab=vp}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l8 lab=x}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l9 lab=inj}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l10 lab=VSS}
T {long and narrow: 5 to 20 uA at every corner, so no PMOS leg runs away} 60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MEN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l11 lab=inj}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l12 lab=pd_ab}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l13 lab=vss_su}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l14 lab=VSS}
T {series enable, off in power-down} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=MSEN W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l15 lab=x}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l16b lab=vb}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l17 lab=vss_su}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l18 lab=VSS}
T {sensor: empties x within 0.4 us once vb nears 0.5 V.
Nothing pulls x up again while running, so the injector draws only leakage.} 360 -250 0 0 0.2 0.2 {}

T {RUN FLAG, ok_a = not x and not lowhd} 0 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MNP1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} -20 150 0 0 {name=l20 lab=x}
C {devices/lab_pin.sym} 20 180 0 1 {name=l21 lab=nor}
C {devices/lab_pin.sym} 20 150 0 1 {name=l22 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MNP2 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l23 lab=nor}
C {devices/lab_pin.sym} -20 300 0 0 {name=l24 lab=lowhd}
C {devices/lab_pin.sym} 20 330 0 1 {name=l25 lab=ok_a}
C {devices/lab_pin.sym} 20 300 0 1 {name=l26 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNN1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l27 lab=ok_a}
C {devices/lab_pin.sym} 280 300 0 0 {name=l28 lab=x}
C {devices/lab_pin.sym} 320 330 0 1 {name=l29 lab=vss_su}
C {devices/lab_pin.sym} 320 300 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MNN2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l31 lab=ok_a}
C {devices/lab_pin.sym} 480 300 0 0 {name=l32 lab=lowhd}
C {devices/lab_pin.sym} 520 330 0 1 {name=l33 lab=vss_su}
C {devices/lab_pin.sym} 520 300 0 1 {name=l34 lab=VSS}
T {L 0.5 for leakage at ff, 85 C} 300 350 0 0 0.2 0.2 {}

