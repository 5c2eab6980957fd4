v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -560 -400 -320 -400 {}
N -320 -400 -320 -350 {}
N -560 -240 -380 -240 {}
N -380 -320 -380 -240 {}
N -380 -320 -360 -320 {}
N -380 -240 -380 -160 {}
N -380 -160 -360 -160 {}
N -320 -290 -320 -240 {}
N -320 -240 -320 -190 {}
N -320 -240 -200 -240 {}
N -200 -240 -200 -160 {}
N -200 -160 60 -160 {}
N -200 -160 -200 -110 {}
N 100 -290 100 -270 {}
N 100 -270 100 -230 {}
N 100 -230 100 -200 {}
N 100 -200 100 -190 {}
N 360 -290 360 -250 {}
N 360 -250 360 -230 {}
N 360 -230 360 -210 {}
N 360 -210 360 -190 {}
N 140 -320 160 -320 {}
N 160 -320 160 -250 {}
N 160 -250 360 -250 {}
N 300 -320 320 -320 {}
N 300 -320 300 -270 {}
N 100 -270 300 -270 {}
N 100 -200 100 -190 {}
N 100 -200 160 -200 {}
N 160 -200 160 -110 {}
N 360 -230 440 -230 {}
N 440 -230 440 -110 {}
N -80 -290 -80 -270 {}
N -80 -270 20 -270 {}
N 20 -270 100 -270 {}
N 440 -230 540 -230 {}
N 540 -230 540 -190 {}
N 540 -230 640 -230 {}
N 640 -320 640 -230 {}
N 640 -320 660 -320 {}
N 640 -230 640 -160 {}
N 640 -160 660 -160 {}
N 700 -290 700 -240 {}
N 700 -240 700 -190 {}
N 700 -240 840 -240 {}
N 980 -320 1000 -320 {}
N 980 -320 980 -240 {}
N 980 -240 980 -160 {}
N 980 -160 1000 -160 {}
N 1040 -290 1040 -240 {}
N 1040 -240 1040 -190 {}
N 1040 -240 1180 -240 {}
N -560 -460 -80 -460 {}
N -80 -460 100 -460 {}
N 100 -460 360 -460 {}
N 360 -460 700 -460 {}
N 700 -460 1040 -460 {}
N 100 -460 100 -350 {}
N 360 -460 360 -350 {}
N -80 -460 -80 -350 {}
N 700 -460 700 -350 {}
N 1040 -460 1040 -350 {}
N -560 0 -320 0 {}
N -320 0 -200 0 {}
N -200 0 100 0 {}
N 100 0 160 0 {}
N 160 0 360 0 {}
N 360 0 440 0 {}
N 440 0 540 0 {}
N 540 0 700 0 {}
N 700 0 1040 0 {}
N -320 -130 -320 0 {}
N 100 -130 100 0 {}
N 360 -130 360 0 {}
N 540 -130 540 0 {}
N 700 -130 700 0 {}
N 1040 -130 1040 0 {}
N -200 -50 -200 0 {}
N 160 -50 160 0 {}
N 440 -50 440 0 {}
C {devices/ipin.sym} -560 -240 0 0 {name=p1 lab=in}
C {devices/opin.sym} 840 -240 0 0 {name=p2 lab=out}
C {devices/opin.sym} 1180 -240 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -560 -400 0 1 {name=p4 lab=VCCD}
C {devices/iopin.sym} -560 -460 0 1 {name=p5 lab=VDDA}
C {devices/iopin.sym} -560 0 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -340 -320 0 0 {name=MPinv W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -340 -160 0 0 {name=MNinv W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} -200 -80 0 0 {name=C_est_inb value=2f m=1}
C {sky130_fd_pr/pfet_01v8.sym} 120 -320 0 1 {name=MPlatch W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 340 -320 0 0 {name=MPlatchb W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -120 -20 0 0 {name=MNclr W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -200 -240 0 1 {name=l19 lab=inb}
C {devices/lab_pin.sym} -100 -50 0 1 {name=l20 lab=inb}
C {devices/lab_pin.sym} -140 -20 0 0 {name=l21 lab=q}
C {devices/lab_pin.sym} -100 -20 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -100 10 0 1 {name=l23 lab=VSS}
T {MNclr 0.42/4: without VCCD the input inverter leaves inb near a PMOS threshold, which
holds MNinb partly on against the default for hundreds of us at sf, -40 C; q clears inb.
Long, so MPinv still wins when in falls} -520 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -160 0 0 {name=MNinb W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 340 -160 0 0 {name=MNin W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l2 lab=q}
C {devices/lab_pin.sym} 360 -210 0 1 {name=l3 lab=qb}
C {devices/capa.sym} 160 -80 0 0 {name=C_est_q value=2f m=1}
C {devices/capa.sym} 440 -80 0 0 {name=C_est_qb value=2f m=1}
C {sky130_fd_pr/pfet_01v8.sym} -100 -320 0 0 {name=MPdefault W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 520 -160 0 0 {name=MNdefault W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l4 lab=q}
C {devices/lab_pin.sym} -120 -320 0 0 {name=l5 lab=VCCD}
C {sky130_fd_pr/pfet_01v8.sym} 680 -320 0 0 {name=MPout W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 680 -160 0 0 {name=MNout W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -320 0 0 {name=MPoutb W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -160 0 0 {name=MNoutb W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l6 lab=q}
C {devices/lab_pin.sym} 100 -320 0 0 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 360 -320 0 1 {name=l8 lab=VDDA}
C {devices/lab_pin.sym} -80 -320 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 700 -320 0 1 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 1040 -320 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} -320 -320 0 1 {name=l12 lab=VCCD}
C {devices/lab_pin.sym} -320 -160 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 100 -160 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 360 -160 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 540 -160 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 700 -160 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1040 -160 0 1 {name=l18 lab=VSS}
T {MPinv 0.84/0.5: L 0.5 for leakage} -520 -560 0 0 0.25 0.25 {}
T {MNinv 0.42/0.5: L 0.5 for leakage} -520 40 0 0 0.25 0.25 {}
T {MPlatch 0.42/0.5: narrow so the input NMOS wins at ss} 60 -620 0 0 0.25 0.25 {}
T {MPlatchb 0.42/0.5: narrow so the input NMOS wins at ss} 60 -590 0 0 0.25 0.25 {}
T {MNinb 2/0.5: 5x the latch PMOS at VCCD 1.62 V} 60 40 0 0 0.25 0.25 {}
T {MNin 2/0.5: 5x the latch PMOS at VCCD 1.62 V} 60 70 0 0 0.25 0.25 {}
T {MPdefault 0.42/1: weak pull-up, on only without VCCD} 60 -560 0 0 0.25 0.25 {}
T {MNdefault 0.42/1: weak pull-down, follows q} 380 100 0 0 0.25 0.25 {}
T {MPdefault is gated by VCCD, so it pulls q high only while VCCD is absent.
With VCCD up its Vgs is -0.36 V at most and it leaks in the pA range.
MNdefault, gated by q, then clears qb so that out and outb agree.
It never carries static current.} 380 140 0 0 0.25 0.25 {}
T {MPout 2/0.5: drives about 25 fF} 660 -620 0 0 0.25 0.25 {}
T {MNout 1/0.5: drives about 25 fF} 660 40 0 0 0.25 0.25 {}
T {MPoutb 2/0.5: drives about 25 fF} 660 -590 0 0 0.25 0.25 {}
T {MNoutb 1/0.5: drives about 25 fF} 660 70 0 0 0.25 0.25 {}
