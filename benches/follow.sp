tsuba input staircase over the output range, both modes, with mode changes both ways
.include ../spice/tsuba.spice
.param fast_mode=1

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 pwl(0 1.75 7u 1.75 7.01u 2.2 13u 2.2 13.01u 2.5 19u 2.5 19.01u 3.0 25u 3.0 25.01u 3.5 31u 3.5 31.01u {vdd-1} 77u {vdd-1} 77.01u 3.0 117u 3.0 117.01u 2.5 157u 2.5 157.01u 2.2 197u 2.2 197.01u 1.75 243u 1.75 243.01u 2.6)
rsrc src in 1k
ven enp 0 pulse(0 {vdd} 1u 10n 10n 1 2)
ren enp en 1k
* fast, then low power at the top of the range, then fast again at the bottom
vfast fastp 0 pwl(0 {vdd} 37u {vdd} 37.01u 0 237u 0 237.01u {vdd})
rfast fastp fast 1k

xdut in out en fast vdd 0 tsuba
rload out mid 1k
cload out 0 200p

.tran 10n 249u
.control
save v(out) v(in) v(xdut.xloops.xcore.mirror) v(xdut.xloops.xcore.xstage.pd_gate)
run
let error = v(out) - v(in)
let error_size = abs(error)
let mirror_rise = v(xdut.xloops.xcore.mirror) - v(out)
let pd_gate_rise = v(xdut.xloops.xcore.xstage.pd_gate) - v(out)

* error at the end of each step
let errors = vector(13)
meas tran step0 find error at=6.95u
let errors[0] = step0
meas tran step1 find error at=12.95u
let errors[1] = step1
meas tran step2 find error at=18.95u
let errors[2] = step2
meas tran step3 find error at=24.95u
let errors[3] = step3
meas tran step4 find error at=30.95u
let errors[4] = step4
meas tran step5 find error at=36.95u
let errors[5] = step5
meas tran step6 find error at=76.95u
let errors[6] = step6
meas tran step7 find error at=116.95u
let errors[7] = step7
meas tran step8 find error at=156.95u
let errors[8] = step8
meas tran step9 find error at=196.95u
let errors[9] = step9
meas tran step10 find error at=236.95u
let errors[10] = step10
meas tran step11 find error at=242.95u
let errors[11] = step11
meas tran step12 find error at=248.95u
let errors[12] = step12
let error_mv = vecmax(abs(errors))*1e3
print error_mv

* excursion after each mode change
meas tran to_low_power max error_size from=37u to=77u
meas tran to_fast max error_size from=237u to=243u
let mode_step_mv = max(to_low_power, to_fast)*1e3
print mode_step_mv

* well rule over the whole run
meas tran mirror_max max mirror_rise from=1u
meas tran pd_gate_max max pd_gate_rise from=1u
let well_mv = max(mirror_max, pd_gate_max)*1e3
print well_mv
.endc
.end
