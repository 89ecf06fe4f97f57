tsuba_core inner loop alone, Tian probe between amp_out and pu_gate
.param fast_mode=1
.param mode={fast_mode}
.param ib={1u + 9u*mode}
.param level={vdd/2}

* tsuba_ota seen from drive at its working level, vdd - 1.3 V fast and vdd - 1.1 V low power (ota_zout, tt, schematic)
.param rota={118meg - 47meg*mode}
.param cota=35f

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* bias outputs at their levels
iamp vdd ibias_amp {ib}
iref vdd ibias_ref {ib}

* logic inputs
ven enp 0 {vdd}
ren enp en 1k
ven_b en_bp 0 0
ren_b en_bp en_b 1k
vfast fastp 0 {fast_mode*vdd}
rfast fastp fast 1k
vfast_b fast_bp 0 {vdd - fast_mode*vdd}
rfast_b fast_bp fast_b 1k

vsupply vdd core_vdd 0
xdut drive amp_out pu_gate out ibias_amp ibias_ref en en_b fast fast_b rel_b slew_dn core_vdd 0 vss_out tsuba_core
* ammeter in the return of mpd, which carries the quiescent current
vsink vss_out 0 0
vprobe pu_gate amp_out dc 0 ac 1
iprobe 0 amp_out dc 0 ac 0
rload out mid 1k
cload out 0 200p

* ota output impedance, returned to a servo that sets the level of drive
* The servo integrates the error of out into 1 F, so it is exact at dc and its gain at 100 Hz is
* below 2e-9, which leaves the inner loop alone in the ac runs.
rota drive held {rota}
cota drive 0 {cota}
bservo 0 held i=1u*(v(out) - ({level}))
cservo held 0 1
rservo held 0 1e15
* Newton starts with the output at its level, because from zero it can end with the servo run out
* and the output at a rail, as at fast_hot in low power
.nodeset v(out)={level}

.control
set wr_singlescale
set wr_vecnames

* Operating points by Newton from the bench sources, which reach the released state here. The
* ramped-supply transient of the other loop testbenches ends with these current sources far from their value.

* quiescent current at mid-supply sets the level where the load sinks half of it
op
let iq = abs(i(vsink))
let iq_ua = iq*1e6
print iq_ua
let vdd_value = v(vdd)

let level_mid = vdd_value/2
let level_halfq = vdd_value/2 - iq*0.5e3
let level_high = vdd_value - 1
set levels = ( "$&level_mid" "$&level_halfq" "$&level_high" )
set names = ( mid halfq high )
set k = 1

foreach level $levels
  alterparam level = $level
  reset
  op
  let out_error_mv = (v(out) - $level)*1e3
  let drive_drop = v(vdd) - v(drive)
  print out_error_mv drive_drop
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
  set file = core_loop_{$names[$k]}.txt
  wrdata $file va vb ib
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
