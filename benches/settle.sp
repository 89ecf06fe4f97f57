tsuba full-range steps while enabled, after a dwell at each end, and a step with a 2 us ramp
.include ../spice/tsuba.spice
.param fast_mode=1
* the schedule in units of 1 us in fast mode and 10 us in low power, where the limits are 3 and 25 us
.param unit={fast_mode > 0.5 ? 1u : 10u}
.param tstep={fast_mode > 0.5 ? 5n : 20n}
.param low=1.75
.param high={vdd-1}
.param edge=10n
* wake-up at 1.75 V, then each step after a dwell of 20 units at its starting end
.param tup={24*unit}
.param tdown={tup+23*unit}
.param tramp={tdown+23*unit}
.param tstop={tramp+8*unit}

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 pwl(0 {low} {tup} {low} {tup+edge} {high} {tdown} {high} {tdown+edge} {low} {tramp} {low} {tramp+2u} {high} {tstop} {high})
rsrc src in 1k
ven enp 0 pulse(0 {vdd} 1u 10n 10n 1 2)
ren enp en 1k
vfast fastp 0 {fast_mode*vdd}
rfast fastp fast 1k

xdut in out en fast vdd 0 tsuba
rload out mid 1k
cload out 0 200p

.tran {tstep} {tstop} 0 {10*tstep}
.control
set wr_singlescale
set wr_vecnames
save v(out) v(src) v(vdd) v(xdut.xloops.xcore.mirror) v(xdut.xloops.xcore.pd_gate)
run
wrdata settle.txt v(out) v(src) v(vdd) v(xdut.xloops.xcore.mirror) v(xdut.xloops.xcore.pd_gate)
.endc
.end
