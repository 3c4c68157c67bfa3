# Two-stage Miller op-amp with its bias and choppers: p-rows above a bus channel, n-rows below, Cc to the right

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {layer x y name} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# DEVICE CELLS
# One cell per kind and size. The kit's generator takes the width of one finger.
proc device {kind width length fingers} {
    set name [string map {. p} "${kind}_${width}_${length}_${fingers}"]
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    load $name
    box 0 0 0 0
    set params [sg13g2::sg13_hv_${kind}_defaults]
    dict set params w $width
    dict set params l $length
    dict set params nf $fingers
    sg13g2::sg13_hv_${kind}_draw $params
    save $name
    load opamp
    return $name
}

set rz_length 3.2

proc resistor {} {
    global rz_length
    load rppd_rz
    box 0 0 0 0
    set params [sg13g2::rppd_defaults]
    dict set params w 0.5
    dict set params l $rz_length
    dict set params bar 0
    dict set params guard 0
    sg13g2::rppd_draw $params
    save rppd_rz
}

proc unit_cap {} {
    load cmim_unit
    box 0 0 0 0
    set params [sg13g2::cap_cmim_defaults]
    dict set params w 8
    dict set params l 8
    sg13g2::cap_cmim_draw $params
    save cmim_unit
}

# The cells are kept in a folder of their own beside the GDS. Old copies go first, because load would
# otherwise open them and the script would paint over their shapes.
file mkdir build/gds/opamp
cd build/gds/opamp
foreach old [glob -nocomplain *.mag] {
    file delete $old
}
resistor
unit_cap

load opamp
box 0 0 0 0

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# BUS CHANNEL
# Metal5 buses run along x between the rows. Quiet nets lie between the sensitive ones, and out and
# nc sit at the bottom, next to the Cc array.
set nets {g1a vdda g1b pb tail iref_op d1a vss d1b nf mg fast_hv x1 g2s fast_b chop_hv inp chop_hv_b inn out nc}
set bus_pitch 1.6
set bus {}
set index 0
foreach net $nets {
    dict set bus $net [expr {-1.0 - $index * $bus_pitch}]
    incr index
}

# RISERS
# Every connection reaches its bus on a metal4 riser. Risers sit on a 0.8 um grid, and no two
# share a grid line where their spans overlap.
set slot 0.8
set used {}
set reached {}

proc allocate {low high y1 y2 avoid} {
    global slot used
    set bottom [expr {min($y1, $y2) - 1.0}]
    set top [expr {max($y1, $y2) + 1.0}]
    set k [expr {int(ceil(($low + 0.25) / $slot))}]
    while {$k * $slot <= $high - 0.25} {
        set x [expr {$k * $slot}]
        set free 1
        foreach column $avoid {
            if {abs($x - $column) < 0.4} {
                set free 0
            }
        }
        foreach taken $used {
            lassign $taken other start end
            if {$other == $k && $start < $top && $end > $bottom} {
                set free 0
            }
        }
        if {$free} {
            lappend used [list $k $bottom $top]
            return $x
        }
        incr k
    }
    error "no riser slot between $low and $high at $y1"
}

proc riser {x y net} {
    global bus reached
    dict lappend reached $net $x
    set bus_y [dict get $bus $net]
    rect metal4 [expr {$x - 0.25}] [expr {min($y, $bus_y) - 0.25}] [expr {$x + 0.25}] [expr {max($y, $bus_y) + 0.25}]
    square via4 $x $bus_y 0.25
}

proc connect {low high y net avoid} {
    global bus
    set x [allocate $low $high $y [dict get $bus $net] $avoid]
    square via3 $x $y 0.25
    riser $x $y $net
    return $x
}

# TRANSISTORS
# Even diffusion columns take s, odd ones d. Both tracks run on metal3 across the fingers and reach
# past the outer columns, so a small device still has room for three risers. The gates join on a
# metal2 bar above the fingers, and a second bar below joins the lower gate pads, which alone are under
# the metal2 minimum area.
set reach 2.5
set gap 6.0

proc mos {kind width length fingers x0 y s d g} {
    global reach gap
    set pitch [expr {$length + 0.38}]
    set cell [device $kind $width $length $fingers]
    place $cell [expr {$x0 + $fingers * $pitch / 2.0}] $y
    set x_end [expr {$x0 + $fingers * $pitch}]
    set low [expr {$x0 - $reach}]
    set high [expr {$x_end + $reach}]

    set columns {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend columns [expr {$x0 + $i * $pitch}]
    }
    set tracks [list $s [expr {$y + $width / 4.0}] $d [expr {$y - $width / 4.0}]]
    foreach {net track} $tracks {
        rect metal3 $low [expr {$track - 0.2}] $high [expr {$track + 0.2}]
    }
    set i 0
    foreach column $columns {
        set track [lindex $tracks [expr {($i % 2) * 2 + 1}]]
        rect via2 [expr {$column - 0.1}] [expr {$track - 0.2}] [expr {$column + 0.1}] [expr {$track + 0.2}]
        incr i
    }
    foreach {net track} $tracks {
        connect $low $high $track $net $columns
    }

    set bar_y [expr {$y + $width / 2.0 + 0.2}]
    set gate_y [expr {$bar_y + 0.75}]
    set x [allocate $low $high [expr {$gate_y + 0.6}] [dict get $::bus $g] {}]
    set first [expr {$x0 + $pitch / 2.0 - 0.215}]
    set last [expr {$x_end - $pitch / 2.0 + 0.215}]
    rect metal2 [expr {min($first, $x - 0.25)}] $bar_y [expr {max($last, $x + 0.25)}] [expr {$bar_y + 0.3}]
    set foot_y [expr {$y - $width / 2.0 - 0.5}]
    rect metal2 $first $foot_y $last [expr {$foot_y + 0.3}]
    rect metal2 [expr {$x - 0.25}] $bar_y [expr {$x + 0.25}] [expr {$gate_y + 0.25}]
    square via2 $x $gate_y 0.25
    rect metal3 [expr {$x - 0.25}] [expr {$gate_y - 0.25}] [expr {$x + 0.25}] [expr {$gate_y + 0.85}]
    square via3 $x [expr {$gate_y + 0.6}] 0.25
    riser $x [expr {$gate_y + 0.6}] $g
    return [expr {$x_end + $gap}]
}

# A row is a list of {kind width length fingers s d g}, placed left to right from x.
proc row {x y devices} {
    foreach device $devices {
        lassign $device kind width length fingers s d g
        set x [mos $kind $width $length $fingers $x $y $s $d $g]
    }
    return $x
}

# TIES
# A strip of ntap or ptap, 1 um tall, with its via stack just past the right end.
# Magic centres the cuts in a strip, so the diffusion is drawn a little longer to keep their
# enclosure at the ends.
proc tie {layer x1 x2 y net} {
    set diffusion [dict get {ntapc ntapdiff psc psubdiff} $layer]
    rect $diffusion [expr {$x1 - 0.2}] $y [expr {$x2 + 0.2}] [expr {$y + 1.0}]
    rect $layer $x1 $y $x2 [expr {$y + 1.0}]
    rect metal1 $x1 $y $x2 [expr {$y + 1.0}]
    set middle [expr {$y + 0.5}]
    set x [connect [expr {$x2 + 1.2}] [expr {$x2 + 6.0}] $middle $net {}]
    rect metal1 [expr {$x2 - 0.5}] [expr {$middle - 0.25}] [expr {$x - 0.95}] [expr {$middle + 0.25}]
    square via1 [expr {$x - 1.2}] $middle 0.25
    rect metal2 [expr {$x - 1.45}] [expr {$middle - 0.25}] [expr {$x - 0.35}] [expr {$middle + 0.25}]
    square via2 [expr {$x - 0.6}] $middle 0.25
    rect metal3 [expr {$x - 0.85}] [expr {$middle - 0.25}] [expr {$x + 0.25}] [expr {$middle + 0.25}]
}

# INPUT PAIR AND INPUT CHOPPER
# M1a and M1b are split in halves and placed ABBA, with a dummy at each end, in a well at tail.
set p_pair 16.0
set pair [list \
    {pmos 9.3 0.55 1 tail tail tail} \
    {pmos 9.3 0.55 6 tail d1a g1a} \
    {pmos 9.3 0.55 6 tail d1b g1b} \
    {pmos 9.3 0.55 6 tail d1b g1b} \
    {pmos 9.3 0.55 6 tail d1a g1a} \
    {pmos 9.3 0.55 1 tail tail tail}]
set pair_left 4.0
set pair_right [expr {[row $pair_left $p_pair $pair] - $gap}]
rect nwell [expr {$pair_left - 3.0}] 6.0 [expr {$pair_right + 3.0}] 23.0
tie ntapc [expr {$pair_left - 2.0}] [expr {$pair_right + 2.0}] 7.0 tail

# The chopper well is tied to inp.
set chopper_left [expr {$pair_right + 14.0}]
set chopper [list \
    {pmos 2 0.45 2 g1a inn chop_hv} \
    {pmos 2 0.45 2 g1b inp chop_hv} \
    {pmos 2 0.45 2 g1a inp chop_hv_b} \
    {pmos 2 0.45 2 g1b inn chop_hv_b}]
set chopper_right [expr {[row $chopper_left $p_pair $chopper] - $gap}]
rect nwell [expr {$chopper_left - 3.0}] 6.0 [expr {$chopper_right + 3.0}] 23.0
tie ntapc [expr {$chopper_left - 2.0}] [expr {$chopper_right + 2.0}] 7.0 inp

# CURRENT SOURCES
# M4 is split in halves on either side of M5 and MB3, in one well at vdda, and the mode inverter's
# PMOS MIP shares the well.
set p_source 37.5
set sources [list \
    {pmos 10.9 4.35 7 vdda out pb} \
    {pmos 10.9 4.35 4 vdda tail pb} \
    {pmos 10.9 4.35 1 vdda pb pb} \
    {pmos 10.9 4.35 7 vdda out pb} \
    {pmos 2 0.45 1 vdda fast_b fast_hv}]
set source_left 4.0
set source_right [expr {[row $source_left $p_source $sources] - $gap}]
rect nwell [expr {$source_left - 3.0}] 28.0 [expr {$source_right + 3.0}] 46.5
tie ntapc [expr {$source_left - 2.0}] [expr {$source_right + 2.0}] 29.0 vdda

# SECOND STAGE, MIRROR AND MIRROR CHOPPER
# The mirror is interdigitated ABAB BABA in single fingers, with a dummy at each end.
set n_main -48.5
set mirror_a {nmos 8.8 1.8 1 vss d1a mg}
set mirror_b {nmos 8.8 1.8 1 vss d1b mg}
set mirror_dummy {nmos 8.8 1.8 1 vss vss vss}
set main [list {nmos 10 0.85 8 vss out g2s} {nmos 9.85 0.85 16 vss out x1} $mirror_dummy \
    $mirror_a $mirror_b $mirror_a $mirror_b $mirror_b $mirror_a $mirror_b $mirror_a \
    $mirror_dummy \
    {nmos 4 0.45 2 d1a mg chop_hv_b} \
    {nmos 4 0.45 2 d1b x1 chop_hv_b} \
    {nmos 4 0.45 2 d1b mg chop_hv} \
    {nmos 4 0.45 2 d1a x1 chop_hv}]
set main_left 4.0
set main_right [row $main_left $n_main $main]

# Rz
set rz_x [expr {$main_right + 4.0}]
place rppd_rz $rz_x $n_main
set rz_end [expr {$rz_length / 2.0 + 0.24}]
foreach {end net side} [list $rz_end x1 1 [expr {-$rz_end}] nc -1] {
    set y [expr {$n_main + $end}]
    square via2 $rz_x $y 0.25
    if {$side > 0} {
        set x [connect [expr {$rz_x + 1.0}] [expr {$rz_x + 5.0}] $y $net {}]
    } else {
        set x [connect [expr {$rz_x - 5.0}] [expr {$rz_x - 1.0}] $y $net {}]
    }
    rect metal3 [expr {min($x, $rz_x) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $rz_x) + 0.25}] [expr {$y + 0.25}]
}
set main_right [expr {$rz_x + 6.0}]

# BIAS
# MB2F is split in three. Its switch MSF, the M2S gate switch and pull-down (MSW, MSP) and the mode
# inverter's NMOS MIN sit at the end of the second row.
set n_bias1 -66.5
set n_bias2 -75.5
set bias1 [list {nmos 4.2 4 12 nf pb iref_op} {nmos 4.2 4 12 nf pb iref_op}]
set bias2 [list {nmos 4.2 4 12 nf pb iref_op} \
    {nmos 4.2 4 8 vss iref_op iref_op} \
    {nmos 4.2 4 3 vss pb iref_op} \
    {nmos 4 0.5 1 vss nf fast_hv} \
    {nmos 2 0.45 1 g2s x1 fast_b} \
    {nmos 2 0.45 1 vss g2s fast_hv} \
    {nmos 2 0.45 1 vss fast_b fast_hv}]
set bias_left 4.0
set bias1_right [row $bias_left $n_bias1 $bias1]
set bias2_right [row $bias_left $n_bias2 $bias2]

# substrate ties above, between and below the n-rows
set n_right [expr {max($main_right, $bias1_right, $bias2_right)}]
foreach y {-35.0 -62.0 -71.0 -80.0} {
    tie psc 2.0 $n_right $y vss
}

# CC ARRAY
# Twenty-five units in five rows of five. The bottom plates are out on metal5 and the top plates nc on
# TopMetal1.
set right [expr {max($n_right, $pair_right, $chopper_right, $source_right) + 8.0}]
set cap_pitch 11.0
set out_y [dict get $bus out]
set nc_y [dict get $bus nc]
set cap_x [expr {$right + 14.0}]
set cap_rows [list [expr {$out_y + 16.5}] [expr {$out_y + 5.5}] [expr {$out_y - 5.5}] [expr {$out_y - 16.5}] \
    [expr {$out_y - 27.5}]]
foreach y $cap_rows {
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {$cap_x + $column * $cap_pitch}]
        place cmim_unit $x $y
        square metal6 $x $y 3.85
    }
    rect metal6 [expr {$cap_x - 7.5}] [expr {$y - 1.5}] [expr {$cap_x + 4 * $cap_pitch}] [expr {$y + 1.5}]
}
set cap_end [expr {$cap_x + 4 * $cap_pitch + 4.6}]
foreach y [list $out_y [expr {$out_y + 11.0}] [expr {$out_y - 11.0}] [expr {$out_y - 22.0}]] {
    rect metal5 [expr {$cap_x - 4.6}] [expr {$y - 1.0}] $cap_end [expr {$y + 1.0}]
}

# nc leaves its bus downward to a TopVia1, and TopMetal1 takes it to the top plates
set via_x [expr {$cap_x - 11.0}]
set via_y [expr {$nc_y - 4.0}]
rect metal5 [expr {$via_x - 0.4}] [expr {$via_y}] [expr {$via_x + 0.4}] $nc_y
square metal5 $via_x $via_y 1.5
square via5 $via_x $via_y 1.2
square metal6 $via_x $via_y 1.5
rect metal6 [expr {$via_x - 1.5}] [expr {$via_y - 1.5}] [expr {$cap_x - 5.5}] [expr {$via_y + 1.5}]
rect metal6 [expr {$cap_x - 7.5}] [expr {[lindex $cap_rows end] - 1.5}] [expr {$cap_x - 5.5}] [expr {[lindex $cap_rows 0] + 1.5}]

# BUSES
# Each bus ends at its last riser, and a port's bus starts at the left edge for its label.
set left -2.0
set ports {vdda vss fast_hv chop_hv chop_hv_b iref_op inp inn out}
foreach net $nets {
    set y [dict get $bus $net]
    set xs [dict get $reached $net]
    set start [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    set end [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    if {$net in $ports} {
        set start $left
    }
    if {$net eq "out"} {
        set end [expr {$cap_x - 4.0}]
    } elseif {$net eq "nc"} {
        set end [expr {$via_x + 0.4}]
    }
    rect metal5 $start [expr {$y - 0.4}] $end [expr {$y + 0.4}]
}

# PORTS
foreach net $ports {
    pin metal5 [expr {$left + 1.0}] [dict get $bus $net] $net
}

# Magic writes no EXTBlock over rppd, so a mask hint draws it over Rz.
box 0 0 1um 1um
set unit [lindex [box values] 2]
set block [list [expr {$rz_x - 1.4}] [expr {$n_main - $rz_end - 1.36}] [expr {$rz_x + 1.4}] [expr {$n_main + $rz_end + 1.36}]]
set hint {}
foreach value $block {
    lappend hint [expr {int(round($value * $unit))}]
}
property MASKHINTS_EXTBLOCK $hint

# OUTPUT
select top cell
port renumber
save opamp
gds write ../opamp.gds
quit -noprompt
