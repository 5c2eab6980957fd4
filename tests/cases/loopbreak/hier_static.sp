* hierarchical core, as from the schematic
.include cells.spice
.subckt oribias_core iout1 pd_a VDDA VSS
xref vbn_raw vp vb a a pd_a VDDA VSS oribias_ref
xmirror1 iout1 vbn_raw VSS oribias_mirror
.ends oribias_core
xcore iout1 pd_a vdda 0 oribias_core
.end
