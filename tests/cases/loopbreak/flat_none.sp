* flat core with no device from node a into vp
.subckt oribias_core iout1 pd_a VDDA VSS
X3 a vb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2
X4 vp vp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=4
X6 vp vb a VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
.ends
xcore iout1 pd_a vdda 0 oribias_core
.end
