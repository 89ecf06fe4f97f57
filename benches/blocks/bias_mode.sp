tsuba_bias mode change while enabled

.param tlow=10u
.param thigh=40u
.param tstop=50u
.csparam tlow={tlow}
.csparam thigh={thigh}
.csparam tstop={tstop}

.option method=gear

vsupply vdd 0 {vdd}
vground vss 0 0

* enabled from the start, fast drops at tlow and returns at thigh
ven en_source 0 pulse(0 {vdd} 0.5u 10n 10n 1 2)
ren en_source en 1k
vfast fast_source 0 pwl(0 {vdd} {tlow} {vdd} {tlow + 10n} 0 {thigh} 0 {thigh + 10n} {vdd})
rfast fast_source fast 1k

xdut en fast en_b fast_b ibias_ota ibias_amp ibias_ref vdd vss tsuba_bias

* inverter loads
cen_b en_b 0 0.2p
cfast_b fast_b 0 0.2p

* consumer diodes
vsense_ota ibias_ota ota_load 0
xload_ota ota_load ota_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_amp ibias_amp amp_load 0
xload_amp amp_load amp_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_ref ibias_ref ref_load 0
xload_ref ref_load ref_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save i(vsense_ota)
.tran 5n {tstop}

.control
run
let low_start = thigh - 2u
let high_start = tstop - 2u
let low_check = tlow + 3u
let high_check = thigh + 0.5u
meas tran fast_level avg i(vsense_ota) from=8u to=$&tlow
meas tran low_level avg i(vsense_ota) from=$&low_start to=$&thigh
meas tran back_level avg i(vsense_ota) from=$&high_start to=$&tstop

* to low power
let down_error = abs(i(vsense_ota)/low_level - 1)
meas tran down_exit when down_error=0.1 cross=last from=$&tlow to=$&thigh
meas tran down_min min i(vsense_ota) from=$&tlow to=$&thigh
meas tran down_late max down_error from=$&low_check to=$&thigh

* back to fast
let up_error = abs(i(vsense_ota)/back_level - 1)
meas tran up_exit when up_error=0.1 cross=last from=$&thigh to=$&tstop
meas tran up_min min i(vsense_ota) from=$&thigh to=$&tstop
meas tran up_max max i(vsense_ota) from=$&thigh to=$&tstop
meas tran up_late max up_error from=$&high_check to=$&tstop

let down_us = (down_exit - tlow)*1e6
let up_us = (up_exit - thigh)*1e6
let down_overshoot_pct = 100*(1 - down_min/low_level)
let up_overshoot_pct = 100*(up_max/back_level - 1)
let floor_pct = 100*min(down_min, up_min)/low_level
let late_error_pct = 100*max(down_late, up_late)
let return_pct = 100*(back_level/fast_level - 1)
print down_us up_us down_overshoot_pct up_overshoot_pct floor_pct late_error_pct return_pct
.endc

.end
