set top sampler
set pitch 0.7
set gap 1.5

# Row 1 holds the switch and its boost, row 2 below it the pump, its delay and the clamp.
set row_y(1) 0.0
set row_y(2) -21.5
set low_nets(1) {hold vss vin vdd sample_b boot_top boot_bot gate gate_mid gate_b pgate neg}
set high_nets(1) {sample gate vdd gate_b pgate sample_b}
set low_nets(2) {vss neg vdd sample_delayed sample_up sample_slow_b sample_mid sample_slow sample_sharp_b sample_sharp sample_delayed_b clamp_mid clamp_gate clamp_up neg_ref}
set high_nets(2) {sample vss sample_slow_b sample_slow sample_sharp_b sample_sharp sample_delayed_b neg_ref clamp_gate tie neg}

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

proc track_y {row side net} {
    global pitch low_nets high_nets row_y
    if {$side eq "low"} {
        return [expr {$row_y($row) - 3.0 - [lsearch -exact $low_nets($row) $net] * $pitch}]
    }
    return [expr {$row_y($row) + 3.0 + [lsearch -exact $high_nets($row) $net] * $pitch}]
}

proc reach {row side net x} {
    global span
    lappend span($row,$side,$net) $x
}

# Metal1 from a pad to a via, then Metal2 to the net's track.
proc drop {name row side net x y} {
    global row_y
    if {$side eq "low"} {
        set via_y [expr {min($y - 1.2, $row_y($row) - 1.0)}]
    } else {
        set via_y [expr {$y + 1.0}]
    }
    rect metal1 [expr {$x - 0.1}] [expr {min($y, $via_y)}] [expr {$x + 0.1}] [expr {max($y, $via_y)}]
    stack_at ${name}_v1 metal1 metal2 $x $via_y
    set ty [track_y $row $side $net]
    # A stub shorter than the Metal2 minimum area is lengthened over the device.
    set reach_y [expr {$side eq "low" ? max($ty + 0.75, $via_y) : min($ty - 0.75, $via_y)}]
    rect metal2 [expr {$x - 0.1}] [expr {min($ty, $reach_y)}] [expr {$x + 0.1}] [expr {max($ty, $reach_y)}]
    stack_at ${name}_v2 metal2 metal3 $x $ty
    reach $row $side $net $x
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

# Places a device with its lower left corner at x on a row and gives its right edge.
proc mos {name type w l row x nets} {
    global row_y
    box ${x}um $row_y($row)um ${x}um $row_y($row)um
    magic::gencell sg13g2::$type $name w $w l $l nf 1 guard 0 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    set right [lindex [box values] 2]
    set at [terminals $name]
    lassign $nets drain gate source
    drop ${name}_d $row low $drain {*}[dict get $at D]
    drop ${name}_s $row low $source {*}[dict get $at S]
    drop ${name}_g $row high $gate {*}[dict get $at G]
    return $right
}

# A row of devices from x on, each a gap from the last; gives the end of the row.
proc place_row {row x devices} {
    global gap
    foreach {name type w l nets} $devices {
        set x [expr {[mos $name $type $w $l $row $x $nets] + $gap}]
    }
    return $x
}

# A 1 um wide tap column, tied down to its track.
proc tap {name kind net row x} {
    global row_y
    set y $row_y($row)
    rect $kind $x [expr {$y - 0.6}] [expr {$x + 1.0}] [expr {$y + 1.4}]
    rect metal1 [expr {$x + 0.15}] [expr {$y - 0.45}] [expr {$x + 0.85}] [expr {$y + 1.25}]
    rect [string map {sd sc} $kind] [expr {$x + 0.2}] [expr {$y - 0.4}] [expr {$x + 0.8}] [expr {$y + 1.2}]
    drop $name $row low $net [expr {$x + 0.5}] [expr {$y - 0.4}]
}

proc well {row x1 x2 top} {
    global row_y
    rect nwell $x1 [expr {$row_y($row) - 1.0}] $x2 [expr {$row_y($row) + $top}]
}

# A Metal3 label at the first or last point of a net's track on one row and side.
proc label_on {net row side end} {
    global span
    set y [track_y $row $side $net]
    set xs [lsort -real $span($row,$side,$net)]
    if {$end eq "first"} {
        set x [lindex $xs 0]
    } else {
        set x [expr {[lindex $xs end] - 0.2}]
    }
    box ${x}um [expr {$y - 0.1}]um [expr {$x + 0.2}]um [expr {$y + 0.1}]um
    label $net c metal3
    port make
}

load $top -force
snap internal

# ROW 1 NMOS
# The switch sits next to Cs and the hold track is the first below the row, with only vss beside
# it, because a track of sample_b beside hold put a pedestal of about 3 LSB on it.
tap tap_vss_left psd vss 1 0.0
mos xmsw sg13_lv_nmos 0.15 0.13 1 1.6 {vin gate hold}
mos xmns sg13_lv_nmos 0.5 0.13 1 4.0 {boot_bot gate vin}
mos xmnc sg13_lv_nmos 0.3 0.13 1 6.4 {gate vdd gate_mid}
mos xmnd sg13_lv_nmos 0.3 0.13 1 8.8 {gate_mid sample_b neg}
mos xmnx sg13_lv_nmos 0.3 0.13 1 11.2 {pgate sample boot_bot}
mos xmng sg13_lv_nmos 0.3 0.13 1 13.6 {gate_b gate vss}
mos xmnb sg13_lv_nmos 0.3 0.13 1 16.0 {boot_bot gate_b vss}
mos xmni sg13_lv_nmos 0.3 0.13 1 18.4 {sample_b sample vss}
tap tap_vss_right psd vss 1 20.0

# ROW 1 PMOS ON BOOT_TOP
# Their well follows boot_top, which rises above vdd while sampling.
well 1 23.0 34.4 2.0
tap tap_boot nsd boot_top 1 23.4
mos xmpr sg13_lv_pmos 0.3 0.13 1 25.0 {pgate sample vdd}
mos xmpx sg13_lv_pmos 0.15 0.13 1 27.4 {pgate gate boot_top}
mos xmps sg13_lv_pmos 0.5 0.35 1 29.6 {gate pgate boot_top}
mos xmpt sg13_lv_pmos 0.3 0.13 1 32.2 {boot_top gate vdd}

# ROW 1 PMOS ON VDD
well 1 36.4 43.0 2.0
tap tap_vdd nsd vdd 1 36.8
mos xmpg sg13_lv_pmos 0.15 0.5 1 38.4 {gate_b gate vdd}
mos xmpi sg13_lv_pmos 0.5 0.13 1 40.8 {sample_b sample vdd}

# ROW 2 NMOS
tap tap_pump_left psd vss 2 0.0
set x [place_row 2 1.6 {
    xmnl sg13_lv_nmos 0.3 0.13 {sample_slow_b sample sample_mid}
    xmno sg13_lv_nmos 0.3 0.13 {sample_mid tie vss}
    xmcl sg13_lv_nmos 2 2 {vss sample_slow_b vss}
    xmnj sg13_lv_nmos 0.15 0.13 {sample_slow sample_slow_b vss}
    xmnh sg13_lv_nmos 0.15 0.13 {sample_sharp_b sample_slow vss}
    xmne sg13_lv_nmos 0.3 0.13 {sample_sharp sample_sharp_b vss}
    xmnm sg13_lv_nmos 0.5 0.13 {sample_delayed_b sample_sharp vss}
    xmnk sg13_lv_nmos 0.15 0.5 {sample_delayed sample_delayed_b vss}
    xmnt sg13_lv_nmos 0.15 0.13 {neg clamp_gate clamp_mid}
    xmnv sg13_lv_nmos 0.15 0.13 {clamp_mid clamp_gate vss}
    xmnu sg13_lv_nmos 0.15 0.13 {clamp_gate tie neg}
}]
tap tap_pump_right psd vss 2 $x

# Sample runs beside a vss track over the whole row, because sample_slow_b beside it was pulled
# about 0.2 V below vss at every falling edge.
reach 2 high vss 1.0

# ROW 2 PMOS ON VDD
set well_left [expr {$x + 3.0}]
tap tap_pump_vdd nsd vdd 2 [expr {$well_left + 0.4}]
set x [place_row 2 [expr {$well_left + 2.0}] {
    xmpl sg13_lv_pmos 0.15 0.13 {sample_up sample vdd}
    xmpq sg13_lv_pmos 0.15 1.5 {sample_slow_b vss sample_up}
    xmpo sg13_lv_pmos 0.15 0.13 {sample_slow_b tie vdd}
    xmpj sg13_lv_pmos 0.15 0.13 {sample_slow sample_slow_b vdd}
    xmph sg13_lv_pmos 0.3 0.13 {sample_sharp_b sample_slow vdd}
    xmpe sg13_lv_pmos 0.3 0.13 {sample_sharp sample_sharp_b vdd}
    xmpm sg13_lv_pmos 1 0.13 {sample_delayed_b sample_sharp vdd}
    xmpk sg13_lv_pmos 0.5 0.13 {sample_delayed sample_delayed_b vdd}
    xmpu sg13_lv_pmos 0.15 0.5 {clamp_up tie vdd}
    xmpw sg13_lv_pmos 0.15 0.5 {clamp_gate tie clamp_up}
}]
tap tap_pump_vdd_right nsd vdd 2 [expr {$x - 0.5}]
set x [expr {$x + 1.5}]
well 2 $well_left [expr {$x - 0.5}] 2.4

# ROW 2 PMOS ON VSS
# The pump pair sits in a well of its own on vss, because its drains go below vss.
set well_left [expr {$x + 1.5}]
tap tap_pump_vss nsd vss 2 [expr {$well_left + 0.4}]
set x [place_row 2 [expr {$well_left + 2.0}] {
    xmpn sg13_lv_pmos 1 0.25 {neg neg_ref vss}
    xmpf sg13_lv_pmos 0.15 0.13 {neg_ref neg vss}
}]
well 2 $well_left [expr {$x - 0.5}] 2.4
set row_end $x

# SAMPLING CAPACITOR
# Cs sits left of row 1, its top plate (TopMetal1) brought to the hold track and its Metal5
# bottom plate to the vss track.
box -32um -16um -32um -16um
magic::gencell sg13g2::cap_cmim xcs w 25.8 l 25.8
select cell xcs
lassign [box values] cx1 cy1 cx2 cy2
set hold_y [track_y 1 low hold]
rect metal6 [expr {$cx2 - 3.0}] [expr {$hold_y - 0.82}] -1.5 [expr {$hold_y + 0.82}]
stack_at cs_top metal3 metal6 -2.4 $hold_y
reach 1 low hold -2.4
set vss_y [track_y 1 low vss]
rect metal5 [expr {$cx2 - 1.0}] [expr {$vss_y - 0.3}] -4.2 [expr {$vss_y + 0.3}]
stack_at cs_bottom metal3 metal5 -4.6 $vss_y
reach 1 low vss -4.6

# NEG CAPACITOR
# Cn sits below Cs, left of row 2, strapped like Cs. Its top plate is on vss, so that the plates
# facing the top plate of Cs are vss and not neg.
box -32um -47um -32um -47um
magic::gencell sg13g2::cap_cmim xcn w 24 l 24
select cell xcn
lassign [box values] nx1 ny1 nx2 ny2
set vss_y [track_y 2 low vss]
rect metal6 [expr {$nx2 - 3.0}] [expr {$vss_y - 0.82}] -1.5 [expr {$vss_y + 0.82}]
stack_at cn_top metal3 metal6 -2.4 $vss_y
reach 2 low vss -2.4
set neg_y [track_y 2 low neg]
rect metal5 [expr {$nx2 - 1.0}] [expr {$neg_y - 0.3}] -4.2 [expr {$neg_y + 0.3}]
stack_at cn_bottom metal3 metal5 -4.6 $neg_y
reach 2 low neg -4.6

# BRIDGES
# A net with tracks on more than one side of a row is joined on Metal4. The nets of row 1 are
# joined just past its end, which keeps gate, boot_top and boot_bot short, and the nets of row 2
# alone past the end of row 2.
proc bridge {net x} {
    global span
    set ys {}
    foreach key [array names span *,$net] {
        lassign [split $key ,] row side
        set y [track_y $row $side $net]
        lappend ys $y
        stack_at bridge_${net}_${row}_$side metal3 metal4 $x $y
        reach $row $side $net $x
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
}

set x 44.5
foreach net {gate vdd gate_b pgate sample_b sample vss neg} {
    bridge $net $x
    set x [expr {$x + 1.0}]
}
set cap_x [expr {$x + 1.0}]

set x [expr {$row_end + 2.5}]
foreach net {neg_ref clamp_gate sample_slow_b sample_slow sample_sharp_b sample_sharp sample_delayed_b} {
    bridge $net $x
    set x [expr {$x + 1.0}]
}

# BOOST CAPACITOR
box ${cap_x}um 0um ${cap_x}um 0um
magic::gencell sg13g2::cap_cmim xcb w 11 l 11
select cell xcb
lassign [box values] bx1 by1 bx2 by2
set boot_bot_y [track_y 1 low boot_bot]
rect metal5 [expr {$bx1 + 0.2}] [expr {$boot_bot_y - 0.3}] [expr {$bx1 + 1.2}] [expr {$by1 + 1.0}]
stack_at cb_bottom metal3 metal5 [expr {$bx1 + 0.7}] $boot_bot_y
reach 1 low boot_bot [expr {$bx1 + 0.7}]
set boot_top_y [track_y 1 low boot_top]
rect metal6 [expr {$bx2 - 2.5}] [expr {$boot_top_y - 0.82}] [expr {$bx2 - 0.86}] [expr {$by1 + 3.0}]
stack_at cb_top metal3 metal6 [expr {$bx2 - 1.68}] $boot_top_y
reach 1 low boot_top [expr {$bx2 - 1.68}]

# KICK CAPACITORS
# Both sit below the low tracks of row 2, each plate strapped up to its own track.
proc kick_cap {name w x y top_net bottom_net} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $w l $w
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set bottom_y [track_y 2 low $bottom_net]
    rect metal5 [expr {$x1 + 0.2}] [expr {$y2 - 1.0}] [expr {$x1 + 1.2}] [expr {$bottom_y + 0.3}]
    stack_at ${name}_bottom metal3 metal5 [expr {$x1 + 0.7}] $bottom_y
    reach 2 low $bottom_net [expr {$x1 + 0.7}]
    set top_y [track_y 2 low $top_net]
    rect metal6 [expr {$x2 - 2.5}] [expr {$y2 - 3.0}] [expr {$x2 - 0.86}] [expr {$top_y + 0.82}]
    stack_at ${name}_top metal3 metal6 [expr {$x2 - 1.68}] $top_y
    reach 2 low $top_net [expr {$x2 - 1.68}]
    return $x2
}
set kick_y [expr {[track_y 2 low [lindex $low_nets(2) end]] - 2.0 - 9.4}]
kick_cap xck 9.4 2.0 $kick_y neg sample_delayed
kick_cap xcr 8 [expr {$row_end - 10.0}] $kick_y neg_ref sample_delayed_b

# TRACKS
foreach key [array names span] {
    lassign [split $key ,] row side net
    set y [track_y $row $side $net]
    set xs [lsort -real $span($key)]
    rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.14}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.14}]
}

# PORTS AND PROBED NETS
label_on vin 1 low first
label_on hold 1 low first
label_on vss 1 low first
label_on vdd 1 low first
label_on sample 1 high first
label_on tie 2 high first
label_on neg 2 low last
label_on gate 1 low first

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
