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
