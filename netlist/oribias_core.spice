* oribias_core: reference, start-up, cascode bias, gate filter and four output mirrors

.subckt oribias_core iout1 iout2 iout3 iout4 pd_a pd_ab byp_a byp_ab ok_a VDDA VSS vss_su
+ off1_u_a off1_1_a off1_2_a off1_4_a off2_u_a off2_1_a off2_2_a off2_4_a
+ off3_u_a off3_1_a off3_2_a off3_4_a off4_u_a off4_1_a off4_2_a off4_4_a
* REFERENCE AND START-UP
xref vbn_raw vbc vp vb lowhd a a pd_a pd_ab byp_a byp_ab VDDA VSS vss_su lowleg oribias_ref
xstartup vp vb lowhd ok_a pd_ab VDDA VSS vss_su lowleg oribias_startup

* CASCODE BIAS AND FILTER
xcasbias vbn_raw vbc pd_a VSS oribias_casbias
xfilter vbn_raw vbn byp_a byp_ab pd_a VSS oribias_filter

* OUTPUT MIRRORS
xmirror1 iout1 vbn vbc off1_u_a off1_1_a off1_2_a off1_4_a VDDA VSS oribias_mirror
xmirror2 iout2 vbn vbc off2_u_a off2_1_a off2_2_a off2_4_a VDDA VSS oribias_mirror
xmirror3 iout3 vbn vbc off3_u_a off3_1_a off3_2_a off3_4_a VDDA VSS oribias_mirror
xmirror4 iout4 vbn vbc off4_u_a off4_1_a off4_2_a off4_4_a VDDA VSS oribias_mirror
.ends oribias_core
