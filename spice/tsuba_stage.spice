.subckt tsuba_stage drive pu_gate mirror out ibias en en_b fast fast_b vdd vss

* output devices
xmpu out pu_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 m=40 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ W/L 4000, gm near 8 mS at the quiescent current
xmpd vss pd_gate out out sky130_fd_pr__pfet_g5v0d10v5 w=66 l=0.5 m=30 ad=19.14 as=19.14 pd=132.58 ps=132.58 $ 30 units of mmir
xmmir pd_gate pd_gate mirror out sky130_fd_pr__pfet_g5v0d10v5 w=66 l=0.5 ad=19.14 as=19.14 pd=132.58 ps=132.58 $ unit, same density as mpd

* second gain stage
xmgain mirror drive lim vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short for gm2 against the 7.2 pF on pd_gate
xmbypass pd_gate drive lim vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four fifths of the reference

* current limiter, twice the reference
xmlim lim limg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten diodes, 100 uA, in triode at 50 uA
xmlimd limg limg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the reference

* reference mirror
xmnd ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode for ibias, Vdsat 0.2 V
xmref pd_gate ibias refs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 uA, saturated down to 0.25 V
xmlims limg ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one reference
xmreps rep ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the reference
xmclps clampref ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of the reference

* replica of the drive level
xmrep rep rep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mgain density at half its current

* well clamp
* clampref sits one V_SG below out, so the clamps conduct only once mirror or pd_gate climbs above out
xmclpd clampref clampref out out sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ deep weak inversion, steep clamps
xmclm vss clampref mirror out sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ leaks 5 % of mgain at mirror = out
xmclg vss clampref pd_gate out sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ takes the mbypass excess

* compensation
xcouter out outer_zero sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 m=4 $ 6 pF, f_u near 2.3 MHz with gm1 near 0.1 mS
xrzero outer_zero drive vss sky130_fd_pr__res_high_po w=1.41 l=16 $ 4 k, zero damps the pd_gate and out pair
xcouterlp out cparked sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 m=4 $ 6 pF more in low power
xswlp cparked fast drive vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on the high-impedance plate, a few kohm
xswpark cparked fast_b rep vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parks the plate, carries no current
xcinner pu_gate out sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF around mpu, more slows the inner loop at VDD - 1 V
xcpd pd_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 $ 7.2 pF holds pd_gate, so mpd loads out with its gm

* start interlock
* arm charges from a copy of the reference once en rises, so the release follows the bias start and holds until en falls
xmarmg arm limg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of the reference, so the preset of drive ends first in both modes
xmarmc arm en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, resets arm while powered down
xcarm arm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, release about 0.4 us after the bias
xmrelbp rel_b arm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, little current while arm ramps
xmrelbn rel_b arm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, little current while arm ramps
xmrelp rel rel_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gates
xmreln rel rel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch gates

* drive preset
* a replica of mgain and mbypass at the full reference pulls drive to its working level before release
xmpre prerep prerep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mgain and mbypass at their 50 uA
xmpres prerep ibias presw vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as mref, outruns the OTA's 30 uA
xmpresw presw rel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ off after release, a few mV on
xmpreset drive rel prerep vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ joins drive to the replica, 50 uA

* held until release
* mref is switched in its source, so no state of rel can shunt the reference
xmrefsw refs rel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 mV at 50 uA
xmholdpd pd_gate rel out out sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in the out well, carries no current
xmholdm mirror rel out out sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in the out well, carries no current
xmholdpu pu_gate rel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ beats the amp's limited pull-down
.ends tsuba_stage
