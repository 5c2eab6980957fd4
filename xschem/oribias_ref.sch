v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {THRESHOLD-VOLTAGE REFERENCE, I = VGS(M1) / RS} -400 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=ib1}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=ib2}
C {devices/iopin.sym} -400 -420 0 0 {name=p3 lab=vp}
C {devices/iopin.sym} -400 -390 0 0 {name=p4 lab=vb}
C {devices/opin.sym} -400 -360 0 0 {name=p5 lab=lowhd}
C {devices/iopin.sym} -400 -330 0 0 {name=p6 lab=a}
C {devices/ipin.sym} -400 -300 0 0 {name=p7 lab=ag}
C {devices/ipin.sym} -400 -270 0 0 {name=p8 lab=pd_a}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=pd_ab}
C {devices/ipin.sym} -400 -232 0 0 {name=p14 lab=byp_a}
C {devices/ipin.sym} -400 -225 0 0 {name=p13 lab=byp_ab}
C {devices/iopin.sym} -400 -210 0 0 {name=p10 lab=VDDA}
C {devices/iopin.sym} -400 -180 0 0 {name=p11 lab=VSS}
C {devices/iopin.sym} -400 -150 0 0 {name=p12 lab=vss_su}

T {PMOS MIRROR} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=M3 W=40 L=4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l2 lab=vp}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l3 lab=vp}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l4 lab=VDDA}
T {L 4 for 1% line regulation, W/L 10 keeps VSG near 0.85 V at ss} 60 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -450 0 0 {name=M4 W=40 L=4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l6 lab=vp}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l7 lab=a}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -450 0 0 {name=M5 W=40 L=4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l10 lab=vp}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l11 lab=ib1}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -450 0 0 {name=M6 W=40 L=4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -480 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l14 lab=vp}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l15 lab=ib2}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l16 lab=VDDA}
T {M5, M6 feed the cascode bias, 10 uA each} 600 -520 0 0 0.2 0.2 {}

T {CORE} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M2 W=20 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l17 lab=vp}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 lab=ag}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l19 lab=vb}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l20 lab=VSS}
T {wide low-Vt follower, leaves M2 0.2 V at ss and 1.62 V} 60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=M1 W=20 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l21 lab=a}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l22 lab=vb}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l24 lab=VSS}
T {W/L 10 at 10 uA, VGS near 0.51 V at tt} 360 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -200 0 0 {name=RS1 L=56.85 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l25 lab=vb}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l26 lab=rs1}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -200 0 0 {name=RS2 L=56.85 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l28 lab=rs1}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l29 lab=rs2}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -200 0 0 {name=RS3 L=56.85 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l31 lab=rs2}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l32 lab=rs3}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 -200 0 0 {name=RS4 L=56.85 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l34 lab=rs3}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l36 lab=VSS}
T {RS, 4 bars of 1.41 x 56.85 um, about 52 kOhm for 10 uA} 600 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=CC W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l38 lab=a}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l40 lab=VSS}
T {MOS cap, 0.8 pF dominant pole on node a} 1160 -250 0 0 0.2 0.2 {}

T {HEADROOM DETECTOR} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -120 0 0 {name=MGN W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l100 lab=vp}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l101 lab=byp_a}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l102 lab=vpd}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=MGP W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l104 lab=vpd}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l105 lab=byp_ab}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l106 lab=vp}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l107 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MGU W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l108 lab=VDDA}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l109 lab=byp_a}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l110 lab=vpd}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l111 lab=VDDA}
T {vpd follows vp while the bypass is closed and is pulled to VDDA from the release on.
Opening MGN and MGP leaves the detector's gate charge on vpd, so the release does not kick vp.
MGN passes vp at a low supply, MGP near VDDA, where MGN's body effect leaves it nearly off.
L 1 keeps their leakage into vp small once open.} 60 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=M9 W=8.5 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} -20 100 0 0 {name=l42 lab=vpd}
C {devices/lab_pin.sym} 20 130 0 1 {name=l43 lab=lowhd}
C {devices/lab_pin.sym} 20 100 0 1 {name=l44 lab=VDDA}
T {0.85 of one M3 finger: M11 sits near triode at ss, 1.62 V,
so 0.9 left 4% of margin and mismatch could hold ok_a low} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=M11 W=10 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l112 lab=VDDA}
C {devices/lab_pin.sym} 280 100 0 0 {name=l113 lab=vpd}
C {devices/lab_pin.sym} 320 130 0 1 {name=l114 lab=hdcopy}
C {devices/lab_pin.sym} 320 100 0 1 {name=l115 lab=VDDA}
T {one M4 finger} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M12 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l116 lab=hdcopy}
C {devices/lab_pin.sym} 280 200 0 0 {name=l117 lab=vb}
C {devices/lab_pin.sym} 320 230 0 1 {name=l118 lab=hdmir}
C {devices/lab_pin.sym} 320 200 0 1 {name=l119 lab=hdcopy}
T {gate on vb: holds M11's drain near node a (vb + VSG), so M11 carries what M4 delivers} 360 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M13 W=5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l120 lab=hdmir}
C {devices/lab_pin.sym} 280 400 0 0 {name=l121 lab=hdmir}
C {devices/lab_pin.sym} 320 430 0 1 {name=l122 lab=vss_su}
C {devices/lab_pin.sym} 320 400 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M10 W=5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l45 lab=lowhd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l46 lab=hdmir}
C {devices/lab_pin.sym} 20 430 0 1 {name=l47 lab=vss_su}
C {devices/lab_pin.sym} 20 400 0 1 {name=l48 lab=VSS}
T {mirrors M4's copy onto lowhd} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MDL W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=l124 lab=lowhd}
C {devices/lab_pin.sym} -20 550 0 0 {name=l125 lab=byp_ab}
C {devices/lab_pin.sym} 20 580 0 1 {name=l126 lab=vss_su}
C {devices/lab_pin.sym} 20 550 0 1 {name=l127 lab=VSS}
T {lowhd stays high while M4 delivers less than 0.85 of M3's current (a supply still too low),
so ok_a waits for regulation. The detector runs only while the bypass is closed.
From the release on M9 and M11 are off and MDL holds lowhd low, so it draws only leakage.} 300 500 0 0 0.2 0.2 {}

T {POWER-DOWN} 600 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MPU W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 580 100 0 0 {name=l50 lab=pd_ab}
C {devices/lab_pin.sym} 620 130 0 1 {name=l51 lab=vp}
C {devices/lab_pin.sym} 620 100 0 1 {name=l52 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MPA W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l53 lab=a}
C {devices/lab_pin.sym} 780 100 0 0 {name=l54 lab=pd_a}
C {devices/lab_pin.sym} 820 130 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MHD W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 980 100 0 0 {name=l58 lab=pd_ab}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l59 lab=lowhd}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l60 lab=VDDA}
T {regular Vt, L 0.5 and up for leakage} 600 150 0 0 0.2 0.2 {}

