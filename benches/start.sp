tsuba power-up with enable tied high, supply ramped from zero
.include ../spice/tsuba.spice
.param fast_mode=1
.param tramp=100u
.param tstop={fast_mode > 0.5 ? 110u : 160u}

* enable, mode and input follow the supply as a pin strapped to it would
vramp vdd 0 pwl(0 0 {tramp} {vdd})
bmid mid 0 v=v(vdd)/2
bsrc src 0 v=max(v(vdd)-1, 0)
rsrc src in 1k
ren vdd en 1k
bfast fastp 0 v={fast_mode}*v(vdd)
rfast fastp fast 1k

xdut in out en fast vdd 0 tsuba
rload out mid 1k
cload out 0 200p

* the supply ramps slowly, so the step may grow to 100 ns
.tran 10n {tstop} 0 100n
.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.xloops.xcore.mirror) v(xdut.xloops.xcore.pd_gate)
run
wrdata start.txt v(out) v(xdut.xloops.xcore.mirror) v(xdut.xloops.xcore.pd_gate)
.endc
.end
