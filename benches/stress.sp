tsuba terminal voltages of every device over wake-ups, full-range steps, mode changes and a power-down
.include ../spice/tsuba.spice
.param fast_mode=1
* units of 1 us in fast mode and 10 us in low power, for the run's own mode and for the other one
.param unit={fast_mode > 0.5 ? 1u : 10u}
.param other={fast_mode > 0.5 ? 10u : 1u}
.param tstep={fast_mode > 0.5 ? 5n : 20n}
.param low=1.75
.param high={vdd-1}
.param edge=10n

* wake-up at the top, down, up, the other mode and back, off with the input moved to the bottom, wake-up there
.param ton=1u
.param tdown={ton+8*unit}
.param tup={tdown+8*unit}
.param tother={tup+8*unit}
.param tback={tother+8*other}
.param toff={tback+8*unit}
.param ton2={toff+4*unit}
.param tstop={ton2+8*unit}

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 pwl(0 {high} {tdown} {high} {tdown+edge} {low} {tup} {low} {tup+edge} {high} {toff} {high} {toff+edge} {low})
rsrc src in 1k
ven enp 0 pwl(0 0 {ton} 0 {ton+edge} {vdd} {toff} {vdd} {toff+edge} 0 {ton2} 0 {ton2+edge} {vdd})
ren enp en 1k
vfast fastp 0 pwl(0 {fast_mode*vdd} {tother} {fast_mode*vdd} {tother+edge} {(1-fast_mode)*vdd} {tback} {(1-fast_mode)*vdd} {tback+edge} {fast_mode*vdd})
rfast fastp fast 1k

xdut in out en fast vdd 0 tsuba
rload out mid 1k
cload out 0 200p

* every node is kept, since the script compares every terminal pair of every device
* gear, because trapezoidal integration rings by a few mV on strongly driven logic nodes, which the held level
* sums over the whole run
.option method=gear
.tran {tstep} {tstop} 0 {10*tstep}
.control
run
write stress.raw
.endc
.end
