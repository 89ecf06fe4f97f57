tsuba_amp supply current when powered down

.param fast_mode=1

vsupply vdd 0 {vdd}
vstage vdd_stage 0 {vdd}
ven en 0 0
venb en_b 0 {vdd}
vfast fast 0 {fast_mode*vdd}
vfastb fast_b 0 {(1 - fast_mode)*vdd}

* bias source off, left with its own leakage only
ibias vdd ibias 0

vsource source 0 {vdd/2}
rsource source inp 1k
xamp inp out out ibias en en_b fast fast_b vdd 0 vdd 0 tsuba_amp

* pull-up of the output stage as load
* the kit bins stop at w=100, so the 2000 um pull-up is made of 20 copies
xmpu drain out vdd_stage vdd_stage sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 m=20 ad=29 as=29 pd=200.58 ps=200.58
cinner out drain 4p
rload drain middle 1k
cload drain middle 200p
vmiddle middle 0 {vdd/2}

.control
save i(vsupply) v(out)
tran 10n 20u
meas tran supply_na avg i(vsupply) from=10u to=20u
let idd_na = -1e9*supply_na
meas tran out_v find v(out) at=20u
print idd_na
.endc

.end
