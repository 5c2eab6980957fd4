v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -1280 -200 -1280 {}
N -200 -1280 -200 -1160 {}
N -200 -1160 -30 -1160 {}
N 30 -1160 70 -1160 {}
N 130 -1160 170 -1160 {}
N 230 -1160 270 -1160 {}
N 330 -1160 370 -1160 {}
N 430 -1160 470 -1160 {}
N 530 -1160 570 -1160 {}
N 630 -1160 670 -1160 {}
N 0 -1140 100 -1140 {}
N 100 -1140 200 -1140 {}
N 200 -1140 300 -1140 {}
N 300 -1140 400 -1140 {}
N 400 -1140 500 -1140 {}
N 500 -1140 600 -1140 {}
N 600 -1140 700 -1140 {}
N 730 -1160 750 -1160 {}
N 750 -1160 750 -1010 {}
N 730 -1010 750 -1010 {}
N 630 -1010 670 -1010 {}
N 530 -1010 570 -1010 {}
N 430 -1010 470 -1010 {}
N 330 -1010 370 -1010 {}
N 230 -1010 270 -1010 {}
N 130 -1010 170 -1010 {}
N 30 -1010 70 -1010 {}
N 0 -990 100 -990 {}
N 100 -990 200 -990 {}
N 200 -990 300 -990 {}
N 300 -990 400 -990 {}
N 400 -990 500 -990 {}
N 500 -990 600 -990 {}
N 600 -990 700 -990 {}
N -50 -1010 -30 -1010 {}
N -50 -1010 -50 -860 {}
N -50 -860 -30 -860 {}
N 30 -860 70 -860 {}
N 130 -860 170 -860 {}
N 230 -860 270 -860 {}
N 330 -860 370 -860 {}
N 430 -860 470 -860 {}
N 530 -860 570 -860 {}
N 630 -860 670 -860 {}
N 0 -840 100 -840 {}
N 100 -840 200 -840 {}
N 200 -840 300 -840 {}
N 300 -840 400 -840 {}
N 400 -840 500 -840 {}
N 500 -840 600 -840 {}
N 600 -840 700 -840 {}
N 730 -860 750 -860 {}
N 750 -860 750 -710 {}
N 730 -710 750 -710 {}
N 630 -710 670 -710 {}
N 530 -710 570 -710 {}
N 430 -710 470 -710 {}
N 330 -710 370 -710 {}
N 230 -710 270 -710 {}
N 130 -710 170 -710 {}
N 30 -710 70 -710 {}
N 0 -690 100 -690 {}
N 100 -690 200 -690 {}
N 200 -690 300 -690 {}
N 300 -690 400 -690 {}
N 400 -690 500 -690 {}
N 500 -690 600 -690 {}
N 600 -690 700 -690 {}
N -50 -710 -30 -710 {}
N -50 -710 -50 -560 {}
N -50 -560 -30 -560 {}
N 30 -560 70 -560 {}
N 130 -560 170 -560 {}
N 230 -560 270 -560 {}
N 330 -560 370 -560 {}
N 430 -560 470 -560 {}
N 530 -560 570 -560 {}
N 630 -560 670 -560 {}
N 0 -540 100 -540 {}
N 100 -540 200 -540 {}
N 200 -540 300 -540 {}
N 300 -540 400 -540 {}
N 400 -540 500 -540 {}
N 500 -540 600 -540 {}
N 600 -540 700 -540 {}
N 730 -560 900 -560 {}
N 900 -560 900 -240 {}
N 900 -240 900 -170 {}
N -200 -1160 -200 -400 {}
N -200 -400 -200 -110 {}
N -200 -400 -80 -400 {}
N -80 -400 160 -400 {}
N 160 -400 160 -360 {}
N -80 -400 -80 -360 {}
N 160 -300 160 -240 {}
N 160 -240 420 -240 {}
N 420 -240 580 -240 {}
N 580 -240 900 -240 {}
N 900 -240 1940 -240 {}
N 420 -300 420 -240 {}
N 580 -240 580 -140 {}
N 840 -170 840 -130 {}
N 840 -70 840 0 {}
N 840 -170 900 -170 {}
N -400 0 -200 0 {}
N -200 0 580 0 {}
N 580 0 840 0 {}
N -200 -50 -200 0 {}
N 580 -80 580 0 {}
C {devices/iopin.sym} -400 -1280 0 1 {name=p1 lab=vbn_raw}
C {devices/iopin.sym} 1940 -240 0 0 {name=p2 lab=vbn}
C {devices/ipin.sym} -400 -330 0 0 {name=p3 lab=byp_a}
C {devices/ipin.sym} -400 -290 0 0 {name=p4 lab=byp_ab}
C {devices/ipin.sym} -400 -250 0 0 {name=p5 lab=pd_a}
C {devices/iopin.sym} -400 0 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1160 3 0 {name=RF1 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -1160 3 0 {name=RF2 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -1160 3 0 {name=RF3 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -1160 3 0 {name=RF4 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -1160 3 0 {name=RF5 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -1160 3 0 {name=RF6 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -1160 3 0 {name=RF7 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -1160 3 0 {name=RF8 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -1140 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -1010 1 1 {name=RF9 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -1010 1 1 {name=RF10 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -1010 1 1 {name=RF11 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -1010 1 1 {name=RF12 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -1010 1 1 {name=RF13 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -1010 1 1 {name=RF14 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -1010 1 1 {name=RF15 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1010 1 1 {name=RF16 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -990 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -860 3 0 {name=RF17 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -860 3 0 {name=RF18 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -860 3 0 {name=RF19 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -860 3 0 {name=RF20 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -860 3 0 {name=RF21 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -860 3 0 {name=RF22 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -860 3 0 {name=RF23 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -860 3 0 {name=RF24 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -840 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -710 1 1 {name=RF25 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -710 1 1 {name=RF26 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -710 1 1 {name=RF27 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -710 1 1 {name=RF28 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -710 1 1 {name=RF29 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -710 1 1 {name=RF30 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -710 1 1 {name=RF31 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -710 1 1 {name=RF32 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -690 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -560 3 0 {name=RF33 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -560 3 0 {name=RF34 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -560 3 0 {name=RF35 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -560 3 0 {name=RF36 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -560 3 0 {name=RF37 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -560 3 0 {name=RF38 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -560 3 0 {name=RF39 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -560 3 0 {name=RF40 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -540 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -330 0 0 {name=MDM1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -330 0 0 {name=MSW W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -330 0 0 {name=MDM2 W=3.5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l6 lab=vbn_raw}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l8 lab=byp_a}
C {devices/lab_pin.sym} -120 -330 0 0 {name=l9 lab=byp_ab}
C {devices/lab_pin.sym} 380 -330 0 0 {name=l10 lab=byp_ab}
C {sky130_fd_pr/nfet_01v8.sym} -220 -80 0 0 {name=MPD2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 -110 0 0 {name=MPD1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 -80 0 0 {name=l11 lab=pd_a}
C {devices/lab_pin.sym} 540 -110 0 0 {name=l12 lab=pd_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -100 0 0 {name=CF1 W=28.87 L=28.87 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 160 -330 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -200 -80 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 580 -110 0 1 {name=l17 lab=VSS}
T {GATE FILTER WITH BYPASS} -400 -1400 0 0 0.4 0.4 {}
T {RF, 40 bars of 0.35 x 99.2 um in series, about 4 MOhm} -40 -1340 0 0 0.3 0.3 {}
T {CF, one 28.87 x 28.87 um MIM unit (the kit generator stops at 30 um), about 1.7 pF} 840 -420 0 0 0.3 0.3 {}
T {MIM rather than a MOS cap: an nfet at vbn near 0.7 V is only half inverted,
and the MIM sits above the mirrors at no area cost.
The array's gates on vbn hold about 18 pF at code 3 and 14 pF at code 7 (R51),
so one unit brings R_F C_total near today's value.} 840 -380 0 0 0.2 0.2 {}
T {BYPASS SWITCH WITH CHARGE DUMMIES} -100 -500 0 0 0.3 0.3 {}
T {low-Vt NMOS: a PMOS half is off at vbn near 0.7 V, and a regular
NMOS stays open on a slow supply ramp until VDDA passes 1.5 V} -100 -460 0 0 0.2 0.2 {}
T {byp_ab rises about 1 ns before byp_a falls, so both dummies fill while
MSW still conducts. MDM2 is sized on the extracted core, where the byp
lines' wiring slows their edges and more of MSW's charge reaches CF: at
W = 1 um vbn stepped 0.44 mV down there (-0.47% at tt). The schematic
alone reads +0.14% at W = 3.5 um.} 180 -200 0 0 0.2 0.2 {}
T {POWER-DOWN} -140 -170 0 0 0.3 0.3 {}
T {L 0.5 keeps leakage off vbn} -140 -140 0 0 0.2 0.2 {}
