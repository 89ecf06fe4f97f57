.subckt tsuba_stage drive pu_gate mirror pd_gate out ibias en en_b fast fast_b rel rel_b slew_dn vdd vss vss_out

* output devices
xmpu out pu_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 m=40 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ W/L 4000, gm near 8 mS at the quiescent current
xmpd vss_out pd_gate out out sky130_fd_pr__pfet_g5v0d10v5 w=66 l=1 m=30 ad=19.14 as=19.14 pd=132.58 ps=132.58 $ 30 units of mmir, L = 1 um holds the ratio within 20 % against the V_SD difference
xmmir pd_gate pd_gate mirror out sky130_fd_pr__pfet_g5v0d10v5 w=66 l=1 ad=19.14 as=19.14 pd=132.58 ps=132.58 $ unit, same W and L as an mpd unit

* second gain stage
xmgain mirror drive lim vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1 m=7 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a quarter of the reference, 17.5 uA in mmir for the output gm at slow_cold
xmbypass pd_gate drive lim vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1 m=21 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three quarters of the reference, same density as the drive replicas

* current limiter, twice the reference
xmlim lim limg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fourteen diodes, 140 uA, in triode at 70 uA
xmlimd limg limg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the reference

* reference mirror
xmnd ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode for ibias, Vdsat 0.2 V
xmref pd_gate ibias refs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 m=7 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 70 uA, saturated down to 0.25 V
xmlims limg ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one reference
xmreps rep ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the reference
xmclps clampref ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of the reference

* drive upper bound
* two pair units on their own limiter unit meet a third of their working current
* the sense sat on lim at first, which loses its headroom once the pair limits and then holds the clamp on
xmlimrep limrep limg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xmlim unit (w=4 l=1)
xmsensehigh high drive limrep vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pair units (w=2.5 l=1)
xmhighsink high ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3 ad=0.58 as=0.58 pd=6.58 ps=6.58 $ a sixth of an xmnd unit
xmhighd high high vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ supplies the deficit
xmhighcopy highn high vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xmhighd units (w=1 l=1)
xmhighnd highn highn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the clamp
* the bleed holds the clamp gate at vss against the leakage of xmhighcopy until the deficit reaches 0.03 of the reference
xmhighbleed highn ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ an eighth of the reference
xmhighoff highn en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds the clamp gate at vss while powered down, where the falling bias left it floating below vss
* with twenty units in fast mode the bound's own loop rang near 16 MHz while the input sat below the range,
* where mpd holds out and drive is only xrzero above 4 MHz; fast mode keeps six, low power adds fourteen
xmhighclamp highsw highn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ six xmhighnd units, hold the OTA's current at the lower output limit in fast mode
xmhighclamplow highsw highn clamplow vss sky130_fd_pr__nfet_g5v0d10v5 w=7 l=1 m=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ fourteen more, since the bound's currents fall tenfold in low power and the OTA's only 2.5 times
xmhighclamplowsw clamplow fast_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about the on resistance of xmhighsw, on in low power only
* the preset leaves the pair below the threshold, so the clamp waits for late rather than rel
* an NMOS leaves highsw a threshold below late, so the capacitance of the clamps stays off drive and out of
* the outer loop, whose gain margin at fast_hot is the smallest of the buffer
xmhighsw drive late highsw vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off until late and while powered down
xmhighhold highsw rel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds highsw at vss until release and while powered down, where the clamp gate kicks it

* drive floor
* drive cannot fall far below its working level, so the OTA cannot wind it down to its rail while out is still on its way up at wake-up
* the follower's gate is lifted one PMOS threshold above limg, because its own threshold grows with its source voltage
xmfloorsrc floorgate limg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of the reference, as xmarmgfast
xmfloorshift vss limg floorgate floorgate sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow and long, lifts the floor to about 0.5 V below the working drive
xmdrivefloor vdd floorgate drive vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sources the OTA's full current one V_GS below floorgate
* floorgate idles within 0.13 V of vdd, so a PMOS hold on en kicked it above vdd at every wake-up
xmofffloor vdd en_b floorgate vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds floorgate a threshold below vdd while powered down, where its own well would pull it low

* replica of the drive level
xmrep rep rep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mgain density at half its current
* the parked 15 pF passes the slew of out to rep, and xmrep only sources, so a clamp sinks once rep rises above its level
xmparkref parkref parkref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ xmrep density, so parkref sits at the rep level
xmparkshift parkgate parkgate parkref vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ four clamp units, the clamp idles at a quarter of the chain
xmparksink parkgate ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of the reference
xmparkclamp vss parkgate rep vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ under 0.3 uA at rest, 100 uA about 0.7 V above the rep level

* well clamp
* clampref sits one V_SG below out, so the clamps conduct only once mirror or pd_gate climbs above out
xmclpd clampref clampref out out sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ deep weak inversion, steep clamps
xmclm vss clampref mirror out sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ leaks 6 % of mgain at mirror = out, holds mirror at the limiter share of mgain
xmclg vss clampref pd_gate out sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ takes the mbypass excess

* compensation
xcouter out outer_zero sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4 $ 4 pF, with the zero and 0.2 pF of wiring from out keeps f_u above 2 MHz at slow_cold
xrzero outer_zero drive vss sky130_fd_pr__res_high_po w=1.41 l=40 $ 9.5 k, zero near 4 MHz gives the phase lost to the pd_gate pole
xcouterlp out cparked sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 m=10 $ 15 pF more in low power, where only mpd drives out at the crossover
xswlp cparked fast drive vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on the high-impedance plate, a few kohm
xswpark cparked fast_b rep vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ parks the plate, a few hundred ohm for the clamp current on a fast rise
xcinner pu_gate out sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF around mpu, more slows the inner loop at VDD - 1 V
xcpd pd_damp cpd_plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8 $ 14.4 pF holds pd_gate against the C_gs of mpd
xrpd pd_gate pd_damp vss sky130_fd_pr__res_high_po w=1.41 l=5 $ 1.4 k, damps the pd_gate and out pair in fast mode

* start interlock
* arm charges from a copy of the reference once en rises, so the release follows the bias start and holds until en falls
xmarmg arm limg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of the reference, against 0.26 pF of wiring on arm beside xcarm
xmarmgfast armfast limg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth more in fast mode only, since drive takes twice as long to preset in low power through 12 pF
xmarmfastsw arm fast_b armfast vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmarmfastdummy arm fast arm vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy, takes back the charge that xmarmfastsw leaves on arm as fast falls
xmarmc arm en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, resets arm while powered down
* xmarmc leaves its channel charge on arm as it opens, and nothing pulls arm up until the bias has started
xmarmcdummy arm en arm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, takes back the charge of xmarmc as en rises and more, because limg and armfast pull charge out of arm while the bias starts
xcarm arm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
* once late has tripped, arm is held at vdd, since the current source alone left it above vdd after every kick
xmarmhold arm late_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weaker than xmarmc, so en_b still resets arm
xmrelbp rel_b arm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, since rel_b drives 27 gates whose channels kick it; about 0.2 nC crosses while arm passes the threshold
xmrelbn rel_b arm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, since rel_b drives 27 gates whose channels kick it; about 0.2 nC crosses while arm passes the threshold
xmrelbhold rel_b late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds rel_b at vss once arm has passed the late threshold, against the kicks of the switches it drives
xmrelp rel rel_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the switch gates, whose channels kick rel
xmreln rel rel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the switch gates, whose channels kick rel

* drive preset
* a replica of mgain and mbypass at the full reference pulls drive to its working level before release
xmprelim prelim limg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xmlim units (w=4 l=1), 15 at 50 uA against 14 at 70 uA, so drive is preset slightly high and pd_gate ends its step on mref
xmpre prerep prerep prelim vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mgain and mbypass density, 1 uA per um
xmpres prerep ibias presw vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ five mref units, 50 uA outruns the OTA's 30 uA
xmpresw presw rel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ off after release, a few mV on
xmpreset drive rel prerep vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ joins drive to the replica
* in low power three times the preset units join, so drive and its 19 pF reach the working level before the release
* the switch sits on the supply side, where the wake-up cannot kick its drain past vdd
xmprelowsw prelimlow fast vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ on in low power only, a few mV
xmprelimlow prelowsrc limg prelimlow vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=30 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xmlim units (w=4 l=1), the ratio of xmprelim to xmpre
xmprelow prerep prerep prelowsrc vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ xmpre units (w=10 l=1), same density
xmpreslow prerep ibias preslowsw vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mref units (w=8 l=2), 10 uA in low power
xmpreslowsw preslowsw fast_b presw vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ on in low power only, cut with xmpres at release

* pd_gate step at release
* the lower plate of xcpd waits one diode drop above vss and is pulled to vss at release, so pd_gate steps to its working level at the pace of pu_gate
* the switch sits on the supply side, so no gate at vdd faces the plate once pd_gate drags it below vss
xmplateon plate_src rel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off after release
xmplatesrc cpd_plate limg plate_src vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten references, charges 14.4 pF in 0.15 us
* the NMOS switches on the plate take their gates from followers a threshold below vdd, since the plate sits
* up to 0.12 V below vss while pd_gate falls and a gate at vdd would then pass the 5.5 V of the kit
xmrello vdd rel rel_lo vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower, lifts the gate of xmplate in a few ns
xmrellodn rel_lo rel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds rel_lo at vss until release
xmlatelo vdd late late_lo vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower for xmplategnd
xmlatelodn late_lo late_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds late_lo at vss until late
xmfastlo vdd fast fast_lo vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower for xmplatefastsw
xmfastlodn fast_lo fast_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmplaterep vss vss cpd_plate cpd_plate sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ four mgain units (w=2.5 l=1), the low-power level, where pu_gate lands low and pd_gate must step further
xmplaterepfast vss vss platefast platefast sky130_fd_pr__pfet_g5v0d10v5 w=66 l=1 m=2 ad=19.14 as=19.14 pd=132.58 ps=132.58 $ two mmir units (w=66 l=1) in their own well, the fast-mode level at five references each
xmplatefastsw cpd_plate fast_lo platefast vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS, since the plate sits near 1 V
xmplate cpd_plate rel_lo plate_sink vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 100 ohm
xmplatesink plate_sink ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 m=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twenty xmnd units (w=8 l=2), 80 ns for the step of 14.4 pF in fast mode like pu_gate
* the plate is grounded hard once arm has climbed further, so xcpd damps pd_gate as before
xmlatep late_b arm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong against xmlaten, trips near 4 V
xmlaten late_b arm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak and long
xmlatebp late late_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the switch gates, whose channels kick late
xmlatebn late late_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gates, whose channels kick late
xmlatebhold late_b late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds late_b at vss once late is high, since the edge of late pulled it below vss past weak xmlaten
xmplategnd cpd_plate late_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 100 ohm with a full gate, up to twice that from the follower at slow_cold

* falling boost from the OTA
* three more diode units in low power cut the gain from 32 to 8
xmslewdnd slew_dn slew_dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the OTA's falling boost
xmslewdndlow slew_dn slew_dn dnlow vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ xmslewdnd units (w=2 l=1)
xmslewdnlowsw dnlow fast_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ on in low power only
* pd_gate and refs kick slew_dn through xmboostdn, and the diodes cannot pull it up from below vss
* it is held at vss until release and then rests where the follower and the diodes meet at a few nA, near half the ibias level
xmslewdnlift vdd ibias slew_dn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of an xmnd unit at slew_dn = 0, off once the OTA drives slew_dn
xmslewdnoff slew_dn rel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmboostdn pd_gate slew_dn refs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ xmslewdnd units (w=2 l=1), behind xmrefsw with mref

* held until release
* mref is switched in its source, so no state of rel can shunt the reference
xmrefsw refs rel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 14 mV at 70 uA
xmholdpd pd_gate rel out out sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ in the out well, carries the charging current of the xcpd plate
xmholdm mirror rel out out sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in the out well, carries no current
xmholdpu pu_gate rel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ beats the amp's limited pull-down
.ends tsuba_stage
