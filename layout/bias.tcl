namespace eval ::bias {
    variable size {}
    variable pins {}

    variable railWidth 0.5
    variable trackWidth 0.30
    variable trackPitch 0.48
    variable columnPitch 0.48
    variable deviceGap 0.5
    variable channelMargin 0.34
    variable mimGap 1.5
    variable ringWidth 0.41
    variable dummies 1

    variable elements {}
    variable devices
    variable terminals
    variable record

    # paint helpers

    proc rect {layer x0 y0 x1 y1} {
        box [snapUm $x0]um [snapUm $y0]um [snapUm $x1]um [snapUm $y1]um
        paint $layer
    }

    proc snapUm {value} {
        return [format %.3f [expr {round($value / 0.005) * 0.005}]]
    }

    proc via1 {x y} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    proc via2 {x y} {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }

    # device generation

    # The kit's generators place a device but tell nothing about where its
    # contacts are, so every paint call of the real drawing pass is recorded
    # while the generator runs (the sizing pass runs with all layers locked).
    proc recordPaint {} {
        proc ::sky130::paint {args} {
            if {[llength [magic::tech lock]] < 5} {
                lappend ::bias::record [list [lindex $args 0] {*}[magic::box values]]
            }
            magic::paint {*}$args
        }
    }

    proc stopRecording {} {
        rename ::sky130::paint {}
    }

    proc generate {name device x y parameters} {
        variable record
        variable devices
        set record {}
        set before [cellname list children bias]
        box [snapUm $x]um [snapUm $y]um [snapUm $x]um [snapUm $y]um
        recordPaint
        magic::gencell sky130::$device $name {*}$parameters
        stopRecording
        foreach child [cellname list children bias] {
            if {[lsearch -exact $before $child] < 0} {
                catch {cellname delete bias_$name}
                cellname rename $child bias_$name
            }
        }
        select cell $name
        lassign [box values] px0 py0 px1 py1
        select clear

        set cx0 1e9; set cy0 1e9
        foreach entry $record {
            lassign $entry layer x0 y0 x1 y1
            if {$x0 < $cx0} {set cx0 $x0}
            if {$y0 < $cy0} {set cy0 $y0}
        }
        set dx [expr {($px0 - $cx0) * 0.005}]
        set dy [expr {($py0 - $cy0) * 0.005}]

        set shapes {}
        foreach entry $record {
            lassign $entry layer x0 y0 x1 y1
            lappend shapes [list $layer [expr {$x0 * 0.005 + $dx}] [expr {$y0 * 0.005 + $dy}] \
                [expr {$x1 * 0.005 + $dx}] [expr {$y1 * 0.005 + $dy}]]
        }
        dict set devices $name [dict create bbox [list [expr {$px0 * 0.005}] [expr {$py0 * 0.005}] \
            [expr {$px1 * 0.005}] [expr {$py1 * 0.005}]] shapes $shapes]
        return [dict get $devices $name bbox]
    }

    proc uniqueRects {rects} {
        set seen {}
        set result {}
        foreach r $rects {
            set key [format "%.3f %.3f %.3f %.3f" {*}$r]
            if {[lsearch -exact $seen $key] < 0} {
                lappend seen $key
                lappend result $r
            }
        }
        return [lsort -real -index 0 $result]
    }

    # Source/drain strips are the metal1 rectangles across the diffusion and
    # gate pads the ones above it; each becomes a terminal routed on its own.
    proc mosTerminals {name strips gates} {
        variable devices
        set shapes [dict get $devices $name shapes]
        set dy0 1e9; set dy1 -1e9
        foreach s $shapes {
            lassign $s layer x0 y0 x1 y1
            if {$layer in {ndiff pdiff}} {
                if {$y0 < $dy0} {set dy0 $y0}
                if {$y1 > $dy1} {set dy1 $y1}
            }
        }
        set middle [expr {($dy0 + $dy1) / 2.0}]
        set stripRects {}
        set padRects {}
        foreach s $shapes {
            lassign $s layer x0 y0 x1 y1
            if {$layer ne "m1" && $layer ne "metal1"} continue
            if {$y0 < $middle && $y1 > $middle} {
                lappend stripRects [list $x0 $y0 $x1 $y1]
            } elseif {$y0 > $dy1} {
                lappend padRects [list $x0 $y0 $x1 $y1]
            } else {
                error "bias: $name has a gate contact below its diffusion"
            }
        }
        set stripRects [uniqueRects $stripRects]
        set padRects [uniqueRects $padRects]
        if {[llength $stripRects] != [llength $strips] || [llength $padRects] != [llength $gates]} {
            error "bias: $name has [llength $stripRects] strips and [llength $padRects] gate pads"
        }
        foreach r $stripRects net $strips {
            addTerminal $name $net down $r
        }
        foreach r $padRects net $gates {
            addTerminal $name $net up $r
        }
    }

    proc addTerminal {owner net side r} {
        variable terminals
        lappend terminals [dict create owner $owner net $net side $side rect $r]
    }

    proc mos {name device w l nf strips gates x y} {
        generate $name $device $x $y [list w $w l $l nf $nf m 1 guard 0 full_metal 1 \
            topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]
        mosTerminals $name $strips $gates
        return [dict get $::bias::devices $name bbox]
    }

    # Segments of one resistor PCell are joined in series by metal1 straps,
    # alternately at the top and the bottom, so both ends finish at the bottom.
    proc resistor {name segments length ends x y} {
        variable devices
        set bbox [generate $name sky130_fd_pr__res_high_po_0p35 $x $y \
            [list w 0.35 l $length nx $segments m 1 guard 0 full_metal 1]]
        set top {}
        set bottom {}
        set middle [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
        foreach s [dict get $devices $name shapes] {
            lassign $s layer x0 y0 x1 y1
            if {$layer ne "m1" && $layer ne "metal1"} continue
            if {$y0 > $middle} {lappend top [list $x0 $y0 $x1 $y1]} else {lappend bottom [list $x0 $y0 $x1 $y1]}
        }
        set top [uniqueRects $top]
        set bottom [uniqueRects $bottom]
        if {[llength $top] != $segments || [llength $bottom] != $segments} {
            error "bias: $name has [llength $top] top and [llength $bottom] bottom contacts"
        }
        for {set i 0} {$i < $segments - 1} {incr i} {
            set pads [expr {$i % 2 == 0 ? $top : $bottom}]
            lassign [lindex $pads $i] ax0 ay0 ax1 ay1
            lassign [lindex $pads [expr {$i + 1}]] bx0 by0 bx1 by1
            if {$i % 2 == 0} {
                rect metal1 $ax0 [expr {$ay1 - 0.4}] $bx1 $ay1
            } else {
                rect metal1 $ax0 $ay0 $bx1 [expr {$ay0 + 0.4}]
            }
        }
        addTerminal $name [lindex $ends 0] down [lindex $bottom 0]
        addTerminal $name [lindex $ends 1] down [lindex $bottom end]
        return $bbox
    }

    # Well and substrate taps: a column of tap diffusion under a metal1 strip.
    proc tap {name kind net x y height} {
        variable devices
        set x1 [expr {$x + 0.41}]
        set y1 [expr {$y + $height}]
        if {$kind eq "n"} {
            set diffusion nsubdiff; set contact nsubdiffcont
        } else {
            set diffusion psubdiff; set contact psubdiffcont
        }
        rect $diffusion $x $y $x1 $y1
        rect locali [expr {$x + 0.12}] [expr {$y + 0.04}] [expr {$x + 0.29}] [expr {$y1 - 0.04}]
        rect $contact [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + 0.29}] [expr {$y1 - 0.12}]
        rect metal1 [expr {$x + 0.09}] [expr {$y + 0.1}] [expr {$x + 0.32}] [expr {$y1 - 0.1}]
        rect viali [expr {$x + 0.12}] [expr {$y + 0.16}] [expr {$x + 0.29}] [expr {$y1 - 0.16}]
        set bbox [list $x $y $x1 $y1]
        dict set devices $name [dict create bbox $bbox shapes {}]
        addTerminal $name $net down [list [expr {$x + 0.09}] [expr {$y + 0.1}] [expr {$x + 0.32}] [expr {$y1 - 0.1}]]
        return $bbox
    }

    # guard rings

    # A ring is a closed path of tap strips through the corners given, each
    # corner the lower left of a strip's square. Strips are tap diffusion,
    # contacts and local interconnect only, so the channel wiring above
    # crosses them freely; the Post and Well taps in the rows tie them.
    proc ring {kind corners} {
        variable ringWidth
        if {$kind eq "n"} {
            set diffusion nsubdiff; set contact nsubdiffcont
        } else {
            set diffusion psubdiff; set contact psubdiffcont
        }
        set w $ringWidth
        set count [llength $corners]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $corners $i] ax ay
            lassign [lindex $corners [expr {($i + 1) % $count}]] bx by
            set x0 [expr {min($ax, $bx)}]; set x1 [expr {max($ax, $bx) + $w}]
            set y0 [expr {min($ay, $by)}]; set y1 [expr {max($ay, $by) + $w}]
            rect $diffusion $x0 $y0 $x1 $y1
            rect locali [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
            # contacts stop short of the corners so that no two cut arrays meet
            if {$ay == $by} {
                rect $contact [expr {$x0 + $w + 0.2}] [expr {$y0 + 0.12}] [expr {$x1 - $w - 0.2}] [expr {$y1 - 0.12}]
            } else {
                rect $contact [expr {$x0 + 0.12}] [expr {$y0 + $w + 0.2}] [expr {$x1 - 0.12}] [expr {$y1 - $w - 0.2}]
            }
        }
    }

    proc postX {name} {
        return [lindex [dict get $::bias::devices $name bbox] 0]
    }

    # The reference (XR1, XR2, MN0-MN2) and the amplifier (MA1-MA9, MAT) each
    # get a p+ ring, sharing the side between them; the amplifier's pMOS,
    # with MPB in the shared mirror, and the other pMOS each sit in an n-well
    # inside an n+ ring.
    proc guardRings {rowSpans} {
        variable ringWidth
        set w $ringWidth
        set clear 0.34
        foreach row {resistors nmos mirror pmos} {
            lassign [dict get $rowSpans $row] base top end start bottom
            dict set low $row $bottom
            dict set high $row $top
        }

        set x0 [postX refPost0]
        set xMiddle [postX refPost3]
        set xEast [postX ampPost0]
        if {abs([postX ampPost2] - $xEast) > 0.001 || abs([postX refPost1] - $xMiddle) > 0.001} {
            error "bias: the guard ring posts are not lined up"
        }
        set xAmp [postX ampPost4]
        set xWell [postX ampWell0]
        set xWellEast [postX ampWell1]
        set xWellAmp [postX ampWell3]
        set xOther [postX otherWell0]
        set xOtherEast [postX otherWell1]

        # high-resistance poly needs 0.48 um to any diffusion (poly.9)
        set pBottom [expr {[dict get $low resistors] - 0.55 - $w}]
        set pUnder [expr {[dict get $low nmos] - $clear - $w}]
        set pOver [expr {[dict get $high nmos] + $clear}]
        set nBottom [expr {[dict get $low mirror] - $clear - $w}]
        set nMirrorTop [expr {[dict get $high mirror] + $clear}]
        set nOtherBottom [expr {[dict get $low pmos] - $clear - $w}]
        set pBetween [expr {($nMirrorTop + $w + 0.2 + $nOtherBottom - 0.2) / 2.0 - $w / 2.0}]
        set nTop [expr {[dict get $high pmos] + $clear}]
        set pTop [expr {$nTop + $w + 0.2 + 0.3}]

        if {$nBottom - 0.2 - 0.3 < $pOver + $w || $nOtherBottom - 0.2 - ($nMirrorTop + $w + 0.2) < 1.41} {
            error "bias: a channel is too low for its guard rings"
        }

        ring p [list [list $x0 $pBottom] [list $xMiddle $pBottom] [list $xMiddle $pOver] [list $x0 $pOver]]
        ring p [list [list $x0 $pOver] [list $xMiddle $pOver] [list $xMiddle $pUnder] [list $xEast $pUnder] \
            [list $xEast $pBetween] [list $xAmp $pBetween] [list $xAmp $pTop] [list $x0 $pTop]]
        ring n [list [list $xWell $nBottom] [list $xWellEast $nBottom] [list $xWellEast $nMirrorTop] \
            [list $xWellAmp $nMirrorTop] [list $xWellAmp $nTop] [list $xWell $nTop]]
        ring n [list [list $xOther $nOtherBottom] [list $xOtherEast $nOtherBottom] \
            [list $xOtherEast $nTop] [list $xOther $nTop]]

        # n-wells reach 0.2 um past their n+ rings
        rect nwell [expr {$xWell - 0.2}] [expr {$nBottom - 0.2}] [expr {$xWellEast + $w + 0.2}] [expr {$nMirrorTop + $w + 0.2}]
        rect nwell [expr {$xWell - 0.2}] [expr {$nBottom - 0.2}] [expr {$xWellAmp + $w + 0.2}] [expr {$nTop + $w + 0.2}]
        rect nwell [expr {$xOther - 0.2}] [expr {$nOtherBottom - 0.2}] [expr {$xOtherEast + $w + 0.2}] [expr {$nTop + $w + 0.2}]
    }

    # rows

    # Each row lists its elements left to right; a device's strips and gates
    # name the nets of its source/drain strips and of its fingers in order.
    # Taps named Post* (p+, VSS) and Well* (n+, VDD) are where the guard rings
    # cross a row, and align entries line the ring sides up from row to row.
    proc rowContents {} {
        set replicaLoad {sky130_fd_pr__pfet_01v8_lvt 0.5 0.35 1}

        # MN0 (NREF) takes two drain strips and MN1/MN2 (PB) four, so that both
        # centroids fall on the sixth of the eleven fingers. The odd count
        # leaves a drain at the right end, so that dummy has a diffusion of
        # its own.
        set mirrorNStrips {VSS PB VSS NREF VSS PB VSS PB VSS PB VSS NREF}
        set mirrorNGates [lrepeat 11 NREF]

        # MAT (A) is centred exactly; MA9 (B) and MPB (P) are as close as
        # their odd strip counts allow.
        set mirrorPStrips [mirrorStrips {A A A B A A A P B A A A B A A A} {A AT B BT2 P PB} VDD]
        set mirrorPGates [lrepeat 32 PB]

        # Dummies have gate, source and drain on their rail. The project's
        # match drops them; netgen with the kit's set-up keeps them, so
        # dummies 0 leaves them out for a plain netgen run.
        variable dummies
        set dummyN {}
        if {$dummies} {
            set mirrorNStrips [concat VSS $mirrorNStrips]
            set mirrorNGates [concat VSS $mirrorNGates]
            set mirrorPStrips [concat VDD $mirrorPStrips VDD]
            set mirrorPGates [concat VDD $mirrorPGates VDD]
            set dummyN [list {mos dummyN sky130_fd_pr__nfet_01v8 2 2 1 {VSS VSS} {VSS}}]
        }
        set fingersN [llength $mirrorNGates]
        set fingersP [llength $mirrorPGates]

        return [list \
            resistors [list \
                {tap refPost0 p VSS} \
                {resistor XR1 20 5.5 {NREF VDD}} \
                {resistor XR2 2 3.1 {PB PA}} \
                {align middle} \
                {tap refPost1 p VSS} \
                {mos tails sky130_fd_pr__nfet_01v8 6 0.5 3 {VSS BCS VSS RCS} {VBT VBT VBN}} \
                {mos MBP0 sky130_fd_pr__nfet_01v8 0.7 0.3 1 {VBP BCS} {VDD}} \
                {mos MRP sky130_fd_pr__nfet_01v8 0.7 0.3 1 {REP RCS} {VDD}} \
                {mos MBP1 sky130_fd_pr__nfet_01v8 0.7 0.3 1 {VBP BCS} {VDD}} \
                {mos MS1 sky130_fd_pr__nfet_01v8 1 0.15 1 {VPRE PA} {PSEL}} \
                {mos MS3 sky130_fd_pr__nfet_01v8 1 0.15 1 {VPRE PB} {PSELB}} \
                {mos MI2 sky130_fd_pr__nfet_01v8 0.42 0.15 1 {PSELB VSS} {PSEL}} \
                {mos MSU3 sky130_fd_pr__nfet_01v8 0.42 1 1 {VBN VDD} {SX}} \
                {mos MSU2 sky130_fd_pr__nfet_01v8 1 0.5 1 {SX VSS} {VBN}} \
                {tap tapR0 p VSS}] \
            nmos [list \
                {tap refPost2 p VSS} \
                [list mos mirrorN sky130_fd_pr__nfet_01v8 2 2 $fingersN $mirrorNStrips $mirrorNGates] \
                {*}$dummyN \
                {align middle} \
                {tap refPost3 p VSS} \
                {mos amplifierN sky130_fd_pr__nfet_01v8 1 2 4 {AX VSS VBN VSS AX} {AX AX AX AX}} \
                {mos bufferN sky130_fd_pr__nfet_01v8 1 0.5 4 {BX VSS VBT VSS BX} {BX BX BX BX}} \
                {align east} \
                {tap ampPost0 p VSS} \
                {mos MHR sky130_fd_pr__nfet_01v8 0.42 8 1 {VHR VSS} {VDD}} \
                {tap tapN0 p VSS}] \
            mirror [list \
                {tap ampPost1 p VSS} \
                {tap ampWell0 n VDD} \
                [list mos mirrorP sky130_fd_pr__pfet_01v8 2 1 $fingersP $mirrorPStrips $mirrorPGates] \
                {tap ampWell1 n VDD} \
                {align east} \
                {tap ampPost2 p VSS}] \
            pmos [list \
                {tap ampPost3 p VSS} \
                {tap ampWell2 n VDD} \
                {mos amplifierP sky130_fd_pr__pfet_01v8_lvt 5 1 8 {AX AT VBN AT AX AT VBN AT AX} {REP VCTRL VCTRL REP REP VCTRL VCTRL REP}} \
                {mos bufferP sky130_fd_pr__pfet_01v8_lvt 2 0.5 4 {BX BT2 VBT BT2 BX} {VBP VCTRL VCTRL VBP}} \
                {tap ampWell3 n VDD} \
                {tap ampPost4 p VSS} \
                {space 0.3} \
                {tap otherWell0 n VDD} \
                {mos MBH0 sky130_fd_pr__pfet_01v8 4 0.15 1 {BT VDD} {VSS}} \
                {mos MRH sky130_fd_pr__pfet_01v8 4 0.15 1 {RT VDD} {VHR}} \
                {mos MBH1 sky130_fd_pr__pfet_01v8 4 0.15 1 {BT VDD} {VSS}} \
                {mos MPH sky130_fd_pr__pfet_01v8 4 0.15 1 {PT VDD} {VSS}} \
                [list mos MBD0 {*}$replicaLoad {VBP BT} {VBP}] \
                [list mos MRD {*}$replicaLoad {REP RT} {REP}] \
                [list mos MBB0 {*}$replicaLoad {VBP BT} {VBP}] \
                [list mos MRB {*}$replicaLoad {REP RT} {VCTRL}] \
                [list mos MBD1 {*}$replicaLoad {VBP BT} {VBP}] \
                [list mos MBB1 {*}$replicaLoad {VBP BT} {VBP}] \
                [list mos MPD {*}$replicaLoad {PA PT} {PA}] \
                [list mos MPE {*}$replicaLoad {PA PT} {PA}] \
                {mos MSU1 sky130_fd_pr__pfet_01v8 0.42 4 1 {SX VDD} {VSS}} \
                {mos MI1 sky130_fd_pr__pfet_01v8 0.84 0.15 1 {PSELB VDD} {PSEL}} \
                {mos MS2 sky130_fd_pr__pfet_01v8 1 0.15 1 {VPRE PA} {PSELB}} \
                {mos MS4 sky130_fd_pr__pfet_01v8 1 0.15 1 {VPRE PB} {PSEL}} \
                {tap otherWell1 n VDD}]]
    }

    proc mirrorStrips {pattern names source} {
        set strips [list $source]
        foreach letter $pattern {
            lappend strips [dict get $names $letter] $source
        }
        return $strips
    }

    # Rows are drawn bottom to top; a routing channel lies below each row
    # and one more above the top row.
    proc placeRow {name contents x y} {
        variable deviceGap
        variable alignment
        variable alignSeen
        set top $y
        set bottom 1e9
        set first 1
        foreach item $contents {
            set kind [lindex $item 0]
            if {$kind eq "align"} {
                set key [lindex $item 1]
                set natural [expr {$first ? $x : $x + $deviceGap}]
                if {![dict exists $alignSeen $key] || [dict get $alignSeen $key] < $natural} {
                    dict set alignSeen $key $natural
                }
                if {[dict exists $alignment $key] && [dict get $alignment $key] > $natural} {
                    set x [expr {[dict get $alignment $key] - ($first ? 0 : $deviceGap)}]
                }
                continue
            }
            if {$kind eq "space"} {
                set x [expr {$x + [lindex $item 1]}]
                continue
            }
            if {!$first} {set x [expr {$x + $deviceGap}]}
            set first 0
            switch $kind {
                tap {
                    lassign $item kind tapName tapKind net
                    set bbox [tap $tapName $tapKind $net $x [expr {$y + 0.3}] 1.2]
                }
                mos {
                    lassign $item kind deviceName device w l nf strips gates
                    set bbox [mos $deviceName $device $w $l $nf $strips $gates $x $y]
                }
                resistor {
                    lassign $item kind deviceName segments length ends
                    set bbox [resistor $deviceName $segments $length $ends $x $y]
                }
            }
            set x [lindex $bbox 2]
            if {[lindex $bbox 3] > $top} {set top [lindex $bbox 3]}
            if {[lindex $bbox 1] < $bottom} {set bottom [lindex $bbox 1]}
        }
        return [list $x $top $bottom]
    }

    # routing

    proc stubX {terminal} {
        if {[dict exists $terminal stubX]} {return [dict get $terminal stubX]}
        lassign [dict get $terminal rect] x0 y0 x1 y1
        return [expr {round(($x0 + $x1) / 2.0 / 0.005) * 0.005}]
    }

    # Nets of a channel get horizontal metal2 tracks: nets reached only from
    # below (gates) lowest, then nets reached from both sides, then nets
    # reached only from above, so that stubs from the two sides cross only
    # where a net is reached from both.
    proc assignTracks {channelTerminals columns} {
        variable trackWidth
        set spans {}
        foreach t $channelTerminals {
            set net [dict get $t net]
            set x [stubX $t]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] lo hi sides
            } else {
                set lo $x; set hi $x; set sides {}
            }
            if {$x < $lo} {set lo $x}
            if {$x > $hi} {set hi $x}
            set side [dict get $t side]
            if {[lsearch $sides $side] < 0} {lappend sides $side}
            dict set spans $net [list $lo $hi $sides]
        }
        foreach net [dict keys $spans] {
            lassign [dict get $spans $net] lo hi sides
            if {[dict exists $columns $net]} {
                set cx [dict get $columns $net]
                if {$cx > $hi} {set hi $cx}
                if {$cx < $lo} {set lo $cx}
            }
            dict set spans $net [list [expr {$lo - 0.2}] [expr {$hi + 0.2}] $sides]
        }
        set tracks {}
        foreach class {up both down} {
            set nets {}
            foreach net [dict keys $spans] {
                set sides [lindex [dict get $spans $net] 2]
                if {[llength $sides] == 2} {set c both} else {set c [lindex $sides 0]}
                if {$c eq $class} {lappend nets [list $net [lindex [dict get $spans $net] 0]]}
            }
            set classTracks {}
            foreach item [lsort -real -index 1 $nets] {
                set net [lindex $item 0]
                lassign [dict get $spans $net] lo hi
                set placed 0
                for {set i 0} {$i < [llength $classTracks]} {incr i} {
                    if {[lindex $classTracks $i 0] + 0.5 < $lo} {
                        lset classTracks $i 0 $hi
                        lset classTracks $i 1 [concat [lindex $classTracks $i 1] [list [list $net $lo $hi]]]
                        set placed 1
                        break
                    }
                }
                if {!$placed} {lappend classTracks [list $hi [list [list $net $lo $hi]]]}
            }
            foreach ct $classTracks {lappend tracks [lindex $ct 1]}
        }
        return $tracks
    }

    proc crosses {up down trackY} {
        if {[dict get $up net] eq [dict get $down net]} {return 0}
        if {abs([stubX $up] - [stubX $down]) >= 0.41} {return 0}
        set upTop [expr {[dict get $trackY [dict get $up net]] + 0.16}]
        set downBottom [expr {[dict get $trackY [dict get $down net]] - 0.16}]
        return [expr {$upTop + 0.14 > $downBottom}]
    }

    proc clearStubs {list trackY} {
        set downs {}
        foreach t $list {
            if {[dict get $t side] eq "down" && ![dict exists $t tab]} {lappend downs $t}
        }
        set result {}
        foreach t $list {
            if {[dict get $t side] eq "up"} {
                set blocked 0
                foreach d $downs {if {[crosses $t $d $trackY]} {set blocked 1}}
                if {$blocked} {
                    lassign [dict get $t rect] x0 y0 x1 y1
                    set moved 0
                    for {set x [expr {$x0 + 0.13}]} {$x <= $x1 - 0.13 + 1e-6} {set x [expr {$x + 0.005}]} {
                        set trial $t
                        dict set trial stubX $x
                        set ok 1
                        foreach d $downs {if {[crosses $trial $d $trackY]} {set ok 0; break}}
                        if {$ok} {set t $trial; set moved 1; break}
                    }
                    if {!$moved} {
                        set blockers {}
                        foreach d $downs {
                            if {[crosses $t $d $trackY]} {lappend blockers "[dict get $d owner] ([dict get $d net])"}
                        }
                        error "bias: the stub of [dict get $t owner] ([dict get $t net]) at x [stubX $t] crosses $blockers"
                    }
                }
            }
            lappend result $t
        }
        return $result
    }

    proc clearCell {} {
        load bias
        select top cell
        foreach instance [instance list children] {
            if {[catch {select cell $instance}] == 0} {delete}
        }
        select top cell
        box values -200000 -200000 200000 200000
        erase *
        catch {erase labels}
        select clear
    }

    proc placeRows {rows order bases} {
        variable devices
        variable terminals
        clearCell
        set devices {}
        set terminals {}
        set rowSpans {}
        set right 0.0
        foreach row $order {
            set before [llength $terminals]
            set base [dict get $bases $row]
            lassign [placeRow $row [dict get $rows $row] 0.6 $base] rowRight rowTop rowBottom
            dict set rowSpans $row [list $base $rowTop [llength $terminals] $before $rowBottom]
            if {$rowRight > $right} {set right $rowRight}
        }
        return [list $rowSpans $right]
    }

    proc draw {} {
        variable size
        variable pins
        variable devices
        variable terminals
        variable railWidth
        variable trackWidth
        variable trackPitch
        variable columnPitch
        variable channelMargin
        variable mimGap

        set pins {}
        set rows [rowContents]
        set order {resistors nmos mirror pmos}

        # trial passes measure the rows and line the ring sides up, the last
        # one draws them in place
        set trial {}
        set y 0.0
        foreach row $order {
            dict set trial $row $y
            set y [expr {$y + 20.0}]
        }
        variable alignment {}
        variable alignSeen
        for {set pass 0} {$pass < 6} {incr pass} {
            set alignSeen {}
            lassign [placeRows $rows $order $trial] rowSpans right
            if {$alignSeen eq $alignment} break
            set alignment $alignSeen
        }
        if {$alignSeen ne $alignment} {error "bias: the ring sides do not line up"}
        set trialSpans $rowSpans

        # terminals per channel: channel k lies below row k, the last one above the top row
        set index 0
        foreach t $terminals {
            set owner [dict get $t owner]
            for {set k 0} {$k < [llength $order]} {incr k} {
                lassign [dict get $rowSpans [lindex $order $k]] y0 y1 end start
                if {$index >= $start && $index < $end} break
            }
            set channel [expr {[dict get $t side] eq "down" ? $k : $k + 1}]
            dict set t channel $channel
            dict set t row $k
            lset terminals $index $t
            incr index
        }

        # columns for nets that leave a channel
        set pinNets {VCTRL PSEL VBN VBP VPRE}
        set netChannels {}
        foreach t $terminals {
            dict lappend netChannels [dict get $t net] [dict get $t channel]
        }
        set mimNets {PB VDD NREF VSS}
        set columnNets {}
        foreach net [lsort [dict keys $netChannels]] {
            set chans [lsort -unique [dict get $netChannels $net]]
            if {[llength $chans] > 1 || $net in $pinNets || $net in {VDD VSS} || $net in $mimNets} {
                lappend columnNets $net
            }
        }
        # pins alternate with other columns to keep 0.6 um between pin rectangles
        set others {}
        foreach net $columnNets {
            if {$net ni $pinNets} {lappend others $net}
        }
        set ordered {}
        foreach pin $pinNets {
            lappend ordered $pin
            if {[llength $others]} {
                lappend ordered [lindex $others 0]
                set others [lrange $others 1 end]
            }
        }
        set ordered [concat $ordered $others]
        set columns {}
        set cx [expr {$right + 1.0}]
        foreach net $ordered {
            dict set columns $net $cx
            set cx [expr {$cx + $columnPitch}]
        }
        set cellWidth [expr {$cx + 0.6}]

        # MIM tabs join the channel under the capacitors, added below once it is known
        set channelTracks {}
        for {set k 0} {$k <= [llength $order]} {incr k} {
            set list {}
            foreach t $terminals {
                if {[dict get $t channel] == $k} {lappend list $t}
            }
            dict set channelTracks $k $list
        }

        # channel heights and row positions; the guard ring bands set a floor
        set mimWidth 33.36
        set tabTerminals {}
        set mimX 0.6
        foreach {name top bottom} {XCPB PB VDD XCNR NREF VSS} {
            foreach {net x} [list $bottom [expr {$mimX + 4.0}] $top [expr {$mimX + 10.0}]] {
                lappend tabTerminals [dict create owner $name net $net side down \
                    rect [list [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0] tab 1]
            }
            set mimX [expr {$mimX + $mimWidth + $mimGap}]
        }
        set ringFloor {0 1.4 1 1.2 2 2.1 3 3.4 4 2.1}

        # The MIM tabs join the channel above the resistors, and the cell is
        # made tall enough that the capacitors clear that channel and keep
        # metal3 and metal4 off the lower rows.
        set mimTabChannel 1
        set y [expr {$railWidth + 0.9}]
        set shifts {}
        set channelY {}
        for {set k 0} {$k <= [llength $order]} {incr k} {
            set list [dict get $channelTracks $k]
            if {$k == $mimTabChannel} {set list [concat $list $tabTerminals]}
            set tracks [assignTracks $list $columns]
            set height [expr {2 * $channelMargin + [llength $tracks] * $trackPitch}]
            if {$k == 0} {set height [expr {$height + 0.2}]}
            if {$height < [dict get $ringFloor $k]} {set height [dict get $ringFloor $k]}
            dict set channelY $k [list $y $height]
            set y [expr {$y + $height}]
            if {$k < [llength $order]} {
                lassign [dict get $rowSpans [lindex $order $k]] ry0 ry1
                dict set shifts $k [expr {$y - $ry0}]
                set y [expr {$y + $ry1 - $ry0}]
            }
        }
        lassign [dict get $channelY $mimTabChannel] cy ch
        set cellHeight [expr {max($y, $cy + $ch + 1.0 + 31.9) + $railWidth + 0.3}]

        set final {}
        foreach row $order k [lrange [dict keys $shifts] 0 end] {
            lassign [dict get $trialSpans $row] ry0
            dict set final $row [expr {$ry0 + [dict get $shifts $k]}]
        }
        set trialTerminals $terminals
        lassign [placeRows $rows $order $final] rowSpans right
        set index 0
        foreach t $terminals {
            set old [lindex $trialTerminals $index]
            foreach key {channel row} {dict set t $key [dict get $old $key]}
            lset terminals $index $t
            incr index
        }
        set channelTracks {}
        for {set k 0} {$k <= [llength $order]} {incr k} {
            set list {}
            foreach t $terminals {
                if {[dict get $t channel] == $k} {lappend list $t}
            }
            dict set channelTracks $k $list
        }

        guardRings $rowSpans

        # MIM capacitors under the top rail
        set mimTop [expr {$cellHeight - $railWidth - 0.3}]
        set mimBottom [expr {$mimTop - 31.9}]
        set mims {}
        set mimX 0.6
        foreach {name top bottom} {XCPB PB VDD XCNR NREF VSS} {
            generate $name sky130_fd_pr__cap_mim_m3_1 $mimX $mimBottom \
                {w 31.5 l 31.5 wmax 31.5 lmax 31.5 nx 1 ny 1}
            lassign [dict get $devices $name bbox] mx0 my0 mx1 my1
            set plate {}
            set best 0
            foreach s [dict get $devices $name shapes] {
                lassign $s layer x0 y0 x1 y1
                if {$layer in {m4 metal4} && ($x1 - $x0) * ($y1 - $y0) > $best} {
                    set best [expr {($x1 - $x0) * ($y1 - $y0)}]
                    set plate [list $x0 $y0 $x1 $y1]
                }
            }
            lassign $plate px0 py0 px1 py1
            set bottomX [expr {$mimX + 4.0}]
            set topX [expr {$mimX + 10.0}]
            dict set mims $name [list $top $topX $bottom $bottomX $plate [list $mx0 $my0 $mx1 $my1]]
            set mimX [expr {$mx1 + $::bias::mimGap}]
        }
        set mimRight [expr {$mimX - $::bias::mimGap}]
        if {$mimRight + 0.6 > $cellWidth} {set cellWidth [expr {$mimRight + 0.6}]}

        # channel routing
        set trackRecords {}
        for {set k 0} {$k <= [llength $order]} {incr k} {
            set list [dict get $channelTracks $k]
            if {$k == $mimTabChannel} {set list [concat $list $tabTerminals]}
            set tracks [assignTracks $list $columns]
            lassign [dict get $channelY $k] cy ch
            set base [expr {$cy + $channelMargin + $trackPitch / 2.0 + ($k == 0 ? 0.2 : 0.0)}]
            set trackY {}
            set i 0
            foreach track $tracks {
                set ty [expr {$base + $i * $trackPitch}]
                foreach segment $track {
                    lassign $segment net lo hi
                    rect metal2 $lo [expr {$ty - $trackWidth / 2.0}] $hi [expr {$ty + $trackWidth / 2.0}]
                    dict set trackY $net $ty
                    dict lappend trackRecords $net [list $k $ty]
                }
                incr i
            }
            # a gate stub that would cross a strip's stub moves along its pad
            set list [clearStubs $list $trackY]

            # stubs
            foreach t $list {
                set net [dict get $t net]
                set ty [dict get $trackY $net]
                set x [stubX $t]
                if {[dict exists $t tab]} {
                    dict lappend mimTabs $net [list $x $ty]
                    continue
                }
                lassign [dict get $t rect] x0 y0 x1 y1
                if {[dict get $t side] eq "down"} {
                    rect metal1 [expr {$x - 0.13}] [expr {$ty - 0.16}] [expr {$x + 0.13}] [expr {$y0 + 0.2}]
                } else {
                    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.2}] [expr {$x + 0.13}] [expr {$ty + 0.16}]
                }
                via1 $x $ty
            }
            dict set channelY $k [list $cy $ch $trackY]
        }

        # columns
        set railTop [expr {$cellHeight - $railWidth}]
        foreach net $ordered {
            set x [dict get $columns $net]
            set ys {}
            foreach rec [dict get $trackRecords $net] {lappend ys [lindex $rec 1]}
            set ys [lsort -real $ys]
            set lo [expr {[lindex $ys 0] - 0.16}]
            set hi [expr {[lindex $ys end] + 0.16}]
            if {$net eq "VSS"} {set lo 0.0}
            if {$net eq "VDD"} {set hi $cellHeight}
            if {$net in $pinNets} {set lo [expr {$railWidth + 0.16}]}
            rect metal1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
            foreach ty $ys {via1 $x $ty}
            if {$net in $pinNets} {
                set py [expr {$railWidth + 0.36}]
                via1 $x $py
                rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$py + 0.2}]
                dict set pins $net [list metal2 [snapUm [expr {$x - 0.15}]] 0 [snapUm [expr {$x + 0.15}]] [snapUm [expr {$py + 0.2}]]]
            }
        }

        # MIM plates down to their tracks
        dict for {name info} $mims {
            lassign $info top topX bottom bottomX plate outline
            lassign $plate px0 py0 px1 py1
            lassign $outline mx0 my0 mx1 my1
            lassign [lindex [dict get $mimTabs $bottom] 0] bx by
            rect metal3 [expr {$bx - 0.5}] [expr {$by - 0.3}] [expr {$bx + 0.5}] [expr {$my0 + 1.0}]
            via2 $bx $by
            foreach candidate [dict get $mimTabs $top] {
                if {abs([lindex $candidate 0] - $topX) < 0.01} {lassign $candidate tx tyy}
            }
            rect metal4 [expr {$tx - 0.5}] [expr {$tyy - 0.3}] [expr {$tx + 0.5}] [expr {$py0 + 1.0}]
            rect metal3 [expr {$tx - 0.5}] [expr {$tyy - 0.3}] [expr {$tx + 0.5}] [expr {$tyy + 1.4}]
            rect via3 [expr {$tx - 0.16}] [expr {$tyy + 0.7}] [expr {$tx + 0.16}] [expr {$tyy + 1.02}]
            via2 $tx $tyy
        }

        # supply rails
        rect metal1 0 0 $cellWidth $railWidth
        rect metal1 0 $railTop $cellWidth $cellHeight
        dict set pins VSS [list metal1 0 0 [snapUm $cellWidth] $railWidth]
        dict set pins VDD [list metal1 0 [snapUm $railTop] [snapUm $cellWidth] [snapUm $cellHeight]]

        # labels and ports
        set index 1
        foreach net {VCTRL PSEL VBN VBP VPRE VDD VSS} {
            lassign [dict get $pins $net] layer x0 y0 x1 y1
            box [snapUm $x0]um [snapUm $y0]um [snapUm $x1]um [snapUm $y1]um
            label $net c $layer
            port make $index
            incr index
        }

        set size [list [snapUm $cellWidth] [snapUm $cellHeight]]
        return $size
    }
}
