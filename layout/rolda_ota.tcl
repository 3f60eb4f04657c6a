set cell rolda_ota
load $cell
edit

# helpers

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# paint a shape and its mirror image about x = 0
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc via {layer x y {wx 0.2} {wy 0.2}} {
    rect $layer [expr {$x - $wx / 2}] [expr {$y - $wy / 2}] [expr {$x + $wx / 2}] [expr {$y + $wy / 2}]
}

# via stack from metal2 up to metal4 with a metal3 landing
proc stack24 {x y} {
    via via2 $x $y
    via metal3 $x $y 0.6 0.4
    via via3 $x $y
    via metal4 $x $y 0.4 0.4
}

proc port_label {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

set devcache [dict create]
proc device {inst kind pars x y {flip 0}} {
    global devcache cell
    set key "$kind $pars"
    if {![dict exists $devcache $key]} {
        dict set devcache $key [magic::gencell_makecell sg13g2::$kind {*}$pars]
        load $cell
        edit
    }
    box $x $y $x $y
    if {$flip} {
        getcell [dict get $devcache $key] h child 0 0
    } else {
        getcell [dict get $devcache $key] child 0 0
    }
    identify $inst
}

# source and drain strip k of a device centred at x
proc strip {x nf l k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

# gate pad centre between strips k and k+1
proc gpad {x nf l k} {
    return [expr {([strip $x $nf $l $k] + [strip $x $nf $l [expr {$k + 1}]]) / 2.0}]
}

# The generator centres a device with gate contacts on one side only on its bounding
# box, so the channel sits 0.095 um off the placement point, away from the contacts.
# Gate pads are therefore taken at w/2 + 0.125 from the placement point.
proc pad_y {y w side} {
    return [expr {$y + $side * ($w / 2.0 + 0.125)}]
}

# metal1 bar over every gate pad on one side (side 1 top, -1 bottom)
proc gate_bar {x y w nf l side {x1 {}} {x2 {}}} {
    if {$x1 eq {}} {set x1 [expr {[strip $x $nf $l 0] + 0.25}]}
    if {$x2 eq {}} {set x2 [expr {[strip $x $nf $l $nf] - 0.25}]}
    set y1 [expr {$y + $side * ($w / 2.0 + 0.02)}]
    set y2 [expr {$y + $side * ($w / 2.0 + 0.23)}]
    rect metal1 $x1 $y1 $x2 $y2
}

# narrow gate pads (l under 1 um) are grown away from the device to meet the metal2 area rule
proc pad_grow {x y w side {half 0.14}} {
    set y1 [expr {$y + $side * ($w / 2.0 + 0.1)}]
    set y2 [expr {$y + $side * ($w / 2.0 + 0.65)}]
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# tap row: diffusion with contacts, metal1 and a metal2 rail on top,
# joined by via1 only beyond the ends of the contact row
proc tap_row {diff cont y1 y2 xd xm {rail 1}} {
    rect $diff -$xd $y1 $xd $y2
    rect $cont [expr {-$xd + 0.1}] [expr {$y1 + 0.12}] [expr {$xd - 0.1}] [expr {$y2 - 0.12}]
    rect metal1 -$xm [expr {$y1 + 0.05}] $xm [expr {$y2 - 0.05}]
    if {!$rail} return
    rect metal2 -$xm [expr {$y1 + 0.05}] $xm [expr {$y2 - 0.05}]
    foreach s {-1 1} {
        rect via1 [expr {$s * ($xm - 0.1)}] [expr {$y1 + 0.05}] [expr {$s * ($xm - 0.4)}] [expr {$y2 - 0.05}]
    }
}

set nmos sg13_hv_nmos
set pmos sg13_hv_pmos
set top {topc 1 botc 0}
set bot {topc 0 botc 1}

# rows
set y_drv 2.4
set y_snk 7.5
set y_n2 16.6
set y_pair 30.1
set y_p2 41.6
set y_fix -6.8
# the second-stage loads and everything above sit one load row higher
set lift 15.2
set y_rail1 48.9
set y_p3 [expr {49.2 + $lift}]
set x_drv 18.6
set edge 37.9

# substrate ties
tap_row hvpsd hvpsc 0.0 0.6 36.9 $edge
tap_row hvpsd hvpsc 4.3 4.7 36.9 $edge
tap_row hvpsd hvpsc 22.2 22.8 36.9 $edge 0
tap_row hvpsd hvpsc -12.6 -12.2 36.9 $edge
foreach s {-1 1} {
    set xa [expr {$s * 37.3}]
    set xb [expr {$s * $edge}]
    rect metal1 $xa -12.55 $xb 22.75
    rect metal2 $xa -12.55 $xb 22.75
}
port_label vss metal2 -30 0.1 -29 0.5

# second stage drivers, sources down to the bottom rail
device xdp $nmos "w 2 l 1 nf 25 $top" -$x_drv $y_drv
device xdn $nmos "w 2 l 1 nf 25 $top" $x_drv $y_drv 1
for {set k 0} {$k <= 25} {incr k} {
    set x [strip -$x_drv 25 1 $k]
    if {$k % 2 == 0} {
        pair metal2 [expr {$x - 0.1}] 0.3 [expr {$x + 0.1}] [expr {$y_drv - 0.9}]
    } else {
        pair via2 [expr {$x - 0.1}] [expr {$y_drv - 0.15}] [expr {$x + 0.1}] [expr {$y_drv + 0.15}]
    }
}
pair metal3 -35.3 [expr {$y_drv - 0.55}] -1.05 [expr {$y_drv + 0.55}]
gate_bar -$x_drv $y_drv 2 25 1 1
gate_bar $x_drv $y_drv 2 25 1 1
set x_o1 [expr {-[gpad -$x_drv 25 1 17]}]
foreach s {-1 1} {
    stack24 [expr {$s * $x_o1}] [pad_y $y_drv 2 1]
}

# vcmfb sinks, common centroid with dummies
set snk_order {d cp cn cn cp cp cn cn cp d}
set snk_pitch 5.3
set y_ngate 10.25
set y_vcmfb 10.9
set y_upper 8.45
set y_lower 6.55
for {set i 0} {$i < 10} {incr i} {
    set xu [expr {($i - 4.5) * $snk_pitch}]
    set role [lindex $snk_order $i]
    set w 4
    set yu $y_snk
    set name [expr {$role eq "d" ? "xsdummy" : "xs$role"}]
    device ${name}_$i $nmos "w $w l 2 nf 2 $top" $xu $yu
    foreach k {0 2} {
        set x [strip $xu 2 2 $k]
        rect metal2 [expr {$x - 0.1}] 4.5 [expr {$x + 0.1}] [expr {$y_snk - 1.9}]
    }
    if {$role eq "d"} {
        rect metal2 [expr {$xu - 0.1}] 4.5 [expr {$xu + 0.1}] [expr {$y_snk - 1.9}]
        set x0 [strip $xu 2 2 0]
        gate_bar $xu $y_snk 4 2 2 1 [expr {$x0 - 0.15}]
        rect metal1 [expr {$x0 - 0.15}] [expr {$y_snk + 1.5}] [expr {$x0 + 0.3}] [expr {$y_snk + 2.2}]
        continue
    }
    gate_bar $xu $yu $w 2 2 1
    set upper [expr {([string index $role 1] eq "p") == ($xu < 0)}]
    set yd [expr {$upper ? $y_upper : $y_lower}]
    via via2 $xu $yd 0.2 0.3
    set yg $y_vcmfb
    set xg [gpad $xu 2 2 0]
    rect metal2 [expr {$xg - 0.15}] [expr {$yu + $w / 2.0 + 0.1}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
    via via2 $xg $yg
}

# fold buses
# The buses swap tracks at the centre, like the input lines, because the upper track
# lies nearer the gate contacts and lines. foldn crosses on metal3, foldp on metal4.
proc fold_buses {y_up y_lo x_end} {
    rect metal3 -$x_end [expr {$y_up - 0.45}] -0.6 [expr {$y_up + 0.45}]
    rect metal3 0.6 [expr {$y_lo - 0.45}] $x_end [expr {$y_lo + 0.45}]
    rect metal3 -$x_end [expr {$y_lo - 0.45}] 0.2 [expr {$y_lo + 0.45}]
    rect metal3 -0.2 [expr {$y_lo - 0.45}] 0.2 [expr {$y_up + 0.45}]
    rect metal3 -0.2 [expr {$y_up - 0.45}] $x_end [expr {$y_up + 0.45}]
    via via3 -0.85 $y_up
    via via3 0.85 $y_lo
    rect metal4 -1.0 [expr {$y_lo - 0.15}] -0.7 [expr {$y_up + 0.15}]
    rect metal4 -1.0 [expr {$y_lo - 0.15}] 1.0 [expr {$y_lo + 0.15}]
}
fold_buses $y_upper $y_lower 19.0
# vss shield between the buses and the gate lines
set y_shield 9.5
rect metal3 -37.8 [expr {$y_shield - 0.15}] 37.8 [expr {$y_shield + 0.15}]
foreach s {-1 1} {
    via via2 [expr {$s * 37.6}] $y_shield
}
# vcmfb only as long as its taps, clear of the short ngate piece, to keep it light
set x_nriser 22.5
rect metal3 20.8 [expr {$y_ngate - 0.15}] 24.4 [expr {$y_ngate + 0.15}]
rect metal3 -20.0 [expr {$y_vcmfb - 0.15}] 17.6 [expr {$y_vcmfb + 0.15}]
port_label vcmfb metal3 -20 [expr {$y_vcmfb - 0.15}] -19 [expr {$y_vcmfb + 0.15}]

# fixed sinks in a row of their own below the drivers, common centroid
# The dummies are single fingers to keep the row inside the cell.
set fix_w 9.125
set fix_l 6
set fix_order {d fp fn fn fp d}
set fix_x {-30.9 -20.8 -7.5 7.5 20.8 30.9}
set y_fup [expr {$y_fix + 0.95}]
set y_flo [expr {$y_fix - 0.95}]
set y_ng2 -0.9
set y_fbot [expr {$y_fix - $fix_w / 2.0}]
set y_ftop [expr {$y_fix + $fix_w / 2.0}]
foreach role $fix_order xu $fix_x {
    if {$role eq "d"} {
        device xsdummy_f[expr {$xu < 0 ? 0 : 1}] $nmos "w $fix_w l $fix_l nf 1 $top" $xu $y_fix
        foreach k {0 1} {
            set x [strip $xu 1 $fix_l $k]
            rect metal2 [expr {$x - 0.1}] -12.4 [expr {$x + 0.1}] [expr {$y_fbot + 0.1}]
        }
        set x0 [strip $xu 1 $fix_l 0]
        gate_bar $xu $y_fix $fix_w 1 $fix_l 1 [expr {$x0 - 0.15}]
        rect metal1 [expr {$x0 - 0.15}] [expr {$y_ftop - 0.5}] [expr {$x0 + 0.3}] [expr {$y_ftop + 0.2}]
        continue
    }
    device xs${role}_[expr {$xu < 0 ? 0 : 1}] $nmos "w $fix_w l $fix_l nf 2 $top" $xu $y_fix
    foreach k {0 2} {
        set x [strip $xu 2 $fix_l $k]
        rect metal2 [expr {$x - 0.1}] -12.4 [expr {$x + 0.1}] [expr {$y_fbot + 0.1}]
    }
    gate_bar $xu $y_fix $fix_w 2 $fix_l 1
    set upper [expr {([string index $role 1] eq "p") == ($xu < 0)}]
    via via2 $xu [expr {$upper ? $y_fup : $y_flo}] 0.2 0.3
    set xg [gpad $xu 2 $fix_l 0]
    rect metal2 [expr {$xg - 0.15}] [expr {$y_ftop + 0.1}] [expr {$xg + 0.15}] [expr {$y_ng2 + 0.15}]
    via via2 $xg $y_ng2
}
fold_buses $y_fup $y_flo 21.2

# ngate down to the fixed row
rect metal3 [expr {[gpad -20.8 2 $fix_l 0] - 0.3}] [expr {$y_ng2 - 0.15}] [expr {$x_nriser + 0.3}] [expr {$y_ng2 + 0.15}]
rect metal4 [expr {$x_nriser - 0.15}] [expr {$y_ng2 - 0.2}] [expr {$x_nriser + 0.15}] [expr {$y_ngate + 0.2}]
via via3 $x_nriser $y_ng2
via via3 $x_nriser $y_ngate

# nmos cascodes
set x_ncas 9.0
device xncp $nmos "w 10 l 0.5 nf 2 $top" -$x_ncas $y_n2
device xncn $nmos "w 10 l 0.5 nf 2 $top" $x_ncas $y_n2 1
set y_nfold 13.0
set y_o1 19.5
foreach k {0 2} {
    pair via2 [expr {[strip -$x_ncas 2 0.5 $k] - 0.1}] [expr {$y_nfold - 0.15}] [expr {[strip -$x_ncas 2 0.5 $k] + 0.1}] [expr {$y_nfold + 0.15}]
}
pair via2 [expr {-$x_ncas - 0.1}] [expr {$y_o1 - 0.15}] [expr {-$x_ncas + 0.1}] [expr {$y_o1 + 0.15}]
pair metal3 -10.2 [expr {$y_nfold - 0.5}] -6.2 [expr {$y_nfold + 0.5}]
pair metal3 -22.0 [expr {$y_o1 - 0.5}] -8.7 [expr {$y_o1 + 0.5}]
gate_bar -$x_ncas $y_n2 10 2 0.5 1
gate_bar $x_ncas $y_n2 10 2 0.5 1
set y_vbnc [pad_y $y_n2 10 1]
foreach k {0 1} {
    set x [gpad -$x_ncas 2 0.5 $k]
    pad_grow $x $y_n2 10 1
    pad_grow [expr {-$x}] $y_n2 10 1
    pair via2 [expr {$x - 0.1}] [expr {$y_vbnc - 0.1}] [expr {$x + 0.1}] [expr {$y_vbnc + 0.1}]
}
rect metal3 -9.8 [expr {$y_vbnc - 0.15}] 9.8 [expr {$y_vbnc + 0.15}]
port_label vbnc metal3 -0.3 [expr {$y_vbnc - 0.15}] 0.3 [expr {$y_vbnc + 0.15}]

# o1 hold switches
set x_hold 13.0
set y_hold 15.5
set y_vo1 14.4
set y_onb [pad_y $y_hold 4 1]
device xhp $nmos "w 4 l 0.45 nf 1 $top" -$x_hold $y_hold
device xhn $nmos "w 4 l 0.45 nf 1 $top" $x_hold $y_hold 1
pad_grow -$x_hold $y_hold 4 1 0.12
pad_grow $x_hold $y_hold 4 1 0.12
set x_ho1 [strip -$x_hold 1 0.45 0]
set x_hrep [strip -$x_hold 1 0.45 1]
pair via2 [expr {$x_ho1 - 0.1}] [expr {$y_hold - 0.1}] [expr {$x_ho1 + 0.1}] [expr {$y_hold + 0.1}]
pair metal3 [expr {$x_ho1 - 0.2}] [expr {$y_hold - 0.2}] [expr {-$x_o1 + 0.2}] [expr {$y_hold + 0.2}]
pair via3 [expr {-$x_o1 - 0.1}] [expr {$y_hold - 0.1}] [expr {-$x_o1 + 0.1}] [expr {$y_hold + 0.1}]
pair via2 [expr {$x_hrep - 0.1}] [expr {$y_vo1 - 0.1}] [expr {$x_hrep + 0.1}] [expr {$y_vo1 + 0.1}]
rect metal3 -12.8 [expr {$y_vo1 - 0.2}] 12.8 [expr {$y_vo1 + 0.2}]
port_label vo1_rep metal3 -0.3 [expr {$y_vo1 - 0.2}] 0.3 [expr {$y_vo1 + 0.2}]
pair via2 [expr {-$x_hold - 0.1}] [expr {$y_onb - 0.1}] [expr {-$x_hold + 0.1}] [expr {$y_onb + 0.1}]
rect metal3 -29.8 [expr {$y_onb - 0.15}] 29.8 [expr {$y_onb + 0.15}]
port_label ota_onb metal3 -0.3 [expr {$y_onb - 0.15}] 0.3 [expr {$y_onb + 0.15}]

# nulling resistors, o1 at the top contact, the capacitor at the bottom
set x_rz 16.5
device xrzp rppd {w 2 l 6 bar 0 guard 0} -$x_rz $y_n2
device xrzn rppd {w 2 l 6 bar 0 guard 0} $x_rz $y_n2 1
pair via2 [expr {-$x_rz - 0.1}] [expr {$y_n2 + 3.14}] [expr {-$x_rz + 0.1}] [expr {$y_n2 + 3.34}]
foreach s {-1 1} {
    stack24 [expr {$s * $x_rz}] [expr {$y_n2 - 3.24}]
}

# o1 trunks: driver gate, hold switch, cascode line, pmos cascodes
pair metal4 [expr {-$x_o1 - 0.15}] [expr {$y_drv + 1.0}] [expr {-$x_o1 + 0.15}] [expr {$y_o1 + 0.2}]
pair via3 [expr {-$x_o1 - 0.1}] [expr {$y_o1 - 0.1}] [expr {-$x_o1 + 0.1}] [expr {$y_o1 + 0.1}]
set x_pcas 21.0
set y_po1 27.5
pair via3 [expr {-$x_pcas - 0.1}] [expr {$y_o1 - 0.1}] [expr {-$x_pcas + 0.1}] [expr {$y_o1 + 0.1}]
pair metal4 [expr {-$x_pcas - 0.15}] [expr {$y_o1 - 0.2}] [expr {-$x_pcas + 0.15}] [expr {$y_po1 + 0.2}]
pair via3 [expr {-$x_pcas - 0.1}] [expr {$y_po1 - 0.1}] [expr {-$x_pcas + 0.1}] [expr {$y_po1 + 0.1}]

# gate line switches
set y_sw 15.0
set y_on 18.45
device xsn1 $nmos "w 2 l 0.45 nf 1 $top" 21.5 $y_sw
device xsn1t $nmos "w 2 l 0.45 nf 1 $top" 24.5 $y_sw
device xsp1n $nmos "w 2 l 0.45 nf 1 $top" 27.5 $y_sw
foreach x {20.985 23.985} {
    rect metal2 $x [expr {$y_ngate - 0.2}] [expr {$x + 0.2}] [expr {$y_sw - 0.9}]
    via via2 [expr {$x + 0.1}] $y_ngate
}
foreach {x yg} [list 21.5 $y_on 24.5 $y_onb 27.5 $y_on] {
    rect metal2 [expr {$x - 0.13}] [expr {$y_sw + 1.1}] [expr {$x + 0.13}] [expr {$yg + 0.15}]
    via via2 $x $yg
}
rect metal3 21.2 [expr {$y_on - 0.15}] 27.8 [expr {$y_on + 0.15}]
port_label ota_on metal3 22.5 [expr {$y_on - 0.15}] 23.5 [expr {$y_on + 0.15}]
via via2 21.915 $y_sw
rect metal3 21.65 [expr {$y_sw - 0.35}] 22.2 [expr {$y_sw + 0.35}]
port_label vbn metal3 21.7 [expr {$y_sw - 0.3}] 22.1 [expr {$y_sw + 0.3}]
via via2 24.915 15.45
rect metal3 24.7 15.3 $edge 15.6
via via2 37.6 15.45
stack24 27.085 14.4
stack24 27.915 14.4

# pmos input pair in its own well, common centroid ABBA with dummies
set pair_order {d a b b a a b b a a b b a d}
set pair_pitch 2.3
set y_tail 24.3
set y_pfoldp 31.5
set y_pfoldn 28.7
set y_low 36.15
set y_high 36.85
rect nwell -16.6 23.45 16.6 35.75
rect hvnsd -15.9 24.1 15.9 24.5
rect hvnsc -15.8 24.22 15.8 24.38
rect metal1 -16.3 24.15 16.3 24.45
rect metal2 -16.3 24.15 16.3 24.45
foreach s {-1 1} {
    rect via1 [expr {$s * 16.25}] 24.15 [expr {$s * 15.95}] 24.45
}
for {set i 0} {$i < 14} {incr i} {
    set xu [expr {($i - 6.5) * $pair_pitch}]
    set role [lindex $pair_order $i]
    set name [dict get {d xidummy a xinp b xinn} $role]
    device ${name}_$i $pmos "w 10 l 0.5 nf 2 $top" $xu $y_pair
    pad_grow [gpad $xu 2 0.5 1] $y_pair 10 1
    foreach k {0 2} {
        set x [strip $xu 2 0.5 $k]
        rect metal2 [expr {$x - 0.1}] 24.4 [expr {$x + 0.1}] [expr {$y_pair - 4.9}]
    }
    if {$role eq "d"} {
        rect metal2 [expr {$xu - 0.1}] 24.4 [expr {$xu + 0.1}] [expr {$y_pair - 4.9}]
        set x0 [strip $xu 2 0.5 0]
        gate_bar $xu $y_pair 10 2 0.5 1 [expr {$x0 - 0.15}]
        pad_grow [gpad $xu 2 0.5 0] $y_pair 10 1
        rect metal1 [expr {$x0 - 0.15}] [expr {$y_pair + 4.5}] [expr {$x0 + 0.3}] [expr {$y_pair + 5.2}]
        continue
    }
    gate_bar $xu $y_pair 10 2 0.5 1
    set yd [expr {$role eq "a" ? $y_pfoldp : $y_pfoldn}]
    via via2 $xu $yd 0.2 0.3
    set low [expr {($role eq "a") == ($xu < 0)}]
    set yg [expr {$low ? $y_low : $y_high}]
    set xg [gpad $xu 2 0.5 0]
    rect metal2 [expr {$xg - 0.14}] [expr {$y_pair + 5.1}] [expr {$xg + 0.14}] [expr {$yg + 0.15}]
    via via2 $xg $yg
}
rect metal3 -16.3 [expr {$y_pfoldp - 0.5}] 16.3 [expr {$y_pfoldp + 0.5}]
rect metal3 -16.3 [expr {$y_pfoldn - 0.5}] 16.3 [expr {$y_pfoldn + 0.5}]

# input lines
# The inputs swap tracks at the centre, so that each runs half its length on the lower
# track beside vbpc. inp crosses on metal3, inn through the joined gate bars of the two
# middle units.
rect metal3 -16.3 [expr {$y_low - 0.15}] -0.15 [expr {$y_low + 0.15}]
rect metal3 -0.45 [expr {$y_low - 0.15}] -0.15 [expr {$y_high + 0.15}]
rect metal3 -0.45 [expr {$y_high - 0.15}] 16.3 [expr {$y_high + 0.15}]
rect metal3 -16.3 [expr {$y_high - 0.15}] -1.25 [expr {$y_high + 0.15}]
rect metal3 0.45 [expr {$y_low - 0.15}] 16.3 [expr {$y_low + 0.15}]
rect metal1 [expr {-$pair_pitch / 2}] [expr {$y_pair + 5.02}] [expr {$pair_pitch / 2}] [expr {$y_pair + 5.23}]
port_label inp metal3 -16 [expr {$y_low - 0.15}] -15 [expr {$y_low + 0.15}]
port_label inn metal3 -16 [expr {$y_high - 0.15}] -15 [expr {$y_high + 0.15}]

# fold trunks: sinks, nmos cascodes, pair
set x_fold 6.5
rect metal4 [expr {-$x_fold - 0.15}] [expr {$y_fup - 0.2}] [expr {-$x_fold + 0.15}] [expr {$y_pfoldp + 0.2}]
rect metal4 [expr {$x_fold - 0.15}] [expr {$y_fup - 0.2}] [expr {$x_fold + 0.15}] [expr {$y_pfoldn + 0.2}]
foreach y [list $y_fup $y_upper $y_nfold $y_pfoldp] {
    via via3 -$x_fold $y
}
foreach y [list $y_fup $y_upper $y_nfold $y_pfoldn] {
    via via3 $x_fold $y
}

# pmos cascodes beside the pair
set y_lp 33.0
set y_vbpc [pad_y $y_pair 10 1]
device xpcp $pmos "w 10 l 0.5 nf 4 $top" -$x_pcas $y_pair
device xpcn $pmos "w 10 l 0.5 nf 4 $top" $x_pcas $y_pair 1
pair nwell -23.4 24.48 -18.4 37.7
foreach k {0 2 4} {
    set x [strip -$x_pcas 4 0.5 $k]
    pair via2 [expr {$x - 0.1}] [expr {$y_lp - 0.15}] [expr {$x + 0.1}] [expr {$y_lp + 0.15}]
}
foreach k {1 3} {
    set x [strip -$x_pcas 4 0.5 $k]
    pair via2 [expr {$x - 0.1}] [expr {$y_po1 - 0.15}] [expr {$x + 0.1}] [expr {$y_po1 + 0.15}]
}
# well tie for LU.a, strapped on metal2 up to the vdd rail
pair nwell -23.4 23.43 -18.4 24.48
pair hvnsd -22.7 24.05 -19.1 24.45
pair hvnsc -22.6 24.17 -19.2 24.33
pair metal1 -23.65 24.1 -19.15 24.4
pair via1 -23.6 24.15 -23.4 24.35
pair metal2 -23.65 24.1 -23.35 [expr {$y_rail1 + 0.35}]
pair metal3 -23.0 [expr {$y_lp - 0.5}] -17.8 [expr {$y_lp + 0.5}]
pair metal3 -22.1 [expr {$y_po1 - 0.5}] -19.9 [expr {$y_po1 + 0.5}]
gate_bar -$x_pcas $y_pair 10 4 0.5 1
gate_bar $x_pcas $y_pair 10 4 0.5 1
for {set k 0} {$k < 4} {incr k} {
    set x [gpad -$x_pcas 4 0.5 $k]
    pad_grow $x $y_pair 10 1
    pad_grow [expr {-$x}] $y_pair 10 1
    pair via2 [expr {$x - 0.1}] [expr {$y_vbpc - 0.1}] [expr {$x + 0.1}] [expr {$y_vbpc + 0.1}]
}
rect metal3 -23.0 [expr {$y_vbpc - 0.15}] 23.0 [expr {$y_vbpc + 0.15}]
port_label vbpc metal3 -23 [expr {$y_vbpc - 0.15}] -22 [expr {$y_vbpc + 0.15}]

# tail and cascode loads, gates at the bottom, sources up to the vdd rails
# Each load is drawn in two parts, 4 fingers beside the tail and 9 in the row above,
# level at the bottom with the tail so that one gate bar serves both.
set y_p2d 40.85
set y_p2t 41.35
set load_w 9.76
set load_l 3
set y_rail2 [expr {45.15 + $lift}]
set y_rail3 [expr {53.0 + $lift}]
set y_la [expr {38.6 + $load_w / 2.0}]
set y_lb 54.92
set x_la 15.02
set x_lb 16.15
rect nwell -37.5 37.6 37.5 [expr {54.2 + $lift}]
tap_row hvnsd hvnsc $y_rail1 [expr {$y_rail1 + 0.4}] 36.8 37.6
tap_row hvnsd hvnsc $y_rail2 [expr {$y_rail2 + 0.4}] 36.8 37.6
tap_row hvnsd hvnsc $y_rail3 [expr {$y_rail3 + 0.5}] 36.8 37.6
foreach s {-1 1} {
    set xa [expr {$s * 37.0}]
    set xb [expr {$s * 37.6}]
    rect metal1 $xa [expr {$y_rail1 + 0.05}] $xb [expr {$y_rail3 + 0.45}]
    rect metal2 $xa [expr {$y_rail1 + 0.05}] $xb [expr {$y_rail3 + 0.45}]
}
port_label vdd metal2 -30 [expr {$y_rail3 + 0.1}] -29 [expr {$y_rail3 + 0.4}]
set rail1 [expr {$y_rail1 + 0.2}]
set rail2 [expr {$y_rail2 + 0.2}]
device xtail $pmos "w 6 l 1 nf 10 $bot" 0 $y_p2
for {set k 0} {$k <= 10} {incr k} {
    set x [strip 0 10 1 $k]
    if {$k % 2 == 0} {
        rect metal2 [expr {$x - 0.1}] [expr {$y_p2 + 2.6}] [expr {$x + 0.1}] $rail1
    } else {
        via via2 $x $y_p2d 0.2 0.3
    }
}
rect metal3 -5.8 [expr {$y_p2 - 1.0}] 5.8 $y_p2

# load parts: name, fingers, centre, row, rail
foreach {name nf xc y rail} [list xlp 4 $x_la $y_la $rail1 xlp_b 9 $x_lb $y_lb $rail2] {
    set side [string map {xlp xln} $name]
    device $name $pmos "w $load_w l $load_l nf $nf $bot" -$xc $y
    device $side $pmos "w $load_w l $load_l nf $nf $bot" $xc $y 1
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip -$xc $nf $load_l $k]
        if {$k % 2 == 0} {
            pair metal2 [expr {$x - 0.1}] [expr {$y + $load_w / 2.0 - 0.4}] [expr {$x + 0.1}] $rail
        } else {
            pair via2 [expr {$x - 0.1}] [expr {$y - 0.9}] [expr {$x + 0.1}] [expr {$y - 0.6}]
        }
    }
    set x1 [expr {[strip -$xc $nf $load_l 1] - 0.2}]
    set x2 [expr {[strip -$xc $nf $load_l [expr {$nf % 2 ? $nf : $nf - 1}]] + 0.2}]
    pair metal3 $x1 [expr {$y - 1.0}] $x2 $y
}
gate_bar 0 $y_p2 6 10 1 -1 [expr {-$x_la - 7.0}] 27.4
rect metal1 26.8 38.0 27.4 38.6
via via1 27.085 38.3
via metal2 27.085 38.3 0.4 0.5
stack24 27.085 38.3

# upper load row gate bar, on pgate through the riser
set y_lbg [expr {$y_lb - $load_w / 2.0 - 0.085}]
gate_bar 0 $y_lb $load_w 9 $load_l -1 [expr {-$x_lb - 15.0}] [expr {$x_lb + 15.0}]
set x_lbg [expr {$x_lb + 3 * ($load_l + 0.38) + 0.31}]
via metal2 $x_lbg $y_lbg 0.4 0.5
stack24 $x_lbg $y_lbg
rect metal4 [expr {$x_lbg - 0.2}] [expr {$y_lbg - 0.2}] 27.235 [expr {$y_lbg + 0.2}]

# tail trunk to the pair well tap, lp trunks to the pmos cascodes and both load parts
rect metal4 -0.15 $y_tail 0.15 [expr {$y_p2t + 0.2}]
via via3 0 $y_p2t
stack24 0 $y_tail
pair metal4 -18.15 [expr {$y_lp - 0.2}] -17.85 [expr {$y_lb - 0.3}]
pair via3 -18.1 [expr {$y_lp - 0.1}] -17.9 [expr {$y_lp + 0.1}]
foreach y [list $y_la $y_lb] {
    pair via3 -18.1 [expr {$y - 0.6}] -17.9 [expr {$y - 0.4}]
}

# pmos gate line switches
set x_sp1p 29.5
set x_sp1t 24.5
device xsp1p $pmos "w 4 l 0.4 nf 1 $bot" $x_sp1p $y_p2
device xsp1t $pmos "w 2 l 0.4 nf 1 $bot" $x_sp1t $y_p2
rect metal3 24.0 41.05 29.3 41.35
via via2 24.11 41.2
via via2 29.11 41.2
via via3 27.085 41.2
rect metal4 26.935 14.2 27.235 [expr {$y_lbg + 0.2}]
via via2 29.89 42.5
rect metal3 27.7 42.3 30.1 42.7
via via3 27.915 42.5
rect metal4 27.765 14.2 28.065 42.65
port_label vbp1 metal4 27.765 20 28.065 21
via via2 24.89 42.2
rect metal3 24.74 41.9 25.04 [expr {$rail1 + 0.15}]
via via2 24.89 $rail1
set y_sp1t_g [pad_y $y_p2 2 -1]
pad_grow $x_sp1t $y_p2 2 -1 0.12
stack24 $x_sp1t $y_sp1t_g
rect metal4 24.35 [expr {$y_on - 0.2}] 24.65 $y_sp1t_g
via via3 24.5 $y_on
set y_sp1p_g [pad_y $y_p2 4 -1]
pad_grow $x_sp1p $y_p2 4 -1 0.12
stack24 $x_sp1p $y_sp1p_g
# the riser is mirrored beside outp, so both outputs see the same coupling to ota_onb
pair metal4 29.35 [expr {$y_onb - 0.2}] 29.65 $y_sp1p_g
pair via3 29.4 [expr {$y_onb - 0.1}] 29.6 [expr {$y_onb + 0.1}]

# second stage loads
set y_out $y_p3
device xldp $pmos "w 6 l 1 nf 25 $bot" -$x_drv $y_p3
device xldn $pmos "w 6 l 1 nf 25 $bot" $x_drv $y_p3 1
for {set k 0} {$k <= 25} {incr k} {
    set x [strip -$x_drv 25 1 $k]
    if {$k % 2 == 0} {
        pair metal2 [expr {$x - 0.1}] [expr {$y_p3 + 2.6}] [expr {$x + 0.1}] [expr {$y_rail3 + 0.3}]
    } else {
        pair via2 [expr {$x - 0.1}] [expr {$y_out - 0.15}] [expr {$x + 0.1}] [expr {$y_out + 0.15}]
    }
}
pair metal3 -35.3 [expr {$y_out - 0.5}] -1.05 [expr {$y_out + 0.5}]
gate_bar 0 $y_p3 6 25 1 -1 -36.0 36.0
port_label vbpo metal1 -1 [expr {46.0 + $lift}] 1 [expr {46.15 + $lift}]
port_label outp metal3 -3 [expr {$y_out - 0.4}] -2 [expr {$y_out + 0.4}]
port_label outn metal3 2 [expr {$y_out - 0.4}] 3 [expr {$y_out + 0.4}]

# output trunks: drivers, loads, capacitor bottom plates
set y_plate [expr {56.6 + $lift}]
foreach x {-35.0 -31.0} {
    pair metal4 [expr {$x - 0.25}] [expr {$y_drv - 0.3}] [expr {$x + 0.25}] [expr {57.5 + $lift}]
    foreach y [list $y_drv $y_out] {
        pair via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    pair via4 [expr {$x - 0.13}] [expr {57.07 + $lift}] [expr {$x + 0.13}] [expr {57.33 + $lift}]
}

# miller capacitors, four units a side
set cap_w 17.2
set cap_l 19.36
set cap_rows [list [expr {66.88 + $lift}] [expr {88.04 + $lift}]]
set unit 0
foreach y $cap_rows {
    foreach x {-28.5 -9.5} {
        incr unit
        device xccp$unit cap_cmim "w $cap_w l $cap_l" $x $y
        device xccn$unit cap_cmim "w $cap_w l $cap_l" [expr {-$x}] $y
    }
    pair metal6 -20.5 [expr {$y - 1.0}] -17.5 [expr {$y + 1.0}]
}
pair metal5 -37.7 $y_plate -0.3 [expr {98.32 + $lift}]
pair metal6 -10.5 [expr {75.8 + $lift}] -8.5 [expr {79.1 + $lift}]

# capacitor top plates down to the nulling resistors
pair metal4 [expr {-$x_rz - 0.15}] [expr {$y_n2 - 3.44}] [expr {-$x_rz + 0.15}] 54.75
pair via4 [expr {-$x_rz - 0.13}] 54.4 [expr {-$x_rz + 0.13}] 54.66
pair metal5 -17.6 54.3 -15.4 56.0
pair via5 -16.92 55.0 -16.08 55.84
pair metal6 -17.5 54.3 -15.5 57.8
pair metal6 -17.5 57.8 -15.5 [lindex $cap_rows 0]

# The cell is written as GDS only. A rolda_ota.mag left in build/gds would be
# loaded by the next build and painted over, keeping stale shapes.
gds write $cell
quit -noprompt
