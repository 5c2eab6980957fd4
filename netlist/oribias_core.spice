* oribias_core: reference, start-up, cascode bias, gate filter and four output mirrors

.subckt oribias_core iout1 iout2 iout3 iout4 pd_a pd_ab byp_a byp_ab ok_a VDDA VSS vss_su
* REFERENCE AND START-UP
xref vbn_raw vbc vp vb lowhd a a pd_a pd_ab byp_a byp_ab VDDA VSS vss_su lowleg oribias_ref
xstartup vp vb lowhd ok_a pd_ab VDDA VSS vss_su lowleg oribias_startup

* CASCODE BIAS AND FILTER
xcasbias vbn_raw vbc pd_a VSS oribias_casbias
xfilter vbn_raw vbn byp_a byp_ab pd_a VSS oribias_filter

* OUTPUT MIRRORS
xmirror1 iout1 vbn vbc VSS oribias_mirror
xmirror2 iout2 vbn vbc VSS oribias_mirror
xmirror3 iout3 vbn vbc VSS oribias_mirror
xmirror4 iout4 vbn vbc VSS oribias_mirror
.ends oribias_core
