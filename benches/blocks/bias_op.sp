tsuba_bias operating point in both modes

.param fast_mode=1
.param tstop={20u + 180u*(1 - fast_mode)}
.param tfrom={0.9*tstop}

.option method=gear

vsupply vdd 0 {vdd}
vground vss 0 0

* control inputs
ven en_source 0 pulse(0 {vdd} 1u 10n 10n 1 2)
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

.tran 10n {tstop}

.meas tran ota_avg avg i(vsense_ota) from={tfrom} to={tstop}
.meas tran amp_avg avg i(vsense_amp) from={tfrom} to={tstop}
.meas tran ref_avg avg i(vsense_ref) from={tfrom} to={tstop}
.meas tran supply_avg avg i(vsupply) from={tfrom} to={tstop}
.meas tran load_v avg v(ibias_ota) from={tfrom} to={tstop}
.meas tran nbias_v avg v(xdut.nbias) from={tfrom} to={tstop}
.meas tran pbias_v avg v(xdut.pbias) from={tfrom} to={tstop}
.meas tran pcas_v avg v(xdut.pcas) from={tfrom} to={tstop}
.meas tran kick_v avg v(xdut.kick) from={tfrom} to={tstop}
.meas tran source_v avg v(xdut.source) from={tfrom} to={tstop}

* figures
.meas tran ota_ua param='ota_avg*1e6'
.meas tran amp_ua param='amp_avg*1e6'
.meas tran ref_ua param='ref_avg*1e6'
.meas tran mean_ua param='(ota_ua + amp_ua + ref_ua)/3'
.meas tran spread_pct param='100*(max(max(ota_ua, amp_ua), ref_ua) - min(min(ota_ua, amp_ua), ref_ua))/mean_ua'
.meas tran idd_ua param='-supply_avg*1e6 - 3*mean_ua'

.end
