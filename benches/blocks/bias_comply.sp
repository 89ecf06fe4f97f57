tsuba_bias output compliance

.param fast_mode=1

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

* outputs held at the ends of the consumer range and at 2 V
vhold_ota ibias_ota 0 0.6
vhold_amp ibias_amp 0 1.3
vhold_ref ibias_ref 0 2.0

.save i(vhold_ota) i(vhold_amp) i(vhold_ref)
.tran 20n 40u

.meas tran low_avg avg i(vhold_ota) from=30u to=40u
.meas tran mid_avg avg i(vhold_amp) from=30u to=40u
.meas tran high_avg avg i(vhold_ref) from=30u to=40u

* figures
.meas tran low_ua param='low_avg*1e6'
.meas tran mid_ua param='mid_avg*1e6'
.meas tran high_ua param='high_avg*1e6'
.meas tran comply_pct param='100*(high_avg/low_avg - 1)'

.end
