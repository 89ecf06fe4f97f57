tsuba_ota power-down leakage

vdd vdd 0 {vdd}
ven en 0 0
ven_b en_b 0 {vdd}

* the bias source is off in power-down
iref pref 0 0
xmref pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsrc ibias pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

vin in_src 0 {vdd/2}
rin in_src in 1k
vdut vdd supply 0
* mode pins in fast mode, with the boost outputs on the rails
vmode fast 0 {vdd}
vmode_b fast_b 0 0
xdut out in drive ibias en en_b fast fast_b en_b 0 supply 0 tsuba_ota

* second stage
vsource ls 0 {vdd - 0.2}
xmstage out drive ls vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
rstage out 0 50k
cmiller drive out 6p

.control
tran 10n 20u
let idut = abs(i(vdut))
meas tran ileak avg idut from=15u to=20u
meas tran vdrive avg v(drive) from=15u to=20u
meas tran vsupply avg v(vdd) from=15u to=20u
let idd_na = ileak*1e9
let drive_below_vdd_mv = (vsupply - vdrive)*1000
print idd_na drive_below_vdd_mv
.endc
.end
