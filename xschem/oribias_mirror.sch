v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -300 20 -180 {}
N 20 -120 20 -90 {}
N 20 -90 20 -60 {}
N -100 -180 -100 -150 {}
N -100 -150 -100 -120 {}
N -100 -270 -100 -240 {}
N 440 -300 440 -180 {}
N 440 -120 440 -90 {}
N 440 -90 440 -60 {}
N 320 -180 320 -150 {}
N 320 -150 320 -120 {}
N 320 -270 320 -240 {}
N 860 -300 860 -180 {}
N 860 -120 860 -90 {}
N 860 -90 860 -60 {}
N 740 -180 740 -150 {}
N 740 -150 740 -120 {}
N 740 -270 740 -240 {}
N 1280 -300 1280 -180 {}
N 1280 -120 1280 -90 {}
N 1280 -90 1280 -60 {}
N 1160 -180 1160 -150 {}
N 1160 -150 1160 -120 {}
N 1160 -270 1160 -240 {}
N -100 -150 -60 -150 {}
N -60 -150 -20 -150 {}
N 320 -150 360 -150 {}
N 360 -150 400 -150 {}
N 740 -150 780 -150 {}
N 780 -150 820 -150 {}
N 1160 -150 1200 -150 {}
N 1200 -150 1240 -150 {}
N 20 0 1280 0 {}
N 20 -300 1380 -300 {}
N -200 0 20 0 {}
C {devices/iopin.sym} 1380 -300 0 0 {name=p1 lab=iout}
C {devices/ipin.sym} -340 -420 0 0 {name=p2 lab=vbn}
C {devices/ipin.sym} -340 -460 0 0 {name=p3 lab=vbc}
C {devices/ipin.sym} -340 -380 0 0 {name=p4 lab=off_u}
C {devices/ipin.sym} -340 -340 0 0 {name=p5 lab=off_1}
C {devices/ipin.sym} -340 -300 0 0 {name=p6 lab=off_2}
C {devices/ipin.sym} -340 -260 0 0 {name=p7 lab=off_4}
C {devices/iopin.sym} -340 -500 0 1 {name=p8 lab=VDDA}
C {devices/iopin.sym} -200 0 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MCU W=10 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -30 0 0 {name=MBU W=10 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=mu}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -20 -30 0 0 {name=l4 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -210 0 0 {name=MSPU W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 -90 0 0 {name=MSNU W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 -270 0 0 {name=l5 lab=vbc}
C {devices/lab_pin.sym} -100 -210 0 1 {name=l6 lab=VDDA}
C {devices/lab_pin.sym} -100 -90 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -140 -210 0 0 {name=l9 lab=off_u}
C {devices/lab_pin.sym} -140 -90 0 0 {name=l10 lab=off_u}
C {sky130_fd_pr/nfet_01v8.sym} 420 -150 0 0 {name=MC1 W=10 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -30 0 0 {name=MB1 W=10 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -90 0 1 {name=l11 lab=m1}
C {devices/lab_pin.sym} 440 -150 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l14 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -210 0 0 {name=MSP1 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -90 0 0 {name=MSN1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l15 lab=vbc}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l16 lab=VDDA}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 280 -210 0 0 {name=l19 lab=off_1}
C {devices/lab_pin.sym} 280 -90 0 0 {name=l20 lab=off_1}
C {sky130_fd_pr/nfet_01v8.sym} 840 -150 0 0 {name=MC2 W=20 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 -30 0 0 {name=MB2 W=20 L=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -90 0 1 {name=l21 lab=m2}
C {devices/lab_pin.sym} 860 -150 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l24 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -210 0 0 {name=MSP2 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 -90 0 0 {name=MSN2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -270 0 0 {name=l25 lab=vbc}
C {devices/lab_pin.sym} 740 -210 0 1 {name=l26 lab=VDDA}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 700 -210 0 0 {name=l29 lab=off_2}
C {devices/lab_pin.sym} 700 -90 0 0 {name=l30 lab=off_2}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -150 0 0 {name=MC4 W=40 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -30 0 0 {name=MB4 W=40 L=8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -90 0 1 {name=l31 lab=m4}
C {devices/lab_pin.sym} 1280 -150 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l34 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -210 0 0 {name=MSP4 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -90 0 0 {name=MSN4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -270 0 0 {name=l35 lab=vbc}
C {devices/lab_pin.sym} 1160 -210 0 1 {name=l36 lab=VDDA}
C {devices/lab_pin.sym} 1160 -90 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1160 -60 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1120 -210 0 0 {name=l39 lab=off_4}
C {devices/lab_pin.sym} 1120 -90 0 0 {name=l40 lab=off_4}
C {devices/lab_wire.sym} -60 -150 0 0 {name=l100 lab=cu}
C {devices/lab_wire.sym} 360 -150 0 0 {name=l101 lab=c1}
C {devices/lab_wire.sym} 780 -150 0 0 {name=l102 lab=c2}
C {devices/lab_wire.sym} 1200 -150 0 0 {name=l103 lab=c4}
T {CASCODED OUTPUT MIRROR, EIGHT 5 uA UNITS} -340 -720 0 0 0.4 0.4 {}
T {I = 5 uA x (code + 1): the unit U conducts whenever off_u is low, groups 1, 2 and 4 follow off_1, off_2, off_4} -340 -660 0 0 0.2 0.2 {}
T {A unit is two 5 x 8 um bottom fingers and two 5 x 2 um cascode fingers, the bias
branch's density, so every conducting unit carries 5 uA. Its halves sit about the array's centre (R44).} -340 -620 0 0 0.2 0.2 {}
T {Each group keeps its own mid node. A shared one would let an off group's
bottom devices conduct through an on group's cascode.} -340 -570 0 0 0.2 0.2 {}
T {GROUP SWITCHES ON THE CASCODE GATES} 280 -560 0 0 0.3 0.3 {}
T {The bottom gates stay on vbn, so compliance does not change with the code.
The PMOS passes vbc with VSG = vbc whatever VDDA is, where a lone NMOS
would starve on a slow ramp at ss (R52). MSN holds an off line at VSS.} 280 -520 0 0 0.2 0.2 {}
T {off high (the shifter's power-down state) turns the group off} 280 -440 0 0 0.2 0.2 {}
T {Switches are small because they move only a cascode gate's charge.
L 0.5 keeps their leakage off the gate lines.} 1000 -440 0 0 0.2 0.2 {}
T {always-on unit} 40 -250 0 0 0.2 0.2 {}
T {group 1, 1 unit} 460 -250 0 0 0.2 0.2 {}
T {group 2, 2 units} 880 -250 0 0 0.2 0.2 {}
T {group 4, 4 units} 1300 -250 0 0 0.2 0.2 {}
T {cascode, W/L 5 a unit at 5 uA keeps Vdsat near 0.1 V, L 2 for output resistance} 1380 -170 0 0 0.2 0.2 {}
T {W/L 1.25 a unit at 5 uA: low gm for noise, 80 um2 of gate a unit for matching} 1380 -50 0 0 0.2 0.2 {}
