# vcocore's extraction for the benches, from build/layout/vcocore.gds (magic -dnull -noconsole -rcfile
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/extract.tcl, run in build/layout)
crashbackups stop
drc off
gds read vcocore.gds
load vcocore
flatten vcocore_flat
load vcocore_flat
select top cell

# Capacitance only, flat, with parallel fingers merged into one device, so that a bench pays for the
# schematic's device count rather than every finger's.
extract do local
extract no resistance
extract do aliases
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o vcocore.pex.raw.spice

# Magic writes a merged device's multiplier as M; the kit's mismatch reads mult, so both are written
# as xschem writes them.
set in [open vcocore.pex.raw.spice]
set text [read $in]
close $in
regsub -all -nocase { M=([0-9]+)} $text { mult=\1 m=\1} text
regsub -all {vcocore_flat} $text {vcocore} text
regsub -all { \*\*FLOATING} $text {} text
set out [open vcocore.pex.spice w]
puts $out "* vcocore extracted from vcocore.gds by layout/extract.tcl (capacitance only, parallel devices merged)"
puts -nonewline $out $text
close $out
puts "vcocore: extracted to vcocore.pex.spice"
quit -noprompt
