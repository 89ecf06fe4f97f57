tsuba input taken outside the output range, to 0 V and to vdd, and back to each end of the range
.include ../spice/tsuba.spice
.param fast_mode=1
* in units of 1 us in fast mode and 10 us in low power, where the limits are 3 and 25 us
.param unit={fast_mode > 0.5 ? 1u : 10u}
.param tstep={fast_mode > 0.5 ? 5n : 20n}
.param low=1.75
.param high={vdd-1}
.param edge=10n
* four excursions of 20 units, each followed by 6 units at the end of the range
.param t1={5*unit}
.param t2={t1+20*unit}
.param t3={t2+6*unit}
.param t4={t3+20*unit}
.param t5={t4+6*unit}
.param t6={t5+20*unit}
.param t7={t6+6*unit}
.param t8={t7+20*unit}
.param tstop={t8+6*unit}

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 pwl(0 {low} {t1} {low} {t1+edge} 0 {t2} 0 {t2+edge} {high} {t3} {high} {t3+edge} 0 {t4} 0 {t4+edge} {low}
+ {t5} {low} {t5+edge} {vdd} {t6} {vdd} {t6+edge} {high} {t7} {high} {t7+edge} {vdd} {t8} {vdd} {t8+edge} {low})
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
wrdata recover.txt v(out) v(src) v(vdd) v(xdut.xloops.xcore.mirror) v(xdut.xloops.xcore.pd_gate)
.endc
.end
