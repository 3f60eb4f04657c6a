load rolda_cmfb
units microns
snap internal

proc device {name type params} {
    set p [sg13g2::${type}_check [dict merge [sg13g2::${type}_defaults] $params]]
    cellname create $name
    pushstack $name
    sg13g2::${type}_draw $p
    popstack
}

# dy lifts the rows of the well (error pair, tail) above the diode loads, and places the
# degeneration, which is wired to the tail
set dy 0

# instances are named after their schematic device, for the layout picture
proc place {cell name x y {orient 0}} {
    global dy
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent $x [expr {$y + $dy}]
    identify $name
}

proc rect {layer x1 y1 x2 y2} {
    global dy
    box values $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
    paint $layer
}

# via of the given type, centred, 0.2 um square unless sized
proc via {type x y {w 0.2} {h 0.2}} {
    rect $type [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# horizontal metal3 track, 0.36 um wide
proc track {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
}

# vertical metal4 line, 0.4 um wide
proc riser {x y1 y2} {
    rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    global dy
    box values $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
    label $name c $layer
    port make
}

# source/drain strip x of a single-finger device centred at x with gate length l
proc left {x l} {expr {$x - $l / 2.0 - 0.19}}
proc right {x l} {expr {$x + $l / 2.0 + 0.19}}

# devices
device cmfb_tail sg13_hv_pmos {w 6 l 1 nf 1 botc 0}
device cmfb_pair sg13_hv_pmos {w 5 l 0.5 nf 1}
device cmfb_casc sg13_hv_nmos {w 3.4 l 0.5 nf 1 botc 0}
device cmfb_diode sg13_hv_nmos {w 4 l 2 nf 1 topc 0}
device cmfb_switch sg13_hv_nmos {w 4 l 0.45 nf 1 botc 0}
device cmfb_tie sg13_hv_nmos {w 2 l 0.45 nf 1 botc 0}
device cmfb_hold sg13_hv_nmos {w 4 l 0.5 nf 1 topc 0}
set lRes 28.54
device cmfb_rdeg rppd [list w 0.5 l $lRes bar 0 guard 0]

# rows and columns
set columns {2.0 5.0 8.0 11.0 14.0 17.0}
set ySwitch 3.6
set yDiode 11.4
set yCasc 15.85
set yVss 10.4
set yPair 18.3
set yTail 25.9
set yRes 15.38
set xLeft -0.6
set xRight 19.6

# wells and ties
foreach {x1 y1 x2 y2} {-0.6 0.2 19.6 0.8  -0.6 7.2 19.6 7.8  -0.6 0.2 0.0 18.0  19.0 0.2 19.6 18.0} {
    rect hvpsd $x1 $y1 $x2 $y2
    rect hvpsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

set dy 3.7
rect nwell 0.7 15.0 18.3 29.8
rect hvnsd 1.32 21.7 17.68 22.3
rect hvnsc 1.52 21.85 17.48 22.15
rect metal1 1.32 21.8 17.68 22.2

# tail sources, vdd sides facing
place cmfb_tail xta 8.0 $yTail
place cmfb_tail xtb 11.0 $yTail
rect metal2 8.59 22.93 10.41 23.4
rect metal2 9.3 21.85 9.7 23.4
via via1 9.5 22.0 0.28 0.28
track 29.12 $xLeft 11.2
foreach x {8.0 11.0} {
    rect metal2 [expr {$x - 0.2}] 28.85 [expr {$x + 0.2}] 29.4
    via via2 $x 29.12
}

# error pair, dummy A B B A dummy
foreach x $columns name {xedummy_0 xes_1 xer_2 xer_3 xes_4 xedummy_5} {
    place cmfb_pair $name $x $yPair
}
foreach x [list [lindex $columns 0] [lindex $columns 5]] {
    rect metal2 [expr {$x - 0.54}] 20.5 [expr {$x + 0.54}] 21.165
    rect metal2 [expr {$x - 0.2}] 20.5 [expr {$x + 0.2}] 22.15
    via via1 $x 22.0 0.28 0.28
}
set xA1 [lindex $columns 1]
set xB1 [lindex $columns 2]
set xB2 [lindex $columns 3]
set xA2 [lindex $columns 4]
track 19.8 [expr {[right $xA1 0.5] - 0.2}] [expr {[left $xA2 0.5] + 0.2}]
track 18.8 [expr {[left $xA1 0.5] - 0.2}] [expr {[right $xA2 0.5] + 0.2}]
track 17.8 [expr {[right $xB1 0.5] - 0.2}] [expr {[left $xB2 0.5] + 0.2}]
track 16.8 [expr {[left $xB1 0.5] - 0.2}] 11.9
via via2 [right $xA1 0.5] 19.8
via via2 [left $xA2 0.5] 19.8
via via2 [left $xA1 0.5] 18.8
via via2 [right $xA2 0.5] 18.8
via via2 [right $xB1 0.5] 17.8
via via2 [left $xB2 0.5] 17.8
via via2 [left $xB1 0.5] 16.8
via via2 [right $xB2 0.5] 16.8
track 21.02 $xLeft [expr {$xA2 + 0.3}]
via via2 $xA1 21.02
via via2 $xA2 21.02
track 15.58 $xLeft [expr {$xB2 + 0.3}]
via via2 $xB1 15.58
via via2 $xB2 15.58

# gate pads of the pair grown to the metal2 area rule
foreach x $columns {
    rect metal2 [expr {$x - 0.15}] 15.2 [expr {$x + 0.15}] 15.725
}
foreach x [lrange $columns 1 4] {
    rect metal2 [expr {$x - 0.15}] 20.875 [expr {$x + 0.15}] 21.4
}

# cascoded diode loads, one sink unit a side between dummies
set dy 0
set xS 8.0
set xR 11.0
set xD1 5.0
set xD2 14.0
foreach x [list $xD1 $xS $xR $xD2] casc {xcdummy_0 xcs xcr xcdummy_3} diode {xddummy_0 xds xdr xddummy_3} {
    place cmfb_casc $casc $x $yCasc
    place cmfb_diode $diode $x $yDiode
}
foreach {x side} [list $xD1 right $xS right $xR left $xD2 left] {
    set xc [$side $x 0.5]
    set xd [$side $x 2.0]
    rect metal2 [expr {$xc - 0.1}] 13.55 [expr {$xc + 0.1}] 14.45
    rect metal2 [expr {min($xc, $xd) - 0.1}] 13.55 [expr {max($xc, $xd) + 0.1}] 13.85
    rect metal2 [expr {$xd - 0.1}] 13.35 [expr {$xd + 0.1}] 13.85
}
foreach x [list $xD1 $xD2] {
    rect metal2 [expr {$x - 0.54}] 17.3 [expr {$x + 0.54}] 17.915
    rect metal2 [expr {$x - 1.29}] 9.035 [expr {$x + 1.29}] 9.6
}
track 17.77 $xLeft [expr {$xR + 0.3}]
foreach x [list $xS $xR] {
    rect metal2 [expr {$x - 0.14}] 17.53 [expr {$x + 0.14}] 18.1
    via via2 $x 17.77
}
track 15.3 [expr {[left $xS 0.5] - 0.2}] 9.2
via via2 [left $xS 0.5] 15.3
track 14.5 9.8 [expr {[right $xR 0.5] + 0.2}]
via via2 [right $xR 0.5] 14.5
track $yVss -0.5 [expr {[left $xD2 2.0] + 0.2}]
foreach x [list [right $xD1 2.0] [left $xS 2.0] [right $xR 2.0] [left $xD2 2.0]] {
    via via2 $x $yVss
}
track 9.275 [expr {$xS - 0.2}] 9.2
via via2 $xS 9.275
track 8.4 9.8 [expr {$xR + 0.3}]
rect metal2 [expr {$xR - 0.2}] 8.2 [expr {$xR + 0.2}] 9.3
via via2 $xR 8.4

# switch, tie and hold mirror
set xTie 3.0
set xSwitch 5.5
set xHold1 8.5
set xHold2 10.5
set xHoldSwitch 13.5
place cmfb_tie xtie $xTie $ySwitch
place cmfb_switch xsw $xSwitch $ySwitch
place cmfb_hold xhm_0 $xHold1 $ySwitch
place cmfb_hold xhm_1 $xHold2 $ySwitch
place cmfb_switch xhs $xHoldSwitch $ySwitch
track 5.0 [expr {[left $xSwitch 0.45] - 0.2}] 9.2
via via2 [left $xSwitch 0.45] 5.0
track 4.1 [expr {[left $xTie 0.45] - 0.2}] $xRight
via via2 [left $xTie 0.45] 4.1
via via2 [right $xSwitch 0.45] 4.1
track 3.1 -0.5 [expr {[right $xHold2 0.5] + 0.2}]
via via2 [right $xTie 0.45] 3.1
via via2 [left $xHold1 0.5] 3.1
via via2 [right $xHold2 0.5] 3.1
track 2.2 [expr {[right $xHold1 0.5] - 0.2}] [expr {[left $xHoldSwitch 0.45] + 0.2}]
via via2 [right $xHold1 0.5] 2.2
via via2 [left $xHold2 0.5] 2.2
via via2 [left $xHoldSwitch 0.45] 2.2
track 5.0 [expr {[right $xHoldSwitch 0.45] - 0.2}] $xRight
via via2 [right $xHoldSwitch 0.45] 5.0
rect metal2 [expr {$xSwitch - 0.14}] 5.7 [expr {$xSwitch + 0.14}] 6.7
track 6.5 $xLeft [expr {$xSwitch + 0.2}]
via via2 $xSwitch 6.5
rect metal2 [expr {$xTie - 0.14}] 4.7 [expr {$xTie + 0.14}] 6.02
track 5.82 $xLeft [expr {$xHoldSwitch + 0.2}]
via via2 $xTie 5.82
rect metal2 [expr {$xHoldSwitch - 0.115}] 5.58 [expr {$xHoldSwitch + 0.115}] 6.25
via via2 $xHoldSwitch 5.82
track 1.38 [expr {$xHold1 - 0.2}] [expr {$xHold2 + 0.2}]
foreach x [list $xHold1 $xHold2] {
    rect metal2 [expr {$x - 0.15}] 0.9 [expr {$x + 0.15}] 1.62
    via via2 $x 1.38
}

# vss from the metal3 tracks down to the left tie column
foreach y [list 3.1 $yVss] {
    rect metal2 -0.55 [expr {$y - 0.25}] -0.05 [expr {$y + 0.25}]
    via via1 -0.3 $y 0.28 0.28
    via via2 -0.3 $y 0.28 0.28
}

# degeneration, four straight segments in series up the right side, both ends at the top
# Every segment adds its two contact heads (about 140 Ohm), and LVS holds the summed
# length within 1% of the schematic's 115 um, so more than five segments can't reach the
# schematic's value. Four segments of 28.54 um match it within 0.1%.
set dy 3.7
set xRes 20.6
set headIn [expr {$lRes / 2 + 0.045}]
set headOut [expr {$lRes / 2 + 0.435}]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$xRes + $k}]
    place cmfb_rdeg xrdeg_$k $x $yRes
    rect metal2 [expr {$x - 0.18}] [expr {$yRes - $lRes / 2 - 0.55}] [expr {$x + 0.18}] [expr {$yRes - $lRes / 2 - 0.055}]
    rect metal2 [expr {$x - 0.18}] [expr {$yRes + $lRes / 2 + 0.055}] [expr {$x + 0.18}] [expr {$yRes + $lRes / 2 + 0.55}]
}
for {set k 0} {$k < 3} {incr k} {
    set side [expr {$k % 2 ? 1 : -1}]
    rect metal1 [expr {$xRes + $k - 0.23}] [expr {$yRes + $side * $headIn}] [expr {$xRes + $k + 1.23}] [expr {$yRes + $side * $headOut}]
}
set yResEnd [expr {$yRes + $lRes / 2 + 0.25}]
set ySbTrack [expr {$yResEnd + 0.8}]
track $yResEnd [expr {[left 8.0 1.0] - 0.2}] [expr {$xRes + 0.2}]
via via2 $xRes $yResEnd
track $ySbTrack [expr {[right 11.0 1.0] - 0.2}] [expr {$xRes + 3.18}]
rect metal3 [expr {$xRes + 2.82}] [expr {$yResEnd - 0.18}] [expr {$xRes + 3.18}] $ySbTrack
via via2 [expr {$xRes + 3}] $yResEnd

# risers: sa, sb, dsense, dref
set xSa [left 8.0 1.0]
set xSb [right 11.0 1.0]
riser $xSa 19.6 [expr {$yResEnd + 0.2}]
rect metal3 [expr {$xSa - 0.25}] 25.7 [expr {$xSa + 0.25}] 26.1
via via2 $xSa $yTail
foreach y [list 19.8 $yTail $yResEnd] {
    via via3 $xSa $y
}
riser $xSb 16.6 [expr {$ySbTrack + 0.2}]
rect metal3 [expr {$xSb - 0.25}] 25.7 [expr {$xSb + 0.25}] 26.1
via via2 $xSb $yTail
foreach y [list 16.8 $yTail $ySbTrack] {
    via via3 $xSb $y
}
set dy 0
riser 9.0 1.18 22.7
foreach y {1.38 5.0 9.275 15.3 22.5} {
    via via3 9.0 $y
}
riser 10.0 8.2 21.7
foreach y {8.4 14.5 21.5} {
    via via3 10.0 $y
}

# ports
set dy 3.7
pin vsense metal3 $xLeft 20.84 0.0 21.2
pin vocm metal3 $xLeft 15.4 0.0 15.76
pin vbp2 metal3 $xLeft 28.94 0.0 29.3
pin vdd metal1 1.4 21.8 1.9 22.2
set dy 0
pin vcmfb metal3 19.0 3.92 $xRight 4.28
pin vo1_rep metal3 19.0 4.82 $xRight 5.18
pin vbnc_raw metal3 $xLeft 17.59 0.0 17.95
pin ota_on metal3 $xLeft 6.32 0.0 6.68
pin ota_onb metal3 $xLeft 5.64 0.0 6.0
pin vss metal3 -0.5 2.92 0.0 3.28

select top cell
puts "rolda_cmfb bbox [box values]"
gds write rolda_cmfb
quit -noprompt
