set folder build/reset_aux

# the core's drawing procs, cut from the top of its script by make
source $folder/procs.tcl
source layout/preamp_reset_aux.tcl

load preamp_core
snap internal
drc off
set block [draw_reset_aux 0 0]
foreach net {FB OUT IN PZ VREF_PRE IB_GF VDD VSS} {
    lassign [dict get $block $net] layer x1 y1 x2 y2
    tag $net $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    puts "LANDING $net $layer [format {%.3f %.3f %.3f %.3f} $x1 $y1 $x2 $y2]"
}
puts "BLOCK [dict get $block width] x [dict get $block height]"

# the checks read the cell under the name of its subcircuit
cellname rename preamp_core reset_aux
select top cell
gds write $folder/reset_aux.gds
quit -noprompt
