tsuba_ota wake and slew in unity gain
.param fast_mode=1
.param mode={fast_mode}
.param ib={1u + 9u*mode}
* Low-power timing is stretched tenfold, so ibias ramps in 3 us there.
.param scale={10 - 9*mode}
.param twake=1u
.param tramp={0.3u*scale}
.param tup={twake + 4u*scale}
.param tdown={tup + 3u*scale}
.param tstop={tdown + 3u*scale}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {twake} 0 {twake + 10n} {vdd})
ven_b en_b 0 pwl(0 {vdd} {twake} {vdd} {twake + 10n} 0)

* bias source ramps up once enabled
iref pref 0 pwl(0 0 {twake} 0 {twake + tramp} {ib})
xmref pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsrc ibias pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

vin in_src 0 pwl(0 {vdd/2 - 0.5} {tup} {vdd/2 - 0.5} {tup + 10n} {vdd/2 + 0.5} {tdown} {vdd/2 + 0.5} {tdown + 10n} {vdd/2 - 0.5})
rin in_src in 1k
vdut vdd supply 0
* mode pins, with the boost released and its outputs on the rails
vmode fast 0 {mode*vdd}
vmode_b fast_b 0 {(1-mode)*vdd}
xdut out in drive ibias en en_b fast fast_b 0 0 supply 0 tsuba_ota

* second stage
vsource ls 0 {vdd - 0.2}
xmstage out drive ls vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
rstage out 0 50k
cmiller drive out 6p

.csparam scale={scale}
.csparam twake={twake}
.csparam tramp={tramp}
.csparam tup={tup}
.csparam tdown={tdown}
.csparam tstop={tstop}

.control
tran 2n $&tstop
let idut = abs(i(vdut))
let tstart = tup - 0.5u*scale
meas tran ifinal avg idut from=$&tstart to=$&tup
* awake once the supply current stays within 5 % of its final value
let deviation = abs(idut/ifinal - 1)
meas tran tsettle when deviation=0.05 cross=last from=$&twake to=$&tup
meas tran vsupply avg v(vdd) from=0 to=$&twake
let low = vsupply/2 - 0.5
let high = vsupply/2 + 0.5
let lowmark = low + 0.2
let highmark = high - 0.2
meas tran trise20 when v(out)=$&lowmark rise=1 from=$&tup
meas tran trise80 when v(out)=$&highmark rise=1 from=$&tup
meas tran tfall80 when v(out)=$&highmark fall=1 from=$&tdown
meas tran tfall20 when v(out)=$&lowmark fall=1 from=$&tdown
let wake_us = (tsettle - twake - tramp)*1e6
let slew_rise_vus = 0.6/(trise80 - trise20)/1e6
let slew_fall_vus = 0.6/(tfall20 - tfall80)/1e6
let idd_ua = ifinal*1e6
print wake_us slew_rise_vus slew_fall_vus idd_ua
.endc
.end
