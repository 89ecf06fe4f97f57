tsuba_amp wake-up as a follower, input at VDD - 1 V

.param fast_mode=1
.param bias_on={1u + 9u*fast_mode}

vsupply vdd 0 {vdd}
vstage vdd_stage 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
venb en_b 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vfast fast 0 {fast_mode*vdd}
vfastb fast_b 0 {(1 - fast_mode)*vdd}
ibias vdd ibias pwl(0 0 1u 0 1.01u {bias_on})

vsource source 0 {vdd - 1}
rsource source inp 1k
xamp inp out out ibias en en_b fast fast_b vdd 0 vdd 0 tsuba_amp

* pull-up of the output stage as load, 20 copies because the kit bins stop at w=100
xmpu drain out vdd_stage vdd_stage sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 m=20 ad=29 as=29 pd=200.58 ps=200.58
cinner out drain 4p
rload drain middle 1k
cload drain middle 200p
vmiddle middle 0 {vdd/2}
vrelease release_level 0 {vdd - 0.05}

.control
save v(out) v(inp) v(release_level)
tran 2n 21u
let error = v(out) - v(inp)
meas tran final find error at=21u
let band = abs(error - final)
meas tran release when v(out)=v(release_level) fall=1
meas tran lock when band=5m fall=last
let release_us = (release - 1u)*1e6
let settle_us = (lock - 1u)*1e6
let vos_mv = 1000*final
print release_us settle_us vos_mv
.endc

.end
