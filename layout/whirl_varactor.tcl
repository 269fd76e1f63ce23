# ======================================================================
# whirl_varactor.tcl  Drawn varactor pair of the WHIRL VCO
# ======================================================================

drc off
snap internal
load whirl_varactor -force

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint on the p half and its mirror image on the n half
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# via1 with metal1 and metal2 drawn 0.03 um past it above and below
proc via1 {x1 y1 x2 y2} {
    rect m1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect m2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect via1 $x1 $y1 $x2 $y2
}

# Substrate tap strip: p+ diffusion, li and metal1 with their contacts
proc tap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        foreach {layer inset half} {psubdiffcont 0.2 0.085 viali 0.2 0.085 li 0.1 0.2 m1 0.1 0.2} {
            rect $layer [expr {$x1 + $inset}] [expr {$middle - $half}] [expr {$x2 - $inset}] [expr {$middle + $half}]
        }
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        foreach {layer inset half} {psubdiffcont 0.2 0.085 viali 0.2 0.085 li 0.1 0.2 m1 0.1 0.2} {
            rect $layer [expr {$middle - $half}] [expr {$y1 + $inset}] [expr {$middle + $half}] [expr {$y2 - $inset}]
        }
    }
}

proc place {definition name x y {mirror 0}} {
    set use [getcell $definition child 0 0 parent [internal $x] [internal $y]]
    select cell $use
    if {$mirror} {
        sideways
    }
    identify $name
    select clear
}

proc define {device parameters} {
    box values 0 0 0 0
    magic::gencell sky130::$device scratch {*}$parameters
    set definition [instance list celldef scratch]
    select cell scratch
    delete
    select clear
    return $definition
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------
# Device definitions
# ----------------------------------------------------------------------

# Varactor fingers are 5 um wide, as in the schematic (110/22 and 290/58).
# Group b is drawn as two halves of 29 fingers above and below group a,
# so the two groups share a centroid on each side.
set guard    {guard 1 viagl 100 viagr 100}
set pfet_b   [define sky130_fd_pr__pfet_01v8 [list w 5 l 0.25 nf 29 {*}$guard]]
set pfet_a   [define sky130_fd_pr__pfet_01v8 [list w 5 l 0.25 nf 22 {*}$guard]]
set res_gate [define sky130_fd_pr__res_high_po_0p69 {l 3.12}]
set res_cha  [define sky130_fd_pr__res_high_po_0p35 {l 9.84}]
set res_up   [define sky130_fd_pr__res_high_po_0p35 {l 5.05}]
# Rdown (193.6 um) as eight straight segments in series
set res_down [define sky130_fd_pr__res_high_po_0p35 {l 24.2}]

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
# The p half (gatep, outp) lies left of x = 0 and the n half mirrors it.
# Coordinates are in um, with the MIM array's bottom edge near y = 0.

set pitch       0.54
set column      12.065
set rows        {b1 279.0 a 270.5 b2 262.0}
set gate_spine  {-22.0 -21.2}
set chana_spine {-0.4 0.4}
set chanb_spine {-2.6 -1.8}
set vdd_outer   {-20.6 -20.3}
set vdd_inner   {-3.8 -3.5}
set top_bar     {283.0 283.4}
set vdd_bus     {254.0 255.0}
set vtune_bus   {247.8 248.8}
set gate_res    {-21.6 251.0}
set down_y      228.0
set down_x      {-8.75 -6.25 -3.75 -1.25 1.25 3.75 6.25 8.75}
set cha_res     {-14.0 228.0}
set up_res      {14.0 228.0}
set tap_strip   {209.5 210.5}
set ring_top    285.6
set coupling    {-40.0 270.5 31.5}
set array_x     {-106.0 -53.0 0.0 53.0 106.0}
set array_y     {26.0 78.0 130.0 182.0}
set unit        49.85

# ----------------------------------------------------------------------
# Varactors
# ----------------------------------------------------------------------

foreach {group y} $rows {
    set definition [expr {$group eq "a" ? $pfet_a : $pfet_b}]
    set letter [string index $group 0]
    place $definition XVp${group} -$column $y 0
    place $definition XVn${group} $column $y 1
}

# Gate rows, S/D straps and vdd ties, drawn on the p half and mirrored
foreach {group y} $rows {
    set fingers [expr {$group eq "a" ? 22 : 29}]
    set centre [expr {-$column}]
    set half [expr {$fingers * 0.27 + 0.835}]

    # gate contacts alternate, odd fingers on top
    set top {}
    set bottom {}
    for {set j 0} {$j < $fingers} {incr j} {
        set x [expr {$centre + ($j - ($fingers - 1) / 2.0) * $pitch}]
        if {$j % 2} { lappend top $x } else { lappend bottom $x }
    }
    foreach {pads level} [list $top 2.82 $bottom -2.82] {
        set yc [expr {$y + $level}]
        set first [lindex $pads 0]
        set last [lindex $pads end]
        pair m1 [expr {$first - 0.16}] [expr {$yc - 0.16}] [expr {$last + 0.16}] [expr {$yc + 0.16}]
        pair m2 [lindex $gate_spine 0] [expr {$yc - 0.16}] [expr {$last + 0.16}] [expr {$yc + 0.16}]
        foreach x $pads {
            pair via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
        }
    }

    # S/D straps to the channel spine
    set target [expr {$group eq "a" ? [lindex $chana_spine 1] : [lindex $chanb_spine 1]}]
    set outer [expr {$centre - $fingers * $pitch / 2.0}]
    foreach offset {-1.5 0.0 1.5} {
        set yc [expr {$y + $offset}]
        pair m2 [expr {$outer - 0.16}] [expr {$yc - 0.36}] $target [expr {$yc + 0.36}]
        for {set i 0} {$i <= $fingers} {incr i} {
            set x [expr {$outer + $i * $pitch}]
            pair m1 [expr {$x - 0.13}] [expr {$yc - 0.33}] [expr {$x + 0.13}] [expr {$yc + 0.33}]
            pair via1 [expr {$x - 0.13}] [expr {$yc - 0.3}] [expr {$x + 0.13}] [expr {$yc + 0.3}]
        }
        if {$group eq "a"} {
            rect via2 -0.3 [expr {$yc - 0.3}] 0.3 [expr {$yc + 0.3}]
        } else {
            pair via2 -2.5 [expr {$yc - 0.3}] -1.9 [expr {$yc + 0.3}]
        }
    }

    # nwell ties of group a reach the vdd strips of group b
    if {$group eq "a"} {
        pair m1 [lindex $vdd_outer 0] [expr {$y - 0.2}] [expr {$centre - $half + 0.38}] [expr {$y + 0.2}]
        pair m1 [expr {$centre + $half - 0.38}] [expr {$y - 0.2}] [lindex $vdd_inner 1] [expr {$y + 0.2}]
    }
}

# ----------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------

# gate spine, from the gate resistor to the top gate row
pair m2 {*}[lindex $gate_spine 0] 252.6 [lindex $gate_spine 1] 282.0
# channel spines run down to the decoupling array
rect m3 {*}[lindex $chana_spine 0] 208.6 [lindex $chana_spine 1] 272.5
pair m3 [lindex $chanb_spine 0] 206.8 [lindex $chanb_spine 1] 281.0

# vdd strips and the bar that joins them over the top row
pair m1 [lindex $vdd_outer 0] 258.6 [lindex $vdd_outer 1] [lindex $top_bar 1]
pair m1 [lindex $vdd_inner 0] [lindex $vdd_bus 0] [lindex $vdd_inner 1] [lindex $top_bar 1]
rect m1 [lindex $vdd_outer 0] [lindex $top_bar 0] [expr {-[lindex $vdd_outer 0]}] [lindex $top_bar 1]
rect m2 -19.0 [lindex $vdd_bus 0] 19.0 [lindex $vdd_bus 1]
pair via1 [lindex $vdd_inner 0] 254.1 [lindex $vdd_inner 1] 254.9

# ----------------------------------------------------------------------
# Coupling capacitors
# ----------------------------------------------------------------------

# Top plate on the tank, bottom plate on the gates as in the schematic
lassign $coupling cx cy side
set h [expr {$side / 2.0}]
pair m3 [expr {$cx - $h - 0.2}] [expr {$cy - $h - 0.2}] [expr {$cx + $h + 0.2}] [expr {$cy + $h + 0.2}]
pair mimcap [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
pair mimcc [expr {$cx - $h + 0.2}] [expr {$cy - $h + 0.2}] [expr {$cx + $h - 0.2}] [expr {$cy + $h - 0.2}]
pair m4 [expr {$cx - $h + 0.195}] [expr {$cy - $h + 0.195}] [expr {$cx + $h - 0.195}] [expr {$cy + $h - 0.195}]
# bottom plate tab to the gate spine
pair m3 [expr {$cx + $h + 0.2}] [expr {$cy - 0.6}] [expr {[lindex $gate_spine 1] + 0.1}] [expr {$cy + 0.6}]
pair via2 -21.9 [expr {$cy - 0.4}] -21.3 [expr {$cy + 0.4}]

# ----------------------------------------------------------------------
# Gate resistors and vtune
# ----------------------------------------------------------------------

lassign $gate_res rx ry
place $res_gate XRtp $rx $ry
place $res_gate XRtn [expr {-$rx}] $ry
pair via1 [expr {$rx - 0.25}] [expr {$ry + 2.0}] [expr {$rx + 0.25}] [expr {$ry + 2.8}]
pair m2 [expr {$rx - 0.4}] [expr {$ry + 1.6}] [expr {$rx + 0.4}] 253.0
pair via1 [expr {$rx - 0.25}] [expr {$ry - 2.9}] [expr {$rx + 0.25}] [expr {$ry - 2.3}]
rect m2 [expr {$rx - 0.3}] [lindex $vtune_bus 0] [expr {-$rx + 0.3}] [lindex $vtune_bus 1]

# ----------------------------------------------------------------------
# Channel bias
# ----------------------------------------------------------------------

set index 0
foreach x $down_x {
    place $res_down XRdown$index $x $down_y
    incr index
}
# series joins, alternating bottom and top
set low  [expr {$down_y - 13.1}]
set high [expr {$down_y + 13.1}]
foreach {left right level} [list 0 1 $low 1 2 $high 2 3 $low 3 4 $high 4 5 $low 5 6 $high 6 7 $low] {
    set x1 [lindex $down_x $left]
    set x2 [lindex $down_x $right]
    rect m1 [expr {$x1 - 0.125}] [expr {$level - 0.5}] [expr {$x2 + 0.125}] [expr {$level + 0.5}]
}
# chanb into the first segment, vss out of the last
set jog [expr {$down_y + 13.1}]
via1 [expr {[lindex $down_x 0] - 0.13}] [expr {$jog - 0.3}] [expr {[lindex $down_x 0] + 0.13}] [expr {$jog + 0.3}]
via1 [expr {[lindex $down_x end] - 0.13}] [expr {$jog - 0.3}] [expr {[lindex $down_x end] + 0.13}] [expr {$jog + 0.3}]
rect m2 [expr {[lindex $down_x 0] - 0.16}] [expr {$jog - 0.4}] [lindex $chanb_spine 1] [expr {$jog + 0.4}]
rect via2 -2.5 [expr {$jog - 0.3}] -1.9 [expr {$jog + 0.3}]
rect m2 [expr {[lindex $down_x end] - 0.16}] [expr {$jog - 0.4}] 29.5 [expr {$jog + 0.4}]
rect via2 28.6 [expr {$jog - 0.3}] 29.4 [expr {$jog + 0.3}]

lassign $cha_res ax ay
place $res_cha XRcha $ax $ay
set top [expr {$ay + 5.9}]
via1 [expr {$ax - 0.13}] [expr {$top - 0.3}] [expr {$ax + 0.13}] [expr {$top + 0.3}]
rect m2 [expr {$ax - 0.16}] [expr {$top - 0.4}] [lindex $chana_spine 1] [expr {$top + 0.4}]
rect via2 -0.3 [expr {$top - 0.3}] 0.3 [expr {$top + 0.3}]
set bottom [expr {$ay - 5.9}]
via1 [expr {$ax - 0.13}] [expr {$bottom - 0.3}] [expr {$ax + 0.13}] [expr {$bottom + 0.3}]

lassign $up_res ux uy
place $res_up XRup $ux $uy
set top [expr {$uy + 3.5}]
via1 [expr {$ux - 0.13}] [expr {$top - 0.3}] [expr {$ux + 0.13}] [expr {$top + 0.3}]
rect m2 [expr {$ux - 0.4}] [expr {$top - 0.5}] [expr {$ux + 0.4}] [expr {$top + 0.5}]
rect via2 [expr {$ux - 0.3}] [expr {$top - 0.3}] [expr {$ux + 0.3}] [expr {$top + 0.3}]
rect m3 [expr {$ux - 0.4}] [expr {$top - 0.5}] [expr {$ux + 0.4}] [lindex $vdd_bus 1]
rect via2 [expr {$ux - 0.3}] [expr {[lindex $vdd_bus 0] + 0.1}] [expr {$ux + 0.3}] [expr {[lindex $vdd_bus 1] - 0.1}]
set bottom [expr {$uy - 3.5}]
via1 [expr {$ux - 0.13}] [expr {$bottom - 0.3}] [expr {$ux + 0.13}] [expr {$bottom + 0.3}]
rect m2 [expr {-[lindex $chanb_spine 1]}] [expr {$bottom - 0.4}] [expr {$ux + 0.16}] [expr {$bottom + 0.4}]
rect via2 1.9 [expr {$bottom - 0.3}] 2.5 [expr {$bottom + 0.3}]

# ----------------------------------------------------------------------
# Substrate ring around the varactors and bias resistors
# ----------------------------------------------------------------------
# Its bottom side runs on to the array's vss plates at x = +/-29.

lassign $tap_strip t1 t2
tap -30.0 $t1 30.0 $t2
tap -23.8 $t1 -23.2 $ring_top
tap 23.2 $t1 23.8 $ring_top
tap -23.8 [expr {$ring_top - 0.6}] 23.8 $ring_top
via1 -29.4 [expr {$t1 + 0.2}] -28.6 [expr {$t2 - 0.2}]
via1 28.6 [expr {$t1 + 0.2}] 29.4 [expr {$t2 - 0.2}]
pair m2 -29.5 [expr {$t1 + 0.1}] -28.5 [expr {$t2 - 0.1}]
pair via2 -29.4 [expr {$t1 + 0.2}] -28.6 [expr {$t2 - 0.2}]
pair m3 -29.5 206.0 -28.5 [expr {$t2 - 0.1}]
rect m3 28.5 206.0 29.5 [expr {$jog + 0.5}]

# ----------------------------------------------------------------------
# Channel decoupling array
# ----------------------------------------------------------------------
# Five columns of four 49.85 um units. The middle column holds Cab
# (chana over chanb), the outer four hold Cb (chanb over vss).

set h [expr {$unit / 2.0}]
foreach x $array_x {
    foreach y $array_y {
        rect mimcap [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        rect mimcc [expr {$x - $h + 0.2}] [expr {$y - $h + 0.2}] [expr {$x + $h - 0.2}] [expr {$y + $h - 0.2}]
    }
}
set ybottom [expr {[lindex $array_y 0] - $h}]
set ytop [expr {[lindex $array_y end] + $h}]
# bottom plates: vss outside, chanb in the middle
pair m3 [expr {-106.0 - $h - 0.2}] [expr {$ybottom - 0.2}] [expr {-53.0 + $h + 0.2}] [expr {$ytop + 0.2}]
rect m3 -26.6 [expr {$ybottom - 0.2}] 26.6 [expr {$ytop + 0.2}]
# top plates: chanb outside, chana in the middle
pair m4 [expr {-106.0 - $h + 0.195}] [expr {$ybottom + 0.195}] -25.3 [expr {$ytop - 0.195}]
rect m4 [expr {-$h + 0.195}] [expr {$ybottom + 0.195}] [expr {$h - 0.195}] [expr {$ytop - 0.195}]
# middle bottom plate up to the outer top plates
pair via3 -26.2 [expr {$ybottom + 1.0}] -25.6 [expr {$ytop - 1.0}]
# chana spine down onto the middle top plate
rect via3 -0.3 208.7 0.3 209.3
rect m4 -0.5 [expr {$ytop - 1.0}] 0.5 209.5

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

lassign $coupling cx cy
pin outp  m4 [expr {$cx - 1.0}] [expr {$cy - 1.0}] [expr {$cx + 1.0}] [expr {$cy + 1.0}] 1
pin outn  m4 [expr {-$cx - 1.0}] [expr {$cy - 1.0}] [expr {-$cx + 1.0}] [expr {$cy + 1.0}] 2
pin vtune m2 -1.0 [lindex $vtune_bus 0] 1.0 [lindex $vtune_bus 1] 3
pin vbvar m2 [expr {$ax - 0.4}] [expr {$ay - 6.6}] [expr {$ax + 0.4}] [expr {$ay - 5.2}] 4
pin vdd   m2 -1.0 [lindex $vdd_bus 0] 1.0 [lindex $vdd_bus 1] 5
pin vss   m3 -80.0 100.0 -78.0 102.0 6

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

select top cell
drc on
drc check
drc catchup
drc count total
gds write whirl_varactor.gds
quit -noprompt
