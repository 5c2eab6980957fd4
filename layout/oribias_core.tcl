# make layout runs this in Magic from the project root; the GDS goes to $LAYOUT_OUT.

# DEVICE TABLE
# Sizes are per finger, as the kit's generators take them (the SPICE W is w times nf).
set devices {
    mb    {nfet_01v8      10    8    1}
    mc    {nfet_01v8      20    2    1}
    pm    {pfet_01v8_lvt  10    4    1}
    m1    {nfet_01v8_lvt   5    2    4}
    m2    {nfet_01v8_lvt  10    1    2}
    m9    {pfet_01v8_lvt   8.5  4    1}
    m12   {pfet_01v8_lvt   2    1    1}
    m13   {nfet_01v8       5    4    1}
    mdl   {nfet_01v8       0.42 0.5  1}
    mgn   {nfet_01v8_lvt   0.42 1    1}
    mgp   {pfet_01v8       0.42 1    1}
    mgu   {pfet_01v8       0.42 0.5  1}
    cc    {nfet_01v8      10   10    1}
    mpa   {nfet_01v8       1    0.5  1}
    mpu   {pfet_01v8       1    0.5  1}
    mhd   {pfet_01v8       0.42 1    1}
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
    mdm2  {nfet_01v8_lvt   1    0.5  1}
}
set rs_width 1.41         ;# R_S bars, res_high_po_1p41
set rs_length 56.85
set rs_bars 4
set rf_length 99.2        ;# R_F bars, res_high_po_0p35
set rf_bars 40
set cf_side 28.87         ;# C_F units, MIM
set cf_columns 3
set cf_rows 2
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
# Output mirrors A to D, bias branch R, dummies X. Each output's four bottom fingers and two
# cascodes have their centroid on the array's centre.
set bottom_rows {{X A B C D R D C B A X} {X D C B A R A B C D X}}
set cascode_row {X A B C D R D C B A X}
set array_pitch 10.0
set mid_net {A mid1 B mid2 C mid3 D mid4 R midb}
set out_net {A iout1 B iout2 C iout3 D iout4 R vbn_raw}
set bottom_gate {A vbn B vbn C vbn D vbn R vbn_raw X VSS}

# M3 to M6 interdigitated, M5 and M6 on a common centroid, dummies at the ends
set pmos_order {X 3 4 5 6 6 5 4 3 3 4 5 6 6 5 4 3 X}
set pmos_drain {3 vp 4 a 5 vbn_raw 6 vbc X VDDA}
set pmos_pitch 6.0

# Small devices: type name gate strips. M9 and M11 copy fingers of M3 and M4, so they sit next
# to the array. The start-up and detector NMOS return through their own port, vss_su.
set pmos_small {
    {m9   M9   vpd    {VDDA lowhd}}
    {pm   M11  vpd    {VDDA hdcopy}}
    {mgu  MGU  byp_a  {VDDA vpd}}
    {mgp  MGP  byp_ab {vp vpd}}
    {mpu  MPU  pd_ab  {VDDA vp}}
    {mhd  MHD  pd_ab  {VDDA lowhd}}
    {mpre MPRE pd_ab  {VDDA x}}
    {mnp  MNP1 x      {VDDA nor}}
    {mnp  MNP2 lowhd  {nor ok_a}}
}
set nmos_small {
    {m1   M1   vb     {VSS a VSS a VSS}}
    {m13  M13  hdmir  {vss_su hdmir}}
    {m13  M10  hdmir  {vss_su lowhd}}
    {mdl  MDL  byp_ab {vss_su lowhd}}
    {m2   M2   a      {vb vp vb}}
    {cc   CC   a      {VSS VSS}}
    {mpa  MPA  pd_a   {VSS a}}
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
}
set small_gap 2.0

# Tracks of each channel side, from the row outward. vbc, vbn and vbn_raw have only static
# neighbours: a logic track beside vbc rang the outputs by 3% at the bypass release (R33).
set track_lists {
    r1_gate   {vbn vbn_raw VSS}
    r1_strip  {VSS mid1 mid2 mid3 mid4 midb}
    r2_strip  {VSS mid1 mid2 mid3 mid4 midb}
    r2_gate   {vbn vbn_raw VSS}
    r3_gate   {vbc VSS}
    r3_strip  {mid1 mid2 mid3 mid4 midb iout1 iout2 iout3 iout4 vbn_raw VSS}
    r4_gate   {byp_a byp_ab pd_ab vpd x lowhd vp VDDA vb}
    r4_strip  {VDDA vbc vp vbn_raw a lowhd x nor ok_a vpd hdcopy hdmir}
    r5_gate   {byp_a byp_ab pd_a pd_ab x lowhd a vbc vb hdmir}
    r5_strip  {VSS vbc vbn_raw a vbn vpd vb vp lowhd inj x ok_a hdmir vss_su}
}

proc channel_height {low up} {
    global track_lists track_pitch
    set n [expr {[llength [dict get $track_lists $low]] + [llength [dict get $track_lists $up]]}]
    return [expr {4.8 + ($n - 1) * $track_pitch}]
}

proc diff_width {type} {
    lassign [geometry $type] w l nf
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

# ROW POSITIONS
set r1_gate_edge [expr {2.4 + 2 * $track_pitch + 1.0}]
set r1_top [expr {$r1_gate_edge + [row_extent mb]}]
set r2_bottom [expr {$r1_top + [channel_height r1_strip r2_strip]}]
set r2_gate_edge [expr {$r2_bottom + [row_extent mb]}]
set r3_gate_edge [expr {$r2_gate_edge + [channel_height r2_gate r3_gate]}]
set r3_top [expr {$r3_gate_edge + [row_extent mc]}]
set r4_gate_edge [expr {$r3_top + [channel_height r3_strip r4_gate]}]
set r4_top [expr {$r4_gate_edge + [row_extent [concat pm [lmap item $pmos_small {lindex $item 0}]]]}]
set r5_gate_edge [expr {$r4_top + [channel_height r4_strip r5_gate]}]
set r5_top [expr {$r5_gate_edge + [row_extent [lmap item $nmos_small {lindex $item 0}]]}]
set top_edge [expr {$r5_top + 2.4 + [llength [dict get $track_lists r5_strip]] * $track_pitch + 1.0}]

set t(r1_gate)  [side_tracks $r1_gate_edge -1 [dict get $track_lists r1_gate]]
set t(r1_strip) [side_tracks $r1_top 1 [dict get $track_lists r1_strip]]
set t(r2_strip) [side_tracks $r2_bottom -1 [dict get $track_lists r2_strip]]
set t(r2_gate)  [side_tracks $r2_gate_edge 1 [dict get $track_lists r2_gate]]
set t(r3_gate)  [side_tracks $r3_gate_edge -1 [dict get $track_lists r3_gate]]
set t(r3_strip) [side_tracks $r3_top 1 [dict get $track_lists r3_strip]]
set t(r4_gate)  [side_tracks $r4_gate_edge -1 [dict get $track_lists r4_gate]]
set t(r4_strip) [side_tracks $r4_top 1 [dict get $track_lists r4_strip]]
set t(r5_gate)  [side_tracks $r5_gate_edge -1 [dict get $track_lists r5_gate]]
set t(r5_strip) [side_tracks $r5_top 1 [dict get $track_lists r5_strip]]

# BOTTOM ARRAY AND CASCODES
set row_index 0
foreach order $bottom_rows {
    for {set k 0} {$k < [llength $order]} {incr k} {
        set letter [lindex $order $k]
        set x [expr {$array_pitch * ($k + 0.5)}]
        if {$letter eq "X"} {set drain VSS} else {set drain [dict get $mid_net $letter]}
        set gate [dict get $bottom_gate $letter]
        if {$row_index == 0} {
            row_device mb MB${letter}_${row_index}_$k $x $r1_gate_edge 1 $gate [list VSS $drain] $t(r1_gate) $t(r1_strip)
        } else {
            row_device mb MB${letter}_${row_index}_$k $x $r2_gate_edge -1 $gate [list VSS $drain] $t(r2_gate) $t(r2_strip)
        }
    }
    incr row_index
}
for {set k 0} {$k < [llength $cascode_row]} {incr k} {
    set letter [lindex $cascode_row $k]
    set x [expr {$array_pitch * ($k + 0.5)}]
    if {$letter eq "X"} {
        set gate VSS; set strips {VSS VSS}
    } else {
        set gate vbc; set strips [list [dict get $mid_net $letter] [dict get $out_net $letter]]
    }
    row_device mc MC${letter}_$k $x $r3_gate_edge 1 $gate $strips $t(r3_gate) $t(r3_strip)
}
set array_right [expr {$array_pitch * [llength $cascode_row]}]

# PMOS ROW
for {set k 0} {$k < [llength $pmos_order]} {incr k} {
    set finger [lindex $pmos_order $k]
    set x [expr {$pmos_pitch * ($k + 0.5)}]
    if {$finger eq "X"} {set gate VDDA} else {set gate vp}
    row_device pm MP${finger}_$k $x $r4_gate_edge 1 $gate [list VDDA [dict get $pmos_drain $finger]] $t(r4_gate) $t(r4_strip)
}
set x [expr {$pmos_pitch * [llength $pmos_order] - $pmos_pitch / 2.0 + [diff_width pm] / 2.0}]
foreach item $pmos_small {
    lassign $item type name gate strips
    set x [expr {$x + $small_gap + [diff_width $type] / 2.0}]
    row_device $type $name $x $r4_gate_edge 1 $gate $strips $t(r4_gate) $t(r4_strip)
    set x [expr {$x + [diff_width $type] / 2.0}]
}
set well_right [expr {$x + 1.0}]

# M12 has its body on its source, hdcopy, so it sits in a well of its own beyond the row's
# well, 1.27 um away, with a tap beside it.
set half [expr {[diff_width m12] / 2.0}]
set x [expr {$well_right + 1.27 + 0.6 + $half}]
row_device m12 M12 $x $r4_gate_edge 1 vb {hdcopy hdmir} $t(r4_gate) $t(r4_strip)
lassign [geometry m12] w l nf off gap
set tap_x [expr {$x + $half + 0.7}]
set tap_bottom [expr {$r4_gate_edge + $gap + 0.115}]
set tap_top [expr {$tap_bottom + $w}]
rect nsd [expr {$tap_x - 0.4}] $tap_bottom [expr {$tap_x + 0.4}] $tap_top
rect nsc [expr {$tap_x - 0.17}] [expr {$tap_bottom + 0.3}] [expr {$tap_x + 0.17}] [expr {$tap_top - 0.3}]
rect li [expr {$tap_x - 0.4}] $tap_bottom [expr {$tap_x + 0.4}] $tap_top
set y [expr {$tap_top - 0.4}]
mcon $tap_x $y
set track_y [dict get $t(r4_strip) hdcopy]
vwire m1 $tap_x $y $track_y 0.3
via1 $tap_x $track_y
track_point hdcopy $track_y $tap_x
set pmos_right [expr {$tap_x + 1.0}]
rect nwell [expr {$x - $half - 0.6}] [expr {$r4_gate_edge - 0.3}] $pmos_right [expr {$tap_top + 0.6}]

# SMALL NMOS ROW
set x 0.0
foreach item $nmos_small {
    lassign $item type name gate strips
    set x [expr {$x + $small_gap + [diff_width $type] / 2.0}]
    row_device $type $name $x $r5_gate_edge 1 $gate $strips $t(r5_gate) $t(r5_strip)
    set x [expr {$x + [diff_width $type] / 2.0}]
}
set nmos_right $x
set row_right [expr {max($array_right, $pmos_right, $nmos_right)}]

# TAPS AND WELL
# Every device lies within 15 um of a tap: one strip on each side of each row.
set left_spines {VSS -3.0 mid1 -4.5 mid2 -5.5 mid3 -6.5 mid4 -7.5 midb -8.5}
# vpd runs beside vbn on purpose, here and in the top channel. It rises by about 0.9 V at the
# release, and its 6 fF to vbn offsets the charge that the bypass switch leaves on C_F once the
# byp lines' wiring slows their edges (R21, R33).
set right_order {VDDA pd_a pd_ab byp_a byp_ab ok_a lowhd x hdmir vss_su vp a vb vbc vbn_raw vbn VSS vpd}
set right_spines {}
set k 0
foreach net $right_order {
    dict set right_spines $net [expr {$row_right + 3.0 + $k}]
    incr k
}
set vss_left [dict get $left_spines VSS]
set vdda_right [dict get $right_spines VDDA]
set pin_left -11.0

foreach {y x1} [list \
        [expr {$r1_gate_edge - 1.2}] $array_right [expr {$r1_top + 1.2}] $array_right \
        [expr {$r2_bottom - 1.2}] $array_right [expr {$r2_gate_edge + 1.2}] $array_right \
        [expr {$r3_gate_edge - 1.2}] $array_right [expr {$r3_top + 1.2}] $array_right \
        [expr {$r5_gate_edge - 1.2}] $nmos_right [expr {$r5_top + 1.2}] $nmos_right] {
    ptap 0.5 [expr {$x1 - 0.5}] $y
    hwire li [expr {$vss_left - 0.2}] 0.5 $y 0.8
    mcon $vss_left $y
    lappend vss_taps $y
}
set nwell_bottom [expr {$r4_gate_edge - 2.1}]
set nwell_top [expr {$r4_top + 2.1}]
rect nwell 0.0 $nwell_bottom $well_right $nwell_top
foreach y [list [expr {$r4_gate_edge - 1.2}] [expr {$r4_top + 1.2}]] {
    ntap 0.5 [expr {$well_right - 0.5}] $y
    hwire li [expr {$well_right - 0.5}] [expr {$vdda_right + 0.2}] $y 0.8
    mcon $vdda_right $y
    dict lappend spine_points VDDA $y
}

# RESISTORS
# Straight bars joined in series by met1 at their heads, a dummy bar at each end of each
# group. Heads sit 1 um beyond the body's ends.
set resistor_left [expr {[dict get $right_spines VSS] + 4.0}]
set head_bottom 3.0
set rail_y 1.5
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

# Straps in met2 to the spines, at heights inside device rows where no track runs
proc strap {net x0 y0 y} {
    global right_spines spine_points
    via1 $x0 $y0
    vwire m2 $x0 $y0 $y 0.4
    set xs [dict get $right_spines $net]
    hwire m2 $xs $x0 $y 0.4
    via1 $xs $y
    dict lappend spine_points $net $y
}
strap VSS [expr {$rail_left + 0.5}] $rail_y [expr {$r1_gate_edge + 3.0}]
strap vb [bar_x $rs_x $rs_pitch $rs_count 1] [head_y $rs_y $rs_length -1] [expr {$r1_gate_edge + 6.0}]
strap vbn [bar_x $rf_x $rf_pitch $rf_count $rf_bars] [head_y $rf_y $rf_length 1] [expr {$r3_gate_edge + 6.0}]
strap vbn_raw [bar_x $rf_x $rf_pitch $rf_count 1] [head_y $rf_y $rf_length 1] [expr {$r3_gate_edge + 10.0}]

# MIM CAPACITORS
# C_F sits over the mirror array. A met3 sheet under the block joins the bottom plates on
# VSS, and the top plates join through met4 buses below and above the block.
set cf_pitch_x [expr {$cf_side + 1.86}]
set cf_pitch_y [expr {$cf_side + 1.0}]
set cf_x [expr {$array_right / 2.0}]
set cf_y [expr {($r1_gate_edge + $r3_top) / 2.0}]
set cf_left [expr {$cf_x - $cf_columns * $cf_pitch_x / 2.0}]
set cf_bottom [expr {$cf_y - $cf_rows * $cf_pitch_y / 2.0}]
set bus_y [list [expr {$cf_bottom - 1.6}] [expr {$cf_bottom + $cf_rows * $cf_pitch_y + 1.6}]]
set index 1
for {set j 0} {$j < $cf_rows} {incr j} {
    for {set i 0} {$i < $cf_columns} {incr i} {
        set x [expr {$cf_left + ($i + 0.5) * $cf_pitch_x}]
        set y [expr {$cf_bottom + ($j + 0.5) * $cf_pitch_y}]
        place $cf_cell CF$index $x $y
        if {$j == 0} {set end [expr {$y - $cf_side / 2.0 + 1.0}]} else {set end [expr {$y + $cf_side / 2.0 - 1.0}]}
        vwire m4 [expr {$x - 0.73}] $end [lindex $bus_y [expr {$j > 0}]] 2.0
        incr index
    }
}
set cf_right [expr {$cf_left + $cf_columns * $cf_pitch_x}]
rect m3 $cf_left $cf_bottom $cf_right [expr {$cf_bottom + $cf_rows * $cf_pitch_y}]
set connector_x [expr {$cf_left - 1.6}]
set vbn_x [dict get $right_spines vbn]
hwire m4 [expr {$connector_x - 0.5}] $cf_right [lindex $bus_y 1] 1.0
hwire m4 [expr {$connector_x - 0.5}] [expr {$vbn_x + 0.5}] [lindex $bus_y 0] 1.0
vwire m4 $connector_x [lindex $bus_y 0] [lindex $bus_y 1] 1.0

# Stacks from met4 or met3 down to a met1 spine, stepping 0.8 um per via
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
set y [expr {$r2_bottom + 3.0}]
vwire m4 $vbn_x [lindex $bus_y 0] $y 1.0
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
    if {[dict exists $right_spines $net] && ($net ne "VSS" || $y < $r1_gate_edge)} {
        set x1 [dict get $right_spines $net]
        via1 $x1 $y
        dict lappend spine_points $net $y
    }
    if {[string match iout* $net]} {
        set x0 $pin_left
        lappend iout_pins $net $y
    }
    hwire m2 [expr {$x0 - 0.2}] [expr {$x1 + 0.2}] $y 0.3
}

set port_nets {pd_a pd_ab byp_a byp_ab ok_a VDDA vss_su}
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
}
dict set spine_top VSS [list $vss_left $top_edge]

# LABELS
# Ports in the order of the schematic's subcircuit, then the inner nets that benches probe
proc pin {name layer x y index} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    if {$index > 0} {port make $index}
}
foreach {net y} $iout_pins {
    pin $net m2 [expr {$pin_left + 0.3}] $y [string index $net end]
}
set index 5
foreach net {pd_a pd_ab byp_a byp_ab ok_a VDDA VSS vss_su} {
    lassign [dict get $spine_top $net] x y
    pin $net m1 $x [expr {$y - 0.5}] $index
    incr index
}
# x lies inside the start-up cell, so its label carries the flat name that extraction gives
# it; a run with an unmatched layout keeps that name too.
foreach {net name} {vb vb a a vp vp vbn vbn vbn_raw vbn_raw vbc vbc lowhd lowhd x xstartup_x} {
    lassign [dict get $spine_top $net] x y
    pin $name m1 $x [expr {$y - 0.5}] 0
}

# OUTPUT
select top cell
cd $out
save oribias_core
gds write oribias_core.gds
quit -noprompt
