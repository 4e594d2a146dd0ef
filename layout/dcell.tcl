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
            vbn {8.06 8.46 8.86 9.26} \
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
                if {$i % 2 == 0} {
                    vline locali $sx 0.25 [expr {[dict get $y tail0] + 0.1}]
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
            set yv [lindex [dict get $y vbn] $k]
            vline locali $jx $gy [expr {$yv + 0.085}]
            mcon $jx $yv
            need VBN$k $yv $jx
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
        set vss 7.66
        set on [dict create 1 {ONA 19.4} 2 {B1 19.8} 3 {ONC 20.2}]
        set off [dict create 1 [list HG1 [lindex $hg 1]] 2 [list HG2 [lindex $hg 2]] 3 [list HG3 [lindex $hg 3]]]
        set nch [dict create VHG 0.9 B1B 1.3 OFFA 1.7 ONA 2.1 XNC 2.5 OFFC 2.9 ONC 3.3]
        set pch [dict create B1B 22.3 OFFA 22.7 XNA 23.1 ONA 23.5 OFFC 23.9 ONC 24.3]

        # VSS strap up to the switch track
        rect metal1 $xs 0 [expr {$xs + 0.3}] [expr {$vss + 0.115}]
        need VSSD $vss [expr {$xs + 0.15}]

        # Slice switches: the pass and pull-down pair on VBN, the transmission
        # gate and pull-up on VBP, gates on met2 up to their control tracks
        set vbn0 [list VBN0 [lindex $vbn 0]]
        set vbp0 [list VBP0 [lindex $vbp 0]]
        foreach k {1 2 3} {
            set vbnk [list VBN$k [lindex $vbn $k]]
            set vbpk [list VBP$k [lindex $vbp $k]]
            set onk [dict get $on $k]
            set offk [dict get $off $k]
            set xn [expr {$xs + 1.5 + 2 * ($k - 1)}]
            set xg [expr {$xs + 1.0 + 3 * ($k - 1)}]

            set g [device ps$k $nfet 0.42 0.15 1 $xn 9.81 {*}$lionly]
            drop $g down [list $vbn0 $vbnk]
            set gy [gatebar $g 1 top]
            mcon $xn $gy
            riser $xn [list [list "" $gy] $onk]

            set g [device pd$k $nfet 0.42 0.15 1 [expr {$xn + 1.0}] 9.81 {*}$lionly]
            drop $g down [list $vbnk [list VSSD $vss]]
            set gy [gatebar $g 1 top]
            mcon [expr {$xn + 1.0}] $gy
            riser [expr {$xn + 1.0}] [list [list "" $gy] $offk]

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
