tsuba_bias powered-down supply current

.param fast_mode=1

.option method=gear

vsupply vdd 0 {vdd}
vground vss 0 0

* control inputs, enable held low
ven en_source 0 0
ren en_source en 1k
vfast fast_source 0 {vdd*fast_mode}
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

.save i(vsupply) i(vsense_ota) i(vsense_amp) i(vsense_ref)
.tran 10n 20u

.meas tran supply_avg avg i(vsupply) from=10u to=20u
.meas tran ota_avg avg i(vsense_ota) from=10u to=20u
.meas tran amp_avg avg i(vsense_amp) from=10u to=20u
.meas tran ref_avg avg i(vsense_ref) from=10u to=20u

* figures
.meas tran idd_na param='-supply_avg*1e9'
.meas tran outputs_na param='(ota_avg + amp_avg + ref_avg)*1e9'

.end
