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

T {RF, 40 bars of 0.35 x 99.2 um in series, about 4 MOhm} 0 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -850 0 0 {name=RF1 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -880 0 1 {name=lrf1 lab=vbn_raw}
C {devices/lab_pin.sym} 0 -820 0 1 {name=lrf2 lab=rf1}
C {devices/lab_pin.sym} -20 -850 0 0 {name=lrf3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -850 0 0 {name=RF2 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -880 0 1 {name=lrf4 lab=rf1}
C {devices/lab_pin.sym} 100 -820 0 1 {name=lrf5 lab=rf2}
C {devices/lab_pin.sym} 80 -850 0 0 {name=lrf6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -850 0 0 {name=RF3 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -880 0 1 {name=lrf7 lab=rf2}
C {devices/lab_pin.sym} 200 -820 0 1 {name=lrf8 lab=rf3}
C {devices/lab_pin.sym} 180 -850 0 0 {name=lrf9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -850 0 0 {name=RF4 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -880 0 1 {name=lrf10 lab=rf3}
C {devices/lab_pin.sym} 300 -820 0 1 {name=lrf11 lab=rf4}
C {devices/lab_pin.sym} 280 -850 0 0 {name=lrf12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -850 0 0 {name=RF5 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -880 0 1 {name=lrf13 lab=rf4}
C {devices/lab_pin.sym} 400 -820 0 1 {name=lrf14 lab=rf5}
C {devices/lab_pin.sym} 380 -850 0 0 {name=lrf15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -850 0 0 {name=RF6 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -880 0 1 {name=lrf16 lab=rf5}
C {devices/lab_pin.sym} 500 -820 0 1 {name=lrf17 lab=rf6}
C {devices/lab_pin.sym} 480 -850 0 0 {name=lrf18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -850 0 0 {name=RF7 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -880 0 1 {name=lrf19 lab=rf6}
C {devices/lab_pin.sym} 600 -820 0 1 {name=lrf20 lab=rf7}
C {devices/lab_pin.sym} 580 -850 0 0 {name=lrf21 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -850 0 0 {name=RF8 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -880 0 1 {name=lrf22 lab=rf7}
C {devices/lab_pin.sym} 700 -820 0 1 {name=lrf23 lab=rf8}
C {devices/lab_pin.sym} 680 -850 0 0 {name=lrf24 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -750 0 0 {name=RF9 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -780 0 1 {name=lrf25 lab=rf8}
C {devices/lab_pin.sym} 0 -720 0 1 {name=lrf26 lab=rf9}
C {devices/lab_pin.sym} -20 -750 0 0 {name=lrf27 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -750 0 0 {name=RF10 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -780 0 1 {name=lrf28 lab=rf9}
C {devices/lab_pin.sym} 100 -720 0 1 {name=lrf29 lab=rf10}
C {devices/lab_pin.sym} 80 -750 0 0 {name=lrf30 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -750 0 0 {name=RF11 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -780 0 1 {name=lrf31 lab=rf10}
C {devices/lab_pin.sym} 200 -720 0 1 {name=lrf32 lab=rf11}
C {devices/lab_pin.sym} 180 -750 0 0 {name=lrf33 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -750 0 0 {name=RF12 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -780 0 1 {name=lrf34 lab=rf11}
C {devices/lab_pin.sym} 300 -720 0 1 {name=lrf35 lab=rf12}
C {devices/lab_pin.sym} 280 -750 0 0 {name=lrf36 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -750 0 0 {name=RF13 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -780 0 1 {name=lrf37 lab=rf12}
C {devices/lab_pin.sym} 400 -720 0 1 {name=lrf38 lab=rf13}
C {devices/lab_pin.sym} 380 -750 0 0 {name=lrf39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -750 0 0 {name=RF14 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -780 0 1 {name=lrf40 lab=rf13}
C {devices/lab_pin.sym} 500 -720 0 1 {name=lrf41 lab=rf14}
C {devices/lab_pin.sym} 480 -750 0 0 {name=lrf42 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -750 0 0 {name=RF15 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -780 0 1 {name=lrf43 lab=rf14}
C {devices/lab_pin.sym} 600 -720 0 1 {name=lrf44 lab=rf15}
C {devices/lab_pin.sym} 580 -750 0 0 {name=lrf45 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -750 0 0 {name=RF16 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -780 0 1 {name=lrf46 lab=rf15}
C {devices/lab_pin.sym} 700 -720 0 1 {name=lrf47 lab=rf16}
C {devices/lab_pin.sym} 680 -750 0 0 {name=lrf48 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -650 0 0 {name=RF17 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -680 0 1 {name=lrf49 lab=rf16}
C {devices/lab_pin.sym} 0 -620 0 1 {name=lrf50 lab=rf17}
C {devices/lab_pin.sym} -20 -650 0 0 {name=lrf51 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -650 0 0 {name=RF18 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -680 0 1 {name=lrf52 lab=rf17}
C {devices/lab_pin.sym} 100 -620 0 1 {name=lrf53 lab=rf18}
C {devices/lab_pin.sym} 80 -650 0 0 {name=lrf54 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -650 0 0 {name=RF19 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -680 0 1 {name=lrf55 lab=rf18}
C {devices/lab_pin.sym} 200 -620 0 1 {name=lrf56 lab=rf19}
C {devices/lab_pin.sym} 180 -650 0 0 {name=lrf57 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -650 0 0 {name=RF20 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -680 0 1 {name=lrf58 lab=rf19}
C {devices/lab_pin.sym} 300 -620 0 1 {name=lrf59 lab=rf20}
C {devices/lab_pin.sym} 280 -650 0 0 {name=lrf60 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -650 0 0 {name=RF21 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -680 0 1 {name=lrf61 lab=rf20}
C {devices/lab_pin.sym} 400 -620 0 1 {name=lrf62 lab=rf21}
C {devices/lab_pin.sym} 380 -650 0 0 {name=lrf63 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -650 0 0 {name=RF22 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -680 0 1 {name=lrf64 lab=rf21}
C {devices/lab_pin.sym} 500 -620 0 1 {name=lrf65 lab=rf22}
C {devices/lab_pin.sym} 480 -650 0 0 {name=lrf66 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -650 0 0 {name=RF23 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -680 0 1 {name=lrf67 lab=rf22}
C {devices/lab_pin.sym} 600 -620 0 1 {name=lrf68 lab=rf23}
C {devices/lab_pin.sym} 580 -650 0 0 {name=lrf69 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -650 0 0 {name=RF24 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -680 0 1 {name=lrf70 lab=rf23}
C {devices/lab_pin.sym} 700 -620 0 1 {name=lrf71 lab=rf24}
C {devices/lab_pin.sym} 680 -650 0 0 {name=lrf72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -550 0 0 {name=RF25 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -580 0 1 {name=lrf73 lab=rf24}
C {devices/lab_pin.sym} 0 -520 0 1 {name=lrf74 lab=rf25}
C {devices/lab_pin.sym} -20 -550 0 0 {name=lrf75 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -550 0 0 {name=RF26 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -580 0 1 {name=lrf76 lab=rf25}
C {devices/lab_pin.sym} 100 -520 0 1 {name=lrf77 lab=rf26}
C {devices/lab_pin.sym} 80 -550 0 0 {name=lrf78 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -550 0 0 {name=RF27 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -580 0 1 {name=lrf79 lab=rf26}
C {devices/lab_pin.sym} 200 -520 0 1 {name=lrf80 lab=rf27}
C {devices/lab_pin.sym} 180 -550 0 0 {name=lrf81 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -550 0 0 {name=RF28 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -580 0 1 {name=lrf82 lab=rf27}
C {devices/lab_pin.sym} 300 -520 0 1 {name=lrf83 lab=rf28}
C {devices/lab_pin.sym} 280 -550 0 0 {name=lrf84 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -550 0 0 {name=RF29 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -580 0 1 {name=lrf85 lab=rf28}
C {devices/lab_pin.sym} 400 -520 0 1 {name=lrf86 lab=rf29}
C {devices/lab_pin.sym} 380 -550 0 0 {name=lrf87 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -550 0 0 {name=RF30 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -580 0 1 {name=lrf88 lab=rf29}
C {devices/lab_pin.sym} 500 -520 0 1 {name=lrf89 lab=rf30}
C {devices/lab_pin.sym} 480 -550 0 0 {name=lrf90 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -550 0 0 {name=RF31 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -580 0 1 {name=lrf91 lab=rf30}
C {devices/lab_pin.sym} 600 -520 0 1 {name=lrf92 lab=rf31}
C {devices/lab_pin.sym} 580 -550 0 0 {name=lrf93 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -550 0 0 {name=RF32 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -580 0 1 {name=lrf94 lab=rf31}
C {devices/lab_pin.sym} 700 -520 0 1 {name=lrf95 lab=rf32}
C {devices/lab_pin.sym} 680 -550 0 0 {name=lrf96 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -450 0 0 {name=RF33 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -480 0 1 {name=lrf97 lab=rf32}
C {devices/lab_pin.sym} 0 -420 0 1 {name=lrf98 lab=rf33}
C {devices/lab_pin.sym} -20 -450 0 0 {name=lrf99 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -450 0 0 {name=RF34 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -480 0 1 {name=lrf100 lab=rf33}
C {devices/lab_pin.sym} 100 -420 0 1 {name=lrf101 lab=rf34}
C {devices/lab_pin.sym} 80 -450 0 0 {name=lrf102 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -450 0 0 {name=RF35 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -480 0 1 {name=lrf103 lab=rf34}
C {devices/lab_pin.sym} 200 -420 0 1 {name=lrf104 lab=rf35}
C {devices/lab_pin.sym} 180 -450 0 0 {name=lrf105 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -450 0 0 {name=RF36 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -480 0 1 {name=lrf106 lab=rf35}
C {devices/lab_pin.sym} 300 -420 0 1 {name=lrf107 lab=rf36}
C {devices/lab_pin.sym} 280 -450 0 0 {name=lrf108 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -450 0 0 {name=RF37 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -480 0 1 {name=lrf109 lab=rf36}
C {devices/lab_pin.sym} 400 -420 0 1 {name=lrf110 lab=rf37}
C {devices/lab_pin.sym} 380 -450 0 0 {name=lrf111 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -450 0 0 {name=RF38 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -480 0 1 {name=lrf112 lab=rf37}
C {devices/lab_pin.sym} 500 -420 0 1 {name=lrf113 lab=rf38}
C {devices/lab_pin.sym} 480 -450 0 0 {name=lrf114 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -450 0 0 {name=RF39 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -480 0 1 {name=lrf115 lab=rf38}
C {devices/lab_pin.sym} 600 -420 0 1 {name=lrf116 lab=rf39}
C {devices/lab_pin.sym} 580 -450 0 0 {name=lrf117 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -450 0 0 {name=RF40 L=99.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -480 0 1 {name=lrf118 lab=rf39}
C {devices/lab_pin.sym} 700 -420 0 1 {name=lrf119 lab=vbn}
C {devices/lab_pin.sym} 680 -450 0 0 {name=lrf120 lab=VSS}

T {CF, six 28.87 x 28.87 um MIM units (the kit generator stops at 30 um), about 10 pF} 0 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=CF1 W=28.87 L=28.87 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -280 0 1 {name=lcf1 lab=vbn}
C {devices/lab_pin.sym} 0 -220 0 1 {name=lcf2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -250 0 0 {name=CF2 W=28.87 L=28.87 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -280 0 1 {name=lcf3 lab=vbn}
C {devices/lab_pin.sym} 100 -220 0 1 {name=lcf4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -250 0 0 {name=CF3 W=28.87 L=28.87 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -280 0 1 {name=lcf5 lab=vbn}
C {devices/lab_pin.sym} 200 -220 0 1 {name=lcf6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -250 0 0 {name=CF4 W=28.87 L=28.87 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -280 0 1 {name=lcf7 lab=vbn}
C {devices/lab_pin.sym} 300 -220 0 1 {name=lcf8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -250 0 0 {name=CF5 W=28.87 L=28.87 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -280 0 1 {name=lcf9 lab=vbn}
C {devices/lab_pin.sym} 400 -220 0 1 {name=lcf10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -250 0 0 {name=CF6 W=28.87 L=28.87 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -280 0 1 {name=lcf11 lab=vbn}
C {devices/lab_pin.sym} 500 -220 0 1 {name=lcf12 lab=VSS}
T {MIM rather than a MOS cap: an nfet at vbn near 0.7 V is only half inverted,
and the MIM sits above the mirrors at no area cost.} 620 -290 0 0 0.2 0.2 {}

T {BYPASS SWITCH WITH CHARGE DUMMIES} 0 -150 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -50 0 0 {name=MDM2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l38 lab=byp_ab}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l40 lab=VSS}
T {byp_ab rises about 1 ns before byp_a falls, so both dummies fill while
MSW still conducts, and MSW's own charge leaves mostly into the diode
node vbn_raw. MDM2 is sized for zero net charge on CF: at W = 4 vbn
stepped 0.43 mV up at the release (+0.46% at tt).} 300 -130 0 0 0.2 0.2 {}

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

