# Flat extraction of a routed block with parasitic capacitance, run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/extract_block.tcl
set gds [file normalize $::env(EFTUNE_GDS)]
set top $::env(EFTUNE_TOP)
set out [file normalize $::env(EFTUNE_OUT)]
# pins to label, as CELL/PIN words (DFFRX1/CLK DFFRX1/D)
set wanted $::env(EFTUNE_PINS)
file mkdir $out
cd $out
drc off

# Without this, box values reports internal units but reads lambda, and every label
# placed below would land at twice its coordinates.
units internal
gds read $gds
load $top
select top cell
expand

# pin positions in the routed cell
# The block's GDS labels only its ports, and flatten copies no port label of a subcell, so
# each wanted pin gets a label of its own on the spot of the cell's pin label (DFFRX1_3_CLK).
set pins {}
foreach use [instance list children] {
    set cell [instance list celldef $use]
    foreach entry $wanted {
        lassign [split $entry /] pin_cell pin
        if {$pin_cell ne $cell} continue
        set layer [goto $use/$pin]
        if {$layer eq ""} {
            puts "extract_block: no pin label $pin in $use ($cell)"
            quit -noprompt
        }
        set area [box values]
        units microns
        set microns [box values]
        units internal
        lappend pins [list ${use}_$pin $use $cell $pin $layer $area $microns]
    }
}

# flatten under the top cell's own name
cellname rename $top ${top}_routed
load ${top}_routed
flatten -dotoplabels $top
load $top
select top cell
set file [open $out/pins.txt w]
foreach entry $pins {
    lassign $entry name use cell pin layer area microns
    box values {*}$area
    label $name c $layer
    lassign $microns x0 y0 x1 y1
    puts $file [format "%s %s %s %s %s %.4f %.4f" $name $use $cell $pin $layer \
        [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}
close $file

# parasitics
extract path $out
extract do capacitance
extract do coupling
extract no resistance
extract all

# netlist and node aliases
# The ngspice format writes Magic's FLOATING remark as a $ comment, where the default format
# leaves it as a bare word on the capacitor line.
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $out/$top.spice
ext2sim alias on
ext2sim -o $out/$top.sim
puts "extract_block: wrote $out/$top.spice"
quit -noprompt
