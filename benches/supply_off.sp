tsuba supply current, powered down
.include ../spice/tsuba.spice
.param fast_mode=1

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 {vdd-1}
rsrc src in 1k
ven enp 0 0
ren enp en 1k
vfast fastp 0 {fast_mode*vdd}
rfast fastp fast 1k

xdut in out en fast vdd 0 tsuba
rload out mid 1k
cload out 0 200p

.tran 10n 20u
.control
save i(vdd)
run
meas tran idd avg i(vdd) from=10u to=20u
let idd_na = -idd*1e9
print idd_na
.endc
.end
