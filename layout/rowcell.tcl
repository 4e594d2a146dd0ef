# rowcell: drawing procedures shared by the small row cells

namespace eval ::rowcell {
    namespace export um rect mcon via1 device pin ptap ntap rails supply

    # A row cell's namespace: its outline and rail width, the results of draw, and draw itself,
    # which empties the cell and hands it to the cell's own layout procedure.
    proc setup {cell width height {rail 0.48}} {
        namespace eval ::$cell [list variable width $width]
        namespace eval ::$cell [list variable height $height]
        namespace eval ::$cell [list variable rail $rail]
        namespace eval ::$cell {
            variable size {}
            variable pins {}
            namespace import ::rowcell::*
        }
        proc ::${cell}::draw {} [list ::rowcell::draw $cell]
    }

    proc draw {cell} {
        upvar #0 ::${cell}::size size ::${cell}::pins pins
        upvar #0 ::${cell}::width width ::${cell}::height height
        set pins {}
        load $cell
        box values -100000 -100000 100000 100000
        select area
        delete
        erase *

        # the kit's contact procedures read the box in internal units
        units internal

        ::${cell}::layout $cell $width $height
        set size [list $width $height]
        box values 0 0 0 0
        return $cell
    }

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

    # A kit device in its own subcell of the cell, the centre of its gates placed at x y
    proc device {cell name type x y orient params} {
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

    # A port of the cell: the whole wire is painted, and its last micron at the cell's edge is
    # the pin, so that pins on the two edges keep well apart.
    proc pin {cell name layer x0 y0 x1 y1 {use signal}} {
        upvar #0 ::${cell}::pins pins ::${cell}::height height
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

    # substrate tap along the bottom edge, under VSS
    proc ptap {cell} {
        upvar #0 ::${cell}::width width
        rect psd 0.15 0.125 [expr {$width - 0.15}] 0.535
        rect li 0.2 0.245 [expr {$width - 0.2}] 0.415
        for {set x 0.4} {$x < $width - 0.3} {set x [expr {$x + 0.5}]} {
            box [um [expr {$x - 0.085}]] 0.245um [um [expr {$x + 0.085}]] 0.415um
            paint psc
            mcon $x 0.33 horz
        }
    }

    # n-well tap along the top edge, under VDD
    proc ntap {cell} {
        upvar #0 ::${cell}::width width ::${cell}::height height
        set y [expr {$height - 0.4}]
        rect nsd 0.2 [expr {$y - 0.205}] [expr {$width - 0.2}] [expr {$y + 0.205}]
        rect li 0.2 [expr {$y - 0.085}] [expr {$width - 0.2}] [expr {$y + 0.085}]
        for {set x 0.4} {$x < $width - 0.3} {set x [expr {$x + 0.5}]} {
            box [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] \
                [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
            paint nsc
            mcon $x $y horz
        }
    }

    # met1 rails along the bottom and top edges
    proc rails {cell} {
        upvar #0 ::${cell}::width width ::${cell}::height height ::${cell}::rail rail
        rect metal1 0 0 $width $rail
        rect metal1 0 [expr {$height - $rail}] $width $height
    }

    # A rail made a supply port: power on the top edge, ground on the bottom
    proc supply {cell name edge} {
        upvar #0 ::${cell}::width width ::${cell}::height height ::${cell}::rail rail
        if {$edge eq "top"} {
            pin $cell $name metal1 0 [expr {$height - $rail}] $width $height power
        } else {
            pin $cell $name metal1 0 0 $width $rail ground
        }
    }
}
