# ============================================================================
# csar_comparator.tcl  draws the integrating comparator in Magic
# ============================================================================
# Run from the project root (mk/layout_comparator.mk does):
#   magic -dnull -noconsole -rcfile $KIT/libs.tech/magic/ihp-sg13g2.magicrc \
#     layout/csar_comparator.tcl
# Writes build/layout/csar_comparator.gds, top cell csar_comparator, with
# the kit's sg13g2_inv_1 and sg13g2_and2_1 taken from its own GDS.
#
# Floor plan, bottom to top, all in um on the 5 nm grid:
#   VSS rail | stage 1 loads, 4 fingers | VBN | 4 fingers | VSS rail
#   stage 2 and 3 loads, reset NMOS, holder load MHN
#   clamp MCL over the reset NMOS, in a spur of the well
#   PMOS row, then the holder's ties and MHB, in one VDDA well
#   VDDA tap rail
#   holder row with the replica stack over MP1, then the sink MHC
#   kit cells: the output and2 on the left, the reset inverter on the right
# Metal1 meets the device terminals and Metal2 runs between the rows. RST
# alone climbs on Metal3.

set kit     $env(PDK_ROOT)/ihp-sg13g2
set out_gds [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/csar_comparator.gds"}]

drc off
snap internal

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------
proc q {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}

# Via1 with its pads; the Metal1 pad is 0.26 by 0.36, long in y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    rect via1   [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Via2 stacked on a via1, with a Metal2 pad large enough to stand alone,
# hanging below the vias
proc via12 {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.38}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect metal3 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    rect via2   [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Wires of width w between two points on one axis
proc hwire {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}
proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc port_label {name index layer x1 y1 x2 y2} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# MOS strip
# ----------------------------------------------------------------------------
# One diffusion strip centred on yc, drawn left to right from x0. Items
# alternate contact names and gates {name l w ?pitch?}. A contact region is
# as tall as its widest neighbour, and at least 0.30 for its contact; beside
# a narrower gate it keeps that gate's width for 0.07 (a dogbone). Gates get
# 0.18 end caps. A pitch longer than l keeps the contacts where a gate of
# that length would put them, with the gate centred between. Returns
# {contact centres} {gate {x1 x2}} {region {y1 y2}}.
proc strip {kind x0 yc items} {
    if {$kind eq "n"} {
        set diff ndiff;  set cont ndiffc;  set channel nmos
    } else {
        set diff pdiff;  set cont pdiffc;  set channel pmos
    }
    set count    [llength $items]
    set x        $x0
    set contacts {}
    set gates    {}
    set regions  {}
    for {set i 0} {$i < $count} {incr i 2} {
        set left  [expr {$i > 0 ? [lindex $items [expr {$i - 1}] 2] : 0}]
        set right [expr {$i < $count - 1 ? [lindex $items [expr {$i + 1}] 2] : 0}]
        set height [expr {max(0.30, $left, $right)}]
        set gap_left  [expr {$i == 0 ? 0.07 : ($left == $height ? 0.11 : 0.14)}]
        set gap_right [expr {$i == $count - 1 ? 0.07 : ($right == $height ? 0.11 : 0.14)}]
        set neck_left  [expr {$i > 0 && $left < $height}]
        set neck_right [expr {$i < $count - 1 && $right < $height}]
        set x_end [expr {$x + $gap_left + 0.16 + $gap_right}]
        set y1 [expr {$yc - $height / 2.0}]
        set y2 [expr {$yc + $height / 2.0}]
        # necks beside narrower gates
        if {$neck_left} {
            rect $diff $x [expr {$yc - $left / 2.0}] [expr {$x + 0.07}] [expr {$yc + $left / 2.0}]
        }
        if {$neck_right} {
            rect $diff [expr {$x_end - 0.07}] [expr {$yc - $right / 2.0}] $x_end [expr {$yc + $right / 2.0}]
        }
        set body_left  [expr {$neck_left ? $x + 0.07 : $x}]
        set body_right [expr {$neck_right ? $x_end - 0.07 : $x_end}]
        rect $diff $body_left $y1 $body_right $y2
        set cx [expr {$x + $gap_left}]
        rect $cont $cx [expr {$y1 + 0.07}] [expr {$cx + 0.16}] [expr {$y2 - 0.07}]
        lappend contacts [q [expr {$cx + 0.08}]]
        lappend regions  [list [q [expr {$y1 + 0.07}]] [q [expr {$y2 - 0.07}]]]
        set x $x_end
        if {$i < $count - 1} {
            lassign [lindex $items [expr {$i + 1}]] name length width pitch
            if {$pitch eq ""} {
                set pitch $length
            }
            set g1 [expr {$yc - $width / 2.0}]
            set g2 [expr {$yc + $width / 2.0}]
            # a gate shorter than its pitch sits centred in diffusion
            set gx [expr {$x + ($pitch - $length) / 2.0}]
            if {$pitch > $length} {
                rect $diff $x $g1 [expr {$x + $pitch}] $g2
            }
            rect $channel $gx $g1 [expr {$gx + $length}] $g2
            rect poly $gx [expr {$g1 - 0.18}] [expr {$gx + $length}] $g1
            rect poly $gx $g2 [expr {$gx + $length}] [expr {$g2 + 0.18}]
            lappend gates [list [q $gx] [q [expr {$gx + $length}]]]
            set x [expr {$x + $pitch}]
        }
    }
    return [list $contacts $gates $regions]
}

# Metal1 over a contact: a strap 0.26 wide to y_to, or just the cover
proc contact_metal {x region {y_to {}}} {
    lassign $region y1 y2
    if {$y_to eq ""} {
        rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y_to)}] [expr {$x + 0.13}] [expr {max($y2, $y_to)}]
    }
}

# A narrow strap, 0.16 wide, with 0.05 of Metal1 past the contact's far end
proc contact_strap {x region y_to} {
    lassign $region y1 y2
    if {$y_to > $y2} {
        rect metal1 [expr {$x - 0.08}] [expr {$y1 - 0.05}] [expr {$x + 0.08}] $y_to
    } else {
        rect metal1 [expr {$x - 0.08}] $y_to [expr {$x + 0.08}] [expr {$y2 + 0.05}]
    }
}

# Gate contact of 0.16 by 0.16 on the gate's centre, poly run from the
# channel edge y_edge, and a 0.26 by 0.35 Metal1 pad
proc gate_pad {gate y_edge y_contact} {
    lassign $gate x1 x2
    set xc [expr {($x1 + $x2) / 2.0}]
    set c1 [expr {$y_contact - 0.08}]
    set c2 [expr {$y_contact + 0.08}]
    if {$y_contact > $y_edge} {
        rect poly $x1 $y_edge $x2 [expr {$c2 + 0.07}]
    } else {
        rect poly $x1 [expr {$c1 - 0.07}] $x2 $y_edge
    }
    # a gate narrower than the contact gets a pad that encloses it
    if {$x2 - $x1 < 0.30} {
        rect poly [expr {$xc - 0.15}] [expr {$c1 - 0.07}] [expr {$xc + 0.15}] [expr {$c2 + 0.07}]
    }
    rect polycont [expr {$xc - 0.08}] $c1 [expr {$xc + 0.08}] $c2
    rect metal1 [expr {$xc - 0.13}] [expr {$y_contact - 0.175}] [expr {$xc + 0.13}] [expr {$y_contact + 0.175}]
    return [q $xc]
}

# Gate contact along a long gate, inset 0.07, for a Metal1 bus
proc gate_bar {gate y1 y2} {
    lassign $gate x1 x2
    rect polycont [expr {$x1 + 0.07}] $y1 [expr {$x2 - 0.07}] $y2
}

# Substrate or well tap rail: diffusion, contact row, Metal1
proc tap_rail {kind x1 x2 yc} {
    if {$kind eq "p"} {
        set diff psubdiff;  set cont psubdiffcont
    } else {
        set diff nsubdiff;  set cont nsubdiffcont
    }
    rect $diff   $x1 [expr {$yc - 0.15}] $x2 [expr {$yc + 0.15}]
    rect $cont   [expr {$x1 + 0.07}] [expr {$yc - 0.08}] [expr {$x2 - 0.07}] [expr {$yc + 0.08}]
    rect metal1  [expr {$x1 - 0.05}] [expr {$yc - 0.22}] [expr {$x2 + 0.05}] [expr {$yc + 0.22}]
}

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
# Read as they are, and written back from the kit's GDS.
gds readonly true
gds rescale false
gds read $kit/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

load csar_comparator
box 0 0 0 0

# ----------------------------------------------------------------------------
# Placement grid
# ----------------------------------------------------------------------------
set x0          0.60      ;# left edge of every strip
set rail_0      0.20      ;# VSS rail under stage 1
set row_a       1.20      ;# stage 1 loads, lower fingers
set vbn_y       1.92      ;# VBN bar between the two stage 1 rows
set row_b       2.64      ;# stage 1 loads, upper fingers
set rail_1      3.645     ;# VSS rail under stage 2 and 3
set row_c       4.65      ;# stage 2 and 3 loads
set row_reset   4.85      ;# reset NMOS
set clamp_yc    5.88      ;# clamp MCL, under the N1 lane
set clamp_pad_y 6.28      ;# MCL's gate contact, its via on the N1 lane
set row_p       7.35      ;# PMOS row
set en_y        6.78      ;# EN gate contacts and bar
set top_gate_y  7.84      ;# upper PMOS gate contacts
set rail_vdda   8.52      ;# VDDA tap rail
set ht_y        9.20      ;# HT gate contacts and bar
set row_hold    10.00     ;# holder row
set hold_pad_y  10.74     ;# MHG gate contact, MHTT's EN contact
set sink_yc     10.52     ;# sink MHC, 3 um fingers
set hg_bar_y    12.24     ;# HG bar over the sink's gates
set cell_y      12.95     ;# kit cell row origin, its VSS rail
set cell_h      3.78
set hold_x0     2.50      ;# holder row, clear of the N3 climb
set ht_via_x    12.50     ;# HT up to Metal2, clear of RSTB
set sink_x0     12.85     ;# sink MHC
set tie_x0      12.72     ;# holder ties and MHB, after the PMOS row
set vbn_hold_x  15.50     ;# VBN climb to MHN
set en_hop_x    11.78     ;# EN back on Metal1, clear of N1
set dump_bar_y  9.90      ;# sink sources on Metal2
set sink_vss_y  11.30     ;# sink drains on Metal2
set trunk_x     17.70     ;# VSS trunk on Metal2

# ----------------------------------------------------------------------------
# Stage 1 loads: eight fingers of 1 by 4 on VBN, drains on N1
# ----------------------------------------------------------------------------
set load_row {S {G0 4 1} D {G1 4 1} S {G2 4 1} D {G3 4 1} S}
lassign [strip n $x0 $row_a $load_row] a_contacts a_gates a_regions
lassign [strip n $x0 $row_b $load_row] b_contacts b_gates b_regions
set last_x [lindex $a_contacts end]

tap_rail p 0.10 [expr {$last_x + 0.23}] $rail_0
tap_rail p 0.10 [expr {$last_x + 0.23}] $rail_1

# one poly column per finger pair, with the VBN bar between the rows
foreach gate $a_gates {
    lassign $gate g1 g2
    rect poly $g1 [expr {$row_a + 0.5}] $g2 [expr {$row_b - 0.5}]
    gate_bar $gate [expr {$vbn_y - 0.08}] [expr {$vbn_y + 0.08}]
}
hwire metal1 0.07 [expr {[lindex $a_gates end 1] - 0.02}] $vbn_y 0.16

# sources to the rails, drains up on Metal2 and joined across
foreach i {0 2 4} {
    contact_metal [lindex $a_contacts $i] [lindex $a_regions $i] $rail_0
    contact_metal [lindex $b_contacts $i] [lindex $b_regions $i] $rail_1
}
foreach i {1 3} {
    set x [lindex $a_contacts $i]
    contact_metal $x [lindex $a_regions $i]
    contact_metal $x [lindex $b_regions $i]
    via1 $x $row_a
    via1 $x $row_b
    vwire metal2 $x $row_a $row_b 0.20
}
set n1_left  [lindex $a_contacts 1]
set n1_right [lindex $a_contacts 3]
hwire metal2 [expr {$n1_left - 0.10}] [expr {$n1_right + 0.10}] $vbn_y 0.20

# ----------------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------------
# One strip in the VDDA well. The standby ties share sources with the
# stage devices; MTC, the reset PMOS and MP1 close the strip.
set pmos_row {
    VDDA {MT3 1 0.15} N3 {MP3 1 0.15} VDDA {MT2 1 0.15} N2 {MP2 1 0.15}
    VDDA {MT1 1 0.15} N1 {MP1 0.5 0.5} VDDA {MTC 2 0.15} COMP
    {MRP 0.13 0.15 0.5} N1
}
lassign [strip p $x0 $row_p $pmos_row] p_contacts p_gates p_regions
set p_names {}
foreach {name gate} $pmos_row {
    lappend p_names $name
}
proc p_contact {name {nth 0}} {
    upvar p_names names p_contacts contacts
    set found [lsearch -all $names $name]
    return [lindex $contacts [lindex $found $nth]]
}
proc p_region {name {nth 0}} {
    upvar p_names names p_regions regions
    set found [lsearch -all $names $name]
    return [lindex $regions [lindex $found $nth]]
}
set p_edge_bottom [expr {$row_p - 0.25}]
set p_edge_top    [expr {$row_p + 0.25}]

# gate contacts: EN below, the rest above
lassign $p_gates g_mt3 g_mp3 g_mt2 g_mp2 g_mt1 g_mp1 g_mtc g_mrp
set en_pads {}
foreach gate [list $g_mt3 $g_mt2 $g_mt1 $g_mtc] {
    lappend en_pads [gate_pad $gate [expr {$row_p - 0.075}] $en_y]
}
set mp3_x [gate_pad $g_mp3 [expr {$row_p + 0.075}] $top_gate_y]
set mp2_x [gate_pad $g_mp2 [expr {$row_p + 0.075}] $top_gate_y]
set mp1_x [gate_pad $g_mp1 [expr {$row_p + 0.25}]  $top_gate_y]
set mrp_x [gate_pad $g_mrp [expr {$row_p + 0.15}]  $top_gate_y]
hwire metal1 [expr {[lindex $en_pads 0] - 0.13}] [expr {[lindex $en_pads end] + 0.13}] $en_y 0.30

# VDDA sources up to the tap rail
foreach i [lsearch -all $p_names VDDA] {
    contact_strap [lindex $p_contacts $i] [lindex $p_regions $i] [expr {$rail_vdda - 0.2}]
}

# drains and inner nodes on Metal2
set n3_p   [p_contact N3]
set n2_p   [p_contact N2]
set n1_p   [p_contact N1 0]
set n1_end [p_contact N1 1]
set comp_p [p_contact COMP]
foreach name {N3 N2} {
    contact_metal [p_contact $name] [p_region $name]
    via1 [p_contact $name] $row_p
}
contact_metal $n1_p   [p_region N1 0]
contact_metal $n1_end [p_region N1 1]
contact_metal $comp_p [p_region COMP]
via1 $n1_p   $row_p
via1 $n1_end $row_p
via1 $comp_p $row_p

# upper gates: MP3 on N2, MP2 on N1, MP1 on COMP, MRP on RSTB
foreach {gate_x node_x} [list $mp3_x $n2_p $mp2_x $n1_p $mp1_x $comp_p] {
    via1 $gate_x $top_gate_y
    vwire metal2 $node_x $row_p [expr {$top_gate_y + 0.10}] 0.20
    hwire metal2 [expr {$gate_x - 0.10}] [expr {$node_x + 0.10}] $top_gate_y 0.20
}
via1 $mrp_x $top_gate_y

# ----------------------------------------------------------------------------
# Stage 2 and 3 loads, reset NMOS
# ----------------------------------------------------------------------------
lassign [strip n $x0 $row_c {N3 {MN3 4 1} S {MN2 4 1} N2}] c_contacts c_gates c_regions
foreach gate $c_gates {
    lassign $gate g1 g2
    rect poly $g1 [expr {$row_c + 0.5}] $g2 [expr {$row_c + 0.87}]
    gate_bar $gate [expr {$row_c + 0.64}] [expr {$row_c + 0.80}]
}
set vbn_c_y [expr {$row_c + 0.72}]
hwire metal1 0.07 [expr {[lindex $c_gates end 1] - 0.02}] $vbn_c_y 0.16
contact_metal [lindex $c_contacts 1] [lindex $c_regions 1] $rail_1
lassign $c_contacts n3_c source_c n2_c
contact_metal $n3_c [lindex $c_regions 0]
contact_metal $n2_c [lindex $c_regions 2]
via1 $n3_c $row_c
via1 $n2_c $row_c

# reset NMOS under the reset PMOS, COMP on the left, N1 on the right
lassign [strip n [expr {$comp_p - 0.15}] $row_reset {COMP {MRN 0.13 0.15 0.5} N1}] r_contacts r_gates r_regions
set rst_y [expr {$row_reset - 0.15 - 0.22}]
set mrn_x [gate_pad [lindex $r_gates 0] [expr {$row_reset - 0.15}] $rst_y]
lassign $r_contacts comp_r n1_r
contact_metal $comp_r [lindex $r_regions 0] [lindex [p_region COMP] 0]
contact_metal $n1_r   [lindex $r_regions 1]
via1 $n1_r $row_reset

# ----------------------------------------------------------------------------
# Holder ties and MHB, after the PMOS row
# ----------------------------------------------------------------------------
# Drawn like the PMOS row, with EN below and the upper gate on Metal2.
# MHB (0.5 by 1, gate on HT) adds about 130 nA to DUMP so that MHC never
# starves. The ties are as weak as MT1 to MT3.
set tie_row {
    VDDA {MHB 1 0.5} DUMP {MHTD 1 0.15} VDDA {MHTG 1 0.15} HG
}
lassign [strip p $tie_x0 $row_p $tie_row] t_contacts t_gates t_regions
lassign $t_contacts vdda_t1 dump_t vdda_t2 hg_t
lassign $t_regions  vdda_r1 dump_r vdda_r2 hg_r
lassign $t_gates    g_mhb g_mhtd g_mhtg
set mhb_x  [gate_pad $g_mhb  [expr {$row_p + 0.25}]  $top_gate_y]
gate_pad $g_mhtd [expr {$row_p - 0.075}] $en_y
set mhtg_x [gate_pad $g_mhtg [expr {$row_p - 0.075}] $en_y]
contact_strap $vdda_t1 $vdda_r1 [expr {$rail_vdda - 0.2}]
contact_strap $vdda_t2 $vdda_r2 [expr {$rail_vdda - 0.2}]
contact_metal $dump_t $dump_r
contact_metal $hg_t   $hg_r
via1 $dump_t $row_p
via1 $hg_t   $row_p

# EN on from the MTC pad, over the COMP strap on Metal2
via1 [lindex $en_pads end] $en_y
via1 $en_hop_x $en_y
hwire metal2 [expr {[lindex $en_pads end] - 0.10}] [expr {$en_hop_x + 0.10}] $en_y 0.20
hwire metal1 [expr {$en_hop_x - 0.13}] [expr {$mhtg_x + 0.13}] $en_y 0.30

# ----------------------------------------------------------------------------
# Holder load MHN, beside the reset NMOS
# ----------------------------------------------------------------------------
# A copy of one stage 1 load (32 nA), drawn in the same orientation
set mhn_x0 [expr {$hg_t - 4.53}]
lassign [strip n $mhn_x0 $row_c {S {MHN 4 1} HG}] m_contacts m_gates m_regions
lassign $m_contacts source_m hg_m
lassign [lindex $m_gates 0] g1 g2
rect poly $g1 [expr {$row_c + 0.5}] $g2 [expr {$row_c + 0.87}]
gate_bar [lindex $m_gates 0] [expr {$row_c + 0.64}] [expr {$row_c + 0.80}]
hwire metal1 [expr {$g1 + 0.02}] [expr {$g2 - 0.02}] $vbn_c_y 0.16
contact_metal $source_m [lindex $m_regions 0] $rail_1
contact_metal $hg_m     [lindex $m_regions 1]
via1 $hg_m $row_c

# VBN up from the stage 1 bar
via1 $vbn_hold_x $vbn_y
via1 $vbn_hold_x $vbn_c_y
vwire metal2 $vbn_hold_x $vbn_y $vbn_c_y 0.20

# ----------------------------------------------------------------------------
# Holder row: replica stack, MHG and the HT tie
# ----------------------------------------------------------------------------
# Eight 0.5 by 0.5 in series give 1/8 of MP1's W/L at 1/8 of its reset
# current (MHN's 32 nA), so HT sits near the first stage's trip level. The
# stack lies over MP1 with the same orientation. MHG (1 by 0.5) puts HG one
# PMOS drop below HT.
set hold_row {
    HT {MHTT 1 0.15} VDDA
    {MHR1 0.5 0.5} HR1 {MHR2 0.5 0.5} HR2 {MHR3 0.5 0.5} HR3 {MHR4 0.5 0.5} HR4
    {MHR5 0.5 0.5} HR5 {MHR6 0.5 0.5} HR6 {MHR7 0.5 0.5} HR7 {MHR8 0.5 0.5} HT
    {MHG 0.5 1} HG
}
lassign [strip p $hold_x0 $row_hold $hold_row] h_contacts h_gates h_regions
set ht_end  [lindex $h_contacts 0]
set vdda_h  [lindex $h_contacts 1]
set ht_h    [lindex $h_contacts end-1]
set hg_h    [lindex $h_contacts end]

# stack gates on the HT bar below, MHTT and MHG above
set ht_pads {}
foreach gate [lrange $h_gates 1 8] {
    lappend ht_pads [gate_pad $gate [expr {$row_hold - 0.25}] $ht_y]
}
set mhtt_x [gate_pad [lindex $h_gates 0] [expr {$row_hold + 0.075}] $hold_pad_y]
set mhg_x  [gate_pad [lindex $h_gates 9] [expr {$row_hold + 0.5}]   $hold_pad_y]
hwire metal1 [expr {[lindex $ht_pads 0] - 0.13}] [expr {$ht_via_x + 0.13}] $ht_y 0.30

# source to the rail, inner nodes covered
contact_strap $vdda_h [lindex $h_regions 1] [expr {$rail_vdda + 0.2}]
foreach i {2 3 4 5 6 7 8} {
    contact_metal [lindex $h_contacts $i] [lindex $h_regions $i]
}

# HT: the stack's drain down to the bar, the tie's drain over on Metal2
contact_metal $ht_h   [lindex $h_regions end-1] $ht_y
contact_metal $ht_end [lindex $h_regions 0]     $ht_y
via1 $ht_end $ht_y
via1 [lindex $ht_pads 0] $ht_y
hwire metal2 [expr {$ht_end - 0.10}] [expr {[lindex $ht_pads 0] + 0.10}] $ht_y 0.20

# HG: MHG's drain up to its gate and on to the HG bar
contact_metal $hg_h [lindex $h_regions end] $hg_bar_y
hwire metal1 $mhg_x $hg_h $hold_pad_y 0.26

# EN from its climb to the HT tie
via1 [lindex $en_pads 0] $hold_pad_y
hwire metal1 [expr {[lindex $en_pads 0] - 0.13}] [expr {$mhtt_x + 0.13}] $hold_pad_y 0.30

# ----------------------------------------------------------------------------
# Holder sink MHC
# ----------------------------------------------------------------------------
# Common gate on HG, source DUMP, drain VSS. The 12 um (4 fingers of 3 um)
# keep its gate-source drop near MHG's over the whole dump current, 0 to
# 1.02 uA, so that DUMP stays near HT.
set sink_row {
    VSS {MHC1 0.5 3} DUMP {MHC2 0.5 3} VSS {MHC3 0.5 3} DUMP {MHC4 0.5 3} VSS
}
lassign [strip p $sink_x0 $sink_yc $sink_row] s_contacts s_gates s_regions
lassign $s_contacts vss_s1 dump_s1 vss_s2 dump_s2 vss_s3
foreach gate $s_gates {
    lassign $gate g1 g2
    rect poly $g1 [expr {$sink_yc + 1.5}] $g2 [expr {$hg_bar_y + 0.15}]
    gate_bar $gate [expr {$hg_bar_y - 0.08}] [expr {$hg_bar_y + 0.08}]
}
foreach x $s_contacts region $s_regions {
    contact_metal $x $region
}

# HG bar from MHG's drain over the sink gates to the HG climb
hwire metal1 [expr {$hg_h - 0.13}] [expr {$hg_t + 0.13}] $hg_bar_y 0.16
via1 $hg_t $hg_bar_y
vwire metal2 $hg_t $row_c $hg_bar_y 0.20

# sources and drains joined on Metal2
foreach x [list $dump_s1 $dump_s2] {
    via1 $x $dump_bar_y
}
hwire metal2 [expr {$dump_s1 - 0.10}] [expr {$dump_s2 + 0.10}] $dump_bar_y 0.30
foreach x [list $vss_s1 $vss_s2 $vss_s3] {
    via1 $x $sink_vss_y
}
hwire metal2 [expr {$vss_s1 - 0.10}] [expr {$vss_s3 + 0.10}] $sink_vss_y 0.30

# drain strap to the VSS trunk, on Metal1 under the HG climb
hwire metal1 $vss_s3 [expr {$trunk_x + 0.13}] $sink_yc 0.26
via1 $trunk_x $sink_yc

# DUMP down to MHB and MHTD
vwire metal2 $dump_t $row_p [expr {$dump_bar_y + 0.10}] 0.20

# HT over to MHB's gate
via1 $ht_via_x $ht_y
via1 $mhb_x $top_gate_y
hwire metal2 [expr {$ht_via_x - 0.10}] [expr {$mhb_x + 0.10}] $ht_y 0.20
vwire metal2 $mhb_x $top_gate_y $ht_y 0.20

# ----------------------------------------------------------------------------
# VDDA tap rail and well
# ----------------------------------------------------------------------------
# One well for every PMOS, tapped by the rail between the PMOS row and the
# holder row.
tap_rail n $x0 [expr {$vdda_t2 + 0.33}] $rail_vdda
rect nwell [expr {$x0 - 0.35}] [expr {$en_y - 0.33}] [expr {$hg_t + 0.50}] [expr {$sink_yc + 1.85}]

# ----------------------------------------------------------------------------
# Routes between the rows
# ----------------------------------------------------------------------------
set low_lane  5.65       ;# N3 and N2 lane over stage 2 and 3
set high_lane 6.15       ;# N1 lane under the EN bar

# VBN: stage 1 bar to the stage 2 and 3 bar, on the left edge
via1 0.20 $vbn_y
via1 0.20 $vbn_c_y
vwire metal2 0.20 $vbn_y $vbn_c_y 0.20

# N3 and N2 from the loads up to the PMOS drains
vwire metal2 $n3_c $row_c [expr {$low_lane + 0.10}] 0.20
hwire metal2 [expr {$n3_c - 0.10}] [expr {$n3_p + 0.10}] $low_lane 0.20
vwire metal2 $n3_p [expr {$low_lane - 0.10}] $row_p 0.20
vwire metal2 $n2_c $row_c [expr {$low_lane + 0.10}] 0.20
hwire metal2 [expr {$n2_p - 0.10}] [expr {$n2_c + 0.10}] $low_lane 0.20
vwire metal2 $n2_p [expr {$low_lane - 0.10}] $row_p 0.20

# N1: stage 1 drains, reset switch and PMOS drains
vwire metal2 $n1_right $row_b [expr {$row_reset + 0.10}] 0.20
hwire metal2 [expr {$n1_r - 0.10}] [expr {$n1_right + 0.10}] $row_reset 0.20
vwire metal2 $n1_end $row_reset $row_p 0.20
vwire metal2 $n1_p [expr {$high_lane - 0.10}] $row_p 0.20
hwire metal2 [expr {$n1_p - 0.10}] [expr {$n1_end + 0.10}] $high_lane 0.20

# ----------------------------------------------------------------------------
# Clamp MCL, on the COMP strap
# ----------------------------------------------------------------------------
# Source COMP, drain VSS, gate N1. The COMP contact lies under the COMP
# strap and the gate's via lands on the N1 lane, so COMP gains no wire. Its
# height keeps the well spur at least 0.31 from the stage 2 loads and the
# gate pad 0.20 from MTC's poly above.
set clamp_x0 [expr {$comp_p - 1.09}]    ;# COMP contact on comp_p
lassign [strip p $clamp_x0 $clamp_yc {VSS {MCL 0.5 0.15} COMP}] l_contacts l_gates l_regions
lassign $l_contacts vss_l comp_l

# gate up to the N1 lane, drain down to the VSS rail
set mcl_x [gate_pad [lindex $l_gates 0] [expr {$clamp_yc + 0.075}] $clamp_pad_y]
via1 $mcl_x $clamp_pad_y
contact_metal $vss_l [lindex $l_regions 0] $rail_1

# well spur down from the PMOS row's well
rect nwell [expr {$clamp_x0 - 0.31}] [expr {$clamp_yc - 0.46}] [expr {$comp_l + 0.52}] [expr {$en_y - 0.33}]

# ----------------------------------------------------------------------------
# Kit cells: output gate and reset inverter
# ----------------------------------------------------------------------------
# The and2 is mirrored so that its A input faces N3 and its B input EN.
box $x0 $cell_y $x0 $cell_y
getcell sg13g2_and2_1 h
identify xout
set inv_x 10.75
box $inv_x $cell_y $inv_x $cell_y
getcell sg13g2_inv_1
identify xir

# pins of the placed cells
set and_a_x    [expr {$x0 + 2.40 - 0.44}]
set and_a_y    [expr {$cell_y + 0.68}]
set and_b_x    [expr {$x0 + 2.40 - 0.975}]
set and_b_y    [expr {$cell_y + 1.65}]
set and_x_x    [expr {$x0 + 2.40 - 2.025}]
set and_x_y    [expr {$cell_y + 2.70}]
set inv_a_x    [expr {$inv_x + 0.4675}]
set inv_a_y    [expr {$cell_y + 1.685}]
set inv_y_x    [expr {$inv_x + 0.97}]
set inv_y_y    [expr {$cell_y + 0.85}]

# supply rails joining the cells
set cells_right [expr {$inv_x + 1.44}]
hwire metal1 $x0 [expr {$trunk_x + 0.25}] $cell_y 0.44
hwire metal1 $x0 $cells_right [expr {$cell_y + $cell_h}] 0.44

# N3 on to the and2's A input
via1 $and_a_x $and_a_y
vwire metal2 $n3_p $row_p [expr {$and_a_y + 0.15}] 0.20
rect metal2 [expr {$n3_p - 0.10}] [expr {$and_a_y - 0.15}] [expr {$and_a_x + 0.10}] [expr {$and_a_y + 0.15}]

# EN from the gate bar to the and2's B input
set en_x [lindex $en_pads 0]
via1 $en_x $en_y
via1 $and_b_x $and_b_y
vwire metal2 $en_x $en_y [expr {$and_b_y + 0.10}] 0.20
hwire metal2 [expr {$en_x - 0.10}] [expr {$and_b_x + 0.10}] $and_b_y 0.20

# DEC from the and2's output
via1 $and_x_x $and_x_y
vwire metal2 $and_x_x [expr {$and_x_y - 0.35}] [expr {$and_x_y + 0.45}] 0.20

# RSTB from the inverter down to the reset PMOS gate
via1 $inv_y_x $inv_y_y
rect metal2 [expr {$inv_y_x - 0.15}] [expr {$inv_y_y - 0.20}] [expr {$inv_y_x + 0.15}] [expr {$inv_y_y + 0.20}]
vwire metal2 $mrp_x $top_gate_y $inv_y_y 0.20

# RST from the reset NMOS gate up to the inverter input, on Metal3
via12 $mrn_x $rst_y
via12 $inv_a_x $inv_a_y
vwire metal3 $mrn_x [expr {$rst_y - 0.15}] [expr {$inv_a_y + 0.10}] 0.20
hwire metal3 [expr {$inv_a_x - 0.15}] [expr {$mrn_x + 0.10}] $inv_a_y 0.20

# ----------------------------------------------------------------------------
# VSS trunk
# ----------------------------------------------------------------------------
vwire metal2 $trunk_x [expr {$rail_0 - 0.22}] [expr {$cell_y + 0.22}] 0.40
foreach y [list $rail_0 $rail_1 $cell_y] {
    rect via1 [expr {$trunk_x - 0.10}] [expr {$y - 0.10}] [expr {$trunk_x + 0.10}] [expr {$y + 0.10}]
}

# ----------------------------------------------------------------------------
# Ports, in the schematic's order
# ----------------------------------------------------------------------------
set comp_label_y [expr {($high_lane + $en_y) / 2.0}]
port_label COMP 1 metal1 [expr {$comp_p - 0.13}] [expr {$comp_label_y - 0.10}] [expr {$comp_p + 0.13}] [expr {$comp_label_y + 0.10}]
port_label DUMP 2 metal1 [expr {$dump_s1 - 0.13}] [expr {$sink_yc - 0.20}] [expr {$dump_s1 + 0.13}] [expr {$sink_yc + 0.20}]
port_label RST  3 metal3 [expr {$mrn_x - 0.10}] 8.00 [expr {$mrn_x + 0.10}] 8.40
port_label EN   4 metal1 [expr {$en_x + 0.40}] [expr {$en_y - 0.15}] [expr {$en_x + 0.80}] [expr {$en_y + 0.15}]
port_label DEC  5 metal2 [expr {$and_x_x - 0.10}] [expr {$and_x_y + 0.20}] [expr {$and_x_x + 0.10}] [expr {$and_x_y + 0.45}]
port_label VBN  6 metal1 0.40 [expr {$vbn_y - 0.08}] 0.90 [expr {$vbn_y + 0.08}]
port_label VDDA 7 metal1 [expr {$x0 + 1.0}] [expr {$rail_vdda - 0.22}] [expr {$x0 + 2.0}] [expr {$rail_vdda + 0.22}]
port_label VDDD 8 metal1 [expr {$x0 + 4.0}] [expr {$cell_y + $cell_h - 0.22}] [expr {$x0 + 5.0}] [expr {$cell_y + $cell_h + 0.22}]
port_label VSS  9 metal1 [expr {$x0 + 1.0}] [expr {$rail_0 - 0.22}] [expr {$x0 + 2.0}] [expr {$rail_0 + 0.22}]

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------
select top cell
set bbox [box values]
puts "csar_comparator: [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] um by [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
drc on
drc check
drc catchup
set errors [drc list count total]
puts "csar_comparator: $errors Magic DRC errors"
if {$errors > 0} {
    foreach item [drc listall why] {
        puts "  $item"
    }
}
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
