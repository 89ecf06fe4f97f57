tsuba_ota offset in unity gain
.param fast_mode=1
.param mode={fast_mode}
.param ib={1u + 9u*mode}

vdd vdd 0 {vdd}
iref pref 0 {ib}
xmref pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsrc ibias pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

vin in_src 0 {vdd/2}
rin in_src in 1k
* mode pins, with the boost released and its outputs on the rails
vmode fast 0 {mode*vdd}
vmode_b fast_b 0 {(1-mode)*vdd}
xdut out in drive ibias vdd 0 fast fast_b 0 0 vdd 0 tsuba_ota

* second stage
vsource ls 0 {vdd - 0.2}
xmstage out drive ls vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
rstage out 0 50k
cmiller drive out 6p

.control
tran 10n 20u
meas tran vout avg v(out) from=15u to=20u
meas tran vdrive avg v(drive) from=15u to=20u
meas tran vinput avg v(in) from=15u to=20u
meas tran vsupply avg v(vdd) from=15u to=20u
let vos_mv = (vout - vinput)*1000
let drive_below_vdd = vsupply - vdrive
print vos_mv drive_below_vdd
.endc
.end
