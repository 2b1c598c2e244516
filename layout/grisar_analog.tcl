set top grisar_analog
set blocks {sampler serial_dac trim_array comparator}
set ports(sampler) {vin hold sample tie neg vdd vss}
set ports(serial_dac) {vref vin c1 dac hold c1_ref c1_gnd c2_ref c2_gnd share copy tie neg vdd vss}
set ports(trim_array) {c1 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss}
set ports(comparator) {hold dac latch out vdd vss}
set supply_layer(sampler) metal3
set supply_layer(serial_dac) metal3
set supply_layer(trim_array) metal1
set supply_layer(comparator) metal4

# Each block's origin in the core, in um
set place(serial_dac) {0 0}
set place(trim_array) {-72 20}
set place(sampler) {100 -60}
set place(comparator) {142 -15}

# Side of the dac padding MIM, in um
set pad_size 4.0

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Moves a generated cell so that its centre is at x, y; gives its lower left corner.
proc centre_on {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set corner [list [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]]
    move to [lindex $corner 0]um [lindex $corner 1]um
    select clear
    return $corner
}

proc stack_at {name bottom top x y} {
    box 0 0 0 0
    magic::gencell sg13g2::via $name metalbot $bottom metaltop $top
    centre_on $name $x $y
}

# Pin centre of a placed block, in the core's coordinates.
proc pin {block name} {
    global pins
    return $pins($block,$name)
}

# BLOCKS
gds readonly true
foreach block $blocks {
    gds read build/gds/$block.gds
}
foreach block $blocks {
    load $block
    select top cell
    lassign $place($block) dx dy
    foreach name $ports($block) {
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        set pins($block,$name) [list [expr {($x1 + $x2) / 2.0 + $dx}] [expr {($y1 + $y2) / 2.0 + $dy}]]
    }
}

load $top -force
snap internal
foreach block $blocks {
    lassign $place($block) dx dy
    box 0 0 0 0
    getcell $block child 0 0 parent ${dx}um ${dy}um
}

# C1 TO THE TRIM ARRAY
# TopMetal2 from the trim array's c1 pad to the c1 collector on the left edge of the DAC array.
lassign [pin trim_array c1] tx ty
rect metal7 [expr {$tx - 1.5}] [expr {$ty - 6.0}] -0.5 [expr {$ty - 3.0}]
box [expr {$tx + 5.0}]um [expr {$ty - 5.0}]um [expr {$tx + 6.0}]um [expr {$ty - 4.0}]um
label c1 c metal7
port make

# DAC TO THE COMPARATOR
# TopMetal2 from the dac collector on the right edge of the array, down to the comparator's dac
# spine on Metal4.
lassign [pin serial_dac dac] sx sy
lassign [pin comparator dac] cx cy
rect metal7 [expr {$sx - 0.5}] [expr {$cy - 1.5}] [expr {$cx + 1.0}] [expr {$cy + 1.5}]
stack_at dac_down metal4 metal7 $cx $cy

# DAC PADDING
# A small MIM on dac in the gap beside the comparator, its top plate taken up to the dac run on
# TopMetal2 and its bottom plate on its own vss piece. It brings the swap ratio at trim code 32 to
# balance at typical once the trim array's wiring and junctions load c1.
set pad_x [expr {$sx + 7.3}]
set pad_y [expr {$cy + 6.5}]
box 0 0 0 0
magic::gencell sg13g2::cap_cmim dac_pad w $pad_size l $pad_size
set pad_corner [centre_on dac_pad $pad_x $pad_y]
rect metal7 [expr {$pad_x - 1.2}] $cy [expr {$pad_x + 1.2}] [expr {$pad_y + 1.2}]
rect via6 [expr {$pad_x - 0.95}] [expr {$pad_y - 0.95}] [expr {$pad_x + 0.95}] [expr {$pad_y + 0.95}]

# HOLD
# Hold leaves the DAC's switch block on Metal3, drops on Metal4 to the via stack on the top plate
# of Cs, and runs below the DAC and up the channel beside the comparator, away from every dac
# wire. It enters the comparator on Metal3, under the comparator's supply spines.
lassign [pin serial_dac hold] hx hy
lassign [pin sampler hold] px py
lassign [pin comparator hold] qx qy
set channel_x [expr {$cx - 7.0}]
set low_y -47.0
rect metal3 [expr {min($hx, $px) - 0.15}] [expr {$hy - 0.15}] [expr {max($hx, $px) + 0.15}] [expr {$hy + 0.15}]
stack_at hold_dac metal3 metal4 $px $hy
rect metal4 [expr {$px - 0.15}] $py [expr {$px + 0.15}] $hy
rect metal4 [expr {$px - 0.15}] [expr {$low_y - 0.15}] $channel_x [expr {$low_y + 0.15}]
rect metal4 [expr {$channel_x - 0.15}] $low_y [expr {$channel_x + 0.15}] $qy
rect metal3 $channel_x [expr {$qy - 0.15}] $qx [expr {$qy + 0.15}]
stack_at hold_channel metal3 metal4 $channel_x $qy

# VIN
# Vin drops to the sampler on Metal5 right of the sampler's vin pin, away from the hold drop and the
# top plate of Cs, and enters its track from the right.
lassign [pin serial_dac vin] vx vy
lassign [pin sampler vin] wx wy
set vin_x [expr {$wx + 6.0}]
rect metal3 $vx [expr {$vy - 0.15}] [expr {$vin_x + 0.15}] [expr {$vy + 0.15}]
stack_at vin_turn metal3 metal5 $vin_x $vy
rect metal5 [expr {$vin_x - 0.3}] $wy [expr {$vin_x + 0.3}] $vy
stack_at vin_down metal3 metal5 $vin_x $wy
rect metal3 $wx [expr {$wy - 0.15}] $vin_x [expr {$wy + 0.15}]

# NEG AND TIE
# Each leaves the DAC's switch block on Metal3 and drops onto its sampler track through a Metal5
# run, which passes over the hold and vin wiring on Metal3 and Metal4. neg enters its track from the
# right end and tie from the left end, where the sampler labels them.
proc drop_to_sampler {net} {
    lassign [pin serial_dac $net] dx dy
    lassign [pin sampler $net] sx sy
    rect metal3 $dx [expr {$dy - 0.15}] [expr {$sx + 0.15}] [expr {$dy + 0.15}]
    stack_at ${net}_turn metal3 metal5 $sx $dy
    rect metal5 [expr {$sx - 0.3}] $sy [expr {$sx + 0.3}] $dy
    stack_at ${net}_down metal3 metal5 $sx $sy
}
drop_to_sampler neg
drop_to_sampler tie

# PORTS
# Each port is labelled on a small piece of its block's pin metal. The supplies of the four blocks
# are joined at the level above.
proc port_label {name block pin_name layer} {
    lassign [pin $block $pin_name] x y
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    paint $layer
    label $name c $layer
    port make
}
port_label vin serial_dac vin metal3
port_label vref serial_dac vref metal3
port_label hold serial_dac hold metal3
port_label dac comparator dac metal4
port_label sample sampler sample metal3
foreach name {c1_ref c1_gnd c2_ref c2_gnd share copy tie} {
    port_label $name serial_dac $name metal3
}
port_label latch comparator latch metal4
foreach bit {0 1 2 3 4 5} {
    port_label trim$bit trim_array trim$bit metal2
}
port_label out comparator out metal4
foreach block $blocks {
    port_label vdd $block vdd $supply_layer($block)
    port_label vss $block vss $supply_layer($block)
}
lassign $pad_corner x y
box [expr {$x + 0.1}]um [expr {$y + 0.1}]um [expr {$x + 0.3}]um [expr {$y + 0.3}]um
label vss c metal5
port make

select top cell
gds write build/gds/grisar_analog
quit -noprompt
