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
