tsuba 60 mV and 300 mV steps at mid-supply, up and back, where the slew boost begins
.include ../spice/tsuba.spice
.param fast_mode=1
* in units of 1 us in fast mode and 10 us in low power
.param unit={fast_mode > 0.5 ? 1u : 10u}
.param tstep={fast_mode > 0.5 ? 2n : 10n}
.param level={vdd/2}
.param edge=10n
.param t1={8*unit}
.param t2={14*unit}
.param t3={20*unit}
.param t4={26*unit}
.param tstop={32*unit}

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 pwl(0 {level} {t1} {level} {t1+edge} {level+60m} {t2} {level+60m} {t2+edge} {level} {t3} {level} {t3+edge} {level+300m} {t4} {level+300m} {t4+edge} {level})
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
save v(out) v(src) v(vdd)
run
wrdata small.txt v(out) v(src) v(vdd)
.endc
.end
