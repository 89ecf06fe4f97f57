tsuba_amp output step on a mode change while enabled

.param fast_mode=1
.param fast_start={fast_mode*vdd}
.param fast_other={(1 - fast_mode)*vdd}
.param bias_start={1u + 9u*fast_mode}
.param bias_other={1u + 9u*(1 - fast_mode)}
.param first_edge=20u
.param second_edge=60u

vsupply vdd 0 {vdd}
vstage vdd_stage 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0

* mode toggled both ways
vfast fast 0 pwl(0 {fast_start} {first_edge} {fast_start} {first_edge + 10n} {fast_other} {second_edge} {fast_other} {second_edge + 10n} {fast_start})
vfastb fast_b 0 pwl(0 {fast_other} {first_edge} {fast_other} {first_edge + 10n} {fast_start} {second_edge} {fast_start} {second_edge + 10n} {fast_other})
ibiasswap vdd ibias_swap {bias_start}
ibiasmode vdd ibias_mode pwl(0 {bias_start} {first_edge} {bias_start} {first_edge + 10n} {bias_other} {second_edge} {bias_other} {second_edge + 10n} {bias_start})

vsource source 0 {vdd/2}
rsource source inp 1k

* swap alone, bias held at the starting mode
* each amplifier drives the pull-up of the output stage, made of 20 copies because the kit bins stop at w=100
xampswap inp out_swap out_swap ibias_swap en en_b fast fast_b vdd 0 vdd 0 tsuba_amp
xmpuswap drain_swap out_swap vdd_stage vdd_stage sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 m=20 ad=29 as=29 pd=200.58 ps=200.58
cinnerswap out_swap drain_swap 4p
rloadswap drain_swap middle 1k
cloadswap drain_swap middle 200p

* swap with the bias stepping alongside it
xampmode inp out_mode out_mode ibias_mode en en_b fast fast_b vdd 0 vdd 0 tsuba_amp
xmpumode drain_mode out_mode vdd_stage vdd_stage sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 m=20 ad=29 as=29 pd=200.58 ps=200.58
cinnermode out_mode drain_mode 4p
rloadmode drain_mode middle 1k
cloadmode drain_mode middle 200p

vmiddle middle 0 {vdd/2}

.control
save v(out_swap) v(out_mode)
tran 5n 100u

foreach case swap mode
  meas tran before_first find v(out_$case) at=19.9u
  meas tran high_first max v(out_$case) from=20u to=59.9u
  meas tran low_first min v(out_$case) from=20u to=59.9u
  meas tran before_second find v(out_$case) at=59.9u
  meas tran high_second max v(out_$case) from=60u to=100u
  meas tran low_second min v(out_$case) from=60u to=100u
  let step_first = max(abs(high_first - before_first), abs(low_first - before_first))
  let step_second = max(abs(high_second - before_second), abs(low_second - before_second))
  let step_mv_$case = 1000*max(step_first, step_second)
  print step_mv_$case
end
.endc

.end
