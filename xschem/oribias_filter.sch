v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {GATE FILTER WITH BYPASS} -400 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=vbn_raw}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=vbn}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=byp_a}
C {devices/ipin.sym} -400 -390 0 0 {name=p4 lab=byp_ab}
C {devices/ipin.sym} -400 -360 0 0 {name=p5 lab=pd_a}
C {devices/iopin.sym} -400 -330 0 0 {name=p6 lab=VSS}

T {RF, 8 x 500 um at 0.35 um, about 4 MOhm} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -450 0 0 {name=RF1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -480 0 1 {name=l1 lab=vbn_raw}
C {devices/lab_pin.sym} 0 -420 0 1 {name=l2 lab=rf1}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 -450 0 0 {name=RF2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -480 0 1 {name=l4 lab=rf1}
C {devices/lab_pin.sym} 100 -420 0 1 {name=l5 lab=rf2}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -450 0 0 {name=RF3 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -480 0 1 {name=l7 lab=rf2}
C {devices/lab_pin.sym} 200 -420 0 1 {name=l8 lab=rf3}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -450 0 0 {name=RF4 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -480 0 1 {name=l10 lab=rf3}
C {devices/lab_pin.sym} 300 -420 0 1 {name=l11 lab=rf4}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -450 0 0 {name=RF5 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -480 0 1 {name=l13 lab=rf4}
C {devices/lab_pin.sym} 400 -420 0 1 {name=l14 lab=rf5}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 -450 0 0 {name=RF6 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -480 0 1 {name=l16 lab=rf5}
C {devices/lab_pin.sym} 500 -420 0 1 {name=l17 lab=rf6}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -450 0 0 {name=RF7 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -480 0 1 {name=l19 lab=rf6}
C {devices/lab_pin.sym} 600 -420 0 1 {name=l20 lab=rf7}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -450 0 0 {name=RF8 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -480 0 1 {name=l22 lab=rf7}
C {devices/lab_pin.sym} 700 -420 0 1 {name=l23 lab=vbn}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l24 lab=VSS}

T {CF, two 50 x 50 um MIM, about 10 pF} 0 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=CF1 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -280 0 1 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 0 -220 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -250 0 0 {name=CF2 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -280 0 1 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l28 lab=VSS}
T {MIM rather than a MOS cap: an nfet at vbn near 0.7 V is only half inverted,
and the MIM sits above the mirrors at no area cost.} 160 -290 0 0 0.2 0.2 {}

T {BYPASS SWITCH WITH HALF-SIZE DUMMIES} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -50 0 0 {name=MSW W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l29 lab=vbn_raw}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l30 lab=byp_a}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l32 lab=VSS}
T {low-Vt NMOS: a PMOS half is off at vbn near 0.7 V, and a regular
NMOS stays open on a slow supply ramp until VDDA passes 1.5 V} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -50 0 0 {name=MDM1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l33 lab=vbn_raw}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l34 lab=byp_ab}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l35 lab=vbn_raw}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -50 0 0 {name=MDM2 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l38 lab=byp_ab}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l40 lab=VSS}

T {POWER-DOWN} 0 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MPD1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l41 lab=vbn}
C {devices/lab_pin.sym} -20 150 0 0 {name=l42 lab=pd_a}
C {devices/lab_pin.sym} 20 180 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MPD2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l45 lab=vbn_raw}
C {devices/lab_pin.sym} 280 150 0 0 {name=l46 lab=pd_a}
C {devices/lab_pin.sym} 320 180 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 320 150 0 1 {name=l48 lab=VSS}
T {L 0.5 keeps leakage off vbn} 360 130 0 0 0.2 0.2 {}

