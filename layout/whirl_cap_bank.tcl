# ======================================================================
# whirl_cap_bank.tcl  Drawn four-bit switched MIM bank
# ======================================================================
# The outp half is drawn left of x = 0 and the outn half is its mirror.
# Coordinates are in um.

# A stale .mag in the working folder would be loaded under the new paint.
file delete -force whirl_cap_bank.mag
drc off
units internal
load whirl_cap_bank -force
select top cell

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

# internal units of 5 nm
proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# a rectangle and its mirror about x = 0
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc via {type x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    via via1 $x $y 0.26
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via2 $x $y 0.32
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via3 $x $y 0.4
}

# narrow via2 for a shield between two tracks
proc via2s {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.3}] [expr {$x + 0.19}] [expr {$y + 0.3}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.3}] [expr {$x + 0.19}] [expr {$y + 0.3}]
    via via2 $x $y 0.32
}

proc pairvia {kind x y} {
    $kind $x $y
    $kind [expr {-$x}] $y
}

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

# Multi-finger MOSFET of finger width w and length 0.15, fingers vertical,
# centred on (x0, y0). The gate is strapped by a poly bar on the given side
# with a contact along it. Returns the x of every source/drain strip; even
# strips are sources, odd strips drains.
proc mos {kind x0 y0 w fingers side} {
    if {$kind eq "n"} {
        set diff ndiff
        set contact ndc
    } else {
        set diff pdiff
        set contact pdc
    }
    set halfw [expr {$w / 2.0}]
    set halfx [expr {$fingers * 0.24 + 0.145}]
    rect $diff [expr {$x0 - $halfx}] [expr {$y0 - $halfw}] [expr {$x0 + $halfx}] [expr {$y0 + $halfw}]

    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x0 + ($k - $fingers / 2.0) * 0.48}]
        lappend strips $x
        rect $contact [expr {$x - 0.085}] [expr {$y0 - $halfw + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $halfw - 0.06}]
        rect li [expr {$x - 0.085}] [expr {$y0 - $halfw - 0.02}] [expr {$x + 0.085}] [expr {$y0 + $halfw + 0.02}]
        rect viali [expr {$x - 0.085}] [expr {$y0 - $halfw + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $halfw - 0.06}]
        rect m1 [expr {$x - 0.13}] [expr {$y0 - $halfw}] [expr {$x + 0.13}] [expr {$y0 + $halfw}]
    }

    # gate fingers and their strap
    set sign [expr {$side eq "top" ? 1 : -1}]
    set first [expr {$x0 - ($fingers - 1) * 0.24}]
    set last [expr {$x0 + ($fingers - 1) * 0.24}]
    for {set j 0} {$j < $fingers} {incr j} {
        set x [expr {$first + $j * 0.48}]
        set y1 [expr {$y0 - $sign * ($halfw + 0.13)}]
        set y2 [expr {$y0 + $sign * ($halfw + 0.25)}]
        rect poly [expr {$x - 0.075}] [expr {min($y1, $y2)}] [expr {$x + 0.075}] [expr {max($y1, $y2)}]
    }
    set bar [expr {$y0 + $sign * ($halfw + 0.365)}]
    rect poly [expr {$first - 0.18}] [expr {$bar - 0.165}] [expr {$last + 0.18}] [expr {$bar + 0.165}]
    rect pc [expr {$first - 0.1}] [expr {$bar - 0.085}] [expr {$last + 0.1}] [expr {$bar + 0.085}]
    rect li [expr {$first - 0.18}] [expr {$bar - 0.085}] [expr {$last + 0.18}] [expr {$bar + 0.085}]
    rect viali [expr {$first - 0.1}] [expr {$bar - 0.085}] [expr {$last + 0.1}] [expr {$bar + 0.085}]
    rect m1 [expr {$first - 0.16}] [expr {$bar - 0.115}] [expr {$last + 0.16}] [expr {$bar + 0.115}]
    return $strips
}

# bar of second metal joining every other strip of a device through via1
proc strap {strips parity y} {
    set xs {}
    set index 0
    foreach x $strips {
        if {$index % 2 == $parity} {
            via1 $x $y
            lappend xs $x
        }
        incr index
    }
    rect m2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.2}]
    return $xs
}

# MIM unit of side w centred on (x, y): m3 bottom plate, m4 on the top plate
proc mim {x y w} {
    set half [expr {$w / 2.0}]
    rect m3 [expr {$x - $half - 0.2}] [expr {$y - $half - 0.2}] [expr {$x + $half + 0.2}] [expr {$y + $half + 0.2}]
    rect mimcap [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect mimcc [expr {$x - $half + 0.2}] [expr {$y - $half + 0.2}] [expr {$x + $half - 0.2}] [expr {$y + $half - 0.2}]
    rect m4 [expr {$x - $half + 0.195}] [expr {$y - $half + 0.195}] [expr {$x + $half - 0.195}] [expr {$y + $half - 0.195}]
}

# res_high_po_0p35 strip of body length l, its top head ending at ytop.
# Magic counts 0.08 um of each head into the body, so the drawn body is
# 0.16 um short of l.
proc resistor {x ytop l} {
    set head 2.16
    set body [expr {$ytop - $head}]
    set base [expr {$body - $l + 0.16}]
    rect xpc [expr {$x - 0.175}] $body [expr {$x + 0.175}] $ytop
    rect xpc [expr {$x - 0.175}] [expr {$base - $head}] [expr {$x + 0.175}] $base
    rect xhrpoly [expr {$x - 0.175}] $base [expr {$x + 0.175}] $body
    foreach {y1 y2} [list [expr {$body + 0.1}] [expr {$ytop - 0.1}] [expr {$base - $head + 0.1}] [expr {$base - 0.1}]] {
        rect viali [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
        rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    return [list [expr {$ytop - 1.0}] [expr {$base - 1.0}]]
}

# substrate or well tap strip with first metal along it
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect psc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    } else {
        rect nsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect nsc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    }
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.06}] [expr {$y - 0.2}] [expr {$x2 - 0.06}] [expr {$y + 0.2}]
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# Unit side of each bit. Every bit's plates carry a track, shields, a switch
# junction and a bias network, which differ from bit to bit, so each side
# is set until every bit's step per unit matches on the extracted layout.
# The common size places the smallest band step at ff and the largest at ss
# inside their rows with the same margin.
set sizes    {7.08 7.00 7.05 7.11}
set unit     [lindex $sizes 3]
set plate    [expr {[tcl::mathfunc::max {*}$sizes] + 0.4}]
set gap      4.5
set channel  8.4
set pitch    10.0
set inner    [expr {-($gap + $plate / 2.0)}]
set outer    [expr {-($gap + 1.5 * $plate + $channel)}]
set rows     8
set base     210.0
set rail_vss 31.5
set rail_vdd 33.2
set ring     35.0

proc track {bit} {
    global gap plate
    return [expr {-($gap + $plate + 1.59 + 1.5 * $bit)}]
}

# Common-centroid unit map of one half, row by row from the bottom, inner
# column first. Bit 3 takes the checkerboard, bits 2 and 1 point-symmetric
# pairs, bit 0 a centre slot; the slot beside it holds a dummy shorted to
# the tank net, so that every unit sees the same neighbours.
set units {
    {3 2} {1 3} {3 2} {0 3} {3 d} {2 3} {3 1} {2 3}
}

# ----------------------------------------------------------------------
# Unit array and its bit tracks
# ----------------------------------------------------------------------

set top [expr {$base + ($rows - 1) * $pitch}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$base + $row * $pitch}]
    foreach column {0 1} x [list $inner $outer] {
        set bit [lindex [lindex $units $row] $column]
        set side [expr {$bit eq "d" ? $unit : [lindex $sizes $bit]}]
        mim $x $y $side
        mim [expr {-$x}] $y $side
        if {$bit eq "d"} {
            set edge [expr {$x - $side / 2.0 - 0.2}]
            pair m3 [expr {$edge - 1.2}] [expr {$y - 0.5}] $edge [expr {$y + 0.5}]
            pair m4 [expr {$edge - 1.2}] [expr {$y - 0.5}] [expr {$edge + 0.6}] [expr {$y + 0.5}]
            pairvia via3 [expr {$edge - 0.6}] $y
            continue
        }
        # inner tabs run above the row centre and outer tabs below it, so
        # the two never meet in the channel
        set tx [track $bit]
        if {$column == 0} {
            set yt [expr {$y + 2.0}]
            pair m3 [expr {$tx - 0.3}] [expr {$yt - 0.5}] [expr {$x - $side / 2.0}] [expr {$yt + 0.5}]
        } else {
            set yt [expr {$y - 2.0}]
            pair m3 [expr {$x + $side / 2.0}] [expr {$yt - 0.5}] [expr {$tx + 0.3}] [expr {$yt + 0.5}]
        }
        pairvia via2 $tx $yt
    }
}

# top plates: one fourth-metal bar over each column, joined above the array
set half [expr {$unit / 2.0 - 0.195}]
foreach x [list $inner $outer] {
    pair m4 [expr {$x - $half}] [expr {$base - $half}] [expr {$x + $half}] [expr {$top + 7.0}]
}
pair m4 [expr {$outer - $half}] [expr {$top + 5.0}] [expr {$inner + $half}] [expr {$top + 8.0}]

# second-metal sheet on the tank net under each column, so that the bottom
# plates couple to the unit's own top plate net rather than to the substrate
foreach x [list $inner $outer] {
    set edge [expr {$plate / 2.0}]
    pair m2 [expr {$x - $edge}] [expr {$base - $edge}] [expr {$x + $edge}] [expr {$top + 7.0}]
    pairvia via2 $x [expr {$top + 6.5}]
    pairvia via3 $x [expr {$top + 6.5}]
}

# bit tracks in the channel, down to third metal below the array
set drop [expr {$base - 5.5}]
foreach bit {0 1 2 3} {
    set tx [track $bit]
    pair m2 [expr {$tx - 0.25}] [expr {$drop - 0.25}] [expr {$tx + 0.25}] [expr {$top + 2.6}]
    pairvia via2 $tx $drop
}

# A shield outside each track, down to the last slice that holds that
# track. Without them a bit's off capacitance rose with the bits beside it
# switched on, and the steps shrank along the codes. The shields are tied
# to the tank net of their side at the top plate strap, not to vss, so that
# their coupling to the plates sits in parallel with the units. On vss it
# did not follow the MIM corner and widened the band steps' spread between
# ss and ff.
foreach bit {0 1 2 3} {
    set sx [expr {[track $bit] - 0.75}]
    pair m2 [expr {$sx - 0.15}] [expr {$drop - 1.25}] [expr {$sx + 0.15}] [expr {$top + 6.75}]
    pairvia via2s $sx [expr {$drop - 1.0}]
    pairvia via2 $sx [expr {$top + 6.5}]
    pairvia via3 $sx [expr {$top + 6.5}]
}

# ----------------------------------------------------------------------
# Fixed capacitance, two anti-parallel halves
# ----------------------------------------------------------------------
# Each half has its bottom plate on the opposite tank net, so both nets
# carry the same bottom-plate parasitic. The straps cross the axis on
# third and second metal, one above the other.

# halves sized with the units for the band step margins at ss and ff,
# trimmed by 18 fF each for the drawn tail's coupling-cap wiring
set fixed  11.35
set xfixed [expr {-($gap + 0.2 + $fixed / 2.0)}]
set yfixed [expr {$top + 10.2 + $fixed / 2.0}]
mim $xfixed $yfixed $fixed
mim [expr {-$xfixed}] $yfixed $fixed
pair m4 -15.5 [expr {$top + 7.0}] -6.5 [expr {$top + 11.0}]

set plate_top [expr {$yfixed + $fixed / 2.0 + 0.2}]
set cross     [expr {$top + 27.0}]
rect m3 -6.5 [expr {$plate_top - 0.1}] -5.5 [expr {$cross + 1.0}]
rect m3 -6.5 $cross 10.0 [expr {$cross + 1.0}]
via3 9.5 [expr {$cross + 0.5}]
rect m3 5.5 [expr {$plate_top - 0.1}] 6.5 [expr {$cross - 0.4}]
via2 6.0 [expr {$cross - 1.0}]
rect m2 -9.75 [expr {$cross - 1.25}] 6.25 [expr {$cross - 0.75}]
via2 -9.5 [expr {$cross - 1.0}]
via3 -9.5 [expr {$cross - 1.0}]
pair m4 -11.0 [expr {$plate_top - 0.6}] -8.0 [expr {$cross + 1.2}]

# ----------------------------------------------------------------------
# Bit slices: switch, bit driver, bias resistors and gate decap
# ----------------------------------------------------------------------
# Bit 0 sits next to the array, so the smallest bit has the shortest track.

set fingers {8 16 32 64}
set decap   {7.76 11.03 15.66 22.21}
set ytop [expr {$base - 7.0}]
tap p [expr {0.25 - $ring}] [expr {$ring - 0.25}] [expr {$ytop + 0.5}]
rect m1 -$ring [expr {$ytop + 0.3}] $ring [expr {$ytop + 0.7}]

foreach bit {0 1 2 3} {
    set tx [track $bit]
    set ys [expr {$ytop - 3.5}]
    set yntap [expr {$ys - 3.8}]
    set yp [expr {$yntap - 2.75}]
    set yn [expr {$yp - 6.0}]
    set yptap [expr {$yn - 2.75}]
    set yh [expr {$yptap - 4.2}]
    set ysep [expr {$yh - 25.4}]

    # switch, drains on the outp side and sources on the outn side
    set strips [mos n 0 $ys 5 [lindex $fingers $bit] bot]
    set drains [strap $strips 1 [expr {$ys + 2.05}]]
    rect m2 [expr {$tx - 0.3}] [expr {$ys + 1.85}] [lindex $drains 0] [expr {$ys + 2.25}]
    via2 $tx [expr {$ys + 2.05}]
    set sources [strap $strips 0 [expr {$ys - 2.05}]]
    rect m2 [lindex $sources end] [expr {$ys - 2.25}] [expr {-$tx + 0.3}] [expr {$ys - 1.85}]
    via2 [expr {-$tx}] [expr {$ys - 2.05}]
    rect m1 0.0 [expr {$ys - 2.98}] 3.2 [expr {$ys - 2.75}]
    via1 3.0 [expr {$ys - 2.865}]

    # driver supplies
    rect nwell -9.3 [expr {$yp - 2.6}] 9.3 [expr {$yntap + 0.45}]
    tap n -9.0 9.0 $yntap
    tap p -9.0 9.0 $yptap
    pairvia via1 8.7 $yntap
    pair m2 8.5 [expr {$yntap - 0.2}] [expr {$rail_vdd + 0.5}] [expr {$yntap + 0.2}]
    pairvia via2 $rail_vdd $yntap
    pairvia via1 8.7 $yptap
    pair m2 8.5 [expr {$yptap - 0.2}] [expr {$rail_vss + 0.5}] [expr {$yptap + 0.2}]
    pairvia via2 $rail_vss $yptap

    # second inverter, onK to the switch gate and the decap
    set pstrips [mos p 0 $yp 4 4 bot]
    set nstrips [mos n 0 $yn 4 2 top]
    foreach x [lrange $pstrips 0 end] index {0 1 2 3 4} {
        if {$index % 2 == 0} { rect m1 [expr {$x - 0.13}] $yp [expr {$x + 0.13}] $yntap }
    }
    foreach x $nstrips index {0 1 2} {
        if {$index % 2 == 0} { rect m1 [expr {$x - 0.13}] $yptap [expr {$x + 0.13}] $yn }
    }
    set pd [strap $pstrips 1 [expr {$yp - 1.55}]]
    rect m2 [lindex $pd end] [expr {$yp - 1.75}] 3.2 [expr {$yp - 1.35}]
    set nd [strap $nstrips 1 [expr {$yn + 1.55}]]
    rect m2 [lindex $nd end] [expr {$yn + 1.35}] 3.2 [expr {$yn + 1.75}]
    rect m2 2.8 [expr {$yn + 0.5}] 3.2 [expr {$ys - 2.7}]
    rect m1 -0.13 [expr {$yn + 2.25}] 0.13 [expr {$yp - 2.25}]
    via2 3.0 [expr {$yn + 0.75}]
    via3 3.0 [expr {$yn + 0.75}]

    # first inverter, bandK to offK
    set pa [mos p -5.5 $yp 2 1 bot]
    set na [mos n -5.5 $yn 1 1 top]
    rect m1 [expr {[lindex $pa 0] - 0.13}] $yp [expr {[lindex $pa 0] + 0.13}] $yntap
    rect m1 [expr {[lindex $na 0] - 0.13}] $yptap [expr {[lindex $na 0] + 0.13}] $yn
    strap $pa 1 [expr {$yp - 0.55}]
    rect m2 [lindex $pa 1] [expr {$yp - 0.75}] -2.8 [expr {$yp - 0.35}]
    strap $na 1 [expr {$yn + 0.2}]
    rect m2 [lindex $na 1] $yn -2.8 [expr {$yn + 0.4}]
    rect m1 -5.63 [expr {$yn + 0.75}] -5.37 [expr {$yp - 1.25}]
    rect m1 -29.0 [expr {$yn + 2.85}] -5.37 [expr {$yn + 3.15}]
    box values [grid -28.9] [grid [expr {$yn + 2.9}]] [grid -28.7] [grid [expr {$yn + 3.1}]]
    label band$bit c m1
    rect m2 -3.2 [expr {$yh + 3.0}] -2.8 [expr {$yp - 0.35}]
    via1 -3.0 [expr {$yn + 3.0}]
    rect m1 -3.13 [expr {$yn + 2.85}] 0.13 [expr {$yn + 3.15}]

    # bias networks, mirrored: Rct 0-1, Rbt 2-3, Rat 4-13
    set lines [dict create vss 0.8 vdd 1.6 plate 2.4 off 3.2]
    set nets {off plate plate vss plate {} {} {} {} {} {} {} {} vdd}
    for {set i 0} {$i < 14} {incr i} {
        set x [expr {-(14.0 + $i)}]
        set length [expr {$i < 4 ? 19.6 : 20.0}]
        foreach xx [list $x [expr {-$x}]] {
            resistor $xx $yh $length
        }
        set net [lindex $nets $i]
        if {$net ne ""} {
            set yl [expr {$yh + [dict get $lines $net]}]
            pair m1 [expr {$x - 0.13}] [expr {$yh - 1.0}] [expr {$x + 0.13}] $yl
            pairvia via1 $x $yl
        }
    }
    set low [expr {$yh - 24.16}]
    foreach {a b} {5 6 7 8 9 10 11 12} {
        pair m1 [expr {-(14.0 + $b) - 0.13}] [expr {$yh - 1.2}] [expr {-(14.0 + $a) + 0.13}] [expr {$yh - 0.8}]
    }
    foreach {a b} {0 1 2 3} {
        set bottom [expr {$yh - 23.76}]
        pair m1 [expr {-(14.0 + $b) - 0.13}] [expr {$bottom + 0.8}] [expr {-(14.0 + $a) + 0.13}] [expr {$bottom + 1.2}]
    }
    foreach {a b} {4 5 6 7 8 9 10 11 12 13} {
        pair m1 [expr {-(14.0 + $b) - 0.13}] [expr {$low + 0.8}] [expr {-(14.0 + $a) + 0.13}] [expr {$low + 1.2}]
    }
    rect m2 [expr {-$rail_vss - 0.5}] [expr {$yh + 0.6}] [expr {$rail_vss + 0.5}] [expr {$yh + 1.0}]
    pairvia via2 $rail_vss [expr {$yh + 0.8}]
    rect m2 [expr {-$rail_vdd - 0.5}] [expr {$yh + 1.4}] [expr {$rail_vdd + 0.5}] [expr {$yh + 1.8}]
    pairvia via2 $rail_vdd [expr {$yh + 1.6}]
    pair m2 -27.2 [expr {$yh + 2.2}] -13.8 [expr {$yh + 2.6}]
    pairvia via2 $tx [expr {$yh + 2.4}]
    rect m2 -14.2 [expr {$yh + 3.0}] 14.2 [expr {$yh + 3.4}]

    # tracks of this bit, from the array to the switch and the resistors,
    # and the shields still running beside them
    pair m3 [expr {$tx - 0.25}] [expr {$yh + 2.1}] [expr {$tx + 0.25}] $drop
    for {set shield $bit} {$shield < 4} {incr shield} {
        set sx [expr {[track $shield] - 0.75}]
        set end [expr {$shield == $bit ? $yh + 0.5 : $ysep - 0.5}]
        pair m3 [expr {$sx - 0.15}] $end [expr {$sx + 0.15}] [expr {$ytop + 3.5}]
    }

    # gate decap, onK on the top plate
    set side [lindex $decap $bit]
    set yg [expr {$yh - 0.2 - $side / 2.0}]
    mim 0.0 $yg $side
    rect m4 2.5 $yg 3.5 [expr {$yn + 1.05}]
    pair m3 [expr {$side / 2.0 - 0.8}] [expr {$yg + $side / 2.0}] [expr {$side / 2.0 + 0.2}] [expr {$yh + 1.1}]
    pairvia via2 [expr {$side / 2.0 - 0.3}] [expr {$yh + 0.8}]

    # substrate tap between slices
    tap p [expr {0.25 - $ring}] [expr {$ring - 0.25}] $ysep
    rect m1 -$ring [expr {$ysep - 0.2}] $ring [expr {$ysep + 0.2}]
    pairvia via1 $rail_vss $ysep
    pairvia via2 $rail_vss $ysep
    set ytop [expr {$ysep - 0.5}]
}
set bottom [expr {$ytop + 0.5}]

# ----------------------------------------------------------------------
# Supply rails and the outer substrate ring
# ----------------------------------------------------------------------

set ceiling [expr {$cross + 3.0}]
pair m3 [expr {$rail_vss - 0.5}] $bottom [expr {$rail_vss + 0.5}] $ceiling
pair m3 [expr {$rail_vdd - 0.5}] $bottom [expr {$rail_vdd + 0.5}] $ceiling
tap p [expr {0.25 - $ring}] [expr {$ring - 0.25}] $ceiling
rect m1 -$ring [expr {$ceiling - 0.2}] $ring [expr {$ceiling + 0.2}]
pairvia via1 $rail_vss $ceiling
pairvia via2 $rail_vss $ceiling
foreach x [list -$ring $ring] {
    rect psd [expr {$x - 0.25}] [expr {$bottom - 0.25}] [expr {$x + 0.25}] [expr {$ceiling + 0.25}]
    rect psc [expr {$x - 0.085}] [expr {$bottom + 0.5}] [expr {$x + 0.085}] [expr {$ceiling - 0.5}]
    rect li [expr {$x - 0.085}] [expr {$bottom + 0.3}] [expr {$x + 0.085}] [expr {$ceiling - 0.3}]
    rect viali [expr {$x - 0.085}] [expr {$bottom + 0.5}] [expr {$x + 0.085}] [expr {$ceiling - 0.5}]
    rect m1 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$ceiling + 0.2}]
}

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

foreach {name x y layer} [list \
        outp [expr {$inner - 2.0}] [expr {$top + 6.5}] m4 \
        outn [expr {2.0 - $inner}] [expr {$top + 6.5}] m4 \
        vdd  -$rail_vdd [expr {$bottom + 1.0}] m3 \
        vss  -$rail_vss [expr {$bottom + 1.0}] m3] {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "whirl_cap_bank: DRC errors $errors"
foreach {why boxes} [drc listall why] {
    puts "DRC [llength $boxes] $why [lrange [lindex $boxes 0] 0 3]"
}
gds write whirl_cap_bank.gds
quit -noprompt
