# Flat extraction of one drawn stage, capacitance only, for the chain benches.
# Run by `make layout` in build/merged with CELL set:
#   CELL=alfos_gain5 magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../scripts/extract.tcl
# It reads the stage's GDS, flattens it into a new cell, so no .ext file lands beside the kit's
# cells, and writes CELL_flat.spice with every finger, MIM unit and wiring capacitor. It does not
# match the layout against the schematic, so a planted layout fault still gives a netlist;
# signoff's lvs check does the matching.
crashbackups stop
drc off
set cell $env(CELL)
gds read ../layout/$cell.gds
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract do local
extract no resistance
extract do aliases
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -o ${cell}_flat.spice
quit -noprompt
