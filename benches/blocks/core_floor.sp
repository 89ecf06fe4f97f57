tsuba floor on mpu, output held at 1.75 V while the stage sinks 1 mA for a long dwell
.include ../../spice/tsuba.spice
.param fast_mode=1
* the schedule in units of 1 us in fast mode and 10 us in low power
.param unit={fast_mode > 0.5 ? 1u : 10u}
.param tstep={fast_mode > 0.5 ? 5n : 20n}
.param low=1.75
.param edge=10n
.param extra={1m - (vdd/2 - low)/1k}
.param tdown={4*unit}
.param tavg={tdown+18*unit}
.param tback={tdown+20*unit}
.param tstop={tback+6*unit}

* mpd returns through its own ammeter, as in the loop testbenches
.subckt tsuba_metered in out en fast vdd vss vss_out
xloops in out pu_gate pu_gate out en fast vdd vss vss_out tsuba_loops
.ends tsuba_metered

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 pwl(0 {vdd/2} {tdown} {vdd/2} {tdown+edge} {low} {tback} {low} {tback+edge} {vdd/2})
rsrc src in 1k
ven enp 0 pulse(0 {vdd} 1u 10n 10n 1 2)
ren enp en 1k
vfast fastp 0 {fast_mode*vdd}
rfast fastp fast 1k

xdut in out en fast vdd 0 vss_out tsuba_metered
vsink vss_out 0 0
rload out mid 1k
cload out 0 200p
* tops the load current up to 1 mA at 1.75 V
vextra extra_in out 0
iextra 0 extra_in pwl(0 0 {tdown} 0 {tdown+edge} {extra} {tback} {extra} {tback+edge} 0)

* averaging windows, read back by the control script
vquiet quiet 0 {tdown-unit}
vquietend quiet_end 0 {tdown}
vstart window_start 0 {tavg}
vstop window_stop 0 {tback}

.tran {tstep} {tstop} 0 {10*tstep}
.control
save v(out) v(mid) i(vsink) i(vextra) v(xdut.xloops.xcore.xamp.first) v(xdut.pu_gate) v(quiet) v(quiet_end) v(window_start) v(window_stop)
run
let quiet = v(quiet)[0]
let quiet_end = v(quiet_end)[0]
let window_start = v(window_start)[0]
let window_stop = v(window_stop)[0]
let load = (v(mid) - v(out))/1k + i(vextra)
let mpu = abs(i(vsink)) - load
meas tran mpu_avg avg mpu from=$&window_start to=$&window_stop
meas tran first_avg avg v(xdut.xloops.xcore.xamp.first) from=$&window_start to=$&window_stop
meas tran first_mid avg v(xdut.xloops.xcore.xamp.first) from=$&quiet to=$&quiet_end
meas tran pu_gate_avg avg v(xdut.pu_gate) from=$&window_start to=$&window_stop
let imin_ua = mpu_avg*1e6
print imin_ua
.endc
.end
