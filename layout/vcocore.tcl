# vcocore for sky130A: the master ring's bias, the ring and the slave line, drawn with the kit's device generators.
# Run in build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/vcocore.tcl


# rowcell: drawing procedures shared by the small row cells

namespace eval ::rowcell {
    namespace export um rect mcon via1 device pin ptap ntap rails supply

    # A row cell's namespace: its outline and rail width, the results of draw, and draw itself,
    # which empties the cell and hands it to the cell's own layout procedure.
    proc setup {cell width height {rail 0.48}} {
        namespace eval ::$cell [list variable width $width]
        namespace eval ::$cell [list variable height $height]
        namespace eval ::$cell [list variable rail $rail]
        namespace eval ::$cell {
            variable size {}
            variable pins {}
            namespace import ::rowcell::*
        }
        proc ::${cell}::draw {} [list ::rowcell::draw $cell]
    }

    proc draw {cell} {
        upvar #0 ::${cell}::size size ::${cell}::pins pins
        upvar #0 ::${cell}::width width ::${cell}::height height
        set pins {}
        load $cell
        box values -100000 -100000 100000 100000
        select area
        delete
        erase *

        # the kit's contact procedures read the box in internal units
        units internal

        ::${cell}::layout $cell $width $height
        set size [list $width $height]
        box values 0 0 0 0
        return $cell
    }

    proc um {value} {
        return [format %.3fum $value]
    }

    proc rect {layer x0 y0 x1 y1} {
        box [um $x0] [um $y0] [um $x1] [um $y1]
        paint $layer
    }

    # mcon (li to met1) centred on x y
    proc mcon {x y {dir vert}} {
        box [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] \
            [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
        sky130::mcon_draw $dir
    }

    # via1 (met1 to met2) centred on x y
    proc via1 {x y} {
        box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] \
            [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
        sky130::via1_draw
    }

    # A kit device in its own subcell of the cell, the centre of its gates placed at x y
    proc device {cell name type x y orient params} {
        set def ${cell}_$name
        set parameters [dict merge [sky130::${type}_defaults] $params]
        load $def
        box -100um -100um 100um 100um
        erase *
        box values 0 0 0 0
        sky130::${type}_draw $parameters
        property library sky130
        property gencell $type
        property parameters $parameters

        # The generator centres the device's outline, not its gates, when a gate contact is left out.
        units microns
        box -100um -100um 100um 100um
        select area [expr {[string match *pfet* $type] ? "pfet" : "nfet"}]
        lassign [select bbox] gx0 gy0 gx1 gy1
        select clear
        units internal
        set gx [expr {($gx0 + $gx1) / 2.0}]
        set gy [expr {($gy0 + $gy1) / 2.0}]

        load $cell
        box [um $x] [um $y] [um $x] [um $y]
        getcell $def $orient child [um $gx] [um $gy]
        identify $name
    }

    # A port of the cell: the whole wire is painted, and its last micron at the cell's edge is
    # the pin, so that pins on the two edges keep well apart.
    proc pin {cell name layer x0 y0 x1 y1 {use signal}} {
        upvar #0 ::${cell}::pins pins ::${cell}::height height
        box [um $x0] [um $y0] [um $x1] [um $y1]
        paint $layer
        if {$use eq "signal"} {
            if {$y0 <= 0} {
                set y1 [expr {min($y1, 1.0)}]
            } else {
                set y0 [expr {max($y0, $height - 1.0)}]
            }
        }
        box [um $x0] [um $y0] [um $x1] [um $y1]
        label $name c $layer
        port make
        port use $use
        port class bidirectional
        set rect {}
        foreach value [list $x0 $y0 $x1 $y1] {
            lappend rect [expr {round($value * 1000) / 1000.0}]
        }
        dict set pins $name [list $layer {*}$rect]
    }

    # substrate tap along the bottom edge, under VSS
    proc ptap {cell} {
        upvar #0 ::${cell}::width width
        rect psd 0.15 0.125 [expr {$width - 0.15}] 0.535
        rect li 0.2 0.245 [expr {$width - 0.2}] 0.415
        for {set x 0.4} {$x < $width - 0.3} {set x [expr {$x + 0.5}]} {
            box [um [expr {$x - 0.085}]] 0.245um [um [expr {$x + 0.085}]] 0.415um
            paint psc
            mcon $x 0.33 horz
        }
    }

    # n-well tap along the top edge, under VDD
    proc ntap {cell} {
        upvar #0 ::${cell}::width width ::${cell}::height height
        set y [expr {$height - 0.4}]
        rect nsd 0.2 [expr {$y - 0.205}] [expr {$width - 0.2}] [expr {$y + 0.205}]
        rect li 0.2 [expr {$y - 0.085}] [expr {$width - 0.2}] [expr {$y + 0.085}]
        for {set x 0.4} {$x < $width - 0.3} {set x [expr {$x + 0.5}]} {
            box [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] \
                [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
            paint nsc
            mcon $x $y horz
        }
    }

    # met1 rails along the bottom and top edges
    proc rails {cell} {
        upvar #0 ::${cell}::width width ::${cell}::height height ::${cell}::rail rail
        rect metal1 0 0 $width $rail
        rect metal1 0 [expr {$height - $rail}] $width $height
    }

    # A rail made a supply port: power on the top edge, ground on the bottom
    proc supply {cell name edge} {
        upvar #0 ::${cell}::width width ::${cell}::height height ::${cell}::rail rail
        if {$edge eq "top"} {
            pin $cell $name metal1 0 [expr {$height - $rail}] $width $height power
        } else {
            pin $cell $name metal1 0 0 $width $rail ground
        }
    }
}


# dcell: symmetric-load delay cell, drawn with the kit's device generators

namespace eval ::dcell {
    variable size {}
    variable pins {}
    variable slices {5 3 4 6}
    variable order {0 1 2 3}

    proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

    proc rect {layer x0 y0 x1 y1} {
        box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
        paint $layer
    }

    # li to met1 contact at a point
    proc mcon {x y} {
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }

    proc via1 {x y} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }

    # horizontal met1 track of height 0.23 centred on y
    proc track {x0 x1 y} {
        rect metal1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
    }

    proc vline {layer x y0 y1 {w 0.17}} {
        rect $layer [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1
    }

    # Place a generated device centred at (xc, yc); returns {x0 x1 y0 y1 pitch}
    # of its diffusion and the strip pitch.
    proc device {tag type w l nf xc yc args} {
        set inst dcell_${tag}
        box 0 0 0 0
        magic::gencell sky130::$type $inst w $w l $l nf $nf m 1 guard 0 \
            topc 0 botc 0 viagate 0 {*}$args
        select cell $inst
        set child [instance list celldef $inst]
        cellname rename $child dcell_dev_${tag}
        lassign [box values] bx0 by0 bx1 by1
        set cx [expr {($bx0 + $bx1) * 0.0025}]
        set cy [expr {($by0 + $by1) * 0.0025}]
        move e [g [expr {$xc - $cx}]]um
        move n [g [expr {$yc - $cy}]]um
        select clear
        set pitch [expr {$l + ($l < 0.2 ? ($nf > 1 ? 0.33 : 0.29) : 0.29)}]
        set half [expr {($nf * $pitch + 0.29) / 2}]
        return [list [expr {$xc - $half}] [expr {$xc + $half}] \
                    [expr {$yc - $w / 2.0}] [expr {$yc + $w / 2.0}] $pitch]
    }

    proc strips {geom nf} {
        lassign $geom x0 x1 y0 y1 pitch
        set out {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend out [expr {$x0 + 0.145 + $i * $pitch}]
        }
        return $out
    }

    proc fingers {geom nf} {
        lassign $geom x0 x1 y0 y1 pitch
        set out {}
        for {set i 0} {$i < $nf} {incr i} {
            lappend out [expr {$x0 + 0.145 + ($i + 0.5) * $pitch}]
        }
        return $out
    }

    # Gate bar: poly across every finger at y0..y0+0.33, contacts on each finger
    proc gatebar {geom nf side} {
        lassign $geom x0 x1 y0 y1 pitch
        set fx [fingers $geom $nf]
        if {$side eq "top"} {
            set yb [expr {$y1 + 0.155}]
        } else {
            set yb [expr {$y0 - 0.485}]
        }
        set yc [expr {$yb + 0.165}]
        set xa [expr {[lindex $fx 0] - 0.165}]
        set xb [expr {[lindex $fx end] + 0.165}]
        if {$side eq "top"} {
            rect poly $xa [expr {$y1 + 0.13}] $xb [expr {$yb + 0.33}]
        } else {
            rect poly $xa $yb $xb [expr {$y0 - 0.13}]
        }
        foreach x $fx {
            rect polycont [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
        }
        rect locali $xa [expr {$yc - 0.085}] $xb [expr {$yc + 0.085}]
        return $yc
    }

    proc label_pin {name layer x0 y0 x1 y1} {
        variable pins
        box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
        label $name c $layer
        port make
        dict set pins $name [list $layer [g $x0] [g $y0] [g $x1] [g $y1]]
    }


    # Track collector: net -> list of {y x} points, drawn once every point is known
    variable tracks {}

    proc need {net y x} {
        variable tracks
        dict lappend tracks [list $net $y] $x
    }

    proc draw_tracks {} {
        variable tracks
        dict for {key xs} $tracks {
            lassign $key net y
            set xs [lsort -real $xs]
            # Stop 0.1 um inside the edge: a mirrored neighbour's track faces this one
            track [expr {max([lindex $xs 0] - 0.2, 0.1)}] [expr {[lindex $xs end] + 0.2}] $y
        }
        set tracks {}
    }

    # Strip on li from ya to yb with a contact to met1 at yc
    proc tap {x ya yb yc} {
        vline locali $x $ya $yb
        mcon $x $yc
    }

    proc draw_core {} {
        variable slices
        variable order
        variable y
        variable x
        variable tracks {}

        # Rows and channels, bottom to top
        set y [dict create \
            cs0 0.895 tail0 1.25 tail1 7.25 \
            vbn {8.06} on1 {ONA 8.46} on2 {B1 8.86} on3 {ONC 9.26} \
            ss1 2.0 ss2 2.5 ss3 3.0 \
            in0 10.0 in1 10.7 \
            cs {10.95 11.41 11.87 12.33} out3 12.79 \
            a0 13.45 a1 13.95 out4 14.22 tn4 14.68 b0 15.0 b1 15.5 \
            vbp {16.2 16.6 17.0 17.4} hg {17.8 18.2 18.6 19.0} \
            h0 19.5 h1 23.5 tn6 24.3 well 12.0 top 25.2]

        # The decode's n-well starts higher to leave room for the VBP switch nfets
        dict set y decode_well 12.6

        # Columns: the OUTN half on the left, mirrored into the OUTP half
        set xl 0.4
        set gap 0.8
        foreach k $order {
            set m [lindex $slices $k]
            set width [expr {0.64 * $m + 0.29}]
            dict set x col N $k [list $xl [expr {$xl + $width}]]
            set xl [expr {$xl + $width + $gap}]
        }
        set xc [expr {$xl - $gap + $gap / 2.0}]
        dict set x xc $xc
        foreach k $order {
            lassign [dict get $x col N $k] a b
            dict set x col P $k [list [expr {2 * $xc - $b}] [expr {2 * $xc - $a}]]
        }
        dict set x core [expr {2 * $xc + 0.0}]

        foreach half {N P} {
            foreach k $order {
                draw_column $half $k
            }
            draw_input_gate $half
        }
        draw_tail
    }

    proc role {half i nf} {
        if {$half eq "N"} {
            return [expr {$i % 2 == 0 ? "S" : "D"}]
        }
        return [expr {($nf - $i) % 2 == 0 ? "S" : "D"}]
    }

    proc draw_column {half k} {
        variable slices
        variable y
        variable x
        set m [lindex $slices $k]
        lassign [dict get $x col $half $k] c0 c1
        set cx [expr {($c0 + $c1) / 2.0}]
        set out OUT$half
        set tn TN$half$k
        set lionly {full_metal 0 viasrc 0 viadrn 0}

        # Input pair half
        set yi [expr {([dict get $y in0] + [dict get $y in1]) / 2.0}]
        set gi [device in$half$k sky130_fd_pr__nfet_01v8 0.7 0.3 $m $cx $yi {*}$lionly]
        set i 0
        foreach sx [strips $gi $m] {
            if {[role $half $i $m] eq "S"} {
                set yt [lindex [dict get $y cs] $k]
                need CS$k $yt $sx
            } else {
                set yt [dict get $y out3]
                need $out $yt $sx
            }
            tap $sx [expr {[dict get $y in1] - 0.1}] [expr {$yt + 0.085}] $yt
            incr i
        }

        # Loads: diode row A under bias row B, strips shared through both
        set ya [expr {([dict get $y a0] + [dict get $y a1]) / 2.0}]
        set yb [expr {([dict get $y b0] + [dict get $y b1]) / 2.0}]
        set ga [device ld$half$k sky130_fd_pr__pfet_01v8_lvt 0.5 0.35 $m $cx $ya {*}$lionly]
        set gb [device lb$half$k sky130_fd_pr__pfet_01v8_lvt 0.5 0.35 $m $cx $yb {*}$lionly]
        set i 0
        foreach sx [strips $ga $m] {
            vline locali $sx [expr {[dict get $y a1] - 0.1}] [expr {[dict get $y b0] + 0.1}]
            if {[role $half $i $m] eq "S"} {
                mcon $sx [dict get $y tn4]
                need $tn [dict get $y tn4] $sx
            } else {
                mcon $sx [dict get $y out4]
                need $out [dict get $y out4] $sx
            }
            incr i
        }

        # Diode gates: li down the outer side of the column to the OUT track
        set gy [gatebar $ga $m bottom]
        set jx [expr {$half eq "N" ? $c0 - 0.135 : $c1 + 0.135}]
        set fx [fingers $ga $m]
        set fe [expr {$half eq "N" ? [lindex $fx 0] : [lindex $fx end]}]
        rect locali [expr {min($jx, $fe) - 0.085}] [expr {$gy - 0.085}] [expr {max($jx, $fe) + 0.085}] [expr {$gy + 0.085}]
        vline locali $jx [expr {[dict get $y out3] - 0.085}] [expr {$gy + 0.085}]
        mcon $jx [dict get $y out3]
        need $out [dict get $y out3] $jx

        # Bias gates up to their VBP track
        set gy [gatebar $gb $m top]
        set fx [fingers $gb $m]
        set jx [expr {$half eq "N" ? [lindex $fx 0] : [lindex $fx end]}]
        set yt [lindex [dict get $y vbp] $k]
        vline locali $jx $gy [expr {$yt + 0.085}]
        mcon $jx $yt
        need VBP$k $yt $jx

        # Header, with its own met1 strips
        set yh [expr {([dict get $y h0] + [dict get $y h1]) / 2.0}]
        set gh [device hd$half$k sky130_fd_pr__pfet_01v8 4 0.15 $m $cx $yh full_metal 1 viasrc 100 viadrn 100]
        set i 0
        set tn6 [dict get $y tn6]
        set dx {}
        foreach sx [strips $gh $m] {
            if {[role $half $i $m] eq "S"} {
                vline metal1 $sx [dict get $y h1] [expr {[dict get $y top] - 0.3}] 0.23
            } else {
                vline metal1 $sx [dict get $y h1] [expr {$tn6 + 0.16}] 0.23
                via1 $sx $tn6
                lappend dx $sx
            }
            incr i
        }
        set dx [lsort -real $dx]
        rect metal2 [expr {[lindex $dx 0] - 0.16}] [expr {$tn6 - 0.16}] [expr {[lindex $dx end] + 0.16}] [expr {$tn6 + 0.16}]

        # Header gate bar on the generator's lower pads, down to its track
        lassign $gh hx0 hx1 hy0 hy1 hp
        set fx [fingers $gh $m]
        set gy [expr {$hy0 - 0.32}]
        rect poly [expr {[lindex $fx 0] - 0.165}] [expr {$hy0 - 0.485}] [expr {[lindex $fx end] + 0.165}] [expr {$hy0 - 0.13}]
        rect locali [expr {[lindex $fx 0] - 0.165}] [expr {$gy - 0.085}] [expr {[lindex $fx end] + 0.165}] [expr {$gy + 0.085}]
        set jx [expr {$half eq "N" ? [lindex $fx end] : [lindex $fx 0]}]
        set yt [lindex [dict get $y hg] $k]
        vline locali $jx [expr {$yt - 0.085}] $gy
        mcon $jx $yt
        need HG$k $yt $jx

        # TN and OUT verticals
        set tv [expr {$cx}]
        via1 $tv [dict get $y tn4]
        need $tn [dict get $y tn4] $tv
        vline metal2 $tv [dict get $y tn4] $tn6 0.3
        rect metal2 [expr {min($tv, [lindex $dx 0]) - 0.16}] [expr {$tn6 - 0.16}] [expr {max($tv, [lindex $dx end]) + 0.16}] [expr {$tn6 + 0.16}]
        set ov [expr {$half eq "N" ? $cx + 0.5 : $cx - 0.5}]
        via1 $ov [dict get $y out3]
        via1 $ov [dict get $y out4]
        need $out [dict get $y out3] $ov
        need $out [dict get $y out4] $ov
        vline metal2 $ov [dict get $y out3] [dict get $y out4] 0.3
    }

    # One gate bar across every input finger of a half, and its pin
    proc draw_input_gate {half} {
        variable slices
        variable order
        variable y
        variable x
        set xc [dict get $x xc]
        set fx {}
        foreach k $order {
            set m [lindex $slices $k]
            lassign [dict get $x col $half $k] c0 c1
            set cx [expr {($c0 + $c1) / 2.0}]
            set half_w [expr {($m * 0.59 + 0.29) / 2}]
            for {set i 0} {$i < $m} {incr i} {
                lappend fx [expr {$cx - $half_w + 0.145 + ($i + 0.5) * 0.59}]
            }
        }
        set fx [lsort -real $fx]
        set y0 [dict get $y in0]
        set yb [expr {$y0 - 0.485}]
        set gy [expr {$yb + 0.165}]
        rect poly [expr {[lindex $fx 0] - 0.165}] $yb [expr {[lindex $fx end] + 0.165}] [expr {$y0 - 0.13}]
        foreach f $fx {
            rect polycont [expr {$f - 0.085}] [expr {$gy - 0.085}] [expr {$f + 0.085}] [expr {$gy + 0.085}]
        }
        rect locali [expr {[lindex $fx 0] - 0.165}] [expr {$gy - 0.085}] [expr {[lindex $fx end] + 0.165}] [expr {$gy + 0.085}]

        set sign [expr {$half eq "N" ? -1 : 1}]
        set name [expr {$half eq "N" ? "INP" : "INN"}]
        set xp [expr {$xc + $sign * 1.35}]
        mcon $xp $gy
        via1 $xp $gy
        vline metal2 $xp 0 $gy 0.3
        label_pin $name metal2 [expr {$xp - 0.15}] 0 [expr {$xp + 0.15}] 0.6

        set name OUT$half
        set xo [expr {$xc + $sign * 0.45}]
        via1 $xo [dict get $y out3]
        need $name [dict get $y out3] $xo
        vline metal2 $xo 0 [dict get $y out3] 0.3
        label_pin $name metal2 [expr {$xo - 0.15}] 0 [expr {$xo + 0.15}] 0.6
    }

    proc draw_tail {} {
        variable slices
        variable y
        variable x
        set xc [dict get $x xc]
        set torder {0 3 2 1}
        set width 0
        foreach k $torder {
            set width [expr {$width + 0.79 * [lindex $slices $k] + 0.29 + 0.4}]
        }
        set xl [expr {$xc - ($width - 0.4) / 2.0}]
        set yt [expr {([dict get $y tail0] + [dict get $y tail1]) / 2.0}]
        set cs0 [dict get $y cs0]
        foreach k $torder {
            set m [lindex $slices $k]
            set w [expr {0.79 * $m + 0.29}]
            set cx [expr {$xl + $w / 2.0}]
            set xl [expr {$xl + $w + 0.4}]
            set gt [device tl$k sky130_fd_pr__nfet_01v8 6 0.5 $m $cx $yt full_metal 0 viasrc 0 viadrn 0]
            set i 0
            set riser {}
            foreach sx [strips $gt $m] {
                if {$i % 2 == 0 && $k == 0} {
                    vline locali $sx 0.25 [expr {[dict get $y tail0] + 0.1}]
                } elseif {$i % 2 == 0} {
                    mcon $sx [dict get $y ss$k]
                    need SS$k [dict get $y ss$k] $sx
                } else {
                    tap $sx [expr {$cs0 - 0.085}] [expr {[dict get $y tail0] + 0.1}] $cs0
                    need CS$k $cs0 $sx
                    if {$riser eq "" && abs($sx - $xc) > 1.9} {
                        set riser $sx
                    }
                }
                incr i
            }
            set yc [lindex [dict get $y cs] $k]
            via1 $riser $cs0
            via1 $riser $yc
            vline metal2 $riser $cs0 $yc 0.3
            need CS$k $yc $riser

            set gy [gatebar $gt $m top]
            set jx [lindex [fingers $gt $m] 0]
            set yv [lindex [dict get $y vbn] 0]
            vline locali $jx $gy [expr {$yv + 0.085}]
            mcon $jx $yv
            need VBN0 $yv $jx
        }

        # Leg switches beside the tails, slice 3's on the left and slices 2
        # and 1 on the right. One single-finger device a finger: below L 0.26
        # the generator puts every other gate contact under the diffusion,
        # where it would meet the source's drop to the rail.
        set x0 [expr {$xc - ($width - 0.4) / 2.0}]
        set x1 [expr {$xc + ($width - 0.4) / 2.0}]
        set places [list 3 [expr {$x0 - 0.4 - [lindex $slices 3] + 0.635}] \
                        2 [expr {$x1 + 0.4 + 0.365}] \
                        1 [expr {$x1 + 0.4 + [lindex $slices 2] + 0.365}]]
        foreach {k cx} $places {
            set m [lindex $slices $k]
            lassign [dict get $y on$k] net yv
            set fx {}
            for {set i 0} {$i < $m} {incr i} {
                set gs [device sw$k$i sky130_fd_pr__nfet_01v8 6 0.15 1 [expr {$cx + $i}] $yt full_metal 0 viasrc 0 viadrn 0]
                lassign [strips $gs 1] sx dx
                vline locali $sx 0.25 [expr {[dict get $y tail0] + 0.1}]
                mcon $dx [dict get $y ss$k]
                need SS$k [dict get $y ss$k] $dx
                set gy [gatebar $gs 1 top]
                lappend fx [lindex [fingers $gs 1] 0]
            }
            rect locali [expr {[lindex $fx 0] - 0.165}] [expr {$gy - 0.085}] [expr {[lindex $fx end] + 0.165}] [expr {$gy + 0.085}]
            set jx [lindex $fx 0]
            vline locali $jx $gy [expr {$yv + 0.085}]
            mcon $jx $yv
            need $net $yv $jx
        }
    }


    # via1 whose met1 stays 0.26 tall, so that it fits on tracks of 0.4 um pitch
    proc tvia {x y} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }

    # met2 riser at x landing on each {net y} track of the list
    proc riser {x stops} {
        set ys {}
        foreach stop $stops {
            lassign $stop net yt
            tvia $x $yt
            if {$net ne ""} {
                need $net $yt $x
            }
            lappend ys $yt
        }
        set ys [lsort -real $ys]
        rect metal2 [expr {$x - 0.13}] [expr {[lindex $ys 0] - 0.16}] [expr {$x + 0.13}] [expr {[lindex $ys end] + 0.16}]
    }

    # Source and drain strips on li to their tracks; "rail" reaches the supply's tap
    proc drop {geom dir nets} {
        variable y
        lassign $geom x0 x1 y0 y1
        foreach sx [strips $geom 1] stop $nets {
            lassign $stop net yt
            if {$dir eq "down"} {
                if {$yt eq "rail"} {
                    vline locali $sx 0.2 [expr {$y1 - 0.1}]
                    continue
                }
                vline locali $sx [expr {$yt - 0.085}] [expr {$y1 - 0.1}]
            } else {
                if {$yt eq "rail"} {
                    vline locali $sx [expr {$y0 + 0.1}] [expr {[dict get $y top] - 0.3}]
                    continue
                }
                vline locali $sx [expr {$y0 + 0.1}] [expr {$yt + 0.085}]
            }
            mcon $sx $yt
            need $net $yt $sx
        }
    }

    # Slice switches, band decode and the B1 inverter, right of the slices
    proc draw_decode {} {
        variable x
        variable y
        set lionly {full_metal 0 viasrc 0 viadrn 0}
        set nfet sky130_fd_pr__nfet_01v8
        set pfet sky130_fd_pr__pfet_01v8
        set core [dict get $x core]
        set xs [expr {$core + 0.3}]
        set xl [expr {$xs + 10.0}]

        # Tracks of the decode
        set vbn [dict get $y vbn]
        set vbp [dict get $y vbp]
        set hg [dict get $y hg]
        set on [dict create 1 {ONA 19.4} 2 {B1 19.8} 3 {ONC 20.2}]
        set off [dict create 1 [list HG1 [lindex $hg 1]] 2 [list HG2 [lindex $hg 2]] 3 [list HG3 [lindex $hg 3]]]
        set nch [dict create VHG 0.9 B1B 1.3 OFFA 1.7 ONA 2.1 XNC 2.5 OFFC 2.9 ONC 3.3]
        set pch [dict create B1B 22.3 OFFA 22.7 XNA 23.1 ONA 23.5 OFFC 23.9 ONC 24.3]

        # Slice switches: the leg switches' gate tracks up to their control
        # tracks, and the transmission gate and pull-up on VBP, gates on met2
        set vbn0 [list VBN0 [lindex $vbn 0]]
        set vbp0 [list VBP0 [lindex $vbp 0]]
        foreach k {1 2 3} {
            set vbpk [list VBP$k [lindex $vbp $k]]
            set onk [dict get $on $k]
            set offk [dict get $off $k]
            set xn [expr {$xs + 1.5 + 2 * ($k - 1)}]
            set xg [expr {$xs + 1.0 + 3 * ($k - 1)}]

            riser $xn [list [dict get $y on$k] $onk]

            set g [device gn$k $nfet 1 0.15 1 $xg 11.7 {*}$lionly]
            drop $g up [list $vbp0 $vbpk]
            set gy [gatebar $g 1 bottom]
            mcon $xg $gy
            riser $xg [list [list "" $gy] $onk]

            set g [device gp$k $pfet 1 0.15 1 [expr {$xg + 1.0}] 13.7 {*}$lionly]
            drop $g up [list $vbp0 $vbpk]
            set gy [gatebar $g 1 bottom]
            mcon [expr {$xg + 1.0}] $gy
            riser [expr {$xg + 1.0}] [list [list "" $gy] $offk]

            set g [device gu$k $pfet 0.42 0.15 1 [expr {$xg + 2.0}] 13.41 {*}$lionly]
            drop $g up [list $vbpk {VDD rail}]
            set gy [gatebar $g 1 bottom]
            mcon [expr {$xg + 2.0}] $gy
            riser [expr {$xg + 2.0}] [list [list "" $gy] $onk]
        }

        # Header gate keeper: long nfet with its gate on met2 up to the VDD rail
        set top [dict get $y top]
        set x0 [expr {$xs + 0.6}]
        set g [device hg $nfet 0.42 8 1 [expr {$x0 + 4.29}] 3.91 {*}$lionly]
        drop $g down [list [list VHG [dict get $nch VHG]] {VSS rail}]
        set xh [expr {$xs + 8.5}]
        lassign $g gx0 gx1 gy0 gy1
        rect poly [expr {$xh - 0.165}] [expr {$gy1 + 0.13}] [expr {$xh + 0.165}] [expr {$gy1 + 0.485}]
        set gy [expr {$gy1 + 0.32}]
        rect polycont [expr {$xh - 0.085}] [expr {$gy - 0.085}] [expr {$xh + 0.085}] [expr {$gy + 0.085}]
        rect locali [expr {$xh - 0.165}] [expr {$gy - 0.085}] [expr {$xh + 0.165}] [expr {$gy + 0.085}]
        mcon $xh $gy
        riser $xh [list [list "" $gy] [list "" [expr {$top - 0.25}]]]

        # VBN and VBP pins
        riser [expr {$xs + 7.5}] [list $vbn0]
        rect metal2 [expr {$xs + 7.5 - 0.13}] [lindex $vbn 0] [expr {$xs + 7.5 + 0.13}] $top
        label_pin VBN metal2 [expr {$xs + 7.35}] [expr {$top - 0.6}] [expr {$xs + 7.65}] $top
        riser [expr {$xs + 9.5}] [list $vbp0]
        rect metal2 [expr {$xs + 9.5 - 0.13}] [lindex $vbp 0] [expr {$xs + 9.5 + 0.13}] $top
        label_pin VBP metal2 [expr {$xs + 9.35}] [expr {$top - 0.6}] [expr {$xs + 9.65}] $top

        # Decode columns: each nfet under its pfet on one li gate line, with
        # the nets of their left and right strips
        set columns {
            {in2 {B1B VHG} ip2 {B1B VDD} B1}
            {da4 {OFFA VHG} da2 {OFFA XNA} B1}
            {da3 {OFFA VHG} da1 {XNA VDD} B0}
            {da6 {ONA VSS} da5 {ONA VDD} HG1}
            {dc3 {OFFC XNC} dc1 {OFFC VDD} B0}
            {dc4 {XNC VHG} dc2 {OFFC VDD} B1}
            {dc6 {ONC VSS} dc5 {ONC VDD} HG3}
        }
        set gates [dict create B1 19.8 B0 20.6 HG1 [lindex $hg 1] HG3 [lindex $hg 3]]
        set c 0
        foreach col $columns {
            lassign $col ntag nnets ptag pnets gnet
            set xc [expr {$xl + 0.5 + $c}]
            set stops {}
            foreach net $nnets {
                if {$net eq "VSS"} {
                    lappend stops {VSS rail}
                } else {
                    lappend stops [list $net [dict get $nch $net]]
                }
            }
            set g [device $ntag $nfet 0.42 0.15 1 $xc 3.91 {*}$lionly]
            drop $g down $stops
            set ny [gatebar $g 1 top]
            set stops {}
            foreach net $pnets {
                if {$net eq "VDD"} {
                    lappend stops {VDD rail}
                } else {
                    lappend stops [list $net [dict get $pch $net]]
                }
            }
            set g [device $ptag $pfet 0.84 0.15 1 $xc 21.48 {*}$lionly]
            drop $g up $stops
            set py [gatebar $g 1 bottom]
            vline locali $xc $ny $py
            set gt [dict get $gates $gnet]
            mcon $xc $gt
            need $gnet $gt $xc
            incr c
        }

        # Risers joining the decode's channels to the control tracks, and the B pins
        set r [expr {$xl + 0.25}]
        riser $r [list [list VHG [dict get $nch VHG]] [list HG0 [lindex $hg 0]]]
        foreach {net dx} {B1 0.5 B0 1.5} {
            set xp [expr {$r + $dx}]
            set yt [dict get $gates $net]
            riser $xp [list [list $net $yt]]
            rect metal2 [expr {$xp - 0.13}] $yt [expr {$xp + 0.13}] $top
            label_pin $net metal2 [expr {$xp - 0.15}] [expr {$top - 0.6}] [expr {$xp + 0.15}] $top
        }
        foreach {net mid dx} [list OFFA [dict get $off 1] 1.0 B1B [dict get $off 2] 2.0 \
                OFFC [dict get $off 3] 2.5 ONA [dict get $on 1] 3.0 ONC [dict get $on 3] 3.5] {
            riser [expr {$r + $dx}] [list [list $net [dict get $nch $net]] $mid [list $net [dict get $pch $net]]]
        }

        dict set x width [expr {$xl + 7.3}]
    }

    # Rails with their taps, and the n-well over every PMOS row
    proc draw_supplies {} {
        variable y
        variable x
        variable size
        set w [dict get $x width]
        set h [dict get $y top]
        rect metal1 0 0 $w 0.5
        rect psubdiff 0.15 0.125 [expr {$w - 0.15}] 0.42
        rect psubdiffcont 0.3 0.165 [expr {$w - 0.3}] 0.335
        rect locali 0.22 0.165 [expr {$w - 0.22}] 0.335
        rect viali 0.3 0.165 [expr {$w - 0.3}] 0.335
        rect metal1 0 [expr {$h - 0.5}] $w $h
        set core [dict get $x core]
        rect nwell 0 [dict get $y well] $core $h
        rect nwell $core [dict get $y decode_well] $w $h
        rect nsubdiff 0.2 [expr {$h - 0.46}] [expr {$w - 0.2}] [expr {$h - 0.18}]
        rect nsubdiffcont 0.35 [expr {$h - 0.405}] [expr {$w - 0.35}] [expr {$h - 0.235}]
        rect locali 0.27 [expr {$h - 0.405}] [expr {$w - 0.27}] [expr {$h - 0.235}]
        rect viali 0.35 [expr {$h - 0.405}] [expr {$w - 0.35}] [expr {$h - 0.235}]
        label_rail VSS 0 0 $w 0.5
        label_rail VDD 0 [expr {$h - 0.5}] $w $h
        set size [list [g $w] [g $h]]
    }

    proc label_rail {name x0 y0 x1 y1} {
        variable pins
        box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
        label $name c metal1
        port make
        dict set pins $name [list metal1 [g $x0] [g $y0] [g $x1] [g $y1]]
    }

    proc draw {} {
        variable size
        variable pins
        variable slices
        variable order
        set pins {}

        load dcell
        select top cell
        select area
        delete
        foreach cell [cellname list allcells] {
            if {[string match dcell_dev_* $cell]} {
                cellname delete $cell
            }
        }
        box 0 0 0 0
        draw_core
        draw_decode
        draw_tracks
        draw_supplies
    }
}


# bias: the replica bias generator, its current reference and preset divider

namespace eval ::bias {
    variable size {}
    variable pins {}

    variable railWidth 0.5
    variable trackWidth 0.30
    variable trackPitch 0.48
    variable columnPitch 0.48
    variable deviceGap 0.5
    variable channelMargin 0.34
    variable mimGap 1.5
    variable ringWidth 0.41

    variable elements {}
    variable devices
    variable terminals
    variable record

    # paint helpers

    proc rect {layer x0 y0 x1 y1} {
        box [snapUm $x0]um [snapUm $y0]um [snapUm $x1]um [snapUm $y1]um
        paint $layer
    }

    proc snapUm {value} {
        return [format %.3f [expr {round($value / 0.005) * 0.005}]]
    }

    proc via1 {x y} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    proc via2 {x y} {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }

    # device generation

    # The kit's generators place a device but tell nothing about where its
    # contacts are, so every paint call of the real drawing pass is recorded
    # while the generator runs (the sizing pass runs with all layers locked).
    proc recordPaint {} {
        proc ::sky130::paint {args} {
            if {[llength [magic::tech lock]] < 5} {
                lappend ::bias::record [list [lindex $args 0] {*}[magic::box values]]
            }
            magic::paint {*}$args
        }
    }

    proc stopRecording {} {
        rename ::sky130::paint {}
    }

    proc generate {name device x y parameters} {
        variable record
        variable devices
        set record {}
        set before [cellname list children bias]
        box [snapUm $x]um [snapUm $y]um [snapUm $x]um [snapUm $y]um
        recordPaint
        magic::gencell sky130::$device $name {*}$parameters
        stopRecording
        foreach child [cellname list children bias] {
            if {[lsearch -exact $before $child] < 0} {
                catch {cellname delete bias_$name}
                cellname rename $child bias_$name
            }
        }
        select cell $name
        lassign [box values] px0 py0 px1 py1
        select clear

        set cx0 1e9; set cy0 1e9
        foreach entry $record {
            lassign $entry layer x0 y0 x1 y1
            if {$x0 < $cx0} {set cx0 $x0}
            if {$y0 < $cy0} {set cy0 $y0}
        }
        set dx [expr {($px0 - $cx0) * 0.005}]
        set dy [expr {($py0 - $cy0) * 0.005}]

        set shapes {}
        foreach entry $record {
            lassign $entry layer x0 y0 x1 y1
            lappend shapes [list $layer [expr {$x0 * 0.005 + $dx}] [expr {$y0 * 0.005 + $dy}] \
                [expr {$x1 * 0.005 + $dx}] [expr {$y1 * 0.005 + $dy}]]
        }
        dict set devices $name [dict create bbox [list [expr {$px0 * 0.005}] [expr {$py0 * 0.005}] \
            [expr {$px1 * 0.005}] [expr {$py1 * 0.005}]] shapes $shapes]
        return [dict get $devices $name bbox]
    }

    proc uniqueRects {rects} {
        set seen {}
        set result {}
        foreach r $rects {
            set key [format "%.3f %.3f %.3f %.3f" {*}$r]
            if {[lsearch -exact $seen $key] < 0} {
                lappend seen $key
                lappend result $r
            }
        }
        return [lsort -real -index 0 $result]
    }

    # Source/drain strips are the metal1 rectangles across the diffusion and
    # gate pads the ones above it; each becomes a terminal routed on its own.
    # With joined set, neighbouring pads on one net share a metal1 bar and a
    # single terminal.
    proc mosTerminals {name strips gates {joined 0}} {
        variable devices
        set shapes [dict get $devices $name shapes]
        set dy0 1e9; set dy1 -1e9
        foreach s $shapes {
            lassign $s layer x0 y0 x1 y1
            if {$layer in {ndiff pdiff}} {
                if {$y0 < $dy0} {set dy0 $y0}
                if {$y1 > $dy1} {set dy1 $y1}
            }
        }
        set middle [expr {($dy0 + $dy1) / 2.0}]
        set stripRects {}
        set padRects {}
        foreach s $shapes {
            lassign $s layer x0 y0 x1 y1
            if {$layer ne "m1" && $layer ne "metal1"} continue
            if {$y0 < $middle && $y1 > $middle} {
                lappend stripRects [list $x0 $y0 $x1 $y1]
            } elseif {$y0 > $dy1} {
                lappend padRects [list $x0 $y0 $x1 $y1]
            } else {
                error "bias: $name has a gate contact below its diffusion"
            }
        }
        set stripRects [uniqueRects $stripRects]
        set padRects [uniqueRects $padRects]
        if {[llength $stripRects] != [llength $strips] || [llength $padRects] != [llength $gates]} {
            error "bias: $name has [llength $stripRects] strips and [llength $padRects] gate pads"
        }
        foreach r $stripRects net $strips {
            addTerminal $name $net down $r
        }
        if {!$joined} {
            foreach r $padRects net $gates {
                addTerminal $name $net up $r
            }
            return
        }

        # runs of pads on one net
        set runs {}
        foreach r $padRects net $gates {
            if {[llength $runs] && [lindex $runs end 0] eq $net} {
                lassign [lindex $runs end 1] x0 y0 x1 y1
                lset runs end 1 [list $x0 [expr {min($y0, [lindex $r 1])}] [lindex $r 2] [expr {max($y1, [lindex $r 3])}]]
            } else {
                lappend runs [list $net $r]
            }
        }
        foreach run $runs {
            lassign $run net r
            rect metal1 {*}$r
            addTerminal $name $net up $r {bar 1}
        }
    }

    proc addTerminal {owner net side r {extra {}}} {
        variable terminals
        lappend terminals [dict merge [dict create owner $owner net $net side $side rect $r] $extra]
    }

    proc mos {name device w l nf strips gates x y {joined 0}} {
        generate $name $device $x $y [list w $w l $l nf $nf m 1 guard 0 full_metal 1 \
            topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]
        mosTerminals $name $strips $gates $joined
        return [dict get $::bias::devices $name bbox]
    }

    # Segments of one resistor PCell are joined in series by metal1 straps,
    # alternately at the top and the bottom. An even count ends at the bottom
    # on both sides, an odd one ends at the top on the right.
    proc resistor {name segments length ends x y {width 0.35}} {
        variable devices
        set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
        set bbox [generate $name $model $x $y \
            [list w $width l $length nx $segments m 1 guard 0 full_metal 1]]
        set top {}
        set bottom {}
        set middle [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
        foreach s [dict get $devices $name shapes] {
            lassign $s layer x0 y0 x1 y1
            if {$layer ne "m1" && $layer ne "metal1"} continue
            if {$y0 > $middle} {lappend top [list $x0 $y0 $x1 $y1]} else {lappend bottom [list $x0 $y0 $x1 $y1]}
        }
        set top [uniqueRects $top]
        set bottom [uniqueRects $bottom]
        if {[llength $top] != $segments || [llength $bottom] != $segments} {
            error "bias: $name has [llength $top] top and [llength $bottom] bottom contacts"
        }
        for {set i 0} {$i < $segments - 1} {incr i} {
            set pads [expr {$i % 2 == 0 ? $top : $bottom}]
            lassign [lindex $pads $i] ax0 ay0 ax1 ay1
            lassign [lindex $pads [expr {$i + 1}]] bx0 by0 bx1 by1
            if {$i % 2 == 0} {
                rect metal1 $ax0 [expr {$ay1 - 0.4}] $bx1 $ay1
            } else {
                rect metal1 $ax0 $ay0 $bx1 [expr {$ay0 + 0.4}]
            }
        }
        addTerminal $name [lindex $ends 0] down [lindex $bottom 0]
        if {$segments % 2 == 0} {
            addTerminal $name [lindex $ends 1] down [lindex $bottom end]
        } else {
            addTerminal $name [lindex $ends 1] up [lindex $top end]
        }
        return $bbox
    }

    # Well and substrate taps: a column of tap diffusion under a metal1 strip.
    proc tap {name kind net x y height} {
        variable devices
        set x1 [expr {$x + 0.41}]
        set y1 [expr {$y + $height}]
        if {$kind eq "n"} {
            set diffusion nsubdiff; set contact nsubdiffcont
        } else {
            set diffusion psubdiff; set contact psubdiffcont
        }
        rect $diffusion $x $y $x1 $y1
        rect locali [expr {$x + 0.12}] [expr {$y + 0.04}] [expr {$x + 0.29}] [expr {$y1 - 0.04}]
        rect $contact [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + 0.29}] [expr {$y1 - 0.12}]
        rect metal1 [expr {$x + 0.09}] [expr {$y + 0.1}] [expr {$x + 0.32}] [expr {$y1 - 0.1}]
        rect viali [expr {$x + 0.12}] [expr {$y + 0.16}] [expr {$x + 0.29}] [expr {$y1 - 0.16}]
        set bbox [list $x $y $x1 $y1]
        dict set devices $name [dict create bbox $bbox shapes {}]
        addTerminal $name $net down [list [expr {$x + 0.09}] [expr {$y + 0.1}] [expr {$x + 0.32}] [expr {$y1 - 0.1}]]
        return $bbox
    }

    # guard rings

    # A ring is a closed path of tap strips through the corners given, each
    # corner the lower left of a strip's square. Strips are tap diffusion,
    # contacts and local interconnect only, so the channel wiring above
    # crosses them freely; the Post and Well taps in the rows tie them.
    proc ring {kind corners} {
        variable ringWidth
        if {$kind eq "n"} {
            set diffusion nsubdiff; set contact nsubdiffcont
        } else {
            set diffusion psubdiff; set contact psubdiffcont
        }
        set w $ringWidth
        set count [llength $corners]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $corners $i] ax ay
            lassign [lindex $corners [expr {($i + 1) % $count}]] bx by
            set x0 [expr {min($ax, $bx)}]; set x1 [expr {max($ax, $bx) + $w}]
            set y0 [expr {min($ay, $by)}]; set y1 [expr {max($ay, $by) + $w}]
            rect $diffusion $x0 $y0 $x1 $y1
            rect locali [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
            # contacts stop short of the corners so that no two cut arrays meet
            if {$ay == $by} {
                rect $contact [expr {$x0 + $w + 0.2}] [expr {$y0 + 0.12}] [expr {$x1 - $w - 0.2}] [expr {$y1 - 0.12}]
            } else {
                rect $contact [expr {$x0 + 0.12}] [expr {$y0 + $w + 0.2}] [expr {$x1 - 0.12}] [expr {$y1 - $w - 0.2}]
            }
        }
    }

    # One MIM unit: its top plate's metal4 and its outline
    proc mim {name x y} {
        variable devices
        generate $name sky130_fd_pr__cap_mim_m3_1 $x $y {w 31.5 l 31.5 wmax 31.5 lmax 31.5 nx 1 ny 1}
        set plate {}
        set best 0
        foreach s [dict get $devices $name shapes] {
            lassign $s layer x0 y0 x1 y1
            if {$layer in {m4 metal4} && ($x1 - $x0) * ($y1 - $y0) > $best} {
                set best [expr {($x1 - $x0) * ($y1 - $y0)}]
                set plate [list $x0 $y0 $x1 $y1]
            }
        }
        return [list $plate [dict get $devices $name bbox]]
    }

    proc postX {name} {
        return [lindex [dict get $::bias::devices $name bbox] 0]
    }

    # The reference (XR1, XR2, MN0-MN2) and the amplifier (MA1-MA9, MAT) each
    # get a p+ ring, sharing the side between them; the amplifier's pMOS,
    # with MPB in the shared mirror, and the other pMOS each sit in an n-well
    # inside an n+ ring.
    proc guardRings {rowSpans} {
        variable ringWidth
        set w $ringWidth
        set clear 0.34
        foreach row {resistors nmos mirror pmos} {
            lassign [dict get $rowSpans $row] base top end start bottom
            dict set low $row $bottom
            dict set high $row $top
        }

        set x0 [postX refPost0]
        set xMiddle [postX refPost3]
        set xEast [postX ampPost0]
        if {abs([postX ampPost2] - $xEast) > 0.001 || abs([postX refPost1] - $xMiddle) > 0.001} {
            error "bias: the guard ring posts are not lined up"
        }
        set xAmp [postX ampPost4]
        set xWell [postX ampWell0]
        set xWellEast [postX ampWell1]
        set xWellAmp [postX ampWell3]
        set xOther [postX otherWell0]
        set xOtherEast [postX otherWell1]

        # high-resistance poly needs 0.48 um to any diffusion (poly.9)
        set pBottom [expr {[dict get $low resistors] - 0.55 - $w}]
        set pUnder [expr {[dict get $low nmos] - $clear - $w}]
        set pOver [expr {[dict get $high nmos] + $clear}]
        set nBottom [expr {[dict get $low mirror] - $clear - $w}]
        set nMirrorTop [expr {[dict get $high mirror] + $clear}]
        set nOtherBottom [expr {[dict get $low pmos] - $clear - $w}]
        set pBetween [expr {($nMirrorTop + $w + 0.2 + $nOtherBottom - 0.2) / 2.0 - $w / 2.0}]
        set nTop [expr {[dict get $high pmos] + $clear}]
        set pTop [expr {$nTop + $w + 0.2 + 0.3}]

        if {$nBottom - 0.2 - 0.3 < $pOver + $w || $nOtherBottom - 0.2 - ($nMirrorTop + $w + 0.2) < 1.41} {
            error "bias: a channel is too low for its guard rings"
        }

        ring p [list [list $x0 $pBottom] [list $xMiddle $pBottom] [list $xMiddle $pOver] [list $x0 $pOver]]
        ring p [list [list $x0 $pOver] [list $xMiddle $pOver] [list $xMiddle $pUnder] [list $xEast $pUnder] \
            [list $xEast $pBetween] [list $xAmp $pBetween] [list $xAmp $pTop] [list $x0 $pTop]]
        ring n [list [list $xWell $nBottom] [list $xWellEast $nBottom] [list $xWellEast $nMirrorTop] \
            [list $xWellAmp $nMirrorTop] [list $xWellAmp $nTop] [list $xWell $nTop]]
        ring n [list [list $xOther $nOtherBottom] [list $xOtherEast $nOtherBottom] \
            [list $xOtherEast $nTop] [list $xOther $nTop]]

        # n-wells reach 0.2 um past their n+ rings
        rect nwell [expr {$xWell - 0.2}] [expr {$nBottom - 0.2}] [expr {$xWellEast + $w + 0.2}] [expr {$nMirrorTop + $w + 0.2}]
        rect nwell [expr {$xWell - 0.2}] [expr {$nBottom - 0.2}] [expr {$xWellAmp + $w + 0.2}] [expr {$nTop + $w + 0.2}]
        rect nwell [expr {$xOther - 0.2}] [expr {$nOtherBottom - 0.2}] [expr {$xOtherEast + $w + 0.2}] [expr {$nTop + $w + 0.2}]
    }

    # rows

    # Each row lists its elements left to right; a device's strips and gates
    # name the nets of its source/drain strips and of its fingers in order.
    # Taps named Post* (p+, VSS) and Well* (n+, VDD) are where the guard rings
    # cross a row, and align entries line the ring sides up from row to row.
    proc rowContents {} {
        set replicaLoad {sky130_fd_pr__pfet_01v8_lvt 0.5 0.35 1}

        # MN0 (NREF) takes two drain strips, MN1 and MN2 (PB) four and MN3 (PBA)
        # three, so that the three centroids fall near the ninth of the
        # seventeen fingers. The odd count leaves a drain at the right end, so
        # that dummy has a diffusion of its own.
        set mirrorNStrips {VSS PB VSS NREF VSS PBA VSS PB VSS PB VSS PBA VSS PB VSS PBA VSS NREF}
        set mirrorNGates [lrepeat 17 NREF]

        # MAT (A), MA9 (B) and MPA (Q) share the gate PBA, MPB (P) has PB; each
        # letter is a drain strip between two fingers.
        set pattern {A Q A B A A Q A A P B A A Q A A B A Q A}
        set mirrorPStrips [mirrorStrips $pattern {A AT B BT2 P PB Q PBA} VDD]
        set mirrorPGates {}
        foreach letter $pattern {
            set gate [expr {$letter eq "P" ? "PB" : "PBA"}]
            lappend mirrorPGates $gate $gate
        }

        # replica of 16 fingers
        set replicaTail [concat {VSS BCS VSS} [lrepeat 8 RCS VSS]]
        set replicaTailGates [concat {VBT VBT} [lrepeat 16 VBN]]
        set replicaPair [concat [lrepeat 8 REP RCS] REP]
        set replicaLoadStrips [concat [lrepeat 16 RT REP] RT]
        set replicaLoadGates [lrepeat 8 REP VCTRL VCTRL REP]

        # The generator staggers gate contacts below L 0.26, which the channels
        # do not take, so the replica's headers are single fingers.
        set replicaHeaders {}
        for {set i 0} {$i < 16} {incr i} {
            lappend replicaHeaders [list mos MRH$i sky130_fd_pr__pfet_01v8 4 0.15 1 {RT VDD} {VHR}]
        }

        # VBP amplifier pair, MA5 and MA6 of eight fingers each
        set bufferStrips [concat [lrepeat 4 BX BT2 VBT BT2] BX]
        set bufferGates [lrepeat 4 VBP VCTRL VCTRL VBP]

        # Dummies have gate, source and drain on their rail; the project's match
        # drops them.
        set mirrorNStrips [concat VSS $mirrorNStrips]
        set mirrorNGates [concat VSS $mirrorNGates]
        set mirrorPStrips [concat VDD $mirrorPStrips VDD]
        set mirrorPGates [concat VDD $mirrorPGates VDD]
        set dummyN [list {mos dummyN sky130_fd_pr__nfet_01v8 2 2 1 {VSS VSS} {VSS}}]
        set fingersN [llength $mirrorNGates]
        set fingersP [llength $mirrorPGates]

        return [list \
            resistors [list \
                {tap refPost0 p VSS} \
                {resistor XR1 20 5.5 {NREF VDD}} \
                {resistor XR2 2 3.1 {PB PA}} \
                {align middle} \
                {tap refPost1 p VSS} \
                [list mos tails sky130_fd_pr__nfet_01v8 6 0.5 18 $replicaTail $replicaTailGates 1] \
                {tap tapR1 p VSS} \
                {mos MBP0 sky130_fd_pr__nfet_01v8 0.7 0.3 1 {VBP BCS} {VDD}} \
                [list mos MRP sky130_fd_pr__nfet_01v8 0.7 0.3 16 $replicaPair [lrepeat 16 VDD] 1] \
                {mos MBP1 sky130_fd_pr__nfet_01v8 0.7 0.3 1 {VBP BCS} {VDD}} \
                {mos MS1 sky130_fd_pr__nfet_01v8 1 0.15 1 {VPRE PA} {PSEL}} \
                {mos MS3 sky130_fd_pr__nfet_01v8 1 0.15 1 {VPRE PB} {PSELB}} \
                {mos MI2 sky130_fd_pr__nfet_01v8 0.42 0.15 1 {PSELB VSS} {PSEL}} \
                {mos MSU3 sky130_fd_pr__nfet_01v8 0.42 1 1 {VBN VDD} {SX}} \
                {mos MSU2 sky130_fd_pr__nfet_01v8 1 0.5 1 {SX VSS} {VBN}} \
                {tap tapR0 p VSS} \
                {space 0.5} \
                {resistor RZ 1 0.52 {VBP VBZ} 0.69}] \
            nmos [list \
                {tap refPost2 p VSS} \
                [list mos mirrorN sky130_fd_pr__nfet_01v8 2 2 $fingersN $mirrorNStrips $mirrorNGates] \
                {*}$dummyN \
                {align middle} \
                {tap refPost3 p VSS} \
                {mos amplifierN sky130_fd_pr__nfet_01v8 1.5 1 4 {AX VSS VBN VSS AX} {AX AX AX AX}} \
                {mos bufferN sky130_fd_pr__nfet_01v8 1 0.5 4 {BX VSS VBT VSS BX} {BX BX BX BX}} \
                {align east} \
                {tap ampPost0 p VSS} \
                {mos MHR sky130_fd_pr__nfet_01v8 0.42 8 1 {VHR VSS} {VDD}} \
                {tap tapN0 p VSS}] \
            mirror [list \
                {tap ampPost1 p VSS} \
                {tap ampWell0 n VDD} \
                [list mos mirrorP sky130_fd_pr__pfet_01v8 2 1 $fingersP $mirrorPStrips $mirrorPGates 1] \
                {tap ampWell1 n VDD} \
                {align east} \
                {tap ampPost2 p VSS}] \
            pmos [list \
                {tap ampPost3 p VSS} \
                {tap ampWell2 n VDD} \
                {mos amplifierP sky130_fd_pr__pfet_01v8_lvt 5 1 8 {AX AT VBN AT AX AT VBN AT AX} {REP VCTRL VCTRL REP REP VCTRL VCTRL REP}} \
                [list mos bufferP sky130_fd_pr__pfet_01v8_lvt 4 0.5 16 $bufferStrips $bufferGates 1] \
                {tap ampWell3 n VDD} \
                {tap ampPost4 p VSS} \
                {space 0.3} \
                {tap otherWell0 n VDD} \
                {mos MBH0 sky130_fd_pr__pfet_01v8 4 0.15 1 {BT VDD} {VSS}} \
                {*}$replicaHeaders \
                {mos MBH1 sky130_fd_pr__pfet_01v8 4 0.15 1 {BT VDD} {VSS}} \
                {mos MPH sky130_fd_pr__pfet_01v8 4 0.15 1 {PT VDD} {VSS}} \
                [list mos MBD0 {*}$replicaLoad {VBP BT} {VBP}] \
                [list mos MBB0 {*}$replicaLoad {VBP BT} {VBP}] \
                [list mos replicaLoad sky130_fd_pr__pfet_01v8_lvt 0.5 0.35 32 $replicaLoadStrips $replicaLoadGates 1] \
                [list mos MBD1 {*}$replicaLoad {VBP BT} {VBP}] \
                [list mos MBB1 {*}$replicaLoad {VBP BT} {VBP}] \
                [list mos MPD {*}$replicaLoad {PA PT} {PA}] \
                [list mos MPE {*}$replicaLoad {PA PT} {PA}] \
                {mos MSU1 sky130_fd_pr__pfet_01v8 0.42 4 1 {SX VDD} {VSS}} \
                {mos MI1 sky130_fd_pr__pfet_01v8 0.84 0.15 1 {PSELB VDD} {PSEL}} \
                {mos MS2 sky130_fd_pr__pfet_01v8 1 0.15 1 {VPRE PA} {PSELB}} \
                {mos MS4 sky130_fd_pr__pfet_01v8 1 0.15 1 {VPRE PB} {PSEL}} \
                {tap otherWell1 n VDD}]]
    }

    proc mirrorStrips {pattern names source} {
        set strips [list $source]
        foreach letter $pattern {
            lappend strips [dict get $names $letter] $source
        }
        return $strips
    }

    # Rows are drawn bottom to top; a routing channel lies below each row
    # and one more above the top row.
    proc placeRow {name contents x y} {
        variable deviceGap
        variable alignment
        variable alignSeen
        set top $y
        set bottom 1e9
        set first 1
        foreach item $contents {
            set kind [lindex $item 0]
            if {$kind eq "align"} {
                set key [lindex $item 1]
                set natural [expr {$first ? $x : $x + $deviceGap}]
                if {![dict exists $alignSeen $key] || [dict get $alignSeen $key] < $natural} {
                    dict set alignSeen $key $natural
                }
                if {[dict exists $alignment $key] && [dict get $alignment $key] > $natural} {
                    set x [expr {[dict get $alignment $key] - ($first ? 0 : $deviceGap)}]
                }
                continue
            }
            if {$kind eq "space"} {
                set x [expr {$x + [lindex $item 1]}]
                continue
            }
            if {!$first} {set x [expr {$x + $deviceGap}]}
            set first 0
            switch $kind {
                tap {
                    lassign $item kind tapName tapKind net
                    set bbox [tap $tapName $tapKind $net $x [expr {$y + 0.3}] 1.2]
                }
                mos {
                    lassign $item kind deviceName device w l nf strips gates joined
                    if {$joined eq ""} {set joined 0}
                    set bbox [mos $deviceName $device $w $l $nf $strips $gates $x $y $joined]
                }
                resistor {
                    lassign $item kind deviceName segments length ends width
                    if {$width eq ""} {set width 0.35}
                    set bbox [resistor $deviceName $segments $length $ends $x $y $width]
                }
            }
            set x [lindex $bbox 2]
            if {[lindex $bbox 3] > $top} {set top [lindex $bbox 3]}
            if {[lindex $bbox 1] < $bottom} {set bottom [lindex $bbox 1]}
        }
        return [list $x $top $bottom]
    }

    # routing

    proc stubX {terminal} {
        if {[dict exists $terminal stubX]} {return [dict get $terminal stubX]}
        lassign [dict get $terminal rect] x0 y0 x1 y1
        return [expr {round(($x0 + $x1) / 2.0 / 0.005) * 0.005}]
    }

    # Nets of a channel get horizontal metal2 tracks: nets reached only from
    # below (gates) lowest, then nets reached from both sides, then nets
    # reached only from above, so that stubs from the two sides cross only
    # where a net is reached from both.
    proc assignTracks {channelTerminals columns} {
        variable trackWidth
        set spans {}
        foreach t $channelTerminals {
            set net [dict get $t net]
            set x [stubX $t]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] lo hi sides
            } else {
                set lo $x; set hi $x; set sides {}
            }
            if {$x < $lo} {set lo $x}
            if {$x > $hi} {set hi $x}

            # the stub of a gate bar may move anywhere along the bar
            if {[dict exists $t bar]} {
                lassign [dict get $t rect] x0 y0 x1 y1
                set lo [expr {min($lo, $x0 + 0.13)}]
                set hi [expr {max($hi, $x1 - 0.13)}]
            }
            set side [dict get $t side]
            if {[lsearch $sides $side] < 0} {lappend sides $side}
            dict set spans $net [list $lo $hi $sides]
        }

        # VBP runs beside VDD, which becomes a shield where it has no terminal
        set paired [dict exists $spans VBP]
        if {$paired} {
            lassign [dict get $spans VBP] blo bhi bsides
            if {[dict exists $spans VDD]} {
                lassign [dict get $spans VDD] vlo vhi vsides
                dict set spans VDD [list [expr {min($vlo, $blo)}] [expr {max($vhi, $bhi)}] $vsides]
            } else {
                dict set spans VDD [list $blo $bhi $bsides]
            }
        }

        foreach net [dict keys $spans] {
            lassign [dict get $spans $net] lo hi sides
            if {[dict exists $columns $net]} {
                set cx [dict get $columns $net]
                if {$cx > $hi} {set hi $cx}
                if {$cx < $lo} {set lo $cx}
            }
            dict set spans $net [list [expr {$lo - 0.2}] [expr {$hi + 0.2}] $sides]
        }
        set classOf {}
        foreach net [dict keys $spans] {
            set sides [lindex [dict get $spans $net] 2]
            dict set classOf $net [expr {[llength $sides] == 2 ? "both" : [lindex $sides 0]}]
        }

        # VDD and VBP take tracks of their own at the facing edges of their
        # classes, or side by side at one edge when they share a class
        set before {up {} both {} down {}}
        set after {up {} both {} down {}}
        if {$paired} {
            set rank {up 0 both 1 down 2}
            set cv [dict get $classOf VDD]
            set cb [dict get $classOf VBP]
            if {[dict get $rank $cv] < [dict get $rank $cb]} {
                dict set after $cv VDD
                dict set before $cb VBP
            } elseif {[dict get $rank $cb] < [dict get $rank $cv]} {
                dict set after $cb VBP
                dict set before $cv VDD
            } elseif {$cv eq "up"} {
                dict set after up {VDD VBP}
            } else {
                dict set before $cv {VBP VDD}
            }
        }

        set tracks {}
        foreach class {up both down} {
            foreach net [dict get $before $class] {
                lappend tracks [list [concat $net [lrange [dict get $spans $net] 0 1]]]
            }
            set nets {}
            foreach net [dict keys $spans] {
                if {$paired && $net in {VDD VBP}} continue
                if {[dict get $classOf $net] eq $class} {lappend nets [list $net [lindex [dict get $spans $net] 0]]}
            }
            set classTracks {}
            foreach item [lsort -real -index 1 $nets] {
                set net [lindex $item 0]
                lassign [dict get $spans $net] lo hi
                set placed 0
                for {set i 0} {$i < [llength $classTracks]} {incr i} {
                    if {[lindex $classTracks $i 0] + 0.5 < $lo} {
                        lset classTracks $i 0 $hi
                        lset classTracks $i 1 [concat [lindex $classTracks $i 1] [list [list $net $lo $hi]]]
                        set placed 1
                        break
                    }
                }
                if {!$placed} {lappend classTracks [list $hi [list [list $net $lo $hi]]]}
            }
            foreach ct $classTracks {lappend tracks [lindex $ct 1]}
            foreach net [dict get $after $class] {
                lappend tracks [list [concat $net [lrange [dict get $spans $net] 0 1]]]
            }
        }

        # BX and VBT run between VSS shields that reach the VSS column. Beside VDD, the VBP
        # amplifier's tail BT2 and the buffer's top BT, which all follow VDD, they took VDD's
        # ripple into the VBP loop, VBT more than BX, and VDD - VBP rippled three times the
        # schematic's at tt.
        if {![dict exists $columns VSS]} {return $tracks}
        set reach [expr {[dict get $columns VSS] + 0.2}]
        set shielded {}
        foreach track $tracks {
            set lo {}
            foreach segment $track {
                if {[lindex $segment 0] in {BX VBT}} {set lo [lindex $segment 1]}
            }
            if {$lo eq ""} {
                lappend shielded $track
                continue
            }
            if {[llength $shielded] && [lindex $shielded end 0 0] eq "shield"} {
                set lo [expr {min($lo, [lindex $shielded end 0 1])}]
                set shielded [lrange $shielded 0 end-1]
            }
            lappend shielded [list [list shield $lo $reach]] $track [list [list shield $lo $reach]]
        }
        return $shielded
    }

    proc crosses {up down trackY} {
        if {[dict get $up net] eq [dict get $down net]} {return 0}
        if {abs([stubX $up] - [stubX $down]) >= 0.41} {return 0}
        set upTop [expr {[dict get $trackY [dict get $up net]] + 0.16}]
        set downBottom [expr {[dict get $trackY [dict get $down net]] - 0.16}]
        return [expr {$upTop + 0.14 > $downBottom}]
    }

    proc clearStubs {list trackY} {
        set downs {}
        foreach t $list {
            if {[dict get $t side] eq "down" && ![dict exists $t tab]} {lappend downs $t}
        }
        set result {}
        foreach t $list {
            if {[dict get $t side] eq "up"} {
                set blocked 0
                foreach d $downs {if {[crosses $t $d $trackY]} {set blocked 1}}
                if {$blocked} {
                    lassign [dict get $t rect] x0 y0 x1 y1
                    set moved 0
                    for {set x [expr {$x0 + 0.13}]} {$x <= $x1 - 0.13 + 1e-6} {set x [expr {$x + 0.005}]} {
                        set trial $t
                        dict set trial stubX $x
                        set ok 1
                        foreach d $downs {if {[crosses $trial $d $trackY]} {set ok 0; break}}
                        if {$ok} {set t $trial; set moved 1; break}
                    }
                    if {!$moved} {
                        set blockers {}
                        foreach d $downs {
                            if {[crosses $t $d $trackY]} {lappend blockers "[dict get $d owner] ([dict get $d net])"}
                        }
                        error "bias: the stub of [dict get $t owner] ([dict get $t net]) at x [stubX $t] crosses $blockers"
                    }
                }
            }
            lappend result $t
        }
        return $result
    }

    proc clearCell {} {
        load bias
        select top cell
        foreach instance [instance list children] {
            if {[catch {select cell $instance}] == 0} {delete}
        }
        select top cell
        box values -200000 -200000 200000 200000
        erase *
        catch {erase labels}
        select clear
    }

    proc placeRows {rows order bases} {
        variable devices
        variable terminals
        clearCell
        set devices {}
        set terminals {}
        set rowSpans {}
        set right 0.0
        foreach row $order {
            set before [llength $terminals]
            set base [dict get $bases $row]
            lassign [placeRow $row [dict get $rows $row] 0.6 $base] rowRight rowTop rowBottom
            dict set rowSpans $row [list $base $rowTop [llength $terminals] $before $rowBottom]
            if {$rowRight > $right} {set right $rowRight}
        }
        return [list $rowSpans $right]
    }

    proc draw {} {
        variable size
        variable pins
        variable devices
        variable terminals
        variable railWidth
        variable trackWidth
        variable trackPitch
        variable columnPitch
        variable channelMargin
        variable mimGap

        set pins {}
        set rows [rowContents]
        set order {resistors nmos mirror pmos}

        # trial passes measure the rows and line the ring sides up, the last
        # one draws them in place
        set trial {}
        set y 0.0
        foreach row $order {
            dict set trial $row $y
            set y [expr {$y + 20.0}]
        }
        variable alignment {}
        variable alignSeen
        for {set pass 0} {$pass < 6} {incr pass} {
            set alignSeen {}
            lassign [placeRows $rows $order $trial] rowSpans right
            if {$alignSeen eq $alignment} break
            set alignment $alignSeen
        }
        if {$alignSeen ne $alignment} {error "bias: the ring sides do not line up"}
        set trialSpans $rowSpans

        # terminals per channel: channel k lies below row k, the last one above the top row
        set index 0
        foreach t $terminals {
            set owner [dict get $t owner]
            for {set k 0} {$k < [llength $order]} {incr k} {
                lassign [dict get $rowSpans [lindex $order $k]] y0 y1 end start
                if {$index >= $start && $index < $end} break
            }
            set channel [expr {[dict get $t side] eq "down" ? $k : $k + 1}]
            dict set t channel $channel
            dict set t row $k
            lset terminals $index $t
            incr index
        }

        # columns for nets that leave a channel
        set pinNets {VCTRL PSEL VBN VBP VPRE}
        set netChannels {}
        foreach t $terminals {
            dict lappend netChannels [dict get $t net] [dict get $t channel]
        }
        set mimNets {PB PBA VDD NREF VSS}
        set columnNets {}
        foreach net [lsort [dict keys $netChannels]] {
            set chans [lsort -unique [dict get $netChannels $net]]
            if {[llength $chans] > 1 || $net in $pinNets || $net in {VDD VSS} || $net in $mimNets} {
                lappend columnNets $net
            }
        }

        # Pins alternate with other columns to keep 0.6 um between pin
        # rectangles. VDD's column follows VBP's, so that VBP runs beside its
        # own rail.
        set others {}
        foreach net $columnNets {
            if {$net ni $pinNets && $net ne "VDD"} {lappend others $net}
        }
        set ordered {}
        foreach pin $pinNets {
            lappend ordered $pin
            if {$pin eq "VBP"} {
                lappend ordered VDD
            } elseif {[llength $others]} {
                lappend ordered [lindex $others 0]
                set others [lrange $others 1 end]
            }
        }
        set ordered [concat $ordered $others]
        set columns {}
        set cx [expr {$right + 1.0}]
        foreach net $ordered {
            dict set columns $net $cx
            set cx [expr {$cx + $columnPitch}]
        }
        set cellWidth [expr {$cx + 0.6}]

        # MIM tabs join the channel under the capacitors, added below once it is known
        set channelTracks {}
        for {set k 0} {$k <= [llength $order]} {incr k} {
            set list {}
            foreach t $terminals {
                if {[dict get $t channel] == $k} {lappend list $t}
            }
            dict set channelTracks $k $list
        }

        # MIM capacitors in two rows of four. The lower row takes CPB, CNR,
        # CPA and one unit of CVB, each with tabs for both plates in the channel
        # above the resistors. The upper row is the rest of CVB, its bottom
        # plates on the VDD rail above it and its top plates joined to the
        # lower unit, whose top tab lies over RZ.
        set mimWidth 33.36
        set mimPitch [expr {$mimWidth + $mimGap}]
        foreach t $terminals {
            if {[dict get $t owner] eq "RZ" && [dict get $t net] eq "VBZ"} {set rzX [stubX $t]}
        }
        set lowerMims {XCPB PB VDD XCNR NREF VSS XCVB4 VBZ VDD XCPA PBA VDD}
        set upperMims {XCVB0 VBZ VDD XCVB1 VBZ VDD XCVB2 VBZ VDD XCVB3 VBZ VDD}
        set tabTerminals {}
        set mimX 0.6
        foreach {name top bottom} $lowerMims {
            set bottomX [expr {$mimX + 4.0}]
            set topX [expr {$mimX + 10.0}]
            if {$name eq "XCVB4"} {
                set topX [expr {min(max($rzX, $mimX + 10.0), $mimX + 28.0)}]
            }
            dict set tabX $name [list $bottomX $topX]
            foreach {net x} [list $bottom $bottomX $top $topX] {
                lappend tabTerminals [dict create owner $name net $net side down \
                    rect [list [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0] tab 1]
            }
            set mimX [expr {$mimX + $mimPitch}]
        }
        set ringFloor {0 1.4 1 1.2 2 2.1 3 3.4 4 2.1}

        # channel heights and row positions; the guard ring bands set a floor

        # The MIM tabs join the channel above the resistors, and the cell is
        # made tall enough that the capacitors clear that channel and keep
        # metal3 and metal4 off the lower rows. Above the upper row, 1.5 um
        # hold the bar that joins its top plates.
        set mimTabChannel 1
        set y [expr {$railWidth + 0.9}]
        set shifts {}
        set channelY {}
        for {set k 0} {$k <= [llength $order]} {incr k} {
            set list [dict get $channelTracks $k]
            if {$k == $mimTabChannel} {set list [concat $list $tabTerminals]}
            set tracks [assignTracks $list $columns]
            set height [expr {2 * $channelMargin + [llength $tracks] * $trackPitch}]
            if {$k == 0} {set height [expr {$height + 0.2}]}
            if {$height < [dict get $ringFloor $k]} {set height [dict get $ringFloor $k]}
            dict set channelY $k [list $y $height]
            set y [expr {$y + $height}]
            if {$k < [llength $order]} {
                lassign [dict get $rowSpans [lindex $order $k]] ry0 ry1
                dict set shifts $k [expr {$y - $ry0}]
                set y [expr {$y + $ry1 - $ry0}]
            }
        }
        lassign [dict get $channelY $mimTabChannel] cy ch
        set cellHeight [expr {max($y + 0.3, $cy + $ch + 1.0 + 2 * 31.9 + $mimGap + 1.5) + $railWidth}]

        set final {}
        foreach row $order k [lrange [dict keys $shifts] 0 end] {
            lassign [dict get $trialSpans $row] ry0
            dict set final $row [expr {$ry0 + [dict get $shifts $k]}]
        }
        set trialTerminals $terminals
        lassign [placeRows $rows $order $final] rowSpans right
        set index 0
        foreach t $terminals {
            set old [lindex $trialTerminals $index]
            foreach key {channel row} {dict set t $key [dict get $old $key]}
            lset terminals $index $t
            incr index
        }
        set channelTracks {}
        for {set k 0} {$k <= [llength $order]} {incr k} {
            set list {}
            foreach t $terminals {
                if {[dict get $t channel] == $k} {lappend list $t}
            }
            dict set channelTracks $k $list
        }

        guardRings $rowSpans

        # MIM capacitors under the top rail
        set upperTop [expr {$cellHeight - $railWidth - 1.5}]
        set upperBottom [expr {$upperTop - 31.9}]
        set lowerBottom [expr {$upperBottom - $mimGap - 31.9}]
        set mims {}
        set mimX 0.6
        foreach {name top bottom} $lowerMims {
            dict set mims $name [mim $name $mimX $lowerBottom]
            set mimX [expr {$mimX + $mimPitch}]
        }
        set mimX 0.6
        foreach {name top bottom} $upperMims {
            dict set mims $name [mim $name $mimX $upperBottom]
            set mimX [expr {$mimX + $mimPitch}]
        }
        set mimRight [expr {$mimX - $mimGap}]
        if {$mimRight + 0.6 > $cellWidth} {set cellWidth [expr {$mimRight + 0.6}]}

        # channel routing
        set trackRecords {}
        for {set k 0} {$k <= [llength $order]} {incr k} {
            set list [dict get $channelTracks $k]
            if {$k == $mimTabChannel} {set list [concat $list $tabTerminals]}
            set tracks [assignTracks $list $columns]
            lassign [dict get $channelY $k] cy ch
            set base [expr {$cy + $channelMargin + $trackPitch / 2.0 + ($k == 0 ? 0.2 : 0.0)}]
            set trackY {}
            set i 0
            foreach track $tracks {
                set ty [expr {$base + $i * $trackPitch}]
                foreach segment $track {
                    lassign $segment net lo hi
                    rect metal2 $lo [expr {$ty - $trackWidth / 2.0}] $hi [expr {$ty + $trackWidth / 2.0}]
                    if {$net eq "shield"} {
                        dict lappend trackRecords VSS [list $k $ty]
                        continue
                    }
                    dict set trackY $net $ty
                    dict lappend trackRecords $net [list $k $ty]
                }
                incr i
            }
            # a gate stub that would cross a strip's stub moves along its pad
            set list [clearStubs $list $trackY]

            # stubs
            foreach t $list {
                set net [dict get $t net]
                set ty [dict get $trackY $net]
                set x [stubX $t]
                if {[dict exists $t tab]} {
                    dict lappend mimTabs [dict get $t owner] [list $net $x $ty]
                    continue
                }
                lassign [dict get $t rect] x0 y0 x1 y1
                if {[dict get $t side] eq "down"} {
                    rect metal1 [expr {$x - 0.13}] [expr {$ty - 0.16}] [expr {$x + 0.13}] [expr {$y0 + 0.2}]
                } else {
                    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.2}] [expr {$x + 0.13}] [expr {$ty + 0.16}]
                }
                via1 $x $ty
            }
            dict set channelY $k [list $cy $ch $trackY]
        }

        # columns
        set railTop [expr {$cellHeight - $railWidth}]
        foreach net $ordered {
            set x [dict get $columns $net]
            set ys {}
            foreach rec [dict get $trackRecords $net] {lappend ys [lindex $rec 1]}
            set ys [lsort -real $ys]
            set lo [expr {[lindex $ys 0] - 0.16}]
            set hi [expr {[lindex $ys end] + 0.16}]
            if {$net eq "VSS"} {set lo 0.0}
            if {$net eq "VDD"} {set hi $cellHeight}
            if {$net in $pinNets} {set lo [expr {$railWidth + 0.16}]}
            rect metal1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
            foreach ty $ys {via1 $x $ty}
            if {$net in $pinNets} {
                set py [expr {$railWidth + 0.36}]
                via1 $x $py
                rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$py + 0.2}]
                dict set pins $net [list metal2 [snapUm [expr {$x - 0.15}]] 0 [snapUm [expr {$x + 0.15}]] [snapUm [expr {$py + 0.2}]]]
            }
        }

        # lower MIM plates down to their tracks
        foreach {name top bottom} $lowerMims {
            lassign [dict get $mims $name] plate outline
            lassign $plate px0 py0 px1 py1
            lassign $outline mx0 my0 mx1 my1
            lassign [dict get $tabX $name] bottomX topX
            foreach tab [dict get $mimTabs $name] {
                lassign $tab net x ty
                if {$net eq $bottom && abs($x - $bottomX) < 0.01} {
                    rect metal3 [expr {$x - 0.5}] [expr {$ty - 0.3}] [expr {$x + 0.5}] [expr {$my0 + 1.0}]
                    via2 $x $ty
                } elseif {$net eq $top && abs($x - $topX) < 0.01} {
                    rect metal4 [expr {$x - 0.5}] [expr {$ty - 0.3}] [expr {$x + 0.5}] [expr {$py0 + 1.0}]
                    rect metal3 [expr {$x - 0.5}] [expr {$ty - 0.3}] [expr {$x + 0.5}] [expr {$ty + 1.4}]
                    rect via3 [expr {$x - 0.16}] [expr {$ty + 0.7}] [expr {$x + 0.16}] [expr {$ty + 1.02}]
                    via2 $x $ty
                } else {
                    error "bias: $name has a stray tab on $net"
                }
            }
        }

        # The upper row's top plates join in a metal4 bar above the row, clear
        # of the bottom plates' metal4 contacts along each unit's right side.
        set barY0 [expr {$upperTop + 0.35}]
        set barY1 [expr {$upperTop + 1.15}]
        set first [lindex [dict get $mims XCVB0] 1 0]
        set last [lindex [dict get $mims XCVB3] 0 2]
        rect metal4 [expr {$first + 10.0}] $barY0 [expr {$last - 10.0}] $barY1
        foreach {name top bottom} $upperMims {
            lassign [dict get $mims $name] plate outline
            lassign $plate px0 py0 px1 py1
            set x [expr {($px0 + $px1) / 2.0}]
            rect metal4 [expr {$x - 1.0}] [expr {$py1 - 1.0}] [expr {$x + 1.0}] $barY1
        }

        # CVB's lower unit joins the upper one above it, top plate to top plate
        lassign [dict get $mims XCVB4] plate
        lassign $plate lx0 ly0 lx1 ly1
        lassign [dict get $mims XCVB2] plate
        lassign $plate ux0 uy0 ux1 uy1
        set x [expr {($lx0 + $lx1) / 2.0}]
        rect metal4 [expr {$x - 1.0}] [expr {$ly1 - 1.0}] [expr {$x + 1.0}] [expr {$uy0 + 1.0}]

        # the upper row's bottom plates up onto the VDD rail
        set railMiddle [expr {$railTop + $railWidth / 2.0}]
        foreach {name top bottom} $upperMims {
            lassign [dict get $mims $name] plate outline
            lassign $outline mx0 my0 mx1 my1
            rect metal3 $mx0 [expr {$my1 - 1.0}] [expr {$mx1 - 1.0}] $cellHeight
            for {set x [expr {$mx0 + 1.0}]} {$x < $mx1 - 2.0} {set x [expr {$x + 1.0}]} {
                rect metal2 [expr {$x - 0.2}] [expr {$railMiddle - 0.2}] [expr {$x + 0.2}] [expr {$railMiddle + 0.2}]
                via1 $x $railMiddle
                via2 $x $railMiddle
            }
        }

        # supply rails
        rect metal1 0 0 $cellWidth $railWidth
        rect metal1 0 $railTop $cellWidth $cellHeight
        dict set pins VSS [list metal1 0 0 [snapUm $cellWidth] $railWidth]
        dict set pins VDD [list metal1 0 [snapUm $railTop] [snapUm $cellWidth] [snapUm $cellHeight]]

        # labels and ports
        set index 1
        foreach net {VCTRL PSEL VBN VBP VPRE VDD VSS} {
            lassign [dict get $pins $net] layer x0 y0 x1 y1
            box [snapUm $x0]um [snapUm $y0]um [snapUm $x1]um [snapUm $y1]um
            label $net c $layer
            port make $index
            incr index
        }

        set size [list [snapUm $cellWidth] [snapUm $cellHeight]]
        return $size
    }
}


# ring_d2s_dummy: the d2s input pair as plain devices, a row cell

namespace eval ::ring_d2s_dummy {
    ::rowcell::setup ring_d2s_dummy 4.8 7.4

    proc layout {cell w h} {
        set c [expr {$w / 2.0}]
        set nmos sky130_fd_pr__nfet_01v8
        set bare {guard 0 viasrc 0 viadrn 0 viagate 0}

        # tails, turned upright: source at the bottom, gates facing each other
        set yt 3.1
        set xa [expr {$c - 1.1}]
        set xb [expr {$c + 1.1}]
        set tail [dict merge $bare {w 0.42 l 4 nf 1 botc 0}]
        device $cell XM5A $nmos $xa $yt 90 $tail
        device $cell XM5B $nmos $xb $yt 270 $tail

        # input devices, gates contacted below
        set yi 6.3
        set x1 [expr {$c - 1.65}]
        set x2 [expr {$c - 0.55}]
        set x3 [expr {$c + 0.55}]
        set x4 [expr {$c + 1.65}]
        set input [dict merge $bare {w 1 l 0.15 nf 1 topc 0}]
        device $cell XM1A $nmos $x1 $yi 0 $input
        device $cell XM2A $nmos $x2 $yi 0 $input
        device $cell XM1B $nmos $x3 $yi 0 $input
        device $cell XM2B $nmos $x4 $yi 0 $input

        # substrate tap and rails
        ptap $cell
        rails $cell

        # tail sources to VSS
        foreach x [list $xa $xb] {
            rect li [expr {$x - 0.23}] 0.245 [expr {$x + 0.23}] [expr {$yt - 2.06}]
        }

        # VBN joins the two gates in li
        rect li [expr {$xa + 0.4}] [expr {$yt - 0.085}] [expr {$xb - 0.4}] [expr {$yt + 0.085}]
        mcon $c $yt
        via1 $c $yt
        rect metal2 [expr {$c - 0.15}] 0 [expr {$c + 0.15}] [expr {$yt + 0.18}]

        # drains of the input devices up to VDD
        foreach x [list $x1 $x2 $x3 $x4] {
            foreach side {-0.22 0.22} {
                set xd [expr {$x + $side}]
                if {($x == $x1 || $x == $x3) && $side > 0} continue
                if {($x == $x2 || $x == $x4) && $side < 0} continue
                rect li [expr {$xd - 0.085}] [expr {$yi + 0.4}] [expr {$xd + 0.085}] [expr {$h - 0.1}]
                mcon $xd [expr {$h - 0.24}]
            }
        }

        # SA and SB: input sources to the tail drains
        set ys [expr {$yi - 0.3}]
        foreach {xl xr xt} [list [expr {$x1 + 0.22}] [expr {$x2 - 0.22}] $xa \
                                 [expr {$x3 + 0.22}] [expr {$x4 - 0.22}] $xb] {
            mcon $xl $ys
            mcon $xr $ys
            rect metal1 [expr {$xl - 0.115}] [expr {$ys - 0.145}] [expr {$xr + 0.115}] [expr {$ys + 0.145}]
            mcon $xt [expr {$yt + 2.145}]
            rect metal1 [expr {$xt - 0.115}] [expr {$yt + 2.085}] [expr {$xt + 0.115}] $ys
        }

        # gates: INN vias just under the inner pair, INP vias lower beside the tails
        set yn 5.4
        set yp 4.8
        set pad [expr {$yi - 0.775}]
        foreach {x y} [list $x2 $yn $x3 $yn $x1 $yp $x4 $yp] {
            rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] $pad
            mcon $x $y
            via1 $x $y
        }
        rect metal2 [expr {$x1 - 0.15}] [expr {$yp - 0.15}] [expr {$x4 + 0.15}] [expr {$yp + 0.15}]
        rect metal2 [expr {$x2 - 0.15}] [expr {$yn - 0.15}] [expr {$x4 + 0.15}] [expr {$yn + 0.15}]

        # ports, in the subcircuit's order
        pin $cell INP metal2 [expr {$x1 - 0.15}] [expr {$yp - 0.15}] [expr {$x1 + 0.15}] $h
        pin $cell INN metal2 [expr {$x4 - 0.15}] [expr {$yn - 0.15}] [expr {$x4 + 0.15}] $h
        pin $cell VBN metal2 [expr {$c - 0.15}] 0 [expr {$c + 0.15}] [expr {$yt + 0.18}]
        supply $cell VDD top
        supply $cell VSS bottom
    }
}


# slave_idle: the idle detector, a row cell

namespace eval ::slave_idle {
    ::rowcell::setup slave_idle 9.3 7.4

    proc layout {cell w h} {
        set nmos sky130_fd_pr__nfet_01v8
        set pmos sky130_fd_pr__pfet_01v8
        set bare {guard 0 viasrc 0 viadrn 0 viagate 0}

        # nfets on one row, bottoms at y0, gates contacted above
        set y0 1.1
        set xmd 1.0
        set xmr 2.9
        set xca 5.0
        set xi1 6.5
        set xi2 8.0
        device $cell XMD $nmos $xmd [expr {$y0 + 0.21}] 0 [dict merge $bare {w 0.42 l 1 nf 1 botc 0}]
        device $cell XMR $nmos $xmr [expr {$y0 + 0.21}] 0 [dict merge $bare {w 0.42 l 1 nf 1 botc 0}]
        device $cell XCA $nmos $xca [expr {$y0 + 1.0}] 0 [dict merge $bare {w 2 l 1 nf 1 botc 0}]
        device $cell XI1N $nmos $xi1 [expr {$y0 + 0.21}] 0 [dict merge $bare {w 0.42 l 0.15 nf 1 botc 0}]
        device $cell XI2N $nmos $xi2 [expr {$y0 + 0.21}] 0 [dict merge $bare {w 0.42 l 0.15 nf 1 botc 0}]

        # pfets, gates contacted below; MC lies along the row over MD and MR
        set yp 5.42
        set xmc 2.49
        device $cell XMC $pmos $xmc $yp 0 [dict merge $bare {w 0.42 l 4 nf 1 topc 0}]
        device $cell XI1P $pmos $xi1 $yp 0 [dict merge $bare {w 0.84 l 0.15 nf 1 topc 0}]
        device $cell XI2P $pmos $xi2 $yp 0 [dict merge $bare {w 0.84 l 0.15 nf 1 topc 0}]
        foreach x [list $xi1 $xi2] {
            rect li [expr {$x - 0.085}] [expr {$y0 + 0.61}] [expr {$x + 0.085}] [expr {$yp - 0.61}]
        }
        set lanea [expr {$xmr + 0.645 + 0.45}]
        set laneab [expr {$xi1 + 0.22 + 0.55}]
        set laneidle [expr {$xi2 + 0.22 + 0.55}]

        # wells and taps
        rect nwell 0 4.5 $w $h
        ntap $cell
        ptap $cell
        rails $cell

        # supply strips
        foreach x [list [expr {$xmd - 0.645}] [expr {$xmd + 0.645}] [expr {$xmr - 0.645}] \
                       [expr {$xca - 0.645}] [expr {$xca + 0.645}] \
                       [expr {$xi1 - 0.22}] [expr {$xi2 - 0.22}]] {
            rect li [expr {$x - 0.085}] 0.245 [expr {$x + 0.085}] [expr {$y0 + 0.1}]
        }
        foreach x [list [expr {$xmc - 2.145}] [expr {$xi1 - 0.22}] [expr {$xi2 - 0.22}]] {
            rect li [expr {$x - 0.085}] [expr {$yp + 0.1}] [expr {$x + 0.085}] 7.085
        }

        # li jogs from the drains out to the lanes, under the nfets and over the pfets
        set yb 0.735
        set yt 6.135
        foreach {xs lane} [list [expr {$xmr + 0.645}] $lanea [expr {$xi1 + 0.22}] $laneab \
                               [expr {$xi2 + 0.22}] $laneidle] {
            rect li [expr {$xs - 0.085}] [expr {$yb - 0.085}] [expr {$lane + 0.085}] [expr {$yb + 0.085}]
            rect li [expr {$xs - 0.085}] [expr {$yb - 0.085}] [expr {$xs + 0.085}] [expr {$y0 + 0.1}]
            mcon $lane $yb horz
        }
        foreach {xs lane} [list [expr {$xi1 + 0.22}] $laneab [expr {$xi2 + 0.22}] $laneidle] {
            rect li [expr {$xs - 0.085}] [expr {$yt - 0.085}] [expr {$lane + 0.085}] [expr {$yt + 0.085}]
            rect li [expr {$xs - 0.085}] [expr {$yp + 0.3}] [expr {$xs + 0.085}] [expr {$yt + 0.085}]
            mcon $lane $yt horz
            rect metal1 [expr {$lane - 0.115}] [expr {$yb - 0.115}] [expr {$lane + 0.115}] [expr {$yt + 0.115}]
        }

        # A: MR's drain, MC's drain, the capacitor's gate and the first inverter
        set xd [expr {$xmc + 2.145}]
        mcon $xd $yp
        rect metal1 [expr {$lanea - 0.115}] [expr {$yb - 0.115}] [expr {$lanea + 0.115}] [expr {$yp + 0.145}]
        rect metal1 [expr {$lanea - 0.115}] [expr {$yp - 0.145}] [expr {$xd + 0.115}] [expr {$yp + 0.145}]
        set ya 3.9
        rect li [expr {$xca - 0.085}] [expr {$y0 + 2.19}] [expr {$xca + 0.085}] [expr {$ya + 0.085}]
        mcon $xca $ya horz
        mcon $xi1 $ya horz
        rect metal1 [expr {$lanea - 0.115}] [expr {$ya - 0.115}] [expr {$xi1 + 0.145}] [expr {$ya + 0.115}]

        # AB to the second inverter
        set yab 2.7
        mcon $xi2 $yab horz
        rect metal1 [expr {$laneab - 0.115}] [expr {$yab - 0.115}] [expr {$xi2 + 0.145}] [expr {$yab + 0.115}]

        # MC's gate to VSS, between the two input vias
        set xg 2.0
        mcon $xg [expr {$yp - 0.485}] horz
        rect metal1 [expr {$xg - 0.145}] 0 [expr {$xg + 0.145}] [expr {$yp - 0.37}]

        # DQSP and DQSN leave through the top edge, IDLE through the bottom
        set yv 2.3
        foreach x [list $xmd $xmr] {
            rect li [expr {$x - 0.085}] [expr {$y0 + 0.61}] [expr {$x + 0.085}] [expr {$yv + 0.085}]
            mcon $x $yv
            via1 $x $yv
        }
        set yi 2.2
        via1 $laneidle $yi

        # ports, in the subcircuit's order
        pin $cell DQSP metal2 [expr {$xmr - 0.15}] [expr {$yv - 0.18}] [expr {$xmr + 0.15}] $h
        pin $cell DQSN metal2 [expr {$xmd - 0.15}] [expr {$yv - 0.18}] [expr {$xmd + 0.15}] $h
        pin $cell IDLE metal2 [expr {$laneidle - 0.15}] 0 [expr {$laneidle + 0.15}] [expr {$yi + 0.18}]
        supply $cell VDD top
        supply $cell VSS bottom
    }
}


# slave_band: the keepers' band decode, a row cell

namespace eval ::slave_band {
    ::rowcell::setup slave_band 8.6 7.4

    proc layout {cell w h} {
        set bare {guard 0 viasrc 0 viadrn 0 viagate 0}

        # six gate columns: the OR (NOR and inverter), then the AND (NAND and inverter)
        set yn 1.31
        set yp 5.42
        set columns {
            1 0.75 XN1 XN3
            2 2.05 XN2 XN4
            3 3.35 XN5 XN6
            4 4.95 XA1 XA3
            5 6.25 XA2 XA4
            6 7.55 XA5 XA6
        }
        foreach {k x pname nname} $columns {
            set col($k) $x
            device $cell $pname sky130_fd_pr__pfet_01v8 $x $yp 0 [dict merge $bare {w 0.84 l 0.15 nf 1 topc 0}]
            device $cell $nname sky130_fd_pr__nfet_01v8 $x $yn 0 [dict merge $bare {w 0.42 l 0.15 nf 1 botc 0}]
            # gate bar from the nfet's pad up to the pfet's
            rect li [expr {$x - 0.085}] [expr {$yn + 0.4}] [expr {$x + 0.085}] [expr {$yp - 0.61}]
        }
        set ona [expr {$col(3) + 0.55}]
        set offc [expr {$col(4) - 0.55}]
        set onc [expr {$col(6) + 0.55}]
        set offa [expr {$col(1) + 0.65}]

        # wells and taps
        rect nwell 0 4.5 $w $h
        ntap $cell
        ptap $cell
        rails $cell

        # supply strips
        foreach {k side} {1 -1 2 1 3 -1 5 1 6 -1} {
            set x [expr {$col($k) + 0.22 * $side}]
            rect li [expr {$x - 0.085}] 0.245 [expr {$x + 0.085}] [expr {$yn - 0.1}]
        }
        foreach {k side} {1 -1 3 -1 4 -1 5 1 6 -1} {
            set x [expr {$col($k) + 0.22 * $side}]
            rect li [expr {$x - 0.085}] [expr {$yp + 0.3}] [expr {$x + 0.085}] 7.085
        }

        # li joins under the nfets (0.65-0.82) and over the pfets (6.05-6.22)
        set yb 0.735
        set yt 6.135
        # each join: left end, right end, height, and which ends sit on a device strip
        foreach {xl xr y ends} [list \
                [expr {$col(1) + 0.22}] [expr {$col(2) - 0.22}] $yb {1 1} \
                [expr {$col(4) + 0.22}] [expr {$col(5) - 0.22}] $yb {1 1} \
                [expr {$col(3) + 0.22}] $ona $yb {1 0} \
                $offc [expr {$col(4) - 0.22}] $yb {0 1} \
                [expr {$col(6) + 0.22}] $onc $yb {1 0} \
                [expr {$col(1) + 0.22}] [expr {$col(2) - 0.22}] $yt {1 1} \
                [expr {$col(4) + 0.22}] [expr {$col(5) - 0.22}] $yt {1 1} \
                [expr {$col(3) + 0.22}] $ona $yt {1 0} \
                [expr {$col(6) + 0.22}] $onc $yt {1 0}] {
            rect li [expr {$xl - 0.085}] [expr {$y - 0.085}] [expr {$xr + 0.085}] [expr {$y + 0.085}]
            foreach x [list $xl $xr] strip $ends {
                if {!$strip} continue
                if {$y < 3} {
                    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$yn - 0.1}]
                } else {
                    rect li [expr {$x - 0.085}] [expr {$yp + 0.3}] [expr {$x + 0.085}] [expr {$y + 0.085}]
                }
            }
        }
        # OFFA's pfet drain stands alone and reaches up to the met1 over the pfets
        set x [expr {$col(2) + 0.22}]
        rect li [expr {$x - 0.085}] [expr {$yp + 0.3}] [expr {$x + 0.085}] [expr {$yt + 0.085}]

        # lanes: OFFA, ONA, OFFC and ONC climb in met1 between the columns
        foreach x [list $offa $ona $offc $onc] {
            mcon $x $yb horz
            rect metal1 [expr {$x - 0.115}] [expr {$yb - 0.115}] [expr {$x + 0.115}] [expr {$yt + 0.115}]
        }
        mcon $ona $yt horz
        mcon $onc $yt horz
        set xd [expr {$col(2) + 0.22}]
        mcon $xd $yt horz
        rect metal1 [expr {$offa - 0.115}] [expr {$yt - 0.115}] [expr {$xd + 0.145}] [expr {$yt + 0.115}]
        set xd [expr {$col(4) + 0.65}]
        mcon $xd $yt horz
        rect metal1 [expr {$offc - 0.115}] [expr {$yt - 0.115}] [expr {$xd + 0.145}] [expr {$yt + 0.115}]

        # OFFA and OFFC to their inverters' gates
        set yo 2.7
        set yc 3.2
        mcon $col(3) $yo horz
        rect metal1 [expr {$offa - 0.115}] [expr {$yo - 0.115}] [expr {$col(3) + 0.145}] [expr {$yo + 0.115}]
        mcon $col(6) $yc horz
        rect metal1 [expr {$offc - 0.115}] [expr {$yc - 0.115}] [expr {$col(6) + 0.145}] [expr {$yc + 0.115}]

        # SB0 and SB1 join their columns in met2
        set y1 4.2
        set y0 3.7
        foreach {k y} [list 1 $y1 4 $y1 2 $y0 5 $y0] {
            mcon $col($k) $y
            via1 $col($k) $y
        }
        rect metal2 [expr {$col(1) - 0.15}] [expr {$y1 - 0.15}] [expr {$col(4) + 0.15}] [expr {$y1 + 0.15}]
        rect metal2 [expr {$col(2) - 0.15}] [expr {$y0 - 0.15}] [expr {$col(5) + 0.15}] [expr {$y0 + 0.15}]

        # outputs leave through the bottom edge
        set ya 2.2
        via1 $ona $ya
        via1 $onc $ya

        # ports, in the subcircuit's order
        pin $cell SB0 metal2 [expr {$col(1) - 0.15}] [expr {$y1 - 0.15}] [expr {$col(1) + 0.15}] $h
        pin $cell SB1 metal2 [expr {$col(5) - 0.15}] [expr {$y0 - 0.15}] [expr {$col(5) + 0.15}] $h
        pin $cell ONA metal2 [expr {$ona - 0.15}] 0 [expr {$ona + 0.15}] [expr {$ya + 0.18}]
        pin $cell ONC metal2 [expr {$onc - 0.15}] 0 [expr {$onc + 0.15}] [expr {$ya + 0.18}]
        supply $cell VDD top
        supply $cell VSS bottom
    }
}


# slave_keeper: one idle keeper of a measured cell, a row cell

namespace eval ::slave_keeper {
    ::rowcell::setup slave_keeper 14.9 7.4

    proc layout {cell w h} {
        set nmos sky130_fd_pr__nfet_01v8
        set bare {guard 0 viasrc 0 viadrn 0 viagate 0 botc 0}

        # one row of devices, bottoms at y0, gates contacted above
        set y0 1.45
        set devices {
            XDB  0.6  0.42 0.15 1
            XDA  1.6  0.42 0.15 1
            XKA  3.0  0.42 0.15 1
            XKB  4.0  0.42 0.15 1
            XK0  5.7  2.25 0.5  2
            XK1  7.5  2.7  0.5  1
            XS1  8.7  1    0.15 1
            XK2  9.9  3.6  0.5  1
            XS2  11.1 1    0.15 1
            XK3  12.7 2.7  0.5  2
            XS3  14.3 1    0.15 1
        }
        foreach {name x fw l nf} $devices {
            device $cell $name $nmos $x [expr {$y0 + $fw / 2.0}] 0 [dict merge $bare [list w $fw l $l nf $nf]]
            set top($name) [expr {$y0 + $fw}]
            set at($name) $x
        }

        # substrate tap under VSS
        ptap $cell

        # VSS below; the unlabelled strip above carries a row's VDD rail across the cell
        rails $cell

        # sources on VSS
        foreach x [list [expr {$at(XK0) - 0.79}] [expr {$at(XK0) + 0.79}] \
                       [expr {$at(XS1) + 0.22}] [expr {$at(XS2) + 0.22}] [expr {$at(XS3) + 0.22}]] {
            rect li [expr {$x - 0.085}] 0.245 [expr {$x + 0.085}] [expr {$y0 + 0.1}]
        }

        # KN collects the tail slices' drains on one met1 track
        set ykn 0.8
        set knstrips [list [expr {$at(XKB) + 0.22}] $at(XK0) [expr {$at(XK1) - 0.395}] \
                          [expr {$at(XK2) - 0.395}] $at(XK3)]
        foreach x $knstrips {
            rect li [expr {$x - 0.085}] [expr {$ykn - 0.085}] [expr {$x + 0.085}] [expr {$y0 + 0.1}]
            mcon $x $ykn horz
        }
        rect metal1 [expr {[lindex $knstrips 0] - 0.145}] [expr {$ykn - 0.115}] \
            [expr {[lindex $knstrips end] + 0.145}] [expr {$ykn + 0.115}]

        # neighbouring series nodes joined in li just under the devices
        set yb 1.1
        foreach {xl xr} [list [expr {$at(XDB) + 0.22}] [expr {$at(XDA) - 0.22}] \
                             [expr {$at(XKA) + 0.22}] [expr {$at(XKB) - 0.22}] \
                             [expr {$at(XK1) + 0.395}] [expr {$at(XS1) - 0.22}] \
                             [expr {$at(XK2) + 0.395}] [expr {$at(XS2) - 0.22}]] {
            rect li [expr {$xl - 0.085}] $yb [expr {$xr + 0.085}] [expr {$y0 + 0.1}]
            rect li [expr {$xl - 0.085}] $yb [expr {$xr + 0.085}] [expr {$yb + 0.17}]
            rect li [expr {$xr - 0.085}] $yb [expr {$xr + 0.085}] [expr {$y0 + 0.1}]
        }

        # K3 joins both outer strips of XK3 and XS3 in met1, over the KN strip
        set yk3 1.2
        set k3strips [list [expr {$at(XK3) - 0.79}] [expr {$at(XK3) + 0.79}] [expr {$at(XS3) - 0.22}]]
        foreach x $k3strips {
            rect li [expr {$x - 0.085}] [expr {$yk3 - 0.085}] [expr {$x + 0.085}] [expr {$y0 + 0.1}]
            mcon $x $yk3 horz
        }
        rect metal1 [expr {[lindex $k3strips 0] - 0.145}] [expr {$yk3 - 0.115}] \
            [expr {[lindex $k3strips end] + 0.145}] [expr {$yk3 + 0.115}]

        # XDB's gate to VSS
        set pad [expr {$top(XDB) + 0.275}]
        mcon $at(XDB) $pad horz
        rect metal1 [expr {$at(XDB) - 0.115}] 0 [expr {$at(XDB) + 0.115}] [expr {$pad + 0.115}]

        # OUTP and OUTN leave through the bottom edge
        set yo [expr {$y0 + 0.21}]
        set xop [expr {$at(XDA) + 0.22}]
        set xon [expr {$at(XKA) - 0.22}]
        foreach x [list $xop $xon] {
            mcon $x $yo
            via1 $x $yo
        }

        # single gates: a via above each pad, met2 up through the top edge
        foreach name {XDA XKA XKB XS1 XS2 XS3} {
            set x $at($name)
            set yv [expr {$top($name) + 0.6}]
            rect li [expr {$x - 0.085}] [expr {$top($name) + 0.19}] [expr {$x + 0.085}] [expr {$yv + 0.085}]
            mcon $x $yv
            via1 $x $yv
            set gate($name) [list [expr {$x - 0.15}] [expr {$yv - 0.18}] [expr {$x + 0.15}] $h]
        }

        # KBIAS: every slice's gate pad up to one met1 track
        set ykb 6.0
        set kbpads [list [expr {$at(XK0) - 0.395}] [expr {$at(XK0) + 0.395}] $at(XK1) $at(XK2) \
                        [expr {$at(XK3) - 0.395}] [expr {$at(XK3) + 0.395}]]
        set kbtops [list $top(XK0) $top(XK0) $top(XK1) $top(XK2) $top(XK3) $top(XK3)]
        foreach x $kbpads t $kbtops {
            rect li [expr {$x - 0.085}] [expr {$t + 0.19}] [expr {$x + 0.085}] [expr {$ykb + 0.085}]
            mcon $x $ykb horz
        }
        rect metal1 [expr {[lindex $kbpads 0] - 0.145}] [expr {$ykb - 0.115}] \
            [expr {[lindex $kbpads end] + 0.145}] [expr {$ykb + 0.115}]
        via1 $at(XK0) $ykb

        # ports, in the subcircuit's order
        pin $cell OUTN metal2 [expr {$xon - 0.15}] 0 [expr {$xon + 0.15}] [expr {$yo + 0.18}]
        pin $cell INN metal2 {*}$gate(XKA)
        pin $cell OUTP metal2 [expr {$xop - 0.15}] 0 [expr {$xop + 0.15}] [expr {$yo + 0.18}]
        pin $cell INP metal2 {*}$gate(XDA)
        pin $cell IDLE metal2 {*}$gate(XKB)
        pin $cell KBIAS metal2 [expr {$at(XK0) - 0.15}] [expr {$ykb - 0.18}] [expr {$at(XK0) + 0.15}] $h
        pin $cell ONA metal2 {*}$gate(XS1)
        pin $cell SB1 metal2 {*}$gate(XS2)
        pin $cell ONC metal2 {*}$gate(XS3)
        supply $cell VSS bottom
    }
}


# slave_rk: the keepers' bias resistor, one long nfet on VDD

namespace eval ::slave_rk {
    ::rowcell::setup slave_rk 9.4 7.4

    proc layout {cell w h} {
        set c [expr {$w / 2.0}]
        set bare {guard 0 viasrc 0 viadrn 0 viagate 0}

        # one long device, lying along the row, gate contacted above
        set yd 1.6
        device $cell XRK sky130_fd_pr__nfet_01v8 $c $yd 0 [dict merge $bare {w 0.42 l 8 nf 1 botc 0}]

        # substrate tap under B
        ptap $cell

        # rails: B below, G above (G sits on VDD in the slave, so a row's VDD rail runs through)
        rails $cell

        # gate up to G
        rect li [expr {$c - 0.3}] [expr {$yd + 0.4}] [expr {$c + 0.3}] [expr {$h - 0.1}]
        foreach x [list [expr {$c - 0.2}] [expr {$c + 0.2}]] {
            mcon $x [expr {$h - 0.24}]
        }

        # drain and source out on met2 through the bottom edge
        set xd [expr {$c - 4.145}]
        set xs [expr {$c + 4.145}]
        foreach x [list $xd $xs] {
            mcon $x $yd
            via1 $x $yd
        }

        pin $cell D metal2 [expr {$xd - 0.15}] 0 [expr {$xd + 0.15}] [expr {$yd + 0.18}]
        supply $cell G top
        pin $cell S metal2 [expr {$xs - 0.15}] 0 [expr {$xs + 0.15}] [expr {$yd + 0.18}]
        supply $cell B bottom
    }
}


# vcocore: the delay row, the small cells under it, the two biases above, channels, rails and straps

namespace eval ::vcocore {
    variable size {}

    # row of delay cells, common centroid: ring at 0 3 4 7, slave at 1 2 5 6, the measured pair
    # XS1 XS2 at 2 and 5. The ring's nets span 4 3 4 3 cell pitches (O1 O2 O3 TAP), and their
    # tracks run on until each carries as much wire as the longest. The measured outputs span 3
    # (S1, with both keepers on it) and 1 (OUT, whose tracks run on).
    variable row {X1 XCV XS1 X4 X2 XS2 XDN X3}

    # delay cell connections: INP INN OUTP OUTN, then the bias set
    variable cells {
        X1  {INP TAPN INN TAPP OUTP O1P  OUTN O1N}
        X2  {INP O1P  INN O1N  OUTP O2P  OUTN O2N}
        X3  {INP O2P  INN O2N  OUTP O3P  OUTN O3N}
        X4  {INP O3P  INN O3N  OUTP TAPP OUTN TAPN}
        XCV {INP DQSP INN DQSN OUTP REFP OUTN REFN}
        XS1 {INP REFP INN REFN OUTP S1P  OUTN S1N}
        XS2 {INP S1P  INN S1N  OUTP OUTP OUTN OUTN}
        XDN {INP OUTP INN OUTN OUTP DNP  OUTN DNN}
    }
    variable ringBias  {B0 B0 B1 B1 VBN VBN VBP VBP}
    variable slaveBias {B0 SB0 B1 SB1 VBN VBN2 VBP VHOLD}

    # small cells under the row, by column: cell name, instance, connections
    variable under {
        0 {{ring_d2s_dummy XD1A {INP O1P INN O1N VBN VBN}}
           {ring_d2s_dummy XD1B {INP O1P INN O1N VBN VBN}}}
        1 {{ring_d2s_dummy XL1 {INP REFP INN REFN VBN VBN2}}
           {slave_idle XID {DQSP DQSP DQSN DQSN IDLE IDLE}}}
        2 {{ring_d2s_dummy XL2A {INP S1P INN S1N VBN VBN2}}
           {ring_d2s_dummy XL2B {INP S1P INN S1N VBN VBN2}}
           {slave_keeper XK1 {OUTN S1N INN REFN OUTP S1P INP REFP IDLE IDLE KBIAS KBIAS ONA ONA SB1 SB1 ONC ONC}}}
        3 {{slave_band XDEC {SB0 SB0 SB1 SB1 ONA ONA ONC ONC}}
           {slave_rk XRK {D VBN2 G VDD S KBIAS B VSS}}}
        4 {{ring_d2s_dummy XD2A {INP O2P INN O2N VBN VBN}}
           {ring_d2s_dummy XD2B {INP O2P INN O2N VBN VBN}}}
        5 {{ring_d2s_dummy XL3 {INP OUTP INN OUTN VBN VBN2}}
           {slave_keeper XK2 {OUTN OUTN INN S1N OUTP OUTP INP S1P IDLE IDLE KBIAS KBIAS ONA ONA SB1 SB1 ONC ONC}}}
        6 {{ring_d2s_dummy XL4A {INP DNP INN DNN VBN VBN2}}
           {ring_d2s_dummy XL4B {INP DNP INN DNN VBN VBN2}}}
        7 {{ring_d2s_dummy XD3A {INP O3P INN O3N VBN VBN}}
           {ring_d2s_dummy XD3B {INP O3P INN O3N VBN VBN}}}
    }

    # the two bias generators above the row, the slave's mirrored on the right
    variable biases {
        XBIAS {VCTRL VCTRL PSEL PSEL VBN VBN VBP VBP VPRE VPRE}
        XB2   {VCTRL VHOLD PSEL VSS VBN VBN2 VBP VBP2}
    }

    # preferred track order in each channel, bottom to top; nets not listed follow in name order,
    # and "-" leaves a track's place empty. The static nets lie next to the small cells. The slave's
    # tracks and the ring's are kept apart by VSS shields: an active DQS coupled into the ring's
    # tracks through their neighbours pulled the ring by several per cent a cycle.
    # A delay cell's bottom pins stand INP OUTN OUTP INN at 0.9 um, so its stubs run side by side
    # down to their tracks, input beside output in the Miller sense and the output pair together,
    # each pair as far as the shallower of its two tracks. Every pair therefore has its N track near
    # the row and its P track deep, and the slave's N tracks lie above the ring's and its P tracks
    # below them, so that the measured cells' stubs run side by side for 2 to 8 um and the ring's
    # for 10 to 14 um. Coupling counts twice in the Miller sense and between a pair, so equal
    # totals are not equal loads. The full-swing DQS pair lies among the static nets, and static
    # nets lie between the keepers' outputs in the base channel. In the bias channel VBN and VBN2
    # lie between VSS shields and VBP between VDD ones, so that each bias follows its own rail;
    # VHOLD has empty places beside it.
    variable order {
        base {VBN OUTP ONA OUTN ONC S1P IDLE S1N KBIAS VBN2}
        low  {SB0 SB1 KBIAS ONA ONC IDLE DQSP DQSN - -
              REFP - S1P - OUTP DNP -
              VSS/1
              O3P TAPP O2P O1P TAPN O2N O1N O3N
              VSS
              REFN DNN - S1N - OUTN}
        high {VSS/1 VBN VSS/2 VDD/1 VBP VDD/2 B0 B1 VCTRL PSEL VPRE
              VSS VBN2 VSS/3 - VHOLD - SB0 SB1 VBP2}
    }

    # the ring's stage nets, drawn to one length
    variable ringNets {O1P O1N O2P O2N O3P O3N TAPP TAPN}

    # OUT spans one cell, so its tracks run on by these lengths (um). They leave OUT about 4 fF
    # under the ring stage nets' mean, because XS1, driven by conv's sharper edge, runs about 2 ps
    # slower than a ring stage on the same load.
    variable runOn {OUTP 120 OUTN 120}

    # tracks with no pin, as channel and net: the shields
    variable shields {low VSS low VSS/1 high VSS/1 high VSS/2 high VSS/3 high VDD/1 high VDD/2}

    # port order of the schematic
    variable portOrder {VCTRL PSEL B0 B1 SB0 SB1 DQSP DQSN VHOLD TAPP TAPN OUTP OUTN REFP REFN VBP VPRE VDD VSS}

    # inner nets keep the schematic's names (ring and slave are levels there), so that a bench
    # probes v(xvco.xring.o1p) in the extracted block as in the schematic
    variable inner {
        O1P xring.o1p O1N xring.o1n O2P xring.o2p O2N xring.o2n O3P xring.o3p O3N xring.o3n
        VBN vbn VBN2 xslave.vbn2 S1P xslave.s1p S1N xslave.s1n DNP xslave.dnp DNN xslave.dnn
        VBP2 xslave.vbp2 IDLE xslave.idle KBIAS xslave.kbias ONA xslave.ona ONC xslave.onc
    }

    # ports labelled at their track's left or right end: a port is not run out to the block's edge,
    # so that no net carries more wire than its cells need
    variable leftPorts  {VCTRL PSEL VPRE VBP B0 B1 TAPP TAPN}
    variable rightPorts {VHOLD SB0 SB1 DQSP DQSN OUTP OUTN REFP REFN}

    # nets in more than one channel are joined by met2 columns beside the row, on the slave's
    # side for these and on the ring's for the rest
    variable spineRight {VBN2 SB0 SB1 IDLE KBIAS ONA ONC OUTP OUTN S1P S1N REFP REFN DNP DNN}

    # pins under a small cell that join their net in the signal channel through a column just
    # beside the cell, so that a measured net stays as short as a ring net; the two columns stand
    # localPitch apart, because at 1 um they added 2 fF between S1P and S1N
    variable localJoins {slave_keeper {OUTP OUTN}}
    variable localPitch 2.5

    # rail pins of cells whose supply ports have other names
    variable railPins {slave_rk {VSS B VDD G}}

    variable trackWidth 0.4
    variable trackPitch 1.2
    variable channelMargin 1.2
    variable spinePitch 1.0
    variable strapWidth 3.0
    variable edgeMargin 1.0

    variable placed {}
    variable stubs {}
    variable trackY
    variable netTerminals

    proc snap {value} {
        return [format %.3f [expr {round($value / 0.005) * 0.005}]]
    }

    proc rect {layer x0 y0 x1 y1} {
        if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
        if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
        box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
        paint $layer
    }

    proc square {layer x y half} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # place an instance with its own origin at (x, y); a mirrored one still spans [x, x + W]
    proc place {cell name x y mirrored} {
        variable placed
        lassign [set ::${cell}::size] w h
        if {$mirrored} {
            getcell $cell h child ${w}um 0um parent [snap $x]um [snap $y]um
        } else {
            getcell $cell child 0um 0um parent [snap $x]um [snap $y]um
        }
        identify $name
        dict set placed $name [list $cell $x $y $mirrored]
    }

    # a pin of a placed instance in block coordinates: {layer x0 y0 x1 y1 edge}
    proc pin {name port} {
        variable placed
        lassign [dict get $placed $name] cell x y mirrored
        lassign [set ::${cell}::size] w h
        if {![dict exists [set ::${cell}::pins] $port]} {
            error "vcocore: cell $cell has no pin $port"
        }
        lassign [dict get [set ::${cell}::pins] $port] layer px0 py0 px1 py1
        if {$mirrored} {
            lassign [list [expr {$w - $px1}] [expr {$w - $px0}]] px0 px1
        }
        if {$py1 >= $h - 0.01} {
            set edge top
        } elseif {$py0 <= 0.01} {
            set edge bottom
        } else {
            error "vcocore: pin $port of $cell touches neither its top nor its bottom edge"
        }
        return [list $layer [expr {$x + $px0}] [expr {$y + $py0}] [expr {$x + $px1}] [expr {$y + $py1}] $edge]
    }

    proc terminal {net name port} {
        variable netTerminals
        dict lappend netTerminals $net [list $name $port]
    }

    # the channel a pin's stub runs into: under the small cells, between them and the delay row,
    # or above the delay row
    proc channel {cell port} {
        lassign [set ::${cell}::size] w h
        lassign [dict get [set ::${cell}::pins] $port] layer x0 y0 x1 y1
        set edge [expr {$y1 >= $h - 0.01 ? "top" : "bottom"}]
        switch -- $cell {
            dcell { return [expr {$edge eq "bottom" ? "low" : "high"}] }
            bias { return high }
            default { return [expr {$edge eq "bottom" ? "base" : "low"}] }
        }
    }

    # met2 from a pin's edge to its track, via2 onto the track
    proc stub {net name port} {
        variable placed
        variable trackY
        variable stubs
        lassign [pin $name $port] layer x0 y0 x1 y1 edge
        if {$layer ne "metal2"} { error "vcocore: pin $port of $name is on $layer, not metal2" }
        set key [channel [lindex [dict get $placed $name] 0] $port],$net
        if {![dict exists $trackY $key]} { error "vcocore: no track for $net in channel $key" }
        set yt [dict get $trackY $key]
        set xc [expr {($x0 + $x1) / 2.0}]
        if {$edge eq "top"} { set ys $y0 } else { set ys $y1 }
        set ylo [expr {min($ys, $yt - 0.19)}]
        set yhi [expr {max($ys, $yt + 0.19)}]
        rect metal2 $x0 $ylo $x1 $yhi
        square via2 $xc $yt 0.14
        lappend stubs [list $net $x0 $x1 $ylo $yhi]
        return [list $key $xc]
    }

    proc track {key xa xb} {
        variable trackY
        variable trackWidth
        set y [dict get $trackY $key]
        set half [expr {$trackWidth / 2.0}]
        # a track with one via still meets met3's least area
        set xb [expr {max($xb, $xa + 0.6)}]
        rect metal3 [expr {$xa - 0.25}] [expr {$y - $half}] [expr {$xb + 0.25}] [expr {$y + $half}]
    }

    # a met1 rail's end run out to a met4 strap, with stacked vias under the strap
    proc railToStrap {xa xb y0 y1 xs0 xs1} {
        rect metal1 [expr {min($xa, $xs0)}] $y0 [expr {max($xb, $xs1)}] $y1
        rect metal2 $xs0 $y0 $xs1 $y1
        rect metal3 $xs0 $y0 $xs1 $y1
        rect metal4 $xs0 $y0 $xs1 $y1
        set yc [expr {($y0 + $y1) / 2.0}]
        for {set x [expr {$xs0 + 0.4}]} {$x + 0.4 <= $xs1} {set x [expr {$x + 0.7}]} {
            square via1 $x $yc 0.13
            square via2 $x $yc 0.14
        }
        for {set x [expr {$xs0 + 0.45}]} {$x + 0.45 <= $xs1} {set x [expr {$x + 0.8}]} {
            square via3 $x $yc 0.16
        }
    }

    # a track's end under a strap
    proc trackToStrap {key xs0 xs1} {
        variable trackY
        set y [dict get $trackY $key]
        for {set x [expr {$xs0 + 0.45}]} {$x + 0.45 <= $xs1} {set x [expr {$x + 0.8}]} {
            square via3 $x $y 0.16
        }
    }

    # the first x from xs on where no top-edge pin of the cell lies within 0.5 um of a taken span
    proc clearOf {cell xs taken} {
        lassign [set ::${cell}::size] w h
        for {set step 0} {$step < 200} {incr step} {
            set clear 1
            dict for {port rect} [set ::${cell}::pins] {
                lassign $rect layer px0 py0 px1 py1
                if {$layer ne "metal2" || $py1 < $h - 0.01} continue
                foreach span $taken {
                    lassign $span tx0 tx1
                    if {$xs + $px0 < $tx1 + 0.5 && $tx0 - 0.5 < $xs + $px1} { set clear 0 }
                }
            }
            if {$clear} { return $xs }
            set xs [expr {$xs + 0.1}]
        }
        error "vcocore: no place for $cell clear of the delay cells' pins"
    }

    # The x nearest to xs at which no bottom-edge pin of the cell, mirrored or
    # not, lies within 0.5 um of a taken span
    proc clearAbove {cell xs mirrored taken} {
        lassign [set ::${cell}::size] w h
        for {set step 0} {$step < 400} {incr step} {
            set x [expr {$xs + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]
            set clear 1
            dict for {port rect} [set ::${cell}::pins] {
                lassign $rect layer px0 py0 px1 py1
                if {$layer ne "metal2" || $py0 > 0.01} continue
                if {$mirrored} { lassign [list [expr {$w - $px1}] [expr {$w - $px0}]] px0 px1 }
                foreach span $taken {
                    lassign $span tx0 tx1
                    if {$x + $px0 < $tx1 + 0.5 && $tx0 - 0.5 < $x + $px1} { set clear 0 }
                }
            }
            if {$clear} { return $x }
        }
        error "vcocore: no place for $cell clear of the delay cells' pins"
    }

    proc checkStubs {} {
        variable stubs
        set n [llength $stubs]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $stubs $i] neta ax0 ax1 ay0 ay1
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $stubs $j] netb bx0 bx1 by0 by1
                if {$neta eq $netb} continue
                if {$ax0 - 0.14 < $bx1 && $bx0 - 0.14 < $ax1 && $ay0 - 0.14 < $by1 && $by0 - 0.14 < $ay1} {
                    error "vcocore: stubs of $neta and $netb meet near x = $ax0"
                }
            }
        }
    }

    proc label {net layer x0 y0 x1 y1} {
        variable portOrder
        rect $layer $x0 $y0 $x1 $y1
        magic::label $net c $layer
        set index [lsearch -exact $portOrder $net]
        if {$index >= 0} { port make [expr {$index + 1}] }
    }

    # the rails of one row: the gaps between cells filled, both ends run out to the straps
    proc rails {names straps} {
        variable placed
        variable railPins
        foreach rail {VSS VDD} {
            set spans {}
            foreach name $names {
                set cell [lindex [dict get $placed $name] 0]
                set port $rail
                if {[dict exists $railPins $cell $rail]} { set port [dict get $railPins $cell $rail] }
                # a cell with no such port carries the row's rail across unlabelled
                if {![dict exists [set ::${cell}::pins] $port]} continue
                lassign [pin $name $port] layer x0 y0 x1 y1
                lappend spans [list $x0 $x1 $y0 $y1]
            }
            set spans [lsort -real -index 0 $spans]
            for {set i 1} {$i < [llength $spans]} {incr i} {
                lassign [lindex $spans [expr {$i - 1}]] ax0 ax1 ay0 ay1
                lassign [lindex $spans $i] bx0 bx1 by0 by1
                if {$bx0 > $ax1} { rect metal1 $ax1 [expr {max($ay0, $by0)}] $bx0 [expr {min($ay1, $by1)}] }
            }
            lassign [lindex $spans 0] fx0 fx1 fy0 fy1
            lassign [lindex $spans end] lx0 lx1 ly0 ly1
            lassign [dict get $straps $rail] left right
            railToStrap [lindex $left 0] $fx0 $fy0 $fy1 {*}$left
            railToStrap $lx1 [lindex $right 1] $ly0 $ly1 {*}$right
        }
    }

    proc draw {} {
        variable row
        variable cells
        variable ringBias
        variable slaveBias
        variable under
        variable biases
        variable order
        variable leftPorts
        variable rightPorts
        variable spineRight
        variable railPins
        variable shields
        variable localJoins
        variable localPitch
        variable ringNets
        variable runOn
        variable inner
        variable trackPitch
        variable channelMargin
        variable spinePitch
        variable strapWidth
        variable edgeMargin
        variable placed {}
        variable stubs {}
        variable trackY {}
        variable netTerminals {}
        variable size

        foreach cell {dcell bias ring_d2s_dummy slave_idle slave_band slave_keeper slave_rk} {
            ::${cell}::draw
        }
        load vcocore
        select top cell
        delete

        # every instance and its connections, supplies excepted (they run on rails)
        set instances {}
        foreach name $row {
            set bias [expr {$name in {X1 X2 X3 X4} ? $ringBias : $slaveBias}]
            dict set instances $name [list dcell [concat [dict get $cells $name] $bias]]
        }
        foreach {col list} $under {
            foreach item $list {
                lassign $item cell name connections
                set keep {}
                foreach {port net} $connections {
                    if {$net ni {VDD VSS} || $cell ne "slave_rk"} { lappend keep $port $net }
                }
                dict set instances $name [list $cell $keep]
            }
        }
        foreach {name connections} $biases { dict set instances $name [list bias $connections] }

        # tracks of each channel: the preferred order, then the rest
        set used {base {} low {} high {}}
        dict for {name item} $instances {
            lassign $item cell connections
            foreach {port net} $connections {
                set channel [channel $cell $port]
                if {$net ni [dict get $used $channel]} { dict lappend used $channel $net }
                terminal $net $name $port
            }
        }
        foreach {channel net} $shields { dict lappend used $channel $net }
        set tracks {}
        foreach channel {base low high} {
            set list {}
            foreach net [dict get $order $channel] {
                if {$net eq "-" || $net in [dict get $used $channel]} { lappend list $net }
            }
            foreach net [lsort [dict get $used $channel]] {
                if {$net ni $list} { lappend list $net }
            }
            dict set tracks $channel $list
        }
        variable trackList $tracks

        lassign $::dcell::size cellW cellH
        set smallH [lindex $::ring_d2s_dummy::size 1]
        lassign $::bias::size biasW biasH

        # heights, bottom to top: base channel, small cells, signal channel, delay row, bias
        # channel, biases
        set heights {}
        foreach channel {base low high} {
            dict set heights $channel [expr {2 * $channelMargin + [llength [dict get $tracks $channel]] * $trackPitch}]
        }
        set ySmall [dict get $heights base]
        set yRow [expr {$ySmall + $smallH + [dict get $heights low]}]
        set yBias [expr {$yRow + $cellH + [dict get $heights high]}]
        set blockH [expr {$yBias + $biasH}]
        foreach channel {base low high} start [list 0 [expr {$ySmall + $smallH}] [expr {$yRow + $cellH}]] {
            set i 0
            foreach net [dict get $tracks $channel] {
                dict set trackY $channel,$net [expr {$start + $channelMargin + ($i + 0.5) * $trackPitch}]
                incr i
            }
        }

        # nets in more than one channel go up a spine column, or a column beside their cell
        set localNets {}
        dict for {name item} $instances {
            lassign $item cell connections
            if {[dict exists $localJoins $cell]} {
                foreach port [dict get $localJoins $cell] { lappend localNets [dict get $connections $port] }
            }
        }
        set spineLeft {}
        set spineRightUsed {}
        dict for {net terms} $netTerminals {
            set channels {}
            foreach channel {base low high} {
                if {[dict exists $trackY $channel,$net]} { lappend channels $channel }
            }
            if {[llength $channels] < 2 || $net in $localNets} continue
            if {$net in $spineRight} { lappend spineRightUsed $net } else { lappend spineLeft $net }
        }

        # horizontal plan: straps, spine, row, spine, straps
        set spineW [expr {(max([llength $spineLeft], [llength $spineRightUsed]) + 1) * $spinePitch}]
        set x0 [expr {$edgeMargin + 2 * $strapWidth + 1.5 + $spineW}]
        set rowW [expr {8 * $cellW}]
        if {$rowW < 2 * $biasW + 4.0} { error "vcocore: the row is narrower than the two biases" }
        set blockW [expr {2 * $x0 + $rowW}]

        # delay cells, the right half mirrored
        set col 0
        foreach name $row {
            place dcell $name [expr {$x0 + $col * $cellW}] $yRow [expr {$col >= 4}]
            incr col
        }

        # the delay cells' signal pins, whose stubs come down into the signal channel
        set taken {}
        foreach name $row {
            foreach port {INP INN OUTP OUTN} {
                lassign [pin $name $port] layer px0 py0 px1 py1
                lappend taken [list $px0 $px1]
            }
        }

        # small cells, each column's from its left side, each moved right until none of its top
        # pins sits under a delay cell's signal pin
        set smallNames {}
        set localX {}
        foreach {col list} $under {
            set xs [expr {$x0 + $col * $cellW + 0.5}]
            foreach item $list {
                lassign $item cell name
                set xs [clearOf $cell $xs $taken]
                place $cell $name $xs $ySmall 0
                lappend smallNames $name
                set xs [expr {$xs + [lindex [set ::${cell}::size] 0]}]
                if {[dict exists $localJoins $cell]} {
                    set connections [lindex [dict get $instances $name] 1]
                    foreach port [dict get $localJoins $cell] {
                        set xs [expr {$xs + $localPitch}]
                        dict set localX [dict get $connections $port] $xs
                    }
                    set xs [expr {$xs + 1.0}]
                }
            }
            if {$xs > $x0 + ($col + 1) * $cellW} { error "vcocore: the small cells of column $col overrun it" }
        }

        # biases, centred on each half, the slave's mirrored, each moved until
        # none of its pins sits over a delay cell's top pin
        set above {}
        foreach name $row {
            dict for {port rect} $::dcell::pins {
                lassign [pin $name $port] layer px0 py0 px1 py1 edge
                if {$layer eq "metal2" && $edge eq "top"} { lappend above [list $px0 $px1] }
            }
        }
        place bias XBIAS [clearAbove bias [expr {$x0 + 2 * $cellW - $biasW / 2.0}] 0 $above] $yBias 0
        place bias XB2 [clearAbove bias [expr {$x0 + 6 * $cellW - $biasW / 2.0}] 1 $above] $yBias 1

        # straps: VSS outside VDD on the left, VDD outside VSS on the right
        set vssL [list $edgeMargin [expr {$edgeMargin + $strapWidth}]]
        set vddL [list [expr {$edgeMargin + $strapWidth + 0.5}] [expr {$edgeMargin + 2 * $strapWidth + 0.5}]]
        set vddR [list [expr {$blockW - $edgeMargin - $strapWidth}] [expr {$blockW - $edgeMargin}]]
        set vssR [list [expr {$blockW - $edgeMargin - 2 * $strapWidth - 0.5}] [expr {$blockW - $edgeMargin - $strapWidth - 0.5}]]
        set straps [dict create VSS [list $vssL $vssR] VDD [list $vddL $vddR]]
        foreach pair [list $vssL $vddL $vssR $vddR] {
            lassign $pair a b
            rect metal4 $a 0 $b $blockH
        }
        label VSS metal4 [lindex $vssL 0] 0 [lindex $vssL 1] $blockH
        label VDD metal4 [lindex $vddL 0] 0 [lindex $vddL 1] $blockH

        # spine columns
        set spineX {}
        set i 1
        foreach net $spineLeft { dict set spineX $net [expr {$x0 - $i * $spinePitch}]; incr i }
        set i 1
        foreach net $spineRightUsed { dict set spineX $net [expr {$x0 + $rowW + $i * $spinePitch}]; incr i }

        # stubs and tracks
        set spans {}
        dict for {net terms} $netTerminals {
            foreach term $terms {
                lassign $term name port
                lassign [stub $net $name $port] key x
                dict lappend spans $key $x
            }
        }
        foreach {channel net} $shields { dict lappend spans $channel,$net [expr {$x0 + $rowW}] }
        dict for {net x} [dict merge $spineX $localX] {
            set ys {}
            foreach channel {base low high} {
                if {[dict exists $trackY $channel,$net]} {
                    dict lappend spans $channel,$net $x
                    set y [dict get $trackY $channel,$net]
                    lappend ys $y
                    square via2 $x $y 0.14
                }
            }
            set ya [tcl::mathfunc::min {*}$ys]
            set yb [tcl::mathfunc::max {*}$ys]
            rect metal2 [expr {$x - 0.15}] [expr {$ya - 0.19}] [expr {$x + 0.15}] [expr {$yb + 0.19}]
            lappend stubs [list $net [expr {$x - 0.15}] [expr {$x + 0.15}] [expr {$ya - 0.19}] [expr {$yb + 0.19}]]
        }
        # The ring's stage nets span 4, 3, 4 and 3 cells, and the taps' d2s pairs lie outside the
        # block, so each stage net's track runs on toward the row's middle until its track and
        # stubs together are as long as the longest stage net's.
        set wire {}
        foreach net $ringNets {
            set xs [dict get $spans low,$net]
            set length [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
            foreach stub $stubs {
                lassign $stub stubNet sx0 sx1 sy0 sy1
                if {$stubNet eq $net} { set length [expr {$length + $sy1 - $sy0}] }
            }
            dict set wire $net $length
        }
        set longest [tcl::mathfunc::max {*}[dict values $wire]]
        set middle [expr {$x0 + $rowW / 2.0}]
        foreach net $ringNets {
            set xs [dict get $spans low,$net]
            set xa [tcl::mathfunc::min {*}$xs]
            set xb [tcl::mathfunc::max {*}$xs]
            set short [expr {$longest - [dict get $wire $net]}]
            if {$short < 0.01} continue
            dict lappend spans low,$net [expr {($xa + $xb) / 2.0 < $middle ? $xb + $short : $xa - $short}]
        }

        # the measured output's tracks run on toward the row's middle as well
        dict for {net length} $runOn {
            set xs [dict get $spans low,$net]
            set xa [tcl::mathfunc::min {*}$xs]
            set xb [tcl::mathfunc::max {*}$xs]
            dict lappend spans low,$net [expr {($xa + $xb) / 2.0 < $middle ? $xb + $length : $xa - $length}]
        }

        set labelled {}
        dict for {key xs} $spans {
            lassign [split $key ,] channel net
            set port [expr {$channel ne "base" && $net ni $labelled && ($net in $leftPorts || $net in $rightPorts)}]
            set supply [lindex [split $net /] 0]
            if {$supply in {VDD VSS}} {
                lassign [lindex [dict get $straps $supply] 0] a b
                lappend xs [expr {$a + 0.25}]
                trackToStrap $key $a $b
            }
            set xa [tcl::mathfunc::min {*}$xs]
            set xb [tcl::mathfunc::max {*}$xs]
            track $key $xa $xb
            set y [dict get $trackY $key]
            if {[dict exists $inner $net] && $net ni $labelled} {
                lappend labelled $net
                magic::box [snap [expr {$xa - 0.2}]]um [snap [expr {$y - 0.2}]]um [snap [expr {$xa + 0.2}]]um [snap [expr {$y + 0.2}]]um
                magic::label [dict get $inner $net] c metal3
            }
            if {$port} {
                lappend labelled $net
                set xe [expr {$net in $leftPorts ? $xa : $xb}]
                label $net metal3 [expr {$xe - 0.25}] [expr {$y - 0.2}] [expr {$xe + 0.25}] [expr {$y + 0.2}]
            }
        }
        checkStubs

        # supplies: each row's rails to both straps
        rails $row $straps
        rails $smallNames $straps
        rails {XBIAS XB2} $straps

        set size [list $blockW $blockH]
    }
}

# batch run from build/layout: draw and write the GDS
drc off
if {[catch {::vcocore::draw} message]} {
    puts "vcocore: $message"
    quit -noprompt
}
load vcocore
select top cell
lassign $::vcocore::size width height
puts "vcocore: drawn, [format %.2f $width] x [format %.2f $height] um"

# written before any DRC style is loaded, because drc(full) writes no RPM layer and the resistors
# would read back as generic poly
gds write vcocore.gds
load ring_d2s_dummy
gds write ring_d2s_dummy.gds
puts "vcocore: wrote vcocore.gds"
quit -noprompt
