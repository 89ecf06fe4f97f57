tsuba inner loop, Tian probe between amp_out and pu_gate
.include ../spice/tsuba_loops.spice
.param fast_mode=1
.param level={vdd/2}

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 {level}
rsrc src in 1k
ven enp 0 {vdd}
ren enp en 1k
vfast fastp 0 {fast_mode*vdd}
rfast fastp fast 1k

xdut in out amp_out pu_gate out en fast vdd 0 vss_out tsuba_loops
* ammeter in the return of mpd, which carries the quiescent current
vsink vss_out 0 0
vprobe pu_gate amp_out dc 0 ac 1
iprobe 0 amp_out dc 0 ac 0
rload out mid 1k
cload out 0 200p

.control
* operating point from a ramped supply: Newton and gmin stepping can settle on states
* that no power-up reaches (the bias start-up and the release latch); the low-power output
* slews at a tenth of the fast rate, so its ramp and hold are longer
let fast_level = @vfast[dc]
if fast_level > 0
  set ramp = ( 100n 40u 20u )
else
  set ramp = ( 200n 100u 50u )
end
optran 0 0 0 $ramp
set wr_singlescale
set wr_vecnames
save v(amp_out) v(pu_gate) v(vdd) i(vprobe) i(vsink)

* quiescent current at mid-supply sets the level where the load sinks half of it
op
let iq = abs(i(vsink))
let iq_ua = iq*1e6
print iq_ua
let level_mid = v(vdd)/2
let level_halfq = v(vdd)/2 - iq*0.5e3
let level_high = v(vdd) - 1
set levels = ( "$&level_mid" "$&level_halfq" "$&level_high" )
set names = ( mid halfq high )
set k = 1

foreach level $levels
  alterparam level = $level
  reset
  * reset drops the ramp, and plain Newton found a level with no loop gain
  optran 0 0 0 $ramp
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1 1g
  let va = v(amp_out)
  let vb = v(pu_gate)
  set voltage_plot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 1g
  let ib = -i(vprobe)
  let va = {$voltage_plot}.va
  let vb = {$voltage_plot}.vb
  set file = loop_inner_{$names[$k]}.txt
  wrdata $file va vb ib
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
