load serial_dac -silent
box values 0 0 0 0

# ARRAY
# Rows carry one net each (row 0 and 5 and columns 0 and 16 are dummies), so that every row's top
# plates join on one TopMetal1 bar and c1 never crosses dac. C1 rows sit inside the dac rows.
set unit 6.92
set pitch_x 8.22
set pitch_y 11.8
set columns 17
set row_nets {vss dac c1 c1 dac vss}
set c1_dummy_column 8          ;# C1 has 29 of its 30 places

# SWITCH BLOCK
set block_x [expr {8*$pitch_x - 16.0}]
set y_run -8.0
set y_ntap -12.0
set y_p -16.6
set y_n -31.85

proc rect {layer x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} {set $v [expr {round([set $v]*200)/200.0}]}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size/2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

proc tag {net layer x y} {
    foreach v {x y} {set $v [expr {round([set $v]*200)/200.0}]}
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
}

# Places a device with its bbox centred on x, NMOS with the bottom at y and the gate contact on
# top, PMOS with the top at y and the gate contact below, and records its D, S and G contacts.
proc device {name kind w x y {l 0.13}} {
    global terminal
    box values 0 0 0 0
    if {$kind eq "sg13_lv_nmos"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    lappend contacts viasrc 0 viadrn 0 viagate 0
    if {[string match x?_share $name]} {lappend contacts diffcov 50}
    magic::gencell sg13g2::$kind $name w $w l $l nf 1 {*}$contacts
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2)/2.0}]
    set dy [expr {$kind eq "sg13_lv_nmos" ? $y - $y1 : $y - $y2}]
    set dx [expr {round($dx*200)/200.0}]
    set dy [expr {round($dy*200)/200.0}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    lassign [box values] x1 y1 x2 y2
    set definition [instance list celldef]
    select clear
    load $definition
    select top cell
    lassign [box values] lx1 ly1 lx2 ly2
    foreach pin {D S G} {
        findlabel $pin
        lassign [box values] px py
        set terminal($name,$pin) [list [expr {round(($px - $lx1 + $x1)*200)/200.0}] [expr {round(($py - $ly1 + $y1)*200)/200.0}]]
    }
    load serial_dac
}

# MIM UNITS
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column*$pitch_x - $unit/2.0 - 0.6}]
        set y [expr {$row*$pitch_y - $unit/2.0 - 0.6}]
        box values ${x}um ${y}um ${x}um ${y}um
        magic::gencell sg13g2::cap_cmim cap_${row}_$column w $unit l $unit
    }
}
select clear

# Bottom plates on one Metal5 sheet
set plate_edge [expr {$unit/2.0 + 0.6}]
set x_right [expr {($columns-1)*$pitch_x}]
set y_top [expr {5*$pitch_y}]
rect metal5 -$plate_edge -$plate_edge [expr {$x_right + $plate_edge}] [expr {$y_top + $plate_edge}]

# TOP PLATE BARS
set contact_edge [expr {$unit/2.0 - 0.2}]
for {set row 1} {$row <= 4} {incr row} {
    set y [expr {$row*$pitch_y}]
    set first [expr {$pitch_x - $contact_edge}]
    set last [expr {($columns-2)*$pitch_x + $contact_edge}]
    if {[lindex $row_nets $row] eq "c1"} {
        set split [expr {$c1_dummy_column*$pitch_x}]
        if {$row == 2} {
            rect metal6 $first [expr {$y-$contact_edge}] [expr {$split - $pitch_x + $contact_edge}] [expr {$y+$contact_edge}]
            rect metal6 [expr {$split + $pitch_x - $contact_edge}] [expr {$y-$contact_edge}] $last [expr {$y+$contact_edge}]
            continue
        }
    }
    rect metal6 $first [expr {$y-$contact_edge}] $last [expr {$y+$contact_edge}]
}

# VSS FRAME AND SHIELDS
# Ring rows and columns are joined on TopMetal1, with a shield between every pair of rows, and
# tied down to the Metal5 sheet between the units.
foreach row {0 5} {
    set y [expr {$row*$pitch_y}]
    rect metal6 -$contact_edge [expr {$y-$contact_edge}] [expr {$x_right+$contact_edge}] [expr {$y+$contact_edge}]
}
foreach column [list 0 [expr {$columns-1}]] {
    set x [expr {$column*$pitch_x}]
    rect metal6 [expr {$x-$contact_edge}] -$contact_edge [expr {$x+$contact_edge}] [expr {$y_top+$contact_edge}]
}
for {set row 0} {$row < 5} {incr row} {
    set y [expr {($row + 0.5)*$pitch_y}]
    rect metal6 -$contact_edge [expr {$y-0.82}] [expr {$x_right+$contact_edge}] [expr {$y+0.82}]
    for {set column 0} {$column < $columns - 1} {incr column} {
        square via5 [expr {($column + 0.5)*$pitch_x}] $y 0.62
    }
}

# C1 dummy place: its top plate goes up to the shield above on TopMetal2, which is widened there
# for the via. The two halves of its row are joined to the next c1 row instead.
set x [expr {$c1_dummy_column*$pitch_x}]
set y [expr {2*$pitch_y}]
set y_shield [expr {$y + $pitch_y/2.0}]
rect metal6 [expr {$x-1.2}] [expr {$y_shield-1.0}] [expr {$x+1.2}] [expr {$y_shield+1.0}]
rect metal7 [expr {$x-1.2}] [expr {$y-1.2}] [expr {$x+1.2}] [expr {$y_shield+1.2}]
square via6 $x $y 1.9
square via6 $x $y_shield 1.9
set x [expr {($c1_dummy_column + 4)*$pitch_x}]
rect metal7 [expr {$x-1.2}] [expr {$y-1.2}] [expr {$x+1.2}] [expr {$y+$pitch_y+1.2}]
square via6 $x $y 1.9
square via6 $x [expr {$y+$pitch_y}] 1.9

# COLLECTORS
# c1 comes down on TopMetal2 over the left ring column, dac over the right one. Both run from
# the top dac row, so their lengths match. Each is set 1.4 um out from the ring's centre to keep it
# further from the other net's bars, while still covering its label.
set x_c1 -1.4
set x_dac [expr {$x_right + 1.4}]
set y_high [expr {4*$pitch_y + 1.5}]
foreach {x net} [list $x_c1 c1 $x_dac dac] {
    rect metal7 [expr {$x-1.5}] [expr {$y_run-1.5}] [expr {$x+1.5}] $y_high
    for {set row 1} {$row <= 4} {incr row} {
        if {[lindex $row_nets $row] ne $net} continue
        set y [expr {$row*$pitch_y}]
        set x_tap [expr {$net eq "c1" ? $pitch_x : $x_right - $pitch_x}]
        rect metal7 [expr {min($x,$x_tap)-1.5}] [expr {$y-1.5}] [expr {max($x,$x_tap)+1.5}] [expr {$y+1.5}]
        square via6 $x_tap $y 1.9
    }
}
rect metal7 [expr {$x_c1-1.5}] [expr {$y_run-1.5}] [expr {$block_x+1.2}] [expr {$y_run+1.5}]
rect metal7 [expr {$block_x+32.0-1.2}] [expr {$y_run-1.5}] [expr {$x_dac+1.5}] [expr {$y_run+1.5}]
tag c1 metal7 0 [expr {2.5*$pitch_y}]
tag dac metal7 $x_right [expr {2.5*$pitch_y}]

# DEVICES
# name kind w x; x is local to the switch block, PMOS sit 0.6 um right of their NMOS slot
set devices {
    xmi_c1_ref    n 0.5  1.5   xpi_c1_ref    p 1    1.5
    xm_c1_ref     n 8    3.5   xp_c1_ref     p 4    3.5
    xmd_c1_ref_c1 n 4    5.0   xpd_c1_ref_c1 p 2    5.0
    xmi_c1_gnd    n 0.5  7.0   xpi_c1_gnd    p 1    7.0
    xm_c1_gnd     n 1    9.0   xp_c1_gnd     p 0.5  9.0
    xmd_c1_gnd_c1 n 0.5  10.5  xpd_c1_gnd_c1 p 0.25 10.5
    xmi_share     n 0.5  12.5  xpi_share     p 1    12.5
    xmd_share_c1  n 2    14.5  xpd_share_c1  p 1    14.5
    xm_share      n 4    16.0  xp_share      p 2    16.0
    xmd_share_dac n 2    17.5  xpd_share_dac p 1    17.5
    xmd_c2_gnd_dac n 0.5 21.5  xpd_c2_gnd_dac p 0.25 21.5
    xm_c2_gnd     n 1    23.0  xp_c2_gnd     p 0.5  23.0
    xmi_c2_gnd    n 0.5  25.0  xpi_c2_gnd    p 1    25.0
    xmd_c2_ref_dac n 4   27.0  xpd_c2_ref_dac p 2   27.0
    xm_c2_ref     n 8    28.5  xp_c2_ref     p 4    28.5
    xmi_c2_ref    n 0.5  30.5  xpi_c2_ref    p 1    30.5
    xm_copy_dac   n 0.3  33.5
    xmi_stack_gate n 0.3 35.5  xpi_stack_gate p 0.6 35.5
    xmg_stack_gate n 0.4 37.5  xpg_stack_gate p 0.3 37.5
    xmi_hold_gate n 0.3  39.5  xpi_hold_gate p 0.6  39.5
    xmg_hold_gate n 0.4  41.5  xpg_hold_gate p 0.3  41.5
    xmd_hold_gate n 1.9  44.3
    xm_tie        n 0.15 45.8
    xm_copy_mid   n 0.3  47.3
    xm_copy_hold  n 0.3  48.8
}
set length {xpg_stack_gate 0.5 xpg_hold_gate 0.5}
foreach {name kind w x} $devices {
    set l [expr {[dict exists $length $name] ? [dict get $length $name] : 0.13}]
    if {$kind eq "n"} {
        device $name sg13_lv_nmos $w [expr {$block_x + $x}] $y_n $l
    } else {
        device $name sg13_lv_pmos $w [expr {$block_x + $x + 0.6}] $y_p $l
    }
}
select clear

# NETS OF EACH TERMINAL
# name D G S, with D on the left contact
set nets {
    xmi_c1_ref c1_ref_n c1_ref vss      xpi_c1_ref c1_ref_n c1_ref vdd
    xm_c1_ref vref c1_ref c1            xp_c1_ref vref c1_ref_n c1
    xmd_c1_ref_c1 c1 c1_ref_n c1        xpd_c1_ref_c1 c1 c1_ref c1
    xmi_c1_gnd c1_gnd_n c1_gnd vss      xpi_c1_gnd c1_gnd_n c1_gnd vdd
    xm_c1_gnd vss c1_gnd c1             xp_c1_gnd vss c1_gnd_n c1
    xmd_c1_gnd_c1 c1 c1_gnd_n c1        xpd_c1_gnd_c1 c1 c1_gnd c1
    xmi_share share_n share vss         xpi_share share_n share vdd
    xmd_share_c1 c1 share_n c1          xpd_share_c1 c1 share c1
    xm_share c1 share dac               xp_share c1 share_n dac
    xmd_share_dac dac share_n dac       xpd_share_dac dac share dac
    xmd_c2_gnd_dac dac c2_gnd_n dac     xpd_c2_gnd_dac dac c2_gnd dac
    xm_c2_gnd dac c2_gnd vss            xp_c2_gnd dac c2_gnd_n vss
    xmi_c2_gnd c2_gnd_n c2_gnd vss      xpi_c2_gnd c2_gnd_n c2_gnd vdd
    xmd_c2_ref_dac dac c2_ref_n dac     xpd_c2_ref_dac dac c2_ref dac
    xm_c2_ref dac c2_ref vref           xp_c2_ref dac c2_ref_n vref
    xmi_c2_ref c2_ref_n c2_ref vss      xpi_c2_ref c2_ref_n c2_ref vdd
    xmi_stack_gate vss copy stack_gate_n          xpi_stack_gate vdd copy stack_gate_n
    xmg_stack_gate vss stack_gate_n stack_gate    xpg_stack_gate vdd stack_gate_n stack_gate
    xmi_hold_gate vss copy hold_gate_n            xpi_hold_gate vdd copy hold_gate_n
    xmg_hold_gate neg hold_gate_n hold_gate       xpg_hold_gate vdd hold_gate_n hold_gate
    xm_copy_dac dac stack_gate copy_dac_side
    xm_tie copy_dac_side tie vin
    xm_copy_mid copy_dac_side stack_gate copy_hold_side
    xm_copy_hold copy_hold_side hold_gate hold
    xmd_hold_gate vss hold_gate vss
}

# TRACKS
# Metal3 tracks below the NMOS row, between the rows for the gates, and above the PMOS row.
# hold takes the track next to its device and the copy gates and tie are the only wires near it.
# The copy gate drivers sit between the dac-side device and the rest of the stack, so that only
# copy_dac_side, which is tied to vin in a conversion, runs under them and dac stays short.
set pitch_track 0.8
set bottom_order {{hold stack_gate_n hold_gate_n} {copy_hold_side stack_gate hold_gate} copy_dac_side vin
                  {c1 dac} {vref neg} inverted vss}
set top_order {{c1 dac stack_gate_n hold_gate_n} {vref stack_gate hold_gate} vss inverted vdd}
set inverted {c1_ref_n c1_gnd_n share_n c2_gnd_n c2_ref_n}
set controls {c1_ref c1_gnd share c2_gnd c2_ref copy}
foreach {region order base step} [list bottom $bottom_order [expr {$y_n - 0.6}] -$pitch_track \
                                        top $top_order [expr {$y_p + 0.6}] $pitch_track] {
    set index 0
    foreach group $order {
        if {$group eq "inverted"} {set group $inverted}
        foreach net $group {set track($region,$net) [expr {$base + $index*$step}]}
        incr index
    }
}
set y_gate [expr {$y_p - 4.68 - 0.6 - $pitch_track}]
foreach net $controls {set track(gate,$net) $y_gate}
foreach net [concat $inverted tie stack_gate_n hold_gate_n] {set track(gate,$net) [expr {$y_gate + $pitch_track}]}
set track(gate,hold_gate) $y_gate
set track(gate,stack_gate) [expr {$y_gate - 2*$pitch_track}]
set y_ptap [expr {$track(bottom,vss) - $pitch_track}]

# Links join a net's tracks on Metal4
set links [list c1 0.0 c1_ref_n 2.5 c1_gnd_n 8.0 share_n 13.5 vref 19.0 vss 20.0 \
               c2_gnd_n 24.0 c2_ref_n 29.5 dac 32.0 \
               stack_gate_n 36.8 stack_gate 38.9 hold_gate_n 40.8 hold_gate 42.9]

# DROPS
# The generator's own Via1 and Metal2 on contacts break the Metal2 spacing to the gate pad on
# narrow devices, so each contact gets its Via1 here, set back from the gate, and a Metal2 drop
# to its track. vss and vdd go on to the taps.
# The share switch is the one device with c1 and dac side by side. Its source and drain take no
# drops of their own, which would run 0.3 um apart down to the tracks. Each is tied instead on a
# Metal2 bar at the track end of its strip to the nearest contact of its own dummy, c1 to the left
# and dac to the right. The share switch is drawn with contacts on the middle half of its width,
# which halves its source to drain Metal1 coupling and adds an estimated tens of ohms to its
# 4.7 kOhm.
set joins {
    xm_share,D xmd_share_c1,S   xm_share,S xmd_share_dac,D
    xp_share,D xpd_share_c1,S   xp_share,S xpd_share_dac,D
}
set strip(xm_share) 2.0         ;# contacted length, half the width
set strip(xp_share) 1.0

foreach {name d g s} $nets {
    set sign [expr {[string index $name 1] eq "p" ? 1 : -1}]
    set region [expr {$sign > 0 ? "top" : "bottom"}]
    foreach pin {D G S} net [list $d $g $s] {
        lassign $terminal($name,$pin) x y
        if {[dict exists $joins $name,$pin]} {
            lassign $terminal([dict get $joins $name,$pin]) x_join y_join
            set y_via [expr {$y + $sign*($strip($name)/2.0 - 0.035 - 0.18)}]
            rect metal1 [expr {$x-0.13}] [expr {$y_via-0.2}] [expr {$x+0.13}] [expr {$y_via+0.2}]
            square via1 $x $y_via 0.26
            rect metal2 [expr {min($x,$x_join)-0.13}] [expr {$y_via-0.15}] [expr {max($x,$x_join)+0.13}] [expr {$y_via+0.15}]
            rect metal2 [expr {$x_join-0.13}] [expr {min($y_via,$y_join)}] [expr {$x_join+0.13}] [expr {max($y_via,$y_join)}]
            continue
        }
        if {$pin eq "G"} {
            set where gate
            set y_via [expr {$y - 0.2*$sign}]
        } else {
            set where $region
            set y_via [expr {$y + 0.1*$sign}]
        }
        set far [expr {$y_via + 0.2*($y_via > $y ? 1 : -1)}]
        rect metal1 [expr {$x-0.13}] [expr {min($y,$far)}] [expr {$x+0.13}] [expr {max($y,$far)}]
        square via1 $x $y_via 0.26
        set y_track $track($where,$net)
        set back [expr {$y_via + 0.15*($y_via > $y_track ? 1 : -1)}]
        rect metal2 [expr {$x-0.1}] [expr {min($back,$y_track)}] [expr {$x+0.1}] [expr {max($back,$y_track)}]
        square via2 $x $y_track 0.3
        lappend reach($where,$net) $x
        if {$pin ne "G" && (($net eq "vss" && $region eq "bottom") || $net eq "vdd")} {
            set y_tap [expr {$net eq "vss" ? $y_ptap : $y_ntap}]
            rect metal2 [expr {$x-0.1}] [expr {min($y_tap,$y_track)}] [expr {$x+0.1}] [expr {max($y_tap,$y_track)}]
            square via1 $x $y_tap 0.3
        }
    }
}

# LINKS
foreach {net x} $links {
    set x [expr {$block_x + $x}]
    set ends {}
    foreach where {bottom gate top} {
        if {![info exists track($where,$net)] || ![info exists reach($where,$net)]} continue
        lappend reach($where,$net) $x
        square via3 $x $track($where,$net) 0.3
        lappend ends $track($where,$net)
    }
    if {$net eq "c1" || $net eq "dac"} {
        square via6 $x $y_run 1.9
        square metal6 $x $y_run 2.4
        square via5 $x $y_run 0.62
        square metal5 $x $y_run 1.0
        square via4 $x $y_run 0.3
        lappend ends $y_run
    }
    if {$net eq "vss"} {
        set y_tab [expr {-$plate_edge - 0.6}]
        rect metal5 [expr {$x-0.4}] [expr {$y_tab-0.4}] [expr {$x+0.4}] -$plate_edge
        square via4 $x $y_tab 0.3
        lappend ends $y_tab
    }
    rect metal4 [expr {$x-0.15}] [expr {[tcl::mathfunc::min {*}$ends]-0.15}] [expr {$x+0.15}] [expr {[tcl::mathfunc::max {*}$ends]+0.15}]
}

# A vss shield on Metal4 between the dac link and the copy gate drivers, which switch at every
# copy edge.
set x [expr {$block_x + 34.6}]
square via3 $x $track(bottom,vss) 0.3
rect metal4 [expr {$x-0.15}] [expr {$track(bottom,vss)-0.15}] [expr {$x+0.15}] [expr {$track(top,share_n)+0.15}]

# Ports that leave the block on the right
set x_edge [expr {$block_x + 50.8}]
foreach net {hold vin neg} {lappend reach(bottom,$net) [expr {$x_edge - 0.15}]}

# TAPS AND WELL
set x_left [expr {$block_x - 1.0}]
rect psubdiff $x_left [expr {$y_ptap-0.35}] $x_edge [expr {$y_ptap+0.35}]
rect psubdiffcont [expr {$x_left+0.2}] [expr {$y_ptap-0.15}] [expr {$x_edge-0.2}] [expr {$y_ptap+0.15}]
rect nwell $x_left [expr {$y_gate + 2*$pitch_track + 0.3}] [expr {$block_x + 43.3}] [expr {$y_ntap+0.9}]
rect nsubdiff [expr {$x_left+0.3}] [expr {$y_ntap-0.5}] [expr {$block_x + 43.0}] [expr {$y_ntap+0.5}]
rect nsubdiffcont [expr {$x_left+0.5}] [expr {$y_ntap-0.15}] [expr {$block_x + 42.8}] [expr {$y_ntap+0.15}]

# LABELS
# Each label sits on its track just past the last via.
foreach net {vref vss copy_dac_side copy_hold_side} {
    set x [expr {[tcl::mathfunc::max {*}$reach(bottom,$net)] + 0.8}]
    lappend reach(bottom,$net) $x
    set label($net) [list $x $track(bottom,$net)]
}
foreach net {hold vin neg} {set label($net) [list [expr {$x_edge - 0.15}] $track(bottom,$net)]}
set x [expr {[tcl::mathfunc::max {*}$reach(top,vdd)] + 0.8}]
lappend reach(top,vdd) $x
set label(vdd) [list $x $track(top,vdd)]
foreach net [concat $controls tie] {
    set x [expr {[tcl::mathfunc::min {*}$reach(gate,$net)] - 0.8}]
    lappend reach(gate,$net) $x
    set label($net) [list $x $track(gate,$net)]
}
foreach net {stack_gate hold_gate} {
    set label($net) [list [expr {$block_x + [dict get $links $net] + 0.5}] $track(gate,$net)]
}

# TRACK METAL
foreach key [array names reach] {
    lassign [split $key ,] where net
    set y $track($where,$net)
    set xs $reach($key)
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs]-0.15}] [expr {$y-0.15}] [expr {[tcl::mathfunc::max {*}$xs]+0.15}] [expr {$y+0.15}]
}

foreach net [array names label] {tag $net metal3 {*}$label($net)}

select top cell
puts "serial_dac bbox [box values]"
gds write build/gds/serial_dac
quit -noprompt
