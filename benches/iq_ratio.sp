tsuba output-stage quiescent current against the mirror ratio, output at mid-supply
.include ../spice/tsuba.spice
.param fast_mode=1
.param ratio=30

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 {vdd/2}
rsrc src in 1k
ven enp 0 pulse(0 {vdd} 1u 10n 10n 1 2)
ren enp en 1k
vfast fastp 0 {fast_mode*vdd}
rfast fastp fast 1k

xdut in out en fast vdd 0 tsuba
rload out mid 1k
cload out 0 200p

.tran 5n 10u
.control
save @m.xdut.xloops.xcore.xstage.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xloops.xcore.xstage.xmmir.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xloops.xcore.xstage.xmpu.msky130_fd_pr__pfet_g5v0d10v5[id]
run
meas tran mpd_id find @m.xdut.xloops.xcore.xstage.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id] at=10u
meas tran mmir_id find @m.xdut.xloops.xcore.xstage.xmmir.msky130_fd_pr__pfet_g5v0d10v5[id] at=10u
meas tran mpu_id find @m.xdut.xloops.xcore.xstage.xmpu.msky130_fd_pr__pfet_g5v0d10v5[id] at=10u
let iq_ua = abs(mpd_id)*1e6
let ratio = 30
let error_pct = (abs(mpd_id)/(ratio*abs(mmir_id)) - 1)*100
print iq_ua error_pct
.endc
.end
