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
