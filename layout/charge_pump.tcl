# charge_pump: cross-coupled doubler mirrored about x = 0, precharge on its right, reservoir around them

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# the same rectangle on both halves of the doubler
proc twin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# a contact region with its two metals grown round it
proc cut {type x1 y1 x2 y2} {
    set metals [dict get {viali {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type]
    foreach metal $metals {
        rect $metal [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    rect $type $x1 $y1 $x2 $y2
}

proc twincut {type x1 y1 x2 y2} {
    cut $type $x1 $y1 $x2 $y2
    cut $type [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# a contact on a source or drain stripe of a placed transistor
proc stripe {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.07}] [expr {$x + 0.13}] [expr {$y2 + 0.07}]
    rect m2 [expr {$x - 0.13}] [expr {$y1 - 0.07}] [expr {$x + 0.13}] [expr {$y2 + 0.07}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc twinstripe {x y1 y2} {
    stripe $x $y1 $y2
    stripe [expr {-$x}] $y1 $y2
}

proc centre {inst cx cy} {
    select cell $inst
    lassign [lmap value [box values] {magic::i2u $value}] x1 y1 x2 y2
    move to [um [expr {$cx - ($x2 - $x1) / 2.0}]] [um [expr {$cy - ($y2 - $y1) / 2.0}]]
    select clear
}

proc device {inst device cx cy args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $inst {*}$args
    centre $inst $cx $cy
}

# side 2 at (cx, cy) from the generator, side 1 a flipped copy of the very same cell at (-cx, cy)
proc pair {inst1 inst2 device cx cy args} {
    device $inst2 $device $cx $cy {*}$args
    select cell $inst2
    set cell [instance list celldef]
    select clear
    box values 0 0 0 0
    getcell $cell
    identify $inst1
    sideways
    centre $inst1 [expr {-$cx}] $cy
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

tech unlock *
cellname rename (UNNAMED) charge_pump
load charge_pump
snap internal

set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5
set mim sky130_fd_pr__cap_mim_m3_1

# transfer metal
# The transfer bench peaks at 1.4 mA into VPUMP and 1.3 mA from a plate, for a few ns each
# transfer. The fly, VPUMP and VDD runs are at least 0.7 um of met1 or 1 um of met2 to met4, and
# the plates 2 um of met3, so even the peak stays under the kit's 6.1 mA/um rms for met1 and met2.

# ---------------------------------------------------------------- doubler, side 2 drawn
# fly capacitors, top plate FLY, bottom plate PH
pair xcf1 xcf2 $mim 9.83 8.1 w 15.8 l 15.8

# cross-coupled NMOS, middle stripe FLY, outer stripes VDD
# They sit on the substrate inside p-tap rings on the VSS rail, with no deep n-well, so a fly
# node that dips below VSS finds no n-type collector under it.
pair xmn1 xmn2 $nfet 5.515 24.0 w 5 l 0.5 nf 2 guard 1 viagb 100

# output PMOS, middle stripe FLY, outer stripes VPUMP
pair xmp1 xmp2 $pfet 5.515 36.025 w 8 l 0.5 nf 2 guard 1 viagb 100

# keepers and fly holders abut the output PMOS, so one n-well at VPUMP holds all six
pair xmk1 xmk2 $pfet 1.79 38.5 w 1 l 0.5 nf 1 guard 1
pair xmf1 xmf2 $pfet 9.24 38.5 w 1 l 0.5 nf 1 guard 1
rect nwell -11.03 36.515 11.03 40.485
rect nwell -7.45 30.54 7.45 41.51

# gate boost: capacitor, and the lift inverter from PASS
pair xcg1 xcg2 $mim 5.805 50.575 w 7.75 l 7.75
pair xmpl1 xmpl2 $pfet 14.5 50.0 w 2 l 0.5 nf 1 guard 1 viagb 100
pair xmnl1 xmnl2 $nfet 19.0 50.0 w 1 l 0.5 nf 1 guard 1 viagb 100

# fly node: top plate up to the spine on met3, and the spine down onto both middle stripes
twin m4 5.0 15.0 6.03 19.8
twincut via3 5.115 18.9 5.915 19.7
twin m3 5.015 18.8 6.015 40.0
twinstripe 5.515 23.6 26.3
twincut via2 5.265 23.8 5.765 26.1
twinstripe 5.515 36.2 39.8
twincut via2 5.265 36.4 5.765 39.6

# fly holder drain onto the spine
twinstripe 8.845 38.05 38.95
twin m2 5.215 38.2 8.975 38.8

# VDD rail under the NMOS, and the outer stripes down to it
twin m2 0.0 18.4 12.8 19.4
twinstripe 4.725 21.7 23.0
twinstripe 6.305 21.7 23.0
twin m2 4.5 18.4 6.53 23.1

# cross coupling
# Each NMOS gate runs on its own met2 track to the other side's spine, so the tracks are at two
# heights and the two wires are mirror images apart from that.
twin m1 4.89 26.66 6.14 26.89
twin m1 1.0 26.66 4.89 26.89
rect m1 1.0 26.66 1.4 28.85
cut via1 1.07 28.35 1.33 28.75
rect m2 -6.015 28.25 1.43 28.85
cut via2 -5.765 28.3 -5.265 28.8
rect m1 -1.4 26.66 -1.0 30.05
cut via1 -1.33 29.55 -1.07 29.95
rect m2 -1.43 29.45 6.015 30.05
cut via2 5.265 29.5 5.765 30.0

# VPUMP rail over the PMOS rings, outer stripes and keeper sources down to it
rect m1 -7.0 30.4 7.0 31.13
twinstripe 4.725 32.3 35.0
twinstripe 6.305 32.3 35.0
twin m2 4.5 30.45 6.53 35.1
twincut via1 5.0 30.5 6.0 31.0
twinstripe 1.395 38.05 38.95
twin m2 1.245 30.45 1.545 39.0
twincut via1 1.265 30.5 1.525 31.0

# boosted gate: output PMOS gate, keeper drain and the boost capacitor's top plate
twin m1 4.89 40.23 6.14 40.46
twin m1 5.3 40.23 5.73 42.6
twincut via1 5.385 42.0 5.645 42.5
twin m2 2.035 41.95 5.8 42.55
twinstripe 2.185 38.05 38.95
twin m2 2.035 38.0 2.335 44.8
twincut via2 1.935 43.2 2.435 43.7
twincut via3 1.85 43.1 2.65 43.8
twin m4 1.75 43.0 2.75 47.5

# keeper gates, crossed at two heights like the NMOS gates
rect m1 1.56 39.2 1.9 43.6
rect m1 0.6 43.1 1.9 43.6
cut via1 0.7 43.15 0.96 43.55
rect m2 -2.335 43.1 1.06 43.6
rect m1 -1.9 39.2 -1.56 44.8
rect m1 -1.9 44.3 -0.6 44.8
cut via1 -0.96 44.35 -0.7 44.75
rect m2 -1.06 44.3 2.335 44.8

# VPUMP up the axis on met4 to the reservoir
cut via1 -0.25 30.55 0.25 31.0
cut via2 -0.25 30.55 0.25 31.0
cut via3 -0.3 30.5 0.3 31.05
rect m4 -0.45 30.4 0.45 55.5

# VDD trunks on met3 from the rail up into the reservoir's bottom plate, with the fly holder
# sources on the way
# Met3 of another net must keep 2.68 um from every MIM (capm.11), which is what sets the places
# of these trunks and of the fly spine's lower end.
twincut via2 11.95 18.85 12.45 19.25
twin m3 11.7 18.7 12.7 58.8
twinstripe 9.635 38.05 38.95
twin m2 9.505 38.2 12.7 38.8
twincut via2 11.95 38.25 12.45 38.75

# HOLD from both holder gates, across on met3 and out to the precharge on met4
twin m1 9.01 39.2 9.47 41.6
twincut via1 9.11 41.05 9.37 41.45
twincut via2 8.99 41.0 9.49 41.5
rect m3 -9.59 40.9 9.59 41.6
cut via3 8.94 40.95 9.54 41.55
rect m4 8.84 40.9 33.8 41.6

# lift inverters: LIFT to the boost capacitor's bottom plate, VDD and VSS to their trunks
twincut via2 9.35 49.9 9.75 50.4
twin m2 9.25 49.85 18.8 50.45
twinstripe 14.895 49.95 50.4
twinstripe 18.605 49.95 50.4
twinstripe 14.105 49.05 49.45
twin m2 12.0 48.95 14.235 49.5
twincut via2 11.95 48.95 12.45 49.45
twincut via1 11.95 47.8 12.45 48.2
twincut via2 11.95 47.8 12.45 48.2
twin m1 12.4 47.875 13.5 48.105
twinstripe 19.395 49.95 50.4
twin m2 19.265 49.88 22.3 50.47
twincut via2 21.75 49.95 22.25 50.4
twin m1 19.8 48.42 22.3 48.65
twincut via1 21.75 48.3 22.25 48.75
twincut via2 21.75 48.3 22.25 48.75

# PASS to both lift gates and down to its port
twin m1 14.27 51.2 14.73 52.25
twin m1 18.77 50.66 19.23 52.25
twin m1 14.27 51.85 24.1 52.25
twincut via1 23.65 51.9 23.95 52.2
twincut via2 23.6 51.85 24.0 52.25
twin m3 23.5 -3.0 24.1 52.35

# VSS trunks, and the rail under every NMOS ring
twin m3 21.5 -3.0 22.5 50.5
rect m1 -22.5 20.1 38.5 20.65
twincut via1 21.75 20.15 22.25 20.55
twincut via2 21.75 20.15 22.25 20.55

# plates down to their ports
twin m3 8.83 -3.0 10.83 0.5

# ---------------------------------------------------------------- precharge
device xmnr $nfet 29.0 22.0 w 1 l 0.5 nf 1 guard 1 viagb 100
device xmnh1 $nfet 33.0 22.5 w 2 l 0.5 nf 1 guard 1 viagb 100
device xmnh2 $nfet 37.0 22.5 w 2 l 0.5 nf 1 guard 1 viagb 100
device xmpr $pfet 28.5 30.0 w 2 l 0.5 nf 1 guard 1 viagt 100

# the shifter PMOS abut the precharge PMOS in one n-well at VPUMP
device xmph1 $pfet 34.695 36.0 w 0.5 l 1 nf 1 guard 1
device xmph2 $pfet 38.275 36.0 w 0.5 l 1 nf 1 guard 1
device xmpre $pfet 42.0 33.0 w 10 l 0.5 nf 2 guard 1 viagb 100
rect nwell 32.905 34.265 43.935 37.735

# NMOS sources down to the VSS rail
foreach x {28.605 32.605 36.605} {
    rect m2 [expr {$x - 0.13}] 20.15 [expr {$x + 0.13}] 21.9
    cut via1 [expr {$x - 0.13}] 20.2 [expr {$x + 0.13}] 20.5
}
stripe 28.605 21.6 21.9
stripe 32.605 21.7 22.3
stripe 36.605 21.7 22.3

# RUN to the inverter and to the HOLDB pull-down
rect m1 28.77 22.66 29.23 25.4
rect m1 36.77 23.66 37.23 25.4
rect m1 25.5 25.0 37.23 25.4
rect m1 28.27 25.0 28.73 28.795
cut via1 25.75 25.05 26.05 25.35
cut via2 25.65 25.0 26.15 25.45
rect m3 25.6 -3.0 26.2 25.5

# RUNB
stripe 29.395 22.1 22.4
rect m2 29.265 22.03 30.4 22.47
stripe 28.895 30.2 30.6
rect m2 28.765 30.13 30.4 30.67
rect m2 30.0 22.03 30.4 30.67
rect m1 30.0 23.66 33.23 23.89
cut via1 30.07 23.6 30.33 23.95

# VDD of the RUN inverter
stripe 28.105 29.2 30.8
rect m2 27.2 29.2 28.235 29.6
cut via1 27.3 31.85 27.6 32.15
rect m2 26.9 18.4 27.6 32.25

# HOLD
stripe 33.395 22.7 23.3
rect m2 33.265 22.63 33.525 41.6
stripe 34.05 35.8 36.2
rect m2 33.265 35.8 34.18 36.27
rect m1 38.0 36.455 38.4 39.0
rect m1 33.2 38.6 42.625 39.0
rect m1 41.375 38.205 42.625 39.0
cut via1 33.265 38.65 33.525 38.95
cut via3 33.1 40.95 33.7 41.55
cut via2 33.15 41.0 33.65 41.5

# HOLDB
stripe 37.395 22.7 23.3
rect m2 37.265 22.63 37.525 35.0
rect m2 34.47 34.6 39.05 35.0
rect m1 34.5 34.55 34.9 35.545
cut via1 34.57 34.65 34.83 34.95
stripe 38.92 35.8 36.2
rect m2 38.79 34.6 39.05 36.27

# VPUMP: shifter sources, precharge drain and ring, trunk to the port and the reservoir
rect m1 35.225 35.85 37.745 36.15
cut via1 36.35 35.85 36.65 36.15
cut via2 36.3 35.8 36.7 36.2
stripe 42.0 35.8 36.2
cut via2 41.75 35.75 42.25 36.25
rect m3 36.2 35.7 46.5 36.3
rect m1 43.3 26.8 46.4 27.105
cut via1 45.75 26.8 46.25 27.2
cut via2 45.75 26.8 46.25 27.2
rect m3 45.5 -3.0 46.5 56.1
cut via3 45.6 55.1 46.4 55.9

# VDD: precharge sources, rail and trunk to the port and the reservoir
foreach x {41.21 42.79} {
    stripe $x 28.3 33.5
}
rect m2 41.0 28.2 43.0 33.6
rect m2 43.0 28.2 49.0 29.0
cut via2 48.25 28.35 48.75 28.85
rect m2 12.8 18.4 49.0 19.4
cut via2 48.25 18.65 48.75 19.15
rect m3 48.0 -3.0 49.0 58.8

# ---------------------------------------------------------------- reservoir
# 14 units of 25 um, ten over the whole block and four beside the precharge, with the bottom
# plates joined on met3 (VDD) and the top plates on one met4 bar (VPUMP). The bar stays 0.8 um
# clear of the bottom-plate contact strips, as wide met4 must, and a tab under each column of
# top plates covers the generator's narrow connector to it.
proc reservoir {inst columns x1 y1 tab_y1 tab_y2} {
    set width [expr {$columns * 28.06 - 1.2}]
    device $inst sky130_fd_pr__cap_mim_m3_1 [expr {$x1 + $width / 2.0}] [expr {$y1 + 26.6}] \
        w 25 l 25 nx $columns ny 2 bconnect 0
    rect m3 $x1 [expr {$y1 + 0.6}] [expr {$x1 + $width}] [expr {$y1 + 52.6}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$x1 + 0.395 + $column * 28.06}]
        rect m4 $x $tab_y1 [expr {$x + 24.61}] $tab_y2
    }
    return [expr {$x1 + $width}]
}
set res_x2 [reservoir xcres1 5 -24.0 58.0 57.2 59.1]
rect m4 -24.0 55.0 $res_x2 57.2
reservoir xcres2 2 49.0 1.6 53.7 55.0

# ---------------------------------------------------------------- ports
pin PH1 m3 -10.83 -3.0 -8.83 -2.4
pin PH2 m3 8.83 -3.0 10.83 -2.4
pin PASS1 m3 -24.1 -3.0 -23.5 -2.4
pin PASS2 m3 23.5 -3.0 24.1 -2.4
pin RUN m3 25.6 -3.0 26.2 -2.4
pin VPUMP m3 45.5 -3.0 46.5 -2.4
pin VDD m3 48.0 -3.0 49.0 -2.4
pin VSS m3 21.5 -3.0 22.5 -2.4

select top cell
drc check
drc catchup
puts "Magic DRC: [drc list count total]"
gds write build/layout/charge_pump.gds
quit -noprompt
