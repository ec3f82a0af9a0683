# Brace-Rate CSA core layout

# Sources and drains strap down on metal2 to the channel below their row, and gates strap up to the
# channel above. A channel holds one metal3 track for each net it carries, and a net that several
# channels carry joins them on a metal4 spine left of the cells. Straps are only collected while the
# devices are placed, because a channel's height is known only once the row below it is placed.

file mkdir build/layout

# Snap to the 5 nm grid
proc snap {value} { return [expr {round($value / 0.005) * 0.005}] }

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Draw a via stack from metal level lower to level upper, centred at x y
proc via {lower upper x y} {
    for {set level $lower} {$level < $upper} {incr level} {
        set next [expr {$level + 1}]
        if {$next == 6} {
            rect metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        } else {
            rect metal$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            rect metal$next [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}

# Declare a channel whose tracks, bottom up, carry the listed nets; returns its top
proc channel {name ybase nets} {
    global track
    set index 0
    foreach net $nets {
        set track($name,$net) [expr {$ybase + 0.3 + $index * 0.6}]
        incr index
    }
    return [expr {$ybase + 0.3 + $index * 0.6}]
}

# Widen a track so that it reaches x
proc reach {channel net x} {
    global track track_left track_right
    if {![info exists track($channel,$net)]} { error "net $net has no track in channel $channel" }
    if {![info exists track_left($channel,$net)] || $x < $track_left($channel,$net)} { set track_left($channel,$net) $x }
    if {![info exists track_right($channel,$net)] || $x > $track_right($channel,$net)} { set track_right($channel,$net) $x }
}

# Collect a vertical strap on a metal level from x y to a net's track
proc strap {level channel net x y} {
    global straps
    lappend straps [list $level $channel $net $x $y]
}

# Draw a strap with its via stack to metal3
proc draw_strap {level channel net x y} {
    global track
    reach $channel $net $x
    set track_y $track($channel,$net)
    rect metal$level [expr {$x - 0.1}] [expr {min($y, $track_y) - 0.1}] [expr {$x + 0.1}] [expr {max($y, $track_y) + 0.1}]
    if {$level < 3} { via $level 3 $x $track_y } elseif {$level > 3} { via 3 $level $x $track_y }
}

# Place a generated cell with its own origin at x y under the instance name
proc put {def name x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent $x $y
    identify $name
}

# Generate a device and return its cell, own bounding box and the height of one label
proc generate {name generator params label} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    put $def $name 0 0
    select cell $name
    set bbox [box values]
    edit
    findlabel $label
    set label_y [lindex [box values] 1]
    select top cell
    edit
    select cell $name
    delete
    return [concat $def $bbox $label_y]
}

# Place a MOS with its lower-left corner at x y and strap it; stripes alternate drain and source from the left
proc mos {name kind w l nf x y sd_channel gate_channel d g s} {
    set params [list w $w l $l nf $nf conn_gates 1 topc 1 botc 0 viagate 0 guard 0]

    # Move the gate contact of a narrow device away from its source and drain pads, which the generator crowds
    if {$w < 1} { lappend params gate_to_polycont 0.5 }
    lassign [generate $name sg13_lv_$kind $params G] def llx lly urx ury gate_y
    set ox [expr {$x - $llx}]
    set oy [expr {$y - $lly}]
    put $def $name $ox $oy
    set pitch [expr {$l + 0.38}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$ox + ($i - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$sx - 0.15}] [expr {$oy - 0.5}] [expr {$sx + 0.15}] [expr {$oy + 0.05}]
        strap 2 $sd_channel [expr {$i % 2 ? $s : $d}] $sx $oy
    }
    set gy [expr {$oy + $gate_y}]
    rect metal1 [expr {$ox - 0.15}] [expr {$gy - 0.08}] [expr {$ox + 0.15}] [expr {$gy + 0.6}]
    via 1 2 $ox [expr {$gy + 0.45}]
    strap 2 $gate_channel $g $ox [expr {$gy + 0.45}]
    return [list [expr {$x + $urx - $llx}] [expr {$y + $ury - $lly}]]
}

# Draw the straps and tracks, a metal4 spine for each net that several channels carry, and the port labels
proc finish_wiring {ports} {
    global straps track track_left track_right
    foreach item $straps { draw_strap {*}$item }

    # Place the spines from x = -1.5 leftwards
    set channels_of [dict create]
    foreach key [lsort [array names track_left]] {
        lassign [split $key ,] channel net
        dict lappend channels_of $net $channel
    }
    set spine_x -1.5
    foreach net [dict keys $channels_of] {
        set channels [dict get $channels_of $net]
        if {[llength $channels] > 1} {
            set heights {}
            foreach channel $channels {
                set track_left($channel,$net) $spine_x
                via 3 4 $spine_x $track($channel,$net)
                lappend heights $track($channel,$net)
            }
            set top [expr {[tcl::mathfunc::max {*}$heights] + 0.6}]
            rect metal4 [expr {$spine_x - 0.15}] [expr {[tcl::mathfunc::min {*}$heights] - 0.15}] [expr {$spine_x + 0.15}] $top
            set anchor($net) [list $spine_x [expr {$top - 0.2}] metal4]
            set spine_x [expr {$spine_x - 0.6}]
        } else {
            set channel [lindex $channels 0]
            set anchor($net) [list [expr {$track_left($channel,$net) - 0.45}] $track($channel,$net) metal3]
            set track_left($channel,$net) [expr {$track_left($channel,$net) - 0.6}]
        }
    }

    # Draw the tracks
    foreach key [array names track_left] {
        rect metal3 [expr {$track_left($key) - 0.15}] [expr {$track($key) - 0.15}] [expr {$track_right($key) + 0.15}] [expr {$track($key) + 0.15}]
    }

    # Label the ports in the schematic's order
    foreach net $ports {
        lassign $anchor($net) x y layer
        box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
        label $net FreeSans 0.3 0 0 0 c $layer
        port make
    }
    unset straps track track_left track_right
}

# Place a MIM capacitor with its lower-left corner at x y; both plates strap down on metal4 to the channel below.
# A cap stacked over another takes a shift of 4 um, so that its straps pass the lower cap's take-outs.
proc mim {name side x y channel top bottom {shift 0}} {
    set params [list w $side l $side wmax 100 lmax 100]
    lassign [generate $name cap_cmim $params C1] def llx lly urx ury
    set ox [expr {$x - $llx}]
    set oy [expr {$y - $lly}]
    put $def $name $ox $oy
    set height [expr {$ury - $lly}]

    # Take the bottom plate out below the cap
    set bx [expr {$x + 1.0 + $shift}]
    set by [expr {$y - 0.6}]
    rect metal5 [expr {$bx - 0.3}] [expr {$by - 0.3}] [expr {$bx + 0.3}] [expr {$y + 0.6}]
    via 4 5 $bx $by
    strap 4 $channel $bottom $bx $by

    # Take the top plate out above the cap and down through TopVia1
    set tx [expr {$x + 3.0 + $shift}]
    set ty [expr {$y + $height + 1.6}]
    rect metal6 [expr {$tx - 0.82}] [expr {$y + $height - 1.6}] [expr {$tx + 0.82}] [expr {$ty + 0.82}]
    via 4 6 $tx $ty
    strap 4 $channel $top $tx $ty
    return [list [expr {$x + $urx - $llx}] [expr {$ty + 0.82}]]
}

# Place an rppd resistor with its lower-left corner at x y; its ends strap to the channels below and above
proc resistor {name w l x y bottom_channel top_channel bottom top} {
    set params [list w $w l $l bar 0 guard 0]
    lassign [generate $name rppd $params R1] def llx lly urx ury

    # Magic leaves EXTBlock out of an rppd, so add it as a mask hint 0.18 um around the poly
    set half_length [expr {$l / 2.0 + 0.43 + 0.18}]
    set half_width [expr {$w / 2.0 + 0.18}]
    cellname property $def MASKHINTS_EXTBLOCK "-$half_width -$half_length $half_width $half_length"
    set ox [expr {$x - $llx}]
    set oy [expr {$y - $lly}]
    put $def $name $ox $oy
    strap 2 $bottom_channel $bottom $ox [expr {$y + 0.37}]
    strap 2 $top_channel $top $ox [expr {$y + $ury - $lly - 0.37}]
    return [list [expr {$x + $urx - $llx}] [expr {$y + $ury - $lly}]]
}

# Draw tap diffusion with its contacts and metal1
proc tap_box {kind x1 y1 x2 y2} {
    rect $kind $x1 $y1 $x2 $y2
    rect ${kind}c [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    rect metal1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# Draw a substrate or well tie from x1 to x2 at y, strapped at its left end
proc tie {kind x1 x2 y channel net} {
    tap_box $kind $x1 $y $x2 [expr {$y + 0.5}]
    via 1 2 [expr {$x1 + 0.4}] [expr {$y + 0.25}]
    strap 2 $channel $net [expr {$x1 + 0.4}] [expr {$y + 0.25}]
}

# Draw a substrate guard ring, strapped at its lower-left corner
proc guard_ring {x1 y1 x2 y2 channel net} {
    tap_box ptap $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap_box ptap $x1 [expr {$y2 - 0.5}] $x2 $y2
    tap_box ptap $x1 $y1 [expr {$x1 + 0.5}] $y2
    tap_box ptap [expr {$x2 - 0.5}] $y1 $x2 $y2
    via 1 2 [expr {$x1 + 0.4}] [expr {$y1 + 0.25}]
    strap 2 $channel $net [expr {$x1 + 0.4}] [expr {$y1 + 0.25}]
}

# Place MOS devices left to right from x with their bottoms at y; returns the right end and the highest top.
# A tie strip between neighbours, from tie_y up to tie_top, keeps every part of a long finger within the
# latch-up distance of 20 um (LU.a for PMOS, LU.b for NMOS); tie_kind is ntap in a well and ptap outside.
proc mos_row {x y sd_channel gate_channel devices {tie_y ""} {tie_top ""} {tie_kind ntap}} {
    set top $y
    set gap [expr {$tie_y eq "" ? 1.0 : 1.6}]
    foreach device $devices {
        lassign $device name kind w l nf d g s
        lassign [mos $name $kind $w $l $nf $x $y $sd_channel $gate_channel $d $g $s] right device_top
        if {$tie_y ne "" && $device ne [lindex $devices end]} {
            tap_box $tie_kind [expr {$right + 0.55}] $tie_y [expr {$right + 1.05}] $tie_top
        }
        set x [expr {$right + $gap}]
        set top [expr {max($top, $device_top)}]
    }
    return [list [expr {$x - $gap}] $top]
}

# Start an empty top cell
proc start_cell {name} {
    global straps
    set straps {}
    load $name
    box values 0 0 0 0
}

# Draw the CSA
start_cell csa

# Place the sinks, tail and bias stack, all 8 um long; each sink is two interleaved units between dummies.
# The sinks and the tail come first, under the cascodes and the pair that they feed. Their fingers are up
# to 54 um tall, so a substrate tie stands between neighbours as well as below the row, and the tail's
# twelve fingers are drawn as three units of four, each narrow enough for the ties beside it; LVS adds
# the units' widths, so the schematic keeps one device.
set top [channel sd_a 0 {vss sink_n tail sink_p ib vbn vbp pb_low pcas pcas_low pcas_src}]
set tie_y [expr {$top + 0.2}]
set y [expr {$top + 1.5}]
lassign [mos_row 1.5 $y sd_a gate_a {
    {DUMMYSL nmos 27 8 1 vss vss vss}
    {MNSN1 nmos 27 8 1 sink_n vbn vss}
    {MNSP1 nmos 27 8 1 sink_p vbn vss}
    {MNSP2 nmos 27 8 1 sink_p vbn vss}
    {MNSN2 nmos 27 8 1 sink_n vbn vss}
    {DUMMYSR nmos 27 8 1 vss vss vss}
    {MT1 nmos 54 8 4 tail vbn vss}
    {MT2 nmos 54 8 4 tail vbn vss}
    {MT3 nmos 54 8 4 tail vbn vss}
    {MNB2 nmos 54 8 2 ib ib vbn}
    {MNB nmos 54 8 2 vbn vbn vss}
    {MNPBC nmos 54 8 2 vbp ib pb_low}
    {MNPB nmos 54 8 2 pb_low vbn vss}
    {MNPCC nmos 54 8 1 pcas ib pcas_low}
    {MNPC nmos 54 8 1 pcas_low vbn vss}
} $tie_y [expr {$y + 54}] ptap] x top
tie ptap 0 [expr {$x + 1.5}] $tie_y sd_a vss
lassign [resistor XRNC 1 68.2 [expr {$x + 2}] $y sd_a gate_a vss ncas_src] x top_r
lassign [resistor XRPC 1 82.5 [expr {$x + 2}] $y sd_a gate_a pcas_src vdd] x top_r
set top [expr {max($top, $top_r)}]

# Place the input pair as ABBAABBA in 16 um units, a shorted dummy at each end, inside a guard ring
set top [channel gate_a [expr {$top + 1.2}] {ib vbn ncas_src vdd vss fold_n outn tail outp fold_p}]
set compensation_y [expr {$top + 2.0}]
set y [expr {$top + 1.5}]
lassign [mos_row 1.5 $y gate_a gate_b {
    {DUMMYL nmos 8 1 2 vss vss vss}
    {MIP1 nmos 8 1 2 fold_n inp tail}
    {MIN1 nmos 8 1 2 fold_p inn tail}
    {MIN2 nmos 8 1 2 fold_p inn tail}
    {MIP2 nmos 8 1 2 fold_n inp tail}
    {MIP3 nmos 8 1 2 fold_n inp tail}
    {MIN3 nmos 8 1 2 fold_p inn tail}
    {MIN4 nmos 8 1 2 fold_p inn tail}
    {MIP4 nmos 8 1 2 fold_n inp tail}
    {DUMMYR nmos 8 1 2 vss vss vss}
}] x top
guard_ring 0 [expr {$y - 1.3}] [expr {$x + 1.5}] [expr {$top + 1.5}] gate_a vss
set column_right [expr {$x + 1.5}]

# Place the NMOS cascodes as ABBAABBA in 30 um units between dummies, and their bias diode
set top [channel gate_b [expr {$top + 1.8}] {inp inn vss sink_n outn ncas ncas_src outp sink_p}]
set tie_y [expr {$top + 0.2}]
set y [expr {$top + 1.5}]

# Start the row 0.5 um in, because the dummy's middle stripe would otherwise land 0.2 um from the pair dummy's
# gate strap on the vss track (M2.b)
lassign [mos_row 2.0 $y gate_b gate_c {
    {DUMMYNCL nmos 15 1.5 2 vss vss vss}
    {MNCN1 nmos 15 1.5 2 outn ncas sink_n}
    {MNCP1 nmos 15 1.5 2 outp ncas sink_p}
    {MNCP2 nmos 15 1.5 2 outp ncas sink_p}
    {MNCN2 nmos 15 1.5 2 outn ncas sink_n}
    {MNCN3 nmos 15 1.5 2 outn ncas sink_n}
    {MNCP3 nmos 15 1.5 2 outp ncas sink_p}
    {MNCP4 nmos 15 1.5 2 outp ncas sink_p}
    {MNCN4 nmos 15 1.5 2 outn ncas sink_n}
    {DUMMYNCR nmos 15 1.5 2 vss vss vss}
    {MNNC nmos 15 1.5 1 ncas ncas ncas_src}
}] x top
tie ptap 0 [expr {$x + 1.5}] $tie_y gate_b vss
set column_right [expr {max($column_right, $x + 1.5)}]

# Place the NMOS reset switches and the feedback bias devices of both sides.
# No inp or inn track lies next to an fbn or fbp track here or in the channels above, because coupling
# between them adds to Cf and lowers the gain.
set top [channel gate_c [expr {$top + 1.2}] {ncas vss inp bias_gate_p fbn vbn fbp bias_gate_n inn}]
set tie_y [expr {$top + 0.2}]
set y [expr {$top + 1.5}]
lassign [mos_row 1.5 $y gate_c gate_d {
    {MRNP nmos 8 0.13 2 inp phir1 fbn}
    {MRNN nmos 8 0.13 2 inn phir1 fbp}
    {MBP nmos 0.3 10 1 fbn bias_gate_p inp}
    {MBN nmos 0.3 10 1 fbp bias_gate_n inn}
    {MGP nmos 0.15 10 1 bias_gate_p vbn vbn}
    {MGN nmos 0.15 10 1 bias_gate_n vbn vbn}
}] x top
tie ptap 0 [expr {$x + 1.5}] $tie_y gate_c vss
set column_right [expr {max($column_right, $x + 1.5)}]

# Place the PMOS fold sources as ABBAABBA in 80 um units between dummies, and the PMOS bias devices
set top [channel gate_d [expr {$top + 1.2}] {vbn bias_gate_p phir1 bias_gate_n vdd fold_n vbp fold_p ncas}]
set tie_y [expr {$top + 0.4}]
set y [expr {$top + 1.7}]
lassign [mos_row 1.5 $y gate_d gate_e {
    {DUMMYPFL pmos 40 2 2 vdd vdd vdd}
    {MPFN1 pmos 40 2 2 fold_n cmfb vdd}
    {MPFP1 pmos 40 2 2 fold_p cmfb vdd}
    {MPFP2 pmos 40 2 2 fold_p cmfb vdd}
    {MPFN2 pmos 40 2 2 fold_n cmfb vdd}
    {MPFN3 pmos 40 2 2 fold_n cmfb vdd}
    {MPFP3 pmos 40 2 2 fold_p cmfb vdd}
    {MPFP4 pmos 40 2 2 fold_p cmfb vdd}
    {MPFN4 pmos 40 2 2 fold_n cmfb vdd}
    {DUMMYPFR pmos 40 2 2 vdd vdd vdd}
    {MPB pmos 40 2 2 vbp vbp vdd}
    {MPNC pmos 40 2 1 ncas vbp vdd}
} $tie_y [expr {$y + 40}]] x top
tie ntap 0 [expr {$x + 1.5}] $tie_y gate_d vdd
rect nwell -0.4 [expr {$tie_y - 0.4}] [expr {$x + 1.9}] $top
set column_right [expr {max($column_right, $x + 1.9)}]

# Place the PMOS cascodes as ABBAABBA in 60 um units between dummies, their bias diode and the PMOS reset switches
set top [channel gate_e [expr {$top + 1.2}] {cmfb vbp vdd fbn pcas_src inp inn pcas fbp fold_n outn outp fold_p}]
set tie_y [expr {$top + 0.4}]
set y [expr {$top + 1.7}]

# Start the row 0.5 um in, clear of the fold dummy's gate strap on the vdd track (M2.b)
lassign [mos_row 2.0 $y gate_e gate_f {
    {DUMMYPCL pmos 20 1.5 3 vdd vdd vdd}
    {MPCN1 pmos 20 1.5 3 outn pcas fold_n}
    {MPCP1 pmos 20 1.5 3 outp pcas fold_p}
    {MPCP2 pmos 20 1.5 3 outp pcas fold_p}
    {MPCN2 pmos 20 1.5 3 outn pcas fold_n}
    {MPCN3 pmos 20 1.5 3 outn pcas fold_n}
    {MPCP3 pmos 20 1.5 3 outp pcas fold_p}
    {MPCP4 pmos 20 1.5 3 outp pcas fold_p}
    {MPCN4 pmos 20 1.5 3 outn pcas fold_n}
    {DUMMYPCR pmos 20 1.5 3 vdd vdd vdd}
    {MPPC pmos 20 1.5 2 pcas pcas pcas_src}
    {MRPP pmos 16 0.13 2 inp phir1_b fbn}
    {MRPN pmos 16 0.13 2 inn phir1_b fbp}
} $tie_y [expr {$y + 20}]] x top
tie ntap 0 [expr {$x + 1.5}] $tie_y gate_e vdd
rect nwell -0.4 [expr {$tie_y - 0.4}] [expr {$x + 1.9}] $top
set column_right [expr {max($column_right, $x + 1.9)}]

# Place the compensation caps as a square right of the cascodes, which drive outp and outn, with each side's
# two units on a diagonal. A single 10 pF cap would break the kit's largest MIM area (MIM.g, 5625 um2). The
# square straps down to the channel under the pair, where both outputs take tracks of nearly one length.
set x [expr {$column_right + 3.0}]
set y $compensation_y
lassign [mim XCCP1 57.7 $x $y gate_a outp vss] right top_c
set x_right [expr {$right + 1.5}]
mim XCCN1 57.7 $x_right $y gate_a outn vss
set y [expr {$top_c + 2.0}]
mim XCCN2 57.7 $x $y gate_a outn vss 4
mim XCCP2 57.7 $x_right $y gate_a outp vss 4

# Place the feedback, levelling and gate caps over the PMOS reset switches, which share their plates.
# The two sides alternate, so that each net's track is only one cap longer than its partner's.
set top [channel gate_f [expr {$top + 1.2}] {phir1_b pcas fbn bias_gate_p inp vdd inn bias_gate_n fbp vss}]
set y [expr {$top + 2.0}]
set x 1.5
foreach {name side top_plate bottom_plate} {
    XCFP 25.77 fbn inp
    XCFN 25.77 fbp inn
    XCLP 25.77 fbn bias_gate_p
    XCLN 25.77 fbp bias_gate_n
    XCGP 18.2 bias_gate_p vss
    XCGN 18.2 bias_gate_n vss
} {
    lassign [mim $name $side $x $y gate_f $top_plate $bottom_plate] right
    set x [expr {$right + 1.5}]
}

finish_wiring {inp inn outp outn fbp fbn phir1 phir1_b cmfb ib vbp vdd vss}
gds write build/layout/csa.gds

# Draw the common-mode feedback
start_cell cmfb

# Place the NMOS halves of the switches, group by group
set top [channel sd_n 0 {vss vcm outp cmfb outn vbp top_ap bottom_ap top_an bottom_an top_bp bottom_bp top_bn bottom_bn}]
set sense_y [expr {$top + 2.0}]
set tie_y [expr {$top + 0.2}]
set y [expr {$top + 1.5}]
lassign [mos_row 1.5 $y sd_n gate_n {
    {MATCP nmos 1 0.13 1 top_ap cm2_b vcm}
    {MABCP nmos 1 0.13 1 bottom_ap cm2_b vbp}
    {MATSP nmos 8 0.13 1 top_ap cm2 outp}
    {MABSP nmos 8 0.13 1 bottom_ap cm2 cmfb}
    {MATCN nmos 1 0.13 1 top_an cm2_b vcm}
    {MABCN nmos 1 0.13 1 bottom_an cm2_b vbp}
    {MATSN nmos 8 0.13 1 top_an cm2 outn}
    {MABSN nmos 8 0.13 1 bottom_an cm2 cmfb}
    {MBTCP nmos 1 0.13 1 top_bp cm1_b vcm}
    {MBBCP nmos 1 0.13 1 bottom_bp cm1_b vbp}
    {MBTSP nmos 8 0.13 1 top_bp cm1 outp}
    {MBBSP nmos 8 0.13 1 bottom_bp cm1 cmfb}
    {MBTCN nmos 1 0.13 1 top_bn cm1_b vcm}
    {MBBCN nmos 1 0.13 1 bottom_bn cm1_b vbp}
    {MBTSN nmos 8 0.13 1 top_bn cm1 outn}
    {MBBSN nmos 8 0.13 1 bottom_bn cm1 cmfb}
}] x top
tie ptap 0 [expr {$x + 1.5}] $tie_y sd_n vss

# Place the PMOS halves in the same order
set top [channel gate_n [expr {$top + 1.2}] {cm2_b cm2 cm1_b cm1 vdd vcm outp cmfb outn vbp top_ap bottom_ap top_an bottom_an top_bp bottom_bp top_bn bottom_bn}]
set tie_y [expr {$top + 0.4}]
set y [expr {$top + 1.7}]
lassign [mos_row 1.5 $y gate_n gate_p {
    {MATCPP pmos 2 0.13 1 vcm cm2 top_ap}
    {MABCPP pmos 2 0.13 1 vbp cm2 bottom_ap}
    {MATSPP pmos 16 0.13 1 outp cm2_b top_ap}
    {MABSPP pmos 16 0.13 1 cmfb cm2_b bottom_ap}
    {MATCPN pmos 2 0.13 1 vcm cm2 top_an}
    {MABCPN pmos 2 0.13 1 vbp cm2 bottom_an}
    {MATSPN pmos 16 0.13 1 outn cm2_b top_an}
    {MABSPN pmos 16 0.13 1 cmfb cm2_b bottom_an}
    {MBTCPP pmos 2 0.13 1 vcm cm1 top_bp}
    {MBBCPP pmos 2 0.13 1 vbp cm1 bottom_bp}
    {MBTSPP pmos 16 0.13 1 outp cm1_b top_bp}
    {MBBSPP pmos 16 0.13 1 cmfb cm1_b bottom_bp}
    {MBTCPN pmos 2 0.13 1 vcm cm1 top_bn}
    {MBBCPN pmos 2 0.13 1 vbp cm1 bottom_bn}
    {MBTSPN pmos 16 0.13 1 outn cm1_b top_bn}
    {MBBSPN pmos 16 0.13 1 cmfb cm1_b bottom_bn}
} $tie_y [expr {$y + 16}]] x top
tie ntap 0 [expr {$x + 1.5}] $tie_y gate_n vdd
rect nwell -0.4 [expr {$tie_y - 0.4}] [expr {$x + 1.9}] $top

# Place the sense caps side by side right of the switches, on the bottom channel that carries outp, outn and cmfb
set x [expr {$x + 4.0}]
lassign [mim XCSP 36.46 $x $sense_y sd_n outp cmfb] right
mim XCSN 36.46 [expr {$right + 1.5}] $sense_y sd_n outn cmfb

# Place the refresh caps as a square over the switches that they hang on.
# Each group's two sides sit on a diagonal, so groups A and B share one centroid.
set top [channel gate_p [expr {$top + 1.2}] {cm2 cm2_b cm1 cm1_b top_ap bottom_ap top_bp bottom_bp top_bn bottom_bn top_an bottom_an}]
set x 1.5
set y [expr {$top + 2.0}]
lassign [mim XCRAP 72.98 $x $y gate_p top_ap bottom_ap] right top_r
set x_right [expr {$right + 1.5}]
mim XCRBP 72.98 $x_right $y gate_p top_bp bottom_bp
set y [expr {$top_r + 2.0}]
mim XCRBN 72.98 $x $y gate_p top_bn bottom_bn 4
mim XCRAN 72.98 $x_right $y gate_p top_an bottom_an 4

finish_wiring {outp outn cmfb vcm vbp cm1 cm1_b cm2 cm2_b vdd vss}
gds write build/layout/cmfb.gds

# Put both cells side by side for the picture
start_cell csa_core
box values 0 0 0 0
getcell csa child 0 0 parent 0 0
getcell cmfb child 0 0 parent 300 0
gds write build/layout/csa_core.gds
quit -noprompt
