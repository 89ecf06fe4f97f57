# Extracts the drawn core for simulation: capacitance to every net, no wire resistance, and
# parallel devices of one size merged into one instance with m, as Magic's ext2spice merges them.
# The rows of signoff/tsuba.toml simulate this netlist; signoff matches it against the schematic.
crashbackups stop
drc off
load tsuba_core
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o tsuba_core.spice
quit -noprompt
