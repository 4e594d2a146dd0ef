# ring_d2s_dummy: the d2s input pair as plain devices, a row cell

namespace eval ::ring_d2s_dummy {
    variable cell ring_d2s_dummy
    variable size {}
    variable pins {}

    variable width 4.8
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
        set nmos sky130_fd_pr__nfet_01v8
        set bare {guard 0 viasrc 0 viadrn 0 viagate 0}

        # tails, turned upright: source at the bottom, gates facing each other
        set yt 3.1
        set xa [expr {$c - 1.1}]
        set xb [expr {$c + 1.1}]
        set tail [dict merge $bare {w 0.42 l 4 nf 1 botc 0}]
        device XM5A $nmos $xa $yt 90 $tail
        device XM5B $nmos $xb $yt 270 $tail

        # input devices, gates contacted below
        set yi 6.3
        set x1 [expr {$c - 1.65}]
        set x2 [expr {$c - 0.55}]
        set x3 [expr {$c + 0.55}]
        set x4 [expr {$c + 1.65}]
        set input [dict merge $bare {w 1 l 0.15 nf 1 topc 0}]
        device XM1A $nmos $x1 $yi 0 $input
        device XM2A $nmos $x2 $yi 0 $input
        device XM1B $nmos $x3 $yi 0 $input
        device XM2B $nmos $x4 $yi 0 $input

        # substrate tap under VSS
        rect psd 0.15 0.125 [expr {$w - 0.15}] 0.535
        rect li 0.2 0.245 [expr {$w - 0.2}] 0.415
        for {set x 0.4} {$x < $w - 0.3} {set x [expr {$x + 0.5}]} {
            box [um [expr {$x - 0.085}]] 0.245um [um [expr {$x + 0.085}]] 0.415um
            paint psc
            mcon $x 0.33 horz
        }

        # rails
        rect metal1 0 0 $w $rail
        rect metal1 0 [expr {$h - $rail}] $w $h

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
        pin INP metal2 [expr {$x1 - 0.15}] [expr {$yp - 0.15}] [expr {$x1 + 0.15}] $h
        pin INN metal2 [expr {$x4 - 0.15}] [expr {$yn - 0.15}] [expr {$x4 + 0.15}] $h
        pin VBN metal2 [expr {$c - 0.15}] 0 [expr {$c + 0.15}] [expr {$yt + 0.18}]
        pin VDD metal1 0 [expr {$h - $rail}] $w $h power
        pin VSS metal1 0 0 $w $rail ground

        set size [list $w $h]
        box values 0 0 0 0
        return $cell
    }
}
