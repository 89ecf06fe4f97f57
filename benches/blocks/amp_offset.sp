tsuba_amp input offset as a follower at mid-supply

.param fast_mode=1

vsupply vdd 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0
vfast fast 0 {fast_mode*vdd}
vfastb fast_b 0 {(1 - fast_mode)*vdd}
ibias vdd ibias {1u + 9u*fast_mode}

vsource source 0 {vdd/2}
rsource source inp 1k
xamp inp out out ibias en en_b fast fast_b vdd 0 vdd 0 tsuba_amp
cload out 0 5p

.control
save v(inp) v(out)
op
let vos_mv = 1000*(v(out) - v(inp))
print vos_mv
.endc

.end
