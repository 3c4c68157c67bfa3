# Capacitor network: one row of cap_cmim units in common centroid, switches above and below
set pitch 11.0
set unit 8.1

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {layer x y name} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# DEVICE CELLS
# The kit's generator takes the width of one finger.
proc device {name kind width fingers} {
    load $name
    box 0 0 0 0
    set params [sg13g2::sg13_hv_${kind}_defaults]
    dict set params w $width
    dict set params l 0.45
    dict set params nf $fingers
    sg13g2::sg13_hv_${kind}_draw $params
    save $name
}

proc unit_cell {} {
    global unit
    load cmim_unit
    box 0 0 0 0
    set params [sg13g2::cap_cmim_defaults]
    dict set params w $unit
    dict set params l $unit
    sg13g2::cap_cmim_draw $params
    save cmim_unit
}

# The cells are kept in a folder of their own beside the GDS. Old copies go first, because load would
# otherwise open them and the script would paint over their shapes.
file mkdir build/gds/sc_network
cd build/gds/sc_network
foreach old [glob -nocomplain *.mag] {
    file delete $old
}
unit_cell
device nmos_1 nmos 1 1
device nmos_2 nmos 2 1
device pmos_1 pmos 1 1
device pmos_4 pmos 2 2

load sc_network
box 0 0 0 0

proc place {cell x y name} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

# CAPACITOR ROW
# V is C_vbe, P is C_ptat, I is C_int and D a dummy. The row is mirrored about its middle.
set half {I P I P I P I P I P I P I P I V}
set row [concat D D $half [lreverse $half] D D]
set plate_top {V vbe_bot P ptat_bot I vg D vss}
set plate_bottom {V vbe_top P ptat_top I vint D vss}

# horizontal buses, top plates on metal5 above the row and bottom plates on metal4 below it
set top_bus {vg 10 ptat_bot 16 vbe_bot 22 vss 28}
set bottom_bus {vint -10 ptat_top -16 vbe_top -22 vss -28}
set row_end [expr {([llength $row] - 1) * $pitch}]

set column 0
foreach kind $row {
    set x [expr {$column * $pitch}]
    place cmim_unit $x 0 C$column
    set top_net [dict get $plate_top $kind]
    set bottom_net [dict get $plate_bottom $kind]
    set top_y [dict get $top_bus $top_net]
    set bottom_y [dict get $bottom_bus $bottom_net]
    rect metal6 [expr {$x - 3.85}] -3.85 [expr {$x + 3.85}] 3.85
    rect metal6 [expr {$x - 1.5}] 3.85 [expr {$x + 1.5}] [expr {$top_y + 1.5}]
    rect via5 [expr {$x - 1.2}] [expr {$top_y - 1.2}] [expr {$x + 1.2}] [expr {$top_y + 1.2}]
    rect metal5 [expr {$x - 1.5}] [expr {$bottom_y - 1.5}] [expr {$x + 1.5}] -4.65
    rect via4 [expr {$x - 1.2}] [expr {$bottom_y - 1.2}] [expr {$x + 1.2}] [expr {$bottom_y + 1.2}]
    incr column
}

# BUSES
set left -8
set right [expr {$row_end + 8}]
foreach {net y} $top_bus {
    set end [expr {$net eq "vss" ? $right + 6 : $right}]
    rect metal5 $left [expr {$y - 1.5}] $end [expr {$y + 1.5}]
}
foreach {net y} $bottom_bus {
    set start [expr {$net eq "vint" ? $left - 8 : $left}]
    set end [expr {$net eq "vss" ? $right + 6 : $right}]
    rect metal4 $start [expr {$y - 1.5}] $end [expr {$y + 1.5}]
}

# dummy plates on both sides tie to vss through a riser at the right end
set riser [expr {$right + 4}]
rect metal4 [expr {$riser - 1.5}] -29.5 [expr {$riser + 1.5}] 29.5
rect via4 [expr {$riser - 1.2}] 26.8 [expr {$riser + 1.2}] 29.2

# ROUTING HELPERS
proc via_at {layer x y} {
    rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# A terminal leaves its device on metal3 through a via2 on the device's own metal2.
proc terminal {x y to_y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.15}] [expr {min($y, $to_y)}] [expr {$x + 0.15}] [expr {max($y, $to_y)}]
}

# A metal3 line ends on a metal4 bus, or on a metal5 bus through a via4 beside it.
proc to_bus {x bus_y bus_layer} {
    via_at via3 $x $bus_y
    if {$bus_layer eq "metal5"} {
        rect metal4 [expr {$x - 0.25}] [expr {$bus_y - 0.25}] [expr {$x + 0.85}] [expr {$bus_y + 0.25}]
        via_at via4 [expr {$x + 0.6}] $bus_y
    }
}

proc gate_label {x y name} {
    pin metal2 $x $y $name
}

# The generator's gate pads are under the metal2 minimum area, so each one grows outward.
proc gate_pads {x y reach} {
    rect metal2 [expr {$x - 0.115}] [expr {$y + $reach - 0.14}] [expr {$x + 0.115}] [expr {$y + $reach + 0.6}]
    rect metal2 [expr {$x - 0.115}] [expr {$y - $reach - 0.6}] [expr {$x + 0.115}] [expr {$y - $reach + 0.14}]
}

# VCM SWITCHES
# One n-well at vcm holds every switch that touches a bottom plate or vg.
set row_p 44
set vcm_y 36
set vint_y 38
set switches_p {
    MRST pmos_1 0 vg vint rst_b
    MVBV pmos_1 8 vbe_bot vg v_bot_vg_b
    MVBC pmos_1 16 vbe_bot vcm v_bot_cm_b
    MPBV pmos_4 24 ptat_bot vg p_bot_vg_b
    MPBC pmos_4 32 ptat_bot vcm p_bot_cm_b
}
rect nwell -3 [expr {$row_p - 2}] 35.3 [expr {$row_p + 4.2}]
rect metal4 -2 [expr {$vcm_y - 0.5}] 35 [expr {$vcm_y + 0.5}]

foreach {name cell x plate other gate} $switches_p {
    place $cell $x $row_p $name
    if {$cell eq "pmos_1"} {
        set plate_x [expr {$x - 0.415}]
        set other_x [expr {$x + 0.415}]
        gate_pads $x $row_p 0.72
        gate_label $x [expr {$row_p + 0.72}] $gate
        terminal $plate_x $row_p [dict get $top_bus $plate]
    } else {
        # outer diffusions take the plate and join on metal4, the middle one takes vg or vcm
        set plate_x [expr {$x - 0.83}]
        set right_x [expr {$x + 0.83}]
        set other_x $x
        set gate_y [expr {$row_p + 1.55}]
        gate_pads [expr {$x - 0.415}] $row_p 1.22
        gate_pads [expr {$x + 0.415}] $row_p 1.22
        rect metal2 [expr {$x - 0.53}] [expr {$gate_y - 0.12}] [expr {$x + 0.53}] [expr {$gate_y + 0.12}]
        pin metal2 $x $gate_y $gate
        terminal $plate_x $row_p [dict get $top_bus $plate]
        terminal $right_x $row_p [expr {$row_p - 2.1}]
        via_at via3 $plate_x [expr {$row_p - 2.1}]
        via_at via3 $right_x [expr {$row_p - 2.1}]
        rect metal4 [expr {$plate_x - 0.25}] [expr {$row_p - 2.35}] [expr {$right_x + 0.25}] [expr {$row_p - 1.85}]
    }
    to_bus $plate_x [dict get $top_bus $plate] metal5
    switch $other {
        vg {
            terminal $other_x $row_p [dict get $top_bus vg]
            to_bus $other_x [dict get $top_bus vg] metal5
        }
        vcm {
            terminal $other_x $row_p $vcm_y
            to_bus $other_x $vcm_y metal4
        }
        vint {
            terminal $other_x $row_p $vint_y
            to_bus $other_x $vint_y metal4
        }
    }
}

# vint reaches the reset switch from the bottom bus along the left side
set vint_x [expr {$left - 7}]
rect metal4 [expr {$vint_x - 0.75}] -11.5 [expr {$vint_x + 0.75}] [expr {$vint_y + 0.5}]
rect metal4 [expr {$vint_x - 0.75}] [expr {$vint_y - 0.5}] 0.7 [expr {$vint_y + 0.5}]

# well tap to vcm at the right end of the row
rect ntapc -2 [expr {$row_p + 2.6}] 34 [expr {$row_p + 3.6}]
rect metal1 34.3 37.45 34.8 [expr {$row_p + 3.6}]
rect metal1 33.5 [expr {$row_p + 2.6}] 34.8 [expr {$row_p + 3.6}]
via_at via1 34.55 37.7
rect metal2 34.3 36.75 34.8 37.95
via_at via2 34.55 37.0
rect metal3 34.3 35.75 34.8 37.25
via_at via3 34.55 36.0

# FRONT-END SWITCHES
set row_n -44
set port_y -52
set switches_n {
    MVTG nmos_1 0 vbe_top gnd_bjt v_top_gnd
    MVTH nmos_1 8 vbe_top vbe_hi v_top_hi
    MPTH nmos_2 16 ptat_top vbe_hi p_top_hi
    MPTL nmos_2 24 ptat_top vbe_lo p_top_lo
}
foreach {name cell x plate other gate} $switches_n {
    place $cell $x $row_n $name
    set plate_x [expr {$x - 0.415}]
    set other_x [expr {$x + 0.415}]
    set reach [expr {$cell eq "nmos_1" ? 0.72 : 1.22}]
    gate_pads $x $row_n $reach
    gate_label $x [expr {$row_n + $reach}] $gate
    terminal $plate_x $row_n [dict get $bottom_bus $plate]
    to_bus $plate_x [dict get $bottom_bus $plate] metal4
    terminal $other_x $row_n $port_y
}
rect metal3 8.265 [expr {$port_y - 0.3}] 16.565 [expr {$port_y + 0.3}]

# substrate tap to vss, joined to the vss riser
set tap_y [expr {$row_n - 3.5}]
rect psc -2 [expr {$tap_y - 0.5}] 26 [expr {$tap_y + 0.5}]
rect metal1 -2 [expr {$tap_y - 0.5}] [expr {$riser + 0.25}] [expr {$tap_y + 0.5}]
rect metal1 [expr {$riser - 0.25}] [expr {$tap_y - 0.5}] [expr {$riser + 0.25}] -30.5
via_at via1 $riser -30.8
rect metal2 [expr {$riser - 0.25}] -31.05 [expr {$riser + 0.25}] -30.3
via_at via2 $riser -30.5
rect metal3 [expr {$riser - 0.25}] -30.75 [expr {$riser + 0.25}] -28.75
via_at via3 $riser -29.0

# PORTS
pin metal5 [expr {$left + 1}] [dict get $top_bus vg] vg
pin metal4 [expr {$left + 1}] [dict get $bottom_bus vint] vint
pin metal4 [expr {$riser}] 0 vss
pin metal4 -1 $vcm_y vcm
pin metal3 0.415 $port_y gnd_bjt
pin metal3 12 $port_y vbe_hi
pin metal3 24.415 $port_y vbe_lo

# OUTPUT
select top cell
port renumber
save sc_network
gds write ../sc_network.gds
quit -noprompt
