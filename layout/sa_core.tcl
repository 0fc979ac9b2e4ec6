# sa_core layout
# Run from build/layout by make layout; writes sa_core.gds there.

# Paint one rectangle, in microns
proc core_paint {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Fill a rectangle with a stack of via layers, inset to meet the enclosure of both metals
proc core_vias {vias x1 y1 x2 y2 {dx 0.5} {dy ""}} {
    if {$dy eq ""} { set dy $dx }
    foreach via $vias {
        core_paint $via [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
            [expr {$x2 - $dx}] [expr {$y2 - $dy}]
    }
}

# Label a port on a piece of metal drawn in the top cell
proc core_pin {name layer index x1 y1 x2 y2} {
    core_paint $layer $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    label $name FreeSans 1 0 0 0 c $layer
    port make $index
    port use [expr {$name in {vdd vss} ? ($name eq "vdd" ? "power" : "ground") : "signal"}]
}

# Slice row

# Place a kit MOS with its origin at x y
# The generator's own vias are left off because their minimum M2 pads
# fail M2.d; the straps below carry their own vias.
proc slices_device {name device params x y} {
    set options {viasrc 0 viadrn 0 viagate 0 conn_gates 1 guard 0 doports 0}
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name \
        {*}[dict merge [sg13g2::${device}_defaults] $options $params]
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent $x $y
    identify $name
    select clear
}

# Drop via1 on every other source/drain strip of a finger row
proc slices_strip_vias {center pitch nf first y1 y2} {
    for {set k $first} {$k <= $nf} {incr k 2} {
        set x [expr {$center + ($k - $nf / 2.0) * $pitch}]
        core_paint via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

# Connect a bottom-contact gate bar at x to an M2 line reaching down to y
proc slices_gate_down {x bar y} {
    core_paint metal1 [expr {$x - 0.145}] [expr {$bar - 0.13}] \
        [expr {$x + 0.145}] [expr {$bar + 0.16}]
    core_paint metal2 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$bar + 0.165}]
    core_paint via1 [expr {$x - 0.1}] [expr {$bar - 0.085}] \
        [expr {$x + 0.1}] [expr {$bar + 0.115}]
}

# Draw an inverter-like switch pair at x: pmos over nmos, gates joined
proc slices_switch {x pmos_w pmos_y} {
    slices_device pmos sg13_lv_pmos [list w $pmos_w l 0.13 nf 1 topc 0 botc 1] $x $pmos_y
    slices_device nmos sg13_lv_nmos {w 1 l 0.13 nf 1 topc 1 botc 0} $x 8.5

    # join the gates and take them to an M2 line on the right
    core_paint poly [expr {$x - 0.15}] 9.045 [expr {$x + 0.15}] 9.555
    core_paint metal1 [expr {$x - 0.13}] 9.045 [expr {$x + 1.45}] 9.555
    core_paint via1 [expr {$x + 1.2}] 9.2 [expr {$x + 1.4}] 9.4
    core_paint metal2 [expr {$x + 1.15}] 0 [expr {$x + 1.45}] 9.45

    # join the drains with an M2 line going up to the driven gate
    core_paint via1 [expr {$x - 0.345}] 8.585 [expr {$x - 0.145}] 8.785
    core_paint via1 [expr {$x - 0.345}] 10.1 [expr {$x - 0.145}] 10.3

    # tie the pmos source to the vdd tap row
    core_paint metal1 [expr {$x + 0.125}] [expr {$pmos_y + 0.5}] [expr {$x + 0.385}] 12.5
}

# Tie a column to the vss strap through the tap row
proc slices_tap_vss {x} {
    core_paint metal2 [expr {$x - 0.1}] 3.55 [expr {$x + 1.1}] 3.95
    core_paint via1 $x 3.65 [expr {$x + 1.0}] 3.85
    core_paint via2 $x 3.65 [expr {$x + 1.0}] 3.85
}

# Draw the slice cell: source, cascode and the cascode's gate switch
proc slices_slice {} {
    load slices_slice
    set center 5.0
    set pitch 0.58

    # place the devices, the source split in two rows of 13 fingers
    # Split the source so that a slice is 10 um wide, which keeps the
    # straps short enough for their drop. The cascode sits lowest, with
    # its drain bar on the rail strap's top edge and its source bar
    # facing the source rows.
    set finger {w 4 l 0.2 nf 13}
    slices_device source_top sg13_lv_pmos [dict merge $finger {topc 0 botc 1}] $center 36.45
    slices_device source_bottom sg13_lv_pmos [dict merge $finger {topc 1 botc 0}] $center 31.6
    slices_device cascode sg13_lv_pmos [dict merge $finger {topc 0 botc 1}] $center 26.8
    slices_switch 3.0 1 10.1

    # tie the upper source row to vdd and the nwell tap row
    core_paint metal2 1.1 36.85 8.9 39.5
    slices_strip_vias $center $pitch 13 1 37.0 38.35
    core_paint via1 1.3 39.25 8.7 39.45
    core_vias via2 1.1 36.85 8.9 39.45 0.2 0.15

    # collect the source node x on M2 bars
    core_paint metal2 1.1 34.65 8.9 36.25
    slices_strip_vias $center $pitch 13 0 34.75 36.15
    core_paint metal2 1.1 27.2 8.9 31.2
    slices_strip_vias $center $pitch 13 0 29.7 31.1
    slices_strip_vias $center $pitch 13 1 27.3 28.7

    # tie the lower source row to vdd
    core_paint metal2 1.1 31.8 8.9 33.4
    slices_strip_vias $center $pitch 13 1 31.9 33.3

    # take the cascode drains up to the rail strap
    core_paint metal2 1.1 25.0 8.9 26.6
    slices_strip_vias $center $pitch 13 0 25.1 26.5
    core_paint metal3 1.1 25.0 8.9 26.6
    core_vias {via2 via3} 1.1 25.0 8.9 26.6 0.2 0.15

    # run x and vdd on alternating M3 lines across the rows
    foreach x {2.0 6.0} {
        core_paint metal3 [expr {$x - 0.4}] 27.3 [expr {$x + 0.4}] 36.25
        core_paint via2 [expr {$x - 0.3}] 27.4 [expr {$x + 0.3}] 31.1
        core_paint via2 [expr {$x - 0.3}] 34.75 [expr {$x + 0.3}] 36.15
    }
    foreach x {4.0 8.0} {
        core_paint metal3 [expr {$x - 0.4}] 31.8 [expr {$x + 0.4}] 37.0
        core_paint via2 [expr {$x - 0.3}] 31.9 [expr {$x + 0.3}] 33.3
    }

    # drive the cascode gate from the switch drains
    slices_gate_down 2.745 24.6 8.54

    # feed vbc to the nmos source
    core_paint via1 3.155 8.025 3.355 8.225
    core_paint metal2 3.125 6.75 3.385 8.28
    core_paint via2 3.155 6.8 3.355 7.0

    # tie the substrate tap row to vss
    slices_tap_vss 7.0
}

# Draw the boost cell: the CHARGE pmos and its inverter
proc slices_boost {} {
    load slices_boost
    set center 4.5
    slices_device boost sg13_lv_pmos {w 4 l 0.5 nf 7 topc 0 botc 1} $center 26.8
    slices_switch 3.0 2 10.6

    # tie the sources to vdd through M3 lines from the strap
    core_paint metal2 1.2 27.2 7.8 28.79
    slices_strip_vias $center 0.88 7 1 27.3 28.7
    foreach x {2.5 4.5 6.5} {
        core_paint metal3 [expr {$x - 0.4}] 27.2 [expr {$x + 0.4}] 37.0
        core_paint via2 [expr {$x - 0.3}] 27.3 [expr {$x + 0.3}] 28.7
    }

    # take the drains up to the rail strap
    core_paint metal2 1.2 25.0 7.8 26.6
    slices_strip_vias $center 0.88 7 0 25.1 26.5
    core_paint metal3 1.2 25.0 7.8 26.6
    core_vias {via2 via3} 1.2 25.0 7.8 26.6 0.2 0.15

    # drive the boost gate and ground the inverter nmos
    slices_gate_down 2.745 24.6 8.54
    core_paint metal1 3.125 3.6 3.385 8.0

    # tie the substrate tap row to vss
    slices_tap_vss 7.0
}

# Draw the part as cell slices, lower-left corner at 0 0
proc slices_draw {} {
    set saved_units [units]
    units microns
    slices_slice
    slices_boost
    load slices

    set slices 16
    set pitch 10.0
    set left 3.5
    set boost_x [expr {$left + $slices * $pitch}]
    set width [expr {$boost_x + 10.5}]
    set height 45.6
    set inner [expr {$width - 2.0}]
    set bias_end [expr {$boost_x - 0.5}]

    # place the slices and the boost
    for {set i 0} {$i < $slices} {incr i} {
        box values 0 0 0 0
        getcell slices_slice child 0 0 parent [expr {$left + $i * $pitch}] 0
        identify slice$i
    }
    box values 0 0 0 0
    getcell slices_boost child 0 0 parent $boost_x 0
    identify boost
    select clear

    # draw the wells and their tap rows
    core_paint nwell 2.0 24.5 $inner 39.9
    core_paint nsd 2.3 39.1 [expr {$inner - 0.3}] 39.6
    core_paint nsc 2.4 39.27 [expr {$inner - 0.4}] 39.43
    core_paint metal1 2.0 39.2 $inner 39.5
    core_paint nwell 2.0 9.3 $inner 12.9
    core_paint nsd 2.3 12.1 [expr {$inner - 0.3}] 12.6
    core_paint nsc 2.4 12.27 [expr {$inner - 0.4}] 12.43
    core_paint metal1 2.0 12.2 $inner 12.5
    core_paint psd 2.1 3.5 [expr {$inner - 0.1}] 4.0
    core_paint psc 2.2 3.67 [expr {$inner - 0.2}] 3.83
    core_paint metal1 2.0 3.6 $inner 3.9

    # feed the switch tap row from the vdd strap at the left end only
    # to keep vdd lines away from the rail strap
    core_paint metal3 2.0 12.2 3.0 37.0
    core_paint metal2 2.0 12.2 3.0 12.5
    core_paint via1 2.1 12.25 2.9 12.45
    core_paint via2 2.1 12.25 2.9 12.45

    # draw the shared bias lines
    core_paint metal1 2.0 33.645 $bias_end 34.405
    core_paint via1 2.1 33.925 2.5 34.125
    core_paint metal3 2.0 6.5 $bias_end 7.3
    core_paint via2 2.1 6.6 2.5 7.2

    # draw the straps and pins
    # The vdd and rail straps are 9 um wide so that the drop along 174 um
    # stays near 1.6 mV at 1.6 mA. The rail strap begins 5.1 um above the
    # switch tap row, which carries vdd.
    core_pin vdd metal3 1 0 [expr {$height - 9.0}] $width $height
    core_pin vss metal3 2 0 0 $width 6.0
    core_pin rail metal4 3 0 17.6 $width 26.6
    core_pin vbp metal2 4 0 33.525 2.6 34.525
    core_pin vbc metal2 5 0 6.4 2.6 7.4
    for {set i 0} {$i < $slices} {incr i} {
        set x [expr {$left + $i * $pitch + 4.3}]
        core_pin s$i metal2 [expr {6 + $i}] [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
    }
    set x [expr {$boost_x + 4.3}]
    core_pin boost metal2 22 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0

    select top cell
    units {*}$saved_units
}

# Bleed loop

# Place a kit device with its origin at (x, y)
proc loop_place {name device x y params} {
    global loop_cells
    # make each distinct device once, since remaking a cell redraws into it
    set key [list $device $params]
    if {![dict exists $loop_cells $key]} {
        dict set loop_cells $key [magic::gencell_makecell sg13g2::$device \
            {*}[dict merge [sg13g2::${device}_defaults] $params]]
    }
    load loop
    getcell [dict get $loop_cells $key] child 0 0 parent $x $y
    identify $name
}

# Place a MOS with gates joined on top and no vias of its own
proc loop_mos {name device x y w l nf} {
    loop_place $name $device $x $y [list w $w l $l nf $nf guard 0 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 1 botc 0]
    # join the gate contacts in metal1 (long-channel pads are split)
    set half [expr {$nf / 2.0 * ($l + 0.38)}]
    if {$nf == 1} {set half 0.255}
    core_paint metal1 [expr {$x - $half}] [expr {$y + $w / 2.0 + 0.045}] \
        [expr {$x + $half}] [expr {$y + $w / 2.0 + 0.205}]
}

# Centre of source/drain stripe k of a MOS placed at x
proc loop_stripe {x l nf k} {
    if {$nf == 1} {return [expr {$x + ($k - 0.5) * 0.51}]}
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

# Drop a via1 from stripe k onto the metal2 bar between y1 and y2
proc loop_tap {x l nf k y1 y2} {
    set xs [loop_stripe $x $l $nf $k]
    core_paint via1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
}

# Run a stripe down in metal1 to the tap row at y
proc loop_drop {x l nf k w yc y} {
    set xs [loop_stripe $x $l $nf $k]
    core_paint metal1 [expr {$xs - 0.13}] $y [expr {$xs + 0.13}] \
        [expr {$yc - $w / 2.0}]
}

# Draw a substrate or well tap row with its metal1
proc loop_taprow {kind x1 x2 y} {
    core_paint ${kind}subdiff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    core_paint ${kind}subdiffcont [expr {$x1 + 0.12}] [expr {$y - 0.08}] \
        [expr {$x2 - 0.12}] [expr {$y + 0.08}]
    core_paint metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

proc loop_draw {} {
    global loop_cells
    set loop_cells [dict create]
    set width 112
    set height 103.5
    cellname create loop
    load loop
    box values 0 0 0 0

    # Draw the supply and rail straps
    core_paint metal3 0 0 $width 6
    core_paint metal3 0 [expr {$height - 6}] $width $height
    core_paint metal4 0 17 $width 37

    # Bring the bottom pins up to metal3 above the vss strap
    foreach {net x} {pd 2.6 vbn 6.6 refp 26.6 bleed_gate 38.8 ota_out 47.8 bleed_hold 106} {
        core_paint metal2 $x 0 [expr {$x + 1}] 6.9
    }
    foreach x {27.0 39.0 48.0 106.3} {
        core_paint via2 [expr {$x + 0.05}] 6.4 [expr {$x + 0.55}] 6.9
    }

    # Tap the substrate under the nmos row
    loop_taprow p 2.5 72 4.6
    foreach x {11 19 32 44 53 64 70} {
        core_vias {via1 via2} [expr {$x - 0.4}] 4.35 [expr {$x + 0.4}] 4.85 0
    }

    # Place the discharge device, drain up to the rail
    set yn 10.5
    loop_mos MDIS sg13_lv_nmos 5.0 $yn 2 0.13 1
    loop_drop 5.0 0.13 1 0 2 $yn 4.6
    core_paint via1 5.125 10.0 5.385 11.0
    core_paint metal2 5.125 10.0 6.3 11.0
    core_paint via2 5.5 10.2 6.2 10.9
    core_paint metal3 5.4 10.0 6.3 18.5
    core_paint via3 5.5 17.5 6.2 18.4
    core_paint metal2 2.6 6.9 3.6 12.0
    core_paint metal1 2.6 11.545 5.0 11.705
    core_paint metal1 2.6 11.4 3.6 12.0
    core_paint via1 2.7 11.5 3.5 11.9

    # Place the tail source, gate to vbn
    loop_mos MTAIL sg13_lv_nmos 11.5 $yn 6 1 4
    foreach k {0 2 4} {loop_drop 11.5 1 4 $k 6 $yn 4.6}
    foreach k {1 3} {loop_tap 11.5 1 4 $k 8.6 9.3}
    core_paint metal2 6.6 6.9 7.6 14.0
    core_paint metal1 6.6 13.545 8.74 13.705
    core_paint metal1 6.6 13.4 7.6 14.0
    core_paint via1 6.7 13.45 7.5 13.95

    # Place the input pair as ABBA units with a dummy at each end
    core_paint metal2 9.8 8.6 69.3 9.3
    core_paint metal2 23.1 9.6 61.5 10.3
    core_paint metal2 28.5 10.6 56.1 11.3
    core_paint metal2 23.1 13.45 61.5 14.05
    core_paint metal2 24.0 14.45 56.1 15.05
    set i 0
    foreach kind {dummy a b b a a b b a dummy} {
        set x [expr {18.0 + 5.4 * $i}]
        loop_mos MIN$i sg13_lv_nmos $x $yn 4 2 2
        if {$kind eq "dummy"} {
            core_paint metal1 [expr {$x - 2.51}] 4.6 [expr {$x + 2.51}] 12.705
        } else {
            foreach k {0 2} {loop_tap $x 2 2 $k 8.6 9.3}
            if {$kind eq "a"} {
                loop_tap $x 2 2 1 9.6 10.3
                set top 14.05
            } else {
                loop_tap $x 2 2 1 10.6 11.3
                set top 15.05
            }
            core_paint metal1 [expr {$x - 0.3}] 12.545 [expr {$x + 0.3}] $top
            core_paint via1 [expr {$x - 0.25}] [expr {$top - 0.55}] \
                [expr {$x + 0.25}] [expr {$top - 0.05}]
        }
        incr i
    }

    # Run the signal columns in metal3
    core_paint metal3 27.0 6.4 27.6 14.05
    core_paint via2 27.05 13.5 27.55 14.0
    core_paint metal3 48.0 6.4 48.6 35.9
    core_paint via2 48.05 10.7 48.55 11.2
    core_paint metal3 59.8 9.6 60.4 36.9
    core_paint via2 59.85 9.7 60.35 10.2
    core_paint metal3 24.0 14.45 24.6 89.5
    core_paint via2 24.05 14.5 24.55 15.0
    core_paint metal3 39.0 6.4 39.6 33.7

    # Draw the rail NWell with tap rows
    core_paint nwell 2.5 16.9 86.5 35.6
    loop_taprow n 3.0 86.0 17.7
    loop_taprow n 3.0 86.0 34.7
    foreach x {6 14 22 30 45 52 56 64 70 78 84} {
        foreach y {17.7 34.7} {
            core_vias {via1 via2 via3} [expr {$x - 0.4}] [expr {$y - 0.25}] \
                [expr {$x + 0.4}] [expr {$y + 0.25}] 0
        }
    }

    # Place the bleed rows, drains down to vss
    set vss_cols {10.0 18.0 31.0 35.5}
    foreach row {0 1} y {21.5 30.5} {
        set bottom [expr {$y - 2.2}]
        core_paint metal2 3.0 $bottom 38.9 [expr {$bottom + 1.6}]
        core_paint metal2 3.0 [expr {$y - 0.1}] 38.3 [expr {$y + 1.9}]
        loop_mos MBLEED$row sg13_lv_pmos 21.0 $y 5 0.3 52
        for {set k 0} {$k <= 52} {incr k} {
            if {$k % 2 == 0} {
                loop_tap 21.0 0.3 52 $k $bottom [expr {$bottom + 1.6}]
            } else {
                loop_tap 21.0 0.3 52 $k [expr {$y - 0.1}] [expr {$y + 1.9}]
            }
        }
        foreach x {6 14 22 30} {
            core_vias {via2 via3} [expr {$x - 0.4}] [expr {$bottom + 0.1}] \
                [expr {$x + 0.4}] [expr {$bottom + 1.5}] 0
        }
        foreach x $vss_cols {
            core_paint via2 [expr {$x + 0.1}] $y [expr {$x + 1.4}] [expr {$y + 1.8}]
        }
        set gate [expr {$y + 2.545}]
        core_paint metal1 38.5 $gate 39.6 [expr {$gate + 0.16}]
        core_paint metal1 39.0 $gate 39.6 [expr {$gate + 0.65}]
        core_paint via1 39.05 [expr {$gate + 0.2}] 39.55 [expr {$gate + 0.6}]
        core_paint via2 39.05 [expr {$gate + 0.2}] 39.55 [expr {$gate + 0.6}]
    }
    foreach x $vss_cols {
        core_paint metal3 $x 0 [expr {$x + 1.5}] 32.4
    }
    core_paint metal3 18.0 0 19.5 37.97

    # Place the hold switch beside the second bleed row
    loop_mos MHOLD sg13_lv_pmos 43.0 30.5 4 0.13 1
    core_paint metal2 38.9 28.3 43.0 29.9
    core_paint via1 42.615 28.6 42.875 29.6
    core_paint metal2 39.0 30.6 43.4 31.2
    core_paint via1 43.125 30.6 43.385 31.2
    core_paint via2 39.05 30.65 39.55 31.15
    core_paint metal1 42.75 32.545 43.35 33.6
    core_vias {via1 via2} 42.8 33.1 43.3 33.55 0
    core_paint metal3 42.75 33.0 43.35 93.05
    core_paint via2 42.8 92.6 43.3 93.0

    # Place the load pair as ABBA units with a dummy at each end
    core_paint metal2 38.9 19.3 85.0 20.9
    core_paint metal2 42.8 21.3 82.2 22.2
    core_paint metal2 42.8 22.6 82.2 23.5
    core_paint metal1 42.82 24.045 82.18 24.205
    for {set i 0} {$i < 22} {incr i} {
        set x [expr {41.5 + 2.0 * $i}]
        loop_mos MLOAD$i sg13_lv_pmos $x 21.5 5 0.3 2
        foreach k {0 2} {loop_tap $x 0.3 2 $k 19.3 20.9}
        if {$i == 0 || $i == 21} {
            core_paint metal1 [expr {$x - 0.81}] 18.975 [expr {$x + 0.81}] 24.205
        } elseif {($i - 1) % 4 == 0 || ($i - 1) % 4 == 3} {
            loop_tap $x 0.3 2 1 21.3 22.2
        } else {
            loop_tap $x 0.3 2 1 22.6 23.5
        }
    }
    foreach x {44 52 56 64 70 78} {
        core_vias {via2 via3} [expr {$x - 0.4}] 19.4 [expr {$x + 0.4}] 20.8 0
    }
    core_paint metal1 59.8 24.045 60.4 24.9
    core_vias {via1 via2} 59.85 24.4 60.35 24.85 0
    core_paint via2 59.85 21.4 60.35 22.1
    core_paint via2 48.05 22.7 48.55 23.4

    # Place the divider bars (dummy, top, five bottom, dummy)
    set ybase 37.6
    set j 0
    foreach l {48 49.5 48 48 48 48 48 48} {
        set x [expr {4.5 + 2.5 * $j}]
        loop_place RDIV$j rppd $x [expr {$ybase + $l / 2 + 0.425}] \
            [list w 1 l $l bar 0 guard 0]
        incr j
    }
    set top 86.08
    core_paint metal2 4.07 37.6 7.43 37.97
    core_paint metal2 5.3 37.6 5.7 86.45
    core_paint metal2 4.07 $top 5.7 86.45
    core_paint metal2 6.57 36.0 7.43 37.97
    core_vias {via2 via3} 6.6 36.05 7.4 36.6 0
    core_paint metal2 6.57 $top 9.93 87.95
    core_paint metal2 9.07 37.6 12.43 37.97
    core_paint metal2 11.57 $top 14.93 86.45
    core_paint metal2 14.07 37.6 17.43 37.97
    core_paint metal2 16.57 $top 19.93 86.45
    core_paint metal2 19.07 37.2 22.43 37.97
    core_paint via2 19.1 37.25 19.45 37.9
    core_paint metal2 20.7 37.6 21.1 86.45
    core_paint metal2 20.7 $top 22.43 86.45

    # Carry sense to the compensation capacitor in metal4
    core_paint via2 7.0 87.2 9.5 87.9
    core_paint metal3 6.9 87.1 9.6 89.5
    core_paint via3 7.0 88.6 9.5 89.4
    core_paint via3 24.05 88.6 24.55 89.4
    core_paint metal4 6.6 88.5 92.0 89.5

    # Draw the gain resistor as 32 series bars
    for {set i 0} {$i < 32} {incr i} {
        set x [expr {26.0 + 1.5 * $i}]
        loop_place RGAIN$i rsil $x 62.945 [list w 0.5 l 50 bar 0 guard 0]
        if {$i % 2 == 0} {
            core_paint metal2 [expr {$x - 0.18}] 88.0 [expr {$x + 1.68}] 88.29
        } elseif {$i < 31} {
            core_paint metal2 [expr {$x - 0.18}] 37.6 [expr {$x + 1.68}] 37.89
        }
    }
    core_paint metal2 25.82 36.3 26.18 37.89
    core_paint metal2 25.82 36.3 60.4 36.9
    core_paint via2 59.85 36.35 60.35 36.85
    core_paint metal2 72.32 35.4 72.68 37.89
    core_paint metal2 48.0 35.4 72.68 35.9
    core_paint via2 48.05 35.45 48.55 35.85

    # Place the compensation capacitor, top plate down to the rail strap
    loop_place CTOP cap_cmim 89.6 70.0 [list w 30 l 30]
    core_paint metal4 87.0 83.0 92.0 89.5
    core_paint via4 87.5 83.5 91.5 85.0
    core_paint metal6 86.0 30.0 93.0 56.0
    core_paint metal5 86.0 30.0 93.0 37.0
    core_paint via5 86.6 33.6 92.4 36.4
    core_paint via4 86.6 30.6 92.4 33.0

    # Place the hold inverter under the vdd strap
    # It sits right of the sense line and 5 um above the capacitor, so no vdd
    # shape runs beside rail or sense.
    set yp 93.5
    set yq 93.0
    core_paint nwell 98.0 90.9 101.3 95.0
    loop_mos MHINVP sg13_lv_pmos 99.5 $yp 1 0.13 1
    loop_mos MHINVN sg13_lv_nmos 104.0 $yq 0.5 0.13 1
    loop_taprow n 98.6 100.0 91.7
    loop_taprow p 103.3 104.7 91.7
    core_paint metal1 99.115 91.45 99.375 [expr {$yp - 0.5}]
    core_paint metal1 103.615 91.45 103.875 [expr {$yq - 0.25}]
    core_paint metal1 97.0 91.45 98.6 91.95
    core_vias {via1 via2} 97.05 91.5 97.55 91.9 0
    core_paint metal3 97.0 91.45 97.6 97.5
    core_paint metal1 104.7 91.45 109.5 91.95
    core_vias {via1 via2} 108.1 91.5 109.4 91.9 0
    core_paint metal3 108.0 0 109.5 91.95
    core_paint metal2 42.75 92.76 104.385 93.05
    core_paint via1 104.125 92.725 104.385 93.085
    core_paint metal2 99.6 92.76 99.9 93.8
    core_paint via1 99.625 93.2 99.885 93.7
    core_paint metal1 99.3 94.045 99.7 94.8
    core_paint metal1 103.8 93.295 104.2 94.8
    core_paint metal1 99.3 94.5 106.9 94.8
    core_paint metal1 106.3 94.4 106.9 94.9
    core_vias {via1 via2} 106.35 94.45 106.85 94.85 0
    core_paint metal3 106.3 6.4 106.9 94.9

    # Label the ports
    core_pin vdd metal3 1 0 [expr {$height - 6}] $width $height
    core_pin vss metal3 2 0 0 $width 6
    core_pin rail metal4 3 0 17 $width 37
    set index 4
    foreach {net x} {refp 26.6 vbn 6.6 bleed_hold 106 pd 2.6 ota_out 47.8 bleed_gate 38.8} {
        core_pin $net metal2 $index $x 0 [expr {$x + 1}] 1
        incr index
    }
}

# Core

# Draw one rail capacitor unit of 73 by 73 um with its corner at x y
# The kit's generator stops at 30 um, so the unit is painted with the generator's own layers and
# enclosures: Metal5 plate 0.6 um beyond the MIM, top-plate contact 0.2 um inside it.
proc core_mim {x y} {
    core_paint metal5 $x $y [expr {$x + 74.2}] [expr {$y + 74.2}]
    core_paint mimcap [expr {$x + 0.6}] [expr {$y + 0.6}] [expr {$x + 73.6}] [expr {$y + 73.6}]
    core_paint mimcapcontact [expr {$x + 0.8}] [expr {$y + 0.8}] \
        [expr {$x + 73.4}] [expr {$y + 73.4}]
}

proc core_draw {} {
    units microns
    snap internal
    slices_draw
    loop_draw
    load sa_core
    units microns

    # Parts: slices left, bleed loop right, 14 um apart for the rail riser and the vdd link
    set loop_x 188.0
    box values 0 0 0 0
    getcell slices child 0 0 parent 0 0
    identify slices
    box values 0 0 0 0
    getcell loop child 0 0 parent $loop_x 0
    identify loop
    select clear
    set right [expr {$loop_x + 112.0}]

    # Join the rail and vss straps across the gap
    core_paint metal4 174 17.6 $loop_x 26.6
    core_paint metal3 174 0 $loop_x 6

    # Feed the hold inverter's vdd from the slices' vdd strap, along the slices' side of the gap
    core_paint metal3 174 36.6 177 45.6
    core_paint metal3 175 36.6 177 103.5
    core_paint metal3 175 97.5 $loop_x 103.5

    # Rail capacitor: 15 units on a 76 um pitch above the parts, the top-right place left empty
    set base 108.5
    set pitch 76.0
    set units_drawn 0
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            if {$row == 3 && $column == 3} { continue }
            core_mim [expr {$column * $pitch}] [expr {$base + $row * $pitch}]
            incr units_drawn
        }
    }

    # Join the bottom plates on Metal5 and the top plates on TopMetal1
    for {set row 0} {$row < 4} {incr row} {
        set y [expr {$base + $row * $pitch + 32.1}]
        set columns [expr {$row == 3 ? 3 : 4}]
        core_paint metal5 0 $y [expr {($columns - 1) * $pitch + 74.2}] [expr {$y + 10}]
    }
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$column * $pitch + 32.1}]
        set rows [expr {$column == 3 ? 3 : 4}]
        core_paint metal5 $x $base [expr {$x + 10}] [expr {$base + ($rows - 1) * $pitch + 74.2}]
    }
    core_paint metal6 0.8 [expr {$base + 0.8}] [expr {3 * $pitch + 73.4}] \
        [expr {$base + 2 * $pitch + 75.2}]
    core_paint metal6 0.8 [expr {$base + 2 * $pitch + 0.8}] [expr {2 * $pitch + 73.4}] \
        [expr {$base + 3 * $pitch + 73.4}]

    # Bring the rail up to the top plates through the gap
    core_paint metal5 180 17.6 187 26.6
    core_vias via4 180 17.6 187 26.6
    core_vias via5 180 17.6 187 26.6 1.0
    core_paint metal6 180 17.6 187 [expr {$base + 10}]

    # Bring vss up to the bottom plates at both ends
    foreach {x1 x2} [list 0.5 5.5 [expr {$right - 5.5}] [expr {$right - 0.5}]] {
        core_paint metal4 $x1 0.5 $x2 5.5
        core_vias {via3 via4} $x1 0.5 $x2 5.5
        core_paint metal5 $x1 0.5 $x2 [expr {$base + 10}]
    }

    # Label the ports in the schematic's order
    set index 1
    core_pin vdd metal3 $index 10 40 14 44
    core_pin vss metal3 [incr index] 10 1 14 5
    core_pin rail metal4 [incr index] 176 19 179 25
    foreach {net x1 x2} [list refp [expr {$loop_x + 26.6}] [expr {$loop_x + 27.6}] \
                            vbp 0 1 vbc 0 1 vbn [expr {$loop_x + 6.6}] [expr {$loop_x + 7.6}]] {
        set y1 [expr {$net eq "vbp" ? 33.525 : ($net eq "vbc" ? 6.4 : 0)}]
        core_pin $net metal2 [incr index] $x1 $y1 $x2 [expr {$y1 + 1}]
    }
    for {set i 0} {$i < 16} {incr i} {
        set x [expr {7.3 + 10 * $i}]
        core_pin s$i metal2 [incr index] $x 0 [expr {$x + 1}] 1
    }
    foreach {net x} [list bleed_hold [expr {$loop_x + 106}] pd [expr {$loop_x + 2.6}] \
                         boost 167.3 ota_out [expr {$loop_x + 47.8}] \
                         bleed_gate [expr {$loop_x + 38.8}]] {
        core_pin $net metal2 [incr index] $x 0 [expr {$x + 1}] 1
    }
    puts "layout: $units_drawn rail capacitor units, $index ports"
}

# Draw, save and write the GDS
core_draw
select top cell
writeall force
gds write sa_core.gds
puts "layout: wrote sa_core.gds"
quit -noprompt
