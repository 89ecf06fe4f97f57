tsuba supply current, enabled, input at mid-supply
.include ../spice/tsuba.spice
.param fast_mode=1
.param tstop={fast_mode > 0.5 ? 15u : 80u}
.param tavg={fast_mode > 0.5 ? 10u : 70u}

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 {vdd/2}
rsrc src in 1k
ven enp 0 pulse(0 {vdd} 1u 10n 10n 1 2)
ren enp en 1k
vfast fastp 0 {fast_mode*vdd}
rfast fastp fast 1k

xdut in out en fast vdd 0 tsuba

* averaging window, read back by the control script
vstart window_start 0 {tavg}
vstop window_stop 0 {tstop}
rload out mid 1k
cload out 0 200p

.tran 5n {tstop} 0 {tstop/200}
.control
save i(vdd) v(window_start) v(window_stop)
run
let window_start = v(window_start)[0]
let window_stop = v(window_stop)[0]
meas tran idd avg i(vdd) from=$&window_start to=$&window_stop
let idd_ua = -idd*1e6
print idd_ua

.endc
.end
