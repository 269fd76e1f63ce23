# ======================================================================
# whirl_vco_tail.tcl  Drawn tail pair and tail source
# ======================================================================

load whirl_vco_tail -force
box 0 0 0 0

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

proc grid {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Via boxes of 0.5 um square hold one cut of each level with room for the
# one-direction enclosure rules and the m3 minimum area, and stack.
proc via {levels x y {half_w 0.25} {half_h 0.25}} {
    foreach level $levels {
        rect $level [expr {$x - $half_w}] [expr {$y - $half_h}] \
            [expr {$x + $half_w}] [expr {$y + $half_h}]
    }
}

# Place a kit generator cell with its own origin at (x, y).
proc device {name generator x y orient args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set definition [lindex [what -list] 2 0 1]
    delete
    if {$orient eq ""} {
        getcell $definition child 0 0 parent [grid $x] [grid $y]
    } else {
        getcell $definition $orient child 0 0 parent [grid $x] [grid $y]
    }
    identify $name
    select clear
}

# ----------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------
# The generator leaves fingers, diffusion contacts and gate pads
# unconnected. Each device here gets two m2 straps over its fingers (the
# stripes of one parity via'd to the upper strap, the other parity to
# the lower), gate pads joined by m1 strips above and below the fingers
# that leave the guard ring sideways to a vertical m1 link, and its guard
# ring's lower edge on m1 for the substrate tie.

array set geometry {}

proc pitch {length fingers} {
    # at 0.15 um with more than one finger the generator staggers the gate
    # contacts and widens the pitch
    if {$length < 0.2 && $fingers > 1} { return 0.48 }
    return [expr {$length + 0.29}]
}

proc mos {name model x y width length fingers even_side left_link right_link {ring_y 0.785}} {
    global geometry
    device $name sky130_fd_pr__$model $x $y "" \
        w $width l $length nf $fingers viagb 100
    set step [pitch $length $fingers]
    set half [expr {$width / 2.0}]
    set ring_x [expr {$fingers / 2.0 * $step + 0.57}]
    set geometry($name,ring_x) $ring_x
    set geometry($name,band) [expr {$y - $half - $ring_y}]

    # S/D straps
    if {$width >= 4} {
        set inner 0.5; set outer 2.3; set via_inner 0.65; set via_outer 2.15
    } else {
        # 0.67 um of via1 takes two cuts with 0.085 um of m1 at the ends
        set inner 0.1; set outer [expr {$half - 0.05}]
        set via_inner 0.2; set via_outer 0.87
    }
    foreach parity {0 1} {
        set first [expr {$x + ($parity - $fingers / 2.0) * $step}]
        set last $first
        for {set k $parity} {$k <= $fingers} {incr k 2} {
            set last [expr {$x + ($k - $fingers / 2.0) * $step}]
            if {($parity == 0) == ($even_side eq "lower")} {
                rect via1 [expr {$last - 0.13}] [expr {$y - $via_outer}] \
                    [expr {$last + 0.13}] [expr {$y - $via_inner}]
            } else {
                rect via1 [expr {$last - 0.13}] [expr {$y + $via_inner}] \
                    [expr {$last + 0.13}] [expr {$y + $via_outer}]
            }
        }
        if {($parity == 0) == ($even_side eq "lower")} {
            set side lower
            rect metal2 [expr {$first - 0.2}] [expr {$y - $outer}] \
                [expr {$last + 0.2}] [expr {$y - $inner}]
        } else {
            set side upper
            rect metal2 [expr {$first - 0.2}] [expr {$y + $inner}] \
                [expr {$last + 0.2}] [expr {$y + $outer}]
        }
        set geometry($name,$side) [list [expr {$first - 0.2}] [expr {$last + 0.2}]]
    }
    set geometry($name,inner) $inner
    set geometry($name,outer) $outer

    # Gate strips and links
    if {$length < 0.2} { set pad 0.145 } else { set pad 0.23 }
    set gate_first [expr {$x - ($fingers - 1) / 2.0 * $step - $pad}]
    set gate_last [expr {$x + ($fingers - 1) / 2.0 * $step + $pad}]
    set left $gate_first
    set right $gate_last
    if {$left_link ne ""} { set left [expr {$left_link - 0.4}] }
    if {$right_link ne ""} { set right [expr {$right_link + 0.4}] }
    foreach sign {1 -1} {
        rect metal1 $left [expr {$y + $sign * ($half + 0.16)}] \
            $right [expr {$y + $sign * ($half + 0.39)}]
    }
    if {$left_link ne ""} {
        rect metal1 [expr {$left_link - 0.4}] [expr {$y - $half - 0.39}] \
            $left_link [expr {$y + $half + 0.39}]
    }
    if {$right_link ne ""} {
        rect metal1 $right_link [expr {$y - $half - 0.39}] \
            [expr {$right_link + 0.4}] [expr {$y + $half + 0.39}]
    }
}

# Tie a guard ring's lower edge to an m2 line at the same height, with a
# via every few um, and carry the line to x_from .. x_to.
proc ring_tie {name x_from x_to} {
    global geometry
    set band $geometry($name,band)
    set ring_x $geometry($name,ring_x)
    set centre $geometry($name,centre)
    for {set x [expr {$centre - $ring_x + 0.6}]} {$x < $centre + $ring_x - 0.6} \
        {set x [expr {$x + 4.0}]} {
        rect via1 [expr {$x - 0.25}] [expr {$band - 0.165}] \
            [expr {$x + 0.25}] [expr {$band + 0.165}]
    }
    rect metal2 $x_from [expr {$band - 0.2}] $x_to [expr {$band + 0.2}]
}

# Join a lower source strap to the ring tie line below it.
proc source_ties {name} {
    global geometry
    set band $geometry($name,band)
    lassign $geometry($name,lower) first last
    set y [expr {$geometry($name,y) - $geometry($name,inner)}]
    for {set x [expr {$first + 0.5}]} {$x < $last - 0.5} {set x [expr {$x + 6.0}]} {
        rect metal2 $x $band [expr {$x + 1.0}] $y
    }
}

proc place_mos {name model x y width length fingers even_side left_link right_link} {
    global geometry
    set geometry($name,centre) $x
    set geometry($name,y) $y
    mos $name $model $x $y $width $length $fingers $even_side $left_link $right_link
}

# ----------------------------------------------------------------------
# Rows (every figure in um)
# ----------------------------------------------------------------------

set rail        91.0
set pair_y       0.0
set switch_y   -11.0
set trim0_y    -22.0
set trim1_y    -33.0
set mirror_y   -44.0

# Tail pair, mirrored about x = 0 with each half under its own coupling
# capacitor, so that neither the tank nets nor the gates cross in the
# cell. M4 (gate from outp) is therefore on the left and sn leaves there.
place_mos xm4 nfet_01v8 -19.5 $pair_y 5 0.15 70 lower -37.3 ""
place_mos xm3 nfet_01v8  19.5 $pair_y 5 0.15 70 lower ""  37.3

# Enable switch between the trim switches
place_mos xmt1 nfet_01v8 -24.0 $switch_y 5 0.15 40 lower -34.6 ""
place_mos xmen nfet_01v8   0.0 $switch_y 5 0.15 40 upper ""  10.6
place_mos xmt0 nfet_01v8  19.5 $switch_y 5 0.15 20 lower ""  25.3

# Trim sources, gates fed from both ends
place_mos xms0 nfet_01v8 0.0 $trim0_y 5 0.5 68 lower -88.4 88.0
place_mos xms1 nfet_01v8 0.0 $trim1_y 5 0.5 135 lower -88.4 88.0

# Mirror base either side of its diode
place_mos xmsa nfet_01v8 -45.5 $mirror_y 5 0.5 101 lower -88.4 ""
place_mos xmd  nfet_01v8   0.0 $mirror_y 5 0.5 2 lower -1.8 ""
place_mos xmsb nfet_01v8  45.5 $mirror_y 5 0.5 101 lower "" 88.0

# ---- Substrate ties and vss rails -------------------------------------
foreach name {xm4 xm3 xmt1 xmen xmt0 xms0 xms1 xmsa xmd xmsb} {
    ring_tie $name [expr {-$rail - 0.5}] [expr {$rail + 0.5}]
}
foreach name {xms0 xms1 xmsa xmsb} {
    source_ties $name
    rect metal2 [expr {-$rail - 0.5}] [expr {$geometry($name,y) - 2.3}] \
        [expr {$rail + 0.5}] [expr {$geometry($name,y) - 0.5}]
}
foreach name {xm4 xm3 xmt1 xmen xmt0 xms0 xms1 xmsa xmd xmsb} {
    foreach side {-1 1} {
        via via2 [expr {$side * $rail}] $geometry($name,band)
    }
}

# ---- Pair ---------------------------------------------------------------
# tail strap across the axis
rect metal2 -2.8 [expr {$pair_y - 2.3}] 2.8 [expr {$pair_y - 0.5}]
# sn and sp leave outward past the rails
rect metal2 -96.0 [expr {$pair_y + 0.5}] [lindex $geometry(xm4,upper) 1] [expr {$pair_y + 2.3}]
rect metal2 [lindex $geometry(xm3,upper) 0] [expr {$pair_y + 0.5}] 96.0 [expr {$pair_y + 2.3}]
pin sn metal2 -96.0 [expr {$pair_y + 0.5}] -94.0 [expr {$pair_y + 2.3}]
pin sp metal2  94.0 [expr {$pair_y + 0.5}]  96.0 [expr {$pair_y + 2.3}]

# gates up to m3 and on to the coupling capacitors' lower plates
via {via1 via2} -37.5 $pair_y
via {via1 via2}  37.5 $pair_y
rect metal3 -37.75 [expr {$pair_y - 0.2}] -37.25 7.3
rect metal3  37.25 [expr {$pair_y - 0.2}]  37.75 7.3

# ---- Tail to enable switch ------------------------------------------------
via via2 0.0 [expr {$pair_y - 1.4}] 0.5 0.5
via via2 0.0 [expr {$switch_y + 1.4}] 0.5 0.5
rect metal3 -0.5 [expr {$switch_y + 0.9}] 0.5 [expr {$pair_y - 0.9}]

# ---- Mirror node --------------------------------------------------------
# lower straps of the three switches joined into one
rect metal2 [lindex $geometry(xmt1,lower) 0] [expr {$switch_y - 2.3}] \
    [lindex $geometry(xmt0,lower) 1] [expr {$switch_y - 0.5}]
foreach x {-8.0 8.0} {
    via via2 $x [expr {$switch_y - 1.4}] 0.5 0.5
    via via2 $x [expr {$mirror_y + 1.4}] 0.5 0.5
    rect metal3 [expr {$x - 0.5}] [expr {$mirror_y + 0.9}] [expr {$x + 0.5}] [expr {$switch_y - 0.9}]
}

# ---- Trim nodes ---------------------------------------------------------
via via2 -24.0 [expr {$switch_y + 1.4}] 0.5 0.5
via via2 -24.0 [expr {$trim1_y + 1.4}] 0.5 0.5
rect metal3 -24.5 [expr {$trim1_y + 0.9}] -23.5 [expr {$switch_y + 1.9}]
via via2 19.5 [expr {$switch_y + 1.4}] 0.5 0.5
via via2 19.5 [expr {$trim0_y + 1.4}] 0.5 0.5
rect metal3 19.0 [expr {$trim0_y + 0.9}] 20.0 [expr {$switch_y + 1.9}]

# ---- Trim and enable gates ----------------------------------------------
pin itail1 metal1 -35.0 [expr {$switch_y - 0.5}] -34.6 [expr {$switch_y + 0.5}]
pin itail0 metal1 25.3 [expr {$switch_y - 0.5}] 25.7 [expr {$switch_y + 0.5}]
via {via1 via2} 10.8 $switch_y
set enable_x 11.7
rect metal3 10.55 [expr {$switch_y - 0.25}] [expr {$enable_x + 0.5}] [expr {$switch_y + 0.25}]

# ---- Mirror gate lines --------------------------------------------------
rect metal1 -88.8 [expr {$mirror_y - 2.89}] -88.4 [expr {$trim0_y + 2.89}]
rect metal1  88.0 [expr {$mirror_y - 2.89}]  88.4 [expr {$trim0_y + 2.89}]
rect metal1 -88.8 -66.4 -88.4 [expr {$mirror_y - 2.89}]

# ---- Diode --------------------------------------------------------------
# drain strap carried left to the gate link and to the diode line
rect metal2 -3.7 [expr {$mirror_y + 0.5}] 0.2 [expr {$mirror_y + 2.3}]
via via1 -2.0 [expr {$mirror_y + 1.4}]
via via2 -3.0 [expr {$mirror_y + 1.4}]
rect metal3 -3.5 -49.6 -2.5 32.2
rect metal3 -75.5 -49.6 -2.5 -48.9

# ----------------------------------------------------------------------
# Coupling capacitors and gate bias
# ----------------------------------------------------------------------

set cap_y 37.0
device xcc4 sky130_fd_pr__cap_mim_m3_1 -44.0 $cap_y "" w 60 l 60 wmax 100 lmax 100
device xcc3 sky130_fd_pr__cap_mim_m3_1  44.0 $cap_y h  w 60 l 60 wmax 100 lmax 100
pin outp metal4 -46.0 [expr {$cap_y + 29.8}] -42.0 [expr {$cap_y + 32.0}]
pin outn metal4  42.0 [expr {$cap_y + 29.8}]  46.0 [expr {$cap_y + 32.0}]

# 1 pF on ibias, lower plate on the top vss bar
set bypass_y [expr {$cap_y + 31.5 - 11.2}]
device xcb sky130_fd_pr__cap_mim_m3_1 0.0 $bypass_y "" w 22 l 22 wmax 100 lmax 100

# gate resistors either side of the ibias resistor, heads level
set gate_res_y 29.4
set bias_res_y 35.925
device xrg4 sky130_fd_pr__res_high_po_0p35 -6.0 $gate_res_y "" l 19.1 viagb 100
device xrb  sky130_fd_pr__res_high_po_0p35  0.0 $bias_res_y "" l 6.05 viagb 100
device xrg3 sky130_fd_pr__res_high_po_0p35  6.0 $gate_res_y "" l 19.1 viagb 100

# ibias bar over the three upper heads, up to the bypass capacitor
rect metal1 -6.25 39.7 6.25 40.5
rect metal1 -0.25 40.5 0.25 43.7
via {via1 via2 via3} 0.0 43.5
rect metal4 -0.25 43.3 0.25 46.9
pin ibias metal1 -1.5 39.7 -0.5 40.5

# lower heads: gate4 and gate3 out to the capacitor plates, diode in
set gate_pad_y [expr {$gate_res_y - 10.55}]
rect metal1 -10.25 [expr {$gate_pad_y - 0.25}] -5.875 [expr {$gate_pad_y + 0.25}]
via {via1 via2} -10.0 $gate_pad_y
rect metal3 -13.3 [expr {$gate_pad_y - 0.25}] -10.0 [expr {$gate_pad_y + 0.25}]
rect metal1 5.875 [expr {$gate_pad_y - 0.25}] 10.25 [expr {$gate_pad_y + 0.25}]
via {via1 via2} 10.0 $gate_pad_y
rect metal3 10.0 [expr {$gate_pad_y - 0.25}] 13.3 [expr {$gate_pad_y + 0.25}]
set diode_pad_y [expr {$bias_res_y - 4.02}]
via {via1 via2} -3.0 $diode_pad_y
rect metal1 -3.25 [expr {$diode_pad_y - 0.25}] 0.125 [expr {$diode_pad_y + 0.25}]

# resistor rings up to the bypass capacitor's lower plate (vss)
foreach x {-6.0 6.0} {
    set band [expr {$gate_res_y - 12.195}]
    via {via1 via2} $x $band
    rect metal3 [expr {$x - 0.25}] $band [expr {$x + 0.25}] [expr {$bypass_y - 11.0}]
}
set band [expr {$bias_res_y - 5.67}]
via {via1 via2} 0.45 $band
rect metal3 0.45 [expr {$band - 0.2}] 6.0 [expr {$band + 0.2}]

# ----------------------------------------------------------------------
# Mirror gate filter, bypass switches and standby hold
# ----------------------------------------------------------------------

set filter_y -88.5
device xcf sky130_fd_pr__cap_mim_m3_1 0.0 $filter_y "" w 74 l 74 wmax 100 lmax 100
set strip_y -103.0
device xrf sky130_fd_pr__res_high_po_0p35 -45.0 $strip_y "" l 99.5 nx 10 viagb 100
device xrh sky130_fd_pr__res_high_po_0p35  45.0 $strip_y "" l 99.5 nx 10 viagb 100

# Ten strips in series: lower heads joined in pairs from the right-hand
# strip, upper heads between, so both ends are upper heads.
proc series {centre y} {
    set top_low [expr {$y + 49.695}]
    set top_high [expr {$y + 51.8}]
    set bottom_low [expr {$y - 51.8}]
    set bottom_high [expr {$y - 49.695}]
    for {set i 0} {$i < 9} {incr i} {
        set left [expr {$centre + ($i - 4.5) * 0.83 - 0.125}]
        set right [expr {$centre + ($i + 1 - 4.5) * 0.83 + 0.125}]
        if {$i % 2 == 0} {
            rect metal1 $left $bottom_low $right $bottom_high
        } else {
            rect metal1 $left $top_low $right $top_high
        }
    }
}
series -45.0 $strip_y
series  45.0 $strip_y
set head_y [expr {$strip_y + 50.75}]
set strip_left [expr {-4.5 * 0.83}]
set strip_right [expr {4.5 * 0.83}]

# diode in at the right-hand strip of xrf, mgate out at its left-hand one
via {via1 via2} [expr {-45.0 + $strip_right}] $head_y
rect metal3 [expr {-45.25 + $strip_right}] $head_y [expr {-44.75 + $strip_right}] -48.9
rect metal1 -88.8 [expr {$head_y - 0.25}] [expr {-45.0 + $strip_left}] [expr {$head_y + 0.25}]

# mgate onto the filter capacitor's upper plate
via {via1 via2 via3} -88.6 -58.0
rect metal4 -88.85 -58.25 -37.0 -57.75

# XMf and XMh: diode up, mgate down
place_mos xmf nfet_01v8_lvt -75.0 -62.0 2 0.15 1 lower -76.175 ""
place_mos xmh nfet_01v8_lvt -62.0 -62.0 2 0.15 1 lower "" -60.825
foreach x {-75.0 -62.0} {
    rect metal2 [expr {$x - 0.42}] -66.4 [expr {$x - 0.02}] -62.15
    rect metal2 [expr {$x + 0.02}] -61.85 [expr {$x + 0.42}] -49.0
    via via2 [expr {$x + 0.22}] -49.25
    # substrate tie of the ring, away from the mgate exit
    via {via1 via2} [expr {$x + 0.5}] [expr {-62.0 - 1.785}]
}
rect metal2 -88.8 -66.4 -61.58 -65.8
via via1 -88.6 -66.1
rect metal3 -91.5 -64.0 -61.75 -63.57
pin tail_fast metal1 -76.575 -62.5 -76.175 -61.5

# hold onto XMh's gate from the line below the filter capacitor
rect metal1 -60.825 -80.3 -60.425 -63.39
via via1 -60.625 -80.0
rect metal2 -60.875 -80.3 41.515 -79.7

# ---- Standby hold inverter and its resistor ------------------------------
set inverter_y -58.0
proc small_mos {name model x y width link_side link swap} {
    device $name sky130_fd_pr__$model $x $y "" w $width l 0.15 nf 1 viagb 100
    set half [expr {$width / 2.0}]
    foreach k {0 1} {
        set stripe [expr {$x + ($k - 0.5) * 0.44}]
        rect via1 [expr {$stripe - 0.13}] [expr {$y - 0.16}] \
            [expr {$stripe + 0.13}] [expr {$y + 0.16}]
        if {($k == 0) != $swap} {
            rect metal2 [expr {$stripe - 0.13}] [expr {$y - 1.6}] \
                [expr {$stripe + 0.13}] [expr {$y + 0.16}]
        } else {
            rect metal2 [expr {$stripe - 0.13}] [expr {$y - 0.16}] \
                [expr {$stripe + 0.13}] [expr {$y + 1.9}]
        }
    }
    set gate_low [expr {$y - $half - 0.39}]
    set gate_high [expr {$y + $half + 0.39}]
    if {$link_side eq "right"} {
        set left [expr {$x - 0.145}]
        set right [expr {$link + 0.4}]
        rect metal1 $link $gate_low $right $gate_high
    } else {
        set left [expr {$link - 0.4}]
        set right [expr {$x + 0.145}]
        rect metal1 $left $gate_low $link $gate_high
    }
    foreach sign {1 -1} {
        rect metal1 $left [expr {$y + $sign * ($half + 0.16)}] \
            $right [expr {$y + $sign * ($half + 0.39)}]
    }
}
small_mos xmhn nfet_01v8 60.0 $inverter_y 0.42 right 61.175 0
small_mos xmhp pfet_01v8 66.0 $inverter_y 0.84 left  64.825 1

# gates joined, vco_en down from its line
rect metal1 61.175 [expr {$inverter_y - 0.2}] 64.825 [expr {$inverter_y + 0.2}]
via {via1 via2} 63.0 $inverter_y
rect metal3 62.75 $inverter_y 63.25 -48.9
rect metal3 11.2 -49.6 63.25 -48.9
rect metal3 [expr {$enable_x - 0.5}] -49.6 [expr {$enable_x + 0.5}] [expr {$switch_y + 0.25}]
pin vco_en metal3 [expr {$enable_x - 0.5}] -30.0 [expr {$enable_x + 0.5}] -29.0

# enb to the right-hand strip of xrh
rect metal2 [expr {60.22 - 0.13}] [expr {$inverter_y + 1.6}] \
    [expr {65.78 + 0.13}] [expr {$inverter_y + 1.9}]
rect metal2 [expr {45.0 + $strip_right - 0.13}] [expr {$inverter_y + 1.6}] \
    [expr {60.22 + 0.13}] [expr {$inverter_y + 1.9}]
via via1 [expr {45.0 + $strip_right}] $head_y
rect metal2 [expr {45.0 + $strip_right - 0.13}] [expr {$inverter_y + 1.6}] \
    [expr {45.0 + $strip_right + 0.13}] $head_y

# nfet source and ring to vss, pfet source and well to vdd
rect metal2 [expr {59.78 - 0.13}] -65.3 [expr {59.78 + 0.13}] [expr {$inverter_y - 1.6}]
rect metal2 [expr {59.78 - 0.13}] -65.3 [expr {$rail + 0.5}] -64.7
via via1 60.0 [expr {$inverter_y - 0.995}] 0.25 0.165
rect metal2 [expr {66.22 - 0.13}] -63.3 [expr {66.22 + 0.13}] [expr {$inverter_y - 1.6}]
rect metal2 [expr {66.22 - 0.13}] -63.3 88.5 -62.7
via via1 66.0 [expr {$inverter_y - 1.25}] 0.25 0.165
pin vdd metal2 87.5 -63.3 88.5 -62.7

# hold from the left-hand strip of xrh to XCh and to XMh
set hold_x [expr {45.0 + $strip_left}]
via {via1 via2 via3} $hold_x $head_y
rect metal2 [expr {$hold_x - 0.25}] -80.3 [expr {$hold_x + 0.25}] $head_y
rect metal4 [expr {$hold_x - 0.25}] -127.0 [expr {$hold_x + 0.25}] $head_y
set hold_cap_y [expr {-157.5 + 15.95}]
device xch sky130_fd_pr__cap_mim_m3_1 70.0 $hold_cap_y "" w 31.5 l 31.5 wmax 100 lmax 100
rect metal4 [expr {$hold_x - 0.25}] -127.0 56.0 -126.5

# ----------------------------------------------------------------------
# vss rails and bars
# ----------------------------------------------------------------------

rect metal3 [expr {-$rail - 0.5}] -158.5 [expr {-$rail + 0.5}] 69.5
rect metal3 [expr {$rail - 0.5}] -158.5 [expr {$rail + 0.5}] 69.5
rect metal3 [expr {-$rail - 0.5}] 68.5 [expr {$rail + 0.5}] 69.5
rect metal3 [expr {-$rail - 0.5}] -158.5 [expr {$rail + 0.5}] -157.5
via via2 $rail -65.0
pin vss metal3 [expr {-$rail - 0.5}] -100.0 [expr {-$rail + 0.5}] -99.0

# filter capacitor's lower plate to the bottom bar
rect metal3 -1.0 -157.5 1.0 [expr {$filter_y - 37.0}]

# resistor rings to the bottom bar
foreach x {-45.0 45.0} {
    via {via1 via2} $x [expr {$strip_y - 52.395}]
    rect metal3 [expr {$x - 0.25}] -157.5 [expr {$x + 0.25}] [expr {$strip_y - 52.395}]
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

select top cell
gds write whirl_vco_tail.gds
quit -noprompt
