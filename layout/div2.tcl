# ==============================================================================
# div2.tcl : drawn SCL quadrature divide-by-2 with its bias
# ==============================================================================
# Floorplan, bottom to top, with a routing channel under each row:
#   ch1  VSS, IB and the latches' tail-side nets
#   row  every NMOS in one abutted row (one pwell): bias, master, slave
#   ch2  outputs, tails and the bias nodes
#   row  PMOS loads, each pair above its own latch, and the bias PMOS
#   ch3  VDD, load gates and the resistor ends
#   row  gate bias resistors
#   ch4  clock lines and the gate nodes of both latches
#   row  clock coupling MIMs of both latches
#   ch5  bias nodes
#   row  bias decoupling MIMs
# The master and the slave are the same drawing shifted by one latch pitch,
# so I and Q see the same devices, wires and coupling capacitors. Each
# clock line runs once along ch4 under both latches' coupling MIMs, so both
# phases reach both latches over the same length.
# Layers: met1 inside the devices, met2 vertical stubs from a terminal to
# its channel, met3 horizontal tracks, met4 vertical spines between
# channels and the MIM plates. Every MIM sits over its own channel-free
# area, with at least 1.5 um from its capm to any other met3.

set script_dir [file dirname [file normalize [info script]]]
set out_dir    [file join [file dirname $script_dir] build layout]
if {[info exists ::env(LAYOUT_OUT)]} { set out_dir $::env(LAYOUT_OUT) }
file mkdir $out_dir
cd $out_dir

# Magic would load cells left from an earlier run and paint over them.
foreach stale [glob -nocomplain *.mag] { file delete $stale }

snap internal
drc off

# ------------------------------------------------------------------------------
# Drawing primitives (um)
# ------------------------------------------------------------------------------

proc um {value} { return [format %.0f [expr {$value * 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values [um $xa] [um $ya] [um $xb] [um $yb]
    paint $layer
}

proc centred {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Landing pads are long in y, so each cut has its wider enclosure on two
# opposite sides as the via rules ask.
proc via1 {x y} {
    centred metal1 $x $y 0.13 0.21
    centred metal2 $x $y 0.13 0.21
    centred via1   $x $y 0.13 0.13
}

proc via2 {x y} {
    centred metal2 $x $y 0.14 0.23
    centred metal3 $x $y 0.19 0.19
    centred via2   $x $y 0.14 0.14
}

proc via3 {x y} {
    centred metal3 $x $y 0.21 0.21
    centred metal4 $x $y 0.21 0.21
    centred via3   $x $y 0.16 0.16
}

# ------------------------------------------------------------------------------
# Channels and tracks
# ------------------------------------------------------------------------------
# Each channel holds lanes of met3; nets of the two latches share a lane
# where their tracks do not overlap. A lane named "shield" is a VSS track
# over the whole channel. Shields keep every output line and both clock
# lines between quiet neighbours, and the outputs are stacked as IP QP QN IN
# so that each pair sits at the same mean height over the devices. With
# IP IN QP QN instead, the extracted I-to-Q phase was 90.9 deg at tt and
# 92.1 deg at fast (bench div2_alone).

set lane_pitch 0.9
set lane_margin 0.7
set lanes(ch1) {VSS IB VBNS {m.STRACK s.STRACK} {m.SHOLD s.SHOLD} {m.GTRACK s.GTRACK} {m.GHOLD s.GHOLD}}
set lanes(ch2) {IB VBP VBN VBPD {m.TAIL s.TAIL} shield IP shield QP shield QN shield IN shield}
set lanes(ch3) {VDD {m.GLOAD s.GLOAD} VBN VBP VBPD VBNS}
set lanes(ch4) {VSS VBP CKP shield {m.GTRACK s.GTRACK} {m.GHOLD s.GHOLD} {m.GLOAD s.GLOAD} shield CKN}
set lanes(ch5) {IB VSS VBP VDD VBN}

proc channel_height {channel {top_margin 0.7}} {
    global lanes lane_pitch lane_margin
    return [expr {$lane_margin + ([llength $lanes($channel)] - 1) * $lane_pitch + $top_margin}]
}

proc lane_y {channel net} {
    global lanes lane_pitch lane_margin channel_base
    set index 0
    foreach lane $lanes($channel) {
        if {[lsearch -exact $lane $net] >= 0} {
            return [expr {$channel_base($channel) + $lane_margin + $index * $lane_pitch}]
        }
        incr index
    }
    error "net $net has no lane in $channel"
}

# A stub is met2 from a via1 at (x, y) to the net's lane, with a via2 there.
proc stub {net channel x y} {
    global taps
    set lane [lane_y $channel $net]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $lane
    via2 $x $lane
    lappend taps($channel,$net) $x
}

# A drop is met4 from a MIM plate to the net's lane, with a via3 there.
proc drop {net channel x y half} {
    global taps
    set lane [lane_y $channel $net]
    rect metal4 [expr {$x - $half}] $y [expr {$x + $half}] $lane
    via3 $x $lane
    lappend taps($channel,$net) $x
}

# ------------------------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------------------------

proc device_cell {name type parameters} {
    global made
    if {![info exists made($name)]} {
        set made($name) 1
        load $name -silent
        box values 0 0 0 0
        sky130::${type}_draw [dict merge [sky130::${type}_defaults] $parameters]
        save $name
        load div2 -silent
    }
    return $name
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# MOS with vertical fingers. Even strips are wired to a lane in the
# channel below, odd strips to the channel above, and the gate leaves on
# met1 at the left of the bottom or top contact row.
proc mos {kind x y w l nf below above even odd gate gate_side} {
    switch $kind {
        n    { set type sky130_fd_pr__nfet_01v8;     set pad 0.275 }
        nlvt { set type sky130_fd_pr__nfet_01v8_lvt; set pad 0.275 }
        p    { set type sky130_fd_pr__pfet_01v8;     set pad 0.32 }
    }
    set name [string map {. p} "div2_${kind}_w${w}_l${l}_nf${nf}"]
    place [device_cell $name $type [list w $w l $l nf $nf]] $x $y

    set pitch [expr {$l + 0.29}]
    set half  [expr {$w / 2.0}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set last  [expr {$x + $nf * $pitch / 2.0}]

    # source and drain strips, strapped on met2 across the fingers
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$first + $k * $pitch}]
        if {$k % 2 == 0} { via1 $strip [expr {$y - $half + 0.25}] } else { via1 $strip [expr {$y + $half - 0.25}] }
    }
    if {$nf > 1} {
        set odd_last [expr {$first + ($nf - ($nf % 2 == 0 ? 1 : 0)) * $pitch}]
        set even_last [expr {$first + ($nf - $nf % 2) * $pitch}]
        rect metal2 [expr {$first - 0.13}] [expr {$y - $half + 0.04}] [expr {$even_last + 0.13}] [expr {$y - $half + 0.46}]
        rect metal2 [expr {$first + $pitch - 0.13}] [expr {$y + $half - 0.46}] [expr {$odd_last + 0.13}] [expr {$y + $half - 0.04}]
        stub $even $below $even_last [expr {$y - $half + 0.25}]
        stub $odd $above $odd_last [expr {$y + $half - 0.25}]
    }
    stub $even $below $first [expr {$y - $half + 0.25}]
    stub $odd $above [expr {$first + $pitch}] [expr {$y + $half - 0.25}]

    # gate contacts joined on met1 and taken out at the left
    set gate_x [expr {$first - 0.655 - 0.05}]
    if {$gate_side eq "below"} {
        set gate_y [expr {$y - $half - $pad}]; set channel $below
    } else {
        set gate_y [expr {$y + $half + $pad}]; set channel $above
    }
    rect metal1 $gate_x [expr {$gate_y - 0.115}] [expr {$last - $pitch / 2.0 + 0.14}] [expr {$gate_y + 0.115}]
    via1 $gate_x $gate_y

    # The unused contact row of a short gate is under the met1 minimum
    # area, so each of its pads is stretched towards the ring.
    if {$l < 0.3} {
        set spare [expr {$gate_side eq "below" ? 1 : -1}]
        for {set k 0} {$k < $nf} {incr k} {
            set finger [expr {$first + ($k + 0.5) * $pitch}]
            rect metal1 [expr {$finger - 0.145}] [expr {$y + $spare * ($half + $pad - 0.115)}] \
                [expr {$finger + 0.145}] [expr {$y + $spare * ($half + $pad + 0.225)}]
        }
    }
    stub $gate $channel $gate_x $gate_y
}

# Well or substrate tie: a contact on the generator's guard ring at x,
# taken out on met2 to the net's lane.
proc tie {x ring_y direction net channel} {
    set sign [expr {$direction eq "below" ? -1 : 1}]
    centred viali  $x $ring_y 0.085 0.085
    centred metal1 $x $ring_y 0.145 0.145
    set pad_y [expr {$ring_y + $sign * 0.5}]
    rect metal1 [expr {$x - 0.13}] $ring_y [expr {$x + 0.13}] $pad_y
    via1 $x $pad_y
    stub $net $channel $x $pad_y
}

# High-resistance poly, 0.35 um wide, ends taken to the channels below and above.
proc resistor {x y l bottom top} {
    set name [string map {. p} "div2_rhp_l${l}"]
    place [device_cell $name sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $l]] $x $y
    set end [expr {$l / 2.0 + 1.0}]
    via1 $x [expr {$y - $end}]
    via1 $x [expr {$y + $end}]
    stub $bottom ch3 $x [expr {$y - $end}]
    stub $top ch4 $x [expr {$y + $end}]
}

# MIM on met3 and capm, placed by the left edge and bottom of its met3
# plate. The top plate leaves on met4 from its middle, the bottom plate
# from the generator's met4 strip at its right edge.
proc mim {left bottom w l top_net bottom_net channel} {
    set name [string map {. p} "div2_mim_w${w}"]
    set x [expr {$left + $w / 2.0 + 0.93}]
    set y [expr {$bottom + $l / 2.0 + 0.2}]
    place [device_cell $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]] $x $y
    drop $top_net $channel [expr {$x - 0.73}] [expr {$y - $l / 2.0 + 0.5}] 0.3
    drop $bottom_net $channel [expr {$x + $w / 2.0 + 0.67}] [expr {$y - $l / 2.0}] 0.24
    return [expr {$left + $w + 1.86 + 1.5}]
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

load div2 -silent
box values 0 0 0 0

set well_n 1.055
set channel_base(ch1) 0.0
set nmos_y   [expr {[channel_height ch1] + 6.05 + 0.3}]
set channel_base(ch2) [expr {$nmos_y + 6.05 + 0.3}]
set pmos_y   [expr {$channel_base(ch2) + [channel_height ch2] + 0.3 + 7.095}]
set channel_base(ch3) [expr {$pmos_y + 7.095 + 0.3}]
set res_y    [expr {$channel_base(ch3) + [channel_height ch3] + 0.3 + 7.91}]
set channel_base(ch4) [expr {$res_y + 7.91 + 0.3}]
set mim_a    [expr {$channel_base(ch4) + [channel_height ch4 1.6]}]
set channel_base(ch5) [expr {$mim_a + 10.4 + 0.9}]
set mim_b    [expr {$channel_base(ch5) + [channel_height ch5 1.6]}]

# bias NMOS: reference diode, VBP sink, VBN replica diode
set x 0.5
set x [expr {$x + 1.625}]
mos n $x $nmos_y 4 0.5 2 ch1 ch2 VSS IB IB below
set x [expr {$x + 1.625 + 1.23}]
mos n $x $nmos_y 4 0.5 1 ch1 ch2 VSS VBP IB below
tie [expr {$x + 0.6}] [expr {$nmos_y - 2.0 - 0.785}] below VSS ch1
set x [expr {$x + 1.23 + $well_n}]
mos nlvt $x $nmos_y 1 0.15 1 ch1 ch2 VBNS VBN VBN above
set bias_end [expr {$x + $well_n}]

# bias PMOS: VBP diode and VBN source, one nwell
set x 2.0
mos p $x $pmos_y 2 0.15 1 ch2 ch3 VBPD VDD VBPD below
tie [expr {$x - 0.45}] [expr {$pmos_y + 1.0 + 0.83}] above VDD ch3
mos p [expr {$x + 2 * $well_n}] $pmos_y 2 0.15 1 ch2 ch3 VBN VDD VBPD below

# bias resistors
resistor 1.5 $res_y 4 VBPD VBP
tie 2.0 [expr {$res_y + 4.73 - 0.085}] above VSS ch4
resistor 3.51 $res_y 5 VBNS VSS

# One latch: tail, clocked pair, tracking pair, cross-coupled pair in the
# NMOS row, its loads above its outputs, its three gate bias resistors,
# and spines for the three coupled gate nodes at its left.
proc latch {p tail d db q qb} {
    global nmos_y pmos_y res_y well_n spine
    mos n $tail $nmos_y 4 0.5 20 ch1 ch2 VSS $p.TAIL IB below
    set x [expr {$tail + 8.735 + $well_n}]
    mos nlvt $x $nmos_y 10 0.15 1 ch1 ch2 $p.STRACK $p.TAIL $p.GTRACK below
    set x [expr {$x + 2 * $well_n}]
    mos nlvt $x $nmos_y 10 0.15 1 ch1 ch2 $p.SHOLD $p.TAIL $p.GHOLD below
    set x [expr {$x + 2 * $well_n}]
    mos nlvt $x $nmos_y 8 0.15 1 ch1 ch2 $p.STRACK $qb $d above
    set x [expr {$x + 2 * $well_n}]
    mos nlvt $x $nmos_y 8 0.15 1 ch1 ch2 $p.STRACK $q $db above
    set x [expr {$x + 2 * $well_n}]
    mos nlvt $x $nmos_y 8 0.15 1 ch1 ch2 $p.SHOLD $qb $q above
    set x [expr {$x + 2 * $well_n}]
    mos nlvt $x $nmos_y 8 0.15 1 ch1 ch2 $p.SHOLD $q $qb above

    # Each load's drain stub lands between the NMOS stubs below it.
    set load [expr {$tail + 15.92}]
    mos p $load $pmos_y 12 0.15 1 ch2 ch3 $q VDD $p.GLOAD above
    tie [expr {$load - 0.45}] [expr {$pmos_y + 6.0 + 0.83}] above VDD ch3
    mos p [expr {$load + 2 * $well_n}] $pmos_y 12 0.15 1 ch2 ch3 $qb VDD $p.GLOAD above

    set r [expr {$tail + 1.0}]
    resistor $r $res_y 10 VBN $p.GTRACK
    tie [expr {$r + 0.5}] [expr {$res_y + 7.73 - 0.085}] above VSS ch4
    resistor [expr {$r + 2.01}] $res_y 10 VBN $p.GHOLD
    resistor [expr {$r + 4.02}] $res_y 10 VBP $p.GLOAD

    set spine($p.GTRACK) [expr {$tail - 8.3}]
    set spine($p.GHOLD)  [expr {$tail - 7.5}]
    set spine($p.GLOAD)  [expr {$tail - 6.7}]
}

# The latch pitch is the MIM row's pitch for one latch, so the slave with
# its coupling MIMs is the master shifted, wire for wire.
set master [expr {$bias_end + 8.735}]
set slave  [expr {$master + 37.08}]
latch m $master QN QP IP IN
latch s $slave  IP IN QP QN

# clock coupling MIMs: tracking gate from CK, hold and load gates from CKB
set left 7.0
set left [mim $left $mim_a 8.5 8.5 CKP m.GTRACK ch4]
set left [mim $left $mim_a 8.5 8.5 CKN m.GHOLD ch4]
set left [mim $left $mim_a 10 10 CKN m.GLOAD ch4]
set left [mim $left $mim_a 8.5 8.5 CKN s.GTRACK ch4]
set left [mim $left $mim_a 8.5 8.5 CKP s.GHOLD ch4]
set left [mim $left $mim_a 10 10 CKP s.GLOAD ch4]

# bias decoupling MIMs
set left 7.0
set left [mim $left $mim_b 20 20 IB VSS ch5]
set left [mim $left $mim_b 20 20 VBP VDD ch5]
set left [mim $left $mim_b 20 20 VBN VSS ch5]

# ------------------------------------------------------------------------------
# Spines and tracks
# ------------------------------------------------------------------------------

# The four outputs, and the two clocks, run over one common span, so each
# line of a group carries the same track.
foreach {channel group} {ch2 {IP IN QP QN} ch4 {CKP CKN}} {
    set xs {}
    foreach net $group { lappend xs {*}$taps($channel,$net) }
    foreach net $group {
        lappend taps($channel,$net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

set index 0
foreach net {VSS IB VBNS VBN VBP VBPD VDD} {
    set spine($net) [expr {0.6 + $index * 0.8}]
    incr index
}

foreach net [array names spine] {
    set ys {}
    foreach channel {ch1 ch2 ch3 ch4 ch5} {
        if {[info exists taps($channel,$net)]} {
            set lane [lane_y $channel $net]
            lappend ys $lane
            via3 $spine($net) $lane
            lappend taps($channel,$net) $spine($net)
        }
    }
    if {[llength $ys] < 2} { error "spine $net reaches fewer than two channels" }
    rect metal4 [expr {$spine($net) - 0.21}] [tcl::mathfunc::min {*}$ys] [expr {$spine($net) + 0.21}] [tcl::mathfunc::max {*}$ys]
}

# shields, tied to the VSS spine
foreach channel {ch1 ch2 ch3 ch4 ch5} {
    set right $spine(VSS)
    foreach key [array names taps $channel,*] {
        set right [expr {max($right, [tcl::mathfunc::max {*}$taps($key)])}]
    }
    set index 0
    foreach lane $lanes($channel) {
        if {$lane eq "shield"} {
            set y [expr {$channel_base($channel) + $lane_margin + $index * $lane_pitch}]
            rect metal3 [expr {$spine(VSS) - 0.6}] [expr {$y - 0.21}] [expr {$right + 0.3}] [expr {$y + 0.21}]
            via3 $spine(VSS) $y
        }
        incr index
    }
}

# A lane shared by two nets must keep their tracks apart.
foreach key [array names taps] {
    lassign [split $key ,] channel net
    set xs $taps($key)
    set from [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
    set to   [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set extent($key) [list $from $to]
    set lane [lane_y $channel $net]
    rect metal3 $from [expr {$lane - 0.21}] $to [expr {$lane + 0.21}]
}
foreach channel {ch1 ch2 ch3 ch4 ch5} {
    foreach lane $lanes($channel) {
        if {[llength $lane] < 2} continue
        lassign $lane one two
        if {![info exists extent($channel,$one)] || ![info exists extent($channel,$two)]} continue
        lassign $extent($channel,$one) a1 b1
        lassign $extent($channel,$two) a2 b2
        if {$a2 < $b1 + 0.4 && $a1 < $b2 + 0.4} { error "$one and $two overlap in $channel" }
    }
}

# ------------------------------------------------------------------------------
# Port labels on the tracks
# ------------------------------------------------------------------------------

foreach {net channel} {VDD ch3 VSS ch1 CKP ch4 CKN ch4 IB ch1 IP ch2 IN ch2 QP ch2 QN ch2} {
    set x [expr {[lindex $extent($channel,$net) 0] + 0.15}]
    set y [lane_y $channel $net]
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal3
    port make
}

save div2
gds write div2.gds
quit -noprompt
