# ============================================================================
# csar_dac.tcl  draws the csar DAC from its bit map
# ============================================================================
# Run by mk/layout_dac.mk in batch Magic from the project root, with the
# kit's ihp-sg13g2.magicrc. Reads layout/csar_dac_map.txt, writes
# build/layout/csar_dac.gds (top cell csar_dac) and prints each bit's
# centroid offset from the centre of the unit array.
#
# Floor plan, y up:
#   top      VDDA well tie, VBP poly contacts and the VBP bus (Metal2)
#   array    18 rows of 18 units of 1.5 um by 16 um, the outer ring dummies,
#            the decoupling MIM capacitor above it on Metal5 and TopMetal1
#   buses    one Metal2 bit line for each bit and for the half unit
#   switches nine slices at the right end: standby tie, switch pair and
#            the two drivers; the half unit and CONV's inverter beside them
# The channel runs along x. Each unit is one device, since series segments
# would move the unit current against the bias reference's single devices.

crashbackups stop
drc off
locking disable

set map_path    layout/csar_dac_map.txt
set gds_path    build/layout/csar_dac.gds

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Coordinates in um, snapped to the 5 nm grid.

proc q {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um \
               [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# cut of 0.19 um drawn with its 5 nm border
proc via {layer x y} { square $layer $x $y 0.2 }

proc label_on {name layer x y} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    label $name c $layer
}

# Metal1 pad over a 0.16 um contact at (x, y)
proc contact_pad {cut x y} {
    square $cut $x $y 0.16
    square m1 $x $y 0.3
}

# ----------------------------------------------------------------------------
# Device strips
# ----------------------------------------------------------------------------
# One active strip of height w centred on yc, from x to the right: a list of
# {c width} contact regions and {g length} gates. Under 0.3 um the contact
# regions widen to 0.3 um, 0.07 um clear of the gates, as the kit's cells
# do. Returns the contact centres and the gate edges; gates are left to
# the caller.

proc strip {diff cut x yc w regions} {
    set narrow [expr {$w < 0.3}]
    set total 0.0
    foreach {kind size} $regions { set total [expr {$total + $size}] }
    rect $diff $x [expr {$yc - $w / 2.0}] [expr {$x + $total}] [expr {$yc + $w / 2.0}]
    set contacts {}
    set gates {}
    set left $x
    set count [expr {[llength $regions] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set kind [lindex $regions [expr {2 * $i}]]
        set size [lindex $regions [expr {2 * $i + 1}]]
        set right [expr {$left + $size}]
        if {$kind eq "g"} {
            lappend gates [list $left $right]
        } else {
            set first [expr {$i == 0}]
            set last  [expr {$i == $count - 1}]
            if {$first} {
                set xc [expr {$left + 0.15}]
            } elseif {$last} {
                set xc [expr {$right - 0.15}]
            } else {
                set xc [expr {($left + $right) / 2.0}]
            }
            if {$narrow} {
                set a [expr {$first ? $left : $left + 0.07}]
                set b [expr {$last ? $right : $right - 0.07}]
                rect $diff $a [expr {$yc - 0.15}] $b [expr {$yc + 0.15}]
                rect $cut [expr {$xc - 0.08}] [expr {$yc - 0.08}] [expr {$xc + 0.08}] [expr {$yc + 0.08}]
                rect m1 [expr {$xc - 0.13}] [expr {$yc - 0.18}] [expr {$xc + 0.13}] [expr {$yc + 0.18}]
            } else {
                set y1 [expr {$yc - $w / 2.0 + 0.07}]
                set y2 [expr {$yc + $w / 2.0 - 0.07}]
                rect $cut [expr {$xc - 0.08}] $y1 [expr {$xc + 0.08}] $y2
                rect m1 [expr {$xc - 0.13}] [expr {$y1 - 0.05}] [expr {$xc + 0.13}] [expr {$y2 + 0.05}]
            }
            lappend contacts $xc
        }
        set left $right
    }
    return [list $contacts $gates]
}

# end and middle contact regions for a strip of width w
proc ends {w}    { return [expr {$w < 0.3 ? 0.37 : 0.34}] }
proc middles {w} { return [expr {$w < 0.3 ? 0.44 : 0.38}] }

# ----------------------------------------------------------------------------
# Bit map
# ----------------------------------------------------------------------------
# bit($row,$column), row 0 at the bottom; D is a dummy.

set stream [open $map_path]
set rows {}
foreach line [split [read $stream] "\n"] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
    lappend rows [regexp -all -inline {\S+} $line]
}
close $stream
set ROWS [llength $rows]
set COLUMNS [llength [lindex $rows 0]]
if {$ROWS != 18 || $COLUMNS != 18} {
    error "$map_path: $ROWS rows of $COLUMNS positions, not 18 by 18"
}
for {set r 0} {$r < $ROWS} {incr r} {
    set words [lindex $rows [expr {$ROWS - 1 - $r}]]
    if {[llength $words] != $COLUMNS} { error "$map_path: rows of unequal length" }
    for {set c 0} {$c < $COLUMNS} {incr c} {
        set word [lindex $words $c]
        if {![regexp {^([0-7]|D)$} $word]} { error "$map_path: '$word' is neither a bit nor D" }
        if {($r == 0 || $c == 0 || $r == $ROWS - 1 || $c == $COLUMNS - 1) && $word ne "D"} {
            error "$map_path: the outer ring must be dummies"
        }
        set bit($r,$c) $word
    }
}

load csar_dac -quiet

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------
# Columns pair up in islands [drain gate source gate drain] that share VDDA;
# each unit keeps its own drain. Poly runs the whole height of a column, as
# every gate is VBP. Each unit's drain reaches the Metal3 track of its bit
# over its own column by a Metal2 jog along its row.

set L      16.0       ;# unit length
set W      1.5        ;# unit width
set PAIR   33.36      ;# island pitch, 0.3 um of field between islands
set PITCH  1.8        ;# row pitch
set ISLAND [expr {0.34 + $L + 0.38 + $L + 0.34}]
set ARRAY_X [expr {($COLUMNS / 2 - 1) * $PAIR + $ISLAND}]
set ARRAY_Y [expr {($ROWS - 1) * $PITCH + $W}]
set TRACK  0.5        ;# Metal3 track pitch

proc island_x {c} { global PAIR; return [expr {($c / 2) * $PAIR}] }
proc gate_left {c} {
    global L
    return [expr {[island_x $c] + ($c % 2 ? 0.34 + $L + 0.38 : 0.34)}]
}
proc drain_x {c} {
    global ISLAND
    return [expr {[island_x $c] + ($c % 2 ? $ISLAND - 0.15 : 0.15)}]
}
proc source_x {c} { global L; return [expr {[island_x $c] + 0.34 + $L + 0.19}] }
proc row_y {r} { global PITCH W; return [expr {$r * $PITCH + $W / 2.0}] }
proc track_x {c b} {
    global ISLAND TRACK
    set offset [expr {0.9 + $b * $TRACK}]
    return [expr {[island_x $c] + ($c % 2 ? $ISLAND - $offset : $offset)}]
}
proc bus_y {b} { return [expr {$b eq "H" ? -7.8 : -1.4 - (7 - $b) * 0.8}] }

# well, actives and contacts
rect nwell -0.6 -1.1 [expr {$ARRAY_X + 0.6}] [expr {$ARRAY_Y + 1.35}]
for {set r 0} {$r < $ROWS} {incr r} {
    set yc [row_y $r]
    for {set c 0} {$c < $COLUMNS} {incr c 2} {
        set x [island_x $c]
        strip pdiff pdc $x $yc $W [list c 0.34 g $L c 0.38 g $L c 0.34]
    }
}

# gates, one poly column each, contacted at the top: on VBP, but for the
# two dummy columns at the ends, whose gates go to VDDA to keep their load
# off VBP
set poly_top [expr {$ARRAY_Y + 0.38}]
set contact_y [expr {$ARRAY_Y + 0.23}]
set tie_top [expr {$ARRAY_Y + 0.68}]
for {set c 0} {$c < $COLUMNS} {incr c} {
    set g [gate_left $c]
    rect poly $g -0.18 [expr {$g + $L}] $poly_top
    rect pc [expr {$g + 0.35}] [expr {$contact_y - 0.08}] [expr {$g + $L - 0.35}] [expr {$contact_y + 0.08}]
    rect m1 [expr {$g + 0.30}] [expr {$contact_y - 0.13}] [expr {$g + $L - 0.30}] [expr {$contact_y + 0.13}]
    if {$c == 0 || $c == $COLUMNS - 1} {
        rect m1 [expr {$g + 7.7}] $contact_y [expr {$g + 8.3}] [expr {$tie_top + 0.15}]
        continue
    }
    for {set x [expr {$g + 1.0}]} {$x < $g + $L - 0.8} {set x [expr {$x + 2.0}]} {
        via via1 $x $contact_y
    }
}
rect m2 -0.2 [expr {$contact_y - 0.2}] [expr {$ARRAY_X + 0.2}] [expr {$contact_y + 0.2}]
label_on VBP m2 [expr {$ARRAY_X / 2.0}] $contact_y

# VDDA well ties above and below, joined by each island's source line
foreach y0 [list -0.75 $tie_top] {
    rect nsd -0.2 $y0 [expr {$ARRAY_X + 0.2}] [expr {$y0 + 0.3}]
    rect nsc 0.0 [expr {$y0 + 0.07}] $ARRAY_X [expr {$y0 + 0.23}]
    rect m1 -0.2 $y0 [expr {$ARRAY_X + 0.2}] [expr {$y0 + 0.3}]
}
for {set c 0} {$c < $COLUMNS} {incr c 2} {
    set x [source_x $c]
    rect m1 [expr {$x - 0.13}] -0.75 [expr {$x + 0.13}] [expr {$tie_top + 0.3}]
}
label_on VDDA m1 -0.1 -0.6

# drains: dummies strapped to VDDA, units jogged to their bit's track
for {set r 0} {$r < $ROWS} {incr r} {
    set yc [row_y $r]
    for {set c 0} {$c < $COLUMNS} {incr c} {
        set xd [drain_x $c]
        set b $bit($r,$c)
        if {$b eq "D"} {
            rect m1 $xd [expr {$yc - 0.13}] [source_x $c] [expr {$yc + 0.13}]
            continue
        }
        set xt [track_x $c $b]
        via via1 $xd $yc
        rect m2 [expr {min($xd, $xt) - 0.145}] [expr {$yc - 0.12}] [expr {max($xd, $xt) + 0.145}] [expr {$yc + 0.12}]
        via via2 $xt $yc
        if {![info exists track_top($c,$b)] || $yc > $track_top($c,$b)} { set track_top($c,$b) $yc }
    }
}

# tracks down to the bit buses, which run under the array
foreach key [array names track_top] {
    lassign [split $key ,] c b
    set xt [track_x $c $b]
    set yb [bus_y $b]
    rect m3 [expr {$xt - 0.12}] [expr {$yb - 0.145}] [expr {$xt + 0.12}] [expr {$track_top($key) + 0.145}]
    via via2 $xt $yb
    lappend bus_reach($b) $xt
}

# ----------------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------------

set sum_x 0.0
set sum_y 0.0
set units 0
for {set r 0} {$r < $ROWS} {incr r} {
    for {set c 0} {$c < $COLUMNS} {incr c} {
        if {$r == 0 || $c == 0 || $r == $ROWS - 1 || $c == $COLUMNS - 1} { continue }
        set sum_x [expr {$sum_x + [gate_left $c] + $L / 2.0}]
        set sum_y [expr {$sum_y + [row_y $r]}]
        incr units
    }
}
set centre_x [expr {$sum_x / $units}]
set centre_y [expr {$sum_y / $units}]
puts [format "array centre at x = %.3f um, y = %.3f um" $centre_x $centre_y]
foreach b {7 6 5 4 3 2 1 0} {
    set n 0
    set bx 0.0
    set by 0.0
    for {set r 0} {$r < $ROWS} {incr r} {
        for {set c 0} {$c < $COLUMNS} {incr c} {
            if {$bit($r,$c) ne $b} { continue }
            set bx [expr {$bx + [gate_left $c] + $L / 2.0}]
            set by [expr {$by + [row_y $r]}]
            incr n
        }
    }
    if {$n == 0} { error "$map_path: bit $b has no unit" }
    set dx [expr {$bx / $n - $centre_x}]
    set dy [expr {$by / $n - $centre_y}]
    # no negative zero in the printed table
    set dx [expr {abs($dx) < 0.0005 ? 0.0 : $dx}]
    set dy [expr {abs($dy) < 0.0005 ? 0.0 : $dy}]
    puts [format "centroid bit %s: units = %d, dx = %.3f um, dy = %.3f um" $b $n $dx $dy]
}

# ----------------------------------------------------------------------------
# Switch region
# ----------------------------------------------------------------------------
# Heights of its rows, top down.

set Y_RAIL   -9.0      ;# VDDA well tie, bottom edge
set Y_EN     -9.5
set Y_TIE    -10.3
set Y_LAND   -11.0     ;# bit line from its bus onto Metal1
set Y_DUMP   -11.6
set Y_COMP   -12.2
set Y_SWITCH -12.9     ;# top of every switch strip
set Y_GATE   -17.27    ;# switch gate contacts
set Y_DRIVEP -18.0
set Y_VDDA   -18.7
set Y_WELL   -18.6     ;# NWell bottom edge
set Y_VBPCD  -19.3
set Y_DRIVEN -20.05
set Y_INPUT  -20.42
set Y_SUB    -21.8     ;# VSS substrate tie, bottom edge
set Y_CONV   -22.3
set Y_EDGE   -22.6

set DRIVER_L   0.5
set DRIVER_NL  0.13
set SWITCHES {7 {4 0.5} 6 {2 0.5} 5 {1.2 0.5} 4 {0.6 0.5} 3 {0.3 0.5}
              2 {0.15 0.5} 1 {0.15 1} 0 {0.15 2} H {0.15 2}}

proc switch_size {b} { global SWITCHES; return [dict get $SWITCHES $b] }

# Driver pair: PMOS [out BN VDDA B out] over NMOS [out BN VBPCD B out], the
# gates of both on one poly line each. Returns the two inputs' x.
proc drivers {a} {
    global Y_DRIVEP Y_DRIVEN Y_VDDA Y_VBPCD Y_INPUT DRIVER_L DRIVER_NL
    strip pdiff pdc $a $Y_DRIVEP 0.15 [list c 0.37 g $DRIVER_L c 0.44 g $DRIVER_L c 0.37]
    strip ndiff ndc $a $Y_DRIVEN 0.3 [list c 0.555 g $DRIVER_NL c 0.81 g $DRIVER_NL c 0.555]
    set inputs {}
    foreach xg [list [expr {$a + 0.62}] [expr {$a + 1.56}]] {
        gate_line $xg
        lappend inputs $xg
    }
    set xm [expr {$a + 1.09}]
    rect m1 [expr {$xm - 0.13}] [expr {$Y_VDDA - 0.145}] [expr {$xm + 0.13}] $Y_DRIVEP
    via via1 $xm $Y_VDDA
    rect m1 [expr {$xm - 0.13}] $Y_DRIVEN [expr {$xm + 0.13}] [expr {$Y_VBPCD + 0.145}]
    via via1 $xm $Y_VBPCD
    foreach xo [list [expr {$a + 0.15}] [expr {$a + 2.03}]] {
        rect m1 [expr {$xo - 0.13}] [expr {$Y_DRIVEN - 0.13}] [expr {$xo + 0.13}] $Y_DRIVEP
    }
    return $inputs
}

# Input poly: 0.5 um through the PMOS, 0.13 um through the NMOS, contacted below.
proc gate_line {xg} {
    global Y_DRIVEP Y_DRIVEN Y_INPUT
    set step [expr {($Y_DRIVEP + $Y_DRIVEN) / 2.0}]
    rect poly [expr {$xg - 0.25}] $step [expr {$xg + 0.25}] [expr {$Y_DRIVEP + 0.255}]
    rect poly [expr {$xg - 0.065}] [expr {$Y_INPUT + 0.15}] [expr {$xg + 0.065}] $step
    square poly $xg $Y_INPUT 0.3
    contact_pad pc $xg $Y_INPUT
}

# Input to a port: Metal1 pad, Metal2, and Metal3 down to the block's edge.
proc input_port {xg name} {
    global Y_INPUT Y_EDGE
    via via1 $xg $Y_INPUT
    rect m2 [expr {$xg - 0.19}] [expr {$Y_INPUT - 0.675}] [expr {$xg + 0.19}] [expr {$Y_INPUT + 0.145}]
    set yv [expr {$Y_INPUT - 0.53}]
    via via2 $xg $yv
    rect m3 [expr {$xg - 0.12}] $Y_EDGE [expr {$xg + 0.12}] [expr {$yv + 0.145}]
    if {$name ne ""} { label_on $name m3 $xg [expr {$Y_EDGE + 0.1}] }
    return $yv
}

# One slice: standby tie, switch pair, drivers. Returns its right edge and
# the x of its DUMP, far-side and input contacts.
proc slice {b x0} {
    global Y_TIE Y_EN Y_RAIL Y_LAND Y_DUMP Y_COMP Y_SWITCH Y_GATE Y_DRIVEP
    lassign [switch_size $b] w l
    set e [ends $w]
    set m [middles $w]
    set width [expr {2 * $e + 2 * $l + $m}]
    # the tie sits left of the bit line contact, so the slice starts there
    set x_bl_rel [expr {$e + $l + $m / 2.0}]
    set left [expr {max(0.0, 2.59 - $x_bl_rel)}]
    set a [expr {$x0 + $left}]
    set yc [expr {$w < 0.3 ? $Y_SWITCH - 0.15 : $Y_SWITCH - $w / 2.0}]
    lassign [strip pdiff pdc $a $yc $w [list c $e g $l c $m g $l c $e]] contacts gates
    lassign $contacts x_dump x_bl x_far
    set bottom [expr {$w < 0.3 ? $yc - 0.075 : $yc - $w / 2.0}]
    set top    [expr {$w < 0.3 ? $yc + 0.075 : $yc + $w / 2.0}]
    set pads {}
    foreach gate $gates {
        lassign $gate g1 g2
        rect poly $g1 [expr {$Y_GATE - 0.15}] $g2 [expr {$top + 0.18}]
        set xg [expr {($g1 + $g2) / 2.0}]
        if {$g2 - $g1 < 0.3} { square poly $xg $Y_GATE 0.3 }
        contact_pad pc $xg $Y_GATE
        lappend pads $xg
    }
    # DUMP and far side up to their lines
    set ytop [expr {$w < 0.3 ? $yc + 0.18 : $top - 0.02}]
    rect m1 [expr {$x_dump - 0.13}] $ytop [expr {$x_dump + 0.13}] [expr {$Y_DUMP + 0.145}]
    via via1 $x_dump $Y_DUMP
    rect m1 [expr {$x_far - 0.13}] $ytop [expr {$x_far + 0.13}] [expr {$Y_COMP + 0.145}]
    via via1 $x_far $Y_COMP
    # tie: [VDDA EN bit line], its bit line contact over the switch's
    set at [expr {$x_bl - 2.59}]
    lassign [strip pdiff pdc $at $Y_TIE 0.15 [list c 0.37 g 2 c 0.37]] tie_contacts tie_gates
    lassign [lindex $tie_gates 0] g1 g2
    rect poly $g1 [expr {$Y_TIE - 0.255}] $g2 [expr {$Y_TIE + 0.075 + 0.37}]
    set xe [expr {($g1 + $g2) / 2.0}]
    square pc $xe [expr {$Y_TIE + 0.075 + 0.22}] 0.16
    rect m1 [expr {$xe - 0.15}] [expr {$Y_TIE + 0.075 + 0.09}] [expr {$xe + 0.15}] [expr {$Y_EN + 0.145}]
    via via1 $xe $Y_EN
    set xv [lindex $tie_contacts 0]
    rect m1 [expr {$xv - 0.13}] $Y_TIE [expr {$xv + 0.13}] [expr {$Y_RAIL + 0.3}]
    # bit line: tie to switch on Metal1, landing from the bus
    rect m1 [expr {$x_bl - 0.13}] $ytop [expr {$x_bl + 0.13}] [expr {$Y_TIE + 0.18}]
    via via1 $x_bl $Y_LAND
    set xs [expr {$x_bl + 0.5}]
    rect m2 [expr {$x_bl - 0.19}] [expr {$Y_LAND - 0.19}] [expr {$xs + 0.19}] [expr {$Y_LAND + 0.19}]
    via via2 $xs $Y_LAND
    set yb [bus_y $b]
    rect m3 [expr {$xs - 0.12}] [expr {$Y_LAND - 0.145}] [expr {$xs + 0.12}] [expr {$yb + 0.145}]
    via via2 $xs $yb
    # drivers under the two gates, their outputs jogged onto the gate pads
    set a_d [expr {([lindex $pads 0] + [lindex $pads 1]) / 2.0 - 1.09}]
    set inputs [drivers $a_d]
    foreach xo [list [expr {$a_d + 0.15}] [expr {$a_d + 2.03}]] xg $pads {
        rect m1 [expr {min($xo - 0.13, $xg - 0.15)}] [expr {$Y_GATE - 0.15}] \
                [expr {max($xo + 0.13, $xg + 0.15)}] [expr {$Y_GATE + 0.15}]
        rect m1 [expr {$xo - 0.13}] $Y_DRIVEP [expr {$xo + 0.13}] $Y_GATE
    }
    set right [expr {max($a + $width, $a_d + 2.18, $xs + 0.12)}]
    return [list $right $x_dump $x_far $inputs $xs]
}

# ----------------------------------------------------------------------------
# Switch slices
# ----------------------------------------------------------------------------

set X_SLICES 273.0
set x $X_SLICES
foreach b {0 1 2 3 4 5 6 7 H} {
    lassign [slice $b $x] right x_dump($b) x_far($b) inputs($b) stub($b)
    lappend bus_reach($b) $stub($b)
    set x [expr {$right + 0.9}]
}
set x_last $x

# inputs: B and BN of each bit to ports at the bottom edge
foreach b {0 1 2 3 4 5 6 7} {
    lassign $inputs($b) x_bn x_b
    input_port $x_bn BN$b
    input_port $x_b B$b
}

# CONV's inverter: PMOS [CONVN CONV VDDA] over NMOS [CONVN CONV VSS]
set a_i $x_last
strip pdiff pdc $a_i $Y_DRIVEP 0.15 [list c 0.37 g $DRIVER_L c 0.37]
strip ndiff ndc $a_i $Y_DRIVEN 0.3 [list c 0.555 g $DRIVER_NL c 0.555]
set x_conv [expr {$a_i + 0.62}]
gate_line $x_conv
set xo [expr {$a_i + 0.15}]
set xs [expr {$a_i + 1.09}]
rect m1 [expr {$xo - 0.13}] [expr {$Y_INPUT - 0.53}] [expr {$xo + 0.13}] $Y_DRIVEP
rect m1 [expr {$xs - 0.13}] [expr {$Y_VDDA - 0.145}] [expr {$xs + 0.13}] $Y_DRIVEP
via via1 $xs $Y_VDDA
rect m1 [expr {$xs - 0.13}] $Y_SUB [expr {$xs + 0.13}] $Y_DRIVEN
set x_right [expr {$a_i + 1.24}]

# CONVN onto the half slice's first input, CONV to the second and the inverter
lassign $inputs(H) x_conv_h x_convn_h
rect m1 [expr {$x_convn_h - 0.15}] [expr {$Y_INPUT - 0.53}] [expr {$x_convn_h + 0.15}] $Y_INPUT
rect m1 [expr {$x_convn_h - 0.15}] [expr {$Y_INPUT - 0.53}] [expr {$xo + 0.13}] [expr {$Y_INPUT - 0.23}]
set yv [input_port $x_conv ""]
input_port $x_conv_h ""
via via2 $x_conv $Y_CONV
via via2 $x_conv_h $Y_CONV
rect m2 [expr {$x_conv_h - 0.19}] [expr {$Y_CONV - 0.15}] [expr {$x_conv + 0.19}] [expr {$Y_CONV + 0.15}]
label_on CONV m2 [expr {($x_conv_h + $x_conv) / 2.0}] $Y_CONV

# lines across the slices
set x_first $X_SLICES
rect m2 [expr {$x_dump(0) - 0.3}] [expr {$Y_DUMP - 0.15}] [expr {$x_dump(H) + 0.3}] [expr {$Y_DUMP + 0.15}]
label_on DUMP m2 [expr {$x_dump(0) - 0.1}] $Y_DUMP
rect m2 [expr {$x_far(0) - 0.3}] [expr {$Y_COMP - 0.15}] [expr {$x_far(7) + 0.3}] [expr {$Y_COMP + 0.15}]
label_on COMP m2 [expr {$x_far(7) + 0.2}] $Y_COMP
rect m2 [expr {$x_far(H) - 0.3}] [expr {$Y_COMP - 0.15}] [expr {$x_far(H) + 0.3}] [expr {$Y_COMP + 0.15}]
label_on SNODE m2 [expr {$x_far(H) + 0.2}] $Y_COMP
rect m2 [expr {$x_first - 0.5}] [expr {$Y_EN - 0.12}] [expr {$x_right + 0.5}] [expr {$Y_EN + 0.12}]
label_on EN m2 [expr {$x_first - 0.3}] $Y_EN

# VDDA: well tie rail across the half unit and the slices, driver line
set X_HALF [expr {$X_SLICES - 1.5 - (0.68 + 2 * $L)}]
set x_vdda [expr {$x_right + 0.6}]
rect nsd [expr {$X_HALF - 0.2}] $Y_RAIL [expr {$x_vdda + 0.2}] [expr {$Y_RAIL + 0.3}]
rect nsc $X_HALF [expr {$Y_RAIL + 0.07}] $x_vdda [expr {$Y_RAIL + 0.23}]
rect m1 [expr {$X_HALF - 0.2}] $Y_RAIL [expr {$x_vdda + 0.2}] [expr {$Y_RAIL + 0.3}]
rect m2 [expr {$x_first - 0.5}] [expr {$Y_VDDA - 0.15}] [expr {$x_vdda + 0.2}] [expr {$Y_VDDA + 0.15}]
rect m1 [expr {$x_vdda - 0.15}] [expr {$Y_VDDA - 0.15}] [expr {$x_vdda + 0.15}] [expr {$Y_RAIL + 0.3}]
via via1 $x_vdda $Y_VDDA
foreach xl [list [expr {$X_HALF + 6.0}] [expr {$X_HALF + 20.0}]] {
    rect m1 [expr {$xl - 0.3}] $Y_RAIL [expr {$xl + 0.3}] -0.45
}

# VBPCD line, out to the capacitor's stack
set x_stack [expr {$x_vdda + 1.8}]
rect m2 [expr {$x_first - 0.5}] [expr {$Y_VBPCD - 0.15}] [expr {$x_stack + 0.31}] [expr {$Y_VBPCD + 0.15}]
label_on VBPCD m2 [expr {$x_first - 0.3}] $Y_VBPCD

# VSS substrate tie
rect psd [expr {$x_first - 0.5}] $Y_SUB [expr {$x_right + 0.3}] [expr {$Y_SUB + 0.3}]
rect psc [expr {$x_first - 0.3}] [expr {$Y_SUB + 0.07}] [expr {$x_right + 0.1}] [expr {$Y_SUB + 0.23}]
rect m1 [expr {$x_first - 0.5}] $Y_SUB [expr {$x_right + 0.3}] [expr {$Y_SUB + 0.3}]
label_on VSS m1 [expr {$x_first - 0.4}] [expr {$Y_SUB + 0.15}]

# NWell over the tie rail, slices and drivers' PMOS, joined to the array's
rect nwell [expr {$X_HALF - 0.6}] $Y_WELL [expr {$x_stack + 0.6}] -1.0

# ----------------------------------------------------------------------------
# Half unit
# ----------------------------------------------------------------------------
# [VDDA gate BLH], 1.5 um by 32 um, beside the slices; VBP comes down on
# Metal3 over the array's middle, clear of every island's tracks.

set yh -12.15
lassign [strip pdiff pdc $X_HALF $yh $W [list c 0.34 g [expr {2 * $L}] c 0.34]] contacts gates
lassign $contacts x_hv x_hd
lassign [lindex $gates 0] g1 g2
set x_vbp [expr {$X_HALF + 12.0}]
set y_hc [expr {$yh - $W / 2.0 - 0.22}]
rect poly $g1 [expr {$y_hc - 0.15}] $g2 [expr {$yh + $W / 2.0 + 0.18}]
contact_pad pc $x_vbp $y_hc
via via1 $x_vbp $y_hc
rect m2 [expr {$x_vbp - 0.19}] [expr {$y_hc - 0.58}] [expr {$x_vbp + 0.19}] [expr {$y_hc + 0.145}]
via via2 $x_vbp [expr {$y_hc - 0.43}]
rect m3 [expr {$x_vbp - 0.12}] [expr {$y_hc - 0.575}] [expr {$x_vbp + 0.12}] [expr {$contact_y + 0.145}]
via via2 $x_vbp $contact_y
rect m1 [expr {$x_hv - 0.13}] [expr {$yh + 0.6}] [expr {$x_hv + 0.13}] [expr {$Y_RAIL + 0.3}]
set y_hl -10.0
rect m1 [expr {$x_hd - 0.13}] [expr {$yh + 0.6}] [expr {$x_hd + 0.13}] [expr {$y_hl + 0.145}]
via via1 $x_hd $y_hl
set x_hs [expr {$x_hd - 0.5}]
rect m2 [expr {$x_hs - 0.19}] [expr {$y_hl - 0.19}] [expr {$x_hd + 0.19}] [expr {$y_hl + 0.19}]
via via2 $x_hs $y_hl
rect m3 [expr {$x_hs - 0.12}] [expr {$y_hl - 0.145}] [expr {$x_hs + 0.12}] [expr {[bus_y H] + 0.145}]
via via2 $x_hs [bus_y H]
lappend bus_reach(H) $x_hs

# ----------------------------------------------------------------------------
# Bit buses
# ----------------------------------------------------------------------------

foreach b [array names bus_reach] {
    set xs [lsort -real $bus_reach($b)]
    set yb [bus_y $b]
    rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$yb - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$yb + 0.2}]
}

# ----------------------------------------------------------------------------
# VBPCD decoupling
# ----------------------------------------------------------------------------
# MIM over the array's right end: Metal5 plate on VDDA, TopMetal1 on VBPCD.

set x_cap [expr {$ARRAY_X - 16.0}]
set y_cap [expr {$ARRAY_Y / 2.0}]
# the generator puts the cell's lower left corner at the box
set corner_x [expr {$x_cap - 15.6}]
set corner_y [expr {$y_cap - 15.6}]
box values [q $corner_x]um [q $corner_y]um [q $corner_x]um [q $corner_y]um
magic::gencell sg13g2::cap_cmim cdec w 30 l 30
select clear

# plate to the array's lower VDDA tie
set x_plate [expr {$x_cap + 3.0}]
set y_plate -0.6
rect m5 [expr {$x_plate - 0.31}] [expr {$y_plate - 0.31}] [expr {$x_plate + 0.31}] [expr {$y_cap - 10.0}]
foreach {cut lower} {via4 m4 via3 m3 via2 m2 via1 m1} {
    square $lower $x_plate $y_plate 0.62
    via $cut $x_plate $y_plate
}

# top plate out to the stack on the VBPCD line
set x_top [expr {$x_cap + 6.0}]
rect m6 [expr {$x_top - 0.82}] [expr {$y_cap - 8.0}] [expr {$x_top + 0.82}] [expr {$Y_VBPCD - 0.82}]
rect m6 [expr {$x_top - 0.82}] [expr {$Y_VBPCD - 0.82}] [expr {$x_stack + 0.82}] [expr {$Y_VBPCD + 0.82}]
square via5 $x_stack $Y_VBPCD 0.62
foreach {cut lower} {via4 m4 via3 m3 via2 m2} {
    square $lower $x_stack $Y_VBPCD 0.62
    via $cut $x_stack $Y_VBPCD
}
square m5 $x_stack $Y_VBPCD 0.62

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "block [box size] um"
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "wrote $gds_path"
quit -noprompt
