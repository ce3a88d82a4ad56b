proc gulvo_divider_grid {args} {
    set out {}
    foreach v $args {lappend out [expr {round($v * 200) / 200.0}]}
    return $out
}

proc gulvo_divider_paint {layer x1 y1 x2 y2} {
    box values {*}[lmap v [gulvo_divider_grid $x1 $y1 $x2 $y2] {set v ${v}um}]
    paint $layer
}

proc gulvo_divider_label {name x1 y1 x2 y2} {
    box values {*}[lmap v [gulvo_divider_grid $x1 $y1 $x2 $y2] {set v ${v}um}]
    label $name c metal3
    select area label
    port make
    select clear
    dict set ::pins(gulvo_divider) $name [gulvo_divider_grid $x1 $y1 $x2 $y2]
}

proc draw_gulvo_divider {} {
    load gulvo_divider -silent
    box values -2000um -2000um 2000um 2000um
    select area
    delete
    box values 0 0 0 0
    set ::pins(gulvo_divider) [dict create]

    # 38 units in one row: dummy, 36 units, dummy; column i sits at x0 + i * pitch
    set x0 4.3
    set pitch 2.48
    set yr 9.2
    set r [sg13g2::rhigh_defaults]
    dict set r w 2
    dict set r l 12
    dict set r nx 38
    dict set r bar 0
    dict set r guard 0
    dict set r vias 0
    dict set r doports 0
    magic::gencell sg13g2::rhigh XR {*}$r
    set saved [units]
    units microns
    select cell XR
    set bb [box values]
    set dx [expr {$x0 + 18.5 * $pitch - ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set dy [expr {$yr - ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
    units {*}$saved

    # head pads, 0.3 um tall so that a via fits
    set top [list [expr {$yr + 6.14}] [expr {$yr + 6.44}]]
    set bot [list [expr {$yr - 6.44}] [expr {$yr - 6.14}]]
    for {set i 0} {$i < 38} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        foreach y [list $top $bot] {
            gulvo_divider_paint metal1 [expr {$x - 0.98}] [lindex $y 0] [expr {$x + 0.98}] [lindex $y 1]
        }
    }

    # lower half L, upper half U, in groups L U U L: both halves have their centroid at the row's middle
    set lower {}
    set upper {}
    for {set p 0} {$p < 36} {incr p} {
        if {[lsearch {0 3} [expr {$p % 4}]] >= 0} {lappend lower [expr {$p + 1}]} else {set upper [linsert $upper 0 [expr {$p + 1}]]}
    }

    # series string from VSS: units 1 to 18 left to right on L, 19 to 36 right to left on U
    # unit k's upper node is its top head for odd k within each half
    set chain [concat $lower $upper]
    for {set k 0} {$k < 35} {incr k} {
        set a [lindex $chain $k]
        set b [lindex $chain [expr {$k + 1}]]
        set y [expr {$k % 2 == 0 ? $top : $bot}]
        set xa [expr {$x0 + $a * $pitch}]
        set xb [expr {$x0 + $b * $pitch}]
        if {$xa > $xb} {set t $xa; set xa $xb; set xb $t}
        if {abs($a - $b) == 1} {
            gulvo_divider_paint metal1 [expr {$xa - 0.98}] [lindex $y 0] [expr {$xb + 0.98}] [lindex $y 1]
        } else {
            gulvo_divider_paint metal2 [expr {$xa - 0.6}] [lindex $y 0] [expr {$xb + 0.6}] [lindex $y 1]
            foreach x [list $xa $xb] {
                gulvo_divider_paint via1 [expr {$x - 0.5}] [expr {[lindex $y 0] + 0.05}] [expr {$x + 0.5}] [expr {[lindex $y 1] - 0.05}]
            }
        }
    }

    # substrate ties above and below the row, joined at both ends, no resistor more than 8 um from one
    set xe [expr {$x0 + 37 * $pitch + 1.3}]
    set ytie [expr {$yr + 7.8}]
    foreach y [list 0.5 $ytie] {
        gulvo_divider_paint psd 2.65 $y [expr {$xe + 0.35}] [expr {$y + 0.5}]
        gulvo_divider_paint psc 2.85 [expr {$y + 0.17}] [expr {$xe + 0.15}] [expr {$y + 0.33}]
        gulvo_divider_paint metal1 2.6 [expr {$y - 0.1}] [expr {$xe + 0.4}] [expr {$y + 0.6}]
    }
    foreach x [list 2.6 $xe] {
        gulvo_divider_paint metal1 $x 0.4 [expr {$x + 0.4}] [expr {$ytie + 0.6}]
    }
    foreach y [list $top $bot] {
        gulvo_divider_paint metal1 2.6 [lindex $y 0] [expr {$x0 + 0.98}] [lindex $y 1]
        gulvo_divider_paint metal1 [expr {$x0 + 37 * $pitch - 0.98}] [lindex $y 0] [expr {$xe + 0.4}] [lindex $y 1]
    }
    set x1 [expr {$x0 + $pitch}]
    gulvo_divider_paint metal1 [expr {$x1 - 0.3}] 0.4 [expr {$x1 + 0.3}] [lindex $bot 1]
    foreach layer {metal2 metal3} {
        gulvo_divider_paint $layer 2.6 0 [expr {$xe + 0.4}] 2.0
    }
    gulvo_divider_paint via1 2.8 0.6 [expr {$xe + 0.2}] 0.9
    gulvo_divider_paint via2 2.8 0.2 [expr {$xe + 0.2}] 1.8

    # taps and ends out to the pins: VOUT left, FB THI TLO right
    set w [expr {$xe + 2.6}]
    set xv [expr {$x0 + 2 * $pitch}]
    gulvo_divider_paint via1 [expr {$xv - 0.5}] [expr {[lindex $bot 0] + 0.05}] [expr {$xv + 0.5}] [expr {[lindex $bot 1] - 0.05}]
    gulvo_divider_paint metal2 0 [lindex $bot 0] [expr {$xv + 0.6}] [lindex $bot 1]
    set xf [expr {$x0 + 36 * $pitch}]
    gulvo_divider_paint via1 [expr {$xf - 0.5}] [expr {[lindex $bot 0] + 0.05}] [expr {$xf + 0.5}] [expr {[lindex $bot 1] - 0.05}]
    gulvo_divider_paint metal2 [expr {$xf - 0.6}] [lindex $bot 0] $w [lindex $bot 1]
    gulvo_divider_paint metal2 [expr {$xf - 0.6}] [lindex $top 0] $w [lindex $top 1]
    set xt [expr {$x0 + 35 * $pitch}]
    set yt [expr {$yr + 6.9}]
    gulvo_divider_paint metal1 [expr {$xt - 0.3}] [lindex $top 0] [expr {$xt + 0.3}] [expr {$yt + 0.4}]
    gulvo_divider_paint via1 [expr {$xt - 0.15}] [expr {$yt + 0.1}] [expr {$xt + 0.15}] [expr {$yt + 0.3}]
    gulvo_divider_paint metal2 [expr {$xt - 0.3}] $yt $w [expr {$yt + 0.4}]

    # name, pin's lower-left corner, bottom of its via row
    set xp [expr {$w - 2.0}]
    set pins [list VOUT 0 [lindex $bot 0] [lindex $bot 0] \
        TLO $xp $yt $yt \
        FB $xp [lindex $bot 0] [lindex $bot 0] \
        THI $xp [expr {[lindex $top 1] - 2.0}] [expr {[lindex $top 1] - 0.4}]]
    foreach {name x y yv} $pins {
        gulvo_divider_paint metal2 $x $yv [expr {$x + 2.0}] [expr {$yv + 0.4}]
        gulvo_divider_paint via2 [expr {$x + 0.2}] [expr {$yv + 0.1}] [expr {$x + 1.8}] [expr {$yv + 0.3}]
        gulvo_divider_paint metal3 $x $y [expr {$x + 2.0}] [expr {$y + 2.0}]
        gulvo_divider_label $name $x $y [expr {$x + 2.0}] [expr {$y + 2.0}]
    }
    gulvo_divider_label VSS 2.6 0 [expr {$xe + 0.4}] 2.0

    writeall force [instance list celldef XR] gulvo_divider
}
