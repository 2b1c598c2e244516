set top sampler
set pitch 0.7
set low_nets {hold vss vin vdd sample_b boot_top boot_bot gate gate_b pgate gate_mid}
set high_nets {sample gate gate_b pgate vdd sample_b}
set bridged {gate gate_b pgate vdd sample_b}

# DRAWING HELPERS
# Devices carry no vias of their own. Drain and source leave downwards on Metal1 and the gate
# upwards, each through a via to a Metal2 stub that ends on a Metal3 track of its net.
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc stack {name bottom top x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::via $name metalbot $bottom metaltop $top
    select cell $name
    return [box values]
}

# Centre a via stack on a point.
proc stack_at {name bottom top x y} {
    lassign [stack $name $bottom $top 0 0] x1 y1 x2 y2
    select cell $name
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
}

proc track_y {side net} {
    global pitch low_nets high_nets
    if {$side eq "low"} {
        return [expr {-3.0 - [lsearch -exact $low_nets $net] * $pitch}]
    }
    return [expr {3.0 + [lsearch -exact $high_nets $net] * $pitch}]
}

proc reach {side net x} {
    global span
    lappend span($side,$net) $x
}

# Metal1 from a pad to a via, then Metal2 to the net's track.
proc drop {name side net x y} {
    if {$side eq "low"} { set via_y [expr {$y - 1.2}] } else { set via_y [expr {$y + 1.0}] }
    rect metal1 [expr {$x - 0.1}] [expr {min($y, $via_y)}] [expr {$x + 0.1}] [expr {max($y, $via_y)}]
    stack_at ${name}_v1 metal1 metal2 $x $via_y
    set ty [track_y $side $net]
    rect metal2 [expr {$x - 0.1}] [expr {min($ty, $via_y)}] [expr {$x + 0.1}] [expr {max($ty, $via_y)}]
    stack_at ${name}_v2 metal2 metal3 $x $ty
    reach $side $net $x
}

proc terminals {instance} {
    global top
    select cell $instance
    set placed [box values]
    load [instance list celldef $instance]
    select top cell
    set own [box values]
    set dx [expr {[lindex $placed 0] - [lindex $own 0]}]
    set dy [expr {[lindex $placed 1] - [lindex $own 1]}]
    set found {}
    set port [port first]
    while {$port != -1} {
        set name [port $port name]
        findlabel $name
        set at [box values]
        dict set found $name [list [expr {[lindex $at 0] + $dx}] [expr {[lindex $at 1] + $dy}]]
        set port [port $port next]
    }
    load $top
    return $found
}

proc mos {name type w l x nets} {
    box ${x}um 0um ${x}um 0um
    magic::gencell sg13g2::$type $name w $w l $l nf 1 guard 0 botc 0 viasrc 0 viadrn 0 viagate 0
    set at [terminals $name]
    lassign $nets drain gate source
    drop ${name}_d low $drain {*}[dict get $at D]
    drop ${name}_s low $source {*}[dict get $at S]
    drop ${name}_g high $gate {*}[dict get $at G]
}

# A 1 um wide tap column, tied down to its track.
proc tap {name kind net x} {
    rect $kind $x -0.6 [expr {$x + 1.0}] 1.4
    rect metal1 [expr {$x + 0.15}] -0.45 [expr {$x + 0.85}] 1.25
    rect [string map {sd sc} $kind] [expr {$x + 0.2}] -0.4 [expr {$x + 0.8}] 1.2
    drop $name low $net [expr {$x + 0.5}] -0.4
}

proc label_on {net side} {
    global span
    set y [track_y $side $net]
    set x [lindex [lsort -real $span($side,$net)] 0]
    box ${x}um [expr {$y - 0.1}]um [expr {$x + 0.2}]um [expr {$y + 0.1}]um
    label $net c metal3
    port make
}

load $top -force
snap internal

# NMOS
# The switch sits next to Cs and the hold track is the first below the row, with only vss beside
# it, because a track of sample_b beside hold put a pedestal of about 3 LSB on it.
tap tap_vss_left psd vss 0.0
mos xmsw sg13_lv_nmos 0.15 0.13 1.6 {vin gate hold}
mos xmns sg13_lv_nmos 0.5 0.13 4.0 {boot_bot gate vin}
mos xmnc sg13_lv_nmos 0.3 0.13 6.4 {gate vdd gate_mid}
mos xmnd sg13_lv_nmos 0.3 0.13 8.8 {gate_mid sample_b vss}
mos xmnx sg13_lv_nmos 0.3 0.13 11.2 {pgate sample boot_bot}
mos xmng sg13_lv_nmos 0.3 0.13 13.6 {gate_b gate vss}
mos xmnb sg13_lv_nmos 0.3 0.13 16.0 {boot_bot gate_b vss}
mos xmni sg13_lv_nmos 0.3 0.13 18.4 {sample_b sample vss}
tap tap_vss_right psd vss 20.0

# PMOS ON BOOT_TOP
# Their well follows boot_top, which rises above vdd while sampling.
rect nwell 23.0 -1.0 34.4 2.0
tap tap_boot nsd boot_top 23.4
mos xmpr sg13_lv_pmos 0.3 0.13 25.0 {pgate sample vdd}
mos xmpx sg13_lv_pmos 0.15 0.13 27.4 {pgate gate boot_top}
mos xmps sg13_lv_pmos 0.5 0.13 29.8 {gate pgate boot_top}
mos xmpt sg13_lv_pmos 0.3 0.13 32.2 {boot_top gate vdd}

# PMOS ON VDD
rect nwell 36.4 -1.0 43.0 2.0
tap tap_vdd nsd vdd 36.8
mos xmpg sg13_lv_pmos 0.15 0.5 38.4 {gate_b gate vdd}
mos xmpi sg13_lv_pmos 0.5 0.13 40.8 {sample_b sample vdd}

# BRIDGES
# Nets with tracks on both sides of the row are joined on Metal4 past its end.
set x 45.5
foreach net $bridged {
    set low [track_y low $net]
    set high [track_y high $net]
    rect metal4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    stack_at bridge_${net}_low metal3 metal4 $x $low
    stack_at bridge_${net}_high metal3 metal4 $x $high
    reach low $net $x
    reach high $net $x
    set x [expr {$x + 1.0}]
}

# SAMPLING CAPACITOR
# Cs sits left of the row, its top plate (TopMetal1) brought to the hold track and its Metal5
# bottom plate to the vss track.
box -32um -16um -32um -16um
magic::gencell sg13g2::cap_cmim xcs w 25.8 l 25.8
select cell xcs
lassign [box values] cx1 cy1 cx2 cy2
set hold_y [track_y low hold]
rect metal6 [expr {$cx2 - 3.0}] [expr {$hold_y - 0.82}] -1.5 [expr {$hold_y + 0.82}]
stack_at cs_top metal3 metal6 -2.4 $hold_y
reach low hold -2.4
set vss_y [track_y low vss]
rect metal5 [expr {$cx2 - 1.0}] [expr {$vss_y - 0.3}] -4.2 [expr {$vss_y + 0.3}]
stack_at cs_bottom metal3 metal5 -4.6 $vss_y
reach low vss -4.6

# BOOST CAPACITOR
box 52um 0um 52um 0um
magic::gencell sg13g2::cap_cmim xcb w 12 l 12
select cell xcb
lassign [box values] bx1 by1 bx2 by2
set boot_bot_y [track_y low boot_bot]
rect metal5 [expr {$bx1 + 0.2}] [expr {$boot_bot_y - 0.3}] [expr {$bx1 + 1.2}] [expr {$by1 + 1.0}]
stack_at cb_bottom metal3 metal5 [expr {$bx1 + 0.7}] $boot_bot_y
reach low boot_bot [expr {$bx1 + 0.7}]
set boot_top_y [track_y low boot_top]
rect metal6 [expr {$bx2 - 2.5}] [expr {$boot_top_y - 0.82}] [expr {$bx2 - 0.86}] [expr {$by1 + 3.0}]
stack_at cb_top metal3 metal6 [expr {$bx2 - 1.68}] $boot_top_y
reach low boot_top [expr {$bx2 - 1.68}]

# TRACKS
foreach key [array names span] {
    lassign [split $key ,] side net
    set y [track_y $side $net]
    set xs [lsort -real $span($key)]
    rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.14}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.14}]
}

# PORTS AND PROBED NETS
label_on vin low
label_on hold low
label_on vss low
label_on vdd low
label_on sample high
label_on gate low

# CHECK
select top cell
drc check
drc catchup
puts "magic drc: [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes] [lindex $boxes 0]"
}
gds write build/gds/sampler
quit -noprompt
