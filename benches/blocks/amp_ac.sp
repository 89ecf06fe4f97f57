tsuba_amp open-loop gain, unity-gain frequency and phase margin at three input levels

.param fast_mode=1
.param ibias_value={1u + 9u*fast_mode}

vsupply vdd 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0
vfast fast 0 {fast_mode*vdd}
vfastb fast_b 0 {(1 - fast_mode)*vdd}
vprobe probe 0 dc 0 ac 1

* one follower per input level, loop broken at inn
vinlow inp_low 0 1.75
vinmid inp_mid 0 {vdd/2}
vinhigh inp_high 0 {vdd - 1}

ibiaslow vdd ibias_low {ibias_value}
xamplow inp_low inn_low out_low ibias_low en en_b fast fast_b vdd 0 vdd 0 tsuba_amp
lservolow out_low inn_low 1g
cservolow inn_low probe 1
cloadlow out_low 0 5p

ibiasmid vdd ibias_mid {ibias_value}
xampmid inp_mid inn_mid out_mid ibias_mid en en_b fast fast_b vdd 0 vdd 0 tsuba_amp
lservomid out_mid inn_mid 1g
cservomid inn_mid probe 1
cloadmid out_mid 0 5p

ibiashigh vdd ibias_high {ibias_value}
xamphigh inp_high inn_high out_high ibias_high en en_b fast fast_b vdd 0 vdd 0 tsuba_amp
lservohigh out_high inn_high 1g
cservohigh inn_high probe 1
cloadhigh out_high 0 5p

.control
save v(out_low) v(inn_low) v(out_mid) v(inn_mid) v(out_high) v(inn_high)
ac dec 40 1 1g

foreach level low mid high
  let loop = -v(out_$level)/v(inn_$level)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac gain_db_$level find loop_db at=1
  meas ac ugb_hz_$level when loop_db=0
  meas ac phase_$level find loop_phase when loop_db=0
  let ugb_mhz_$level = ugb_hz_$level/1e6
  let pm_deg_$level = 180 + phase_$level
  print gain_db_$level ugb_mhz_$level pm_deg_$level
end
.endc

.end
