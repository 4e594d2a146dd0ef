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
