tsuba_bias enable and mode inverter edges

.csparam low={0.1*vdd}
.csparam high={0.9*vdd}

.option method=gear

vsupply vdd 0 {vdd}
vground vss 0 0

* control inputs
ven en_source 0 pulse(0 {vdd} 1u 10n 10n 2u 4u)
ren en_source en 1k
vfast fast_source 0 pulse(0 {vdd} 1.5u 10n 10n 2u 4u)
rfast fast_source fast 1k

xdut en fast en_b fast_b ibias_ota ibias_amp ibias_ref vdd vss tsuba_bias

* inverter loads
cen_b en_b 0 0.2p
cfast_b fast_b 0 0.2p

* consumer diodes
xload_ota ibias_ota ibias_ota 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_amp ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ref ibias_ref ibias_ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(en_b) v(fast_b)
.tran 0.2n 6u

.control
run
meas tran en_b_fall_start when v(en_b)=high fall=1
meas tran en_b_fall_end when v(en_b)=low fall=1
meas tran en_b_rise_start when v(en_b)=low rise=1
meas tran en_b_rise_end when v(en_b)=high rise=1
meas tran fast_b_fall_start when v(fast_b)=high fall=1
meas tran fast_b_fall_end when v(fast_b)=low fall=1
meas tran fast_b_rise_start when v(fast_b)=low rise=1
meas tran fast_b_rise_end when v(fast_b)=high rise=1
let en_b_fall_ns = (en_b_fall_end - en_b_fall_start)*1e9
let en_b_rise_ns = (en_b_rise_end - en_b_rise_start)*1e9
let fast_b_fall_ns = (fast_b_fall_end - fast_b_fall_start)*1e9
let fast_b_rise_ns = (fast_b_rise_end - fast_b_rise_start)*1e9
print en_b_fall_ns en_b_rise_ns fast_b_fall_ns fast_b_rise_ns
.endc

.end
