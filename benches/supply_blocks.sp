tsuba supply current of each block, enabled, input at mid-supply, schematic only
* the blocks are joined as in tsuba_loops, each fed through its own ammeter; inside tsuba_core
* the amp and the output stage are split off by device probes, which only the schematic has
* (signoff sim --schematic), and the rest of the core is the stage's reference branches
.param fast_mode=1
.param tstop={fast_mode > 0.5 ? 15u : 100u}
.param tavg={fast_mode > 0.5 ? 10u : 70u}

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 {vdd/2}
rsrc src in 1k
ven enp 0 pulse(0 {vdd} 1u 10n 10n 1 2)
ren enp en 1k
vfast fastp 0 {fast_mode*vdd}
rfast fastp fast 1k

* supply ammeters
vbias vdd vdd_bias 0
vota vdd vdd_ota 0
vcore vdd vdd_core 0

xbias en fast en_b fast_b ibias_ota ibias_amp ibias_ref vdd_bias 0 tsuba_bias
xota out in drive ibias_ota en en_b fast fast_b rel_b slew_dn vdd_ota 0 tsuba_ota
xcore drive pu_gate pu_gate out ibias_amp ibias_ref en en_b fast fast_b rel_b slew_dn vdd_core 0 0 tsuba_core
rload out mid 1k
cload out 0 200p

* averaging window and temperature, read back by the control script
vstart window_start 0 {tavg}
vstop window_stop 0 {tstop}
btemp kelvin 0 v=temper + 273.15

.tran 5n {tstop}
.control
save i(vdd) i(vbias) i(vota) i(vcore) v(window_start) v(window_stop) v(kelvin) @m.xcore.xstage.xmpu.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xcore.xstage.xmpd.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xcore.xstage.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xstage.xmpu.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xamp.xmload1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xamp.xmload2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xamp.xmdrive.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xamp.xswdrive.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xamp.xmpark.msky130_fd_pr__pfet_g5v0d10v5[id]
run
let window_start = v(window_start)[0]
let window_stop = v(window_stop)[0]
meas tran idd avg i(vdd) from=$&window_start to=$&window_stop
meas tran ibias avg i(vbias) from=$&window_start to=$&window_stop
meas tran iota avg i(vota) from=$&window_start to=$&window_stop
meas tran icore avg i(vcore) from=$&window_start to=$&window_stop
meas tran ioutput avg @m.xcore.xstage.xmpu.msky130_fd_pr__pfet_g5v0d10v5[id] from=$&window_start to=$&window_stop

* the amp's supply devices: first-stage loads, second stage and its parking replica
meas tran xmload1 avg @m.xcore.xamp.xmload1.msky130_fd_pr__pfet_g5v0d10v5[id] from=$&window_start to=$&window_stop
meas tran xmload2 avg @m.xcore.xamp.xmload2.msky130_fd_pr__pfet_g5v0d10v5[id] from=$&window_start to=$&window_stop
meas tran xmdrive avg @m.xcore.xamp.xmdrive.msky130_fd_pr__pfet_g5v0d10v5[id] from=$&window_start to=$&window_stop
meas tran xswdrive avg @m.xcore.xamp.xswdrive.msky130_fd_pr__pfet_g5v0d10v5[id] from=$&window_start to=$&window_stop
meas tran xmpark avg @m.xcore.xamp.xmpark.msky130_fd_pr__pfet_g5v0d10v5[id] from=$&window_start to=$&window_stop
let idd_ua = -idd*1e6
let bias_ua = ibias*1e6
let ota_ua = iota*1e6
let amp_ua = (abs(xmload1) + abs(xmload2) + abs(xmdrive) + abs(xswdrive) + abs(xmpark))*1e6
let output_ua = abs(ioutput)*1e6
let reference_ua = icore*1e6 - amp_ua - output_ua
print idd_ua bias_ua ota_ua amp_ua reference_ua output_ua

* mpu and mpd at mid-supply: gm and the inversion figure gm*n*UT/ID, with n = 1.3
let probe_time = window_stop - 10e-9
let kt = 1.380649e-23*v(kelvin)[0]/1.602177e-19
meas tran mpu_gm find @m.xcore.xstage.xmpu.msky130_fd_pr__pfet_g5v0d10v5[gm] at=$&probe_time
meas tran mpu_id find @m.xcore.xstage.xmpu.msky130_fd_pr__pfet_g5v0d10v5[id] at=$&probe_time
meas tran mpd_gm find @m.xcore.xstage.xmpd.msky130_fd_pr__pfet_g5v0d10v5[gm] at=$&probe_time
meas tran mpd_id find @m.xcore.xstage.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id] at=$&probe_time
let mpu_gm_ms = mpu_gm*1e3
let mpd_gm_ms = mpd_gm*1e3
let mpu_inversion = mpu_gm*1.3*kt/abs(mpu_id)
let mpd_inversion = mpd_gm*1.3*kt/abs(mpd_id)
print mpu_gm_ms mpd_gm_ms mpu_inversion mpd_inversion
.endc
.end
