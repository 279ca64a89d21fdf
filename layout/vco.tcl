# oscillator and converter, the drawn block vco
# make layout runs this in build/layout with magic -dnull and writes vco.gds there
# coordinates in um; every device comes from the kit's generators in sky130A.tcl

proc area {x0 y0 x1 y1} { box ${x0}um ${y0}um ${x1}um ${y1}um }

proc rect {layer x0 y0 x1 y1} { area $x0 $y0 $x1 $y1; paint $layer }

proc mcon_at {x y} { area [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]; sky130::mcon_draw }
proc via1_at {x y} { area [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]; sky130::via1_draw }
proc via2_at {x y} { area [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]; sky130::via2_draw }
proc via3_at {x y} { area [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]; sky130::via3_draw }

# two by two cuts where a bias current passes
proc via1_pad {x y} { area [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]; sky130::via1_draw }
proc via2_pad {x y} { area [expr {$x-0.34}] [expr {$y-0.34}] [expr {$x+0.34}] [expr {$y+0.34}]; sky130::via2_draw }
proc via3_pad {x y} { area [expr {$x-0.36}] [expr {$y-0.36}] [expr {$x+0.36}] [expr {$y+0.36}]; sky130::via3_draw }

# a generated device, its guard-ring centre line starting at (x, y)
proc device {inst type x y args} {
    area $x $y $x $y
    magic::gencell sky130::$type $inst {*}$args
}

# each pin's use and direction for the LEF
set pin_kinds {
    vdd {power inout} vss {ground inout} vring {power inout}
    vctl {analog input} ipump {analog output} dmir {analog inout}
    en {signal input} band0 {signal input} band1 {signal input} band2 {signal input}
    on0 {signal inout} on1 {signal inout} on2 {signal inout}
    outp {signal output} outn {signal output}
}

proc pin {name layer x0 y0 x1 y1} {
    global pin_kinds
    if {![dict exists $pin_kinds $name]} { error "pin $name has no use and direction" }
    lassign [dict get $pin_kinds $name] use class
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
    port use $use
    port class $class
}

proc fresh {name} {
    load $name -silent
    select top cell
    erase *
    catch {select area; delete}
}

proc draw_vco_conv {} {
    set pitch 14.4
    # bus centre lines in unit coordinates, bottom to top
    set bus_y {en 81.9 on0 83.3 on1 84.7 on2 86.1 vctl 87.5 ipump 89.0 dmir 90.6}

    # one unit: pump nfet and ten copies of it for the ring, eleven resistor segments, two switches
    fresh vco_unit
    rect metal2 0 0 $pitch 2.0
    device xmsr sky130_fd_pr__nfet_01v8 5.7 3.0 w 5 l 0.15 nf 2 ;# ring switch, two fingers
    device xmsp sky130_fd_pr__nfet_01v8 11.0 3.0 w 1 l 0.15 nf 1 ;# pump switch
    device xr sky130_fd_pr__res_high_po_0p69 0 11.5 w 0.69 l 24.4 nx 11 ;# p p p p p r p p p p p
    device xmnp sky130_fd_pr__nfet_01v8_lvt 0.3 44.0 w 16 l 0.5 nf 1 ;# pump nfet, one finger
    # ring nfet: the pump's finger ten times over, each in its own tap ring as the pump is,
    # so every finger has the pump's diffusion lengths (stress terms never reach the extraction)
    set copies {}
    for {set k 0} {$k < 10} {incr k} {
        set gx [expr {3.65 + 1.93 * ($k % 5)}]
        set gy [expr {44.0 + 17.57 * ($k / 5)}]
        device xmnr$k sky130_fd_pr__nfet_01v8_lvt $gx $gy w 16 l 0.5 nf 1
        lappend copies [expr {$gx + 0.965}] [expr {$gy + 8.785}]
    }

    # nwell between the isolated p-wells
    rect nwell 2.495 42.7 3.385 80.8
    rect nwell 13.565 42.7 14.435 80.8

    # ring switch: sources to vss, drain to ring segment
    foreach x {6.27 7.23} {
        via1_at $x 4.1
        via1_at $x 4.55
        rect metal2 [expr {$x - 0.13}] 1.0 [expr {$x + 0.13}] 4.7
    }
    rect li 5.7 6.0 6.3 6.4
    rect li 7.2 6.0 7.8 6.4
    via1_at 6.75 7.95
    via1_at 6.75 8.4
    rect metal2 6.62 7.8 6.89 13.0
    via1_at 6.76 12.45
    via1_at 6.76 12.85

    # pump switch: source to vss, drain to pump chain end
    via1_at 11.57 4.05
    rect metal2 11.44 1.0 11.70 4.2
    rect li 11.0 4.1 11.55 4.5
    via1_at 12.01 4.55
    rect metal2 11.88 4.4 12.14 39.68
    rect metal2 11.88 39.32 12.74 39.68
    via1_at 12.61 39.5

    # switch gates, looped around the ring switch
    rect metal1 6.365 2.4 6.655 3.625
    rect metal1 6.845 8.945 7.135 10.4
    rect metal1 6.845 10.1 8.3 10.4
    rect metal1 8.0 2.4 8.3 10.4
    rect metal1 11.645 2.4 11.935 3.625
    rect metal1 11.645 4.945 11.935 5.3
    rect metal1 6.365 2.4 13.48 2.7
    via1_at 13.3 2.55
    rect metal2 13.15 2.4 13.45 [expr {[dict get $bus_y on2] + 0.4}]

    # pump chain in series, skipping the ring segment
    foreach {a b} {0 1 2 3 7 8 9 10} {
        rect metal1 [expr {0.615 + 1.17 * $a}] 12.095 [expr {1.205 + 1.17 * $b}] 14.2
    }
    foreach {a b} {1 2 3 4 6 7 8 9} {
        rect metal1 [expr {0.615 + 1.17 * $a}] 38.49 [expr {1.205 + 1.17 * $b}] 40.595
    }
    via1_at 5.59 13.85
    via1_at 7.93 13.85
    rect metal2 5.46 13.67 8.06 14.03

    # pump nfet: source and body to chain top, drain and gate up
    foreach y {47.0 52.0 57.0} { rect li 0.3 $y 0.85 [expr {$y + 0.4}] }
    via1_at 0.91 39.5
    via1_at 0.87 45.2
    rect metal2 0.74 39.32 1.04 45.38
    via1_at 1.66 60.3
    rect metal2 1.51 60.12 1.81 [expr {[dict get $bus_y ipump] + 0.5}]
    rect metal1 1.035 60.945 1.495 62.0
    rect metal1 0.4 61.7 1.495 62.0
    via1_at 0.55 61.85
    rect metal2 0.40 61.67 0.70 [expr {[dict get $bus_y vctl] + 0.4}]

    # ring nfet copies: source and body tied as the pump's, drains up to dmir,
    # gates joined across the shared tap row and up to vctl
    foreach {cx cy} $copies {
        foreach dy {-5.785 -0.785 4.215} {
            rect li [expr {$cx - 0.965}] [expr {$cy + $dy}] [expr {$cx - 0.415}] [expr {$cy + $dy + 0.4}]
        }
        via1_at [expr {$cx + 0.395}] [expr {$cy + 7.515}]
        rect metal1 [expr {$cx - 0.23}] 60.945 [expr {$cx + 0.23}] 62.195
        if {$cy < 60} { via1_at [expr {$cx - 0.395}] [expr {$cy - 7.585}] }
    }
    rect metal2 4.07 45.02 12.09 45.38
    via1_at 6.76 39.5
    via1_at 6.76 39.95
    rect metal2 6.63 39.32 6.89 45.38
    foreach y {60.3 77.87} { rect metal2 4.86 [expr {$y - 0.18}] 12.88 [expr {$y + 0.18}] }
    rect metal2 12.45 60.12 12.75 [expr {[dict get $bus_y dmir] + 0.5}]
    rect metal1 4.385 60.945 12.565 61.175
    rect metal1 4.385 61.965 12.565 62.195
    rect metal1 4.385 78.515 12.565 78.745
    rect metal1 4.385 78.515 4.8 79.6
    via1_at 4.6 79.4
    rect metal2 4.45 79.22 4.75 [expr {[dict get $bus_y vctl] + 0.4}]

    # the converter: eleven units in a row over one deep n-well
    fresh vco_conv
    set x0 5.0
    set y0 1.5
    set units 11
    set x1 [expr {$x0 + $units * $pitch}]
    for {set k 0} {$k < $units} {incr k} {
        area [expr {$x0 + $k * $pitch}] $y0 [expr {$x0 + $k * $pitch}] $y0
        getcell vco_unit child 0 0
    }
    set dx0 [expr {$x0 - 1.2}]
    set dx1 [expr {$x1 + 0.5}]
    set dy1 [expr {$y0 + 81.0}]
    area $dx0 [expr {$y0 + 42.5}] $dx1 $dy1
    sky130::deep_nwell_draw
    set top [expr {$y0 + 95.2}]
    set right [expr {$dx1 + 1.2}]
    area 0 0 $right $top
    sky130::subconn_guard_draw

    # vss: bus ends, strap up the left side, ties to the tap ring
    rect metal2 1.0 $y0 $x0 [expr {$y0 + 2.0}]
    rect metal2 $x1 $y0 [expr {$right - 0.3}] [expr {$y0 + 2.0}]
    rect metal2 1.0 $y0 3.0 [expr {$top - 0.3}]
    foreach x [list 1.3 [expr {$right - 1.3}]] {
        rect li $x -0.085 [expr {$x + 1.0}] 2.8
        foreach dx {0.25 0.75} {
            mcon_at [expr {$x + $dx}] 2.5
            via1_at [expr {$x + $dx}] 2.5
        }
    }
    foreach y {30.0 60.0 90.0} {
        rect li 0 [expr {$y - 0.3}] 1.7 [expr {$y + 0.3}]
        mcon_at 1.4 $y
        via1_at 1.4 $y
    }

    # met3 buses over the row
    foreach {net y} $bus_y {
        set h [expr {$net in {ipump dmir} ? 0.5 : 0.4}]
        rect metal3 $x0 [expr {$y0 + $y - $h}] $x1 [expr {$y0 + $y + $h}]
    }
    set ons {en en en en on0 on1 on1 on2 on2 on2 on2}
    for {set k 0} {$k < $units} {incr k} {
        set ux [expr {$x0 + $k * $pitch}]
        via2_at [expr {$ux + 0.55}] [expr {$y0 + [dict get $bus_y vctl]}]
        via2_at [expr {$ux + 4.6}] [expr {$y0 + [dict get $bus_y vctl]}]
        via2_at [expr {$ux + 1.66}] [expr {$y0 + [dict get $bus_y ipump]}]
        via2_at [expr {$ux + 12.6}] [expr {$y0 + [dict get $bus_y dmir]}]
        via2_at [expr {$ux + 13.3}] [expr {$y0 + [dict get $bus_y [lindex $ons $k]]}]
    }

    # pins along the top edge, each joined to its bus in met2
    set py [expr {$top - 0.9}]
    foreach {net k} {vctl 1 ipump 2 dmir 3 en 5 on0 6 on1 7 on2 8} {
        set px [expr {$x0 + $k * $pitch + 10.75}]
        set by [expr {$y0 + [dict get $bus_y $net]}]
        rect metal2 [expr {$px - 0.4}] [expr {$by - 0.4}] [expr {$px + 0.4}] [expr {$py + 0.4}]
        via2_pad $px $by
        via2_pad $px $py
        pin $net metal3 [expr {$px - 0.6}] [expr {$py - 0.6}] [expr {$px + 0.6}] [expr {$py + 0.6}]
    }
    set px [expr {$x0 + 10 * $pitch + 10.75}]
    set ny [expr {$dy1 + 0.03}]
    rect metal2 [expr {$px - 0.15}] $ny [expr {$px + 0.15}] $py
    mcon_at $px $ny
    via1_at $px $ny
    via2_at $px $py
    pin vdd metal3 [expr {$px - 0.6}] [expr {$py - 0.6}] [expr {$px + 0.6}] [expr {$py + 0.6}]
    via2_at 2.0 $py
    pin vss metal3 1.4 [expr {$py - 0.6}] 2.6 [expr {$py + 0.6}]
}

proc draw_vco_bias {} {
    fresh vco_bias

    # outer ring centre line, mirror and gate row origins
    set rx0 0.3
    set ry0 0.3
    set rx1 41.6
    set ry1 63.0
    set xm 1.6
    set ym 10.4
    set xa 1.6
    set gy 4.6
    set pitch 10.36
    set xend [expr {$xa + 2.58 + 2 * $pitch + 9.86}]

    # substrate tap ring
    area $rx0 $ry0 $rx1 $ry1
    sky130::subconn_guard_draw

    # mirror in two halves of 12 fingers, each with a dummy at both ends.
    # one ringed row of 24 leaves its middle fingers over 15 um from an n-tap (LU.3).
    foreach h {0 1} {
        set xh [expr {$xm + 19.8 * $h}]
        device xmirror$h sky130_fd_pr__pfet_01v8_lvt $xh $ym w 50 l 1 nf 14

        # gate bar, tied to the drains of pair 3 or 8
        rect metal1 [expr {$xh + 2.025}] [expr {$ym + 0.395}] [expr {$xh + 17.175}] [expr {$ym + 0.625}]
        set x [expr {$xh + 0.455 + 1.29 * ($h == 0 ? 8 : 6)}]
        rect metal1 $x [expr {$ym + 0.395}] [expr {$x + 0.23}] [expr {$ym + 0.83}]
        rect metal1 [expr {$xh + 1.95}] [expr {$ym - 0.95}] [expr {$xh + 2.75}] [expr {$ym + 0.625}]
        via1_pad [expr {$xh + 2.35}] [expr {$ym - 0.55}]

        # dummies and guard ring on vdd through the end columns
        rect metal1 [expr {$xh - 0.115}] [expr {$ym + 0.395}] [expr {$xh + 0.685}] [expr {$ym + 50.83}]
        rect metal1 [expr {$xh + 0.455}] [expr {$ym + 0.395}] [expr {$xh + 1.695}] [expr {$ym + 0.625}]
        rect metal1 [expr {$xh + 18.515}] [expr {$ym + 0.395}] [expr {$xh + 19.315}] [expr {$ym + 50.83}]
        rect metal1 [expr {$xh + 17.505}] [expr {$ym + 0.395}] [expr {$xh + 18.745}] [expr {$ym + 0.625}]
        for {set y [expr {$ym + 1.0}]} {$y < $ym + 50.6} {set y [expr {$y + 1.0}]} {
            mcon_at $xh $y
            mcon_at [expr {$xh + 19.2}] $y
        }
    }

    # join the two wells across the ring gap
    rect nwell [expr {$xm + 19.4}] [expr {$ym - 0.265}] [expr {$xm + 19.6}] [expr {$ym + 51.925}]

    # vdd straps on every source column
    foreach y0 {46.0 48.5} {
        rect metal2 [expr {$xm + 0.2}] [expr {$ym + $y0}] [expr {$xm + 38.8}] [expr {$ym + $y0 + 2.0}]
        foreach h {0 1} {
            foreach c {0 1 3 5 7 9 11 13 14} {
                for {set k 0} {$k < 4} {incr k} {
                    via1_at [expr {$xm + 19.8 * $h + 0.57 + 1.29 * $c}] [expr {$ym + $y0 + 0.3 + 0.45 * $k}]
                }
            }
        }
    }

    # vring straps on the ten outer drain pairs
    foreach y0 {20.0 28.0} {
        rect metal2 [expr {$rx0 + 0.1}] [expr {$ym + $y0}] [expr {$xm + 38.6}] [expr {$ym + $y0 + 2.0}]
        foreach p {0 1 2 4 5 6 7 9 10 11} {
            set x [expr {$xm + 19.8 * ($p / 6) + 0.57 + 1.29 * (2 * ($p % 6) + 2)}]
            for {set k 0} {$k < 4} {incr k} {
                via1_at $x [expr {$ym + $y0 + 0.3 + 0.45 * $k}]
            }
        }
        for {set k 0} {$k < 4} {incr k} {
            foreach x {0.75 1.25} {
                via2_at $x [expr {$ym + $y0 + 0.35 + 0.45 * $k}]
            }
        }
    }
    pin vring metal3 [expr {$rx0 + 0.1}] [expr {$ym + 20.0}] [expr {$rx0 + 1.3}] [expr {$ym + 30.0}]

    # vdd pin over both straps
    set xv 10.5
    foreach y0 {46.0 48.5} {
        for {set k 0} {$k < 4} {incr k} {
            foreach dx {0.4 1.0 1.6} {
                via2_at [expr {$xv + $dx}] [expr {$ym + $y0 + 0.35 + 0.45 * $k}]
            }
        }
    }
    pin vdd metal3 $xv [expr {$ym + 46.0}] [expr {$xv + 2.0}] [expr {$ry1 - 0.2}]

    # mirror guard ring to the gate row vdd rail
    foreach x {12.0 26.0 36.0} {
        rect metal1 $x [expr {$gy + 3.195}] [expr {$x + 0.4}] [expr {$ym + 0.145}]
        mcon_at [expr {$x + 0.2}] $ym
    }

    # dmir from both gate bars down to its pin
    set xd [expr {$xa + 0.57}]
    rect metal2 [expr {$xd - 0.4}] [expr {$ym - 0.95}] [expr {$xm + 22.55}] [expr {$ym - 0.15}]
    via2_pad $xd [expr {$ym - 0.55}]
    rect metal3 [expr {$xd - 0.4}] 1.0 [expr {$xd + 0.4}] [expr {$ym - 0.15}]
    pin dmir metal3 [expr {$xd - 0.6}] 0.4 [expr {$xd + 0.6}] 1.6

    # off switch
    device xoff sky130_fd_pr__pfet_01v8 $xa $gy w 0.84 l 0.15 nf 1
    rect li [expr {$xa + 1.08}] [expr {$gy + 0.9}] [expr {$xa + 1.51}] [expr {$gy + 1.5}]
    via1_at $xd [expr {$gy + 1.2}]
    via2_at $xd [expr {$gy + 1.2}]
    via1_at [expr {$xa + 0.79}] [expr {$gy + 1.99}]
    rect metal2 [expr {$xa + 0.66}] [expr {$gy + 1.99}] [expr {$xa + 0.92}] [expr {$gy + 4.5}]
    rect metal1 [expr {$xa + 0.2}] [expr {$gy + 2.355}] [expr {$xa + 1.4}] [expr {$gy + 3.485}]
    foreach dx {0.45 0.9} { mcon_at [expr {$xa + $dx}] [expr {$gy + 2.5}] }
    rect metal1 [expr {$xa + 0.585}] [expr {$gy + 0.395}] [expr {$xa + 0.995}] [expr {$gy + 0.625}]

    # gate row rails
    rect metal1 $xa [expr {$gy - 0.145}] $xend [expr {$gy + 0.145}]
    rect metal1 $xa [expr {$gy + 3.195}] $xend [expr {$gy + 3.485}]

    # en track and its pin
    set xe 5.5
    rect metal2 [expr {$xa + 0.66}] [expr {$gy + 4.2}] [expr {$xa + 2.58 + 2 * $pitch + 2.73}] [expr {$gy + 4.5}]
    via2_at $xe [expr {$gy + 4.35}]
    rect metal3 [expr {$xe - 0.3}] 1.0 [expr {$xe + 0.3}] [expr {$gy + 4.55}]
    pin en metal3 [expr {$xe - 0.6}] 0.4 [expr {$xe + 0.6}] 1.6

    # three enable gates
    for {set k 0} {$k < 3} {incr k} {
        set xg [expr {$xa + 2.58 + $k * $pitch}]
        set xn [expr {$xg + 3.1}]
        set xp [expr {$xg + 5.7}]
        set xi [expr {$xg + 8.28}]
        device xnand_n$k sky130_fd_pr__nfet_01v8 $xg $gy w 0.84 l 0.15 nf 2
        device xnand_p$k sky130_fd_pr__pfet_01v8 $xn $gy w 0.84 l 0.15 nf 2
        device xinv_p$k sky130_fd_pr__pfet_01v8 $xp $gy w 1.68 l 0.15 nf 1
        device xinv_n$k sky130_fd_pr__nfet_01v8 $xi $gy w 0.84 l 0.15 nf 1

        # supply columns to their rings
        rect li [expr {$xg + 1.6}] [expr {$gy + 0.9}] [expr {$xg + 2.03}] [expr {$gy + 1.5}]
        rect li [expr {$xn + 0.07}] [expr {$gy + 0.9}] [expr {$xn + 0.5}] [expr {$gy + 1.5}]
        rect li [expr {$xn + 1.6}] [expr {$gy + 0.9}] [expr {$xn + 2.03}] [expr {$gy + 1.5}]
        rect li [expr {$xp + 1.08}] [expr {$gy + 1.2}] [expr {$xp + 1.51}] [expr {$gy + 2.2}]
        rect li [expr {$xi + 1.08}] [expr {$gy + 0.9}] [expr {$xi + 1.51}] [expr {$gy + 1.5}]

        # rings to the rails
        foreach dx {0.5 1.05 1.6} { mcon_at [expr {$xg + $dx}] $gy }
        foreach dx {0.5 1.05} { mcon_at [expr {$xi + $dx}] $gy }
        foreach dx {0.5 1.05} { mcon_at [expr {$xp + $dx}] [expr {$gy + 3.34}] }
        rect metal1 [expr {$xn + 0.3}] [expr {$gy + 2.355}] [expr {$xn + 1.9}] [expr {$gy + 3.485}]
        foreach dx {0.6 1.05 1.6} { mcon_at [expr {$xn + $dx}] [expr {$gy + 2.5}] }

        # band input
        rect metal1 [expr {$xg + 0.665}] [expr {$gy + 0.395}] [expr {$xn + 0.955}] [expr {$gy + 0.625}]
        set xb [expr {$xg + 2.6}]
        via1_at $xb [expr {$gy + 0.51}]
        via2_at $xb [expr {$gy + 0.51}]
        pin band$k metal3 [expr {$xb - 0.3}] [expr {$gy + 0.3}] [expr {$xb + 0.3}] [expr {$gy + 0.72}]

        # en input
        rect metal1 [expr {$xg + 1.145}] [expr {$gy + 1.83}] [expr {$xn + 1.435}] [expr {$gy + 2.03}]
        via1_at $xb [expr {$gy + 1.93}]
        rect metal2 [expr {$xb - 0.13}] [expr {$gy + 1.93}] [expr {$xb + 0.13}] [expr {$gy + 4.5}]

        # nand output to the inverter
        via1_at [expr {$xg + 0.57}] [expr {$gy + 1.2}]
        via1_at [expr {$xn + 1.05}] [expr {$gy + 1.25}]
        rect metal2 [expr {$xg + 0.44}] [expr {$gy + 1.07}] [expr {$xg + 5.58}] [expr {$gy + 1.38}]
        rect metal2 [expr {$xg + 5.32}] [expr {$gy + 1.07}] [expr {$xg + 5.58}] [expr {$gy + 2.96}]
        via1_at [expr {$xg + 5.45}] [expr {$gy + 2.83}]
        rect metal1 [expr {$xg + 5.27}] [expr {$gy + 2.715}] [expr {$xi + 0.935}] [expr {$gy + 2.945}]
        rect metal1 [expr {$xi + 0.645}] [expr {$gy + 1.785}] [expr {$xi + 0.935}] [expr {$gy + 2.945}]

        # unused gate pads widened for metal area
        foreach x [list $xp $xi] {
            rect metal1 [expr {$x + 0.585}] [expr {$gy + 0.395}] [expr {$x + 0.995}] [expr {$gy + 0.625}]
        }

        # output down to its pin
        via1_at [expr {$xp + 0.57}] [expr {$gy + 1.2}]
        via1_at [expr {$xi + 0.57}] [expr {$gy + 1.2}]
        rect metal2 [expr {$xp + 0.44}] [expr {$gy + 1.07}] [expr {$xi + 0.7}] [expr {$gy + 1.33}]
        set xo [expr {$xg + 7.78}]
        rect metal2 [expr {$xo - 0.13}] 1.0 [expr {$xo + 0.13}] [expr {$gy + 1.33}]
        via2_at $xo 1.0
        pin on$k metal3 [expr {$xo - 0.6}] 0.4 [expr {$xo + 0.6}] 1.6
    }

    # vss pin and rail ties to the outer ring
    set xs 17.0
    foreach x [list 9.4 $xs 30.0] {
        rect metal1 [expr {$x - 0.3}] [expr {$ry0 - 0.145}] [expr {$x + 0.3}] [expr {$gy + 0.145}]
        foreach dx {-0.2 0.2} { mcon_at [expr {$x + $dx}] $ry0 }
    }
    via1_at $xs 1.0
    via2_at $xs 1.0
    pin vss metal3 [expr {$xs - 0.6}] 0.4 [expr {$xs + 0.6}] 1.6
}

proc draw_vco_ring {} {
    fresh vco_ring
    set pitch 4.68
    set yp 14.95
    set track {outn 11.05 an 12.05 ap 13.05 outp 14.05}

    # half stage wiring, left-hand form in local x; a right-hand half is its mirror
    set wires {
        met1 0.245 1.145 0.575 9.925
        met1 0.245 1.145 2.245 1.375
        met1 0.245 9.695 2.725 9.925
        met1 1.475 9.695 1.765 15.58
        met1 0.72 15.35 2.78 15.58
        met1 4.105 1.145 4.435 9.925
        met1 2.915 1.145 4.435 1.375
        met1 3.395 9.695 4.435 9.925
        met1 3.395 9.695 3.685 15.58
        met1 3.08 15.35 3.96 15.58
        met2 1.2 8.45 3.48 9.25
        met2 1.0 16.05 3.68 16.85
        met2 2.14 8.45 2.54 16.85
    }
    set cuts {
        0.9 2.05 2.65 1.86 2.05 2.65 2.82 2.05 2.65 3.78 2.05 2.65
        1.38 8.55 9.15 2.34 8.55 9.15 3.30 8.55 9.15
        1.16 16.15 16.75 2.34 16.15 16.75 3.52 16.15 16.75
        0.57 30.55 31.15 1.75 30.55 31.15 2.93 30.55 31.15 4.11 30.55 31.15
    }

    # half stages: output, main gate, latch gate
    foreach {k side drain main latch} {
        0 l outn ap outp
        1 l an outn ap
        2 r ap outp an
        3 r outp an outn
    } {
        set x0 [expr {0.98 + $k * $pitch}]
        device pa$k sky130_fd_pr__pfet_01v8 $x0 $yp w 16 l 0.3 nf 6 topc 0 ;# main 64 um and latch 32 um, gates contacted toward the tracks
        device na$k sky130_fd_pr__nfet_01v8_lvt [expr {$x0 + 0.33}] 0.75 w 8 l 0.15 nf 6 ;# main 32 um and latch 16 um
        rect li [expr {$x0 + 1.0}] 0.15 [expr {$x0 + 3.68}] 0.75
        if {$side eq "r"} {
            select cell na$k
            sideways
            select clear
        }
        foreach {layer a y0 b y1} $wires {
            if {$side eq "r"} {
                rect $layer [expr {$x0 + $pitch - $b}] $y0 [expr {$x0 + $pitch - $a}] $y1
            } else {
                rect $layer [expr {$x0 + $a}] $y0 [expr {$x0 + $b}] $y1
            }
        }
        foreach {x y0 y1} $cuts {
            set xc [expr {$x0 + $x}]
            area [expr {$xc - 0.13}] $y0 [expr {$xc + 0.13}] $y1
            sky130::via1_draw
        }
        foreach {x net} [list 2.34 $drain 1.62 $main 3.54 $latch] {
            if {$side eq "r"} {set x [expr {$pitch - $x}]}
            set xc [expr {$x0 + $x}]
            set yc [dict get $track $net]
            if {$net ne $drain} {via1_at $xc $yc}
            via2_at $xc $yc
        }
    }

    # ring node tracks
    rect met3 1.48 10.85 16.36 11.25
    rect met3 7.8 11.85 18.28 12.25
    rect met3 2.4 12.85 12.88 13.25
    rect met3 4.32 13.85 19.2 14.25
    rect met3 1.48 10.85 1.88 31.95
    rect met3 18.8 13.85 19.2 31.95

    # vss rails and substrate ring
    area 0.18 0.15 20.5 33.06
    sky130::subconn_guard_draw
    foreach {a b c d} {0.38 0.065 20.3 0.235 0.38 32.975 20.3 33.145} {
        area $a $b $c $d
        sky130::mcon_draw
    }
    foreach {a b c d} {0.095 0.45 0.265 32.76 20.415 0.45 20.585 32.76} {
        area $a $b $c $d
        sky130::mcon_draw vert
    }
    rect met1 0.03 0 20.65 0.3
    rect met1 0.03 32.91 20.65 33.21
    rect met1 0.03 0 0.33 33.21
    rect met1 20.35 0 20.65 33.21
    rect met2 0.03 0.0 20.65 2.75 ;# source band, the whole ring current
    foreach x {0.18 20.5} {
        area [expr {$x - 0.13}] 2.05 [expr {$x + 0.13}] 2.65
        sky130::via1_draw
    }

    # vring rails and well ties; the strap carries the whole ring current
    rect met2 0.98 30.45 21.5 32.55
    rect met2 18.9 3.75 21.5 32.55
    area 1.28 32.175 19.4 32.345
    sky130::mcon_draw
    rect met1 1.18 32.08 19.5 32.44
    area 1.28 32.13 19.4 32.39
    paint via1

    # internal ring nodes
    area 2.5 10.25 2.7 10.45
    label ap FreeSans 0.2 0 0 0 c met1
    area 17.98 10.25 18.18 10.45
    label an FreeSans 0.2 0 0 0 c met1

    # supplies: via2 arrays at 0.48 ma a cut under met3 plates for the block's met4
    for {set y 4.1} {$y < 8.8} {set y [expr {$y + 0.4}]} {
        foreach x {19.5 19.9 20.3 20.7 21.1} { via2_at $x $y }
    }
    pin vring met3 19.2 3.2 21.5 9.0
    for {set x 1.0} {$x < 18.3} {set x [expr {$x + 0.8}]} {
        foreach y {0.6 1.4} { via2_at $x $y }
    }
    pin vss met3 0.5 0.15 18.5 2.1
    pin outp met3 18.4 31.95 19.6 33.15
    pin outn met3 1.08 31.95 2.28 33.15
}

# one met3 track across the channel, met4 drops to each met3 pin
proc channel {track pins} {
    set xs {}
    foreach {x y} $pins {
        rect m4 [expr {$x - 0.4}] [expr {min($y, $track) - 0.4}] [expr {$x + 0.4}] [expr {max($y, $track) + 0.4}]
        via3_pad $x $y
        via3_pad $x $track
        lappend xs $x
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {$track - 0.4}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [expr {$track + 0.4}]
}

proc place {cell x y} {
    area $x $y $x $y
    getcell $cell child 0 0
}

draw_vco_conv
draw_vco_bias
draw_vco_ring
fresh vco

# converter row below, ring and mirror above a routing channel;
# every pin on met4 at the edge: supplies, vctl, ipump and en left, the rest at the top
set pin_y 95.8
set row_y 109.0
set ring_x 30.0
# the ring against the top edge, so its outputs reach their pins without a long wire
set ring_y 142.5
set bias_x 60.0
set x_left -3.5
set x_right 168.8
set y_bottom -3.5
set y_top [expr {$row_y + 68.5}]
place vco_conv 0 0
place vco_ring $ring_x $ring_y
place vco_bias $bias_x $row_y

# via3 cuts at 0.4 um pitch over the box, met3 and met4 plates under and over them
proc via3_array {x0 y0 x1 y1} {
    for {set x [expr {$x0 + 0.3}]} {$x < $x1 - 0.25} {set x [expr {$x + 0.4}]} {
        for {set y [expr {$y0 + 0.3}]} {$y < $y1 - 0.25} {set y [expr {$y + 0.4}]} { via3_at $x $y }
    }
    rect m3 $x0 $y0 $x1 $y1
    rect m4 $x0 $y0 $x1 $y1
}

# channel tracks between the converter and the mirror's gates
set bias_pin_y [expr {$row_y + 1.0}]
set k 0
foreach {net conv_x bias_dx} {dmir 58.95 2.17 en 87.75 5.5 on0 102.15 11.96 on1 116.55 22.32 on2 130.95 32.68} {
    set track [expr {98.8 + 1.6 * $k}]
    channel $track [list $conv_x $pin_y [expr {$bias_x + $bias_dx}] $bias_pin_y]
    incr k
}
set vss_track [expr {98.8 + 1.6 * $k}]
channel $vss_track [list 2.0 $pin_y [expr {$bias_x + 17.0}] $bias_pin_y]

# en: its track out to the left edge
set en_y [expr {98.8 + 1.6}]
rect m3 -1.4 [expr {$en_y - 0.4}] 65.5 [expr {$en_y + 0.4}]
via3_at -1.0 $en_y
pin en m4 $x_left [expr {$en_y - 0.4}] -0.6 [expr {$en_y + 0.4}]

# vctl and ipump from the converter's buses out to the left edge
foreach {net y} {vctl 89.0 ipump 90.5} {
    via3_at 5.4 $y
    pin $net m4 $x_left [expr {$y - 0.4}] 5.8 [expr {$y + 0.4}]
}

# vss: ring plate and converter strap to one met4 pin at the left edge
set vss_y0 [expr {$ring_y + 0.15}]
set vss_y1 [expr {$ring_y + 2.1}]
via3_array [expr {$ring_x + 0.5}] $vss_y0 [expr {$ring_x + 18.5}] $vss_y1
pin vss m4 $x_left $vss_y0 [expr {$ring_x + 18.5}] $vss_y1
rect m3 1.1 93.4 2.9 96.2
for {set y 93.8} {$y < 96.0} {set y [expr {$y + 0.4}]} {
    foreach x {1.4 2.0 2.6} { via2_at $x $y }
}
via3_array 1.1 93.4 2.9 96.2
rect m4 1.1 93.4 2.9 $vss_y1

# vring: ring strap to the mirror's drains beside it, one met4 plate with via3 arrays at both ends
set ring_vr_x [expr {$ring_x + 19.2}]
set bias_vr_y [expr {$row_y + 30.4}]
via3_array $ring_vr_x [expr {$ring_y + 3.2}] [expr {$ring_x + 21.5}] [expr {$ring_y + 9.0}]
via3_array [expr {$bias_x + 0.4}] $bias_vr_y [expr {$bias_x + 1.6}] [expr {$bias_vr_y + 10.0}]
rect m4 $ring_vr_x [expr {$ring_y + 3.2}] [expr {$bias_x + 1.6}] [expr {$bias_vr_y + 10.0}]

# vdd: top edge down onto the mirror's source straps, and across in met3 to the converter's wells
set bias_vdd_x [expr {$bias_x + 10.5}]
set bias_vdd_y [expr {$row_y + 56.4}]
via3_array $bias_vdd_x $bias_vdd_y [expr {$bias_vdd_x + 2.0}] [expr {$row_y + 62.8}]
pin vdd m4 [expr {$bias_vdd_x - 2.0}] $bias_vdd_y [expr {$bias_vdd_x + 4.0}] $y_top
rect m3 $bias_vdd_x [expr {$row_y + 58.6}] 160.75 [expr {$row_y + 60.6}]
via3_array 158.75 [expr {$row_y + 58.6}] 160.75 [expr {$row_y + 60.6}]
rect m4 158.75 [expr {$pin_y - 0.6}] 160.75 [expr {$row_y + 60.6}]
foreach dx {-0.3 0.3} { via3_at [expr {159.75 + $dx}] $pin_y }

# band inputs: met4 at the edge, down in met3 under the vdd run, and a met4 jumper
# at the gates, so no long wire joins a gate before the last metal (antenna)
set gate_y [expr {$row_y + 4.6 + 0.51}]
set jump_y [expr {$gate_y + 2.0}]
set step_y [expr {$row_y + 57.6}]
foreach {net x} [list band0 [expr {$bias_x + 6.78}] band1 [expr {$bias_x + 17.14}] band2 [expr {$bias_x + 27.5}]] {
    foreach y [list $gate_y $jump_y $step_y] { via3_at $x $y }
    rect m4 [expr {$x - 0.2}] [expr {$gate_y - 0.2}] [expr {$x + 0.2}] [expr {$jump_y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$jump_y - 0.2}] [expr {$x + 0.2}] [expr {$step_y + 0.2}]
    pin $net m4 [expr {$x - 0.2}] [expr {$step_y - 0.2}] [expr {$x + 0.2}] $y_top
}

# ring outputs up to the top edge
foreach {net x} [list outn [expr {$ring_x + 1.68}] outp [expr {$ring_x + 19.0}]] {
    set y [expr {$ring_y + 32.55}]
    via3_at $x $y
    pin $net m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $y_top
}

# substrate tap ring round the block, joined to the converter's, and the outline
area -3.0 -3.0 168.3 [expr {$row_y + 68.0}]
sky130::subconn_guard_draw
rect li 1.0 -3.0 2.0 -0.05
rect boundary $x_left $y_bottom $x_right $y_top
property FIXED_BBOX "[expr {int($x_left * 100)}] [expr {int($y_bottom * 100)}] [expr {int($x_right * 100)}] [expr {int($y_top * 100)}]"

save vco
writeall force
gds write vco.gds
lef write vco -hide
quit -noprompt
