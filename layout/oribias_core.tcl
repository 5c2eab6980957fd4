# make layout runs this in Magic from the project root; the GDS goes to $LAYOUT_OUT.

# DEVICE TABLE
# Sizes are per finger, as the kit's generators take them (the SPICE W is w times nf).
set devices {
    mb    {nfet_01v8       5    8    1}
    mc    {nfet_01v8       5    2    1}
    msp   {pfet_01v8_lvt   2    0.5  1}
    msn   {nfet_01v8       0.42 0.5  1}
    pm    {pfet_01v8_lvt  10    4    1}
    pc    {pfet_01v8_lvt  10    1    1}
    m16   {pfet_01v8_lvt  10    2   16}
    mhdr  {pfet_01v8_hvt  10    1   12}
    m1    {nfet_01v8_lvt   5    2    4}
    m2    {nfet_01v8_lvt  10    1    2}
    m9    {pfet_01v8_lvt   8    4    1}
    m9b   {pfet_01v8_lvt   8.5  4    1}
    mpc   {pfet_01v8_lvt   0.42 4    1}
    mpcs  {nfet_01v8_lvt  10    8    1}
    m14   {nfet_01v8_lvt   5    4    1}
    m12   {nfet_01v8_lvt   5    4    8}
    mts   {nfet_01v8       2    0.5  1}
    mdr   {nfet_01v8       0.84 16   1}
    m13   {nfet_01v8       5    4    1}
    mdl   {nfet_01v8       0.42 0.5  1}
    mgn   {nfet_01v8_lvt   0.42 1    1}
    mgp   {pfet_01v8       0.42 1    1}
    mgu   {pfet_01v8       0.42 0.5  1}
    cc    {nfet_01v8      10   10    1}
    mpa   {nfet_01v8       1    0.5  1}
    mpu   {pfet_01v8       1    0.5  1}
    mhd   {pfet_01v8       0.42 1    1}
    mds   {pfet_01v8       4    1    1}
    mpre  {pfet_01v8       1    0.5  1}
    minj  {nfet_01v8       0.42 10   1}
    men   {nfet_01v8       1    0.5  1}
    msen  {nfet_01v8_lvt   2    1    1}
    mnp   {pfet_01v8       0.84 0.5  1}
    mnn   {nfet_01v8       0.42 0.5  1}
    md    {nfet_01v8       3    6    1}
    cd    {nfet_01v8      10   10    1}
    mpd   {nfet_01v8       1    0.5  1}
    msw   {nfet_01v8_lvt   8    0.5  1}
    mdm1  {nfet_01v8_lvt   4    0.5  1}
    mdm2  {nfet_01v8_lvt   3.5  0.5  1}
}
set rs_width 1.41         ;# R_S bars, res_high_po_1p41
set rs_length 56.85
set rs_bars 4
set rf_length 99.2        ;# R_F bars, res_high_po_0p35
set rf_bars 40
set cf_side 28.87         ;# C_F, one MIM unit
set cx_side 10            ;# start-up CX, MIM

if {[info exists env(LAYOUT_OUT)]} {set out $env(LAYOUT_OUT)} else {set out build/layout}
file mkdir $out

# HELPERS
proc um {v} {return [format %.3fum [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc pad {layers x y half} {
    foreach layer $layers {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}
}

proc via1 {x y} {pad {m1 m2} $x $y 0.2; pad via1 $x $y 0.13}
proc via2 {x y} {pad {m2 m3} $x $y 0.3; pad via2 $x $y 0.2}
proc via3 {x y} {pad {m3 m4} $x $y 0.3; pad via3 $x $y 0.2}
proc mcon {x y} {pad {li m1} $x $y 0.2; pad mcon $x $y 0.115}

# Stacks from met4 or met3 down to met1, stepping 0.8 um per via
proc stack {x y from} {
    if {$from == 4} {
        via3 $x $y
        vwire m3 $x $y [expr {$y + 0.8}] 0.6
        set y [expr {$y + 0.8}]
    }
    via2 $x $y
    vwire m2 $x $y [expr {$y + 0.8}] 0.6
    via1 $x [expr {$y + 0.8}]
    return [expr {$y + 0.8}]
}

# Horizontal and vertical wires of width w, centred on the given line
proc hwire {layer x0 x1 y w} {rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]}
proc vwire {layer x y0 y1 w} {rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1}

set cells {}
proc device_cell {type} {
    global devices cells
    if {[dict exists $cells $type]} {return [dict get $cells $type]}
    lassign [dict get $devices $type] model w l nf
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf guard 0 topc 0]
    dict set cells $type $cell
    return $cell
}

proc place {cell name x y {transform ""}} {
    box position [um $x] [um $y]
    if {$transform eq ""} {getcell $cell child 0 0} else {getcell $cell child 0 0 $transform}
    identify $name
}

# Device geometry from the generator with guard 0 and gate contacts on one side only:
# the diffusion centre sits off the origin by 0.155 um (nfet) or 0.18 um (pfet), and the
# gate contact strip lies 0.16 or 0.205 um beyond the diffusion edge.
proc geometry {type} {
    global devices
    lassign [dict get $devices $type] model w l nf
    if {[string match p* $model]} {return [list $w $l $nf 0.18 0.32]}
    return [list $w $l $nf 0.155 0.275]
}

# CHANNEL ROUTING TABLES
# Every gap between device rows holds horizontal met2 tracks, one per net and side. Stubs of
# met1 run from the devices to their tracks, and met1 spines beside the rows join a net's
# tracks. Taps are li strips, so the met1 stubs cross them freely.
set track_pitch 0.8
set spine_pitch 0.8
set tracks {}             ;# {net y} -> {xmin xmax}
set spine_points {}       ;# net -> heights where its right spine takes a via

proc track_point {net y x} {
    global tracks
    set key "$net $y"
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] xmin xmax
        dict set tracks $key [list [expr {min($xmin, $x)}] [expr {max($xmax, $x)}]]
    } else {
        dict set tracks $key [list $x $x]
    }
}

# Place one device, its gate strip's outer edge on the row's gate edge, and wire its gate and
# terminals to the tracks of its row. dir is 1 for a row with gates below, -1 for a row
# flipped upside down.
proc row_device {type name x gate_edge dir gate_net strip_nets gate_tracks strip_tracks} {
    lassign [geometry $type] w l nf off gap
    set pitch [expr {$l + 0.29}]
    set cell [device_cell $type]
    set yc [expr {$gate_edge + $dir * ($w / 2.0 - $off + $gap + 0.115)}]
    if {$dir > 0} {place $cell $name $x $yc} else {place $cell $name $x $yc v}
    set diff_mid [expr {$yc + $dir * $off}]
    set gate_mid [expr {$yc + $dir * ($off - $w / 2.0 - $gap)}]

    # gate: join the fingers' strips, then one stub to the gate track
    if {$nf > 1} {
        set span [expr {($nf - 1) * $pitch / 2.0 + $l / 2.0 - 0.02}]
        hwire m1 [expr {$x - $span}] [expr {$x + $span}] $gate_mid 0.23
    }
    set ty [dict get $gate_tracks $gate_net]
    vwire m1 $x $gate_mid $ty 0.3
    via1 $x $ty
    track_point $gate_net $ty $x

    # source and drain strips; two nets given for several fingers alternate
    for {set k 0} {$k <= $nf} {incr k} {
        if {[llength $strip_nets] == 2} {set net [lindex $strip_nets [expr {$k % 2}]]} else {set net [lindex $strip_nets $k]}
        set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set ty [dict get $strip_tracks $net]
        vwire m1 $sx $diff_mid $ty 0.23
        via1 $sx $ty
        track_point $net $ty $sx
    }
}

proc row_extent {types} {
    set height 0.0
    foreach type $types {
        lassign [geometry $type] w l nf off gap
        set height [expr {max($height, $w + $gap + 0.115)}]
    }
    return $height
}

# Tracks of one side of a channel, listed from the row outward; returns net -> y
proc side_tracks {edge dir nets} {
    global track_pitch
    set result {}
    set y [expr {$edge + $dir * 2.4}]
    foreach net $nets {
        dict set result $net $y
        set y [expr {$y + $dir * $track_pitch}]
    }
    return $result
}

proc ptap {x0 x1 y} {
    rect psd $x0 [expr {$y - 0.4}] $x1 [expr {$y + 0.4}]
    rect psc [expr {$x0 + 0.3}] [expr {$y - 0.17}] [expr {$x1 - 0.3}] [expr {$y + 0.17}]
    rect li $x0 [expr {$y - 0.4}] $x1 [expr {$y + 0.4}]
}

proc ntap {x0 x1 y} {
    rect nsd $x0 [expr {$y - 0.4}] $x1 [expr {$y + 0.4}]
    rect nsc [expr {$x0 + 0.3}] [expr {$y - 0.17}] [expr {$x1 - 0.3}] [expr {$y + 0.17}]
    rect li $x0 [expr {$y - 0.4}] $x1 [expr {$y + 0.4}]
}

# The generators change the edit cell, so every cell is made before the top cell is loaded
foreach type [dict keys $devices] {device_cell $type}
set rs_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l $rs_length nx [expr {$rs_bars + 2}] guard 0]
set rf_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $rf_length nx [expr {$rf_bars + 2}] guard 0]
set cf_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cf_side l $cf_side]
set cx_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cx_side l $cx_side]

load oribias_core
select top cell
edit

# ROW PLAN
# Output units are named by output and group (24 is output 2's group 4), R is the bias branch
# and X a dummy. Rows 0 and 1 are given, and rows 2 and 3 are them turned about the array's
# centre, so the two halves of every unit lie point-symmetric about it. Every output has its
# group 4 in the outer rows and its other groups in the inner ones. Each bottom row has a
# cascode row in the same order beside it.
set half_rows {
    {X 14 24 34 44 44 34 24 14 R 34 44 14 24 24 14 44 34 X}
    {X 32 42 12 22 2u 1u 4u 3u R 11 21 31 41 42 32 22 12 X}
}
set unit_rows [list [lindex $half_rows 0] [lindex $half_rows 1] \
    [lreverse [lindex $half_rows 1]] [lreverse [lindex $half_rows 0]]]
set array_pitch 10.0
set outputs {1 2 3 4}
set groups {u 1 2 4}

proc mid_net {unit} {
    if {$unit eq "R"} {return midb}
    return xmirror[string index $unit 0]_m[string index $unit 1]
}

proc cascode_gate {unit} {
    if {$unit eq "X"} {return VSS}
    if {$unit eq "R"} {return vbc}
    return xmirror[string index $unit 0]_c[string index $unit 1]
}

proc switch_gate {output group} {
    return off${output}_${group}_a
}

proc unit_drain {unit} {
    if {$unit eq "R"} {return vbn_raw}
    return iout[string index $unit 0]
}

# Switch pairs of the group lines: NMOS to VSS, then the PMOS from vbc in a well of their own
set switch_lines {}
foreach k $outputs {foreach g $groups {lappend switch_lines $k $g}}
set switch_gap 4.0        ;# NMOS diffusion to the switch well

# Leg cascodes M5C and M6C on a common centroid, the leg check's cascode M6CR beside them
set cascode_order {R X 5 6 6 5 5 6 6 5 X}
set cascode_strips {5 {n5 vbn_raw} 6 {n6 vbc} R {r6 rleg} X {VDDA VDDA}}
set cascode_pitch 3.0

# M3 to M6 interdigitated, M5 and M6 on a common centroid, dummies at the ends
set pmos_order {X 3 4 5 6 6 5 4 3 3 4 5 6 6 5 4 3 X}
set pmos_drain {3 vp 4 a 5 n5 6 n6 X VDDA}
set pmos_pitch 6.0

# Small devices: type name gate strips. M9, M9B, M11 and M6R copy fingers of M3, M4 and M6, so
# they sit next to the array. The start-up and detector NMOS return through their own port,
# vss_su. Every low-Vt PMOS but M16 and M17 has its source on vddh, behind the header MHDR,
# and those two sit behind MDS on vdet. M12 is drawn as eight fingers of the size of M14 and
# M15 beside it. M16 and M17 are one device of sixteen fingers on the shared gate d15, their
# drains in the order d15 d13 d13 d15 d15 d13 d13 d15, so both have their centroid on its centre.
set pmos_small {
    {m9   M9   vpd    {vddh lowhd}}
    {m9b  M9B  vpd    {vddh lowleg}}
    {pm   M11  vpd    {vddh h}}
    {pm   M6R  vpd    {vddh r6}}
    {mpc  MPC  vpc    {vddh vpc}}
    {m16  M16  d15    {vdet d15 vdet d13 vdet d13 vdet d15 vdet d15 vdet d13 vdet d13 vdet d15 vdet}}
    {mds  MDS  byp_ab {vddh vdet}}
    {mhdr MHDR pd_a   {VDDA vddh}}
    {mgu  MGU  byp_a  {VDDA vpd}}
    {mgp  MGP  byp_ab {vp vpd}}
    {mpu  MPU  pd_ab  {vddh vp}}
    {mhd  MHD  pd_ab  {vddh lowhd}}
    {mhd  MHL  pd_ab  {vddh lowleg}}
    {mpre MPRE pd_ab  {VDDA x}}
    {mnp  MNP1 x      {VDDA nor}}
    {mnp  MNP2 lowhd  {nor nor2}}
    {mnp  MNP3 lowleg {nor2 ok_a}}
}
set nmos_small {
    {m1   M1   vb     {VSS a VSS a VSS}}
    {m1   MT   vb     {t s}}
    {m14  M14  h      {s h}}
    {m12  M12  a      {s vddh}}
    {m14  M15  h      {s d15}}
    {mts  MTS  byp_a  {vss_su t}}
    {m13  M13  d13    {vss_su d13}}
    {m13  M10  d13    {vss_su lowhd}}
    {mdl  MDL  byp_ab {vss_su lowhd}}
    {mdr  MDR  rleg   {vss_su rleg}}
    {mdr  MDR2 rleg   {vss_su lowleg}}
    {mdl  MDL2 byp_ab {vss_su lowleg}}
    {m2   M2   a      {vb vp vb}}
    {cc   CC   a      {VSS VSS}}
    {mpa  MPA  pd_a   {VSS a}}
    {mpcs MPCS vb     {VSS vpc}}
    {mpd  MPCP pd_a   {VSS vpc}}
    {md   MD   vbc    {VSS vbc}}
    {mpd  MPD  pd_a   {VSS vbc}}
    {cd   CD   vbc    {VSS VSS}}
    {msw  MSW  byp_a  {vbn_raw vbn}}
    {mdm1 MDM1 byp_ab {vbn_raw vbn_raw}}
    {mdm2 MDM2 byp_ab {vbn vbn}}
    {mpd  MPD1 pd_a   {VSS vbn}}
    {mpd  MPD2 pd_a   {VSS vbn_raw}}
    {mgn  MGN  byp_a  {vp vpd}}
    {msen MSEN vb     {vss_su x}}
    {men  MEN  pd_ab  {vss_su inj}}
    {minj MINJ x      {inj vp}}
    {mnn  MNN1 x      {vss_su ok_a}}
    {mnn  MNN2 lowhd  {vss_su ok_a}}
    {mnn  MNN3 lowleg {vss_su ok_a}}
}
set small_gap 2.0

# Nets of the array and the switch row
set off_lines {}
set group_lines {}
set group_mids {}
foreach {k g} $switch_lines {
    lappend off_lines off${k}_${g}_a
    lappend group_lines [cascode_gate $k$g]
    lappend group_mids [mid_net $k$g]
}
set outer_units [lsort -unique [lsearch -all -inline -not -regexp [lindex $half_rows 0] {^[XR]$}]]
set inner_units [lsort -unique [lsearch -all -inline -not -regexp [lindex $half_rows 1] {^[XR]$}]]
set output_nets {iout1 iout2 iout3 iout4}

# Strip tracks of a row pair: each output's line with its own mid nodes, so that no two outputs
# run side by side
proc strip_list {units} {
    global outputs
    set nets VSS
    foreach k $outputs {
        lappend nets iout$k
        foreach unit $units {if {[string index $unit 0] eq $k} {lappend nets [mid_net $unit]}}
    }
    return [concat $nets midb vbn_raw]
}

# Tracks of each channel side, from the row outward. A channel between a bottom row and its
# cascode row has one list from the lower row up, shared by both rows, whose stubs never meet
# since the two lengths put their strips at different places. vbc, vbn and vbn_raw have only
# static neighbours, since a switching line beside vbc rings the outputs at the bypass release
# (R33). The off lines are logic lines and keep to the switch row's gate side.
set track_lists [list \
    switch_gate  $off_lines \
    switch_strip [concat VSS vbc $group_lines] \
    bottom_gate  {vbn vbn_raw VSS} \
    outer_strip  [strip_list $outer_units] \
    inner_strip  [strip_list $inner_units] \
    outer_gate   [concat VSS vbc [lmap unit $outer_units {cascode_gate $unit}]] \
    inner_gate   [concat VSS vbc [lmap unit $inner_units {cascode_gate $unit}]] \
    r4_gate      {vp VDDA pd_a pd_ab x lowhd vpd byp_a byp_ab lowleg d15 vpc} \
    r4_strip     {vddh vp a n5 n6 vbn_raw vbc VDDA vpc lowhd lowleg x nor nor2 ok_a vpd h r6 rleg d15 d13 vdet} \
    r5_gate      {vb vbc a pd_a pd_ab x lowhd byp_a byp_ab d13 h rleg lowleg} \
    r5_strip     {VSS vbc vbn_raw vbn a vb vp vddh vpc inj x lowhd ok_a vpd d13 s t h d15 rleg lowleg vss_su} \
]

proc channel_height {low up} {
    global track_lists track_pitch
    set n [expr {[llength [dict get $track_lists $low]] + [llength [dict get $track_lists $up]]}]
    return [expr {4.8 + ($n - 1) * $track_pitch}]
}

proc shared_height {name} {
    global track_lists track_pitch
    return [expr {4.8 + ([llength [dict get $track_lists $name]] - 1) * $track_pitch}]
}

proc diff_width {type} {
    lassign [geometry $type] w l nf
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

proc tracks_of {edge dir name} {
    global track_lists
    return [side_tracks $edge $dir [dict get $track_lists $name]]
}

# ROW POSITIONS
# Gate edges from the bottom: the switch row, then the array's rows B0 C0 C1 B1 B2 C2 C3 B3,
# which mirror each other about the gap between B1 and B2.
set bottom_extent [row_extent mb]
set cascode_extent [row_extent mc]
set switch_gate_edge [expr {2.4 + ([llength $off_lines] - 1) * $track_pitch + 1.0}]
set switch_top [expr {$switch_gate_edge + [row_extent {msn msp}]}]
set edge(B0) [expr {$switch_top + [channel_height switch_strip bottom_gate]}]
set edge(C0) [expr {$edge(B0) + $bottom_extent + [shared_height outer_strip] + $cascode_extent}]
set edge(C1) [expr {$edge(C0) + [channel_height outer_gate inner_gate]}]
set edge(B1) [expr {$edge(C1) + $cascode_extent + [shared_height inner_strip] + $bottom_extent}]
set edge(B2) [expr {$edge(B1) + [channel_height bottom_gate bottom_gate]}]
set edge(C2) [expr {$edge(B2) + $bottom_extent + [shared_height inner_strip] + $cascode_extent}]
set edge(C3) [expr {$edge(C2) + [channel_height inner_gate outer_gate]}]
set edge(B3) [expr {$edge(C3) + $cascode_extent + [shared_height outer_strip] + $bottom_extent}]
set array_centre_y [expr {($edge(B1) + $edge(B2)) / 2.0}]
set r4_gate_edge [expr {$edge(B3) + [channel_height bottom_gate r4_gate]}]
set r4_top [expr {$r4_gate_edge + [row_extent [concat pm pc [lmap item $pmos_small {lindex $item 0}]]]}]
set r5_gate_edge [expr {$r4_top + [channel_height r4_strip r5_gate]}]
set r5_top [expr {$r5_gate_edge + [row_extent [lmap item $nmos_small {lindex $item 0}]]}]
set top_edge [expr {$r5_top + 2.4 + [llength [dict get $track_lists r5_strip]] * $track_pitch + 1.0}]

set t(switch_gate)  [tracks_of $switch_gate_edge -1 switch_gate]
set t(switch_strip) [tracks_of $switch_top 1 switch_strip]
set t(B0_gate) [tracks_of $edge(B0) -1 bottom_gate]
set t(ch0)     [tracks_of [expr {$edge(B0) + $bottom_extent}] 1 outer_strip]
set t(C0_gate) [tracks_of $edge(C0) 1 outer_gate]
set t(C1_gate) [tracks_of $edge(C1) -1 inner_gate]
set t(ch1)     [tracks_of [expr {$edge(C1) + $cascode_extent}] 1 inner_strip]
set t(B1_gate) [tracks_of $edge(B1) 1 bottom_gate]
set t(B2_gate) [tracks_of $edge(B2) -1 bottom_gate]
set t(ch2)     [tracks_of [expr {$edge(B2) + $bottom_extent}] 1 inner_strip]
set t(C2_gate) [tracks_of $edge(C2) 1 inner_gate]
set t(C3_gate) [tracks_of $edge(C3) -1 outer_gate]
set t(ch3)     [tracks_of [expr {$edge(C3) + $cascode_extent}] 1 outer_strip]
set t(B3_gate) [tracks_of $edge(B3) 1 bottom_gate]
set t(r4_gate)  [tracks_of $r4_gate_edge -1 r4_gate]
set t(r4_strip) [tracks_of $r4_top 1 r4_strip]
set t(r5_gate)  [tracks_of $r5_gate_edge -1 r5_gate]
set t(r5_strip) [tracks_of $r5_top 1 r5_strip]

# OUTPUT ARRAY
# Even rows have the bottom device's gate below and the cascode's above, odd rows the reverse.
for {set r 0} {$r < 4} {incr r} {
    set order [lindex $unit_rows $r]
    set dir [expr {$r % 2 ? -1 : 1}]
    for {set k 0} {$k < [llength $order]} {incr k} {
        set unit [lindex $order $k]
        set x [expr {$array_pitch * ($k + 0.5)}]
        switch -- $unit {
            X {set gate VSS; set lower_strips {VSS VSS}; set upper_strips {VSS VSS}}
            R {set gate vbn_raw; set lower_strips {VSS midb}; set upper_strips {midb vbn_raw}}
            default {
                set gate vbn
                set lower_strips [list VSS [mid_net $unit]]
                set upper_strips [list [mid_net $unit] [unit_drain $unit]]
            }
        }
        set upper_gate [cascode_gate $unit]
        row_device mb MB${unit}_${r}_$k $x $edge(B$r) $dir $gate $lower_strips $t(B${r}_gate) $t(ch$r)
        row_device mc MC${unit}_${r}_$k $x $edge(C$r) [expr {-$dir}] $upper_gate $upper_strips \
            $t(C${r}_gate) $t(ch$r)
    }
}
set array_right [expr {$array_pitch * [llength [lindex $unit_rows 0]]}]

# SWITCH ROW
# One half of the row, a device per group line; returns the right end of the last device
proc switch_half {type prefix source x} {
    global switch_lines small_gap switch_gate_edge t
    foreach {k g} $switch_lines {
        set x [expr {$x + $small_gap + [diff_width $type] / 2.0}]
        row_device $type $prefix$k$g $x $switch_gate_edge 1 [switch_gate $k $g] [list $source [cascode_gate $k$g]] \
            $t(switch_gate) $t(switch_strip)
        set x [expr {$x + [diff_width $type] / 2.0}]
    }
    return $x
}
set x [switch_half msn MSN VSS 0.0]
set switch_nmos_right [expr {$x + 1.0}]
set switch_well_left [expr {$x + $switch_gap}]
set x [switch_half msp MSP vbc [expr {$switch_well_left + 1.0 - $small_gap}]]
set switch_well_right [expr {$x + 1.0}]

# PMOS ROW
for {set k 0} {$k < [llength $cascode_order]} {incr k} {
    set finger [lindex $cascode_order $k]
    set x [expr {$cascode_pitch * ($k + 0.5)}]
    if {$finger eq "X"} {set gate VDDA} else {set gate vpc}
    set name [dict get {5 M5C 6 M6C R M6CR X MCX} $finger]_$k
    row_device pc $name $x $r4_gate_edge 1 $gate [dict get $cascode_strips $finger] $t(r4_gate) $t(r4_strip)
}
set pmos_left [expr {$cascode_pitch * [llength $cascode_order]}]
for {set k 0} {$k < [llength $pmos_order]} {incr k} {
    set finger [lindex $pmos_order $k]
    set x [expr {$pmos_left + $pmos_pitch * ($k + 0.5)}]
    if {$finger eq "X"} {set gate VDDA} else {set gate vp}
    if {$finger eq "X"} {set source VDDA} else {set source vddh}
    row_device pm MP${finger}_$k $x $r4_gate_edge 1 $gate [list $source [dict get $pmos_drain $finger]] $t(r4_gate) $t(r4_strip)
}
set x [expr {$pmos_left + $pmos_pitch * [llength $pmos_order] - $pmos_pitch / 2.0 + [diff_width pm] / 2.0}]
foreach item $pmos_small {
    lassign $item type name gate strips
    set x [expr {$x + $small_gap + [diff_width $type] / 2.0}]
    row_device $type $name $x $r4_gate_edge 1 $gate $strips $t(r4_gate) $t(r4_strip)
    set x [expr {$x + [diff_width $type] / 2.0}]
}
set well_right [expr {$x + 1.0}]

# SMALL NMOS ROW
set x 0.0
foreach item $nmos_small {
    lassign $item type name gate strips
    set x [expr {$x + $small_gap + [diff_width $type] / 2.0}]
    row_device $type $name $x $r5_gate_edge 1 $gate $strips $t(r5_gate) $t(r5_strip)
    set x [expr {$x + [diff_width $type] / 2.0}]
}
set nmos_right $x
set row_right [expr {max($array_right, $well_right, $nmos_right, $switch_well_right)}]

# TAPS AND WELL
# Every device lies within 15 um of a tap: one strip on each side of each row.
set left_spines {VSS -3.0}
set left_order midb
foreach k $outputs {
    foreach g $groups {lappend left_order [mid_net $k$g]}
    foreach g $groups {lappend left_order [cascode_gate $k$g]}
    lappend left_order iout$k
}
set k 0
foreach net $left_order {
    dict set left_spines $net [expr {-4.5 - $spine_pitch * $k}]
    incr k
}
set right_order [concat VDDA $off_lines \
    {pd_a pd_ab byp_a byp_ab ok_a lowhd lowleg x vpd d13 d15 h rleg vddh vpc vss_su vp a vb vbc vbn_raw vbn VSS}]
set right_spines {}
set k 0
foreach net $right_order {
    dict set right_spines $net [expr {$row_right + 3.0 + $spine_pitch * $k}]
    incr k
}
set vss_left [dict get $left_spines VSS]
set vdda_right [dict get $right_spines VDDA]
set pin_left [expr {-4.5 - $spine_pitch * [llength $left_order] - 1.5}]

# Tap strips 1.2 um outside both edges of a row; dir as in row_device
proc row_taps {edge dir extent} {
    return [list [expr {$edge - $dir * 1.2}] [expr {$edge + $dir * ($extent + 1.2)}]]
}
set tap_rows [list [row_taps $switch_gate_edge 1 [expr {$switch_top - $switch_gate_edge}]] $switch_nmos_right]
for {set r 0} {$r < 4} {incr r} {
    set dir [expr {$r % 2 ? -1 : 1}]
    lappend tap_rows [row_taps $edge(B$r) $dir $bottom_extent] $array_right
    lappend tap_rows [row_taps $edge(C$r) [expr {-$dir}] $cascode_extent] $array_right
}
lappend tap_rows [row_taps $r5_gate_edge 1 [expr {$r5_top - $r5_gate_edge}]] $nmos_right
set vss_taps {}
foreach {ys x1} $tap_rows {
    foreach y $ys {
        ptap 0.5 [expr {$x1 - 0.5}] $y
        hwire li [expr {$vss_left - 0.2}] 0.5 $y 0.8
        mcon $vss_left $y
        lappend vss_taps $y
    }
}
set nwell_bottom [expr {$r4_gate_edge - 2.1}]
set nwell_top [expr {$r4_top + 2.1}]
rect nwell 0.0 $nwell_bottom $well_right $nwell_top
rect nwell $switch_well_left [expr {$switch_gate_edge - 2.1}] $switch_well_right [expr {$switch_top + 2.1}]
foreach {y x0 x1} [list [expr {$r4_gate_edge - 1.2}] 0.0 $well_right [expr {$r4_top + 1.2}] 0.0 $well_right \
        [expr {$switch_gate_edge - 1.2}] $switch_well_left $switch_well_right \
        [expr {$switch_top + 1.2}] $switch_well_left $switch_well_right] {
    ntap [expr {$x0 + 0.5}] [expr {$x1 - 0.5}] $y
    hwire li [expr {$x1 - 0.5}] [expr {$vdda_right + 0.2}] $y 0.8
    mcon $vdda_right $y
    dict lappend spine_points VDDA $y
}

# RESISTORS
# Straight bars joined in series by met1 at their heads, a dummy bar at each end of each
# group. Heads sit 1 um beyond the body's ends.
# They sit in the free space right of the array, where only static tracks run on their way to
# the spines (the logic tracks run below the switch row and above the array). A strap leaves a
# resistor through a stack to met3 at a height where no such track passes.
proc passing_tracks {} {
    global tracks right_spines edge
    set ys [lmap dy {0.6 1.0 1.4 1.8 2.2} {expr {$edge(B2) + $dy}}]   ;# the vbn stack
    dict for {key span} $tracks {
        lassign $key net y
        if {[dict exists $right_spines $net] && ($net ne "VSS" || $y < $edge(B0))} {lappend ys $y}
    }
    return $ys
}

proc clear_height {y step} {
    set ys [passing_tracks]
    while {[llength [lmap t $ys {expr {$t > $y - 0.9 && $t < $y + 2.5 ? $t : [continue]}}]]} {
        set y [expr {$y + $step}]
    }
    return $y
}

set resistor_left [expr {$array_right + 6.0}]
# the rail and R_S's foot both need a clear height
set head_bottom [expr {$switch_top + 8.0}]
while {[clear_height [expr {$head_bottom - 1.5}] 0.05] != $head_bottom - 1.5
        || [clear_height [expr {$head_bottom + 1.05}] 0.05] != $head_bottom + 1.05} {
    set head_bottom [expr {$head_bottom + 0.05}]
}
set rail_y [expr {$head_bottom - 1.5}]
set rs_pitch [expr {$rs_width + 0.48}]
set rf_pitch 0.83
set rs_count [expr {$rs_bars + 2}]
set rf_count [expr {$rf_bars + 2}]
set rs_x [expr {$resistor_left + $rs_count * $rs_pitch / 2.0 + 1.5}]
set rf_x [expr {$rs_x + $rs_count * $rs_pitch / 2.0 + 4.0 + $rf_count * $rf_pitch / 2.0}]
set rs_y [expr {$head_bottom + $rs_length / 2.0 + 2.05}]
set rf_y [expr {$head_bottom + $rf_length / 2.0 + 2.05}]
place $rs_cell RS $rs_x $rs_y
place $rf_cell RF $rf_x $rf_y

proc bar_x {center pitch count i} {return [expr {$center + ($i - ($count - 1) / 2.0) * $pitch}]}
proc head_y {center length end} {return [expr {$center + $end * ($length / 2.0 + 1.0)}]}

# Series joins: end is -1 (bottom) or 1 (top), half the head's width
proc join_heads {center_x center_y pitch count length i end half} {
    set x0 [bar_x $center_x $pitch $count $i]
    set x1 [bar_x $center_x $pitch $count [expr {$i + 1}]]
    hwire m1 [expr {$x0 - $half}] [expr {$x1 + $half}] [head_y $center_y $length $end] 1.0
}

# Dummy bars and grounded ends go to a met1 rail under both groups
proc head_to_rail {center_x center_y pitch count length i end half side} {
    global rail_y
    set x [bar_x $center_x $pitch $count $i]
    set y [head_y $center_y $length $end]
    if {$end < 0} {
        vwire m1 $x $rail_y $y [expr {2 * $half}]
    } else {
        set outside [expr {$x + $side * ($half + 0.8)}]
        hwire m1 $x $outside $y 1.0
        vwire m1 $outside $rail_y [expr {$y + 0.5}] 0.5
    }
}

set rs_half 0.655
set rf_half 0.125
# R_S: vb at bar 1's foot, joins alternately at the heads and feet, the last foot grounded
for {set i 1} {$i < $rs_bars} {incr i} {
    if {$i % 2} {set end 1} else {set end -1}
    join_heads $rs_x $rs_y $rs_pitch $rs_count $rs_length $i $end $rs_half
}
head_to_rail $rs_x $rs_y $rs_pitch $rs_count $rs_length $rs_bars -1 $rs_half 1
foreach {i side} [list 0 -1 [expr {$rs_count - 1}] 1] {
    head_to_rail $rs_x $rs_y $rs_pitch $rs_count $rs_length $i -1 $rs_half $side
    head_to_rail $rs_x $rs_y $rs_pitch $rs_count $rs_length $i 1 $rs_half $side
}
# R_F: vbn_raw at bar 1's head, alternate joins, vbn at bar 40's head
for {set i 1} {$i < $rf_bars} {incr i} {
    if {$i % 2} {set end -1} else {set end 1}
    join_heads $rf_x $rf_y $rf_pitch $rf_count $rf_length $i $end $rf_half
}
foreach {i side} [list 0 -1 [expr {$rf_count - 1}] 1] {
    head_to_rail $rf_x $rf_y $rf_pitch $rf_count $rf_length $i -1 $rf_half $side
    head_to_rail $rf_x $rf_y $rf_pitch $rf_count $rf_length $i 1 $rf_half $side
}
set rail_left $resistor_left
set rail_right [expr {[bar_x $rf_x $rf_pitch $rf_count [expr {$rf_count - 1}]] + 1.5}]
hwire m1 $rail_left $rail_right $rail_y 0.6

# Straps in met3 from a resistor end at x0 y0 to the spine
proc strap {net x0 y0} {
    global right_spines spine_points
    via1 $x0 $y0
    vwire m2 $x0 $y0 [expr {$y0 + 0.8}] 0.6
    via2 $x0 [expr {$y0 + 0.8}]
    set xs [dict get $right_spines $net]
    hwire m3 $x0 $xs [expr {$y0 + 0.8}] 0.6
    dict lappend spine_points $net [stack $xs [expr {$y0 + 0.8}] 3]
}
strap VSS [expr {$rail_left + 0.5}] $rail_y
strap vb [bar_x $rs_x $rs_pitch $rs_count 1] [head_y $rs_y $rs_length -1]

# R_F's free heads rise in met1 to clear heights, vbn_raw above vbn
set rf_top [head_y $rf_y $rf_length 1]
set vbn_y [clear_height [expr {$rf_top + 1.0}] 0.05]
set vbn_raw_y [clear_height [expr {$vbn_y + 1.5}] 0.05]
foreach {net bar y} [list vbn $rf_bars $vbn_y vbn_raw 1 $vbn_raw_y] {
    set x [bar_x $rf_x $rf_pitch $rf_count $bar]
    vwire m1 $x $rf_top [expr {$y + 0.2}] 0.3
    strap $net $x $y
}

# MIM CAPACITORS
# C_F sits on the array's centre. A met3 sheet under it takes the bottom plate to VSS, and
# the top plate runs in met4 below it to the vbn spine.
set cf_x [expr {$array_right / 2.0}]
set cf_y $array_centre_y
set cf_left [expr {$cf_x - $cf_side / 2.0 - 0.93}]
set cf_right [expr {$cf_x + $cf_side / 2.0 + 0.93}]
set cf_bottom [expr {$cf_y - $cf_side / 2.0 - 0.5}]
set bus_y [expr {$cf_bottom - 1.6}]
place $cf_cell CF1 $cf_x $cf_y
vwire m4 [expr {$cf_x - 0.73}] [expr {$cf_y - $cf_side / 2.0 + 1.0}] $bus_y 2.0
rect m3 $cf_left $cf_bottom $cf_right [expr {$cf_y + $cf_side / 2.0 + 0.5}]
set vbn_x [dict get $right_spines vbn]
hwire m4 [expr {$cf_x - 2.0}] [expr {$vbn_x + 0.5}] $bus_y 1.0

set y [expr {$edge(B2) + 1.0}]
vwire m4 $vbn_x $bus_y $y 1.0
dict lappend spine_points vbn [stack $vbn_x $y 4]
hwire m3 $vss_left $cf_left $y 1.0
lappend vss_taps [stack $vss_left $y 3]

# CX over the small devices, turned so that its top plate faces the spines
set cx_y [expr {($r5_gate_edge + $r5_top) / 2.0}]
set cx_x [expr {$nmos_right - $cx_side}]
place $cx_cell CX $cx_x $cx_y 180
set x_x [dict get $right_spines x]
set y [expr {$cx_y - 3.0}]
hwire m3 $cx_x $x_x $y 1.0
dict lappend spine_points x [stack $x_x $y 3]
set y [expr {$cx_y + 1.0}]
hwire m4 [expr {$cx_x + $cx_side / 2.0 - 1.0}] $vdda_right $y 1.0
dict lappend spine_points VDDA [stack $vdda_right $y 4]

# TRACKS AND SPINES
set left_points {}
dict for {key span} $tracks {
    lassign $key net y
    lassign $span x0 x1
    if {[dict exists $left_spines $net]} {
        set x0 [dict get $left_spines $net]
        via1 $x0 $y
        dict lappend left_points $net $y
    }
    # the output tracks reach the left edge, where the top one carries the pin
    if {[string match iout* $net]} {
        set x0 $pin_left
        if {![info exists iout_pin($net)] || $y > $iout_pin($net)} {set iout_pin($net) $y}
    }
    if {[dict exists $right_spines $net] && ($net ne "VSS" || $y < $edge(B0))} {
        set x1 [dict get $right_spines $net]
        via1 $x1 $y
        dict lappend spine_points $net $y
    }
    hwire m2 [expr {$x0 - 0.2}] [expr {$x1 + 0.2}] $y 0.3
}

set port_nets [concat pd_a pd_ab byp_a byp_ab ok_a VDDA vss_su $off_lines]
dict for {net ys} $spine_points {
    set xs [dict get $right_spines $net]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$net in $port_nets} {set y1 $top_edge}
    vwire m1 $xs [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] $y1 0.4
    dict set spine_top $net [list $xs $y1]
}
dict for {net ys} $left_points {
    if {$net eq "VSS"} {set ys [concat $ys $vss_taps]}
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$net eq "VSS"} {set y1 $top_edge}
    vwire m1 [dict get $left_spines $net] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] $y1 0.4
    dict set left_top $net [list [dict get $left_spines $net] $y1]
}
dict set spine_top VSS [list $vss_left $top_edge]

# LABELS
# Ports in the order of the schematic's subcircuit, then the inner nets that benches probe
proc pin {name layer x y index} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    if {$index > 0} {port make $index}
}
set index 1
foreach net $output_nets {
    pin $net m2 [expr {$pin_left + 0.3}] $iout_pin($net) $index
    incr index
}
foreach net [concat pd_a pd_ab byp_a byp_ab ok_a VDDA VSS vss_su $off_lines] {
    lassign [dict get $spine_top $net] x y
    pin $net m1 $x [expr {$y - 0.5}] $index
    incr index
}
# x and vpc lie inside the start-up and reference cells, so their labels carry the flat names
# that extraction gives them; a run with an unmatched layout keeps those names too.
foreach {net name} {vb vb a a vp vp vbn vbn vbn_raw vbn_raw vbc vbc lowhd lowhd lowleg lowleg x xstartup_x vpc xref_vpc} {
    lassign [dict get $spine_top $net] x y
    pin $name m1 $x [expr {$y - 0.5}] 0
}
# The group lines carry their flat names, so a bench can probe them on any extraction
foreach net $group_lines {
    lassign [dict get $left_top $net] x y
    pin $net m1 $x [expr {$y - 0.5}] 0
}

# OUTPUT
select top cell
cd $out
save oribias_core
gds write oribias_core.gds
quit -noprompt
