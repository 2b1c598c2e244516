drc off
load trim_array -silent
box values 0 0 0 0

proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 {port 1}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# Via between metal n and n+1, with end caps along x below and along y above
proc via {n x y} {
    set lower [expr {$n == 1 ? "metal1" : "metal$n"}]
    set upper "metal[expr {$n + 1}]"
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect $upper [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Device placed by its own origin; offsets are the generator's bounding boxes
proc mos {name type w gate x y} {
    set offset [dict get {nmos_top {0.405 0.425} nmos_bottom {0.405 0.425}
                          pmos_0.5 {0.715 0.525} pmos_0.3 {0.715 0.425}} $type]
    box [um [expr {$x - [lindex $offset 0]}]] [um [expr {$y - [lindex $offset 1]}]] \
        [um [expr {$x - [lindex $offset 0]}]] [um [expr {$y - [lindex $offset 1]}]]
    set generator [expr {[string match nmos* $type] ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set contacts [expr {$gate eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    magic::gencell sg13g2::$generator $name w $w l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 {*}$contacts
}

# The kit's generator puts no Vmim on a minimum MIM unless the contact fills the plate.
proc mim {name x y l} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::cap_cmim $name w 1.15 l $l wmin 1.14 lmin 1.14 cap_surround 0 top_width 0
}

# GRID
# Every group is one block of plates with a vss shield beside it, because plates of two groups side by side
# couple their bottom plates and make the steps depend on the other bits.
set pitch_x 2.95
set pitch_y 2.94
set x0 2.0
set y_ring 10.6
set columns {5 5 5 5 5 5 5 5 3 3 1 0 2 4 4 4 4}
set enlarged {5 4 3 8 1 10 0 11 2 12 4 16}              ;# group, column
set tap {5 1.175 3 1.175 1 1.175 0 0.4 2 1.95 4 1.175}  ;# drop from the column edge, away from close neighbours
set length {2.10 2.61 3.82 3.49 2.90 1.57}             ;# enlarged plate per group, um
set longest [tcl::mathfunc::max {*}$length]
set extra [expr {$longest - 1.14}]
set c1_track 5.5

set column_x {}
set x $x0
set previous ""
foreach group $columns {
    set x [expr {$x + $pitch_x + ($previous ne "" && $group != $previous ? 0.4 : 0)}]
    lappend column_x $x
    set previous $group
}
set x_right [expr {$x + $pitch_x}]

proc row_y {i} {
    global y_ring pitch_y extra
    expr {$i == 0 ? $y_ring : $y_ring + $extra + $i * $pitch_y}
}

# VSS FILL
# The gap between the first row and the ring is filled with vss metal5, so that a drop leaving its
# plate is covered at once and sees no plate of another group.
rect metal5 $x0 $y_ring $x_right [expr {[row_y 1] - 0.4}]
dict for {group index} $enlarged {
    set x [lindex $column_x $index]
    set bottom [expr {[row_y 1] + 1.14 - [lindex $length $group]}]
    box [um [expr {$x - 0.4}]] [um [expr {$bottom - 0.4}]] [um [expr {$x + 2.75}]] [um [row_y 1]]
    erase metal5
}

# ACTIVE UNITS
set drop {}
set fillers {}
foreach group $columns x $column_x index [lsearch -all $columns *] {
    set plates [expr {$group == 0 ? 1 : $group == 1 ? 2 : 4}]
    set bottom [row_y 1]
    for {set i 1} {$i <= 4} {incr i} {
        set y [row_y $i]
        if {$i > $plates} {
            lappend fillers [list $x $y]
        } elseif {$i == 1 && [dict get $enlarged $group] == $index} {
            set l [lindex $length $group]
            set bottom [expr {$y + 1.14 - $l}]
            mim c${group}_$index $x $bottom $l
            dict set drop $group [list [expr {$x + [dict get $tap $group]}] [expr {$bottom + 0.35}]]
        } else {
            mim c${group}_${index}_$i $x $y 1.14
        }
    }
    rect metal5 $x $bottom [expr {$x + 2.35}] [expr {[row_y $plates] + 2.34}]
    if {$index > 0 && [lindex $columns [expr {$index - 1}]] == $group} {
        rect metal5 [expr {$x - 0.6}] [expr {[row_y 1] + 0.67}] $x [expr {[row_y 1] + 1.67}]
    }
    if {$index < 16 && [lindex $columns [expr {$index + 1}]] != $group} {
        rect metal5 [expr {$x + 2.75}] [expr {$y_ring + 2.34}] [expr {$x + 2.95}] [row_y 5]
    }
}

# Fillers in the short columns keep the plate pattern and are tied to c1
foreach filler $fillers {
    lassign $filler x y
    rect metal5 $x $y [expr {$x + 2.35}] [expr {$y + 2.34}]
    rect via5 [expr {$x + 0.865}] [expr {$y + 0.76}] [expr {$x + 1.485}] [expr {$y + 1.38}]
}

# C1 PLATE
set left [expr {[lindex $column_x 0] + 0.6}]
set right [expr {[lindex $column_x end] + 1.75}]
set floor [expr {[row_y 1] + 1.74 - $longest}]
set ceiling [expr {[row_y 4] + 1.74}]
rect metal6 $left $floor $right $ceiling

# DUMMY RING
set ring_x [concat $x0 $column_x $x_right]
foreach x $ring_x {
    foreach i {0 1 2 3 4 5} {
        if {$x == $x0 || $x == $x_right || $i == 0 || $i == 5} {
            mim dummy_[format %.0f [expr {$x * 100}]]_$i $x [row_y $i] 1.14
        }
    }
}
set ring_left [expr {$x0 - 1.3}]
set ring_right [expr {$x_right + 2.35 + 1.3}]
set ring_top [expr {[row_y 5] + 2.34 + 1.3}]
rect metal5 $ring_left $y_ring [expr {$x0 + 2.35}] $ring_top
rect metal5 $x_right $y_ring $ring_right $ring_top
rect metal5 $x0 $y_ring $x_right [expr {$y_ring + 2.34}]
rect metal5 $x0 [row_y 5] $x_right $ring_top
rect metal6 $ring_left $y_ring [expr {$x0 + 1.9}] $ring_top
rect metal6 [expr {$x_right + 0.45}] $y_ring $ring_right $ring_top
rect metal6 $ring_left $y_ring $ring_right [expr {$y_ring + 1.89}]
rect metal6 $ring_left [expr {[row_y 5] + 0.45}] $ring_right $ring_top

# Ring plates to vss through the outer band
foreach i {0 1 2 3 4 5} {
    set y [expr {[row_y $i] + 1.17}]
    foreach x [list [expr {$x0 - 0.65}] [expr {$ring_right - 0.65}]] {
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

# C1 PORT
set middle [expr {($x0 + $ring_right - 1.3) / 2}]
rect metal7 [expr {$middle - 1.5}] [expr {$ceiling - 2.4}] [expr {$middle + 1.5}] $ring_top
rect via6 [expr {$middle - 0.95}] [expr {$ceiling - 2.25}] [expr {$middle + 0.95}] [expr {$ceiling - 0.35}]
pin c1 metal7 [expr {$middle - 1.5}] [expr {$ring_top - 2.0}] [expr {$middle + 1.5}] $ring_top

# SLICE PLACES
# The small groups crowd in the middle, so their slices fan out and no turn passes another drop.
set slice {5 14.825 3 25.2 1 31.1 0 36.4 2 42.0 4 50.6}

# DROPS
foreach group {0 1 2 3 4 5} {
    lassign [dict get $drop $group] x y
    set y_jog 7.6
    set x_slice [expr {[dict get $slice $group] + 3.1}]
    via 4 $x $y
    rect metal4 [expr {$x - 0.1}] [expr {$y_jog - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    via 3 $x $y_jog
    rect metal3 [expr {min($x, $x_slice) - 0.3}] [expr {$y_jog - 0.15}] [expr {max($x, $x_slice) + 0.3}] [expr {$y_jog + 0.15}]
    via 2 $x_slice $y_jog
    pin bottom$group metal3 [expr {$x - 0.15}] [expr {$y_jog - 0.15}] [expr {$x + 0.15}] [expr {$y_jog + 0.15}] 0
}

# c1 drop from the lowest filler of the group 0 column, under the shield beside it
lassign [lindex $fillers 0] x y
set gap [expr {$x + 2.85}]
via 4 [expr {$x + 2.0}] [expr {$y + 0.4}]
rect metal4 [expr {$x + 1.9}] [expr {$y + 0.25}] [expr {$gap + 0.1}] [expr {$y + 0.55}]
rect metal4 [expr {$gap - 0.1}] [expr {$c1_track - 0.15}] [expr {$gap + 0.1}] [expr {$y + 0.55}]
via 3 $gap $c1_track
rect metal3 [expr {[dict get $slice 5] + 3.8}] [expr {$c1_track - 0.15}] [expr {[dict get $slice 4] + 4.3}] [expr {$c1_track + 0.15}]

# RAILS
rect metal1 $ring_left 0.5 $ring_right 1.0
rect psd [expr {$ring_left + 0.4}] 0.6 [expr {$ring_right - 0.4}] 0.9
rect psc [expr {$ring_left + 0.5}] 0.67 [expr {$ring_right - 0.5}] 0.83
rect nwell $ring_left 2.6 $ring_right 4.8
rect metal1 $ring_left 4.0 $ring_right 4.5
rect nsd [expr {$ring_left + 0.4}] 4.1 [expr {$ring_right - 0.4}] 4.4
rect nsc [expr {$ring_left + 0.5}] 4.17 [expr {$ring_right - 0.5}] 4.33
pin vss metal1 $ring_left 0.5 [expr {$ring_left + 1.0}] 1.0
pin vdd metal1 $ring_left 4.0 [expr {$ring_left + 1.0}] 4.5

# Ring to the vss rail at the lower left
set strap [expr {$x0 - 0.65}]
via 4 $strap [expr {$y_ring + 0.4}]
via 3 $strap [expr {$y_ring + 0.4}]
via 2 $strap [expr {$y_ring + 0.4}]
rect metal3 [expr {$strap - 0.3}] [expr {$y_ring + 0.1}] [expr {$strap + 0.3}] [expr {$y_ring + 0.7}]
rect metal4 [expr {$strap - 0.3}] [expr {$y_ring + 0.1}] [expr {$strap + 0.3}] [expr {$y_ring + 0.7}]
rect metal2 [expr {$strap - 0.1}] 0.6 [expr {$strap + 0.1}] [expr {$y_ring + 0.55}]
via 1 $strap 0.75

# SWITCHES
foreach k {0 1 2 3 4 5} {
    set s [dict get $slice $k]
    set a [expr {$s + 1.0}]
    set g [expr {$s + 2.4}]
    set c [expr {$s + 3.8}]

    mos xmi$k nmos_top 0.3 top $a 2.2
    mos xmg$k nmos_top 0.3 top $g 2.2
    mos xmc$k nmos_bottom 0.3 bottom $c 2.01
    mos xpi$k pmos_0.5 0.5 bottom $a 3.35
    mos xpc$k pmos_0.3 0.3 bottom $c 3.25

    # vss, vdd
    rect metal1 [expr {$a - 0.355}] 0.9 [expr {$a - 0.155}] 2.185
    rect metal1 [expr {$g - 0.355}] 0.9 [expr {$g - 0.155}] 2.185
    rect metal1 [expr {$a - 0.355}] 3.265 [expr {$a - 0.155}] 4.1

    # trim
    rect metal1 [expr {$a - 0.13}] 2.395 [expr {$a + 0.13}] 3.055
    rect metal1 [expr {$g - 0.13}] 2.395 [expr {$g + 0.13}] 3.055
    rect metal1 [expr {$a - 0.13}] 2.895 [expr {$c + 0.13}] 3.055
    via 1 $g 2.975
    rect metal2 [expr {$g - 0.1}] 0 [expr {$g + 0.1}] 3.125
    pin trim$k metal2 [expr {$g - 0.1}] 0 [expr {$g + 0.1}] 0.4

    # trim_n, across to the lower gate of xmc on metal3
    via 1 [expr {$a + 0.255}] 2.105
    rect metal1 [expr {$a + 0.125}] 1.75 [expr {$a + 0.385}] 2.185
    via 1 [expr {$a + 0.255}] 3.445
    rect metal2 [expr {$a + 0.155}] 1.35 [expr {$a + 0.355}] 3.595
    via 2 [expr {$a + 0.255}] 1.5
    rect metal1 [expr {$c - 0.13}] 1.4 [expr {$c + 0.13}] 1.815
    via 1 $c 1.5
    via 2 $c 1.5
    rect metal2 [expr {$c - 0.25}] 1.32 [expr {$c + 0.25}] 1.68
    rect metal3 [expr {$a + 0.105}] 1.35 [expr {$c + 0.15}] 1.65

    # bottom plate node
    rect metal1 [expr {$g + 0.125}] 2.005 [expr {$c - 0.125}] 2.205
    rect metal1 [expr {$s + 2.95}] 3.245 [expr {$c - 0.125}] 3.445
    via 1 [expr {$s + 3.1}] 2.105
    via 1 [expr {$s + 3.1}] 3.345
    rect metal2 [expr {$s + 3.0}] 1.955 [expr {$s + 3.2}] 7.75

    # c1
    via 1 [expr {$c + 0.255}] 2.105
    via 1 [expr {$c + 0.255}] 3.345
    rect metal1 [expr {$c + 0.125}] 2.005 [expr {$c + 0.6}] 2.205
    rect metal1 [expr {$c + 0.125}] 3.245 [expr {$c + 0.6}] 3.445
    rect metal2 [expr {$c + 0.155}] 1.955 [expr {$c + 0.355}] [expr {$c1_track + 0.15}]
    via 2 [expr {$c + 0.255}] $c1_track
}

select top cell
file mkdir build/gds
gds write build/gds/trim_array
quit -noprompt
