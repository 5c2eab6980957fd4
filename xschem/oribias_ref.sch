v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -600 -140 -600 {}
N -140 -600 20 -600 {}
N 20 -600 220 -600 {}
N 220 -600 860 -600 {}
N 860 -600 1020 -600 {}
N 1020 -600 1560 -600 {}
N 1560 -600 1720 -600 {}
N 1720 -600 2200 -600 {}
N 2200 -600 2420 -600 {}
N -140 -600 -140 -550 {}
N 20 -600 20 -550 {}
N 220 -600 220 -550 {}
N 860 -600 860 -550 {}
N 1020 -600 1020 -550 {}
N 1560 -600 1560 -550 {}
N 1720 -600 1720 -550 {}
N 2200 -600 2200 -550 {}
N 2420 -600 2420 -550 {}
N -300 0 0 0 {}
N 0 0 20 0 {}
N 20 0 220 0 {}
N 220 0 520 0 {}
N 520 0 660 0 {}
N 660 0 700 0 {}
N 1580 -80 1720 -80 {}
N 1720 -80 2200 -80 {}
N 2200 -80 2420 -80 {}
N 1720 -170 1720 -80 {}
N 2200 -170 2200 -80 {}
N 2420 -170 2420 -80 {}
N -300 -470 -140 -470 {}
N -140 -470 -40 -470 {}
N -40 -470 20 -470 {}
N 20 -470 160 -470 {}
N 160 -470 800 -470 {}
N 800 -470 960 -470 {}
N 960 -470 1220 -470 {}
N 1220 -470 1400 -470 {}
N -140 -490 -140 -470 {}
N -40 -520 -20 -520 {}
N -40 -520 -40 -470 {}
N 20 -490 20 -470 {}
N 20 -470 20 -410 {}
N 160 -520 180 -520 {}
N 160 -520 160 -470 {}
N 800 -520 820 -520 {}
N 800 -520 800 -470 {}
N 960 -520 980 -520 {}
N 960 -520 960 -470 {}
N 1220 -470 1220 -410 {}
N 1400 -470 1400 -410 {}
N -300 -520 -180 -520 {}
N 220 -490 220 -430 {}
N 220 -430 220 -410 {}
N 220 -430 460 -430 {}
N 460 -430 660 -430 {}
N 660 -430 760 -430 {}
N 460 -430 460 -200 {}
N 460 -200 480 -200 {}
N 660 -430 660 -330 {}
N 560 -300 620 -300 {}
N 860 -490 860 -420 {}
N 860 -420 920 -420 {}
N 1020 -490 1020 -420 {}
N 1020 -420 1080 -420 {}
N -300 -380 -20 -380 {}
N 20 -350 20 -340 {}
N 20 -340 20 -320 {}
N -300 -340 20 -340 {}
N 20 -340 140 -340 {}
N 140 -380 140 -340 {}
N 140 -380 180 -380 {}
N 20 -260 20 -250 {}
N 20 -190 20 -180 {}
N 20 -120 20 -110 {}
N 20 -50 20 0 {}
N 0 -290 0 -220 {}
N 0 -220 0 -150 {}
N 0 -150 0 -80 {}
N 0 -80 0 0 {}
N 220 -350 220 0 {}
N 520 -170 520 0 {}
N 660 -270 660 0 {}
N 1220 -350 1220 -320 {}
N 1220 -320 1400 -320 {}
N 1400 -350 1400 -320 {}
N 1400 -320 1560 -320 {}
N 1560 -470 1560 -320 {}
N 1560 -490 1560 -470 {}
N 1560 -470 1660 -470 {}
N 1660 -470 2140 -470 {}
N 1660 -520 1680 -520 {}
N 1660 -520 1660 -470 {}
N 2140 -520 2160 -520 {}
N 2140 -520 2140 -470 {}
N 1140 -380 1180 -380 {}
N 1720 -490 1720 -450 {}
N 1720 -450 1720 -430 {}
N 1720 -370 1720 -260 {}
N 1720 -260 1720 -230 {}
N 1660 -200 1680 -200 {}
N 1660 -260 1660 -200 {}
N 1660 -260 1720 -260 {}
N 1720 -260 2140 -260 {}
N 2140 -260 2140 -200 {}
N 2140 -200 2160 -200 {}
N 2200 -490 2200 -300 {}
N 2200 -300 2200 -230 {}
N 2200 -300 2420 -300 {}
N 2420 -300 2520 -300 {}
N 2420 -490 2420 -300 {}
N 2420 -300 2420 -230 {}
N 2320 -140 2360 -140 {}
N 2360 -200 2360 -140 {}
N 2360 -200 2380 -200 {}
C {devices/iopin.sym} 920 -420 0 0 {name=p1 lab=ib1}
C {devices/iopin.sym} 1080 -420 0 0 {name=p2 lab=ib2}
C {devices/iopin.sym} -300 -470 0 1 {name=p3 lab=vp}
C {devices/iopin.sym} -300 -340 0 1 {name=p4 lab=vb}
C {devices/opin.sym} 2520 -300 0 0 {name=p5 lab=lowhd}
C {devices/iopin.sym} 760 -430 0 0 {name=p6 lab=a}
C {devices/ipin.sym} -300 -380 0 0 {name=p7 lab=ag}
C {devices/ipin.sym} 560 -300 0 0 {name=p8 lab=pd_a}
C {devices/ipin.sym} -300 -520 0 0 {name=p9 lab=pd_ab}
C {devices/ipin.sym} 1140 -380 0 0 {name=p14 lab=byp_a}
C {devices/ipin.sym} 2320 -140 0 0 {name=p13 lab=byp_ab}
C {devices/iopin.sym} -300 -600 0 1 {name=p10 lab=VDDA}
C {devices/iopin.sym} -300 0 0 1 {name=p11 lab=VSS}
C {devices/iopin.sym} 1580 -80 0 1 {name=p12 lab=vss_su}
C {sky130_fd_pr/pfet_01v8.sym} -160 -520 0 0 {name=MPU W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -520 0 0 {name=M3 W=40 L=4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -520 0 0 {name=M4 W=40 L=4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -520 0 0 {name=M5 W=40 L=4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -520 0 0 {name=M6 W=40 L=4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -380 0 0 {name=M2 W=20 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -380 0 0 {name=M1 W=20 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 -290 0 0 {name=RS1 L=56.85 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 -220 0 0 {name=RS2 L=56.85 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 -150 0 0 {name=RS3 L=56.85 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 -80 0 0 {name=RS4 L=56.85 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=CC W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 -300 0 0 {name=MPA W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -380 0 0 {name=MGN W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -380 2 1 {name=MGP W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -520 0 0 {name=MGU W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -520 0 0 {name=M11 W=10 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -400 0 0 {name=M12 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=M13 W=5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 -520 0 0 {name=M9 W=8.5 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -200 0 0 {name=M10 W=5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=MDL W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -520 0 0 {name=MHD W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 1360 -380 0 0 {name=l3 lab=byp_ab}
C {devices/lab_pin.sym} 1520 -520 0 0 {name=l4 lab=byp_a}
C {devices/lab_pin.sym} 1720 -450 0 1 {name=l5 lab=hdcopy}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l6 lab=hdcopy}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l7 lab=vb}
C {devices/lab_pin.sym} 2380 -520 0 0 {name=l8 lab=pd_ab}
C {devices/lab_pin.sym} -140 -520 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 220 -520 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 860 -520 0 1 {name=l12 lab=VDDA}
C {devices/lab_pin.sym} 1020 -520 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 1400 -380 0 1 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 1560 -520 0 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 1720 -520 0 1 {name=l16 lab=VDDA}
C {devices/lab_pin.sym} 2200 -520 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 2420 -520 0 1 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2200 -200 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l25 lab=VSS}
T {THRESHOLD-VOLTAGE REFERENCE, I = VGS(M1) / RS} -300 -840 0 0 0.4 0.4 {}
T {PMOS MIRROR} -160 -760 0 0 0.3 0.3 {}
T {L 4 for 1% line regulation, W/L 10 keeps VSG near 0.85 V at ss} -160 -700 0 0 0.2 0.2 {}
T {M5, M6 feed the cascode bias, 10 uA each} 820 -700 0 0 0.2 0.2 {}
T {CORE} -300 -200 0 0 0.3 0.3 {}
T {wide low-Vt follower, leaves M2 0.2 V at ss and 1.62 V} -300 -290 0 0 0.2 0.2 {}
T {W/L 10 at 10 uA, VGS near 0.51 V at tt} 240 -310 0 0 0.2 0.2 {}
T {RS, 4 bars of 1.41 x 56.85 um, about 52 kOhm for 10 uA} 150 -140 0 0 0.2 0.2 {}
T {MOS cap, 0.8 pF dominant pole on node a} 500 -110 0 0 0.2 0.2 {}
T {POWER-DOWN} 760 -330 0 0 0.3 0.3 {}
T {regular Vt, L 0.5 and up for leakage} 760 -290 0 0 0.2 0.2 {}
T {HEADROOM DETECTOR} 1120 -760 0 0 0.3 0.3 {}
T {vpd follows vp while the bypass is closed and is pulled to VDDA from the release on.
Opening MGN and MGP leaves the detector's gate charge on vpd, so the release does not kick vp.
MGN passes vp at a low supply, MGP near VDDA, where MGN's body effect leaves it nearly off.
L 1 keeps their leakage into vp small once open.} 1120 -290 0 0 0.2 0.2 {}
T {0.85 of one M3 finger: M11 sits near triode at ss, 1.62 V,
so 0.9 left 4% of margin and mismatch could hold ok_a low} 2100 -700 0 0 0.2 0.2 {}
T {one M4 finger} 1680 -640 0 0 0.2 0.2 {}
T {gate on vb: holds M11's drain near node a (vb + VSG), so M11 carries what M4 delivers} 1760 -350 0 0 0.2 0.2 {}
T {mirrors M4's copy onto lowhd} 1780 -140 0 0 0.2 0.2 {}
T {lowhd stays high while M4 delivers less than 0.85 of M3's current (a supply still too low),
so ok_a waits for regulation. The detector runs only while the bypass is closed.
From the release on M9 and M11 are off and MDL holds lowhd low, so it draws only leakage.} 1640 -40 0 0 0.2 0.2 {}
