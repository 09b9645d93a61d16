# shunt_switch: 640 um thick-oxide shunt NMOS in its own deep n-well, with its feed resistors and bootstrap MIMs

# sizes
set fet_w 10
set fet_l 0.5
set fet_nf 64
set feed_w 0.69
set feed_l 12.7
set rd_l 7.37
set rs_l 1.01
set cdg_side 6.56
set cdb_side 6.84

# The on switch carries about 60 mA rms at 18 dBm whatever its width, since the quarter wave sets
# the current. Each drain and source strap is 5 um of met2 under 5 um of met3, 30 mA plus 74 mA at
# the kit's 6.1 and 14.9 mA/um rms, so met3 alone carries it. A drain stripe carries 1.9 mA of the
# 32. Drain stripes go up to met2 on their upper half only and source stripes on their lower half,
# so no drain and source met2 run side by side. The far half's 0.94 mA then flows in 0.26 um of
# met1 alone, rated 1.6 mA. Full-length 0.5 um strips gave 76 fF between D and S at 40 fingers,
# against 42 fF.
set strap 5.0
set finger_metal 0.3

# generator geometry
# The finger pitch is l plus the 0.29 um source and drain stripe. Ring and terminal offsets are
# those that the 5 V nfet and poly resistor generators draw.
set pitch [expr {$fet_l + 0.29}]
set ring_inset 0.185
set term_near 0.805
set term_far 2.91

set dnw_margin 2.2

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a contact region with its two metals grown round it, since Magic draws them only over the region
proc cut {type x1 y1 x2 y2} {
    set metals [dict get {viali {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type]
    foreach metal $metals {
        rect $metal [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    rect $type $x1 $y1 $x2 $y2
}

proc bounds {inst} {
    select cell $inst
    return [lmap value [box values] {magic::i2u $value}]
}

proc place {inst x y} {
    select cell $inst
    move to ${x}um ${y}um
    select clear
    return [bounds $inst]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

tech unlock *
cellname rename (UNNAMED) shunt_switch
load shunt_switch
snap internal

# switch device
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 xm w $fet_w l $fet_l nf $fet_nf \
    guard 1 viagl 100
lassign [bounds xm] x1 y1 x2 y2
set half_w [expr {($x2 - $x1) / 2.0}]
set half_h [expr {($y2 - $y1) / 2.0}]
place xm [expr {-$half_w}] [expr {-$half_h}]
set ring_x [expr {$half_w - $ring_inset}]
set ring_y [expr {$half_h - $ring_inset}]

# deep n-well and its ring
set dnw_x [expr {$ring_x + $dnw_margin}]
set dnw_y [expr {$ring_y + $dnw_margin}]
box values -${dnw_x}um -${dnw_y}um ${dnw_x}um ${dnw_y}um
sky130::mvdeep_nwell_draw
set nwell_x [expr {$dnw_x + 0.55}]
set nwell_y [expr {$dnw_y + 0.55}]

# finger straps
# even stripes are source and odd ones drain
set first [expr {-$fet_nf / 2.0 * $pitch}]
set half_fw [expr {$fet_w / 2.0}]
set d_low [expr {$nwell_y + 0.8}]
set d_high [expr {$d_low + $strap}]
set strap_x [expr {-$first + 0.4}]
for {set i 0} {$i <= $fet_nf} {incr i} {
    set x [expr {$first + $i * $pitch}]
    rect m1 [expr {$x - 0.13}] [expr {-$half_fw + 0.1}] [expr {$x + 0.13}] [expr {$half_fw - 0.1}]
    if {$i % 2} {
        rect via1 [expr {$x - 0.13}] 0.2 [expr {$x + 0.13}] [expr {$half_fw - 0.2}]
        rect m2 [expr {$x - $finger_metal / 2}] 0.1 [expr {$x + $finger_metal / 2}] $d_low
    } else {
        rect via1 [expr {$x - 0.13}] [expr {-$half_fw + 0.2}] [expr {$x + 0.13}] -0.2
        rect m2 [expr {$x - $finger_metal / 2}] [expr {-$d_low}] [expr {$x + $finger_metal / 2}] -0.1
    }
}
rect m2 -$strap_x $d_low $strap_x $d_high
cut via2 [expr {-$strap_x + 0.1}] [expr {$d_low + 0.1}] [expr {$strap_x - 0.1}] [expr {$d_high - 0.1}]
rect m2 -$strap_x -$d_high $strap_x -$d_low
cut via2 [expr {-$strap_x + 0.1}] [expr {-$d_high + 0.1}] [expr {$strap_x - 0.1}] [expr {-$d_low - 0.1}]

# gate bars over the poly contacts at both ends of the fingers
set pad_x [expr {-$first - $pitch / 2.0 + $fet_l / 2.0 + 0.02}]
set pad_low [expr {$half_fw + 0.16}]
set pad_high [expr {$half_fw + 0.39}]
rect m1 -$pad_x $pad_low $pad_x $pad_high
rect m1 -$pad_x -$pad_high $pad_x -$pad_low

# feed resistors
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 xrg w $feed_w l $feed_l
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 xrb w $feed_w l $feed_l viagb 100
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 xrw w $feed_w l $feed_l
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 xrd w $feed_w l $rd_l
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 xrs w $feed_w l $rs_l

# bootstrap capacitors
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcdg w $cdg_side l $cdg_side
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcdb w $cdb_side l $cdb_side

# gate side: R_G from the bottom gate bar, C_DG beside it
set g_y [expr {-($pad_low + $pad_high) / 2.0}]
lassign [bounds xrg] x1 y1 x2 y2
set rg_x [expr {$nwell_x + 1.5}]
set rg_bottom [expr {$g_y - $term_near - ($term_far - $term_near) / 2.0}]
lassign [place xrg $rg_x $rg_bottom] rg_x1 rg_y1 rg_x2 rg_y2
set rg_cx [expr {($rg_x1 + $rg_x2) / 2.0}]

# centred on the gate bar, but no nearer the source strap than capm.11's 2.68 um allows
lassign [bounds xcdg] x1 y1 x2 y2
set cdg_half [expr {($y2 - $y1) / 2.0}]
set cg_low [expr {max($g_y - $cdg_half, -$d_low + 2.9)}]
lassign [place xcdg [expr {$rg_x2 + 1.5}] $cg_low] cg_x1 cg_y1 cg_x2 cg_y2
set cg_via [expr {$cg_x2 - 1.11}]

rect m1 $pad_x -$pad_high [expr {$cg_via + 0.3}] -$pad_low
rect m1 [expr {$cg_via - 0.3}] [expr {$g_y - 0.3}] [expr {$cg_via + 0.3}] [expr {$g_y + 0.3}]
cut via1 [expr {$cg_via - 0.25}] [expr {$g_y - 0.25}] [expr {$cg_via + 0.25}] [expr {$g_y + 0.25}]
cut via2 [expr {$cg_via - 0.25}] [expr {$g_y - 0.25}] [expr {$cg_via + 0.25}] [expr {$g_y + 0.25}]

# D strap over to R_D, and down to C_DG's top plate on met4
set rd_x [expr {$cg_x2 + 2.0}]
set d_mid [expr {($d_low + $d_high) / 2.0}]
lassign [bounds xrd] x1 y1 x2 y2
set rd_top [expr {$d_mid + ($term_far + $term_near) / 2.0}]
lassign [place xrd $rd_x [expr {$rd_top - ($y2 - $y1)}]] rd_x1 rd_y1 rd_x2 rd_y2
set rd_cx [expr {($rd_x1 + $rd_x2) / 2.0}]
rect m3 $strap_x $d_low [expr {$rd_x2}] $d_high
cut via1 [expr {$rd_cx - 0.15}] [expr {$d_mid - 0.6}] [expr {$rd_cx + 0.15}] [expr {$d_mid + 0.6}]
cut via2 [expr {$rd_cx - 0.3}] [expr {$d_mid - 0.6}] [expr {$rd_cx + 0.3}] [expr {$d_mid + 0.6}]

set top_x [expr {($cg_x1 + $cg_x2) / 2.0 - 1.2}]
rect m4 [expr {$top_x - 0.7}] [expr {$cg_y2 - 1.5}] [expr {$top_x + 0.7}] [expr {$d_high - 0.4}]
cut via3 [expr {$top_x - 0.6}] [expr {$d_low + 0.5}] [expr {$top_x + 0.6}] [expr {$d_high - 0.5}]

# S strap over to R_S, with R_S and R_D meeting at BIAS on met2
set s_mid [expr {-$d_mid}]
set rd_bias [expr {$rd_y1 + ($term_far + $term_near) / 2.0}]
lassign [bounds xrs] x1 y1 x2 y2
set rs_x [expr {$rd_x2 + 1.6}]
set rs_bottom [expr {$rd_bias + 1.6 - $term_near}]
lassign [place xrs $rs_x $rs_bottom] rs_x1 rs_y1 rs_x2 rs_y2
set rs_cx [expr {($rs_x1 + $rs_x2) / 2.0}]
set rs_low [expr {$rs_y1 + ($term_far + $term_near) / 2.0}]
set rs_high [expr {$rs_y2 - ($term_far + $term_near) / 2.0}]
rect m3 $strap_x -$d_high [expr {$rs_x2}] -$d_low
rect m3 [expr {$rs_cx - 0.6}] -$d_low [expr {$rs_cx + 0.6}] [expr {$rs_low + 0.6}]
cut via1 [expr {$rs_cx - 0.15}] [expr {$rs_low - 0.6}] [expr {$rs_cx + 0.15}] [expr {$rs_low + 0.6}]
cut via2 [expr {$rs_cx - 0.3}] [expr {$rs_low - 0.6}] [expr {$rs_cx + 0.3}] [expr {$rs_low + 0.6}]

set bias_x [expr {($rd_x2 + $rs_x1) / 2.0}]
cut via1 [expr {$rd_cx - 0.15}] [expr {$rd_bias - 0.6}] [expr {$rd_cx + 0.15}] [expr {$rd_bias + 0.6}]
rect m2 [expr {$rd_cx - 0.3}] [expr {$rd_bias - 0.6}] [expr {$bias_x + 0.3}] [expr {$rd_bias + 0.6}]
rect m2 [expr {$bias_x - 0.3}] [expr {$rd_bias - 0.6}] [expr {$bias_x + 0.3}] [expr {$rs_high + 0.6}]
rect m2 [expr {$bias_x - 0.3}] [expr {$rs_high - 0.6}] [expr {$rs_cx + 0.3}] [expr {$rs_high + 0.6}]
cut via1 [expr {$rs_cx - 0.15}] [expr {$rs_high - 0.6}] [expr {$rs_cx + 0.15}] [expr {$rs_high + 0.6}]

# body side: guard ring met1 out to R_B and C_DB's bottom plate
set body_y 0
lassign [bounds xcdb] x1 y1 x2 y2
set cb_w [expr {$x2 - $x1}]
set cb_h [expr {$y2 - $y1}]
lassign [place xcdb [expr {-$nwell_x - 1.0 - $cb_w}] [expr {$d_low - 2.0 - $cb_h}]] cb_x1 cb_y1 cb_x2 cb_y2
set cb_via [expr {$cb_x2 - 1.11}]
set cb_y [expr {($cb_y1 + $cb_y2) / 2.0}]
rect m1 [expr {$cb_via - 0.3}] [expr {$body_y - 0.4}] [expr {-$ring_x + 0.15}] [expr {$body_y + 0.4}]
rect m1 [expr {$cb_via - 0.3}] [expr {$body_y - 0.4}] [expr {$cb_via + 0.3}] [expr {$cb_y + 0.3}]
cut via1 [expr {$cb_via - 0.25}] [expr {$cb_y - 0.25}] [expr {$cb_via + 0.25}] [expr {$cb_y + 0.25}]
cut via2 [expr {$cb_via - 0.25}] [expr {$cb_y - 0.25}] [expr {$cb_via + 0.25}] [expr {$cb_y + 0.25}]

set cb_top [expr {($cb_x1 + $cb_x2) / 2.0 - 1.2}]
rect m3 [expr {$cb_top - 1.0}] $d_low -$strap_x $d_high
rect m4 [expr {$cb_top - 0.7}] [expr {$cb_y2 - 1.5}] [expr {$cb_top + 0.7}] [expr {$d_high - 0.4}]
cut via3 [expr {$cb_top - 0.6}] [expr {$d_low + 0.5}] [expr {$cb_top + 0.6}] [expr {$d_high - 0.5}]

lassign [bounds xrb] x1 y1 x2 y2
set rb_h [expr {$y2 - $y1}]
set rb_top [expr {$body_y + ($term_far + $term_near) / 2.0}]
lassign [place xrb [expr {$cb_x1 - 1.0 - ($x2 - $x1)}] [expr {$rb_top - $rb_h}]] rb_x1 rb_y1 rb_x2 rb_y2
set rb_cx [expr {($rb_x1 + $rb_x2) / 2.0}]
rect m1 $rb_cx [expr {$body_y - 0.4}] [expr {$cb_via - 0.3}] [expr {$body_y + 0.4}]

# R_B's far end ties to its own guard ring, the substrate tap of VSS
rect m1 [expr {$rb_cx - 0.295}] [expr {$rb_y1 + 0.1}] [expr {$rb_cx + 0.295}] [expr {$rb_y1 + $term_far}]

# well side: a contact on the deep n-well ring out to R_W
set well_y [expr {-$ring_y + 0.5}]
set ring_edge [expr {-$dnw_x - 0.03}]
rect li [expr {$ring_edge - 0.3}] [expr {$well_y - 0.6}] [expr {$ring_edge + 0.3}] [expr {$well_y + 0.6}]
cut viali [expr {$ring_edge - 0.2}] [expr {$well_y - 0.5}] [expr {$ring_edge + 0.2}] [expr {$well_y + 0.5}]
lassign [bounds xrw] x1 y1 x2 y2
set rw_h [expr {$y2 - $y1}]
set rw_top [expr {$well_y + ($term_far + $term_near) / 2.0}]
lassign [place xrw [expr {$rb_x1 - 1.0 - ($x2 - $x1)}] [expr {$rw_top - $rw_h}]] rw_x1 rw_y1 rw_x2 rw_y2
set rw_cx [expr {($rw_x1 + $rw_x2) / 2.0}]
rect m1 $rw_cx [expr {$well_y - 0.4}] [expr {$ring_edge + 0.2}] [expr {$well_y + 0.4}]

# ports
set rw_low [expr {$rw_y1 + ($term_far + $term_near) / 2.0}]
set rb_low [expr {$rb_y1 + ($term_far + $term_near) / 2.0}]
set rg_high [expr {$rg_y2 - ($term_far + $term_near) / 2.0}]
pin D m3 -2 $d_low 2 $d_high
pin S m3 -2 -$d_high 2 -$d_low
pin GATE m1 [expr {$rg_cx - 0.2}] [expr {$rg_high - 0.5}] [expr {$rg_cx + 0.2}] [expr {$rg_high + 0.5}]
pin BIAS m2 [expr {$bias_x - 0.2}] [expr {$rd_bias}] [expr {$bias_x + 0.2}] [expr {$rd_bias + 1.0}]
pin BODY m1 [expr {$cb_via - 1.5}] [expr {$body_y - 0.3}] [expr {$cb_via - 0.5}] [expr {$body_y + 0.3}]
pin WELL m1 [expr {$ring_edge - 1.5}] [expr {$well_y - 0.3}] [expr {$ring_edge - 0.5}] [expr {$well_y + 0.3}]
pin VDD m1 [expr {$rw_cx - 0.2}] [expr {$rw_low - 0.5}] [expr {$rw_cx + 0.2}] [expr {$rw_low + 0.5}]
pin VSS m1 [expr {$rb_cx - 0.2}] [expr {$rb_low - 0.5}] [expr {$rb_cx + 0.2}] [expr {$rb_low + 0.5}]

select top cell
drc check
drc catchup
puts "Magic DRC: [drc list count total]"
gds write build/layout/shunt_switch.gds
quit -noprompt
