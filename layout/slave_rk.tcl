# slave_rk: the keepers' bias resistor, one long nfet on VDD

namespace eval ::slave_rk {
    variable cell slave_rk
    variable size {}
    variable pins {}

    variable width 9.4
    variable height 7.4
    variable rail 0.48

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

    # A kit device in its own subcell, the centre of its gates placed at x y
    proc device {name type x y orient params} {
        variable cell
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

    # A port: the whole wire is painted, and its last micron at the cell's edge is the pin,
    # so that pins on the two edges keep well apart.
    proc pin {name layer x0 y0 x1 y1 {use signal}} {
        variable pins
        variable height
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

    proc clear {} {
        variable cell
        load $cell
        box values -100000 -100000 100000 100000
        select area
        delete
        erase *
    }

    proc draw {} {
        variable cell
        variable size
        variable pins
        variable width
        variable height
        variable rail
        set pins {}
        clear

        # the kit's contact procedures read the box in internal units
        units internal

        set w $width
        set h $height
        set c [expr {$w / 2.0}]
        set bare {guard 0 viasrc 0 viadrn 0 viagate 0}

        # one long device, lying along the row, gate contacted above
        set yd 1.6
        device XRK sky130_fd_pr__nfet_01v8 $c $yd 0 [dict merge $bare {w 0.42 l 8 nf 1 botc 0}]

        # substrate tap under B
        rect psd 0.15 0.125 [expr {$w - 0.15}] 0.535
        rect li 0.2 0.245 [expr {$w - 0.2}] 0.415
        for {set x 0.4} {$x < $w - 0.3} {set x [expr {$x + 0.5}]} {
            box [um [expr {$x - 0.085}]] 0.245um [um [expr {$x + 0.085}]] 0.415um
            paint psc
            mcon $x 0.33 horz
        }

        # rails: B below, G above (G sits on VDD in the slave, so a row's VDD rail runs through)
        rect metal1 0 0 $w $rail
        rect metal1 0 [expr {$h - $rail}] $w $h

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

        pin D metal2 [expr {$xd - 0.15}] 0 [expr {$xd + 0.15}] [expr {$yd + 0.18}]
        pin G metal1 0 [expr {$h - $rail}] $w $h power
        pin S metal2 [expr {$xs - 0.15}] 0 [expr {$xs + 0.15}] [expr {$yd + 0.18}]
        pin B metal1 0 0 $w $rail ground

        set size [list $w $h]
        box values 0 0 0 0
        return $cell
    }
}
