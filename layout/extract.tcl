set gds build/layout/stack.gds
set out build/layout/stack.spice
crashbackups stop
drc off
gds read $gds

# The isolated p-wells are drawn in the top cell, so the devices only see them once the cell is flat.
flatten stack_flat
load stack_flat
cd [file dirname $out]
set out [file tail $out]

# Magic extracts one device per finger. Parallel fingers of one size are merged into one line with m, which
# leaves one line per segment.
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o $out.raw

# Magic writes no diffusion squares, which the kit's models need for the source and drain resistance.
# Each finger gets the schematic's 0.29 um over its own width, so a segment keeps the schematic's value.
# Magic also lumps the diffusion of a whole source net that no finger claims onto one device of that net,
# whatever well it stands in. On a dummy in a pin's p-well that lump became a junction of some thousand um2
# from the pin to its rail, so a terminal area above twice the width takes the other terminal's figures.
set in [open $out.raw]
set text [read $in]
close $in
set lines [list "* stack, extracted from $gds by layout/extract.tcl with merged fingers"]
foreach line [split [string map {"\n+" ""} $text] "\n"] {
    regsub {^\.subckt stack_flat } $line {.subckt stack } line
    if {[regexp {_01v8 .* w=([0-9.]+) } $line -> w]} {
        regexp { ad=([0-9.e+-]+k?) pd=([0-9.e+-]+k?) as=([0-9.e+-]+k?) ps=([0-9.e+-]+k?) } $line -> ad pd as ps
        set value [dict create ad $ad as $as]
        dict for {name area} $value {
            if {[string match *k $area]} {dict set value $name [expr {[string trimright $area k] * 1000}]}
        }
        if {[dict get $value as] > 2 * $w} {
            set line [string map [list " as=$as ps=$ps " " as=$ad ps=$pd "] $line]
        } elseif {[dict get $value ad] > 2 * $w} {
            set line [string map [list " ad=$ad pd=$pd " " ad=$as pd=$ps "] $line]
        }
        set line "$line nrd=[format %.5g [expr {0.29 / $w}]] nrs=[format %.5g [expr {0.29 / $w}]]"
    }
    lappend lines $line
}
set file [open $out w]
puts $file [join $lines "\n"]
close $file
file delete $out.raw stack_flat.ext
quit -noprompt
