tsuba supply rejection from vdd to out, follower at mid-supply
.include ../spice/tsuba.spice
.param fast_mode=1

* en and fast follow vdd, as logic on the same supply would
vdd vdd 0 {vdd} ac 1
vmid mid 0 {vdd/2}
vsrc src 0 {vdd/2}
rsrc src in 1k
een enp 0 vdd 0 1
ren enp en 1k
efast fastp 0 vdd 0 {fast_mode}
rfast fastp fast 1k

xdut in out en fast vdd 0 tsuba
rload out mid 1k
cload out 0 200p

.control
* operating point from a ramped supply: Newton and gmin stepping can settle on states
* that no power-up reaches (the bias start-up and the release latch); the low-power output
* slews at a tenth of the fast rate, so its ramp and hold are longer
let fast_level = @efast[gain]
if fast_level > 0
  optran 0 0 0 100n 40u 20u
else
  optran 0 0 0 200n 100u 50u
end
set wr_singlescale
set wr_vecnames
save v(out) v(vdd)

ac dec 20 10 100meg
let psrr_db = db(v(vdd)/v(out))
meas ac psrr_1k_db find psrr_db at=1k
meas ac psrr_100k_db find psrr_db at=100k
meas ac psrr_1m_db find psrr_db at=1meg
print psrr_1k_db psrr_100k_db psrr_1m_db
wrdata psrr.txt psrr_db
.endc
.end
