tsuba input staircase over the output range, both modes, with mode changes both ways
.include ../spice/tsuba.spice
.param fast_mode=1

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 pwl(0 1.75 11u 1.75 11.01u 2.2 21u 2.2 21.01u 2.5 31u 2.5 31.01u 3.0 41u 3.0 41.01u 3.5 51u 3.5 51.01u {vdd-1} 101u {vdd-1} 101.01u 3.0 141u 3.0 141.01u 2.5 181u 2.5 181.01u 2.2 221u 2.2 221.01u 1.75 271u 1.75 271.01u 2.6)
rsrc src in 1k
ven enp 0 pulse(0 {vdd} 1u 10n 10n 1 2)
ren enp en 1k
* fast, then low power at the top of the range, then fast again at the bottom
vfast fastp 0 pwl(0 {vdd} 61u {vdd} 61.01u 0 261u 0 261.01u {vdd})
rfast fastp fast 1k

xdut in out en fast vdd 0 tsuba
rload out mid 1k
cload out 0 200p

.tran 10n 281u 0 50n
.control
save v(out) v(in) v(xdut.xloops.xcore.mirror) v(xdut.xloops.xcore.pd_gate)
run
let error = v(out) - v(in)
let error_size = abs(error)
let mirror_rise = v(xdut.xloops.xcore.mirror) - v(out)
let pd_gate_rise = v(xdut.xloops.xcore.pd_gate) - v(out)

* error at the end of each step, averaged over its last 0.5 us because single points ring
* with the larger steps
let errors = vector(13)
meas tran step0 avg error from=10.45u to=10.95u
let errors[0] = step0
meas tran step1 avg error from=20.45u to=20.95u
let errors[1] = step1
meas tran step2 avg error from=30.45u to=30.95u
let errors[2] = step2
meas tran step3 avg error from=40.45u to=40.95u
let errors[3] = step3
meas tran step4 avg error from=50.45u to=50.95u
let errors[4] = step4
meas tran step5 avg error from=60.45u to=60.95u
let errors[5] = step5
meas tran step6 avg error from=100.45u to=100.95u
let errors[6] = step6
meas tran step7 avg error from=140.45u to=140.95u
let errors[7] = step7
meas tran step8 avg error from=180.45u to=180.95u
let errors[8] = step8
meas tran step9 avg error from=220.45u to=220.95u
let errors[9] = step9
meas tran step10 avg error from=260.45u to=260.95u
let errors[10] = step10
meas tran step11 avg error from=270.45u to=270.95u
let errors[11] = step11
meas tran step12 avg error from=280.45u to=280.95u
let errors[12] = step12
let error_mv = vecmax(abs(errors))*1e3
print error_mv

* excursion after each mode change
meas tran to_low_power max error_size from=61u to=101u
meas tran to_fast max error_size from=261u to=271u
let mode_step_mv = max(to_low_power, to_fast)*1e3
print mode_step_mv

* time from each mode change to the last exit from 1.5 mV
meas tran low_power_settled when error_size=1.5e-3 fall=last from=61u to=101u
meas tran fast_settled when error_size=1.5e-3 fall=last from=261u to=271u
let mode_settle_us = max(low_power_settled - 61u, fast_settled - 261u)*1e6
print mode_settle_us

* well rule over the whole run
meas tran mirror_max max mirror_rise from=1u
meas tran pd_gate_max max pd_gate_rise from=1u
let well_mv = max(mirror_max, pd_gate_max)*1e3
print well_mv
.endc
.end
