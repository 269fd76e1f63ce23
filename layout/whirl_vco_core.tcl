# ======================================================================
# whirl_vco_core.tcl  Drawn Colpitts core pair with its gate filter
# ======================================================================
# Units are um. The core is mirrored about x = 0, so every left-half
# coordinate below has its twin at -x on the outn/sn side.

drc off
snap internal
load whirl_vco_core -force
select top cell
box 0 0 0 0

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    set left  [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set low   [expr {min($y1, $y2)}]
    set high  [expr {max($y1, $y2)}]
    box ${left}um ${low}um ${right}um ${high}um
    paint $layer
}

# a contact cut area with both metals grown around it
proc cut {type below above x1 y1 x2 y2 {grow 0.06}} {
    rect $below [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $above [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $type $x1 $y1 $x2 $y2
}

proc via1 {x1 y1 x2 y2} { cut via1 m1 m2 $x1 $y1 $x2 $y2 }
proc via2 {x1 y1 x2 y2} { cut via2 m2 m3 $x1 $y1 $x2 $y2 }
proc via3 {x1 y1 x2 y2} { cut via3 m3 m4 $x1 $y1 $x2 $y2 }
proc mcon {x1 y1 x2 y2} { cut mcon li m1 $x1 $y1 $x2 $y2 }

proc place {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc mirror {x} { return [expr {-1.0 * $x}] }

# p+ substrate ring, with metal 1 over the sides listed
proc tap_ring {x1 y1 x2 y2 sides} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::subconn_guard_draw
    foreach side $sides {
        switch $side {
            left   { mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.5}] [expr {$x1 + 0.085}] [expr {$y2 - 0.5}] }
            right  { mcon [expr {$x2 - 0.085}] [expr {$y1 + 0.5}] [expr {$x2 + 0.085}] [expr {$y2 - 0.5}] }
            bottom { mcon [expr {$x1 + 0.5}] [expr {$y1 - 0.085}] [expr {$x2 - 0.5}] [expr {$y1 + 0.085}] }
            top    { mcon [expr {$x1 + 0.5}] [expr {$y2 - 0.085}] [expr {$x2 - 0.5}] [expr {$y2 + 0.085}] }
        }
    }
}

# metal 1 strap from a ring at height y to the vss rail
proc rail_tie {x y} {
    global rail_x
    rect m1 $rail_x [expr {$y - 0.5}] $x [expr {$y + 0.5}]
    via1 [expr {$rail_x - 0.2}] [expr {$y - 0.3}] [expr {$rail_x + 0.2}] [expr {$y + 0.3}]
    via2 [expr {$rail_x + 0.6}] [expr {$y - 0.3}] [expr {$rail_x + 0.95}] [expr {$y + 0.3}]
    rect m2 [expr {$rail_x - 0.3}] [expr {$y - 0.4}] [expr {$rail_x + 1.05}] [expr {$y + 0.4}]
}

# ----------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------

# Contact metal covers 45 % of each finger, sources at one end and drains
# at the other, which halves the unit's drain-to-source wiring (18 fF
# against 40 fF), since that wiring adds to C1.
set core_unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 5 l 0.15 nf 40 guard 0 viasrc +45 viadrn -45]
# C1 and C2/2 units, 11 um so that C1 is 0.300 pF with the pair's wiring
set mim_side  11.0
set mim_unit  [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $mim_side l $mim_side]
# The generator stops at 30 um, so its limit is raised for the filter caps.
set mim_gate  [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 50 l 50 wmax 60 lmax 60]
set mim_hold  [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 31.5 l 31.5 wmax 60 lmax 60]
set res_gate  [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 49.75 nx 80 guard 0]
set res_hold  [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 24.875 nx 40 guard 0]
set nfet_small [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.15 nf 1 botc 0]
set pfet_small [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 0.84 l 0.15 nf 1 botc 0]
set pfet_release [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 0.42 l 0.15 nf 1 botc 0]
set nfet_bypass [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 2 l 0.15 nf 1 botc 0]
set pfet_bypass [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 2 l 0.15 nf 1 botc 0]

load whirl_vco_core

# ----------------------------------------------------------------------
# Core pair
# ----------------------------------------------------------------------
# Each device is two rows of 40 fingers, M1 on the left and M2 its
# mirror image on the right. Drains face the middle of each half, where
# the two rows' drain buses sit 3.5 um apart.

set unit_x  11.5
set row_y   4.0
set pitch   0.48

place $core_unit [mirror $unit_x]  $row_y  0
place $core_unit [mirror $unit_x] -$row_y  v
place $core_unit $unit_x           $row_y  h
place $core_unit $unit_x          -$row_y  180

foreach side {-1 1} {
    # drain and source buses
    foreach row {1 -1} {
        set yc [expr {$row * $row_y}]
        set d1 [expr {$yc - $row * 2.25}]
        set d2 [expr {$yc - $row * 0.25}]
        set s1 [expr {$yc + $row * 0.25}]
        set s2 [expr {$yc + $row * 2.25}]
        rect m2 [expr {$side * 21.4}] [expr {min($d1,$d2)}] [expr {$side * 1.6}] [expr {max($d1,$d2)}]
        rect m2 [expr {$side * 21.4}] [expr {min($s1,$s2)}] [expr {$side * 1.6}] [expr {max($s1,$s2)}]
        for {set i 0} {$i <= 40} {incr i} {
            set x [expr {$side * ($unit_x - (-20 + $i) * $pitch)}]
            if {$i % 2} {
                set y1 [expr {min($d1,$d2) + 0.2}]
                set y2 [expr {max($d1,$d2) - 0.2}]
            } else {
                set y1 [expr {min($s1,$s2) + 0.2}]
                set y2 [expr {max($s1,$s2) - 0.2}]
            }
            cut via1 m1 m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 0.05
        }
    }

    # drain verticals, tank net
    foreach xv {20.5 16.5 12.5 8.5 4.5} {
        set x [expr {$side * $xv}]
        rect m3 [expr {$x - 0.5}] -3.75 [expr {$x + 0.5}] 3.75
        via2 [expr {$x - 0.35}] 1.95 [expr {$x + 0.35}] 3.55
        via2 [expr {$x - 0.35}] -3.55 [expr {$x + 0.35}] -1.95
    }

    # The lower row's sources join the upper row's at both ends of the
    # half, so that no source wire crosses a drain bus: every crossing
    # adds to C1, which the divider ratio cannot afford.
    foreach xc {22.6 1.2} {
        set x [expr {$side * $xc}]
        rect m3 [expr {$x - 0.3}] -6.25 [expr {$x + 0.3}] 6.25
        foreach yc {5.25 -5.25} {
            set ends [list [expr {$side * 21.4}] [expr {$side * 1.6}] [expr {$x - 0.4}] [expr {$x + 0.4}]]
            rect m2 [tcl::mathfunc::min {*}$ends] [expr {$yc - 1.0}] [tcl::mathfunc::max {*}$ends] [expr {$yc + 1.0}]
            via2 [expr {$x - 0.2}] [expr {$yc - 0.7}] [expr {$x + 0.2}] [expr {$yc + 0.7}]
        }
    }

    # source verticals, up into the capacitor plates
    foreach xv {18.5 14.5 10.5 6.5 2.5} {
        set x [expr {$side * $xv}]
        rect m3 [expr {$x - 0.5}] 4.25 [expr {$x + 0.5}] 9.0
        via2 [expr {$x - 0.35}] 4.45 [expr {$x + 0.35}] 6.05
    }
}

# gate straps, both halves and both rows
rect m1 -21.9 -1.34 21.9 1.34
rect m1 -22.3 6.66 22.3 6.89
rect m1 -22.3 -6.89 22.3 -6.66
rect m1 -22.3 -6.89 -21.9 6.89
rect m1 21.9 -6.89 22.3 6.89

# substrate ring around the pair, with a tap line on the axis
box -23.2um -7.9um 23.2um 7.9um
sky130::subconn_guard_draw
box -0.085um -7.9um 0.085um 7.9um
sky130::subconn_draw
foreach side {-1 1} {
    set x [expr {$side * 23.2}]
    mcon [expr {$x - 0.085}] -7.4 [expr {$x + 0.085}] 7.4
}
foreach side {-1 1} {
    set y [expr {$side * 7.9}]
    mcon -22.7 [expr {$y - 0.085}] -0.6 [expr {$y + 0.085}]
    mcon 0.6 [expr {$y - 0.085}] 22.7 [expr {$y + 0.085}]
}

# ----------------------------------------------------------------------
# Colpitts divider
# ----------------------------------------------------------------------
# C1p, C2b, C2a and C1n in one row, mirrored. C2b has sn on its top
# plate and C2a has sp, so each source carries one C1 and one C2 bottom
# plate and sees the same plate capacitance to the substrate.

set cap_y      [expr {11.5 + $mim_side / 2.0 + 0.2}]
set plate_half [expr {$mim_side / 2.0 + 0.93}]
set plate_top  [expr {$cap_y + $mim_side / 2.0 + 0.2}]
place $mim_unit -23.25 $cap_y h
place $mim_unit  -7.75 $cap_y h
place $mim_unit   7.75 $cap_y 0
place $mim_unit  23.25 $cap_y 0

# bottom plates and the source verticals joined in one plane per half
foreach side {-1 1} {
    rect m3 [expr {$side * (23.25 + $plate_half)}] 8.5 [expr {$side * (7.75 - $plate_half)}] 11.6
    rect m3 [expr {$side * (23.25 - $plate_half)}] 11.5 [expr {$side * (7.75 + $plate_half)}] $plate_top
}

# tank nets: C1 top plate down to the drain verticals
foreach side {-1 1} {
    set a [expr {$side * 21.3}]
    set b [expr {$side * 19.7}]
    rect m4 [expr {min($a,$b)}] 2.0 [expr {max($a,$b)}] 12.2
    set x [expr {$side * 20.5}]
    via3 [expr {$x - 0.3}] 2.2 [expr {$x + 0.3}] 3.3
}

# C2 top plates across the axis to the other source plane; the two
# jumpers cross, so the sn jumper runs 1.2 um below the sp jumper
rect m4 -9.5 8.7 -8.5 12.2
rect m4 -9.5 8.7 7.1 9.5
via3 5.8 8.85 7.0 9.35
rect m4 8.5 9.9 9.5 12.2
rect m4 -7.1 9.9 9.5 10.7
via3 -7.0 10.05 -5.8 10.55

# Fixed part of C2. The pair's own wiring puts about 54 fF from drain to
# source beside each C1, which does not move with the MIM corners; a
# finger capacitor between sp and sn gives C2 four times as much fixed
# capacitance (twice its value, plus the sources' wiring to ground), so
# that C2/C1 holds at every corner.
set finger_rows 12
set finger_y    25.6
set finger_top  [expr {$finger_y + 0.6 * $finger_rows}]
foreach layer {m2 m3 m4} shift {0 1 0} {
    rect $layer -8.5 [expr {$finger_y - 0.3}] -7.5 $finger_top
    rect $layer 7.5 [expr {$finger_y - 0.3}] 8.5 $finger_top
    for {set k 0} {$k < $finger_rows} {incr k} {
        set y [expr {$finger_y + 0.6 * $k}]
        if {($k + $shift) % 2 == 0} {
            rect $layer -7.5 $y 7.2 [expr {$y + 0.3}]
        } else {
            rect $layer -7.2 $y 7.5 [expr {$y + 0.3}]
        }
    }
}
set middle [expr {($finger_y + $finger_top) / 2.0}]
foreach side {-1 1} {
    set x [expr {$side * 8.0}]
    via2 [expr {$x - 0.3}] $finger_y [expr {$x + 0.3}] [expr {$middle - 0.5}]
    via3 [expr {$x - 0.3}] [expr {$middle + 0.5}] [expr {$x + 0.3}] [expr {$finger_top - 0.4}]
    # from the C2 bottom plate's edge strip
    set a [expr {$side * (7.75 + $mim_side / 2.0 + 0.91)}]
    set b [expr {$side * (7.75 + $mim_side / 2.0 + 0.43)}]
    rect m4 $a [expr {$cap_y + $mim_side / 2.0 - 0.5}] $b 26.3
    rect m4 [expr {min($a,$x)}] [expr {$finger_y - 0.3}] [expr {max($a,$x)}] 26.3
}

pin outp m4 -21.3 4.5 -19.7 5.5
pin outn m4 19.7 4.5 21.3 5.5
pin sp   m3 -29.5 9.0 -28.5 10.0
pin sn   m3 28.5 9.0 29.5 10.0

# ----------------------------------------------------------------------
# Gate filter
# ----------------------------------------------------------------------
# The 4 M resistor is 80 strips of 49.75 um in series under the 5 pF
# MIM, whose bottom plate (vss) shields it from the routing above.

set filter_y -37.5
place $res_gate 0 $filter_y 0
place $mim_gate 0 $filter_y h

# The resistor's own substrate ring keeps substrate noise from the core
# off the 4 M node. Its lower side stays in local interconnect, where the
# resistor's two ends leave in metal 1.
tap_ring -34.2 [expr {$filter_y - 28.0}] 34.2 [expr {$filter_y + 28.0}] {left right top}

set strip 0.83
for {set k 0} {$k < 79} {incr k} {
    set x [expr {($k - 39.5) * $strip}]
    if {$k % 2 == 0} {
        set y1 [expr {$filter_y + 25.2}]
        set y2 [expr {$filter_y + 26.6}]
    } else {
        set y1 [expr {$filter_y - 26.6}]
        set y2 [expr {$filter_y - 25.2}]
    }
    rect m1 [expr {$x - 0.125}] $y1 [expr {$x + $strip + 0.125}] $y2
}

# gate line from the pair down the axis, tapped by the filter cap
via1 -0.2 -0.4 0.2 0.4
rect m2 -0.4 -67.5 0.4 0.5
via2 -0.3 -9.4 0.3 -8.8
rect m3 -0.5 -11.0 0.5 -8.5
via3 -0.3 -10.6 0.3 -10.0
rect m4 -0.5 -12.9 0.5 -9.9

# ----------------------------------------------------------------------
# Bypass switch and its release delay
# ----------------------------------------------------------------------
# One row of small devices, inputs on tracks above the row and outputs
# on tracks below; the nets used on both sides are joined by risers at
# the right end of the row.

set dev_y -80.0
set below {vss vdd fastb release holdb hold vg gate tail_fast}
set above {tail_fast fastb release holdb hold}
proc track_y {side index} {
    global dev_y
    if {$side eq "below"} {
        return [expr {$dev_y - 3.0 - 1.2 * $index}]
    }
    return [expr {$dev_y + 3.0 + 1.2 * $index}]
}
foreach net $below {
    set y [track_y below [lsearch $below $net]]
    rect m2 -22.0 [expr {$y - 0.3}] 31.5 [expr {$y + 0.3}]
}
foreach net $above {
    set y [track_y above [lsearch $above $net]]
    rect m2 -22.0 [expr {$y - 0.3}] 31.5 [expr {$y + 0.3}]
}

# name  cell  x  left strip  right strip  gate  ring
set devices [list \
    [list XMfn $nfet_small  -18.0 vss  fastb   tail_fast vss] \
    [list XMfp $pfet_small  -13.5 vdd  fastb   tail_fast vdd] \
    [list XMr  $pfet_release -9.0 vdd  release fastb     vdd] \
    [list XMbn $nfet_small   -4.5 vss  holdb   release   vss] \
    [list XMbp $pfet_small    0.0 vdd  holdb   release   vdd] \
    [list XMhn $nfet_small    4.5 vss  hold    holdb     vss] \
    [list XMhp $pfet_small    9.0 vdd  hold    holdb     vdd] \
    [list XMgn $nfet_bypass  13.5 vg   gate    hold      vss] \
    [list XMgp $pfet_bypass  18.0 vg   gate    holdb     vdd] \
]

# strip bottom, gate pad top and ring corner of each generated device
array set strip_bottom [list $nfet_small -0.365 $pfet_small -0.6 $pfet_release -0.39 $nfet_bypass -1.155 $pfet_bypass -1.18]
array set pad_top      [list $nfet_small 0.445  $pfet_small 0.675 $pfet_release 0.465 $nfet_bypass 1.235 $pfet_bypass 1.255]
array set ring_bottom  [list $nfet_small -0.925 $pfet_small -1.16 $pfet_release -0.95 $nfet_bypass -1.715 $pfet_bypass -1.74]

foreach device $devices {
    lassign $device name cell x left right gate ring
    place $cell $x $dev_y 0
    set bottom [expr {$dev_y + $strip_bottom($cell)}]

    # source and drain strips down to their tracks
    foreach {offset net} [list -0.22 $left 0.22 $right] {
        set xs [expr {$x + $offset}]
        set y [track_y below [lsearch $below $net]]
        rect m1 [expr {$xs - 0.115}] [expr {$y - 0.25}] [expr {$xs + 0.115}] [expr {$bottom + 0.05}]
        cut via1 m1 m2 [expr {$xs - 0.13}] [expr {$y - 0.13}] [expr {$xs + 0.13}] [expr {$y + 0.13}] 0.05
    }

    # gate up to its track
    set y [track_y above [lsearch $above $gate]]
    rect m1 [expr {$x - 0.145}] [expr {$dev_y + $pad_top($cell) - 0.05}] [expr {$x + 0.145}] [expr {$y + 0.25}]
    cut via1 m1 m2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] 0.05

    # ring tie from its lower left corner
    set yr [expr {$dev_y + $ring_bottom($cell)}]
    set xr [expr {$x - 0.875}]
    mcon $xr $yr [expr {$xr + 0.17}] [expr {$yr + 0.17}]
    set y [track_y below [lsearch $below $ring]]
    rect m1 [expr {$xr - 0.06}] [expr {$y - 0.25}] [expr {$xr + 0.23}] [expr {$yr + 0.23}]
    cut via1 m1 m2 [expr {$xr - 0.045}] [expr {$y - 0.13}] [expr {$xr + 0.215}] [expr {$y + 0.13}] 0.05
}

# risers joining the tracks above and below the row
set riser_x 23.5
foreach net {tail_fast fastb release holdb hold} {
    set top [track_y above [lsearch $above $net]]
    set low [track_y below [lsearch $below $net]]
    rect m3 [expr {$riser_x - 0.4}] [expr {$low - 0.4}] [expr {$riser_x + 0.4}] [expr {$top + 0.4}]
    via2 [expr {$riser_x - 0.2}] [expr {$top - 0.2}] [expr {$riser_x + 0.2}] [expr {$top + 0.2}]
    via2 [expr {$riser_x - 0.2}] [expr {$low - 0.2}] [expr {$riser_x + 0.2}] [expr {$low + 0.2}]
    set riser_x [expr {$riser_x + 1.6}]
}

# gate line from the filter down to its track
set y [track_y below [lsearch $below gate]]
via2 -0.3 -67.4 0.3 -66.8
rect m3 -0.5 [expr {$y - 0.4}] 0.5 -66.6
via2 -0.2 [expr {$y - 0.2}] 0.2 [expr {$y + 0.2}]

# filter resistor ends: vg at strip 0, gate at strip 79
set head [expr {$filter_y - 26.0}]
foreach {k net} {0 vg 79 gate} {
    set x [expr {($k - 39.5) * $strip}]
    set y [track_y below [lsearch $below $net]]
    rect m2 [expr {min($x, -22.0) - 0.5}] [expr {$y - 0.3}] [expr {max($x, 31.5) + 0.5}] [expr {$y + 0.3}]
    rect m1 [expr {$x - 0.125}] [expr {$y - 0.25}] [expr {$x + 0.125}] $head
    cut via1 m1 m2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] 0.05
}

# ----------------------------------------------------------------------
# Release delay, 1 M into 2 pF
# ----------------------------------------------------------------------

set delay_y -109.7
place $res_hold 0 $delay_y 0
place $mim_hold 0 $delay_y h

tap_ring -17.4 [expr {$delay_y - 15.6}] 17.4 [expr {$delay_y + 15.6}] {left right bottom}

for {set k 0} {$k < 39} {incr k} {
    set x [expr {($k - 19.5) * $strip}]
    if {$k % 2 == 1} {
        set y1 [expr {$delay_y + 12.7}]
        set y2 [expr {$delay_y + 14.1}]
    } else {
        set y1 [expr {$delay_y - 14.1}]
        set y2 [expr {$delay_y - 12.7}]
    }
    rect m1 [expr {$x - 0.125}] $y1 [expr {$x + $strip + 0.125}] $y2
}
foreach {k net} {0 release 39 tail_fast} {
    set x [expr {($k - 19.5) * $strip}]
    set y [track_y below [lsearch $below $net]]
    rect m1 [expr {$x - 0.125}] [expr {$delay_y + 13.0}] [expr {$x + 0.125}] [expr {$y + 0.25}]
    cut via1 m1 m2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] 0.05
}

# hold cap top plate up to the release track
set y [track_y below [lsearch $below release]]
rect m4 -10.5 [expr {$delay_y + 14.0}] -9.5 [expr {$y + 0.8}]
rect m3 -10.5 [expr {$y - 0.4}] -9.5 [expr {$y + 0.8}]
via3 -10.3 [expr {$y + 0.1}] -9.7 [expr {$y + 0.6}]
via2 -10.2 [expr {$y - 0.2}] -9.8 [expr {$y + 0.2}]

# ----------------------------------------------------------------------
# Ground rail
# ----------------------------------------------------------------------

set rail_x -43.0
rect m3 [expr {$rail_x - 1.0}] [expr {$delay_y - 3.0}] [expr {$rail_x + 1.0}] 1.0
# substrate rings
rail_tie -23.0 0.0
rail_tie -34.1 [expr {$filter_y + 8.0}]
rail_tie -17.3 [expr {$delay_y + 5.0}]
# filter cap bottom plate, through its edge strip
rect m4 $rail_x [expr {$filter_y - 2.5}] -25.4 [expr {$filter_y + 2.5}]
via3 [expr {$rail_x - 0.3}] [expr {$filter_y - 1.0}] [expr {$rail_x + 0.3}] [expr {$filter_y + 1.0}]
# hold cap bottom plate
rect m4 $rail_x [expr {$delay_y - 2.5}] -16.2 [expr {$delay_y + 2.5}]
via3 [expr {$rail_x - 0.3}] [expr {$delay_y - 1.0}] [expr {$rail_x + 0.3}] [expr {$delay_y + 1.0}]
# device row
set y [track_y below [lsearch $below vss]]
rect m2 [expr {$rail_x - 0.5}] [expr {$y - 0.3}] -22.0 [expr {$y + 0.3}]
via2 [expr {$rail_x - 0.2}] [expr {$y - 0.2}] [expr {$rail_x + 0.2}] [expr {$y + 0.2}]

pin vss m3 [expr {$rail_x - 1.0}] -20.0 [expr {$rail_x + 1.0}] -19.0
foreach net {vdd vg tail_fast} {
    set y [track_y below [lsearch $below $net]]
    pin $net m2 29.0 [expr {$y - 0.3}] 30.0 [expr {$y + 0.3}]
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

select top cell
gds write whirl_vco_core.gds
quit -noprompt
