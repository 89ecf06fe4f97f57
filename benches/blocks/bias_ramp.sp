tsuba_bias start-up from a supply ramp

.param fast_mode=1
.param tramp=100u
.param tstop={tramp + 5u + 25u*(1 - fast_mode)}
.csparam tramp={tramp}
.csparam tstop={tstop}
.csparam supply={vdd}

.option method=gear

vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vground vss 0 0

* enable and mode follow the supply
ren vdd en 1k
vfast fast_source 0 pwl(0 0 {tramp} {vdd*fast_mode})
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

.save i(vsense_ota) i(vsense_amp) i(vsense_ref)
.tran 20n {tstop}

.control
run
let window_start = tstop - 0.1*(tstop - tramp)
meas tran ota_final avg i(vsense_ota) from=$&window_start to=$&tstop
meas tran amp_final avg i(vsense_amp) from=$&window_start to=$&tstop
meas tran ref_final avg i(vsense_ref) from=$&window_start to=$&tstop

* last exit from the 10 % band, and the supply there
let ota_error = abs(i(vsense_ota)/ota_final - 1)
let amp_error = abs(i(vsense_amp)/amp_final - 1)
let ref_error = abs(i(vsense_ref)/ref_final - 1)
meas tran ota_exit when ota_error=0.1 cross=last
meas tran amp_exit when amp_error=0.1 cross=last
meas tran ref_exit when ref_error=0.1 cross=last
let ready = max(max(ota_exit, amp_exit), ref_exit)
let ready_us = ready*1e6
let ready_vdd = supply*min(ready/tramp, 1)
let final_ua = min(min(ota_final, amp_final), ref_final)*1e6
print ready_us ready_vdd final_ua
.endc

.end
