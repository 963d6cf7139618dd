# sampler_array: MIM unit array over one row of mirrored switch pairs

set output_dir build/layout
file mkdir $output_dir

# Drawing helpers, all in um

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc centred {x y width height} {
    set half_width [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    box values [expr {$x - $half_width}]um [expr {$y - $half_height}]um \
        [expr {$x + $half_width}]um [expr {$y + $half_height}]um
}

proc via1 {x y} { centred $x $y 0.26 0.26; sky130::via1_draw }
proc via2 {x y} { centred $x $y 0.28 0.28; sky130::via2_draw }
proc via3 {x y} { centred $x $y 0.4 0.4; sky130::via3_draw }
proc via4 {x y} { centred $x $y 1.18 1.18; sky130::via4_draw }

# metal4 down to metal2, with a metal3 pad of legal area
proc via4to2 {x y} {
    centred $x $y 0.6 0.6
    paint m3
    via3 $x $y
    via2 $x $y
}

proc place {cell x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
}

proc label_port {name layer x y} {
    centred $x $y 0.4 0.4
    label $name c $layer
    port make
}

# Unit capacitor, 5.44 um square (62.5 fF)
# A full-width top contact adds about 2.4 fF of metal4-to-metal3 wiring per unit in
# Magic's extraction, so the contact covers a 0.5 um strip down the middle only.

load cap_unit
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 5.44 l 5.44 ccov 10}]

# Switches, two fingers, gate contacted below
# Metal1 covers only the part of each finger that its strap needs (the sign
# anchors it at the bottom or the top), which keeps the hold fingers' metal
# away from the rf and res fingers beside them.
proc draw_switch {name finger_width outer_metal middle_metal} {
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $finger_width l 0.15 nf 2 guard 0 min_allc 0 topc 0 botc 1 \
            viadrn $outer_metal viasrc $middle_metal]]

    # The generator spaces the contacts of two 0.15 um fingers too closely when both
    # are on one side, so they are merged into one pad.
    set bottom [expr {-$finger_width / 2.0 - 0.285}]
    rect poly -0.405 $bottom 0.405 [expr {$bottom + 0.33}]
    rect li -0.405 [expr {$bottom + 0.08}] 0.405 [expr {$bottom + 0.25}]
    rect m1 -0.385 [expr {$bottom + 0.05}] 0.385 [expr {$bottom + 0.28}]
}

draw_switch mixer_switch 14 +40 -45
# The resampler's hold metal is anchored at the bottom and its res metal at the
# top, so the two never run side by side. Any hold-to-res coupling across the
# open switch leaks each new hold sample onto C_R before its resample.
draw_switch resample_switch 16 66 -20

# Switch pair: one side of one branch, antenna A on the left and antenna B
# mirrored about x = 5, in a p+ guard ring. It sits under two array columns,
# with each hold strap under the gap wire of its column.

load switch_pair
set finger_offset 0.48

# Mixers and the rf straps of their outer fingers
set mixers {-2.5 1.0 0.0 2.2 12.5 3.4 10.0 4.6}
foreach {x strap_y} $mixers {
    place mixer_switch $x 6.845
    via1 [expr {$x - $finger_offset}] $strap_y
    via1 [expr {$x + $finger_offset}] $strap_y
}
place resample_switch 2.5 7.845
place resample_switch 7.5 7.845
foreach strap_y {1.0 2.2 3.4 4.6} {
    rect m2 -4.7 [expr {$strap_y - 0.25}] 14.7 [expr {$strap_y + 0.25}]
}

# hold: mixer drains and resampler outer fingers, one strap for each antenna
foreach {left right drop mixer1 mixer2 resampler} {
    -4.5 3.1 -4.25 -2.5 0.0 2.5
    5.5 14.5 5.75 12.5 10.0 7.5
} {
    rect m2 $left 9.75 $right 10.25
    via1 $mixer1 10
    via1 $mixer2 10
    via1 [expr {$resampler - $finger_offset}] 10
    via1 [expr {$resampler + $finger_offset}] 10
    via4to2 $drop 10
}

# res: both resampler drains, fed from the C_R above
rect m2 -0.98 14.25 7.75 14.75
via1 2.5 14.5
via1 7.5 14.5
via4to2 -0.73 14.5

# Gate exits in metal3
rect m1 2.115 -0.39 7.885 -0.16
foreach x {-2.5 0.0 5.0 10.0 12.5} {
    rect m1 [expr {$x - 0.15}] -1.75 [expr {$x + 0.15}] -0.2
    via1 $x -1.6
    via2 $x -1.6
    rect m3 [expr {$x - 0.2}] -7.0 [expr {$x + 0.2}] -1.4
}

box values -5um -5um 15um 17um
sky130::subconn_guard_draw

# Top cell

load sampler_array

set column_pitch 10.0
set row_pitch 7.04
set axis 75.0

# Hold track channel between rows 9 and 10. The tracks keep 1.4 um from the
# bottom plates on either side (capm.2b, capm.11).
set track_pitch 1.6
set first_track_y [expr {9 * $row_pitch + 2.92 + 1.65}]
set block_offset [expr {15 * $track_pitch + 3.3 + 5.84 - $row_pitch}]

# Switch row and gate tracks below the array
set cell_y -27.5
set hold_strap_y [expr {$cell_y + 10.0}]
set vss_y [expr {$cell_y + 7.0}]
set gate_track_top [expr {$cell_y - 8.0}]
set port_y [expr {$gate_track_top - 21.0}]

proc row_y {row} {
    global row_pitch block_offset
    if {$row >= 10} {
        return [expr {$row_pitch * $row + $block_offset}]
    }
    return [expr {$row_pitch * $row}]
}

# Column c sits at x = 10 c. Columns 8 and up (and ring column 16) are mirrored
# about the axis. Offsets are given for an unmirrored column, whose bottom-plate
# contact is on its right and whose gap wires run on its left.
proc column_x {column offset} {
    global column_pitch
    if {$column >= 8} {
        return [expr {$column_pitch * $column - $offset}]
    }
    return [expr {$column_pitch * $column + $offset}]
}

proc column_span {column offset1 offset2} {
    set x1 [column_x $column $offset1]
    set x2 [column_x $column $offset2]
    if {$x1 > $x2} { return [list $x2 $x1] }
    return [list $x1 $x2]
}

proc mirror {x} {
    global axis
    return [expr {2 * $axis - $x}]
}

# Placement rule of the capacitor array
#
# Rows 1 to 8 hold the lower halves and rows 11 to 18 the upper halves of the
# sixteen C_H, eight units each. The net whose switches sit under column c
# (c = 0 to 15) takes the lower half of column c and the upper half of column
# 15 - c. Every C_H is then point-symmetric about the array centre, so all
# sixteen share one centroid, and the nets of the n side are the mirror images
# of those of the p side.
#
# Row 0 holds the C_R: res_p of branch i in column 6 - 2 i and res_n in its
# mirror, column 9 + 2 i, so each pair is centred on the axis. The other units
# of row 0 are dummies, as are rows 9 and 10 along the channel, and rows -1 and
# 19 and columns -1 and 16, which ring the array. Dummies have both plates on vss.

# Left column of each branch's switch pair
set branch_column {0 6 1 4 2 2 3 0}

for {set column -1} {$column <= 16} {incr column} {
    for {set row -1} {$row <= 19} {incr row} {
        place cap_unit [expr {$column_pitch * $column}] [row_y $row] [expr {$column >= 8}]
    }
}

# Bottom-plate strips, the outer two down to the guard rings
set top_y [row_y 19]
for {set column -1} {$column <= 16} {incr column} {
    lassign [column_span $column 3.15 3.63] x1 x2
    set low [expr {-$row_pitch - 2.86}]
    if {$column == -1 || $column == 16} { set low [expr {$vss_y - 0.3}] }
    rect m4 $x1 $low $x2 [expr {$top_y + 4.1}]
}
rect m4 [column_x -1 -3.65] [expr {$top_y + 3.1}] [column_x 16 -3.65] [expr {$top_y + 4.1}]

proc tie_dummy {column row} {
    lassign [column_span $column -1.0 3.3] x1 x2
    set y [row_y $row]
    rect m4 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}
for {set column -1} {$column <= 16} {incr column} {
    foreach row {-1 9 10 19} { tie_dummy $column $row }
}
for {set row 0} {$row <= 18} {incr row} {
    tie_dummy -1 $row
    tie_dummy 16 $row
}
foreach column {1 3 5 7 8 10 12 14} { tie_dummy $column 0 }

# Half columns: top plates joined down the unit centre line
for {set column 0} {$column <= 15} {incr column} {
    lassign [column_span $column -1.23 -0.23] x1 x2
    rect m4 $x1 [row_y 1] $x2 [row_y 8]
    rect m4 $x1 [row_y 11] $x2 [row_y 18]
}

# Hold wiring: gap wires on the outer side of each column, from stubs in
# rows 1 (down to the switches), 8 and 11 (into the channel)
proc gap_stub {column row offset} {
    lassign [column_span $column [expr {$offset - 0.25}] -0.5] x1 x2
    set y [row_y $row]
    rect m4 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}

set track 0
for {set position 0} {$position <= 7} {incr position} {
    foreach lower [list $position [expr {15 - $position}]] {
        set upper [expr {15 - $lower}]
        set track_y [expr {$first_track_y + $track_pitch * $track}]
        set lower_x [column_x $lower -4.25]
        # above row 8 the wire runs inside its column, leaving the gap free
        set riser_x [column_x $lower -1.7]
        set upper_x [column_x $upper -5.55]

        gap_stub $lower 1 -4.25
        rect m4 [expr {$lower_x - 0.25}] $hold_strap_y [expr {$lower_x + 0.25}] [expr {[row_y 1] + 0.5}]
        gap_stub $lower 8 -4.25
        rect m4 [expr {$riser_x - 0.25}] [expr {[row_y 8] - 0.5}] [expr {$riser_x + 0.25}] [expr {$track_y + 0.25}]
        gap_stub $upper 11 -5.55
        rect m4 [expr {$upper_x - 0.25}] [expr {$track_y - 0.25}] [expr {$upper_x + 0.25}] [expr {[row_y 11] + 0.5}]

        rect m3 [expr {min($riser_x, $upper_x) - 0.25}] [expr {$track_y - 0.25}] \
            [expr {max($riser_x, $upper_x) + 0.25}] [expr {$track_y + 0.25}]
        via3 $riser_x $track_y
        via3 $upper_x $track_y
        incr track
    }
}

# Switch row, p side left and n side mirrored
foreach {branch position} $branch_column {
    place switch_pair [expr {$column_pitch * $position}] $cell_y
    place switch_pair [mirror [expr {$column_pitch * $position}]] $cell_y 1
}

# res: C_R top plate over the ring in metal5, down to its switch pair
foreach {branch position} $branch_column {
    foreach side {p n} {
        set x [column_x $position -0.73]
        if {$side eq "n"} { set x [mirror $x] }
        set landing_y [expr {$cell_y + 16.0}]
        via4 $x 0
        rect m5 [expr {$x - 0.8}] [expr {$landing_y - 0.71}] [expr {$x + 0.8}] 0.71
        via4 $x $landing_y
        rect m4 [expr {$x - 0.25}] [expr {$cell_y + 14.5}] [expr {$x + 0.25}] $landing_y
        label_port res_${side}$branch m5 $x [expr {$landing_y + 2.0}]
    }
}

# Cross coupling
#
# The open resample switch couples each hold node to its own res node. To
# cancel the differential part, hold_an and hold_bn get the same coupling to
# res_p as hold_ap and hold_bp have, and the n side mirrors it onto res_n.
# Each wire leaves its track down the gap beside its upper column, drops to
# metal2 between rows 0 and 1, and rises into a metal4 plate in the switch
# pair right of the res_p riser. A metal5 flag on the riser covers both
# plates, and the plate lengths set the couplings.
set plate_bottom_a -24.0
set plate_bottom_b -25.6
set plate_top -10.2
set drop_y 3.3
set rise_y -11.8
set bend_low 7.84
set bend_high 55.22

proc side_rect {side layer x1 y1 x2 y2} {
    if {$side eq "n"} {
        set left [mirror $x2]
        set x2 [mirror $x1]
        set x1 $left
    }
    rect $layer $x1 $y1 $x2 $y2
}

proc side_via {side layer x y} {
    if {$side eq "n"} { set x [mirror $x] }
    $layer $x $y
}

# Down the gap left of column x0, clear of the row 8 and row 1 stubs and of
# the gap wire below row 1, then in metal2 to x_down and on to x_up
proc gap_drop {side x0 track x_down x_up} {
    global drop_y rise_y bend_low bend_high
    side_rect $side m4 [expr {$x0 - 5.45}] $bend_high [expr {$x0 - 5.15}] [expr {$track + 0.25}]
    side_rect $side m4 [expr {$x0 - 5.15}] $bend_low [expr {$x0 - 4.85}] [expr {$bend_high + 0.3}]
    side_rect $side m4 [expr {$x0 - 5.7}] $bend_low [expr {$x0 - 4.85}] [expr {$bend_low + 0.3}]
    side_rect $side m4 [expr {$x0 - 5.7}] [expr {$drop_y - 0.3}] [expr {$x0 - 5.4}] [expr {$bend_low + 0.3}]
    side_via $side via4to2 [expr {$x0 - 5.55}] $drop_y
    side_rect $side m2 [expr {min($x0 - 5.7, $x_down - 0.15)}] [expr {$drop_y - 0.15}] \
        [expr {max($x0 - 5.4, $x_down + 0.15)}] [expr {$drop_y + 0.15}]
    side_rect $side m2 [expr {$x_down - 0.15}] [expr {$rise_y - 0.15}] [expr {$x_down + 0.15}] $drop_y
    side_rect $side m2 [expr {min($x_down, $x_up) - 0.15}] [expr {$rise_y - 0.15}] \
        [expr {max($x_down, $x_up) + 0.15}] [expr {$rise_y + 0.15}]
    side_via $side via4to2 $x_up $rise_y
}

foreach {branch position} $branch_column {
    set x0 [expr {$column_pitch * $position}]
    foreach side {p n} {
        # hold_an takes track 2 P + 1, hold_ap track 2 P, and B the next two
        set track_a [expr {$first_track_y + $track_pitch * (2 * $position + ($side eq "p"))}]
        set track_b [expr {$track_a + 2 * $track_pitch}]

        # antenna A
        gap_drop $side $x0 $track_a [expr {$x0 - 5.55}] [expr {$x0 + 0.7}]
        side_rect $side m4 [expr {$x0 + 0.16}] $plate_bottom_a [expr {$x0 + 2.1}] $plate_top

        # hold_ap starts one track lower, so its drop is 1.6 um short. This stub
        # makes that up, or hold_ap3 and hold_an3 would differ by over 1 fF.
        if {$side eq "n"} {
            side_rect $side m2 [expr {$x0 - 5.7}] [expr {$rise_y - 1.75}] [expr {$x0 - 5.4}] $rise_y
        }

        # antenna B
        gap_drop $side [expr {$x0 + 10.0}] $track_b [expr {$x0 + 4.45}] [expr {$x0 + 3.8}]
        side_rect $side m4 [expr {$x0 + 2.9}] $plate_bottom_b [expr {$x0 + 4.9}] $plate_top

        # res flag
        side_rect $side m5 [expr {$x0 - 1.53}] [expr {$plate_bottom_a + 0.4}] [expr {$x0 + 2.5}] $plate_top
        side_rect $side m5 [expr {$x0 + 2.5}] [expr {$plate_bottom_b + 0.4}] [expr {$x0 + 4.75}] $plate_top
    }
}

# rf buses
set rf_straps {1.0 rfa_p 2.2 rfa_n 3.4 rfb_p 4.6 rfb_n}
set rf_port_x -7.5
foreach {strap_y name} $rf_straps {
    set y [expr {$cell_y + $strap_y}]
    rect m2 $rf_port_x [expr {$y - 0.25}] [expr {$axis - 0.3}] [expr {$y + 0.25}]
    rect m2 [expr {$axis + 0.3}] [expr {$y - 0.25}] [mirror $rf_port_x] [expr {$y + 0.25}]
    via2 $rf_port_x $y
    rect m3 [expr {$rf_port_x - 0.2}] $port_y [expr {$rf_port_x + 0.2}] [expr {$y + 0.2}]
    label_port $name m3 $rf_port_x [expr {$port_y + 0.2}]
    set rf_port_x [expr {$rf_port_x - 1.0}]
}

# On the n side each mixer's mirror image takes the other polarity, so the
# straps of each antenna cross over at the axis.
set left_x [expr {$axis - 2.0}]
set middle_x [expr {$axis - 1.0}]
set right_x [expr {$axis + 1.4}]
set far_x [expr {$axis + 2.0}]
foreach {low high} {1.0 2.2 3.4 4.6} {
    set low_y [expr {$cell_y + $low}]
    set high_y [expr {$cell_y + $high}]

    via2 $middle_x $low_y
    rect m3 [expr {$middle_x - 0.2}] [expr {$low_y - 0.2}] [expr {$middle_x + 0.2}] [expr {$high_y + 0.2}]
    rect m3 [expr {$middle_x - 0.2}] [expr {$high_y - 0.2}] $right_x [expr {$high_y + 0.2}]
    via2 $right_x $high_y

    via4to2 $left_x $high_y
    rect m4 [expr {$left_x - 0.2}] [expr {$low_y - 0.2}] [expr {$left_x + 0.2}] [expr {$high_y + 0.2}]
    rect m4 [expr {$left_x - 0.2}] [expr {$low_y - 0.2}] $far_x [expr {$low_y + 0.2}]
    via4to2 $far_x $low_y
}

# Gates: one metal2 track per net joins the p side to the n side, and the
# p-side exit goes on down to the port
set gate_exits {-2.5 lo_ap 0.0 lo_an 5.0 rs 10.0 lo_bn 12.5 lo_bp}
set track 0
foreach {branch position} $branch_column {
    foreach {offset name} $gate_exits {
        set left_x [expr {$column_pitch * $position + $offset}]
        set right_x [mirror $left_x]
        set track_y [expr {$gate_track_top - 1.0 * $track}]
        rect m2 [expr {$left_x - 0.2}] [expr {$track_y - 0.2}] [expr {$right_x + 0.2}] [expr {$track_y + 0.2}]
        via2 $left_x $track_y
        via2 $right_x $track_y
        rect m3 [expr {$left_x - 0.2}] $port_y [expr {$left_x + 0.2}] [expr {$cell_y - 7.0}]
        rect m3 [expr {$right_x - 0.2}] [expr {$track_y - 0.2}] [expr {$right_x + 0.2}] [expr {$cell_y - 7.0}]
        label_port $name$branch m3 $left_x [expr {$port_y + 0.2}]
        incr track
    }
}

# vss to the guard rings
foreach strip_x [list [column_x -1 3.39] [column_x 16 3.39]] ring_x [list -5.0 [mirror -5.0]] {
    via4to2 $strip_x $vss_y
    via1 $strip_x $vss_y
    rect m1 [expr {min($strip_x, $ring_x) - 0.2}] [expr {$vss_y - 0.3}] \
        [expr {max($strip_x, $ring_x) + 0.2}] [expr {$vss_y + 0.3}]
    centred $ring_x $vss_y 0.17 0.4
    paint mcon
}
label_port vss m4 $axis [expr {$top_y + 3.6}]

gds write $output_dir/sampler_array.gds
quit -noprompt
