# shared drawing helpers: coordinates in um, snapped to the 5 nm grid
proc lay_grid {args} {
    lmap v $args {expr {round($v * 200) / 200.0}}
}

proc lay_paint {layer x1 y1 x2 y2} {
    box values {*}[lmap v [lay_grid $x1 $y1 $x2 $y2] {format %.3fum $v}]
    paint $layer
}

# an empty section cell, open for drawing, with no pins yet
proc lay_new_cell {cell} {
    load $cell -silent
    box values -2000um -2000um 2000um 2000um
    select area
    delete
    box values 0 0 0 0
    set ::pins($cell) [dict create]
}

# a section's pin: a label on the metal already drawn there, kept for the level above
proc lay_pin {cell name x1 y1 x2 y2 {layer metal3}} {
    box values {*}[lmap v [lay_grid $x1 $y1 $x2 $y2] {format %.3fum $v}]
    label $name c $layer
    select area label
    port make
    select clear
    dict set ::pins($cell) $name [lay_grid $x1 $y1 $x2 $y2]
}

proc ota_box {x1 y1 x2 y2} {
    set r {}
    foreach v [list $x1 $y1 $x2 $y2] {
        lappend r [format %.3fum [expr {round($v * 200.0) / 200.0}]]
    }
    box values {*}$r
}

proc ota_paint {layer x1 y1 x2 y2} {
    ota_box $x1 $y1 $x2 $y2
    paint $layer
}

proc ota_via {layer x y} {
    ota_paint $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# one finger with its diffusion centred at (cx, cy); the generator centres the cell on its poly
# gp: gate to poly contact centre; narrow fingers of 0.13 um need 0.4 to clear M2.b
proc ota_fet {type w l tc bc name cx cy {gp 0.22}} {
    set key $type/$w/$l/$tc/$bc/$gp
    if {![info exists ::ota_defs($key)]} {
        set p [sg13g2::sg13_lv_${type}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p topc $tc
        dict set p botc $bc
        if {$gp != 0.22} {dict set p gate_to_polycont $gp}
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$type ota_tmp {*}$p
        set ::ota_defs($key) [instance list celldef ota_tmp]
        select cell ota_tmp
        delete
    }
    # a dogboned finger has its gate contact moved out by half the dogbone
    if {$w < 0.3 && $l < 0.3} {set gp [expr {$gp + (0.3 - $w) / 2.0}]}
    set et [expr {$tc ? $gp + 0.15 : 0.18}]
    set eb [expr {$bc ? $gp + 0.15 : 0.18}]
    set oy [expr {$cy - ($eb - $et) / 2.0}]
    box values 0 0 0 0
    getcell $::ota_defs($key) child 0 0 parent [format %.3fum $cx] [format %.3fum $oy]
    identify $name
}

# fingers sharing one diffusion from its left edge x0; returns the contact column centres
proc ota_group {type w l tc bc x0 cy names {gp 0.22}} {
    set p [expr {$l + 0.38}]
    set i 0
    foreach n $names {
        ota_fet $type $w $l $tc $bc $n [expr {$x0 + $l / 2.0 + 0.34 + $i * $p}] $cy $gp
        incr i
    }
    set cols {}
    for {set j 0} {$j <= $i} {incr j} {
        lappend cols [expr {$x0 + 0.15 + $j * $p}]
    }
    return $cols
}

# gate centres of the fingers right of the given columns
proc ota_gates {cols l} {
    set g {}
    foreach x [lrange $cols 0 end-1] {
        lappend g [expr {$x + $l / 2.0 + 0.19}]
    }
    return $g
}

proc ota_pick {xs nets net} {
    set r {}
    foreach x $xs n $nets {
        if {$n eq $net} {lappend r $x}
    }
    return $r
}

# metal3 track from xa to xb, via2 on every x in xs
proc ota_track {y h xa xb xs} {
    foreach x $xs {
        if {$x - 0.15 < $xa} {set xa [expr {$x - 0.15}]}
        if {$x + 0.15 > $xb} {set xb [expr {$x + 0.15}]}
    }
    ota_paint metal3 $xa [expr {$y - $h / 2.0}] $xb [expr {$y + $h / 2.0}]
    foreach x $xs {ota_via via2 $x $y}
}

# vertical metal2 from ya to yb, via2 on every y in ys
proc ota_trunk {x ya yb ys} {
    ota_paint metal2 [expr {$x - 0.15}] [expr {$ya - 0.15}] [expr {$x + 0.15}] [expr {$yb + 0.15}]
    foreach y $ys {ota_via via2 $x $y}
}

# tie strip: diffusion x1..x2, metal1 on from a trunk at xm (via1 there) or from x1
proc ota_tap {diff cont x1 x2 yc {xm {}}} {
    ota_paint $diff $x1 [expr {$yc - 0.18}] $x2 [expr {$yc + 0.18}]
    ota_paint $cont [expr {$x1 + 0.1}] [expr {$yc - 0.08}] [expr {$x2 - 0.1}] [expr {$yc + 0.08}]
    if {$xm eq {}} {
        ota_paint metal1 $x1 [expr {$yc - 0.18}] $x2 [expr {$yc + 0.18}]
    } else {
        ota_paint metal1 [expr {$xm - 0.15}] [expr {$yc - 0.18}] $x2 [expr {$yc + 0.18}]
        ota_via via1 $xm $yc
    }
}

# a dummy is covered by metal1 down or up to its tie strip
proc ota_dummy {x0 l ya yb} {
    ota_paint metal1 $x0 $ya [expr {$x0 + $l + 0.68}] $yb
}

proc ota_pin {name x1 y1 x2 y2} {
    ota_paint metal3 $x1 $y1 $x2 $y2
    dict set ::pins(gulvo_ota) $name [list $x1 $y1 $x2 $y2]
}

proc draw_gulvo_ota {} {
    load gulvo_ota
    # start empty even when a saved copy was read
    box values -100um -100um 200um 200um
    select area
    delete
    select clear
    box values 0 0 0 0
    array unset ::ota_defs
    set ::pins(gulvo_ota) [dict create]

    set W 36.5
    set H 42.7
    set xc 3.0
    set xe [expr {$xc + 28.02}]
    # left trunks: supplies (VSS below, VIN above), casc, c5, c6
    set t1 0.5
    set t2 1.1
    set t3 1.7
    set t4 2.3
    # right trunks: INN, d1, d2, d5, OUT; pins beyond them
    set r1 31.6
    set r2 32.2
    set r3 32.8
    set r4 33.4
    set r5 34.0
    set xp 34.5
    set tm [expr {$xc + 15.2}]

    # rows, bottom to top
    set y_tc 1.0
    set y_nc 3.68
    set y_cd 5.18
    set y_tb 6.63
    set y_34 9.31
    set y_56 14.35
    set y_ta 17.03
    set y_nb 18.48
    set y_pb 20.16
    set y_r2 22.48
    set y_r1 29.52
    set y_pm 37.51
    set y_nt 42.18

    # cascodes XM5C/XM6C (A B B A) and the cascode bias diode XMCD
    set cd [ota_group nmos 1 6 1 0 $xc $y_cd {XMCD}]
    set ncd1 [expr {$xc + 7.28}]
    set nca1 [expr {$xc + 9.38}]
    set ncb [expr {$xc + 11.48}]
    set nca2 [expr {$xc + 14.96}]
    set ncd2 [expr {$xc + 17.06}]
    ota_group nmos 4 1 1 0 $ncd1 $y_nc {DNC0}
    set a1 [ota_group nmos 4 1 1 0 $nca1 $y_nc {XM5C_0}]
    set bb [ota_group nmos 4 1 1 0 $ncb $y_nc {XM6C_0 XM6C_1}]
    set a2 [ota_group nmos 4 1 1 0 $nca2 $y_nc {XM5C_1}]
    ota_group nmos 4 1 1 0 $ncd2 $y_nc {DNC1}
    set nccols [concat $a1 $bb $a2]
    set ncnets {d5 c5 c6 OUT c6 c5 d5}
    set ncg [concat [ota_gates $a1 1] [ota_gates $bb 1] [ota_gates $a2 1]]

    # output pair XM5/XM6 above, diode loads XM3/XM4 below, gates facing (A B B A each)
    set nd1 $xc
    set nab [expr {$xc + 5.10}]
    set nd2 [expr {$xc + 23.34}]
    ota_group nmos 4 4 0 1 $nd1 $y_56 {DN56_0}
    set c56 [ota_group nmos 4 4 0 1 $nab $y_56 {XM5_0 XM6_0 XM6_1 XM5_1}]
    ota_group nmos 4 4 0 1 $nd2 $y_56 {DN56_1}
    ota_group nmos 4 4 1 0 $nd1 $y_34 {DN34_0}
    set c34 [ota_group nmos 4 4 1 0 $nab $y_34 {XM3_0 XM4_0 XM4_1 XM3_1}]
    ota_group nmos 4 4 1 0 $nd2 $y_34 {DN34_1}
    set n56 {c5 VSS c6 VSS c5}
    set n34 {d1 VSS d2 VSS d1}
    set ng [ota_gates $c34 4]
    set gnets {d1 d2 d2 d1}

    # tail and bias mirror: XMB, XMT x4, XMBC side by side
    set cpb [ota_group pmos 2 2 1 0 $xc $y_pb {XMB XMT_0 XMT_1 XMT_2 XMT_3 XMBC}]
    set npb {IBN VIN tail VIN tail VIN casc}

    # input pair: A B B A over B A A B, dummies at each row end
    set pd1 [expr {$xc + 15.8}]
    set pab [expr {$xc + 17.9}]
    set pd2 [expr {$xc + 24.14}]
    foreach y [list $y_r1 $y_r2] r {1 2} {
        ota_group pmos 6 1 1 1 $pd1 $y "DP${r}_0"
        ota_group pmos 6 1 1 1 $pd2 $y "DP${r}_1"
    }
    set cr1 [ota_group pmos 6 1 1 1 $pab $y_r1 {XM1_0 XM2_0 XM2_1 XM1_1}]
    set cr2 [ota_group pmos 6 1 1 1 $pab $y_r2 {XM2_2 XM1_2 XM1_3 XM2_3}]
    set nr1 {d1 tail d2 tail d1}
    set nr2 {d2 tail d1 tail d2}
    set gr [ota_gates $cr1 1]

    # pmos mirror XM7/XM8 (A B B A)
    ota_group pmos 8 4 0 1 $nd1 $y_pm {DPM_0}
    set cpm [ota_group pmos 8 4 0 1 $nab $y_pm {XM7_0 XM8_0 XM8_1 XM7_1}]
    ota_group pmos 8 4 0 1 $nd2 $y_pm {DPM_1}
    set npm {d5 VIN OUT VIN d5}
    set gpm [ota_gates $cpm 4]

    # wells and ties
    ota_paint nwell [expr {$xc - 0.5}] 18.0 [expr {$xe + 0.5}] $H
    ota_tap psd psc [expr {$xc - 0.2}] [expr {$xe + 0.2}] $y_tc $t1
    ota_tap psd psc [expr {$xc - 0.2}] [expr {$xe + 0.2}] $y_tb $t1
    ota_tap psd psc [expr {$xc - 0.2}] [expr {$xe + 0.2}] $y_ta $t1
    ota_tap nsd nsc [expr {$xc - 0.2}] [expr {$xe + 0.2}] $y_nb $t1
    ota_tap nsd nsc [expr {$xc - 0.2}] [expr {$xe + 0.2}] $y_nt

    # dummies and supply columns in metal1 to the ties
    ota_dummy $ncd1 1 [expr {$y_tc - 0.1}] [expr {$y_nc + 2.325}]
    ota_dummy $ncd2 1 [expr {$y_tc - 0.1}] [expr {$y_nc + 2.325}]
    ota_paint metal1 [expr {[lindex $cd 1] - 0.15}] [expr {$y_tc - 0.1}] \
        [expr {[lindex $cd 1] + 0.15}] [expr {$y_cd + 0.3}]
    ota_paint metal1 [expr {[lindex $cd 0] - 0.15}] [expr {$y_cd + 0.2}] \
        [expr {[lindex $cd 0] + 0.45}] [expr {$y_cd + 0.825}]
    foreach x [list $nd1 $nd2] {
        ota_dummy $x 4 [expr {$y_tb - 0.1}] [expr {$y_ta + 0.1}]
    }
    foreach x [ota_pick $c56 $n56 VSS] {
        ota_paint metal1 [expr {$x - 0.15}] [expr {$y_56 + 1.8}] [expr {$x + 0.15}] [expr {$y_ta + 0.1}]
    }
    foreach x [ota_pick $c34 $n34 VSS] {
        ota_paint metal1 [expr {$x - 0.15}] [expr {$y_tb - 0.1}] [expr {$x + 0.15}] [expr {$y_34 - 1.8}]
    }
    foreach x [ota_pick $cpb $npb VIN] {
        ota_paint metal1 [expr {$x - 0.15}] [expr {$y_nb - 0.1}] [expr {$x + 0.15}] [expr {$y_pb - 0.8}]
    }
    foreach x [list $pd1 $pd2] {
        ota_dummy $x 1 [expr {$y_nb - 0.1}] [expr {$y_r1 + 3.325}]
    }
    foreach x [list $nd1 $nd2] {
        ota_dummy $x 4 [expr {$y_pm - 4.325}] [expr {$y_nt + 0.1}]
    }
    foreach x [ota_pick $cpm $npm VIN] {
        ota_paint metal1 [expr {$x - 0.15}] [expr {$y_pm + 3.8}] [expr {$x + 0.15}] [expr {$y_nt + 0.1}]
    }

    # gates of the nmos mirrors joined across the gap, A to A and B to B
    foreach x $ng {
        ota_paint metal2 [expr {$x - 1.89}] [expr {$y_34 + 2.075}] [expr {$x + 1.89}] [expr {$y_56 - 2.075}]
    }

    # supplies
    ota_pin VIN 0 40.0 $W $H
    ota_pin VSS 0 0 $W 2.0
    foreach x [ota_pick $cpm $npm VIN] {
        ota_via via2 $x 40.5
        ota_via via2 $x 41.0
    }
    ota_trunk $t1 0.4 $y_ta {0.4}
    ota_trunk $t1 $y_nb 41.5 {41.5}
    foreach y [list $y_tc $y_tb $y_ta $y_nb] {ota_via via1 $t1 $y}

    # left nets: casc, c5, c6
    set xg [concat [lindex [ota_gates $cd 6] 0] $ncg]
    ota_track 5.9 0.29 [expr {$t2 - 0.15}] [lindex $xg end] $xg
    ota_track 20.1 0.3 [expr {$t2 - 0.15}] [lindex $cpb end] [ota_pick $cpb $npb casc]
    ota_trunk $t2 5.9 20.1 {5.9 20.1}
    ota_track 2.6 0.3 [expr {$t3 - 0.15}] [lindex $nccols end-1] [ota_pick $nccols $ncnets c5]
    ota_track 13.6 0.3 [expr {$t3 - 0.15}] [lindex $c56 end] [ota_pick $c56 $n56 c5]
    ota_trunk $t3 2.6 13.6 {2.6 13.6}
    ota_track 3.3 0.3 [expr {$t4 - 0.15}] [lindex $nccols 4] [ota_pick $nccols $ncnets c6]
    ota_track 14.6 0.3 [expr {$t4 - 0.15}] [lindex $c56 2] [ota_pick $c56 $n56 c6]
    ota_trunk $t4 3.3 14.6 {3.3 14.6}

    # IBN: XMB drain and every bias gate, out to its pin
    ota_paint metal3 0 20.55 [expr {[lindex $cpb end] + 0.1}] 21.525
    ota_via via2 [lindex $cpb 0] 20.8
    foreach x [ota_gates $cpb 2] {ota_via via2 $x 21.38}
    ota_pin IBN 0 20.55 2.0 22.55

    # tail: XMT drains to the pair's sources
    ota_track 19.45 0.3 [lindex $cpb 2] [expr {$tm + 0.15}] [ota_pick $cpb $npb tail]
    ota_track 22.5 0.3 [expr {$tm - 0.15}] [lindex $cr2 3] [ota_pick $cr2 $nr2 tail]
    ota_track 29.5 0.3 [expr {$tm - 0.15}] [lindex $cr1 3] [ota_pick $cr1 $nr1 tail]
    ota_trunk $tm 19.45 29.5 {19.45 22.5 29.5}

    # input gates: INP between the rows, INN above and below
    ota_paint metal3 [expr {[lindex $gr 0] - 0.4}] 25.555 $W 26.445
    foreach i {1 2} {ota_via via2 [lindex $gr $i] 26.3}
    foreach i {0 3} {ota_via via2 [lindex $gr $i] 25.7}
    ota_pin INP $xp 25.0 $W 27.0
    ota_track 32.74 0.29 [lindex $gr 0] $W [list [lindex $gr 0] [lindex $gr 3]]
    ota_track 19.26 0.29 [lindex $gr 1] [expr {$r1 + 0.15}] [list [lindex $gr 1] [lindex $gr 2]]
    ota_trunk $r1 19.26 32.74 {19.26 32.74}
    ota_pin INN $xp 31.74 $W 33.74

    # d1 and d2: pair drains, diode loads and the mirror gates
    ota_track 27.5 0.3 [lindex $cr1 0] [expr {$r2 + 0.15}] [ota_pick $cr1 $nr1 d1]
    ota_track 24.5 0.3 [lindex $cr2 2] [expr {$r2 + 0.15}] [ota_pick $cr2 $nr2 d1]
    ota_track 8.3 0.3 [lindex $c34 0] [expr {$r2 + 0.15}] [ota_pick $c34 $n34 d1]
    ota_track 12.13 0.29 [lindex $ng 0] [expr {$r2 + 0.15}] [ota_pick $ng $gnets d1]
    ota_trunk $r2 8.3 27.5 {8.3 12.13 24.5 27.5}
    ota_track 31.5 0.3 [lindex $cr1 2] [expr {$r3 + 0.15}] [ota_pick $cr1 $nr1 d2]
    ota_track 20.5 0.3 [lindex $cr2 0] [expr {$r3 + 0.15}] [ota_pick $cr2 $nr2 d2]
    ota_track 9.3 0.3 [lindex $c34 2] [expr {$r3 + 0.15}] [ota_pick $c34 $n34 d2]
    ota_track 11.53 0.29 [lindex $ng 1] [expr {$r3 + 0.15}] [ota_pick $ng $gnets d2]
    ota_trunk $r3 9.3 31.5 {9.3 11.53 20.5 31.5}

    # d5: mirror diode and the XM5C drain; OUT: XM8 and XM6C drains
    # the diode's drains reach their own gate pads in metal2, off the wide mirror
    set yp [expr {$y_pm - 4.22}]
    ota_paint metal2 [expr {[lindex $cpm 0] - 0.1}] [expr {$yp - 0.145}] [lindex $gpm 0] [expr {$y_pm - 3.9}]
    ota_paint metal2 [lindex $gpm 3] [expr {$yp - 0.145}] [expr {[lindex $cpm 4] + 0.1}] [expr {$y_pm - 3.9}]
    ota_track $yp 0.29 [lindex $gpm 0] [expr {$r4 + 0.15}] $gpm
    ota_track 4.0 0.3 [lindex $nccols 0] [expr {$r4 + 0.15}] [ota_pick $nccols $ncnets d5]
    ota_trunk $r4 4.0 $yp [list 4.0 $yp]
    ota_track 35.2 0.3 [lindex $cpm 2] $W [ota_pick $cpm $npm OUT]
    ota_track 4.7 0.3 [lindex $nccols 3] [expr {$r5 + 0.15}] [ota_pick $nccols $ncnets OUT]
    ota_trunk $r5 4.7 35.2 {4.7 35.2}
    ota_pin OUT $xp 34.2 $W 36.2

    # ports in the subcircuit's order
    foreach name {VIN VSS INN INP IBN OUT} {
        ota_box {*}[dict get $::pins(gulvo_ota) $name]
        label $name c metal3
        select area label
        port make
        select clear
    }
    set defs {}
    foreach {k d} [array get ::ota_defs] {lappend defs $d}
    writeall force gulvo_ota {*}$defs
}
proc gulvo_pass_place {name cx cy} {
    # generated cells are symmetric, so the middle of the bounding box is the device's centre
    set saved [units]
    units microns
    select cell $name
    set bb [box values]
    set dx [expr {$cx - ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set dy [expr {$cy - ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
    units {*}$saved
}

proc draw_gulvo_pass {} {
    lay_new_cell gulvo_pass

    # pass device: 90 fingers of 2 um in one row, centred under the capacitor array
    set xc 31.8
    set yd 4.7
    set pitch 0.51
    set p [sg13g2::sg13_lv_pmos_defaults]
    dict set p w 2
    dict set p l 0.13
    dict set p nf 90
    dict set p topc 1
    dict set p botc 1
    dict set p viagate 0
    dict set p doports 0
    magic::gencell sg13g2::sg13_lv_pmos XMP {*}$p
    gulvo_pass_place XMP $xc $yd

    # capacitor: 2 x 2 cap_cmim, bottom plates on VOUT, top plates on GATE
    set c [sg13g2::cap_cmim_defaults]
    dict set c w 30.3
    dict set c l 30.3
    # the generator clips w and l to 30 um unless its limits are raised; MIM.g allows 5625 um2 a device
    dict set c wmax 30.3
    dict set c lmax 30.3
    dict set c nx 2
    dict set c ny 2
    dict set c doports 0
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim XC {*}$c
    set yc [expr {9.5 + 31.8}]
    gulvo_pass_place XC $xc $yc
    lay_paint metal5 [expr {$xc - 0.3}] 9.5 [expr {$xc + 0.3}] [expr {$yc + 31.8}]

    # straps 3 um wide: 5 mA is 1.7 mA/um against 2 mA/um on Metal2 and Metal3
    # limits at 105 C: Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, Via1 to Via4 0.4 mA a cut
    # (SG13G2 Process Specification, 2.15 Maximum Current Densities); a finger's Metal1 and Metal2 carry 0.11 mA
    set x1 8.4
    set x2 55.2
    foreach layer {metal2 metal3} {
        lay_paint $layer $x1 0 $x2 3.0
        lay_paint $layer $x1 6.5 $x2 9.5
    }
    lay_paint via2 [expr {$x1 + 0.2}] 0.2 [expr {$x2 - 0.2}] 2.8
    lay_paint metal3 $x2 6.5 63.6 9.5
    foreach layer {metal4 metal5} {
        lay_paint $layer $x1 6.5 $x2 9.6
    }
    foreach layer {via2 via3} {
        lay_paint $layer [expr {$x1 + 0.2}] 6.7 [expr {$x2 - 0.2}] 9.3
    }
    lay_paint via4 [expr {$x1 + 0.2}] 6.7 [expr {$x2 - 0.2}] 9.0

    # fingers to straps: even diffusion strips are sources, odd ones drains
    for {set k 0} {$k <= 90} {incr k} {
        set x [expr {$xc + ($k - 45) * $pitch}]
        if {$k % 2 == 0} {
            lay_paint metal2 [expr {$x - 0.1}] 2.9 [expr {$x + 0.1}] [expr {$yd + 0.8}]
        } else {
            lay_paint metal2 [expr {$x - 0.1}] [expr {$yd - 0.8}] [expr {$x + 0.1}] 6.6
        }
    }

    # nwell tie strip under the VIN strap
    lay_paint nwell 8.39 2.1 55.21 [expr {$yd + 1.31}]
    lay_paint nsd 8.9 2.45 54.7 2.95
    lay_paint nsc 9.1 2.62 54.5 2.78
    lay_paint metal1 9.0 2.5 54.6 2.9
    lay_paint via1 9.2 2.6 54.4 2.8

    # gate bars over both rows of poly contacts, joined at both ends
    set gl [expr {$xc - 24.4}]
    set gr [expr {$xc + 24.4}]
    lay_paint metal1 $gl [expr {$yd - 1.325}] $gr [expr {$yd - 1.115}]
    lay_paint metal1 $gl [expr {$yd + 1.115}] $gr [expr {$yd + 1.325}]
    foreach x [list $gl [expr {$gr - 0.5}]] {
        lay_paint metal1 $x [expr {$yd - 1.325}] [expr {$x + 0.5}] [expr {$yd + 1.325}]
        lay_paint metal2 [expr {$x - 0.1}] 3.9 [expr {$x + 0.6}] 5.5
        lay_paint via1 [expr {$x + 0.15}] 4.0 [expr {$x + 0.35}] 5.4
        lay_paint via2 [expr {$x + 0.05}] 4.0 [expr {$x + 0.45}] 5.4
    }

    # GATE rail feeds both ends of the gate bars and both columns of top plates
    lay_paint metal3 0 3.6 63.6 5.6
    foreach x {0.8 61.0} {
        lay_paint metal4 [expr {$x - 0.5}] 3.6 [expr {$x + 2.3}] 5.6
        lay_paint metal5 [expr {$x - 0.5}] 3.6 [expr {$x + 2.3}] 5.6
        lay_paint via3 [expr {$x - 0.3}] 3.8 [expr {$x + 2.1}] 5.4
        lay_paint via4 [expr {$x - 0.3}] 3.8 [expr {$x + 2.1}] 5.4
        lay_paint metal6 $x 3.6 [expr {$x + 1.8}] 11.0
        lay_paint via5 [expr {$x + 0.4}] 4.0 [expr {$x + 1.4}] 5.2
    }

    lay_pin gulvo_pass VIN $x1 0 $x2 3.0
    lay_pin gulvo_pass GATE 0 3.6 2.5 5.6
    lay_pin gulvo_pass VOUT 60.6 6.5 63.6 9.5

    writeall force [instance list celldef XMP] [instance list celldef XC] gulvo_pass
}

# a rhigh array of nx units, m rows, centred at (cx, cy); the generator's own spacing unless res_spacing is given;
# turned a quarter turn when asked, so that its bodies run along x
proc div_rhigh {name w l nx m cx cy {spacing {}} {turn 0}} {
    set r [sg13g2::rhigh_defaults]
    dict set r w $w
    dict set r l $l
    dict set r nx $nx
    dict set r m $m
    dict set r bar 0
    dict set r guard 0
    dict set r vias 0
    dict set r doports 0
    if {$spacing ne {}} {dict set r res_spacing $spacing}
    box values 0 0 0 0
    magic::gencell sg13g2::rhigh $name {*}$r
    if {$turn} {
        select cell $name
        clockwise 90
        select clear
    }
    gulvo_pass_place $name $cx $cy
    lappend ::div_defs [instance list celldef $name]
}

# via1 and a Metal2 pad at (x, y) on a Metal1 head or bar, and via2 up to Metal3 when asked
proc div_up {x y {up 1}} {
    ota_paint metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    ota_via via1 $x $y
    if {$up} {ota_via via2 $x $y}
}

# a fine tap's head at (xl, y) to its riser at (v, y): via1 there, and a Metal2 stub along the head row when
# the riser stands elsewhere
proc div_tap {xl v y} {
    set straight [expr {abs($xl - $v) < 0.001}]
    div_up $xl $y $straight
    if {!$straight} {
        ota_paint metal2 [expr {min($xl, $v) - 0.15}] [expr {$y - 0.15}] [expr {max($xl, $v) + 0.15}] [expr {$y + 0.15}]
        ota_via via2 $v $y
    }
}

# via1 to via4 stacked at (x, y), from a Metal1 head up to Metal5
proc div_stack {x y} {
    foreach layer {metal2 metal3 metal4} {
        ota_paint $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    ota_paint metal5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    foreach via {via1 via2 via3 via4} {ota_via $via $x $y}
}

proc draw_gulvo_divider {} {
    lay_new_cell gulvo_divider
    set ::div_defs {}
    array unset ::ota_defs

    # main row: dummy, 36 units, dummy at a pitch of 2.48 um; columns 0 to 34 as before, then the THI-TLO
    # region where units 19 (column 35) and 18 (column 36) stand between the fine columns, then the dummy
    set x0 4.3
    set pitch 2.48
    set yr 9.2
    for {set i 0} {$i <= 34} {incr i} {set mx($i) [expr {$x0 + $i * $pitch}]}
    # fine columns 1.68 um apart (1.5 um units, 0.18 um gaps, the kit's least poly space: head metal 0.22 um
    # apart, and the salicide blocks merge); a main and a fine unit 2.15 um apart, 0.4 um between bodies, so
    # that their salicide-block shapes meet and clear each other's heads by 0.28 um (Sal.e). Six fine columns,
    # unit 19, two fine columns, unit 18, six fine columns: the string's centre is the pair's centre
    set fp 1.68
    set mf 2.15
    set fx(0) [expr {$mx(34) + $mf}]
    for {set c 1} {$c <= 5} {incr c} {set fx($c) [expr {$fx(0) + $c * $fp}]}
    set mx(35) [expr {$fx(5) + $mf}]
    set fx(6) [expr {$mx(35) + $mf}]
    set fx(7) [expr {$fx(6) + $fp}]
    set mx(36) [expr {$fx(7) + $mf}]
    set fx(8) [expr {$mx(36) + $mf}]
    for {set c 9} {$c <= 13} {incr c} {set fx($c) [expr {$fx(8) + ($c - 8) * $fp}]}
    set mx(37) [expr {$fx(13) + $mf}]

    div_rhigh XR 2 12 35 0 [expr {$x0 + 17 * $pitch}] $yr
    foreach {name col} {XR19 35 XR18 36 XRD1 37} {div_rhigh $name 2 12 1 0 $mx($col) $yr}

    # fine string, two rows of 9 um units: the lower row holds the dummy XFD0, the twins F1A F1B and F2 to F12
    # left to right, the upper row the twins F24A F24B, F23 to F13 and the dummy XFD1, so each row has its dummy
    # at the string's end and the twins stand side by side; a column holds F k under F 24 - k, but for the end
    # columns with a dummy or a twin. The lowest heads 2.4 um up: their Metal2 clears the VSS strap by 0.25 um
    # (M2.e); the top heads 22.34 um up, 3.8 um above the row's upper tie, which stops short of the string
    set yc 12.37
    div_rhigh XFA 1.5 9 6 2 [expr {($fx(0) + $fx(5)) / 2.0}] $yc 0.18
    div_rhigh XFB 1.5 9 2 2 [expr {($fx(6) + $fx(7)) / 2.0}] $yc 0.18
    div_rhigh XFC 1.5 9 6 2 [expr {($fx(8) + $fx(13)) / 2.0}] $yc 0.18
    # head rows of the fine columns: bottom, middle low, middle high, top
    set fy(bot) [expr {$yc - 9.97}]
    set fy(lo) [expr {$yc - 0.41}]
    set fy(hi) [expr {$yc + 0.41}]
    set fy(top) [expr {$yc + 9.97}]

    # main head pads, 0.3 um tall so that a via fits
    set top [list [expr {$yr + 6.14}] [expr {$yr + 6.44}]]
    set bot [list [expr {$yr - 6.44}] [expr {$yr - 6.14}]]
    for {set i 0} {$i <= 37} {incr i} {
        foreach y [list $top $bot] {
            lay_paint metal1 [expr {$mx($i) - 0.98}] [lindex $y 0] [expr {$mx($i) + 0.98}] [lindex $y 1]
        }
    }
    # fine head pads
    for {set c 0} {$c <= 13} {incr c} {
        foreach level {bot lo hi top} {
            lay_paint metal1 [expr {$fx($c) - 0.73}] [expr {$fy($level) - 0.15}] \
                [expr {$fx($c) + 0.73}] [expr {$fy($level) + 0.15}]
        }
    }

    # lower half L, upper half U, in groups L U U L: both halves have their centroid at the row's middle
    set lower {}
    set upper {}
    for {set p 0} {$p < 36} {incr p} {
        if {[lsearch {0 3} [expr {$p % 4}]] >= 0} {lappend lower [expr {$p + 1}]} else {set upper [linsert $upper 0 [expr {$p + 1}]]}
    }

    # series string from VSS: units 1 to 18 left to right on L, 19 to 36 right to left on U
    # unit k's upper node is its top head for odd k within each half; neighbours in the main run join on
    # Metal1, others on Metal2, but for the links of units 18 and 19 (k = 17, between the fine string's lowest
    # heads and its first Metal2) and of units 19 and 20 (k = 18, TLO, under the THI link) on Metal1
    set chain [concat $lower $upper]
    for {set k 0} {$k < 35} {incr k} {
        set a [lindex $chain $k]
        set b [lindex $chain [expr {$k + 1}]]
        set y [expr {$k % 2 == 0 ? $top : $bot}]
        set xa $mx($a)
        set xb $mx($b)
        if {$xa > $xb} {set t $xa; set xa $xb; set xb $t}
        if {(abs($a - $b) == 1 && $a <= 34 && $b <= 34) || $k == 17 || $k == 18} {
            lay_paint metal1 [expr {$xa - 0.98}] [lindex $y 0] [expr {$xb + 0.98}] [lindex $y 1]
        } else {
            lay_paint metal2 [expr {$xa - 0.6}] [lindex $y 0] [expr {$xb + 0.6}] [lindex $y 1]
            foreach x [list $xa $xb] {
                lay_paint via1 [expr {$x - 0.5}] [expr {[lindex $y 0] + 0.05}] [expr {$x + 0.5}] [expr {[lindex $y 1] - 0.05}]
            }
        }
    }

    # shunt nodes: node n of the fine string at (first column, last column, head row); node 0 is THI (F1A and
    # F1B), 1 joins the twins to F2, 23 joins F23 to the twins F24A F24B, 24 is TLO, 12 joins the rows
    for {set n 1} {$n <= 11} {incr n} {
        set fnode($n) [list [expr {$n + 1}] [expr {$n + 2}] [expr {$n % 2 ? "bot" : "lo"}]]
    }
    for {set n 13} {$n <= 23} {incr n} {
        set fnode($n) [list [expr {24 - $n}] [expr {25 - $n}] [expr {$n % 2 ? "top" : "hi"}]]
    }
    set fnode(0) {1 2 lo}
    set fnode(1) {1 3 bot}
    set fnode(23) {0 2 top}
    set fnode(24) {0 1 hi}
    foreach n [array names fnode] {
        lassign $fnode($n) ca cb level
        lay_paint metal1 [expr {$fx($ca) - 0.73}] [expr {$fy($level) - 0.15}] \
            [expr {$fx($cb) + 0.73}] [expr {$fy($level) + 0.15}]
    }
    # node 12: F12's upper head (column 13) to F13's lower head (column 12) on Metal2
    set x12 [expr {$fx(13) - 0.07}]
    ota_via via1 $x12 $fy(lo)
    ota_via via1 $fx(12) $fy(hi)
    ota_paint metal2 [expr {$x12 - 0.15}] [expr {$fy(lo) - 0.15}] [expr {$x12 + 0.15}] [expr {$fy(hi) + 0.15}]
    ota_paint metal2 [expr {$fx(12) - 0.15}] [expr {$fy(hi) - 0.15}] [expr {$x12 + 0.15}] [expr {$fy(hi) + 0.15}]

    # substrate ties above and below the row, joined at both ends, no resistor more than 8 um from one; the
    # upper tie stops short of the fine string, which stands higher than the row
    set xe [expr {$mx(37) + 1.3}]
    set ytie [expr {$yr + 8.1}]
    # both 0.6 um or more from the resistors' implants: Magic joins pSD areas closer than that
    set xtie [expr {$mx(34) + 0.2}]
    foreach {y x2} [list 0.5 $xe $ytie $xtie] {
        lay_paint psd 2.65 $y [expr {$x2 + 0.35}] [expr {$y + 0.5}]
        lay_paint psc 2.85 [expr {$y + 0.17}] [expr {$x2 + 0.15}] [expr {$y + 0.33}]
        lay_paint metal1 2.6 [expr {$y - 0.1}] [expr {$x2 + 0.4}] [expr {$y + 0.6}]
    }
    lay_paint metal1 2.6 0.4 3.0 [expr {$ytie + 0.6}]
    lay_paint metal1 $xe 0.4 [expr {$xe + 0.4}] [expr {$ytie + 0.6}]
    foreach y [list $top $bot] {
        lay_paint metal1 2.6 [lindex $y 0] [expr {$x0 + 0.98}] [lindex $y 1]
        lay_paint metal1 [expr {$mx(37) - 0.98}] [lindex $y 0] [expr {$xe + 0.4}] [lindex $y 1]
    }
    set x1 [expr {$x0 + $pitch}]
    lay_paint metal1 [expr {$x1 - 0.3}] 0.4 [expr {$x1 + 0.3}] [lindex $bot 1]
    foreach layer {metal2 metal3} {
        lay_paint $layer 2.6 0 [expr {$xe + 0.4}] 2.0
    }
    lay_paint via1 2.8 0.6 [expr {$xe + 0.2}] 0.9
    lay_paint via2 2.8 0.2 [expr {$xe + 0.2}] 1.8
    # dummies: XFD0's heads down to the lower tie over its own body; XFD1's heads joined over its own body and
    # across the dummy main unit to the tie column at the right end
    ota_paint metal1 [expr {$fx(0) - 0.15}] 0.4 [expr {$fx(0) + 0.15}] $fy(lo)
    ota_paint metal1 [expr {$fx(13) - 0.15}] $fy(hi) [expr {$fx(13) + 0.15}] $fy(top)
    ota_paint metal1 $fx(13) [expr {$fy(hi) - 0.15}] [expr {$xe + 0.4}] [expr {$fy(hi) + 0.15}]

    # VOUT left; THI on the THI link's Metal2 out to the right edge
    set w [expr {$xe + 2.6}]
    set ::divider_width $w
    set xv [expr {$x0 + 2 * $pitch}]
    lay_paint via1 [expr {$xv - 0.5}] [expr {[lindex $bot 0] + 0.05}] [expr {$xv + 0.5}] [expr {[lindex $bot 1] - 0.05}]
    lay_paint metal2 0 [lindex $bot 0] [expr {$xv + 0.6}] [lindex $bot 1]
    lay_paint metal2 [expr {$mx(36) - 0.6}] [lindex $top 0] $w [lindex $top 1]
    # the shunt's THI end (node 0, the twins' upper heads) rises on Metal3 to the THI link
    div_up $fx(1) $fy(lo)
    ota_paint metal3 [expr {$fx(1) - 0.15}] [expr {$fy(lo) - 0.15}] [expr {$fx(1) + 0.15}] [lindex $top 1]
    ota_via via2 $fx(1) [expr {[lindex $top 0] + 0.15}]
    # TLO: the shunt's TLO end (node 24, the twins' lower heads) on Metal1 in the gap beside unit 20 up to the
    # Metal1 TLO link, and down that line to a Metal2 track out to the right edge, between the high heads and
    # the THI link
    set xg [expr {$fx(0) - 0.95}]
    set ytlo [expr {$yr + 4.8}]
    lay_paint metal1 [expr {$xg - 0.1}] [expr {$fy(hi) - 0.15}] $fx(0) [expr {$fy(hi) + 0.15}]
    lay_paint metal1 [expr {$xg - 0.1}] [expr {$fy(hi) - 0.15}] [expr {$xg + 0.1}] [lindex $top 1]
    lay_paint metal1 [expr {$xg - 0.15}] [expr {$ytlo - 0.2}] [expr {$xg + 0.15}] [expr {$ytlo + 0.2}]
    ota_via via1 $xg $ytlo
    lay_paint metal2 [expr {$xg - 0.15}] [expr {$ytlo - 0.15}] $w [expr {$ytlo + 0.15}]

    # trim selector above the fine string: switch k's source column sits on the riser of its fine tap, in the
    # order of the taps along the row (FINE i is node 20 - i); each tap reaches its riser on Metal2 along its
    # own head row, the risers climb on Metal3 to the sources, the drains join the tap rail on Metal2 under the
    # switches, and each gate rises to Metal4. Risers 1.32 um apart, the taps' own mean pitch
    set order {0 1 2 15 3 14 4 13 5 12 6 11 7 10 9 8}
    set vp 1.32
    set vx0 [expr {$x12 - 15 * $vp}]
    set cy [expr {$fy(top) + 1.36}]
    set yfb [expr {$cy - 0.85}]
    set k 0
    foreach i $order {
        set v [expr {$vx0 + $k * $vp}]
        set n [expr {20 - $i}]
        if {$n == 12} {
            # code 0's tap: node 12 at F12's upper head, where its Metal2 link to F13 rises
            set y $fy(lo)
            ota_via via2 $v $y
        } else {
            lassign $fnode($n) ca cb level
            set lo [expr {min($fx($ca), $fx($cb)) - 0.58}]
            set hi [expr {max($fx($ca), $fx($cb)) + 0.58}]
            set y $fy($level)
            div_tap [expr {min(max($v, $lo), $hi)}] $v $y
        }
        ota_paint metal3 [expr {$v - 0.15}] [expr {$y - 0.15}] [expr {$v + 0.15}] [expr {$cy - 0.05}]
        ota_fet nmos 1 0.13 1 0 XN$i [expr {$v + 0.255}] $cy 0.4
        ota_via via2 $v [expr {$cy - 0.2}]
        # drain down to the tap rail
        ota_paint metal2 [expr {$v + 0.41}] [expr {$yfb - 0.15}] [expr {$v + 0.61}] [expr {$cy - 0.3}]
        # gate up to Metal4
        set g [expr {$v + 0.255}]
        ota_paint metal2 [expr {$g - 0.15}] [expr {$cy + 0.755}] [expr {$g + 0.15}] [expr {$cy + 1.25}]
        ota_paint metal3 [expr {$g - 0.15}] [expr {$cy + 0.55}] [expr {$g + 0.15}] [expr {$cy + 1.05}]
        ota_via via2 $g [expr {$cy + 0.9}]
        ota_via via3 $g [expr {$cy + 0.9}]
        set gate($i) $g
        incr k
    }

    # FB's filter left of the fine string, above the upper tie: four units of 0.5 um by 40 um along x, one over
    # another, 0.25 um apart, their implant 0.6 um above the tie's; from the top, RS1 (its near end on the tap
    # rail) to RS4 (its near end FB), joined at alternate ends. The near ends stand over unit 20, their implant
    # 1 um short of the fine string's; the top unit, the tap's, is the one nearest the pass device's VIN strap
    set fl 40.0
    set xh [expr {$mx(34) - 0.12}]
    set bx [expr {$xh - $fl / 2.0 - 0.28}]
    set by 20.0
    div_rhigh XRS 0.5 $fl 4 1 $bx $by 0.25 1
    set xf [expr {$bx - ($xh - $bx)}]
    set ry {21.125 20.375 19.625 18.875}
    foreach {x ya yb} [list $xf [lindex $ry 0] [lindex $ry 1] $xf [lindex $ry 2] [lindex $ry 3] \
                            $xh [lindex $ry 1] [lindex $ry 2]] {
        ota_paint metal1 [expr {$x - 0.15}] [expr {$yb - 0.15}] [expr {$x + 0.15}] [expr {$ya + 0.15}]
    }
    foreach y [list [lindex $ry 0] [lindex $ry 3]] {
        ota_paint metal1 [expr {$xh - 0.15}] [expr {$y - 0.15}] [expr {$xh + 0.15}] [expr {$y + 0.15}]
    }
    # tap rail: from the switches' drains along under them and down to RS1's near end
    div_up $xh [lindex $ry 0] 0
    ota_paint metal2 [expr {$xh - 0.15}] [expr {[lindex $ry 0] - 0.15}] [expr {$xh + 0.15}] [expr {$yfb + 0.15}]
    ota_paint metal2 [expr {$xh - 0.15}] [expr {$yfb - 0.15}] [expr {$vx0 + 15 * $vp + 0.61}] [expr {$yfb + 0.15}]
    # FB: RS4's near end up to Metal5, down to a Metal5 line across the fine string to the right edge
    set yfl 14.7
    div_stack $xh [lindex $ry 3]
    ota_paint metal5 [expr {$xh - 0.3}] [expr {$yfl - 0.3}] [expr {$xh + 0.3}] [lindex $ry 3]
    ota_paint metal5 [expr {$xh - 0.3}] [expr {$yfl - 0.3}] [expr {$w - 0.4}] [expr {$yfl + 0.3}]
    lay_pin gulvo_divider FB [expr {$w - 1.4}] [expr {$yfl - 0.3}] [expr {$w - 0.4}] [expr {$yfl + 0.3}] metal5

    # TSEL ports along the bottom edge in the schematic's order, TSEL0 at the right (left once the row is
    # turned over in the core), each between two gate columns; a gate falls on Metal4 to its own Metal5
    # track and across to its port's column, which falls to the edge
    for {set i 0} {$i < 16} {incr i} {
        set xp [expr {$vx0 + 0.255 + (15 - $i + 0.5) * $vp}]
        set yt [expr {3.6 + 0.6 * $i}]
        set g $gate($i)
        ota_paint metal4 [expr {$g - 0.15}] [expr {$yt - 0.15}] [expr {$g + 0.15}] [expr {$cy + 1.05}]
        ota_paint metal4 [expr {$xp - 0.15}] 0 [expr {$xp + 0.15}] [expr {$yt + 0.15}]
        ota_paint metal5 [expr {min($g, $xp) - 0.15}] [expr {$yt - 0.15}] [expr {max($g, $xp) + 0.15}] [expr {$yt + 0.15}]
        ota_via via4 $g $yt
        ota_via via4 $xp $yt
        lay_pin gulvo_divider TSEL$i [expr {$xp - 0.15}] 0 [expr {$xp + 0.15}] 1.0 metal4
    }

    # name, pin's lower-left corner, bottom of its via row
    set xp [expr {$w - 2.0}]
    set pins [list VOUT 0 [lindex $bot 0] [lindex $bot 0] \
        TLO $xp [expr {$ytlo - 1.0}] [expr {$ytlo - 0.2}] \
        THI $xp [lindex $top 0] [expr {[lindex $top 1] - 0.4}]]
    foreach {name x y yv} $pins {
        lay_paint metal2 $x $yv [expr {$x + 2.0}] [expr {$yv + 0.4}]
        lay_paint via2 [expr {$x + 0.2}] [expr {$yv + 0.1}] [expr {$x + 1.8}] [expr {$yv + 0.3}]
        lay_paint metal3 $x $y [expr {$x + 2.0}] [expr {$y + 2.0}]
        lay_pin gulvo_divider $name $x $y [expr {$x + 2.0}] [expr {$y + 2.0}]
    }
    lay_pin gulvo_divider VSS 2.6 0 [expr {$xe + 0.4}] 2.0

    set defs $::div_defs
    foreach {k d} [array get ::ota_defs] {lappend defs $d}
    writeall force gulvo_divider {*}$defs
}

# metal4 riser from ya to yb, via3 on every y in ys
proc boost_riser {x ya yb ys} {
    ota_paint metal4 [expr {$x - 0.15}] [expr {$ya - 0.15}] [expr {$x + 0.15}] [expr {$yb + 0.15}]
    foreach y $ys {ota_via via3 $x $y}
}

# metal2 from a diffusion column or gate pad at y to a track at yt, with room for the via there
proc boost_stub {x y yt} {
    if {$yt < $y} {
        ota_paint metal2 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] $y
    } else {
        ota_paint metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$yt + 0.15}]
    }
}

# via2 and via3 stacked on a column, for a riser
proc boost_stack {x y} {
    ota_paint metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    ota_via via2 $x $y
    ota_via via3 $x $y
}

proc draw_gulvo_boost {} {
    lay_new_cell gulvo_boost
    array unset ::ota_defs

    # origin at the left edge of the device area, under the capacitor array; each row has its tie
    # below, source and drain tracks over the tie and gate contacts on top; rows meet on Metal4 risers
    set x0 4.0

    # ties
    foreach y {0.18 13.0} {ota_tap psd psc 2.3 63.3 $y}
    ota_tap psd psc 2.3 38.0 16.0
    ota_paint nwell 1.9 19.6 63.5 23.0
    ota_paint nwell 1.9 19.6 35.8 32.6
    ota_tap nsd nsc 2.3 62.5 20.1
    ota_tap nsd nsc 2.3 35.4 23.5
    ota_trunk 2.7 0.18 16.0 {}
    ota_trunk 2.7 20.1 31.0 {31.0}
    foreach y {0.18 13.0 16.0 20.1 23.5} {ota_via via1 2.7 $y}

    # R1: XNlim, 4 fingers of 4 um, with XNswd, XNoffd and XNen at its left
    set clim [ota_group nmos 4 10 1 0 21.38 4.0 {XNlim_0 XNlim_1 XNlim_2 XNlim_3}]
    set glim [ota_gates $clim 10]
    ota_fet nmos 1 0.13 1 0 XNswd 19.0 3.1
    ota_fet nmos 0.3 0.13 1 0 XNoffd 16.5 2.75 0.4
    ota_fet nmos 0.15 0.13 1 0 XNen 14.0 2.75 0.4
    foreach x [ota_pick $clim {VSS sd VSS sd VSS} VSS] {
        ota_paint metal1 [expr {$x - 0.15}] 0.2 [expr {$x + 0.15}] 2.2
    }
    foreach x {16.755 14.285} {
        ota_paint metal1 [expr {$x - 0.15}] 0.2 [expr {$x + 0.15}] 2.8
        ota_paint metal2 [expr {$x - 0.1}] 2.1 [expr {$x + 0.1}] 2.9
    }
    # small contacts of the short fingers grown to the minimum metal areas
    foreach x {16.245 13.715} {
        ota_paint metal1 [expr {$x - 0.15}] 2.3 [expr {$x + 0.15}] 2.855
    }
    foreach {x y} {14.0 3.3 16.5 3.3 19.0 3.82} {
        ota_paint metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.75}]
    }
    # sd, b_d, GATE and enb under the row; EN, enb, b_d and bn at the gate contacts
    foreach x [ota_pick $clim {VSS sd VSS sd VSS} sd] {boost_stub $x 2.1 0.75}
    boost_stub 19.255 2.8 0.75
    ota_track 0.75 0.3 19.105 52.82 [concat 19.255 [ota_pick $clim {VSS sd VSS sd VSS} sd]]
    boost_stub 16.245 2.7 0.75
    ota_track 0.75 0.3 14.85 16.395 {16.245}
    boost_stub 18.745 2.8 1.3
    ota_track 1.3 0.3 0 19.95 {18.745}
    boost_stub 13.715 2.7 1.85
    ota_track 1.85 0.3 13.565 17.65 {13.715}
    ota_track 3.3 0.29 12.35 14.15 {14.0}
    ota_track 3.3 0.29 16.35 17.65 {16.5}
    ota_track 3.82 0.3 14.85 19.15 {19.0}
    ota_track 6.22 0.29 21.83 62.75 $glim

    # R2: comparator loads XNdfb XNdrf, diode-connected, the output copy XNo1 XNo2 in fingers of their width,
    # then the copy's cascode XNoc at twice that width, grown downward
    set c2 [ota_group nmos 0.5 10 1 0 $x0 14.6 {XNdfb XNdrf}]
    set c2o [ota_group nmos 0.5 10 1 0 25.48 14.6 {XNo1 XNo2}]
    set c2c [ota_group nmos 1 1 1 0 47.2 14.35 {XNoc}]
    set g2 [concat [ota_gates $c2 10] [ota_gates $c2o 10]]
    foreach x [list [lindex $c2 1] [lindex $c2o 1]] {
        ota_paint metal1 [expr {$x - 0.15}] 12.9 [expr {$x + 0.15}] 14.5
        ota_paint metal2 [expr {$x - 0.1}] 13.98 [expr {$x + 0.1}] 14.6
    }
    ota_paint metal2 [expr {[lindex $c2 0] - 0.1}] 14.4 [expr {[lindex $c2 0] + 0.4}] 15.215
    ota_paint metal2 [expr {[lindex $c2 2] - 0.4}] 14.4 [expr {[lindex $c2 2] + 0.1}] 15.215
    ota_track 15.07 0.29 18.58 [expr {[lindex $g2 3] + 0.15}] [lrange $g2 1 3]
    boost_stub [lindex $c2 0] 14.5 13.85
    ota_track 13.85 0.3 $x0 9.4 [lindex $c2 0]
    # o_c: the copy's outer columns, bridged across the gap to the cascode's source and joined under the row
    ota_paint metal2 [expr {[lindex $c2o 2] - 0.1}] 14.4 [expr {[lindex $c2c 0] + 0.1}] 14.6
    foreach x [list [lindex $c2o 0] [lindex $c2o 2]] {boost_stub $x 14.5 12.2}
    ota_track 12.2 0.3 [expr {[lindex $c2o 0] - 0.15}] [expr {[lindex $c2o 2] + 0.15}] [list [lindex $c2o 0] [lindex $c2o 2]]
    # o_u: the cascode's drain to the o_u riser
    boost_stub [lindex $c2c 1] 14.5 12.75
    ota_track 12.75 0.3 27.75 [expr {[lindex $c2c 1] + 0.15}] [lindex $c2c 1]
    # the cascode's gate on VOUT: up through Via4 to the Miller array's bottom plate, which lies over this row
    set gc [lindex [ota_gates $c2c 1] 0]
    ota_paint metal2 [expr {$gc - 0.1}] 14.9 [expr {$gc + 0.1}] 16.05
    boost_stack $gc 15.85
    ota_paint metal4 [expr {$gc - 0.2}] 15.65 [expr {$gc + 0.7}] 16.05
    ota_via via4 [expr {$gc + 0.45}] 15.85

    # R3: detector mirror XNsense XNbn, XNbn diode-connected, and XNdet
    set c3 [ota_group nmos 0.5 10 1 0 $x0 17.6 {XNsense XNbn}]
    set c3d [ota_group nmos 0.5 10 1 0 25.48 17.6 {XNdet}]
    set g3 [concat [ota_gates $c3 10] [ota_gates $c3d 10]]
    foreach x [list [lindex $c3 1] [lindex $c3d 0]] {
        ota_paint metal1 [expr {$x - 0.15}] 15.9 [expr {$x + 0.15}] 17.5
        ota_paint metal2 [expr {$x - 0.1}] 16.98 [expr {$x + 0.1}] 17.6
    }
    ota_paint metal2 [expr {[lindex $c3 2] - 0.4}] 17.4 [expr {[lindex $c3 2] + 0.1}] 18.215
    ota_track 18.07 0.29 [lindex $g3 0] 35.15 $g3
    boost_stub [lindex $c3 0] 17.5 16.85
    ota_track 16.85 0.3 3.65 4.3 [lindex $c3 0]
    boost_stub [lindex $c3d 1] 17.5 16.3
    ota_track 16.3 0.3 14.85 [expr {[lindex $c3d 1] + 0.15}] [lindex $c3d 1]

    # R4: XPts | XPt | XPl | XPb3 | XPs3 | XPsense (3 fingers) XPdet | XPls | XPoffu XPen
    # XPt and XPl, at 1 um, have their own diffusions grown downward, so the rows right of XPl sit 0.72 um
    # further on; the gap right of XPt is where a second 0.5 um tail finger stood
    set cts [ota_group pmos 0.5 0.13 1 0 $x0 21.85 {XPts} 0.4]
    set cb [ota_group pmos 1 10 1 0 5.23 21.6 {XPt}]
    set cl [ota_group pmos 1 10 1 0 26.71 21.6 {XPl}]
    set cb3 [ota_group pmos 0.5 10 1 0 37.81 21.85 {XPb3}]
    set ca [list [lindex $cl 0] [lindex $cl 1] [lindex $cb3 1]]
    set cs3 [ota_group pmos 0.5 0.13 1 0 48.91 21.85 {XPs3} 0.4]
    set cse [ota_group pmos 1 2 1 0 50.14 22.1 {XPsense_0 XPsense_1 XPsense_2 XPdet}]
    set cls [ota_group pmos 0.5 0.13 1 0 60.38 21.85 {XPls} 0.4]
    set cen [ota_group pmos 0.3 0.13 1 0 61.46 21.75 {XPoffu XPen} 0.4]
    set gunits [concat [ota_gates $cb 10] [ota_gates $cl 10] [ota_gates $cb3 10]]
    set gse [ota_gates $cse 2]
    set gen [ota_gates $cen 0.13]
    # tail_s, pu3 and o_u columns bridged across the diffusion gaps
    foreach {a b} [list [lindex $cts 1] [lindex $cb 0] [lindex $ca 2] [lindex $cs3 0] [lindex $cls 1] [lindex $cen 0]] {
        ota_paint metal2 [expr {$a - 0.1}] 21.65 [expr {$b + 0.1}] 21.85
    }
    foreach x [list [lindex $cb 1] [lindex $ca 1] [lindex $cse 1] [lindex $cse 3] [lindex $cen 1]] {
        ota_paint metal1 [expr {$x - 0.15}] 20.0 [expr {$x + 0.15}] 21.7
    }
    foreach x [list [lindex $cb 1] [lindex $ca 1] [lindex $cen 1]] {
        ota_paint metal2 [expr {$x - 0.1}] 21.1 [expr {$x + 0.1}] 21.8
    }
    ota_paint metal1 [expr {[lindex $cl 1] - 0.15}] 20.0 [expr {[lindex $cb3 0] + 0.15}] 21.7
    ota_paint metal2 [expr {[lindex $cl 1] - 0.1}] 21.1 [expr {[lindex $cb3 0] + 0.1}] 21.8
    foreach x [list [lindex $cen 0] [lindex $cen 2]] {
        ota_paint metal1 [expr {$x - 0.15}] 21.3 [expr {$x + 0.15}] 21.855
    }
    ota_track 22.32 0.29 5.53 [expr {[lindex $gunits end] + 5.04}] $gunits
    foreach x [list [lindex $cse 0] [lindex $cse 2]] {
        ota_paint metal2 [expr {$x - 0.4}] 22.3 [expr {$x + 0.4}] 22.965
    }
    ota_track 22.82 0.29 [expr {[lindex $gse 0] - 0.89}] [expr {[lindex $gse end] + 0.89}] $gse
    ota_track 22.3 0.29 [expr {[lindex $gen 0] - 0.1}] [expr {[lindex $gen 1] + 0.1}] $gen
    # both gates of a pair of 0.13 um fingers joined, as their contacts sit closer than M1.b
    ota_paint metal1 [expr {[lindex $gen 0] - 0.15}] 22.195 [expr {[lindex $gen 1] + 0.15}] 22.405
    ota_paint metal2 [expr {[lindex $gen 0] - 0.1}] 22.155 [expr {[lindex $gen 1] + 0.1}] 22.445
    boost_stub [lindex $gen 1] 22.3 24.1
    set genb [concat [ota_gates $cts 0.13] [ota_gates $cs3 0.13] [ota_gates $cls 0.13]]
    foreach x $genb {boost_stub $x 22.5 23.35}
    ota_track 23.35 0.3 [expr {[lindex $genb 0] - 0.15}] 62.65 $genb
    # sources and drains under the row
    boost_stub [lindex $cse 4] 21.7 18.6
    ota_track 18.6 0.3 14.85 [expr {[lindex $cse 4] + 0.15}] [lindex $cse 4]
    boost_stub [lindex $cen 2] 21.7 19.15
    ota_track 19.15 0.3 62.1 62.65 [lindex $cen 2]
    boost_stub [lindex $cts 0] 21.7 19.7
    ota_track 19.7 0.3 $x0 14.14 [lindex $cts 0]
    boost_stub [lindex $cs3 1] 21.7 19.7
    ota_track 19.7 0.3 34.85 [expr {[lindex $cs3 1] + 0.15}] [lindex $cs3 1]
    boost_stub [lindex $cls 1] 21.7 20.25
    ota_track 20.25 0.3 27.75 [expr {[lindex $cls 1] + 0.15}] [lindex $cls 1]
    foreach x [list [lindex $ca 0] [lindex $cls 0]] {boost_stub $x 21.7 20.8}
    ota_track 20.8 0.3 [lindex $ca 0] [lindex $cls 0] [list [lindex $ca 0] [lindex $cls 0]]

    # R5: input pair XPfb XPrf side by side with a dummy at each end, then XPswk XPk
    ota_group pmos 5.6 4 1 0 $x0 29.0 {DPR_0}
    set cfb [ota_group pmos 5.6 4 1 0 9.1 29.0 {XPfb}]
    set crf [ota_group pmos 3 4 1 0 14.2 27.7 {XPrf}]
    ota_group pmos 3 4 1 0 19.3 27.7 {DPR_1}
    set cswk [ota_group pmos 1 0.5 1 0 27.94 26.7 {XPswk}]
    set ck [ota_group pmos 3 2 1 0 29.54 27.7 {XPk_0 XPk_1}]
    ota_dummy $x0 4 23.4 32.3
    ota_dummy 19.3 4 23.4 29.7
    ota_paint metal1 [expr {[lindex $ck 1] - 0.15}] 23.4 [expr {[lindex $ck 1] + 0.15}] 26.4
    # tail and sk columns bridged across the diffusion gaps
    ota_paint metal2 [expr {[lindex $cfb 1] - 0.1}] 26.4 [expr {[lindex $crf 0] + 0.1}] 26.8
    ota_paint metal2 [expr {[lindex $cswk 1] - 0.1}] 26.35 [expr {[lindex $ck 0] + 0.1}] 26.55
    ota_track 27.4 0.3 [lindex $ck 0] [lindex $ck 2] [list [lindex $ck 0] [lindex $ck 2]]
    boost_stub [lindex $cswk 0] 26.4 25.2
    ota_track 25.2 0.3 19.65 [expr {[lindex $cswk 0] + 0.15}] [lindex $cswk 0]
    # o_u: XPswk's gate pad rises to the o_u riser's track
    set gswk [lindex [ota_gates $cswk 0.5] 0]
    ota_paint metal2 [expr {$gswk - 0.1}] 27.42 [expr {$gswk + 0.1}] 28.57
    ota_track 28.42 0.29 27.75 [expr {$gswk + 0.15}] [list $gswk]
    set gk [ota_gates $ck 2]
    ota_track 29.42 0.29 [expr {[lindex $gk 0] - 0.15}] 33.75 $gk
    ota_track 29.42 0.29 2.45 [expr {[lindex [ota_gates $crf 4] 0] + 0.15}] [ota_gates $crf 4]
    ota_track 32.02 0.29 3.05 [expr {[lindex [ota_gates $cfb 4] 0] + 0.15}] [ota_gates $cfb 4]
    boost_stack [lindex $cfb 0] 27.0
    boost_stack [expr {([lindex $cfb 1] + [lindex $crf 0]) / 2.0}] 26.6
    boost_stack [lindex $crf 1] 27.0

    # pins at the left edge, and their tracks
    foreach {name y1 y2} {GATE 0.8 1.8 IBN 10.3 11.2 FB 12.9 13.9 VREF 21.94 22.94 EN 23.6 24.6 VIN 29.7 32.4} {
        ota_paint metal3 0 $y1 2.0 $y2
        lay_pin gulvo_boost $name 0 $y1 2.0 $y2
    }
    ota_paint metal3 0 10.6 10.15 10.9
    ota_paint metal3 0 13.25 3.35 13.55
    ota_paint metal3 0 22.29 2.75 22.59
    ota_track 24.1 0.3 0 61.8 [lindex $gen 1]
    ota_paint metal3 0 30.7 2.85 31.3
    lay_pin gulvo_boost VSS 2.55 0.03 2.85 0.6 metal2

    # risers: net, x, from y to y, vias
    foreach {net x ya yb ys} {
        IBN 10.0 10.75 22.32 {10.75 22.32}
        IBN 33.6 22.32 29.42 {22.32 29.42}
        FB 3.2 13.4 32.02 {13.4 32.02}
        VREF 2.6 22.44 29.42 {22.44 29.42}
        EN 12.5 3.3 24.1 {3.3 24.1}
        enb 17.5 1.85 23.35 {1.85 3.3 23.35}
        enb 62.5 19.15 23.35 {19.15 23.35}
        GATE 19.8 1.3 25.2 {1.3 25.2}
        b_d 15.0 0.75 18.6 {0.75 3.82 16.3 18.6}
        bn 35.0 6.22 19.7 {6.22 18.07 19.7}
        o_u 27.9 12.75 28.42 {12.75 20.25 28.42}
        dfb 9.25 13.85 27.0 {13.85}
        tail 13.99 19.7 26.6 {19.7}
        dref 18.73 15.07 27.0 {15.07}
        a_d 3.8 16.85 35.2 {16.85}
        a_d 58.6 22.82 35.2 {22.82}
    } {
        boost_riser $x $ya $yb $ys
    }

    # detector capacitor above the error amplifier: bottom plate a_d, fed along the top of the rows
    set c [sg13g2::cap_cmim_defaults]
    dict set c w 24
    dict set c l 24
    dict set c doports 0
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim XCd {*}$c
    gulvo_pass_place XCd -16.1 50.2
    lay_paint metal5 -7.5 34.6 -3.5 37.7
    lay_paint via4 -7.3 34.7 -3.7 35.1
    lay_paint metal4 -7.5 34.6 58.75 35.2
    # top plate out on TopMetal1, 1.64 um from the array's top plates, down to a Metal5 tab
    lay_paint metal5 -2.9 48.8 -0.7 51.6
    lay_paint via5 -2.8 49.0 -1.2 51.4
    lay_paint metal6 -4.5 48.4 -0.9 52.0
    lay_pin gulvo_boost VOUT -2.9 48.8 -0.7 51.6 metal5

    set defs {}
    foreach {k d} [array get ::ota_defs] {lappend defs $d}
    writeall force [instance list celldef XCd] gulvo_boost {*}$defs
}

# a section's lower-left corner at (x, y), flipped left to right when asked
proc core_place {cell name x y {flip 0}} {
    box values 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    if {$flip} {sideways}
    set saved [units]
    units microns
    set bb [box values]
    units {*}$saved
    set dx [expr {$x - [lindex $bb 0]}]
    set dy [expr {$y - [lindex $bb 1]}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

# a section's pin rectangle moved to where the section sits
proc core_pin {cell port x y {flip 0} {width 0}} {
    lassign [dict get $::pins($cell) $port] x1 y1 x2 y2
    if {$flip} {
        lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
    }
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc core_port {name layer rect} {
    lay_paint $layer {*}$rect
    label $name c $layer
    select area label
    port make
    select clear
}

proc draw_gulvo_core {} {
    draw_gulvo_ota
    draw_gulvo_pass
    draw_gulvo_divider
    draw_gulvo_boost

    load gulvo_core -silent
    box values -2000um -2000um 2000um 2000um
    select area
    delete
    select clear

    # floorplan: divider row along the bottom, taps at the left edge, the trim selector on top of its left end
    # and the TSEL ports under it; error amplifier above the trim selector, pass device above the rest of the
    # row, FB's filter capacitors over the row between them
    set divider_width $::divider_width
    core_place gulvo_divider XDIV 0 0 1
    # the amplifier's VSS strap 0.3 um above the trim switches' gate landings
    set ota_x 0
    set ota_y 25.05
    core_place gulvo_ota XOTA $ota_x $ota_y
    set pass_x 44.0
    set pass_y 22.0
    core_place gulvo_pass XPASS $pass_x $pass_y
    # boost path under the capacitor array, its detector capacitor 28.7 um left of its origin
    set boost_x 44.0
    set boost_y 32.3
    core_place gulvo_boost XBOOST [expr {$boost_x - 28.7}] $boost_y

    set div_vout [core_pin gulvo_divider VOUT 0 0 1 $divider_width]
    set div_vss [core_pin gulvo_divider VSS 0 0 1 $divider_width]
    set div_fb [core_pin gulvo_divider FB 0 0 1 $divider_width]
    set ota_vin [core_pin gulvo_ota VIN $ota_x $ota_y]
    set ota_vss [core_pin gulvo_ota VSS $ota_x $ota_y]
    set ota_inn [core_pin gulvo_ota INN $ota_x $ota_y]
    set ota_inp [core_pin gulvo_ota INP $ota_x $ota_y]
    set ota_out [core_pin gulvo_ota OUT $ota_x $ota_y]
    set ota_ibn [core_pin gulvo_ota IBN $ota_x $ota_y]
    set pass_vin [core_pin gulvo_pass VIN $pass_x $pass_y]
    set pass_gate [core_pin gulvo_pass GATE $pass_x $pass_y]
    set pass_vout [core_pin gulvo_pass VOUT $pass_x $pass_y]
    foreach port {VIN VSS GATE IBN FB VREF EN VOUT} {
        set boost_[string tolower $port] [core_pin gulvo_boost $port $boost_x $boost_y]
    }

    # VIN: Metal4 over both supply straps and down the gap beside the error amplifier, 3 um wide; over the
    # amplifier it reaches 3 um below its VIN pin, so that the part right of the amplifier, kept 0.24 um under
    # the boost path's a_d track, still carries the 5 mA over 4.6 um (1.1 mA/um)
    lassign $ota_vin x1 y1 x2 y2
    set vin_top [expr {$boost_y + 34.6 - 0.24}]
    lay_paint metal4 $x1 [expr {$y1 - 3.0}] [expr {$x2 - 0.21}] $y2
    lay_paint metal4 [expr {$x2 - 0.21}] [expr {$y1 - 3.0}] 43.0 $vin_top
    lay_paint via3 [expr {$x1 + 0.4}] [expr {$y1 + 0.3}] [expr {$x2 - 0.4}] [expr {$y2 - 0.3}]
    lay_paint metal4 40.0 [lindex $pass_vin 1] 43.0 $vin_top
    lassign $pass_vin x1 y1 x2 y2
    lay_paint metal4 40.0 $y1 [expr {$x2 - 4.0}] $y2
    lay_paint via3 [expr {$x1 + 0.4}] [expr {$y1 + 0.3}] [expr {$x2 - 4.4}] [expr {$y2 - 0.3}]

    # VSS: the two straps joined under the amplifier's right end, clear of the trim selector's Metal4 and 0.65 um
    # from the FB stack at the filter's near end
    lassign $div_vss x1 y1 x2 y2
    set vss_x 32.6
    lay_paint metal4 $vss_x $y1 [expr {$vss_x + 2.0}] [lindex $ota_vss 3]
    lay_paint via3 [expr {$vss_x + 0.3}] [expr {$y1 + 0.3}] [expr {$vss_x + 1.7}] [expr {$y2 - 0.3}]
    lay_paint via3 [expr {$vss_x + 0.3}] [expr {[lindex $ota_vss 1] + 0.3}] [expr {$vss_x + 1.7}] [expr {[lindex $ota_vss 3] - 0.3}]

    # VOUT: the divider's top end rises on Metal4 at the right edge and crosses to the pass device's VOUT pin
    lassign $div_vout x1 y1 x2 y2
    lay_paint metal4 $x1 $y1 $x2 [lindex $pass_vout 3]
    lay_paint via3 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
    lassign $pass_vout x1 y1 x2 y2
    lay_paint metal4 $x1 $y1 $divider_width $y2
    lay_paint via3 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]

    # GATE: Metal3 from the amplifier's output down the gap into the pass device's gate rail
    lassign $ota_out x1 y1 x2 y2
    set gate_y1 [expr {[lindex $pass_gate 1] + 0.5}]
    set gate_y2 [expr {[lindex $pass_gate 3] - 0.5}]
    lay_paint metal3 $x1 [expr {$y1 + 0.5}] 38.5 [expr {$y2 - 0.5}]
    lay_paint metal3 37.5 $gate_y1 38.5 [expr {$y2 - 0.5}]
    lay_paint metal3 37.5 $gate_y1 [lindex $pass_gate 2] $gate_y2

    # amplifier inputs brought over the amplifier to the left edge on Metal4
    foreach rect [list $ota_inn $ota_inp] {
        lassign $rect x1 y1 x2 y2
        lay_paint metal4 0 [expr {$y1 + 0.5}] $x2 [expr {$y2 - 0.5}]
        lay_paint via3 [expr {$x1 + 0.4}] [expr {$y1 + 0.5}] [expr {$x2 - 0.4}] [expr {$y2 - 0.5}]
    }

    # boost path: VIN from the VIN route, GATE from the GATE route; VSS on Metal3 from the VSS joint, under
    # the amplifier's strap, to a Metal2 column up to its pin. IBN (taken off the amplifier's IBN track), its FB
    # input (FBIN), VREF (the amplifier's INN line) and BOOST_EN cross the amplifier on Metal4, in the order FB,
    # IBN, INP, VREF, BOOST_EN upwards, and fall on Metal3 columns in the gap to their pins: IBN and VREF 0.25 um
    # right of the GATE route, FB and BOOST_EN beside them
    lassign $boost_vin x1 y1 x2 y2
    lay_paint metal4 43.0 $y1 $x2 $y2
    lay_paint via3 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    lassign $boost_vss x1 y1 x2 y2
    lay_paint metal3 $vss_x 22.0 $x2 23.0
    lay_paint via3 [expr {$vss_x + 0.3}] 22.3 [expr {$vss_x + 1.7}] 22.7
    lay_paint via2 $x1 22.3 $x2 22.7
    lay_paint metal2 $x1 22.0 $x2 $y2
    lassign $boost_gate x1 y1 x2 y2
    lay_paint metal3 38.5 $y1 $x2 $y2
    set ibn_y [expr {[lindex $ota_ibn 1] + 0.49}]
    set fb_y [expr {$ibn_y - 1.39}]
    set inn_y [expr {([lindex $ota_inn 1] + [lindex $ota_inn 3]) / 2.0}]
    set en_y [expr {$inn_y + 1.31}]
    lay_paint via3 14.9 [expr {$ibn_y - 0.1}] 15.1 [expr {$ibn_y + 0.1}]
    lay_paint metal4 14.6 [expr {$ibn_y - 0.4}] 39.05 [expr {$ibn_y + 0.4}]
    lay_paint metal4 [lindex $ota_inn 2] [expr {$inn_y - 0.5}] 39.05 [expr {$inn_y + 0.5}]
    lay_paint metal4 0.4 [expr {$fb_y - 0.4}] 39.7 [expr {$fb_y + 0.4}]
    lay_paint metal4 0 [expr {$en_y - 0.4}] 39.7 [expr {$en_y + 0.4}]
    foreach {rect y x} [list $boost_ibn $ibn_y 38.9 $boost_vref $inn_y 38.9 $boost_fb $fb_y 39.5 $boost_en $en_y 39.5] {
        lassign $rect x1 y1 x2 y2
        set xa [expr {$x - 0.15}]
        lay_paint via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        lay_paint metal3 $xa [expr {min($y1, $y - 0.25)}] [expr {$x + 0.15}] [expr {max($y2, $y + 0.25)}]
        lay_paint metal3 $xa $y1 $x2 $y2
    }
    # FB: the divider's Metal5 FB line ends in the FB port at the left edge; the boost path's FB line rises there
    # on Metal4 to the FBIN line instead, so that the release comparator reads FBIN as the amplifier does
    lassign $div_fb x1 y1 x2 y2
    lay_paint via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    lay_paint metal4 $x1 [expr {$fb_y - 0.4}] $x2 [expr {[lindex $ota_inp 3] - 0.5}]
    # VOUT: the detector capacitor's top plate joins the array's bottom plates on Metal5
    lassign $boost_vout x1 y1 x2 y2
    lay_paint metal5 $x2 $y1 [expr {$boost_x + 0.5}] $y2

    # FB's filter capacitors over the divider row right of the trim selector, top plates (TopMetal1) on FB:
    # XCbot (bottom plate VSS) first, its plate 0.94 um right of the FB line's end, then XCtop (bottom plate
    # VOUT) with its plate 0.6 um from XCbot's (wide Metal5); their TopMetal1 stays 6 um below and 9 um right
    # of the pass device's GATE landing on TopMetal1
    set c [sg13g2::cap_cmim_defaults]
    dict set c doports 0
    foreach {name side x1 y1} {XCbot 16.3 37.3 2.6 XCtop 23.1 55.4 0.3} {
        dict set c w $side
        dict set c l $side
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name {*}$c
        set plate [expr {$side + 1.2}]
        gulvo_pass_place $name [expr {$x1 + $plate / 2.0}] [expr {$y1 + $plate / 2.0}]
    }
    # XCbot's plate down to the VSS strap beside its MIM, Via4 1.7 um from it
    lay_paint metal5 37.3 0.3 54.8 2.6
    lay_paint metal4 37.3 0.3 54.8 1.7
    lay_paint via4 37.6 0.5 54.5 1.5
    lay_paint via3 37.6 0.5 54.5 1.5
    # XCtop's plate up to the pass device's VOUT strap on Metal5
    lay_paint metal5 60.0 24.0 63.0 [expr {[lindex $pass_vout 1] + 0.3}]
    # top plates joined on TopMetal1, and down through TopVia1 to the FB line beside XCbot
    lay_paint metal6 53.5 6.0 56.5 12.0
    lay_paint metal5 33.6 13.3 36.3 16.1
    lay_paint via5 34.0 13.7 35.9 15.7
    lay_paint metal6 33.3 13.3 38.9 16.4

    # ports in the schematic's order
    core_port VIN metal4 [list 0 [lindex $ota_vin 1] 2.0 [lindex $ota_vin 3]]
    core_port VSS metal3 [list 0 [lindex $ota_vss 1] 2.0 [lindex $ota_vss 3]]
    core_port VREF metal4 [list 0 [expr {[lindex $ota_inn 1] + 0.5}] 2.0 [expr {[lindex $ota_inn 3] - 0.5}]]
    core_port IBN metal3 [core_pin gulvo_ota IBN $ota_x $ota_y]
    core_port FB metal4 [list [lindex $div_fb 0] [expr {[lindex $div_fb 1] - 0.2}] [lindex $div_fb 2] [expr {[lindex $div_fb 3] + 0.2}]]
    core_port FBIN metal4 [list 0 [expr {[lindex $ota_inp 1] + 0.5}] 2.0 [expr {[lindex $ota_inp 3] - 0.5}]]
    core_port VOUT metal3 $pass_vout
    core_port TLO metal3 [core_pin gulvo_divider TLO 0 0 1 $divider_width]
    core_port THI metal3 [core_pin gulvo_divider THI 0 0 1 $divider_width]
    core_port BOOST_EN metal4 [list 0 [expr {$en_y - 0.4}] 2.0 [expr {$en_y + 0.4}]]
    for {set i 0} {$i < 16} {incr i} {
        core_port TSEL$i metal4 [core_pin gulvo_divider TSEL$i 0 0 1 $divider_width]
    }

    save gulvo_core
}

draw_gulvo_core
gds write gulvo_core.gds
quit -noprompt
