tsuba overload, input taken to vdd above the output range and back to mid-supply
.include ../spice/tsuba.spice
.param fast_mode=1

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 pwl(0 {vdd/2} 10u {vdd/2} 10.01u {vdd} 30u {vdd} 30.01u {vdd/2})
rsrc src in 1k
ven enp 0 pulse(0 {vdd} 1u 10n 10n 1 2)
ren enp en 1k
vfast fastp 0 {fast_mode*vdd}
rfast fastp fast 1k

xdut in out en fast vdd 0 tsuba
rload out mid 1k
cload out 0 200p

.tran 10n 80u
.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.xloops.xcore.mirror) v(xdut.xloops.xcore.pd_gate)
run
wrdata overload.txt v(out) v(xdut.xloops.xcore.mirror) v(xdut.xloops.xcore.pd_gate)
.endc
.end
