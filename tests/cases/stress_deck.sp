two-level deck for the device list of the stress measurement
.include stress_cells.spice
.include /nowhere/models.spice
.param vdd=5
vdd vdd 0 {vdd}
xdut in out vdd 0 pair
.control
* a control line that names no device
run
.endc
.end
