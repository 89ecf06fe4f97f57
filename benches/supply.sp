tsuba supply current, enabled, input at mid-supply
.include ../spice/tsuba.spice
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

xdut in out en fast vdd 0 tsuba

* averaging window and temperature, read back by the control script
vstart window_start 0 {tavg}
vstop window_stop 0 {tstop}
btemp kelvin 0 v=temper + 273.15
rload out mid 1k
cload out 0 200p

.tran 5n {tstop}
.control
save i(vdd) v(out) v(window_start) v(window_stop) v(kelvin) @m.xdut.xloops.xcore.xstage.xmpu.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xdut.xloops.xcore.xstage.xmpu.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xloops.xcore.xstage.xmpd.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xdut.xloops.xcore.xstage.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id]
run
let window_start = v(window_start)[0]
let window_stop = v(window_stop)[0]
let probe_time = window_stop - 10e-9
meas tran idd avg i(vdd) from=$&window_start to=$&window_stop
let idd_ua = -idd*1e6
print idd_ua

* mpu and mpd at mid-supply: gm and the inversion figure gm*n*UT/ID, with n = 1.3
let kt = 1.380649e-23*v(kelvin)[0]/1.602177e-19
meas tran mpu_gm find @m.xdut.xloops.xcore.xstage.xmpu.msky130_fd_pr__pfet_g5v0d10v5[gm] at=$&probe_time
meas tran mpu_id find @m.xdut.xloops.xcore.xstage.xmpu.msky130_fd_pr__pfet_g5v0d10v5[id] at=$&probe_time
meas tran mpd_gm find @m.xdut.xloops.xcore.xstage.xmpd.msky130_fd_pr__pfet_g5v0d10v5[gm] at=$&probe_time
meas tran mpd_id find @m.xdut.xloops.xcore.xstage.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id] at=$&probe_time
let mpu_gm_ms = mpu_gm*1e3
let mpd_gm_ms = mpd_gm*1e3
let mpu_inversion = mpu_gm*1.3*kt/abs(mpu_id)
let mpd_inversion = mpd_gm*1.3*kt/abs(mpd_id)
print mpu_gm_ms mpd_gm_ms mpu_inversion mpd_inversion
.endc
.end
