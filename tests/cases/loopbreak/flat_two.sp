* flat core, as extracted, with M2 in two fingers, one written source first
.subckt oribias_core iout1 pd_a VDDA VSS
X0 vp a vb VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=1
X1 vb a vp VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=1
X3 a vb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2
X4 vp vp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=4
X5 a a VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10
X6 vp vb a VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
.ends
xcore iout1 pd_a vdda 0 oribias_core
.end
