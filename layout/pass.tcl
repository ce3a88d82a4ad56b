proc gulvo_pass_grid {args} {
    set out {}
    foreach v $args {lappend out [expr {round($v * 200) / 200.0}]}
    return $out
}

proc gulvo_pass_paint {layer x1 y1 x2 y2} {
    box values {*}[lmap v [gulvo_pass_grid $x1 $y1 $x2 $y2] {set v ${v}um}]
    paint $layer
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

proc gulvo_pass_label {name x1 y1 x2 y2} {
    box values {*}[lmap v [gulvo_pass_grid $x1 $y1 $x2 $y2] {set v ${v}um}]
    label $name c metal3
    select area label
    port make
    select clear
    dict set ::pins(gulvo_pass) $name [gulvo_pass_grid $x1 $y1 $x2 $y2]
}

proc draw_gulvo_pass {} {
    load gulvo_pass -silent
    box values -2000um -2000um 2000um 2000um
    select area
    delete
    box values 0 0 0 0
    set ::pins(gulvo_pass) [dict create]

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
    gulvo_pass_paint metal5 [expr {$xc - 0.3}] 9.5 [expr {$xc + 0.3}] [expr {$yc + 31.8}]

    # straps 3 um wide: 5 mA is 1.7 mA/um against 2 mA/um on Metal2 and Metal3
    # limits at 105 C: Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, Via1 to Via4 0.4 mA a cut
    # (SG13G2 Process Specification, 2.15 Maximum Current Densities); a finger's Metal1 and Metal2 carry 0.11 mA
    set x1 8.4
    set x2 55.2
    foreach layer {metal2 metal3} {
        gulvo_pass_paint $layer $x1 0 $x2 3.0
        gulvo_pass_paint $layer $x1 6.5 $x2 9.5
    }
    gulvo_pass_paint via2 [expr {$x1 + 0.2}] 0.2 [expr {$x2 - 0.2}] 2.8
    gulvo_pass_paint metal3 $x2 6.5 63.6 9.5
    foreach layer {metal4 metal5} {
        gulvo_pass_paint $layer $x1 6.5 $x2 9.6
    }
    foreach layer {via2 via3} {
        gulvo_pass_paint $layer [expr {$x1 + 0.2}] 6.7 [expr {$x2 - 0.2}] 9.3
    }
    gulvo_pass_paint via4 [expr {$x1 + 0.2}] 6.7 [expr {$x2 - 0.2}] 9.0

    # fingers to straps: even diffusion strips are sources, odd ones drains
    for {set k 0} {$k <= 90} {incr k} {
        set x [expr {$xc + ($k - 45) * $pitch}]
        if {$k % 2 == 0} {
            gulvo_pass_paint metal2 [expr {$x - 0.1}] 2.9 [expr {$x + 0.1}] [expr {$yd + 0.8}]
        } else {
            gulvo_pass_paint metal2 [expr {$x - 0.1}] [expr {$yd - 0.8}] [expr {$x + 0.1}] 6.6
        }
    }

    # nwell tie strip under the VIN strap
    gulvo_pass_paint nwell 8.39 2.1 55.21 [expr {$yd + 1.31}]
    gulvo_pass_paint nsd 8.9 2.45 54.7 2.95
    gulvo_pass_paint nsc 9.1 2.62 54.5 2.78
    gulvo_pass_paint metal1 9.0 2.5 54.6 2.9
    gulvo_pass_paint via1 9.2 2.6 54.4 2.8

    # gate bars over both rows of poly contacts, joined at both ends
    set gl [expr {$xc - 24.4}]
    set gr [expr {$xc + 24.4}]
    gulvo_pass_paint metal1 $gl [expr {$yd - 1.325}] $gr [expr {$yd - 1.115}]
    gulvo_pass_paint metal1 $gl [expr {$yd + 1.115}] $gr [expr {$yd + 1.325}]
    foreach x [list $gl [expr {$gr - 0.5}]] {
        gulvo_pass_paint metal1 $x [expr {$yd - 1.325}] [expr {$x + 0.5}] [expr {$yd + 1.325}]
        gulvo_pass_paint metal2 [expr {$x - 0.1}] 3.9 [expr {$x + 0.6}] 5.5
        gulvo_pass_paint via1 [expr {$x + 0.15}] 4.0 [expr {$x + 0.35}] 5.4
        gulvo_pass_paint via2 [expr {$x + 0.05}] 4.0 [expr {$x + 0.45}] 5.4
    }

    # GATE rail feeds both ends of the gate bars and both columns of top plates
    gulvo_pass_paint metal3 0 3.6 63.6 5.6
    foreach x {0.8 61.0} {
        gulvo_pass_paint metal4 [expr {$x - 0.5}] 3.6 [expr {$x + 2.3}] 5.6
        gulvo_pass_paint metal5 [expr {$x - 0.5}] 3.6 [expr {$x + 2.3}] 5.6
        gulvo_pass_paint via3 [expr {$x - 0.3}] 3.8 [expr {$x + 2.1}] 5.4
        gulvo_pass_paint via4 [expr {$x - 0.3}] 3.8 [expr {$x + 2.1}] 5.4
        gulvo_pass_paint metal6 $x 3.6 [expr {$x + 1.8}] 11.0
        gulvo_pass_paint via5 [expr {$x + 0.4}] 4.0 [expr {$x + 1.4}] 5.2
    }

    gulvo_pass_label VIN $x1 0 $x2 3.0
    gulvo_pass_label GATE 0 3.6 2.5 5.6
    gulvo_pass_label VOUT 60.6 6.5 63.6 9.5

    writeall force [instance list celldef XMP] [instance list celldef XC] gulvo_pass
}
