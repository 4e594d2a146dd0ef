# slave_idle: the idle detector, a row cell

namespace eval ::slave_idle {
    variable cell slave_idle
    variable size {}
    variable pins {}

    variable width 9.3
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
        set pmos sky130_fd_pr__pfet_01v8
        set bare {guard 0 viasrc 0 viadrn 0 viagate 0}

        # nfets on one row, bottoms at y0, gates contacted above
        set y0 1.1
        set xmd 1.0
        set xmr 2.9
        set xca 5.0
        set xi1 6.5
        set xi2 8.0
        device XMD $nmos $xmd [expr {$y0 + 0.21}] 0 [dict merge $bare {w 0.42 l 1 nf 1 botc 0}]
        device XMR $nmos $xmr [expr {$y0 + 0.21}] 0 [dict merge $bare {w 0.42 l 1 nf 1 botc 0}]
        device XCA $nmos $xca [expr {$y0 + 1.0}] 0 [dict merge $bare {w 2 l 1 nf 1 botc 0}]
        device XI1N $nmos $xi1 [expr {$y0 + 0.21}] 0 [dict merge $bare {w 0.42 l 0.15 nf 1 botc 0}]
        device XI2N $nmos $xi2 [expr {$y0 + 0.21}] 0 [dict merge $bare {w 0.42 l 0.15 nf 1 botc 0}]

        # pfets, gates contacted below; MC lies along the row over MD and MR
        set yp 5.42
        set xmc 2.49
        device XMC $pmos $xmc $yp 0 [dict merge $bare {w 0.42 l 4 nf 1 topc 0}]
        device XI1P $pmos $xi1 $yp 0 [dict merge $bare {w 0.84 l 0.15 nf 1 topc 0}]
        device XI2P $pmos $xi2 $yp 0 [dict merge $bare {w 0.84 l 0.15 nf 1 topc 0}]
        foreach x [list $xi1 $xi2] {
            rect li [expr {$x - 0.085}] [expr {$y0 + 0.61}] [expr {$x + 0.085}] [expr {$yp - 0.61}]
        }
        set lanea [expr {$xmr + 0.645 + 0.45}]
        set laneab [expr {$xi1 + 0.22 + 0.55}]
        set laneidle [expr {$xi2 + 0.22 + 0.55}]

        # wells and taps
        rect nwell 0 4.5 $w $h
        rect nsd 0.2 6.795 [expr {$w - 0.2}] 7.205
        rect li 0.2 6.915 [expr {$w - 0.2}] 7.085
        rect psd 0.15 0.125 [expr {$w - 0.15}] 0.535
        rect li 0.2 0.245 [expr {$w - 0.2}] 0.415
        for {set x 0.4} {$x < $w - 0.3} {set x [expr {$x + 0.5}]} {
            box [um [expr {$x - 0.085}]] 0.245um [um [expr {$x + 0.085}]] 0.415um
            paint psc
            mcon $x 0.33 horz
            box [um [expr {$x - 0.085}]] 6.915um [um [expr {$x + 0.085}]] 7.085um
            paint nsc
            mcon $x 7.0 horz
        }
        rect metal1 0 0 $w $rail
        rect metal1 0 [expr {$h - $rail}] $w $h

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
        pin DQSP metal2 [expr {$xmr - 0.15}] [expr {$yv - 0.18}] [expr {$xmr + 0.15}] $h
        pin DQSN metal2 [expr {$xmd - 0.15}] [expr {$yv - 0.18}] [expr {$xmd + 0.15}] $h
        pin IDLE metal2 [expr {$laneidle - 0.15}] 0 [expr {$laneidle + 0.15}] [expr {$yi + 0.18}]
        pin VDD metal1 0 [expr {$h - $rail}] $w $h power
        pin VSS metal1 0 0 $w $rail ground

        set size [list $w $h]
        box values 0 0 0 0
        return $cell
    }
}
