v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 -600 20 -600 {}
N 20 -600 220 -600 {}
N 220 -600 860 -600 {}
N 860 -600 1020 -600 {}
N 1720 -600 2200 -600 {}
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
N 860 -420 920 -420 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=M13 W=5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 -520 0 0 {name=M9 W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -200 0 0 {name=M10 W=5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=MDL W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -520 0 0 {name=MHD W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 1360 -380 0 0 {name=l3 lab=byp_ab}
C {devices/lab_pin.sym} 1520 -520 0 0 {name=l4 lab=byp_a}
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
T {POWER-DOWN, PULLS TO vddh SO NOTHING BYPASSES THE HEADER} 760 -330 0 0 0.3 0.3 {}
T {regular Vt, L 0.5 and up for leakage} 760 -290 0 0 0.2 0.2 {}
T {HEADROOM DETECTOR GATE} 1120 -660 0 0 0.3 0.3 {}
T {vpd follows vp while the bypass is closed and is pulled to VDDA from the release on.
Opening MGN and MGP leaves the detector's gate charge on vpd, so the release does not kick vp.
MGN passes vp at a low supply, MGP near VDDA, where MGN's body effect leaves it nearly off.
L 1 keeps their leakage into vp small once open.} 1120 -290 0 0 0.2 0.2 {}
T {one M4 finger} 1680 -640 0 0 0.2 0.2 {}
T {compares M11's copy with M9} 1780 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -600 0 1 {name=ln1 lab=vddh}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=ln2 lab=vddh}
C {devices/lab_pin.sym} 1560 -600 0 1 {name=ln3 lab=VDDA}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=ln4 lab=vddh}
C {devices/lab_pin.sym} 860 -490 0 1 {name=ln5 lab=n5}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=ln6 lab=n6}
C {devices/lab_pin.sym} 860 -420 0 0 {name=ln7 lab=ib1}
C {devices/lab_pin.sym} 1020 -420 0 0 {name=ln8 lab=ib2}
C {devices/lab_pin.sym} 1720 -490 0 1 {name=ln9 lab=h}
C {devices/lab_pin.sym} 1720 -260 0 1 {name=ln10 lab=d13}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -160 -900 0 0 {name=MHDR W=120 L=1 nf=12 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -140 -930 0 1 {name=ln11 lab=VDDA}
C {devices/lab_pin.sym} -140 -870 0 1 {name=ln12 lab=vddh}
C {devices/lab_pin.sym} -180 -900 0 0 {name=ln13 lab=pd_a}
C {devices/lab_pin.sym} -140 -900 0 1 {name=ln14 lab=VDDA}
T {HEADER} -300 -1040 0 0 0.3 0.3 {}
T {high Vt, off in power-down, so VDDA never sits across the low-Vt PMOS; about 8 mV on at ss} -120 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -900 0 0 {name=M5C W=40 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -930 0 1 {name=ln15 lab=n5}
C {devices/lab_pin.sym} 860 -870 0 1 {name=ln16 lab=ib1}
C {devices/lab_pin.sym} 820 -900 0 0 {name=ln17 lab=vpc}
C {devices/lab_pin.sym} 860 -900 0 1 {name=ln18 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -900 0 0 {name=M6C W=40 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -930 0 1 {name=ln19 lab=n6}
C {devices/lab_pin.sym} 1020 -870 0 1 {name=ln20 lab=ib2}
C {devices/lab_pin.sym} 980 -900 0 0 {name=ln21 lab=vpc}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=ln22 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -900 0 0 {name=MPC W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=ln23 lab=vddh}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=ln24 lab=vpc}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=ln25 lab=vpc}
C {devices/lab_pin.sym} 1220 -900 0 1 {name=ln26 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -780 0 0 {name=MPCS W=10 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -810 0 1 {name=ln27 lab=vpc}
C {devices/lab_pin.sym} 1220 -750 0 1 {name=ln28 lab=VSS}
C {devices/lab_pin.sym} 1180 -780 0 0 {name=ln29 lab=vb}
C {devices/lab_pin.sym} 1220 -780 0 1 {name=ln30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -780 0 0 {name=MPCP W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -810 0 1 {name=ln31 lab=vpc}
C {devices/lab_pin.sym} 1380 -750 0 1 {name=ln32 lab=VSS}
C {devices/lab_pin.sym} 1340 -780 0 0 {name=ln33 lab=pd_a}
C {devices/lab_pin.sym} 1380 -780 0 1 {name=ln34 lab=VSS}
T {LEG CASCODES} 800 -1040 0 0 0.3 0.3 {}
T {vpc diode at about 20 times the legs' density, so M5 and M6 keep 0.45 V at ss, 1.62 V.
Its sink sits on vb, so it starts with the reference. L 8 holds the sink's current
while vpc follows VDDA, which keeps the legs' VSD and so their current flat.
vpc sits at VSS in power-down, so the legs conduct at once.} 1420 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -440 0 0 {name=M14 W=5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -470 0 1 {name=ln35 lab=h}
C {devices/lab_pin.sym} 2720 -410 0 1 {name=ln36 lab=s}
C {devices/lab_pin.sym} 2680 -440 0 0 {name=ln37 lab=h}
C {devices/lab_pin.sym} 2720 -440 0 1 {name=ln38 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 -440 0 0 {name=M15 W=5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2880 -470 0 1 {name=ln39 lab=d15}
C {devices/lab_pin.sym} 2880 -410 0 1 {name=ln40 lab=s}
C {devices/lab_pin.sym} 2840 -440 0 0 {name=ln41 lab=h}
C {devices/lab_pin.sym} 2880 -440 0 1 {name=ln42 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3020 -440 0 0 {name=M12 W=40 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3040 -470 0 1 {name=ln43 lab=vddh}
C {devices/lab_pin.sym} 3040 -410 0 1 {name=ln44 lab=s}
C {devices/lab_pin.sym} 3000 -440 0 0 {name=ln45 lab=ag}
C {devices/lab_pin.sym} 3040 -440 0 1 {name=ln46 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 -300 0 0 {name=MT W=20 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2880 -330 0 1 {name=ln47 lab=s}
C {devices/lab_pin.sym} 2880 -270 0 1 {name=ln48 lab=t}
C {devices/lab_pin.sym} 2840 -300 0 0 {name=ln49 lab=vb}
C {devices/lab_pin.sym} 2880 -300 0 1 {name=ln50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2860 -180 0 0 {name=MTS W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -210 0 1 {name=ln51 lab=t}
C {devices/lab_pin.sym} 2880 -150 0 1 {name=ln52 lab=vss_su}
C {devices/lab_pin.sym} 2840 -180 0 0 {name=ln53 lab=byp_a}
C {devices/lab_pin.sym} 2880 -180 0 1 {name=ln54 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 -560 0 0 {name=M16 W=80 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3200 -590 0 1 {name=ln55 lab=vdet}
C {devices/lab_pin.sym} 3200 -530 0 1 {name=ln56 lab=d15}
C {devices/lab_pin.sym} 3160 -560 0 0 {name=ln57 lab=d15}
C {devices/lab_pin.sym} 3200 -560 0 1 {name=ln58 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3340 -560 0 0 {name=M17 W=80 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3360 -590 0 1 {name=ln59 lab=vdet}
C {devices/lab_pin.sym} 3360 -530 0 1 {name=ln60 lab=d13}
C {devices/lab_pin.sym} 3320 -560 0 0 {name=ln61 lab=d15}
C {devices/lab_pin.sym} 3360 -560 0 1 {name=ln62 lab=VDDA}
T {REFERENCE CHECK, M4 COPIED AT NODE a} 2700 -760 0 0 0.3 0.3 {}
T {M12 runs at M2's current per square and M14 at four times it, both on source s,
so h sits 40 to 50 mV above node a and M11 starves before M4 does.
The tail copies M1 on vb and so carries four M11 currents, as M1 carries M4's.
M15 copies M11 out, M16 and M17 turn it round onto M13, and M10 compares it with 0.8 of an M3 finger (M9).} 2700 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -560 0 0 {name=M6R W=10 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 -590 0 1 {name=ln63 lab=vddh}
C {devices/lab_pin.sym} 3720 -530 0 1 {name=ln64 lab=r6}
C {devices/lab_pin.sym} 3680 -560 0 0 {name=ln65 lab=vpd}
C {devices/lab_pin.sym} 3720 -560 0 1 {name=ln66 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -440 0 0 {name=M6CR W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 -470 0 1 {name=ln67 lab=r6}
C {devices/lab_pin.sym} 3720 -410 0 1 {name=ln68 lab=rleg}
C {devices/lab_pin.sym} 3680 -440 0 0 {name=ln69 lab=vpc}
C {devices/lab_pin.sym} 3720 -440 0 1 {name=ln70 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -200 0 0 {name=MDR W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -230 0 1 {name=ln71 lab=rleg}
C {devices/lab_pin.sym} 3720 -170 0 1 {name=ln72 lab=vss_su}
C {devices/lab_pin.sym} 3680 -200 0 0 {name=ln73 lab=rleg}
C {devices/lab_pin.sym} 3720 -200 0 1 {name=ln74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3860 -200 0 0 {name=MDR2 W=0.84 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3880 -230 0 1 {name=ln75 lab=lowleg}
C {devices/lab_pin.sym} 3880 -170 0 1 {name=ln76 lab=vss_su}
C {devices/lab_pin.sym} 3840 -200 0 0 {name=ln77 lab=rleg}
C {devices/lab_pin.sym} 3880 -200 0 1 {name=ln78 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4020 -560 0 0 {name=M9B W=8.5 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4040 -590 0 1 {name=ln79 lab=vddh}
C {devices/lab_pin.sym} 4040 -530 0 1 {name=ln80 lab=lowleg}
C {devices/lab_pin.sym} 4000 -560 0 0 {name=ln81 lab=vpd}
C {devices/lab_pin.sym} 4040 -560 0 1 {name=ln82 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 4020 -200 0 0 {name=MDL2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4040 -230 0 1 {name=ln83 lab=lowleg}
C {devices/lab_pin.sym} 4040 -170 0 1 {name=ln84 lab=vss_su}
C {devices/lab_pin.sym} 4000 -200 0 0 {name=ln85 lab=byp_ab}
C {devices/lab_pin.sym} 4040 -200 0 1 {name=ln86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4180 -560 0 0 {name=MHL W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4200 -590 0 1 {name=ln87 lab=vddh}
C {devices/lab_pin.sym} 4200 -530 0 1 {name=ln88 lab=lowleg}
C {devices/lab_pin.sym} 4160 -560 0 0 {name=ln89 lab=pd_ab}
C {devices/lab_pin.sym} 4200 -560 0 1 {name=ln90 lab=VDDA}
T {LEG CHECK, M6 AND M6C REPLICA} 3700 -760 0 0 0.3 0.3 {}
T {One finger of M6 and M6C into a narrow, long copy of MD, so the replica's drain
sits above vbc and starves before the legs do. lowleg stays high until
the replica delivers more than M9B, a copy of M3.} 3700 -700 0 0 0.2 0.2 {}
C {devices/opin.sym} 4400 -300 0 0 {name=p15 lab=lowleg}
T {lowhd and lowleg stay high until both checks pass. The checks run only while the bypass is closed.
From the release on their PMOS gates sit at VDDA, above vddh, and MDL and MDL2 hold the flags low,
so they draw only leakage.} 1640 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1660 -470 0 1 {name=ln99 lab=vpd}
C {sky130_fd_pr/pfet_01v8.sym} 3260 -900 0 0 {name=MDS W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 -930 0 1 {name=ln100 lab=vddh}
C {devices/lab_pin.sym} 3280 -870 0 1 {name=ln101 lab=vdet}
C {devices/lab_pin.sym} 3240 -900 0 0 {name=ln102 lab=byp_ab}
C {devices/lab_pin.sym} 3280 -900 0 1 {name=ln103 lab=VDDA}
T {regular Vt, opens at the release, so the low-Vt M16 and M17 cannot leak into d13 once the checks stop} 3320 -960 0 0 0.2 0.2 {}
