tsuba 10 mV input steps at the inner-loop levels, for the overshoot
.include ../spice/tsuba_loops.spice
.param fast_mode=1
.param level={vdd/2}
.param tstep={fast_mode > 0.5 ? 12u : 80u}
.param tstop={fast_mode > 0.5 ? 20u : 140u}

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 pwl(0 {level} {tstep} {level} {tstep+10n} {level+10m})
rsrc src in 1k
ven enp 0 pulse(0 {vdd} 1u 10n 10n 1 2)
ren enp en 1k
vfast fastp 0 {fast_mode*vdd}
rfast fastp fast 1k

xdut in out pu_gate pu_gate out en fast vdd 0 vss_out tsuba_loops
* ammeter in the return of mpd, which carries the quiescent current
vsink vss_out 0 0
rload out mid 1k
cload out 0 200p

* step time and end, read back by the control script
vstep step_time 0 {tstep}
vstop stop_time 0 {tstop}

.tran 5n {tstop}
.control
save v(out) v(step_time) v(stop_time) v(vdd) i(vsink)

* first run at mid-supply, which also gives the quiescent current for the next level
run
let t_step = v(step_time)[0]
let t_probe = t_step - 10n
let t_end = v(stop_time)[0] - 10n
set t_step = "$&t_step"
set t_probe = "$&t_probe"
set t_end = "$&t_end"
meas tran iq find i(vsink) at=$t_probe
let level_halfq = v(vdd)[0]/2 - abs(iq)*0.5e3
let level_high = v(vdd)[0] - 1
set next_levels = ( "$&level_halfq" "$&level_high" )

meas tran before find v(out) at=$t_probe
meas tran after find v(out) at=$t_end
meas tran peak max v(out) from=$t_step to=$t_end
let overshoot_pct = (peak - after)/(after - before)*100
print overshoot_pct

foreach next $next_levels
  alterparam level = $next
  reset
  run
  meas tran before find v(out) at=$t_probe
  meas tran after find v(out) at=$t_end
  meas tran peak max v(out) from=$t_step to=$t_end
  let overshoot_pct = (peak - after)/(after - before)*100
  print overshoot_pct
end
.endc
.end
