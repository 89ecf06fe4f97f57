tsuba wake-up from power-down with the input below, at and above the output's starting level
.include ../spice/tsuba.spice
.param fast_mode=1
.param tstop={fast_mode > 0.5 ? 6u : 30u}
.param tstep={fast_mode > 0.5 ? 2n : 10n}

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ven enp 0 pulse(0 {vdd} 1u 10n 10n 1 2)
vfast fastp 0 {fast_mode*vdd}

* three buffers woken by the same edge, each with its own source and load
vsrclow srclow 0 1.75
rsrclow srclow inlow 1k
renlow enp enlow 1k
rfastlow fastp fastlow 1k
xlow inlow outlow enlow fastlow vdd 0 tsuba
rloadlow outlow mid 1k
cloadlow outlow 0 200p

vsrcmid srcmid 0 {vdd/2}
rsrcmid srcmid inmid 1k
renmid enp enmid 1k
rfastmid fastp fastmid 1k
xmid inmid outmid enmid fastmid vdd 0 tsuba
rloadmid outmid mid 1k
cloadmid outmid 0 200p

vsrchigh srchigh 0 {vdd-1}
rsrchigh srchigh inhigh 1k
renhigh enp enhigh 1k
rfasthigh fastp fasthigh 1k
xhigh inhigh outhigh enhigh fasthigh vdd 0 tsuba
rloadhigh outhigh mid 1k
cloadhigh outhigh 0 200p

* the step may grow to five print steps once the outputs have settled
.tran {tstep} {tstop} 0 {5*tstep}
.control
set wr_singlescale
set wr_vecnames
save v(outlow) v(outmid) v(outhigh)
run
wrdata wake_way.txt v(outlow) v(outmid) v(outhigh)
.endc
.end
