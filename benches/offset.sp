tsuba untrimmed input offset, both modes, at mid-supply and 2.0 V
.include ../spice/tsuba.spice
.param fast_mode=1
* the input steps from mid-supply to 2.0 V once the first level has settled
.param tlevel={fast_mode > 0.5 ? 8u : 40u}

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 pwl(0 {vdd/2} {tlevel} {vdd/2} {tlevel + 100n} 2.0)
rsrc src in 1k
ven enp 0 pulse(0 {vdd} 1u 10n 10n 1 2)
ren enp en 1k
vfast fastp 0 {fast_mode*vdd}
rfast fastp fast 1k

xdut in out en fast vdd 0 tsuba
rload out mid 1k
cload out 0 200p

* the 2.0 V level sinks load current, so a buffer stuck at mid-supply cannot pass
* each level is averaged over its settled end, because a single time point wanders by tens of uV
* with the transient's tolerances and the step size
.control
save v(out) v(in)
foreach mode 1 0
  alterparam fast_mode = $mode
  reset
  if $mode > 0.5
    tran 5n 14u 0 50n
    let error = v(out) - v(in)
    meas tran vos_mid avg error from=7u to=8u
    meas tran vos_low avg error from=13u to=14u
  else
    tran 20n 80u 0 200n
    let error = v(out) - v(in)
    meas tran vos_mid avg error from=35u to=40u
    meas tran vos_low avg error from=75u to=80u
  end
  let vos_mv = vos_mid*1e3
  print vos_mv
  let vos_mv = vos_low*1e3
  print vos_mv
end
.endc
.end
