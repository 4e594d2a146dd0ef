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
