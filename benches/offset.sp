tsuba untrimmed input offset, both modes, at mid-supply and 2.0 V
.include ../spice/tsuba.spice
.param fast_mode=1
.param at_mid=1

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 {at_mid > 0.5 ? vdd/2 : 2.0}
rsrc src in 1k
ven enp 0 pulse(0 {vdd} 1u 10n 10n 1 2)
ren enp en 1k
vfast fastp 0 {fast_mode*vdd}
rfast fastp fast 1k

xdut in out en fast vdd 0 tsuba
rload out mid 1k
cload out 0 200p

* the 2.0 V level sinks load current, so a buffer stuck at mid-supply cannot pass
.control
save v(out) v(in)
foreach mode 1 0
  alterparam fast_mode = $mode
  foreach at 1 0
    alterparam at_mid = $at
    reset
    if $mode > 0.5
      tran 5n 10u
      let error = v(out) - v(in)
      meas tran vos find error at=10u
    else
      tran 20n 50u
      let error = v(out) - v(in)
      meas tran vos find error at=50u
    end
    let vos_mv = vos*1e3
    print vos_mv
  end
end
.endc
.end
