# capacitance on every net and no wire resistance; every unit stays its own device, and
# scripts/merge_devices.py merges the parallel ones afterwards
crashbackups stop
drc off
load tsuba_core
cellname rename tsuba_core tsuba_core_drawn

# flattened first, so units that share a diffusion count it once, as in one piece of silicon
flatten tsuba_core
load tsuba_core
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o tsuba_core_units.spice
quit -noprompt
