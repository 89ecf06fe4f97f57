tsuba wake-up from power-down with the input below, at and above the output's starting level
.include ../spice/tsuba.spice
.param fast_mode=1
.param tstop={fast_mode > 0.5 ? 6u : 30u}
.param tstep={fast_mode > 0.5 ? 2n : 10n}

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
* the input level is set for each of the three runs below
vsrc src 0 1.75
rsrc src in 1k
ven enp 0 pulse(0 {vdd} 1u 10n 10n 1 2)
ren enp en 1k
vfast fastp 0 {fast_mode*vdd}
rfast fastp fast 1k

xdut in out en fast vdd 0 tsuba
rload out mid 1k
cload out 0 200p

* the step may grow to five print steps once the output has settled
.tran {tstep} {tstop} 0 {5*tstep}
.control
* one buffer woken three times, once for each input level, so each run takes its own time steps;
* three buffers in one run took about five times as long as one
set wr_singlescale
set wr_vecnames
save v(out)
let half = @vdd[dc]/2
let top = @vdd[dc] - 1
set levels = ( 1.75 "$&half" "$&top" )
set names = ( low mid high )
set k = 1
foreach level $levels
  alter vsrc dc = $level
  run
  set file = wake_way_{$names[$k]}.txt
  wrdata $file v(out)
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
