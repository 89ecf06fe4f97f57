tsuba_ota open-loop gain and transconductance
.param fast_mode=1
.param mode={fast_mode}
.param ib={1u + 9u*mode}

* one operating point of the ota
* The input pair is servoed through a 1 G, 1 F low-pass, so drive sits at its level at DC and the loop is open above a microhertz.
.subckt fixture vdd params: vcm=2.5 level=1.3 cshort=1e-18
iref pref 0 {ib}
xmref pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsrc ibias pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

vcm cm 0 {vcm}
vinp inp_src cm dc 0 ac 1
rinp inp_src inp 1k
einn inn_src cm servo 0 1
rinn inn_src inn 1k

vtarget target 0 {vdd - level}
eerror error 0 drive target 1
rservo error servo 1g
cservo servo 0 1

* mode pins, with the boost released and its outputs on the rails
vmode fast 0 {mode*vdd}
vmode_b fast_b 0 {(1-mode)*vdd}
xdut inp inn drive ibias vdd 0 fast fast_b 0 0 vdd 0 tsuba_ota

vsource ls 0 {vdd - 0.2}
xmload load drive ls vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
rload load 0 10k
cload drive 0 6p
cshort drive short {cshort}
rsense short 0 1
.ends fixture

vdd vdd 0 {vdd}

* gain, and gm1 with drive shorted at ac through 1 F and 1 ohm
xgainlo vdd fixture vcm=1.75
xgainmid vdd fixture vcm={vdd/2}
xgainhi vdd fixture vcm={vdd - 1}
xgmlo vdd fixture vcm=1.75 cshort=1
xgmmid vdd fixture vcm={vdd/2} cshort=1
xgmhi vdd fixture vcm={vdd - 1} cshort=1

* drive swing
xtop vdd fixture vcm={vdd/2} level=0.5
xupper vdd fixture vcm={vdd/2} level=0.8
xbottom vdd fixture vcm={vdd/2} level=2.2

.control
op
let itail = @m.xgmmid.xdut.xmtail.msky130_fd_pr__nfet_g5v0d10v5[id]

ac dec 10 0.01 1g
meas ac gain_db_lo find vdb(xgainlo.drive) at=0.1
meas ac gain_db_mid find vdb(xgainmid.drive) at=0.1
meas ac gain_db_hi find vdb(xgainhi.drive) at=0.1
meas ac gain_db_top find vdb(xtop.drive) at=0.1
meas ac gain_db_upper find vdb(xupper.drive) at=0.1
meas ac gain_db_bottom find vdb(xbottom.drive) at=0.1
meas ac ugb_hz when vdb(xgainmid.drive)=0
meas ac gm_lo find vm(xgmlo.short) at=1k
meas ac gm_mid find vm(xgmmid.short) at=1k
meas ac gm_hi find vm(xgmhi.short) at=1k

let ugb_mhz = ugb_hz/1e6
let gm1_us_lo = gm_lo*1e6
let gm1_us_mid = gm_mid*1e6
let gm1_us_hi = gm_hi*1e6
let tail_over_gm1 = abs(op1.itail)/gm_mid
print ugb_mhz gm1_us_lo gm1_us_mid gm1_us_hi tail_over_gm1
.endc
.end
