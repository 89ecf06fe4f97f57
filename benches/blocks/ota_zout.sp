tsuba_ota output resistance and capacitance at the working level of drive
.param fast_mode=1
.param mode={fast_mode}
.param ib={1u + 9u*mode}

* drive held by a source at vdd - drop, inputs at mid-supply
.subckt fixture vdd drive
iref vdd ibias {ib}
ven en 0 {vdd}
ven_b en_b 0 0
vcm cm 0 {vdd/2}
* mode pins, with the boost released and its outputs on the rails
vmode fast 0 {mode*vdd}
vmode_b fast_b 0 {(1-mode)*vdd}
xdut cm cm drive ibias en en_b fast fast_b 0 0 vdd 0 tsuba_ota
.ends fixture

vdd vdd 0 {vdd}
v11 d11 0 dc {vdd - 1.1} ac 1
v12 d12 0 dc {vdd - 1.2} ac 1
v13 d13 0 dc {vdd - 1.3} ac 1
v14 d14 0 dc {vdd - 1.4} ac 1
x11 vdd d11 fixture
x12 vdd d12 fixture
x13 vdd d13 fixture
x14 vdd d14 fixture

.control
op
ac lin 1 1k 1k
let rout_mohm_11 = 1e-6/real(-i(v11))
let rout_mohm_12 = 1e-6/real(-i(v12))
let rout_mohm_13 = 1e-6/real(-i(v13))
let rout_mohm_14 = 1e-6/real(-i(v14))
print rout_mohm_11 rout_mohm_12 rout_mohm_13 rout_mohm_14
ac lin 1 1meg 1meg
let cout_ff_11 = 1e15*imag(-i(v11))/(2*pi*1e6)
let cout_ff_12 = 1e15*imag(-i(v12))/(2*pi*1e6)
let cout_ff_13 = 1e15*imag(-i(v13))/(2*pi*1e6)
let cout_ff_14 = 1e15*imag(-i(v14))/(2*pi*1e6)
print cout_ff_11 cout_ff_12 cout_ff_13 cout_ff_14
.endc
.end
