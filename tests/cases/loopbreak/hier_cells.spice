.subckt oribias_ref ib1 vp vb a ag pd_a VDDA VSS
XM3 vp vp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=4 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29'
XM2 vp ag vb VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
XM1 a vb VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=20 nf=4
XM5 ib1 vp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=4 W=40 nf=4
.ends
.subckt oribias_mirror iout vbn VSS
XMB iout vbn VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=40 nf=4
.ends
