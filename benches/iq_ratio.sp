tsuba output-stage quiescent current against the mirror ratio times the reference, output at mid-supply
* the blocks are joined as in tsuba_loops, with ammeters in the stage reference and in the return of mpd
.param fast_mode=1
.param ratio=30
* mmir carries a quarter of the seven stage references that mref sinks
.param share=1.75

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 {vdd/2}
rsrc src in 1k
ven enp 0 pulse(0 {vdd} 1u 10n 10n 1 2)
ren enp en 1k
vfast fastp 0 {fast_mode*vdd}
rfast fastp fast 1k

xbias en fast en_b fast_b ibias_ota ibias_amp ibias_bias vdd 0 tsuba_bias
vref ibias_bias ibias_ref 0
xota out in drive ibias_ota en en_b fast fast_b rel_b slew_dn vdd 0 tsuba_ota
xcore drive pu_gate pu_gate out ibias_amp ibias_ref en en_b fast fast_b rel_b slew_dn vdd 0 vss_out tsuba_core
vsink vss_out 0 0
rload out mid 1k
cload out 0 200p

* ratio and share, read back by the control script
vratio ratio_value 0 {ratio*share}

.tran 5n 10u 0 50n
.control
save i(vsink) i(vref) v(ratio_value)
run
* averages over the last microsecond, since single points ring with the larger steps
meas tran iq avg i(vsink) from=9u to=10u
meas tran iref avg i(vref) from=9u to=10u
let iq_ua = abs(iq)*1e6
let iref_ua = abs(iref)*1e6
let error_pct = (abs(iq)/(v(ratio_value)[0]*abs(iref)) - 1)*100
print iq_ua iref_ua error_pct
.endc
.end
