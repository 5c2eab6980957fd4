v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -380 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=VCCD}
C {devices/iopin.sym} -400 -300 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 -280 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=MPinv W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l1 lab=inb}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l3 lab=VCCD}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l4 lab=VCCD}
T {MPinv 0.84/0.5: L 0.5 for leakage} -240 -145 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MNinv W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 70 0 1 {name=l5 lab=inb}
C {devices/lab_pin.sym} -320 100 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} -280 130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -280 100 0 1 {name=l8 lab=VSS}
T {MNinv 0.42/0.5: L 0.5 for leakage} -240 55 0 0 0.25 0.25 {}
C {devices/capa.sym} -300 300 0 0 {name=C_est_inb value=2f m=1}
C {devices/lab_pin.sym} -300 270 0 1 {name=l9 lab=inb}
C {devices/lab_pin.sym} -300 330 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPlatch W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l11 lab=q}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l12 lab=qb}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l14 lab=VDDA}
T {MPlatch 0.42/0.5: narrow so the input NMOS wins at ss} 260 -245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPlatchb W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l15 lab=qb}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l16 lab=q}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l18 lab=VDDA}
T {MPlatchb 0.42/0.5: narrow so the input NMOS wins at ss} 760 -245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNinb W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l19 lab=q}
C {devices/lab_pin.sym} 180 200 0 0 {name=l20 lab=inb}
C {devices/lab_pin.sym} 220 230 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l22 lab=VSS}
T {MNinb 2/0.5: 5x the latch PMOS at VCCD 1.62 V} 260 155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MNin W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 170 0 1 {name=l23 lab=qb}
C {devices/lab_pin.sym} 680 200 0 0 {name=l24 lab=in}
C {devices/lab_pin.sym} 720 230 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 720 200 0 1 {name=l26 lab=VSS}
T {MNin 2/0.5: 5x the latch PMOS at VCCD 1.62 V} 760 155 0 0 0.25 0.25 {}
C {devices/capa.sym} 200 450 0 0 {name=C_est_q value=2f m=1}
C {devices/lab_pin.sym} 200 420 0 1 {name=l27 lab=q}
C {devices/lab_pin.sym} 200 480 0 1 {name=l28 lab=VSS}
C {devices/capa.sym} 700 450 0 0 {name=C_est_qb value=2f m=1}
C {devices/lab_pin.sym} 700 420 0 1 {name=l29 lab=qb}
C {devices/lab_pin.sym} 700 480 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPdefault W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l31 lab=q}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l32 lab=VCCD}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l34 lab=VDDA}
T {MPdefault 0.42/1: weak pull-up, on only without VCCD} 1260 -245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNdefault W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l35 lab=qb}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l36 lab=q}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l38 lab=VSS}
T {MNdefault 0.42/1: weak pull-down, follows q} 1260 155 0 0 0.25 0.25 {}
T {MPdefault is gated by VCCD, so it pulls q high only while VCCD is absent.
With VCCD up its Vgs is -0.36 V at most and it leaks in the pA range.
MNdefault, gated by q, then clears qb so that out and outb agree.
It never carries static current.} 1200 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MPout W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l39 lab=out}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l40 lab=qb}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l42 lab=VDDA}
T {MPout 2/0.5: drives about 25 fF} 1760 -245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MNout W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l43 lab=out}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l44 lab=qb}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l46 lab=VSS}
T {MNout 1/0.5: drives about 25 fF} 1760 155 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MPoutb W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l47 lab=outb}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l48 lab=q}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l50 lab=VDDA}
T {MPoutb 2/0.5: drives about 25 fF} 2260 -245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MNoutb W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l51 lab=outb}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l52 lab=q}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l54 lab=VSS}
T {MNoutb 1/0.5: drives about 25 fF} 2260 155 0 0 0.25 0.25 {}
