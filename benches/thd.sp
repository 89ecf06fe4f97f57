tsuba distortion, 10 kHz, 1.5 Vpp centred at 2.6 V, fast mode
.include ../spice/tsuba.spice
.param fast_mode=1

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 sin(2.6 0.75 10k 5u)
rsrc src in 1k
ven enp 0 pulse(0 {vdd} 1u 10n 10n 1 2)
ren enp en 1k
vfast fastp 0 {fast_mode*vdd}
rfast fastp fast 1k

xdut in out en fast vdd 0 tsuba
rload out mid 1k
cload out 0 200p

* two periods after the wake-up, the post script reads the last one
.tran 20n 205u 0 40n
.control
set wr_singlescale
set wr_vecnames
save v(out)
run
linearize v(out)
wrdata thd.txt v(out)
.endc
.end
