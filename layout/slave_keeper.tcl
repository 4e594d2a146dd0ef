# slave_keeper: one idle keeper of a measured cell, a row cell

namespace eval ::slave_keeper {
    variable cell slave_keeper
    variable size {}
    variable pins {}

    variable width 14.9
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
            device $name $nmos $x [expr {$y0 + $fw / 2.0}] 0 [dict merge $bare [list w $fw l $l nf $nf]]
            set top($name) [expr {$y0 + $fw}]
            set at($name) $x
        }

        # substrate tap under VSS
        rect psd 0.15 0.125 [expr {$w - 0.15}] 0.535
        rect li 0.2 0.245 [expr {$w - 0.2}] 0.415
        for {set x 0.4} {$x < $w - 0.3} {set x [expr {$x + 0.5}]} {
            box [um [expr {$x - 0.085}]] 0.245um [um [expr {$x + 0.085}]] 0.415um
            paint psc
            mcon $x 0.33 horz
        }

        # VSS below; the unlabelled strip above carries a row's VDD rail across the cell
        rect metal1 0 0 $w $rail
        rect metal1 0 [expr {$h - $rail}] $w $h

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
        pin OUTN metal2 [expr {$xon - 0.15}] 0 [expr {$xon + 0.15}] [expr {$yo + 0.18}]
        pin INN metal2 {*}$gate(XKA)
        pin OUTP metal2 [expr {$xop - 0.15}] 0 [expr {$xop + 0.15}] [expr {$yo + 0.18}]
        pin INP metal2 {*}$gate(XDA)
        pin IDLE metal2 {*}$gate(XKB)
        pin KBIAS metal2 [expr {$at(XK0) - 0.15}] [expr {$ykb - 0.18}] [expr {$at(XK0) + 0.15}] $h
        pin ONA metal2 {*}$gate(XS1)
        pin SB1 metal2 {*}$gate(XS2)
        pin ONC metal2 {*}$gate(XS3)
        pin VSS metal1 0 0 $w $rail ground

        set size [list $w $h]
        box values 0 0 0 0
        return $cell
    }
}
