tsuba wake-up from power-down, input at vdd - 1 V
.include ../spice/tsuba.spice
.param fast_mode=1
.param tstop={fast_mode > 0.5 ? 10u : 60u}
* a coarser print step in low power, where the wake-up takes tens of microseconds
.param tstep={fast_mode > 0.5 ? 2n : 10n}

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 {vdd-1}
rsrc src in 1k
ven enp 0 pulse(0 {vdd} 1u 10n 10n 1 2)
ren enp en 1k
vfast fastp 0 {fast_mode*vdd}
rfast fastp fast 1k

xdut in out en fast vdd 0 tsuba
rload out mid 1k
cload out 0 200p

* the step may grow to five print steps once the output has settled
.tran {tstep} {tstop} 0 {5*tstep}
.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.xloops.xcore.mirror) v(xdut.xloops.xcore.pd_gate)
run
wrdata wake.txt v(out) v(xdut.xloops.xcore.mirror) v(xdut.xloops.xcore.pd_gate)
.endc
.end
