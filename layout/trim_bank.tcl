# trim_bank: three binary bits from one drawn unit, placed 1, 2 and 4 times

# sizes (um)
set cap_side 7.4
set cap_db_side 8.4
set res_gate_l 12.7
set res_bias_l 20.1
set res_w 0.69
set nfet_w 10
set nfet_nf 4
set nfet_l 0.5
set well_gap 1.05
set unit_pitch 35.0

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# bounding box of a placed instance, in um
proc bbox {name} {
    select cell $name
    set values [box values]
    select clear
    set result {}
    foreach value $values {
        lappend result [expr {$value * 0.005}]
    }
    return $result
}

proc place {device name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$args
    return [bbox $name]
}

# ---------------------------------------------------------------- unit cell
load trim_unit
snap internal

# resistors, bottom ends on y = 0
set pitch 2.0
set names {xrd xrs xrg xrb xrw}
set devices {sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_0p69
    sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_xhigh_po_0p69
    sky130_fd_pr__res_xhigh_po_0p69}
set lengths [list $res_bias_l $res_bias_l $res_gate_l $res_gate_l $res_gate_l]
foreach name $names device $devices length $lengths index {0 1 2 3 4} {
    set res($name) [place $device $name [expr {$index * $pitch}] 0 \
        w $res_w l $length guard 0]
}

# metal of each resistor's end pads: x1 x2, and a y 1 um inside the top end
foreach name $names {
    lassign $res($name) x1 y1 x2 y2
    set pad($name,x1) [expr {$x1 + 0.05}]
    set pad($name,x2) [expr {$x2 - 0.05}]
    set pad($name,xc) [expr {($x1 + $x2) / 2}]
    set pad($name,top) [expr {$y2 - 1.0}]
}

# transistor, centred on (cx, cy)
set cx 15.0
set cy 12.5
set mos [place sky130_fd_pr__nfet_g5v0d10v5 xm [expr {$cx - 2.25}] [expr {$cy - 5.965}] \
    w $nfet_w l $nfet_l nf $nfet_nf guard 1]
lassign $mos pw_x1 pw_y1 pw_x2 pw_y2
set cx [expr {($pw_x1 + $pw_x2) / 2}]
set cy [expr {($pw_y1 + $pw_y2) / 2}]

# deep n-well with its n-tap ring, and p-well over the whole inside of the ring
set dnw_x1 [expr {$pw_x1 - $well_gap}]
set dnw_y1 [expr {$pw_y1 - $well_gap}]
set dnw_x2 [expr {$pw_x2 + $well_gap}]
set dnw_y2 [expr {$pw_y2 + $well_gap}]
box [um $dnw_x1] [um $dnw_y1] [um $dnw_x2] [um $dnw_y2]
sky130::mvdeep_nwell_draw
rect pwell [expr {$dnw_x1 + 1.03}] [expr {$dnw_y1 + 1.03}] \
    [expr {$dnw_x2 - 1.03}] [expr {$dnw_y2 - 1.03}]
set well_tap_x [expr {$dnw_x1 - 0.03}]

# capacitors stacked at the right: C_b, bootstrap, C_a
set cap_x 22.4
set cap_gap 1.5
set cb [place sky130_fd_pr__cap_mim_m3_1 xcb $cap_x 0 w $cap_side l $cap_side]
set cdb_y [expr {[lindex $cb 3] + $cap_gap}]
set cdb [place sky130_fd_pr__cap_mim_m3_1 xcdb $cap_x $cdb_y w $cap_db_side l $cap_db_side]
set ca_y [expr {[lindex $cdb 3] + $cap_gap}]
set ca [place sky130_fd_pr__cap_mim_m3_1 xca $cap_x $ca_y w $cap_side l $cap_side]

# The generator leaves 0.2 um of metal3 round the MIM layer on three sides and its
# bottom-plate via3 column on the right, so the free metal3 between them takes the via2.
proc plate {cap side} {
    lassign $cap x1 y1 x2 y2
    set capm_x2 [expr {$x1 + 0.2 + $side}]
    return [list [expr {$x1 + 0.395}] [expr {$y1 + 0.395}] \
        [expr {$capm_x2 - 0.195}] [expr {$y2 - 0.395}] \
        [expr {$capm_x2 + 0.35}] [expr {$capm_x2 + 0.95}]]
}
lassign [plate $cb $cap_side] cb_x1 cb_y1 cb_x2 cb_y2 cb_via_x1 cb_via_x2
lassign [plate $cdb $cap_db_side] cdb_x1 cdb_y1 cdb_x2 cdb_y2 cdb_via_x1 cdb_via_x2
lassign [plate $ca $cap_side] ca_x1 ca_y1 ca_x2 ca_y2

# column of via stacks between the well and the capacitors
set riser_x1 20.0
set riser_x2 20.8

# drain: inner columns, strap, riser, bootstrap top plate, C_a bottom plate, R_D
foreach offset {-0.79 0.79} {
    rect via1 [expr {$cx + $offset - 0.13}] [expr {$cy + 2.5}] \
        [expr {$cx + $offset + 0.13}] [expr {$cy + 4.5}]
}
rect m2 [expr {$cx - 1.0}] [expr {$cy + 2.5}] $riser_x2 [expr {$cy + 4.5}]
set y [expr {$cdb_y + 2.8}]
set drain_y [expr {$pad(xrd,top) + 0.4}]
rect m2 $riser_x1 $y $riser_x2 [expr {$drain_y + 0.25}]
rect via2 20.1 [expr {$y + 0.2}] 20.7 [expr {$y + 0.8}]
rect m3 $riser_x1 [expr {$y + 0.1}] $riser_x2 [expr {$y + 2.3}]
rect via3 20.05 [expr {$y + 1.4}] 20.75 [expr {$y + 2.1}]
rect m4 $riser_x1 [expr {$y + 1.3}] [expr {$cdb_x1 + 1.0}] [expr {$y + 2.2}]
rect via2 20.1 [expr {$drain_y - 0.4}] 20.7 [expr {$drain_y + 0.2}]
rect m3 $riser_x1 [expr {$drain_y - 0.5}] [expr {$cap_x + 0.1}] [expr {$drain_y + 0.3}]
rect via1 [expr {$pad(xrd,xc) - 0.2}] [expr {$drain_y - 0.2}] [expr {$pad(xrd,xc) + 0.2}] [expr {$drain_y + 0.2}]
rect m2 [expr {$pad(xrd,xc) - 0.25}] [expr {$drain_y - 0.25}] $riser_x2 [expr {$drain_y + 0.25}]

# source: outer and middle columns, strap, riser to C_b top plate, R_S over metal3
foreach offset {-1.58 0 1.58} {
    rect via1 [expr {$cx + $offset - 0.13}] [expr {$cy - 4.5}] \
        [expr {$cx + $offset + 0.13}] [expr {$cy - 2.5}]
}
rect m2 [expr {$cx - 1.8}] [expr {$cy - 4.5}] $riser_x2 [expr {$cy - 2.5}]
rect m2 $riser_x1 3.0 $riser_x2 [expr {$cy - 2.5}]
rect via2 20.1 3.2 20.7 3.8
rect m3 $riser_x1 3.1 $riser_x2 7.6
rect via3 20.05 4.5 20.75 5.3
rect m4 $riser_x1 4.4 [expr {$cb_x1 + 1.0}] 5.4
set y [expr {$pad(xrs,top) - 0.6}]
rect via1 [expr {$pad(xrs,xc) - 0.2}] [expr {$y - 0.2}] [expr {$pad(xrs,xc) + 0.2}] [expr {$y + 0.2}]
rect m2 [expr {$pad(xrs,xc) - 0.25}] [expr {$y - 0.3}] [expr {$pad(xrs,xc) + 0.25}] [expr {$y + 0.3}]
rect via2 [expr {$pad(xrs,xc) - 0.2}] [expr {$y - 0.2}] [expr {$pad(xrs,xc) + 0.2}] [expr {$y + 0.2}]
rect m3 [expr {$pad(xrs,xc) - 0.3}] [expr {$y - 0.4}] 9.6 [expr {$y + 0.4}]
rect m3 9.0 7.0 9.6 [expr {$y + 0.4}]
rect m3 9.0 7.0 $riser_x2 7.6

# gate: top gate contacts joined and run over to R_G
rect m1 $pad(xrg,x1) [expr {$cy + 5.16}] [expr {$cx + 1.415}] [expr {$cy + 5.39}]
rect m1 $pad(xrg,x1) [expr {$pad(xrg,top) - 0.5}] $pad(xrg,x2) [expr {$cy + 5.39}]

# body: p-tap ring to R_B on the left and to the bootstrap bottom plate on the right
set ring_left [expr {$cx - 2.25}]
set ring_right [expr {$cx + 2.25}]
set y [expr {$pad(xrb,top) + 0.4}]
rect m1 [expr {$ring_left - 0.15}] [expr {$y - 0.4}] [expr {$ring_left + 0.15}] [expr {$y + 0.4}]
rect viali [expr {$ring_left - 0.085}] [expr {$y - 0.35}] [expr {$ring_left + 0.085}] [expr {$y + 0.35}]
rect via1 [expr {$ring_left - 0.13}] [expr {$y - 0.25}] [expr {$ring_left + 0.13}] [expr {$y + 0.25}]
rect m2 [expr {$pad(xrb,xc) - 0.25}] [expr {$y - 0.25}] [expr {$ring_left + 0.15}] [expr {$y + 0.25}]
rect via1 [expr {$pad(xrb,xc) - 0.2}] [expr {$y - 0.2}] [expr {$pad(xrb,xc) + 0.2}] [expr {$y + 0.2}]
set y [expr {$cy - 2.1}]
rect m1 [expr {$ring_right - 0.15}] [expr {$y - 0.05}] [expr {$ring_right + 0.15}] [expr {$y + 0.55}]
rect viali [expr {$ring_right - 0.085}] $y [expr {$ring_right + 0.085}] [expr {$y + 0.5}]
rect via1 [expr {$ring_right - 0.13}] $y [expr {$ring_right + 0.13}] [expr {$y + 0.5}]
set body_x [expr {max($cdb_via_x1 + 0.35, $cb_via_x2 + 0.65)}]
rect m2 [expr {$ring_right - 0.15}] $y [expr {max($cdb_via_x2, $body_x + 0.25)}] [expr {$y + 0.5}]
rect via2 $cdb_via_x1 $y $cdb_via_x2 [expr {$y + 0.5}]
rect m2 [expr {$body_x - 0.25}] -2.0 [expr {$body_x + 0.25}] [expr {$y + 0.5}]

# deep n-well tie: n-tap ring to R_W, and the WELL riser down to the unit's edge
set y [expr {$pad(xrw,top) - 0.5}]
rect viali [expr {$well_tap_x - 0.085}] [expr {$y - 0.25}] [expr {$well_tap_x + 0.085}] [expr {$y + 0.25}]
rect m1 $pad(xrw,x1) [expr {$y - 0.3}] [expr {$well_tap_x + 0.15}] [expr {$y + 0.3}]
rect via1 9.1 [expr {$y - 0.25}] 9.5 [expr {$y + 0.25}]
rect m2 9.05 -2.0 9.55 [expr {$y + 0.3}]

# node: C_a top plate up to the bank's node bus
rect m4 [expr {$ca_x1 + 0.6}] [expr {$ca_y2 - 1.0}] [expr {$ca_x2 - 0.6}] [expr {$ca_y2 + 2.0}]
set unit_top [expr {$ca_y2 + 2.0}]

# bottom ends: bias pair, gate, VSS with its substrate tap, VDD
rect m1 $pad(xrd,x1) 0.03 $pad(xrs,x2) 0.43
foreach {name net} {xrd BIAS xrg GATE xrb VSS xrw VDD} {
    rect via1 [expr {$pad($name,xc) - 0.2}] 0.6 [expr {$pad($name,xc) + 0.2}] 1.0
    rect m2 [expr {$pad($name,xc) - 0.25}] -2.0 [expr {$pad($name,xc) + 0.25}] 1.1
    set stub($net) $pad($name,xc)
}
set tap_x $pad(xrb,xc)
rect psubdiff [expr {$tap_x - 0.55}] -1.7 [expr {$tap_x + 0.55}] -0.9
rect li [expr {$tap_x - 0.3}] -1.6 [expr {$tap_x + 0.3}] -1.0
rect psubdiffcont [expr {$tap_x - 0.085}] -1.385 [expr {$tap_x + 0.085}] -1.215
rect viali [expr {$tap_x - 0.085}] -1.385 [expr {$tap_x + 0.085}] -1.215
rect m1 $pad(xrb,x1) -1.6 $pad(xrb,x2) 0.2

# C_b bottom plate to a second VSS riser
rect via2 $cb_via_x1 1.0 $cb_via_x2 1.6
rect m2 [expr {$cb_via_x1 + 0.05}] -2.0 [expr {$cb_via_x2 - 0.05}] 1.7

set stub(WELL) 9.3
set stub(BODY) $body_x
set stub(VSS2) [expr {($cb_via_x1 + $cb_via_x2) / 2}]

# ---------------------------------------------------------------- bank
load trim_bank
snap internal

# Bits sit in order, and each bit's buses run under its own units only, so the bank wiring
# that a bit carries grows with its unit count and the binary ratios hold after extraction.
set order {0 1 1 2 2 2 2}
set units [llength $order]
set bank_x2 [expr {($units - 1) * $unit_pitch + 33.0}]

# tracks under the row
set track_pitch 2.0
set y -2.6
foreach net {VSS VDD GATE BIAS BODY WELL} {
    set track($net) $y
    set y [expr {$y - $track_pitch}]
}
foreach net {VSS VDD} {
    rect m3 -3.0 [expr {$track($net) - 0.6}] $bank_x2 $track($net)
    box [um -3.0] [um [expr {$track($net) - 0.6}]] [um -2.0] [um $track($net)]
    label $net c metal3
}

# instances, their drops to the tracks, and each bit's bus segments
set count {0 0 0}
set position 0
foreach bit $order {
    set x [expr {$position * $unit_pitch}]
    box [um $x] [um -2.0] [um $x] [um -2.0]
    getcell trim_unit
    set suffix [lindex {"" a b c d} [expr {[lindex $count $bit] + ($bit > 0)}]]
    lset count $bit [expr {[lindex $count $bit] + 1}]
    identify xu$bit$suffix
    foreach {net key} {VSS VSS VSS VSS2 VDD VDD GATE GATE BIAS BIAS BODY BODY WELL WELL} {
        set sx [expr {$x + $stub($key)}]
        set by $track($net)
        rect m2 [expr {$sx - 0.25}] [expr {$by - 0.6}] [expr {$sx + 0.25}] -1.9
        rect via2 [expr {$sx - 0.2}] [expr {$by - 0.55}] [expr {$sx + 0.2}] [expr {$by - 0.05}]
    }
    if {![info exists segment($bit)]} {
        set segment($bit) [list [expr {$x - 0.5}] [expr {$x + 34.0}]]
    } else {
        lset segment($bit) 1 [expr {$x + 34.0}]
    }
    incr position
}
foreach bit {0 1 2} {
    lassign $segment($bit) x1 x2
    foreach net {GATE BIAS BODY WELL} {
        set y $track($net)
        rect m3 $x1 [expr {$y - 0.6}] $x2 $y
        box [um $x1] [um [expr {$y - 0.6}]] [um [expr {$x1 + 1.0}]] [um $y]
        label $net$bit c metal3
    }
}

# node bus over the row
set node_y [expr {$unit_top - 1.0}]
rect m4 -3.0 $node_y $bank_x2 [expr {$node_y + 1.5}]
box [um -3.0] [um $node_y] [um -2.0] [um [expr {$node_y + 1.5}]]
label NODE c metal4

select top cell
gds write build/layout/trim_bank.gds
quit -noprompt
