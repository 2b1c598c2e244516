drc off
snap internal

load comparator -silent
box values 0 0 0 0

set tracks [dict create]
set spines [dict create]
set shields {}
set reaches [dict create]
set unspined {}

# DRAWING
proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from metal $from up to metal $to, with landing pads on the metals between.
proc stack {x y from to} {
    set metals {metal1 metal2 metal3 metal4 metal5 metal6}
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            square metal5 $x $y 0.5
            square via5 $x $y 0.31
            square metal6 $x $y 0.82
        } else {
            square [lindex $metals [expr {$level - 1}]] $x $y 0.2
            square via$level $x $y 0.1
            square [lindex $metals $level] $x $y 0.2
        }
    }
}

# TRACKS AND SPINES
proc spine {net x width} {
    dict set ::spines $net [list $x $width]
}

# A vss strip on Metal4 between two spines, tied to every vss track it crosses.
proc shield {x} {
    lappend ::shields $x
}

# A vss track that reaches no spine, tied only to the shields it crosses.
proc shielded {key x1 x2} {
    lappend ::unspined $key
    reach $key $x1
    reach $key $x2
}

# Tracks of one channel, from y0 in steps of 0.6 (dir 1 upward, -1 downward). A net that has
# more than one track in a channel names the extra ones vss.1, vss.2 and so on.
proc channel {name y0 dir nets} {
    set y $y0
    foreach net $nets {
        dict set ::tracks "$name $net" $y
        set y [expr {$y + $dir * 0.6}]
    }
    return [expr {$y - $dir * 0.6}]
}

proc reach {key x} {
    if {[dict exists $::reaches $key]} {
        lassign [dict get $::reaches $key] low high
        dict set ::reaches $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set ::reaches $key [list $x $x]
    }
}

# Metal2 stub from a Metal2 terminal at (x, y) to the track of $net in $chan.
proc hook {chan net x y} {
    set key "$chan $net"
    set ty [dict get $::tracks $key]
    if {$ty < $y} {
        rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] $y
    } else {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + 0.15}]
    }
    square via2 $x $ty 0.1
    reach $key $x
}

# The same from a Metal1 terminal.
proc hook1 {chan net x y} {
    square via1 $x $y 0.1
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    hook $chan $net $x $y
}

proc finish {} {
    set extent [dict create]
    dict for {key span} $::reaches {
        lassign $key chan track
        set net [lindex [split $track .] 0]
        set y [dict get $::tracks $key]
        lassign $span low high
        if {[dict exists $::spines $net] && $key ni $::unspined} {
            set x [lindex [dict get $::spines $net] 0]
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
            square via3 $x $y 0.1
            if {[dict exists $extent $net]} {
                lassign [dict get $extent $net] bottom top
                dict set extent $net [list [expr {min($bottom, $y)}] [expr {max($top, $y)}]]
            } else {
                dict set extent $net [list $y $y]
            }
        }
        if {$net eq "vss"} {
            foreach x $::shields {
                if {$x >= $low && $x <= $high} {square via3 $x $y 0.1}
            }
        }
        rect metal3 [expr {$low - 0.2}] [expr {$y - 0.15}] [expr {$high + 0.2}] [expr {$y + 0.15}]
    }
    # Mirrored spines get the same length, so each latch net couples equally to strong_tail.
    foreach {a b} {lat_a lat_b node_a node_b set reset q_n q} {
        lassign [dict get $extent $a] bottom top
        lassign [dict get $extent $b] low high
        set union [list [expr {min($bottom, $low)}] [expr {max($top, $high)}]]
        dict set extent $a $union
        dict set extent $b $union
    }

    lassign [dict get $extent vss] bottom top
    foreach x $::shields {
        rect metal4 [expr {$x - 0.15}] [expr {$bottom - 0.3}] [expr {$x + 0.15}] [expr {$top + 0.3}]
    }
    dict for {net span} $extent {
        lassign [dict get $::spines $net] x width
        lassign $span bottom top
        rect metal4 [expr {$x - $width / 2}] [expr {$bottom - 0.3}] [expr {$x + $width / 2}] [expr {$top + 0.3}]
    }
}

# DEVICES
# A device is placed by the lower-left corner of its diffusion. Its drains and sources alternate
# from the left, D first, at a pitch of l + 0.38.
proc device {name type w l nf x y} {
    if {$type eq "pmos"} {set margin 0.31} else {set margin 0.18}
    set side [expr {$type eq "pmos" ? 0.31 : 0}]
    box values [snap [expr {$x - $side}]]um [snap [expr {$y - $margin}]]um [snap [expr {$x - $side}]]um [snap [expr {$y - $margin}]]um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf botc 0 guard 0 viagate 0
    return [expr {$nf * ($l + 0.38) + 0.30}]
}

proc label_point {path} {
    findlabel $path
    lassign [box values] x1 y1 x2 y2
    return [list $x1 $y1]
}

# Wire a placed device: D, G, S nets, to the S/D channel below and the gate channel above.
proc wire {name w l nf dnet gnet snet sd gate} {
    set suffix [expr {$nf == 1 ? "" : "0"}]
    lassign [label_point $name/D$suffix] x0 y0
    lassign [label_point $name/G$suffix] gx gy
    set pitch [expr {$l + 0.38}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $snet : $dnet}]
        set x [expr {$x0 + $k * $pitch}]
        if {$w < 0.5} {
            rect metal1 [expr {$x - 0.1}] [expr {$y0 - 0.35}] [expr {$x + 0.1}] $y0
        }
        hook $sd $net $x $y0
    }
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$gx + $k * $pitch}]
        rect metal1 [expr {$x - 0.13}] $gy [expr {$x + 0.13}] [expr {$gy + 0.5}]
        hook1 $gate $gnet $x [expr {$gy + 0.35}]
    }

    # The kit draws the gate contacts of short fingers closer than the Metal1 space, so they are
    # joined into one bar. Gate vias sit 0.35 above the contact, clear of the drain and source Metal2.
    if {$nf > 1} {
        set last [expr {$gx + ($nf - 1) * $pitch}]
        rect metal1 [expr {$gx - 0.215}] [expr {$gy - 0.105}] [expr {$last + 0.215}] [expr {$gy + 0.105}]
    }
}

# A row of devices left to right from x, diffusions aligned at y. Each entry is
# {name type w l nf drain gate source}. Returns the right edge.
proc row {x y gap sd gate entries} {
    foreach entry $entries {
        lassign $entry name type w l nf dnet gnet snet
        set width [device $name $type $w $l $nf $x $y]
        wire $name $w $l $nf $dnet $gnet $snet $sd $gate
        set x [expr {$x + $width + $gap}]
    }
    return [expr {$x - $gap}]
}

# Substrate or well tie along y from x1 to x2, hooked to a track at its left end.
proc tie {kind x1 x2 y chan net} {
    set half [expr {$kind eq "ntap" ? 0.5 : 0.3}]
    rect $kind $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect ${kind}c [expr {$x1 + 0.15}] [expr {$y - 0.08}] [expr {$x2 - 0.15}] [expr {$y + 0.08}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    hook1 $chan $net [expr {$x1 + 0.4}] $y
}

# Common-centroid finger order, A and B swapped every second finger after the first.
proc centroid {count a b} {
    set order {}
    for {set k 0} {$k < $count} {incr k} {
        lappend order [expr {(($k + 1) / 2) % 2 ? $b : $a}]
    }
    return $order
}

# SPINES
spine vss 1.0 1.0
spine vdd 2.5 1.0

# The input, follower and preamplifier pairs are kept apart by vss shields (-). The preamplifier
# spines run the whole height, so they also get empty slots (+) to keep their capacitance low.
set x 3.6
foreach net {hold - dac - latch out - fol_hold - fol_dac - + pre_hold + - + pre_dac + tail nbias
             pbias + + + + + + + + +} {
    if {$net eq "-"} {shield $x} elseif {$net ne "+"} {spine $net $x 0.3}
    set x [expr {$x + 0.6}]
}
set left [expr {$x + 2.0}]

# ROWS
# Each row sits between its tie strip with the drain and source channel above it and its gate
# channel, and returns the height where the next tie strip goes. Entries are
# {name type w l nf drain gate source}.
proc stripe {name kind y sdnets gatenets entries} {
    set tiey $y
    set top [channel ${name}_sd [expr {$y + 1.0}] 1 $sdnets]
    set diff [expr {$top + 1.0}]
    set maxw 0
    foreach entry $entries {set maxw [expr {max($maxw, [lindex $entry 2])}]}
    set gtop [channel ${name}_g [expr {$diff + $maxw + 1.2}] 1 $gatenets]
    set right [row [expr {$::left + 1.0}] $diff 0.4 ${name}_sd ${name}_g $entries]
    if {$kind eq "ntap"} {
        rect nwell [expr {$::left - 0.3}] [expr {$tiey - 0.8}] [expr {$right + 0.5}] [expr {$diff + $maxw + 0.31}]
        tie ntap $::left [expr {$right + 0.2}] $tiey ${name}_sd vdd
    } else {
        tie ptap $::left [expr {$right + 0.2}] $tiey ${name}_sd vss
    }
    dict set ::rights $name $right
    return [expr {$gtop + 1.2}]
}

proc fingers {prefix count type w l a b order} {
    set entries {}
    set k 0
    foreach side [centroid $count a b] {
        if {$order eq "swap"} {set side [expr {$side eq "a" ? "b" : "a"}]}
        lappend entries [concat ${prefix}_$k $type $w $l 1 [set $side]]
        incr k
    }
    return $entries
}

# LATCH
# The StrongARM, its output inverters and the set-reset latch are mirrored about one axis, the
# a side left and the b side right, with equal slots in both halves of every channel. The spines
# of each pair of latch nets sit at equal distances either side of the axis, with an empty slot
# between neighbours, because spine coupling from lat_a and lat_b to node_a, node_b, strong_tail
# and set slows the regeneration. Mirrored devices with an odd finger count have drain and source
# swapped, so their contacts mirror too.
set axis [expr {$left + 26.5}]
set half 9.0
set reach 6.5
foreach {net offset} {strong_tail 0 lat_a -1.2 lat_b 1.2 node_a -2.4 node_b 2.4 set -3.6 reset 3.6
                      q_n -4.8 q 4.8} {
    spine $net [expr {$axis + $offset}] 0.3
}

# Gate tracks that reach only as far as their own stubs
set trimmed {lat_a lat_b}

# Rows of mirrored devices. Channel slots are {left right} pairs, and a net named on both sides
# runs the full width of the row unless it is trimmed. Devices are listed from the axis outward.
proc mirrored {name kind y sdnets gatenets center left right} {
    set channels {}
    foreach {group nets} [list sd $sdnets g $gatenets] {
        set l {}
        set r {}
        foreach pair $nets {
            lappend l [lindex $pair 0]
            lappend r [lindex $pair end]
        }
        dict set channels $group [list $l $r]
    }
    lassign [dict get $channels sd] sdl sdr
    lassign [dict get $channels g] gl gr
    set top [channel ${name}_sdl [expr {$y + 1.0}] 1 $sdl]
    channel ${name}_sdr [expr {$y + 1.0}] 1 $sdr
    set diff [expr {$top + 1.0}]
    set maxw 0
    foreach entry [concat [list $center] $left $right] {
        if {$entry ne {}} {set maxw [expr {max($maxw, [lindex $entry 2])}]}
    }
    set gtop [channel ${name}_gl [expr {$diff + $maxw + 1.2}] 1 $gl]
    channel ${name}_gr [expr {$diff + $maxw + 1.2}] 1 $gr

    set edge 0.2
    if {$center ne {}} {
        lassign $center device type w l nf d g s
        set width [expr {$nf * ($l + 0.38) + 0.30}]
        device $device $type $w $l $nf [expr {$::axis - $width / 2}] $diff
        wire $device $w $l $nf $d $g $s ${name}_sdl ${name}_gl
        set edge [expr {$width / 2 + 0.4}]
    }
    set extent $edge
    foreach side {l r} entries [list $left $right] {
        set offset $edge
        foreach entry $entries {
            lassign $entry device type w l nf d g s
            set width [expr {$nf * ($l + 0.38) + 0.30}]
            if {$side eq "l"} {
                set x [expr {$::axis - $offset - $width}]
            } else {
                set x [expr {$::axis + $offset}]
                if {$nf % 2} {lassign [list $s $d] d s}
            }
            device $device $type $w $l $nf $x $diff
            wire $device $w $l $nf $d $g $s ${name}_sd$side ${name}_g$side
            set offset [expr {$offset + $width + 0.4}]
        }
        set extent [expr {max($extent, $offset)}]
    }

    # Full-width tracks span the same length either side of the axis. Half-width gate tracks
    # (set and reset) have one length in both rows, because they meet q in one row and q_n in
    # the other.
    set span [expr {max($::half, $extent)}]
    foreach group {sd g} {
        lassign [dict get $channels $group] l r
        foreach a $l b $r {
            if {$a eq $b && $a ne "gap"} {
                if {$a in $::trimmed} continue
                foreach side {l r} {
                    reach "${name}_$group$side $a" [expr {$::axis - $span}]
                    reach "${name}_$group$side $a" [expr {$::axis + $span}]
                }
            } elseif {$group eq "g" && $a ne "gap"} {
                reach "${name}_gl $a" [expr {$::axis - $::reach}]
                reach "${name}_gr $b" [expr {$::axis + $::reach}]
            }
        }
    }

    set right [expr {$::axis + $extent}]
    if {$kind eq "ntap"} {
        rect nwell [expr {$::left - 0.3}] [expr {$y - 0.8}] [expr {$right + 0.5}] [expr {$diff + $maxw + 0.31}]
        tie ntap $::left [expr {$right + 0.2}] $y ${name}_sdl vdd
    } else {
        tie ptap $::left [expr {$right + 0.2}] $y ${name}_sdl vss
    }
    return [expr {$gtop + 1.2}]
}

set y 0.6
set y [mirrored dn ptap $y {
    vss strong_tail {node_a node_b} vss.1 {lat_a lat_b} vss.2 {set reset} {q_n q} gap gap {out gap}
} {
    latch lat_a vss lat_b q_n q {set reset} gap dac
} {xmlt nmos 2 0.13 2 strong_tail latch vss} {
    {xmna nmos 2 0.13 2 lat_a lat_b node_a}
    {xmsn nmos 1 0.13 1 set lat_a vss}
    {xmnn1 nmos 0.5 0.13 1 q_n set vss}
    {xmnn2 nmos 0.5 0.13 1 q_n q vss}
    {xmon nmos 0.5 0.13 1 out q_n vss}
} {
    {xmnb nmos 2 0.13 2 lat_b lat_a node_b}
    {xmrn nmos 1 0.13 1 reset lat_b vss}
    {xmqn1 nmos 0.5 0.13 1 q reset vss}
    {xmqn2 nmos 0.5 0.13 1 q q_n vss}
    {xmslope nmos 2 0.13 1 vss dac vss}
}]
set y [mirrored dp ntap $y {
    vdd {node_a node_b} vdd.1 {lat_a lat_b} vdd.2 {set reset} {qn_mid q_mid} {q_n q} gap {out gap} gap
} {
    latch lat_b vss lat_a q q_n {set reset}
} {} {
    {xmpa pmos 1 0.13 2 lat_a lat_b vdd}
    {xmra pmos 1 0.13 1 lat_a latch vdd}
    {xmrc pmos 1 0.13 1 node_a latch vdd}
    {xmsp pmos 0.3 0.13 1 set lat_a vdd}
    {xmnp1 pmos 1 0.13 1 qn_mid set vdd}
    {xmnp2 pmos 1 0.13 1 q_n q qn_mid}
    {xmop pmos 1 0.13 1 out q_n vdd}
} {
    {xmpb pmos 1 0.13 2 lat_b lat_a vdd}
    {xmrb pmos 1 0.13 1 lat_b latch vdd}
    {xmrd pmos 1 0.13 1 node_b latch vdd}
    {xmrp pmos 0.3 0.13 1 reset lat_b vdd}
    {xmqp1 pmos 1 0.13 1 q_mid reset vdd}
    {xmqp2 pmos 1 0.13 1 q q_n q_mid}
}]

# The lat_a and lat_b gate tracks lie on either side of a vss track, in the opposite order in the
# two rows, and end at their last stub. Both rows get the same extents, mirrored between the two
# nets, so each net has the same neighbours over the same length. Their coupling to each other
# counts twice in the regeneration.
set far 0
set near 0
foreach name {dn dp} {
    foreach {net lower upper} {lat_a far near lat_b near far} {
        lassign [dict get $reaches "${name}_gl $net"] low
        lassign [dict get $reaches "${name}_gr $net"] - high
        set $lower [expr {max([set $lower], $axis - $low)}]
        set $upper [expr {max([set $upper], $high - $axis)}]
    }
}
foreach name {dn dp} {
    reach "${name}_gl lat_a" [expr {$axis - $far}]
    reach "${name}_gr lat_a" [expr {$axis + $near}]
    reach "${name}_gl lat_b" [expr {$axis - $near}]
    reach "${name}_gr lat_b" [expr {$axis + $far}]
}

# LATCH INPUT PAIR
# Two-finger devices in ABBA order, so every device and the whole row are symmetric. The shared
# diffusion in the middle of each device is node_a or node_b, so neighbouring devices and the
# dummies face strong_tail only. The lower node track sees about 0.17 fF more to vss from the tie
# strip. It is given to node_b, which cancels the remaining pre_hold and pre_dac imbalance.
set a {nmos 4 2 2 strong_tail pre_dac node_a}
set b {nmos 4 2 2 strong_tail pre_hold node_b}
set dummy {nmos 4 2 1 vss vss vss}
set y [mirrored li ptap $y {vss node_b node_a vss.1 strong_tail} {pre_dac vss pre_hold} {} [list \
    [concat xmi_0 $a] [concat xmi_1 $b] [concat xmi_2 $b] [concat xmi_3 $a] [concat xdli_0 $dummy]] [list \
    [concat xmi_4 $a] [concat xmi_5 $b] [concat xmi_6 $b] [concat xmi_7 $a] [concat xdli_1 $dummy]]]

# PREAMPLIFIER AND BIAS
set y [expr {$y + 1.0}]
set ring_bottom $y
set a {pre_hold fol_hold tail}
set b {pre_dac fol_dac tail}
set y [stripe pp ptap $y {pre_hold vss pre_dac gap tail nbias pbias} \
    {fol_hold vss fol_dac gap nbias} [concat \
    [list {xdpp_0 nmos 10 2.5 1 vss vss vss}] \
    [fingers xmp 12 nmos 10 2.5 $a $b keep] \
    [list {xdpp_1 nmos 10 2.5 1 vss vss vss}] \
    [list {xmtl nmos 3 2 3 tail nbias vss}] \
    [list {xmnbias nmos 2 2 1 nbias nbias vss}] \
    [list {xmnp nmos 2.2 2 1 pbias nbias vss}]]]

# FOLLOWERS
# Four wells, each tied to its own follower source, hold, dac, dac and hold from the left. Every
# well holds one follower finger and one dummy, so both followers see the same well area and edge.
set top [channel fo_sd [expr {$y + 1.0}] 1 {fol_hold vss fol_dac}]
set diff [expr {$top + 1.0}]

# The dac gate track lies below the hold track, so no dac stub or spine crosses it.
set gtop [channel fo_g [expr {$diff + 8 + 1.2}] 1 {fol_dac dac vss hold fol_hold}]
set x [expr {$left + 2.0}]
foreach {net entries} {
    fol_hold {{xdfo_0 pmos 8 1 1 fol_hold fol_hold fol_hold} {xmfh_0 pmos 8 1 1 vss hold fol_hold}}
    fol_dac {{xmfd_0 pmos 8 1 1 vss dac fol_dac} {xdfo_2 pmos 8 1 1 fol_dac fol_dac fol_dac}}
    fol_dac {{xdfo_3 pmos 8 1 1 fol_dac fol_dac fol_dac} {xmfd_1 pmos 8 1 1 vss dac fol_dac}}
    fol_hold {{xmfh_1 pmos 8 1 1 vss hold fol_hold} {xdfo_1 pmos 8 1 1 fol_hold fol_hold fol_hold}}
} {
    set right [row $x $diff 0.4 fo_sd fo_g $entries]
    rect nwell [expr {$x - 1.2}] [expr {$y - 0.8}] [expr {$right + 0.31}] [expr {$diff + 8.31}]
    tie ntap [expr {$x - 0.9}] $right $y fo_sd $net
    set x [expr {$right + 0.31 + 2.0 + 1.2}]
}
dict set rights fo $right

# No gate lands on the vss gate track, which only screens the hold track from the dac track. It
# starts at the shield between the hold and dac spines rather than at the vss spine, because the
# core brings hold in on Metal3 just below the hold track and past the vss spine.
shielded "fo_g vss" [lindex $shields 0] $right

set y [expr {$gtop + 2.4}]

# CURRENT SOURCES
set a {fol_hold pbias vdd}
set b {fol_dac pbias vdd}
set dummy {vdd vdd vdd}
set y [stripe cs1 ntap $y {fol_hold vdd fol_dac} {vdd pbias} [concat \
    [list {xdcs_0 pmos 10.5 4 1 vdd vdd vdd}] \
    [fingers xms 8 pmos 10.5 4 $a $b keep] \
    [list {xdcs_1 pmos 10.5 4 1 vdd vdd vdd}]]]
set y [stripe cs2 ntap $y {fol_hold vdd fol_dac gap pbias} {vdd pbias} [concat \
    [list {xdcs_2 pmos 10.5 4 1 vdd vdd vdd}] \
    [fingers xms2 8 pmos 10.5 4 $a $b swap] \
    [list {xdcs_3 pmos 10.5 4 1 vdd vdd vdd}] \
    [list {xmpbias pmos 8 4 4 pbias pbias vdd}]]]
set ring_top [expr {$y - 0.6}]

# GUARD RING
# Substrate ring around the preamplifier, followers and current sources, with the preamplifier
# tie strip as its bottom side.
set ring_left [expr {$left - 1.5}]
set ring_right [expr {max([dict get $rights pp], [dict get $rights cs2], [dict get $rights fo]) + 2.0}]
foreach {x1 y1 x2 y2} [list \
    $ring_left $ring_bottom [expr {$ring_left + 0.6}] $ring_top \
    [expr {$ring_right - 0.6}] $ring_bottom $ring_right $ring_top \
    $ring_left [expr {$ring_top - 0.6}] $ring_right $ring_top \
    $ring_left [expr {$ring_bottom - 0.3}] $ring_right [expr {$ring_bottom + 0.3}]] {
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# RESISTORS
# Each load is two series strips, interleaved A B B A between dummies. The bias resistor is 24
# strips joined top and bottom in turn. The strips are shortened to make up for the contact
# resistance of the extra heads, so each resistor keeps its value.
set load 37.36
set bias 36.24
channel rs_bottom [expr {$y + 1.8}] 1 {rlh_mid vss}
set strip [expr {$y + 1.8 + 2 * 0.6 + 1.0}]
set top [channel rs_top [expr {$strip + $load + 2.5}] 1 {pre_hold vss pre_dac vdd nbias}]
set strips {
    dummy vss vss
    load vdd rlh_mid
    load vdd rld_mid
    load pre_dac rld_mid
    load pre_hold rlh_mid
    dummy vss vss
}
for {set k 0} {$k < 24} {incr k} {
    set upper [expr {$k == 0 ? "vdd" : ($k == 23 ? "nbias" : "")}]
    lappend strips bias $upper ""
}
lappend strips dummy vss vss
set x [expr {$left + 1.0}]
set k 0
set ends {}
foreach {kind upper lower} $strips {
    set length [expr {$kind eq "bias" ? $bias : $load}]
    box values [snap $x]um [snap $strip]um [snap $x]um [snap $strip]um
    magic::gencell sg13g2::rppd xr_$k w 0.5 l $length bar 0 guard 0
    lassign [label_point xr_$k/R1] ux uy
    lassign [label_point xr_$k/R2] lx ly
    if {$upper ne ""} {hook rs_top $upper $ux $uy}
    if {$lower ne "" && $lower ne "rld_mid"} {hook rs_bottom $lower $lx $ly}
    lappend ends [list $ux $uy $lx $ly]
    set x [expr {$x + 1.5}]
    incr k
}

# Metal2 joints between neighbours: the inner dac load and the bias chain
proc joint {ends a b side} {
    lassign [lindex $ends $a] ux uy lx ly
    lassign [lindex $ends $b] vx vy mx my
    if {$side eq "top"} {
        rect metal2 [expr {$ux - 0.1}] [expr {$uy - 0.15}] [expr {$vx + 0.1}] [expr {$uy + 0.15}]
    } else {
        rect metal2 [expr {$lx - 0.1}] [expr {$ly - 0.15}] [expr {$mx + 0.1}] [expr {$ly + 0.15}]
    }
}
joint $ends 2 3 bottom
for {set k 0} {$k < 23} {incr k} {
    joint $ends [expr {6 + $k}] [expr {7 + $k}] [expr {$k % 2 ? "top" : "bottom"}]
}
set resistor_right $x

# Magic writes no EXTBlock (111/0) over rppd. The block is written here as a one-rectangle GDS
# cell and read back read-only, so its layer is copied into the output unchanged.
proc extblock {path x1 y1 x2 y2} {
    set nm {}
    foreach value [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend nm [expr {round($value * 1000)}]
    }
    set date [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [binary format SSS 6 2 600]
    append data [binary format SS 28 258] $date
    append data [binary format SS 12 518] extblock
    append data [binary format SSH32 20 773 3E4189374BC6A7EF3944B82FA09B5A53]
    append data [binary format SS 28 1282] $date
    append data [binary format SS 12 1542] extblock
    append data [binary format SS 4 2048]
    append data [binary format SSS 6 3330 111] [binary format SSS 6 3586 0]
    append data [binary format SSI10 44 4099 $nm]
    append data [binary format SS 4 4352] [binary format SS 4 1792] [binary format SS 4 1024]
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
}
extblock build/gds/comparator_extblock.gds [expr {$left + 0.8}] [expr {$strip - 0.2}] \
    [expr {$x - 0.8}] [expr {$strip + $load + 1.06}]
gds readonly true
gds read build/gds/comparator_extblock.gds
load comparator
box values 0 0 0 0
getcell extblock

# POLE CAPACITORS
# The capacitors sit right above the load heads, so pre_hold and pre_dac need no track of their
# own across the block. Top plates on TopMetal1 reach their tracks through a stack below the
# plate, and the bottom plates reach vss through a Metal5 tab.
proc track_stack {chan net x to} {
    set ty [dict get $::tracks "$chan $net"]
    stack $x $ty 3 $to
    reach "$chan $net" $x
}
set size 10.2
set x [expr {$left + 1.0}]
set plate [expr {$top + 3.0}]
foreach {name net side} {xcph pre_hold 1 xcpd pre_dac -1} {
    box values [snap $x]um [snap $plate]um [snap $x]um [snap $plate]um
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    set center [expr {$x + 0.6 + $size / 2}]
    set tab [expr {$center + $side * 2.82}]
    rect metal6 [expr {$center - $size / 2 + 0.2}] [expr {$plate + 0.8}] [expr {$center + $size / 2 - 0.2}] [expr {$plate + $size + 0.4}]
    set ty [dict get $tracks "rs_top $net"]
    rect metal6 [expr {$tab - 0.82}] [expr {$ty - 0.82}] [expr {$tab + 0.82}] [expr {$plate + 2.0}]
    track_stack rs_top $net $tab 6
    set vy [dict get $tracks "rs_top vss"]
    rect metal5 [expr {$x + 0.5}] [expr {$vy - 0.2}] [expr {$x + 1.5}] [expr {$plate + 1.0}]
    track_stack rs_top vss [expr {$x + 1.0}] 5
    set x [expr {$x + $size + 3.7}]
}

# LABELS
finish
set index 1
foreach net {hold dac latch out vdd vss fol_hold fol_dac pre_hold pre_dac tail node_a node_b
             lat_a lat_b set reset nbias pbias} {
    lassign [dict get $spines $net] x width
    set low 1e9
    dict for {key ty} $tracks {
        if {[lindex $key 1] eq $net && [dict exists $reaches $key]} {set low [expr {min($low, $ty)}]}
    }
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$low - 0.2}]]um [snap [expr {$x + 0.1}]]um [snap $low]um
    label $net c metal4
    if {$index <= 6} {
        port make $index
        incr index
    }
}

select top cell
gds write build/gds/comparator
quit -noprompt
