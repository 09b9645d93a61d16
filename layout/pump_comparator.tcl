# pump_comparator: VPUMP divider, matched capacitors and StrongARM of the pump regulator

# sizes (um)
set pair_w 4
set pair_l 1
set latch_w 4
set latch_l 1
set res_l 63.4
set mim_side 5.6

# pitches (um)
set track_pitch 0.8
set trunk_pitch 1.0
set lane_pitch 0.9
set res_pitch 1.17
set mim_pitch_x 8.7
set mim_gap 6.3
set ring_gap 0.6

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a square contact centred on (x, y), with its two metals grown round it
proc cut {type x y} {
    lassign [dict get {via1 {0.26 0.1 m1 m2} via2 {0.32 0.05 m2 m3} via3 {0.4 0.05 m3 m4}} \
        $type] size margin lower upper
    set half [expr {$size / 2.0}]
    set outer [expr {$half + $margin}]
    foreach metal [list $lower $upper] {
        rect $metal [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Every terminal is a via1 with a met2 stub to its net's met3 track in a channel beside the
# row. A met4 riser joins a net's tracks in the different channels.
proc terminal {channel net x y} {
    global terms
    cut via1 $x $y
    lappend terms($channel) [list $net $x $y]
}

# One thick-oxide device in its tap ring, the ring's lower left corner at (x, y). Gates and
# strips are listed left to right, "-" for an inner strip that no wire reaches. Gate contacts
# are at the bottom only, so gates go down and strips go up. Returns where the next ring starts.
proc fet {name type w l gates strips x y gate_channel strip_channel ring_net} {
    global ring_gap
    set nf [llength $gates]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w $w l $l nf $nf \
        guard 1 topc 0 viagb 100
    set pitch [expr {$l + 0.29}]
    set diff_top [expr {$y + ($type eq "nfet" ? 0.965 : 1.015) + $w}]
    set index 0
    foreach net $strips {
        if {$net ne "-"} {
            set sx [expr {$x + 0.67 + $index * $pitch}]
            rect m1 [expr {$sx - 0.13}] [expr {$diff_top - 0.3}] [expr {$sx + 0.13}] $diff_top
            terminal $strip_channel $net $sx [expr {$diff_top - 0.13}]
        }
        incr index
    }
    set index 0
    foreach net $gates {
        set gx [expr {$x + 0.815 + $l / 2.0 + $index * $pitch}]
        terminal $gate_channel $net $gx [expr {$y + 0.58}]
        incr index
    }
    terminal $gate_channel $ring_net [expr {$x + 0.3}] $y
    return [expr {$x + [ring_width $nf $l] + $ring_gap}]
}

proc ring_width {nf l} {
    return [expr {1.34 + $nf * ($l + 0.29)}]
}

# A track spans only its own terminals and its net's riser, to keep the switching nodes light.
# Tracks share a row where their spans clear by 0.4 um, each taking the first row that fits in
# list order, and the outer nets get a row each beyond them. A met2 stub can pass through any
# row because the tracks are met3.
# A track is widened to its riser's via3 pad up to any terminal close by, because the pad
# standing out of the track would leave a notch beside the terminal's via2.
proc channel {name size packed outer base step} {
    global terms riser_x riser_y track_y
    foreach net [concat $packed $outer] {
        set reach($net) [list $riser_x($net)]
    }
    foreach term $terms($name) {
        lassign $term net x
        lappend reach($net) $x
    }
    foreach net $packed {
        set low [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.26}]
        set high [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.26}]
        for {set index 0} {[info exists used($index)]} {incr index} {
            set clear 1
            foreach span $used($index) {
                lassign $span left right
                if {$low < $right + 0.4 && $high > $left - 0.4} {
                    set clear 0
                }
            }
            if {$clear} break
        }
        lappend used($index) [list $low $high]
        set row($net) $index
    }
    set index [array size used]
    foreach net $outer {
        set row($net) $index
        incr index
    }
    if {$index > $size} {
        error "channel $name needs $index rows"
    }
    foreach net [array names row] {
        set row($net) [expr {$base + $row($net) * $step}]
    }

    foreach term $terms($name) {
        lassign $term net x from
        set to $row($net)
        rect m2 [expr {$x - 0.13}] [expr {min($from, $to)}] [expr {$x + 0.13}] [expr {max($from, $to)}]
        cut via2 $x $to
    }
    foreach net [concat $packed $outer] {
        set y $row($net)
        rect m3 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.26}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.26}] [expr {$y + 0.2}]
        foreach x $reach($net) {
            if {abs($x - $riser_x($net)) < 0.8} {
                rect m3 [expr {min($x, $riser_x($net))}] [expr {$y - 0.25}] \
                    [expr {max($x, $riser_x($net))}] [expr {$y + 0.25}]
            }
        }
        cut via3 $riser_x($net) $y
        lappend riser_y($net) $y
        lappend track_y $y
    }
}

tech unlock *

# ---------------------------------------------------------------- MIM unit
load pump_comparator_mim
snap internal
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc w $mim_side l $mim_side

load pump_comparator
snap internal

# ---------------------------------------------------------------- transistors
# NMOS row over its gate channel, then its strip channel, the PMOS gate channel, the PMOS row
# and its strip channel. Rings that abut break Magic's subcell overlap rule, so they stand
# 0.6 um apart, close enough for their thick-oxide and n-well layers to merge.
# Tracks are listed from the row outwards, the outer ones after the bar. DIV and VREF take the
# outermost gate rows, behind the VSS track, because SAMPLE beside VREF kicked it by about
# 15 mV at every evaluation. OUTA and OUTB lie either side of TAIL to see the same coupling
# from it. The rows of each channel are set here because the rows are placed before the
# tracks are packed.
set ngate {OUTA TAIL OUTB SAMPLE DONEA DONEB HIGHB PUMPB HIGH OKB | VSS VREF DIV}
set nstrip {X Y OUTA OUTB TAIL DONEA DONEB HIGHB PUMPB PUMP OKB HIGH REG_OK | VSS}
set pgate {SAMPLE VDD OUTA OUTB DONEA DONEB HIGHB PUMPB HIGH OKB | VCCD}
set pstrip {X Y OUTA OUTB DONEA DONEB HIGHB PUMPB PUMP OKB HIGH REG_OK | VDD VCCD}
array set rows {ngate 7 nstrip 6 pgate 5 pstrip 5}
set n_y [expr {1.6 + ($rows(ngate) - 1) * $track_pitch}]
set nstrip_base [expr {$n_y + $pair_w + 1.62 + 1.0}]
set nstrip_top [expr {$nstrip_base + ($rows(nstrip) - 1) * $track_pitch}]
set p_y [expr {$nstrip_top + 2.0 + ($rows(pgate) - 1) * $track_pitch}]
set pstrip_base [expr {$p_y + $latch_w + 1.67 + 1.0}]

# The input pair is one row of fingers: dummy, DIV DIV VREF VREF VREF VREF DIV DIV, dummy, so
# both devices have their centroid at the middle finger and X and Y two drain strips each.
# The dummies are tied to TAIL at gate, source and drain.
set x 0
set x [fet xm0 nfet 3 0.5 {SAMPLE SAMPLE} {VSS TAIL VSS} $x $n_y ngate nstrip VSS]
set x [fet xba_n nfet 2 0.5 {OUTA} {DONEA VSS} $x $n_y ngate nstrip VSS]
set x [fet xm3 nfet $latch_w $latch_l {OUTB} {OUTA X} $x $n_y ngate nstrip VSS]
set pair_x $x
set x [fet xpair nfet $pair_w $pair_l {TAIL DIV DIV VREF VREF VREF VREF DIV DIV TAIL} \
    {TAIL TAIL X TAIL Y TAIL Y TAIL X TAIL TAIL} $x $n_y ngate nstrip VSS]
set centre [expr {($pair_x + $x - $ring_gap) / 2.0}]
set x [fet xm4 nfet $latch_w $latch_l {OUTA} {Y OUTB} $x $n_y ngate nstrip VSS]
set x [fet xbb_n nfet 2 0.5 {OUTB} {VSS DONEB} $x $n_y ngate nstrip VSS]
set x [fet xna_n nfet 1 0.5 {DONEA} {HIGHB VSS} $x $n_y ngate nstrip VSS]
set x [fet xreq_n nfet 2 0.5 {DONEB HIGHB} {PUMPB - VSS} $x $n_y ngate nstrip VSS]
set x [fet xpump_n nfet 1 0.5 {PUMPB} {PUMP VSS} $x $n_y ngate nstrip VSS]
set x [fet xla_n nfet 1 0.5 {DONEA HIGH} {VSS OKB VSS} $x $n_y ngate nstrip VSS]
set x [fet xlb_n nfet 1 0.5 {DONEB OKB} {VSS HIGH VSS} $x $n_y ngate nstrip VSS]
set x [fet xmno nfet 1 0.5 {OKB} {REG_OK VSS} $x $n_y ngate nstrip VSS]
set n_right $x

# PMOS row, mirrored about the input pair's middle like the NMOS latch
set x [expr {$centre - $ring_gap / 2.0 - [ring_width 1 $latch_l] - [ring_width 2 0.5] \
    - [ring_width 1 0.5] - 2 * $ring_gap}]
set p_left [expr {$x - 0.475}]
set x [fet xba_p pfet 0.5 0.5 {OUTA} {DONEA VDD} $x $p_y pgate pstrip VDD]
set x [fet xm97 pfet 1 0.5 {SAMPLE SAMPLE} {X VDD OUTA} $x $p_y pgate pstrip VDD]
set x [fet xm5 pfet $latch_w $latch_l {OUTB} {VDD OUTA} $x $p_y pgate pstrip VDD]
set x [fet xm6 pfet $latch_w $latch_l {OUTA} {OUTB VDD} $x $p_y pgate pstrip VDD]
set x [fet xm810 pfet 1 0.5 {SAMPLE SAMPLE} {OUTB VDD Y} $x $p_y pgate pstrip VDD]
set x [fet xbb_p pfet 0.5 0.5 {OUTB} {VDD DONEB} $x $p_y pgate pstrip VDD]
set x [fet xna_p pfet 2 0.5 {DONEA} {HIGHB VDD} $x $p_y pgate pstrip VDD]
set x [fet xreq_p pfet 2 0.5 {DONEB HIGHB} {VDD PUMPB VDD} $x $p_y pgate pstrip VDD]
set x [fet xpump_p pfet 2 0.5 {PUMPB} {PUMP VDD} $x $p_y pgate pstrip VDD]
set x [fet xla_p pfet 4 0.5 {DONEA HIGH} {OKB - VDD} $x $p_y pgate pstrip VDD]
set x [fet xlb_p pfet 4 0.5 {DONEB OKB} {HIGH - VDD} $x $p_y pgate pstrip VDD]
rect nwell $p_left [expr {$p_y - 0.475}] [expr {$x - $ring_gap + 0.475}] [expr {$p_y + $latch_w + 2.145}]

# REG_OK's PMOS sits in its own n-well on VCCD
set x [fet xmpo pfet 2 0.5 {OKB} {REG_OK VCCD} [expr {$x + 4.0}] $p_y pgate pstrip VCCD]
set p_right $x

# ---------------------------------------------------------------- risers
# DIV, VREF and VSS rise on met4 trunks right of the rows to reach the capacitor array. Every
# other net rises at the free met4 slot nearest the mean of its terminals, on a grid centred
# on the input pair, so X and Y, and OUTA and OUTB, get mirrored slots.
set trunk_left [expr {max($n_right, $p_right) + 2.0}]
set index 0
foreach net {VREF VSS DIV} {
    set riser_x($net) [expr {$trunk_left + $index * $trunk_pitch}]
    incr index
}
set trunk_right $riser_x(DIV)

# SAMPLE rises left of both rows and has VDD for its only neighbour in the PMOS gate channel.
# Over the latch its riser and tracks coupled it into OUTA and X several times as much as into
# OUTB and Y.
set riser_x(SAMPLE) -1.0

foreach channel {ngate nstrip pgate pstrip} {
    foreach term $terms($channel) {
        lassign $term net x
        lappend term_x($net) $x
    }
}
set taken {}
proc claim {net} {
    global term_x centre trunk_pitch taken riser_x
    set total 0.0
    foreach x $term_x($net) {
        set total [expr {$total + $x}]
    }
    set slot [expr {round(($total / [llength $term_x($net)] - $centre) / $trunk_pitch - 0.5)}]
    for {set step 0} {1} {incr step} {
        set candidate [expr {$slot + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
        if {[lsearch $taken $candidate] < 0} break
    }
    lappend taken $candidate
    set riser_x($net) [expr {$centre + ($candidate + 0.5) * $trunk_pitch}]
    return $candidate
}
foreach {net mirror} {X Y OUTA OUTB} {
    set slot [claim $net]
    lappend taken [expr {-$slot - 1}]
    set riser_x($mirror) [expr {$centre - ($slot + 0.5) * $trunk_pitch}]
}
foreach net [lsort [array names term_x]] {
    if {![info exists riser_x($net)]} {
        claim $net
    }
}

proc route {name base step} {
    global rows $name
    set bar [lsearch [set $name] |]
    channel $name $rows($name) [lrange [set $name] 0 [expr {$bar - 1}]] \
        [lrange [set $name] [expr {$bar + 1}] end] $base $step
}
route ngate [expr {$n_y - 1.2}] -$track_pitch
route nstrip $nstrip_base $track_pitch
route pgate [expr {$p_y - 1.2}] -$track_pitch
route pstrip $pstrip_base $track_pitch
set track_high [expr {[tcl::mathfunc::max {*}$track_y] + 0.25}]
set transistor_top [expr {$track_high + 0.5}]

# ---------------------------------------------------------------- capacitor array
# One 5.6 um unit in a 7 x 7 array: xct (t, 6), xcb (b, 19), xcr (r, 19) and shorted dummies
# (d) at the corners and the centre. Pairs about the centre share a kind, and b and r each hold
# one triangle about it, so all three have their centroid in the middle. Rows are listed top
# first.
set pattern {
    "d r b t b r d"
    "b b t b r b r"
    "b r r r r r b"
    "t b r d r b t"
    "b r b r b r b"
    "r b r r t b b"
    "d r b t b r d"
}
set top_net {t VPUMP b DIV r VREF d VSS}
set bottom_net {t DIV b VSS r VSS d VSS}

# Each unit's top plate leaves on met4 to a via3 under the unit, and its bottom plate on met3
# above it; both reach met2 lanes in the gaps between rows. Metal3 that is not a plate must
# keep 1.34 um from every MIM (capm.11), which sets the gaps.
set collector_x0 [expr {$trunk_right + 2.0}]
set lanes {VSS DIV VPUMP VREF}
set index 0
foreach net $lanes {
    set collector_x($net) [expr {$collector_x0 + (3 - $index) * $trunk_pitch}]
    incr index
}
set mim_x0 [expr {$collector_x0 + 4.7}]
set row_pitch [expr {6.0 + $mim_gap}]
proc lane_y {gap net} {
    global lanes lane_pitch row_pitch
    return [expr {$gap * $row_pitch + 1.35 + [lsearch $lanes $net] * $lane_pitch}]
}

set row 6
foreach line $pattern {
    set column 0
    foreach kind $line {
        set ux [expr {$mim_x0 + $column * $mim_pitch_x}]
        set uy [expr {$mim_gap + $row * $row_pitch}]
        box [um $ux] [um $uy] [um $ux] [um $uy]
        getcell pump_comparator_mim
        identify xc${kind}_${row}_${column}

        set net [dict get $top_net $kind]
        set lane [lane_y $row $net]
        rect m4 [expr {$ux + 1.3}] [expr {$uy - 1.7}] [expr {$ux + 2.1}] [expr {$uy + 0.8}]
        cut via3 [expr {$ux + 1.7}] [expr {$uy - 1.45}]
        rect m3 [expr {$ux + 1.5}] $lane [expr {$ux + 1.9}] [expr {$uy - 1.45}]
        cut via2 [expr {$ux + 1.7}] $lane
        lappend lane_reach($row,$net) [expr {$ux + 1.7}]

        set net [dict get $bottom_net $kind]
        set lane [lane_y [expr {$row + 1}] $net]
        rect m3 [expr {$ux + 4.4}] [expr {$uy + 5.9}] [expr {$ux + 4.8}] $lane
        cut via2 [expr {$ux + 4.6}] $lane
        lappend lane_reach([expr {$row + 1}],$net) [expr {$ux + 4.6}]
        incr column
    }
    incr row -1
}
set mim_right [expr {$mim_x0 + 6 * $mim_pitch_x + 7.46}]

# ---------------------------------------------------------------- resistor array
# 25 segments between two shorted dummies: b (xrb) at every fourth place from the third, t (xrt)
# elsewhere, so both have their centroid at the middle segment. Each chain runs left to right
# and alternates its links between the two ends, t on the inner met2 track and b on the outer.
set res_x [expr {$mim_right + 2.3}]
set res_y [expr {[lane_y 0 DIV] + 2.5}]
box [um $res_x] [um $res_y] [um $res_x] [um $res_y]
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 xr w 0.69 l $res_l nx 27 guard 1 viagl 100
set res_top [expr {$res_y + $res_l + 5.29}]
set bottom_pad [expr {$res_y + 1.0}]
set top_pad [expr {$res_top - 1.0}]

proc segment_x {place} {
    global res_x res_pitch
    return [expr {$res_x + 0.91 + $place * $res_pitch}]
}

# an end of a segment down or up on met1 to a met2 track
proc res_end {place end y} {
    global bottom_pad top_pad
    set x [segment_x $place]
    set pad [expr {$end eq "bottom" ? $bottom_pad : $top_pad}]
    rect m1 [expr {$x - 0.13}] [expr {min($pad, $y)}] [expr {$x + 0.13}] [expr {max($pad, $y)}]
    cut via1 $x $y
    return $x
}

set t_places {}
set b_places {}
for {set place 1} {$place <= 25} {incr place} {
    if {($place - 3) % 4 == 0 && $place <= 23} {
        lappend b_places $place
    } else {
        lappend t_places $place
    }
}
foreach {chain first offset} [list $t_places bottom 0.7 $b_places top 1.6] {
    set end $first
    for {set link 0} {$link < [llength $chain] - 1} {incr link} {
        set y [expr {$end eq "bottom" ? $res_y - $offset : $res_top + $offset}]
        set x1 [res_end [lindex $chain $link] $end $y]
        set x2 [res_end [lindex $chain [expr {$link + 1}]] $end $y]
        rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        set end [expr {$end eq "bottom" ? "top" : "bottom"}]
    }
}

# DIV and VSS ends on the bottom lanes, VPUMP from the top end down a met3 riser
set div_y [lane_y 0 DIV]
set vss_y [lane_y 0 VSS]
lappend lane_reach(0,DIV) [res_end [lindex $t_places end] bottom $div_y]
lappend lane_reach(0,DIV) [res_end [lindex $b_places 0] bottom $div_y]
lappend lane_reach(0,VSS) [res_end [lindex $b_places end] bottom $vss_y]
rect m1 [expr {$res_x - 0.13}] $vss_y [expr {$res_x + 0.13}] [expr {$res_y + 1.0}]
cut via1 $res_x $vss_y
lappend lane_reach(0,VSS) $res_x

set vpump_x [expr {$mim_right + 0.8}]
set vpump_y [expr {$res_top + 2.5}]
set x [res_end [lindex $t_places 0] top $vpump_y]
rect m2 $vpump_x [expr {$vpump_y - 0.2}] $x [expr {$vpump_y + 0.2}]
cut via2 $vpump_x $vpump_y
set vpump_lane [lane_y 0 VPUMP]
rect m3 [expr {$vpump_x - 0.2}] $vpump_lane [expr {$vpump_x + 0.2}] $vpump_y
cut via2 $vpump_x $vpump_lane
lappend lane_reach(0,VPUMP) $vpump_x

# dummies: both ends onto the tap ring
foreach place {0 26} {
    set x [segment_x $place]
    set ring [expr {$place == 0 ? $res_x : $res_x + 2 * 0.565 + 27 * 0.69 + 26 * 0.48}]
    foreach y [list [expr {$res_y + 0.665}] [expr {$res_top - 2.625}]] {
        rect li [expr {min($x, $ring)}] $y [expr {max($x, $ring)}] [expr {$y + 1.9}]
    }
}

# ---------------------------------------------------------------- lanes and collectors
for {set gap 0} {$gap <= 7} {incr gap} {
    foreach net $lanes {
        if {![info exists lane_reach($gap,$net)]} continue
        set y [lane_y $gap $net]
        set right [tcl::mathfunc::max {*}$lane_reach($gap,$net)]
        rect m2 [expr {$collector_x($net) - 0.26}] [expr {$y - 0.2}] [expr {$right + 0.26}] [expr {$y + 0.2}]
        cut via2 $collector_x($net) $y
        cut via3 $collector_x($net) $y
        lappend collector_y($net) $y
    }
}

# DIV, VREF and VSS cross from the collectors to their trunks in the body of a capacitor row
# above the transistors, where no lane runs.
set strap_row [expr {int(ceil(($transistor_top - $mim_gap) / $row_pitch))}]
set strap_y [expr {$mim_gap + $strap_row * $row_pitch + 1.0}]
foreach net {DIV VREF VSS} {
    rect m3 [expr {$riser_x($net) - 0.25}] [expr {$strap_y - 0.2}] \
        [expr {$collector_x($net) + 0.25}] [expr {$strap_y + 0.2}]
    cut via3 $riser_x($net) $strap_y
    cut via3 $collector_x($net) $strap_y
    lappend riser_y($net) $strap_y
    lappend collector_y($net) $strap_y
    set strap_y [expr {$strap_y + 1.2}]
}

foreach net [array names riser_x] {
    set x $riser_x($net)
    set riser_low($net) [expr {[tcl::mathfunc::min {*}$riser_y($net)] - 0.25}]
    rect m4 [expr {$x - 0.25}] $riser_low($net) [expr {$x + 0.25}] \
        [expr {[tcl::mathfunc::max {*}$riser_y($net)] + 0.25}]
}
foreach net $lanes {
    set low [expr {[tcl::mathfunc::min {*}$collector_y($net)] - 0.25}]
    set high [expr {[tcl::mathfunc::max {*}$collector_y($net)] + 0.25}]
    rect m4 [expr {$collector_x($net) - 0.25}] $low [expr {$collector_x($net) + 0.25}] $high
    set collector_low($net) $low
}

# ---------------------------------------------------------------- ports
proc riser_pin {name} {
    global riser_x riser_low
    set x $riser_x($name)
    set y $riser_low($name)
    pin $name metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + 0.5}]
}
set x $collector_x(VPUMP)
pin VPUMP metal4 [expr {$x - 0.25}] $collector_low(VPUMP) [expr {$x + 0.25}] [expr {$collector_low(VPUMP) + 1.0}]
foreach net {VREF SAMPLE PUMP REG_OK HIGH VDD VCCD VSS} {
    riser_pin $net
}
set x $riser_x(DIV)
set y $riser_low(DIV)
box [um [expr {$x - 0.25}]] [um $y] [um [expr {$x + 0.25}]] [um [expr {$y + 0.5}]]
label DIV c metal4

select top cell
drc check
drc catchup
puts "Magic DRC: [drc list count total]"
gds write build/layout/pump_comparator.gds
quit -noprompt
