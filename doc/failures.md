# Design failures

Each failure met while building the buffer, with its cause and its fix.

## Whole buffer

**The stage never released at the enable edge.** The reference diode of tsuba_stage was an internal node with no connection to the ibias port, so no current reached mref or the interlock. The diode now sits on the ibias port.

**The output fell below its start at release.** The first interlock released as soon as the reference flowed, while drive was still on its way down from vdd, so mref emptied pd_gate and out dipped. A replica of mgain and mbypass at the full reference now presets drive until release.

**mirror rose 0.6 V above out during the wake-up.** With the OTA saturated, mgain reaches the limiter current and charges mirror faster than the amp turns mpu on. A voltage clamp was added: a wide PMOS replica in deep weak inversion one V_SG below out drives PMOS clamps on mirror and pd_gate. Its first bias of 0.6 µA followed out too slowly and the clamp was too narrow, so the replica now takes a quarter of the reference and the clamps are 20 and 40 um wide.

**The interlock stayed locked with the input below the output.** Released by a replica of mgain outrunning a replica of mref, the latch never set when the OTA held drive at vdd (input 1.75 V, output at mid-supply), which the operating point of loop_outer showed at 1.75 V. The release now follows the bias alone: a copy of the reference charges arm once en rises.

**Both loops rang near 8 MHz.** pd_gate has no low impedance to ground, so it follows out through C_gs of mpd and mpd gives out no conductance at high frequency. Together with C_outer this left a lightly damped pair near 8 MHz and gain margins of -5 dB in both loops. A capacitor on pd_gate, a resistor in series with C_outer and larger Miller capacitors in the amp now damp it. The attempts on the outer gain margin in fast mode at tt, each with the figure it gave:

| Attempt | Outer gain margin | Crossover (tt) | Other effect |
|---|---|---|---|
| 5 pF on pd_gate, 2 kohm with C_outer, amp fast Miller 18 pF | 7.1 dB | 2.27 MHz | inner loop 53 degrees |
| 4 kohm with C_outer | 8.4 dB | 2.43 MHz | slow_cold crossover 2.10 MHz |
| mpd, mmir and mpu a third wider | 8.0 dB | 2.42 MHz | none useful |
| 4 kohm, 6 kohm or 8 kohm with 4 pF or 5 pF on pd_gate | 5.6 to 9.7 dB | up to 3.2 MHz | inner loop down to 32 degrees |
| 7.2 pF on pd_gate, mgain and mbypass at L = 1 um | 10.5 dB | 2.26 MHz | slow_cold crossover 1.88 MHz |
| the same with C_outer 10 % smaller | 9.2 dB | 2.46 MHz | slow_cold crossover 2.03 MHz |

The last but one is kept, because it meets every row at tt. At slow_cold the crossover and the gain margin cannot both be met with this output stage, since the crossover spreads by 1.5 over the corners while the output pole does not follow it. Both were met later with a resistor in series with the pd_gate capacitor (see the longer mirror pair below).

**Operating points of the loop benches were wrong.** Newton and gmin stepping settled on states that no power-up reaches. One held the release latch half set, which shunted the reference through the two mref gate switches, and another left the amp balanced with 0.1 V between its inputs. mref is now switched in its source, and the loop benches take their operating point from a transient with a ramped supply (ngspice optran), the same sequence as a power-up.

**A mode change moved the output by about 0.9 V.** When fast falls with the output at VDD - 1 V, the amp's first-stage level followed its current density, so pu_gate stepped up and mpu lost the load current for about 10 us. Splitting mgain and mbypass into units that leave in low power did not help, because the step came from the amp, and it lowered the quiescent current enough to slow the recovery from sinking (THD fell to -33 dBc), so it was taken back. The amp's second stage now keeps the same current per unit in both modes (see tsuba_amp below), which brings the step to 147 mV at tt.

**The low-power release came before the preset.** In low power the extra 6 pF of C_outer on drive made the preset three times slower than the release, so out dipped by 360 mV at slow_cold. The release current is now an eighth of the reference, which delays it to 0.4 us in fast mode and 4 us in low power.

**The output moved the wrong way at release.** With the input at mid-supply, where the output already rests, the output rose 597 mV at tt in fast mode and 820 mV in low power (testbench wake_way), and with the input at 1.75 V it rose 385 mV and 820 mV. Two states were far from their working values at release. The amp's Miller capacitor held almost 0 V, because first and pu_gate both waited near vdd, so pu_gate fell together with first until xmdrive conducted and landed 0.2 V below its working level. pd_gate still sat on out and needed several hundred nanoseconds to come down through 7.2 pF, so mpu sourced several times the quiescent current with nothing against it. In low power the amp then raises pu_gate at only 0.02 V/us, so mpu and mpd carried about 6 mA for microseconds. Four changes now bring both gates to their working levels together:

- Until release, first is held by a replica follower (one mpu unit on one xmdrive unit) at vdd less the working V_SG of xmdrive plus that of mpu, so pu_gate stops near its working level when it is let go.
- The lower plate of xcpd waits one V_SG of mmir above vss and is pulled to vss at release by ten reference units, so pd_gate steps down at the pace of pu_gate.
- The replica that presets drive sits behind its own copy of the limiter, at 15 xmlim units against 10, so pd_gate ends its step on a small excess of mref.
- The low-power release comes twice as late as before, because drive needs about 2 us to preset through 12 pF in low power.

The plate of xcpd is grounded hard by a second switch once arm passes about 4 V. Left on the reference units alone, about 1.2 kohm in fast mode, it moved the loop margins (fast-mode crossover 1.78 MHz at slow_cold).

The attempts, with the largest wrong-way move at tt in fast mode with the input at mid-supply unless stated. The first four used ideal sources and switches in a scratch copy of the circuit, to find which states matter.

| Attempt | Wrong-way move |
|---|---|
| as landed | +597 mV, -376 mV |
| pd_gate and pu_gate held at working levels before release (ideal) | +194 mV, -138 mV, and out drifts while both conduct |
| first parked at its working level (ideal) | +209 mV, -167 mV, 1 us later, since the amp crosses the pu_gate dead band slowly |
| pd_gate released first, pu_gate 0.4 us later (ideal) | +292 mV, -90 mV |
| first precharged and pd_gate stepped by the xcpd plate, plate grounded by a switch | +6 mV, -75 mV; low power +103 mV, -214 mV |
| plate grounded through ten reference units, drive preset with the limiter replica, later low-power release, low-power precharge of first at 42 units | 12 to 39 mV in low power and 32 to 57 mV in fast mode over the three corners, but wake_lp 29.6 us at slow_cold |
| the same with the low-power precharge at 17 units (kept) | 27 to 47 mV in fast mode, 54 to 115 mV in low power, wake_lp 21.8 us at slow_cold |

The low-power precharge of first trades the two rows. A lower first makes pu_gate land higher, which removes the wrong-way move at mid-supply but leaves the amp to slew pu_gate down at 0.02 V/us when the input is at VDD - 1 V.

**The quiescent current was 43 to 124 % above the mirror ratio.** mpd and mmir at L = 0.5 um see V_SD of about 2.5 V and 1 V, so channel-length modulation set the ratio at 43 to 67 instead of 30, and the quiescent current at slow_cold was the 280 uA that this left. The pair now has L = 1 um, and iq_ratio over 10 mismatch samples reads 0.1 to 18.1 % at tt, -4.1 to 19.1 % at slow_cold and 3.5 to 18.0 % at fast_hot. L = 2 um gives -0.7 to 14.6 %, but the mirror pair then carries four times the gate area, and with the compensation of the time the outer gain margin at slow_cold fell to 2.8 dB, so it was not kept.

**The longer mirror pair cost both loops their margin.** At L = 1 um with the old split of mgain and mbypass (1:4) the quiescent current at slow_cold fell to 180 uA, and with it the outer loop to 29.8 degrees and 5.7 dB and the inner loop at VDD - 1 V to 28.3 degrees. mmir now takes a quarter of a 70 uA reference (17.5 uA, 306 uA of quiescent current at slow_cold and 507 uA at tt), which restores gm_mpd but not the inner loop. That loop, broken at pu_gate, sees out driven by mpd alone, so the outer loop with its pd_gate pole shows up as a resonance near 2 MHz in its return ratio. A 1.4 kohm resistor in series with the pd_gate capacitor damps the pair, and the amp's fast nulling resistor came down from 7.5 k to 5.2 k once the resonance was gone. The attempts on the inner phase margin at VDD - 1 V, fast mode, slow_cold, each with its figure:

| Attempt | Inner loop at VDD - 1 V | Other effect |
|---|---|---|
| L = 1 um, mmir 10 uA, 7.2 pF on pd_gate, 4 k with C_outer | 28.3 degrees | outer 29.8 degrees, 5.7 dB |
| mmir 15 uA, 10.8 pF on pd_gate | 44.9 degrees | crossover 1.64 MHz |
| the same with 8 k with C_outer | 29.1 degrees | outer met, crossover 2.13 MHz |
| mmir 17.5 uA, 14.4 pF on pd_gate, 8 k | 43.1 degrees | crossover 1.83 MHz |
| 1.4 k in series with 14.4 pF on pd_gate, amp nulling 5.2 k, C_outer 4.2 pF with 9.5 k | 48.0 degrees | every loop row met, crossover 2.10 MHz |

The last is kept. Its tt supply is 767 uA in fast mode and 86 uA in low power, against the specification's limits of 800 uA and 100 uA and its typical sums of about 360 uA and 36 uA. The quiescent current cannot come down, because with 15 uA in mmir (268 uA at slow_cold) the inner loop at VDD - 1 V fell to 40.5 degrees.

**The low-power outer loop had 38.6 degrees at mid-supply.** At the low-power crossover the amp is too slow to move mpu, so only mpd drives out, as a follower loaded by the 1 kohm load with a gain of about one half, and the pd_gate pole falls by the same factor. The low-power part of C_outer went from 6 pF to 15 pF, which lowers that crossover to 0.13 MHz at slow_cold and gives 53 degrees at mid-supply. The low-power wake-up at slow_cold grew from 16.6 us to 21.8 us.

**mirror rose 288 mV above out at the fast_hot wake-up.** The limiter now passes 140 uA, and a quarter of that reaches mirror through mgain until the amp turns mpu on. The mirror clamp went from 20 um to 40 um, which brings the rise to 206 mV.

**The loop measurement refuses the low-power level where the load sinks the quiescent current.** There mpu carries about 0.2 uA, and the slow path through the amp adds a lag of about 0.5 degrees at 100 Hz, so the return ratio starts at -90.4 degrees (tt) and -90.9 degrees (slow_cold) at 100 Hz. With pu_gate held at vdd the same level starts at -88.9 degrees, so the lag comes from mpu. The loop measurement takes any start beyond -90 degrees for positive feedback and gives no figure. The loop testbenches now sweep from 1 Hz, where that level starts near -79 degrees, and the least low-power outer phase margin over the four levels reads 55.7 degrees at tt and 52.8 degrees at slow_cold (`signoff sim signoff/tsuba.toml loop_outer --corner tt,slow_cold,fast_hot`, schematic).

**The release fought the resized stage.** With the mirror pair at L = 1 um and the release of the previous note merged, the fast-mode wake-up with the input at VDD - 1 V overshot by 895 mV at tt and settled in 2.37 us at tt and 3.88 us at slow_cold (limit 3 us). At release pd_gate is stepped 0.7 to 1.0 V below out, and from there it rises only as fast as mbypass less mref charges 14.4 pF and the gate of mpd, so out starts late. The precharged first also lands pu_gate at its quiescent level, and the amp then slews it down to the sourcing level at about 0.8 V/us. Meanwhile the OTA winds drive down to 0.3 V, and the outer loop overshoots while drive comes back. mgain and mbypass are past the limiter long before drive reaches that level, so the travel below it only stores error. An NMOS follower from the limiter gate now keeps drive from falling more than about 1.5 V below its working level (floor at 2.19 V against 3.69 V at tt, 1.69 V against 3.13 V at slow_cold, 2.67 V against 4.22 V at fast_hot), and the wake-up settles in 1.31 us at tt and 2.00 us at slow_cold. The attempts, from a copy of the wake testbench with the stage nodes saved, fast mode, input at VDD - 1 V:

| Attempt | Wake-up at tt | Wake-up at slow_cold | Other effect |
|---|---|---|---|
| as merged | 2.37 us, 895 mV overshoot | 3.88 us | |
| no pd_gate step (plate left at vss) | 1.94 us, 842 mV overshoot | | mid-supply excursion 196 mV at tt |
| half step (plate at 0.6 V, ideal source in a scratch copy) | 2.07 us, 897 mV overshoot | | mid-supply excursion 106 mV |
| amp tail current tripled | 1.78 us, 832 mV overshoot | | precharge level no longer matched |
| drive floor from the parking replica rep | 2.04 us, no overshoot | 1.62 us | rep is lifted above vdd by the parked 15 pF, so the floor met drive 40 mV below its working level and out crept for 1 us (1.56 us at fast_hot) |
| drive floor from the limiter gate (kept) | 1.27 us, 383 mV overshoot | 1.96 us | fast_hot 0.70 us |
| the same without the pd_gate step, or with half of it | 2.00 us and 2.02 us | 1.82 us | the step stays |

**The low-power release moved the output up to 231 mV.** With the drive floor in place, wake_way read 88.7 mV at tt, 231 mV at slow_cold and 160 mV at fast_hot in low power with the input at mid-supply, against 54 to 115 mV on the old stage sizes. Two causes were found. At slow_cold the preset had not brought drive down through the 19 pF of both C_outer parts at release (3.60 V against 3.31 V), because the 15 pF low-power part doubled the charge, so mbypass was short and out fell. At every corner the step left pd_gate 110 to 125 mV above its working level, since 14.4 pF shares the plate step with the gate of mpd, and pu_gate landed 40 to 100 mV low, so out rose. The low-power preset now has three times the units (same density), and the plate waits on four mgain units in low power, which gives a deeper step there, while two mmir units are switched in for the fast-mode level. The attempts, low power, input at mid-supply:

| Attempt | tt | slow_cold | fast_hot | Other effect |
|---|---|---|---|---|
| as merged with the drive floor | 88.7 mV | 231 mV | 160 mV | |
| low-power part of C_outer parked on rep until release | | 174 mV | 198 mV | rep sits 0.36 V above the working drive before release, so the join kicks drive |
| low-power preset at three times the units | 79 mV | 90 mV | 156 mV | |
| the same with the low-power precharge of first at 30 units | | 52 mV | | wake_lp 26.8 us at slow_cold |
| the same with an earlier low-power release | | 65 mV | | wake_lp 24.1 us at slow_cold |
| the same with the plate replica of one mmir unit | 69 mV | | 135 mV | |
| the same with a plate replica of 22 um | 47 mV | | 91 mV | |
| the same with four mgain units in both modes | 35 mV | 64 mV | 62 mV | fast mode at mid-supply 332 mV at tt |
| the same with four mgain units, two mmir units switched in for fast mode (kept) | 34.6 mV | 66.6 mV | 53.9 mV | fast mode 38.8, 25.5 and 50.5 mV |
| kept, with the low-power precharge of first at 21 units | | 53.5 mV | 49.3 mV | wake_lp 24.0 us at slow_cold |
| kept, with two mgain units in low power | 54.3 mV | 43.8 mV | 77.4 mV | a fall of 60 mV at fast_hot with the input at VDD - 1 V |

The figures of the kept row are from wake_way (`signoff sim signoff/tsuba.toml wake_way --corner tt,slow_cold,fast_hot`, schematic). The others are from a copy of the wake testbench with the input moved to mid-supply, one buffer a run and a 60 us window, which differs from wake_way by up to 9 mV. The remaining low-power move is a rise after release, because pu_gate still lands a few tens of mV low. A lower first fixes it at the cost of wake_lp, as before. In fast mode the largest move (50.5 mV at fast_hot, mid-supply) comes before release: mgain and mbypass carry the preset current into pd_gate and mirror while both are held on out, and that current reaches the load.

**The output rang after the fast wake-up at ss, 5.5 V and -40 C.** This crossing of the specification's ranges is not a locked corner and was first run by `make crossed`. With the amp at its fast width (see tsuba_amp), wake_fast read 3.80 us there on the extracted core. The drive floor, an NMOS follower from limg, let drive wind down to 2.45 V against its working 4.12 V, since the follower's threshold grows with its source voltage (1.26 V below the working level at slow_cold, 1.67 V here). Drive then took about 0.5 us to come back while mgain and mbypass ran at the limiter, so the output overshot to 5.18 V and rang. The follower's gate now sits on floorgate, one PMOS source-follower drop above limg. The attempts, fast mode, wake testbench on the schematic, with the error out - in at VDD - 1 V from an operating point at sf, 4.5 V, 85 C, where the follower comes closest to conducting at the working drive:

| Attempt | ss, 5.5 V, -40 C | tt | Error at sf, 4.5 V, 85 C |
|---|---|---|---|
| as merged, gate on limg, w = 10 um | 3.18 us | 1.06 us | 0.06 mV |
| four times the width | 3.17 us | | |
| body tied to the source, in a scratch copy (the drawn core has no isolated p-well) | 1.63 us | 1.02 us | |
| gate on lim, w = 10 um | 1.68 us | 1.03 us | -0.70 mV |
| gate on lim, w = 3 um | 1.81 us | 1.04 us | -0.18 mV |
| gate on lim, w = 2 um, l = 2 um | 3.23 us | 1.05 us | 0.03 mV |
| gate on floorgate, a PMOS follower (w = 10 um) from limg at an eighth of the reference (kept) | 1.60 us | 1.02 us | 0.04 mV |

The gate on lim at 3 um was drawn and extracted first. In testbench core_loop, which feeds drive through 71 Mohm, it clamped drive at sf, 4.5 V, -40 C (out 7 to 10 mV low), and Newton failed at the cold crossings in low power, because the follower's gate-source voltage at the working drive is there the whole V_SG of mgain, about 0.15 V short of its threshold. floorgate lowers that voltage by 0.12 to 0.25 V. A minimum PMOS on en holds floorgate at vdd while powered down, where its own well would otherwise pull it low. On the extracted core wake_fast now reads 1.98 us at ss, 5.5 V, -40 C (`make crossed`) and 1.27, 1.72 and 0.89 us at tt, slow_cold and fast_hot (CI run on 56779af). wake_lp at slow_cold moved from 23.84 us to 24.82 us over the changes at the crossed corners, which leaves 0.18 us to its limit. The cause was not isolated. The layout's tracks move whenever a net is added, and the low-power slew depends on the capacitance of drive and out. The row wake_fast_top_supply holds this case.

## tsuba_bias

**The start-up held on in low power.** The start-up pull-up was gated by the cascode bias and sourced more than the sense device sinks at 0.5 µA. It is now an always-on chain of long PMOS devices of about 0.25 µA, and the sense device is twice the core diode.

**1.9 µA flowed when powered down.** The kick node, clamped to vdd, fed the cascode diodes through the pull-up. The pull-up now starts at vdd, and a switch on en is in series with the injection device.

**The fast wake-up took 0.72 µs at slow_cold.** The weak pull-up charged the kick node slowly. The kick node is now held at vdd while powered down, so the core is kicked as soon as en rises.

**No start on a supply ramp at tt and slow_cold.** The cascode gate drifted up with vdd through leakage and the kick stayed low. An NMOS on the kick node now pulls the cascode gate down.

**A ringing artefact read as a 14.7 µs wake-up.** Trapezoidal integration rang by 0.24 µA at every step. The block testbenches use Gear integration.

## tsuba_ota

**drive fell when inp rose.** The input pair was connected the wrong way round. inp now drives the mirror-input side.

**The offset sigma was 1.6 mV (fast) and 1.8 mV (low power).** The folding sources weigh about 1.1 times gm1 in low power. The input pair, folding sources and mirror were raised to 243, 700 and 195 um2.

**The wake-up took 0.59 µs.** A 5 µA diode branch cannot pull several picofarads of folding-source gate off vdd quickly. The pbias branch was raised to 10 µA and a boost pulls pbias and pcas down until a replica of the folding current reaches about 88 % of its target.

**The cascodes turned off at wake-up.** pcas was coupled above vdd when the folding nodes jumped. The boost now pulls pcas down too.

**The folding sources had only 0.21 V of V_SD in low power.** A single long diode set the cascode gate and its overdrive scales with the square root of the current. A triode-plus-diode stack now sets it.

## tsuba_amp

**The phase margin was 10 degrees.** The second-stage PMOS at L = 20 um had gm/Id of 1.7, which put the second pole below the crossover. It now runs in moderate inversion at L = 2 um.

**The gain fell to 73 dB at VDD - 1 V.** The first-stage output sat 2.1 V below vdd, so the pair left saturation. Wider, shorter loads and second stage bring that drop to about 1.2 V.

**The fast-mode crossover rose to 4.3 MHz at slow_cold.** The nulling resistor put its zero below the crossover. The resistor and capacitor were resized.

**The second stage changed its level with the mode.** The voltage on first depended on the current per second-stage unit, which changed tenfold with the mode. Eight of the ten drive units now leave in low power and ten more sink units join, so each unit carries 2.5 uA in both modes. The swapped Miller capacitor became 18 pF always connected plus 52 pF added in low power, parked on the one-unit replica of the drive.

**Switching the widths at the fast edge gave steps of 100 to 300 mV.** ibias takes 0.05 to 0.3 us to settle after the edge, so the current per unit ran ahead of or behind the width change. A small comparator now lets the units leave when ibias falls below about half its fast value. Going to fast mode its pull-up is cut at the edge, and the units join once ibias has discharged trip (see the last entry of this section).

**The low-power inner loop rang with one unit and 18 pF.** The second stage's gm was too low for the crossover. Two units stay in low power, with 70 pF in all and a 52 kohm and 150 kohm nulling pair of equal time constants.

**The fast outer gain margin fell to 8.5 dB at slow_cold with the new switch.** The series switch had added about 3 kohm to the fast nulling resistor. The resistor is now 7.5 kohm plus about 1.4 kohm of switch.

**The parking replica missed the working voltage by 17 mV.** A device at a tenth of the width does not hold the same V_SG at the same current density. The replica is now one unit of the second-stage device and one unit of its sink.

**The amp stayed at its low-power width in fast mode at ss, 5.5 V and -40 C.** The width comparator weighed three quarters of ibias against a pull-up of about 4 uA with its gate on en_b. The pull-up's current grows with the supply and with cold, and at ss, 5.5 V and -40 C with resistors and capacitors high the fast ibias is only 6.5 uA, so trip sat at 3.0 V and eight of the ten second-stage units stayed out. The whole buffer on the extracted core read 25.8 degrees of outer and 33.1 degrees of inner phase margin at VDD - 1 V there (`make crossed`). The pull-up now has its gate on fast, so it is off in fast mode, and the units join 0.2 to 0.3 us after the fast edge, once xmtrip has discharged trip. The outer and inner margins there now read 53.3 and 47.9 degrees at their worst levels (`make crossed`, extracted core), and the row stable_inner_top_supply holds the case.

## Layout of tsuba_core

**The ends of the long resistors floated.** The kit's generator leaves the ends of a snake res_high_po (rfastlow in 11 segments, rlow in 5) on local interconnect, with no metal1, so the vias of the routing landed on nothing and LVS found four open resistor ends. The script now adds a contact and a metal1 pad where a generated end has none.

**Via enclosures and track notches failed DRC.** Magic's via boxes give only the minimum enclosure on every side, and the rules ask for more on two adjacent sides, so every via of the first cut failed. Each via now has its own pads on both metals, and the tracks are as wide as those pads, because a pad standing 10 nm beyond a track left a notch between two neighbouring vias.

**The inner loop of the drawn core was not negative feedback at 100 Hz.** In core_loop, drive sees only the output resistance of the OTA (71 Mohm in fast mode), and the plant from drive to out has a very high gain at low frequency. The first layout coupled 30 fF from amp_out and pu_gate into drive through neighbouring spines and tracks, and about 30 fF more into outer_zero, which joins drive through the 4 kohm zero resistor. That path bypasses the break of the probe, and the return ratio read -160 degrees at 100 Hz against -80 degrees on the schematic. Putting drive and outer_zero between vdd and vss on every channel and spine brought the phase to -95 degrees. The remaining 0.8 fF from split came from the resistor row, where rzero stood next to rfast and rfastlow, so rzero moved to the stage's PMOS row, and the phase is now within 2 degrees of the schematic's.

**The operating point of core_loop was not a working state.** With bench current sources, the ramped-supply transient that the other loop benches use for their operating point ended with the bias currents near a thousandth of their value. Newton from the bench sources reaches the released state directly (arm and rel at vdd) because the bench has no bias start-up, so core_loop takes a plain operating point, with the drive level set by a DC servo.

**The first servo held out 111 mV off its level.** A parameter in braces inside a behavioural source expression is substituted as text without parentheses, so 10u + 90u*mode times the error became 10u plus 90u times the error. Every such parameter in a behavioural expression is now wrapped in parentheses.

**The low-power inner loop of the drawn core lost 18 degrees at VDD - 1 V.** core_loop reads 35.1 degrees at slow_cold in low power on the extracted core against 53.6 degrees on the schematic. Removing the extracted capacitors one net at a time shows that the bottom plate of clow, which sits on null_low behind the 52 kohm of rlow, costs about 8 degrees with its 0.46 pF to the substrate, and the bottom plate of cfast on null_fast about 3 degrees. A metal2 plane under every unit, tied to the top plate, moved that capacitance onto plate_low, which sits behind the low-power switch, and the margin fell to 32.5 degrees, so the plane was taken out. The bottom plate of clow belongs on plate_low, the lower-impedance side, which is a change of the amp's schematic and of its compensation.

On the merged design, with the 14.4 pF pd_gate capacitor and 15 pF of low-power C_outer, the same case read 29.7 degrees. Turning both Miller capacitors over, so that their bottom plates face first and plate_low, was not enough on its own. The extracted loop keeps a gain shelf of about 15 dB from 100 kHz to 500 kHz above the nulling zero and crosses near 2 MHz, where the wiring adds its lag. The shelf follows the nulling resistor, so rlow and rfastlow came down together to keep their equal time constants. The attempts, core_loop in low power on the extracted core (`signoff sim signoff/tsuba_core.toml core_loop --corner tt,slow_cold,fast_hot --at fast_mode=0`):

| Attempt | slow_cold | tt | fast_hot |
|---|---|---|---|
| rlow 52 k, rfastlow 150 k, plates as drawn first | 29.7 degrees | 52.3 degrees | 68.5 degrees |
| rlow 26 k, rfastlow 75 k | 83.0 degrees | 53.1 degrees | 22.5 degrees, the zero no longer covers p2 |
| rlow 39 k, rfastlow 112 k (kept) | 57.2 degrees | 75.8 degrees | 71.7 degrees |


**The fast-mode loops lost their margins on the extracted core.** With the core drawn and extracted into the whole buffer, ugb_fast read 1.966 MHz at slow_cold, stable_inner 40.1 degrees at slow_cold, stable_inner_gain 9.2 dB and stable_outer_gain 9.8 dB at fast_hot, all met on the schematic. About 0.2 pF of wiring from out to outer_zero adds to C_outer, and the inner loop at VDD - 1 V, which crosses near 4 MHz, takes 9 degrees more lag from the wiring at pu_gate, amp_out and first. The attempts, each run on the extracted netlist with the changed values in both the netlist and the schematic (`signoff sim` of loop_inner and loop_outer at slow_cold and fast_hot in fast mode):

| Attempt | ugb_fast | stable_outer_gain | stable_inner | stable_inner_gain |
|---|---|---|---|---|
| as drawn (fast nulling 5.2 k, 10 units of cfast, C_outer 23 um) | 1.966 MHz | 9.84 dB | 40.1 degrees | 9.2 dB |
| fast nulling resistor 3.6 k | 1.966 MHz | 12.0 dB | 29.9 degrees | 9.0 dB |
| fast nulling 3.6 k with 12 units of cfast | 1.966 MHz | 13.2 dB | 39.4 degrees | 11.3 dB |
| fast nulling 7.3 k | 1.966 MHz | 7.3 dB | 31.6 degrees | 6.0 dB |
| 12 units of cfast | 1.966 MHz | 10.4 dB | 46.7 degrees | 9.9 dB |
| C_outer 22.3 um | 2.024 MHz | 9.4 dB | | |
| 14 units of cfast, C_outer 22.3 um | 2.024 MHz | 10.5 dB | 50.5 degrees | 10.3 dB |
| 16 units of cfast, C_outer 22.5 um | 2.007 MHz | 10.9 dB | 55.1 degrees | 10.6 dB |

The core now has 16 units of cfast with C_outer at 22.3 um, drawn and extracted again (`signoff sim signoff/tsuba.toml loop_inner loop_outer --corner tt,slow_cold,fast_hot`): ugb_fast 2.026 MHz, stable_outer_gain 10.48 dB, stable_inner 53.9 degrees and stable_inner_gain 10.2 dB at their worst corners. rfastlow came down to 68 kohm to keep the time constant of the low-power branch.

**The extracted core woke too slowly.** The whole buffer on the extracted core read 3.40 us for wake_fast and 46.3 us for wake_lp at slow_cold (`make test`), against 2.24 us and 32.1 us on the schematic of the same design. About 0.2 pF of wiring on arm, as much as xcarm itself, delayed the release by up to 1 us in fast mode and several microseconds in low power, and the larger fast Miller capacitor, which the loops on the extracted core needed, slowed the low-power slew. The arm sources xmarmg and xmarmgfast now run at an eighth of the reference instead of a sixteenth, which gives 2.11 us and 23.8 us at slow_cold on the extracted core (`signoff sim signoff/tsuba.toml wake --corner slow_cold,tt`). The earlier release leaves drive less fully preset, so wake_excursion grew to 106.6 mV at slow_cold in low power, and it stays open.

## Second revision: floor on mpu, bounds and slew boost

**The floor sense read the wrong V_SD.** A sense unit of mpu (w = 50 um, l = 0.5 um) with its drain on a plain current comparison sat at about 0.9 V of V_SD while mpu sat at 3.25 V, and the drain-induced shift of the threshold put the floor at 0.85 of Iq (432 uA in fast mode). A cascode with its gate on the amp's tail, which follows out, holds the sense drain near out, and the floor now reads 194 uA at tt in fast mode (testbench core_floor).

**The floor and the pull-down boost, on at release, sent the output 2.2 V the wrong way.** pu_gate starts at vdd and first is precharged high, so a floor that acts at release pushed first further up and pu_gate overshot down (wake_way 2231 mV in fast mode at tt). Switching the boost off alone still gave 1672 mV. Both now wait for `later`, a 1.8 pF node charged from one amp unit after release, about 0.7 us in fast mode and 7 us in low power.

**The floor was dead at slow_cold.** `later` stalled at 0.85 V because its bias, the parking node `park`, is kicked by several microamperes through xclow and xpklow as pu_gate swings in fast mode, and first wound down to 1.64 V with the stage sinking. The floor, `later` and the boost now take their bias from their own diode, fref.

**The floor loop had 7.3 dB of gain margin.** Above about 1.7 MHz the nulling resistor turns the Miller capacitor's integration into a flat gain, so the loop through the floor mirror and first crossed near 10 MHz (private Tian probe between the floor mirror and first, tt, fast mode, 1 mA sunk). An RC on the mirror gate (177 kohm, 0.45 pF) brings it to 64.6 degrees and 19.5 dB at 1 mA, and 42.0 degrees where the floor just engages.

**The upper bound on drive fired at release and latched.** The preset leaves mgain and mbypass at about a fifth of their working current, below the bound's threshold, so its clamp took 231 uA at release and pulled drive to 0.16 V. Its sense drew from lim, which collapsed once the pair limited, so it read a full deficit and held the clamp on, while the lower bound pushed back with 606 uA (wake_way 1913 mV in fast mode at tt, wake_dip 135.5 mV in low power). The sense now has its own limiter unit, and the clamp is switched by `late`, about 0.2 us after release in fast mode.

**The current-sensing lower bound on drive held the pair at 95 uA and rang at 5 MHz.** Its replica read high at its larger V_SD, its loop gain was about 400, and its diodes are slow near zero current, so the fast wake-up took 2.35 us instead of 1.04 us. The lower bound is the source follower of the first design again, with its level shifter narrowed (w = 1 um, l = 2 um) so that drive stops about 0.5 V below its working level instead of 0.63 V. A level closer than about 0.4 V made the follower conduct a few nA at the working point.

**The stage's rising boost ran pd_gate ahead of out.** With the OTA's rising port current mirrored 32 times into pd_gate through a follower that stopped at out, pd_gate passed its final level while out was still 0.4 V short, mirror led out, the amp turned mpu fully on and the output overshot by 455 mV (settle, tt, fast mode). Feeding the boost into the limiter instead gave 302 mV, and twice the limiter with no boost gave 835 mV. The rising boost was then taken from the current of the drive floor, mirrored once into pd_gate, which stops as soon as drive leaves its floor (178 mV). That copy was removed on the extracted core (below).

**The rising slew was the amp's own.** With mirror leading out by about 0.15 V the amp's pair is fully switched and pu_gate moves at the first stage's tail current through the Miller capacitor, 15 uA into 29 pF in fast mode and 1.5 uA into 80 pF in low power. The pull-down boost on pu_gate only moves first, because xmdrive follows it. A tail four times larger gave 5.7 V/us rising (settle, tt, fast mode, as a trial only).

**The OTA's boost at a tenfold low-power ratio oscillated.** With its output mirrors switched to ten times in low power, the buffer fell into a relaxation oscillation at 1.75 V (about 4.5 us period, the output between 1.2 and 2.1 V), 19 of 80 offset samples read -199 mV, and the low-power step stuck. The weakly inverted low-power pair reaches 85 % steering at about 65 mV, and the low-power loop's ringing crossed the other detector's threshold. Three times was stable at rest but put wake_lp at 27.4 us. The first cut used the same ratio in both modes.

**The OTA's output mirrors at l = 0.5 um leaked.** At 4 to 5 V across them the drain-induced shift in weak inversion gave port currents of 45 uA and 170 uA instead of 5 uA, and tens of nA at rest. The detector mirrors are now l = 2 um and the output mirrors l = 1 um, and bleeds of 0.17 uA cut the slow tail of the boost after a step.

**The first-stage boost fed straight into first overshot.** A 64-times mirror of the detector's excess into first switched on late and stayed on, because of the delay in its own chain: 464 mV of overshoot at tt and 156 % on the small step, and 278 to 309 mV with its current capped at 20 or 40 uA. The boost now adds tail current, which the steered pair passes to first and which splits evenly once the pair comes back to balance. A threshold at 0.9 of the tail came on 0.2 us into the step (3.96 to 4.87 V/us), and a tail copy of three times the diode latched (157 mV of overshoot at tt, 272 mV at slow_cold). The threshold is 0.75 of the tail and the copy twice the diode.

### Attempts on the rows that stay open

Each attempt below was run on the schematic with `signoff sim` of testbench settle, small or recover in the configuration without the core's layout, and the figures are the worst of the steps in each run.

**slew_fast and slew_fast_top_supply** (at least 5 V/us). The rising slew at slow_cold reads 2.27 V/us and 2.57 V/us at 5.5 V, and 4.97 V/us at tt.

| Attempt | slow_cold | tt | overshoot tt / fast_hot |
|---|---|---|---|
| rising boost from the OTA's port into pd_gate, 8, 16 and 32 times | 2.26, 2.24, 2.25 V/us | 4.96, 5.19, 5.71 V/us | 183, 280, 548 mV at tt |
| copy of the drive floor's current into pd_gate, 1, 1.5, 2 and 3 times | 2.25, 2.31, 2.48, 2.65 V/us | 4.97, 5.70, 5.62, 5.64 V/us | 58 / 92, 57 / 196, 111 / 323, 404 / 444 mV |
| amp first-stage boost capped at 90 uA instead of 45 uA | 2.19 V/us | 4.96 V/us | 81 mV at tt, small steps at slow_cold 108 % |

The floor copy was kept at one, and later removed for the wake-up on the extracted core. The slew does not follow the stage's current because the output rises at the amp's rate, which its first stage sets through the Miller capacitor, and the boost of that stage already runs to its cap at slow_cold.

**slew_lp, slew_lp_top_supply, step_settle_lp, step_settle_lp_top_supply, recover_lp, recover_lp_top_supply and step_overshoot in low power.** The low-power rising slew reads 0.16 V/us at tt and 0.09 V/us at slow_cold, and the amp's first stage moves pu_gate at (1.5 + 4.5) uA into 80 pF.

| Attempt | slew tt / slow_cold | settle slow_cold | overshoot tt / fast_hot |
|---|---|---|---|
| OTA's boost ratio ten times in low power | relaxation oscillation at 1.75 V | stuck | |
| the same at three times | | wake_lp 27.4 us at tt | 553 mV at tt |
| amp first-stage boost (built) | 0.159 / 0.090 V/us | 25.25 us | 103 / 477 mV |
| amp boost with 100 more sink units in low power (25 uA) | 0.171 / 0.088 V/us | 24.42 us | 9 mV at tt, small steps 141 % at slow_cold |

**small_overshoot** (at most 25 %). The 300 mV step up overshoots by 47 % in fast mode and 81 % in low power at tt, 36 % to 58 % and 81 % to 86 % over the corners. The first design read 42.6 % and 104.8 % at tt.

| Attempt | fast tt | low power tt |
|---|---|---|
| OTA boost at 15 % and 85 % of the tail | 45.2 % | 96.2 % |
| amp first-stage boost, and without it | 47.2 %, 45.4 % | 80.6 %, 99.2 % |
| drive floor copy at one and at two | 45.4 %, 45.5 % | |
| amp boost with more current in low power | 47.5 % | 34.2 %, 141 % at slow_cold |

### On the extracted core

**The pull-down boost came on late on the first drawing.** Every check passed, but the fast rising step overshot by 953 mV at tt at 2.42 V/us. The boost's detector node bdet, charged by 0.31 uA, carried 137 fF of wiring, because its devices sat in the middle of their rows and each net's track runs from its spine on the left to its last device. The detector devices now open row 4, bdet carries about 56 fF, and the step reads 198.5 mV at 3.99 V/us (settle, tt). Moving the boost's sinks into row 4 as well gave 246 mV and was dropped.

**The outer gain margin at fast_hot fell below 10 dB.** With the core drawn, loop_outer read 9.505 dB at VDD - 1 V at fast_hot against 10.02 dB on the first design's extraction, and ugb_fast had 0.02 MHz of margin at slow_cold, so C_outer could not grow. Removing the wiring of one net at a time from the extracted netlist gave 10.7 dB without drive's wiring, 10.64 dB without first's, 9.84 dB without pd_gate's and 9.69 dB without pu_gate's. The attempts, each on the extraction at fast_hot in fast mode:

| Attempt | gm_db at fast_hot | ugb at slow_cold |
|---|---|---|
| as first drawn | 9.505 dB | |
| drive's devices moved to the front of rows 2 and 3, first's to the front of row 4 | 9.605 dB | 2.018 MHz |
| the OTA's boost mirrors narrowed to w = 1 um (PMOS) and 0.5 um (NMOS) at the same ratios | 9.795 dB | 2.024 MHz |
| 18 units of cfast | 9.954 dB | 2.019 MHz |
| 20 units of cfast (kept) | 10.05 dB | 2.016 MHz |

**The low-power wake-up took 33.5 us at slow_cold on the extraction.** arm carries 0.26 pF of wiring beside the 0.2 pF of xcarm, so the release came about 3.5 us later than on the schematic (wake, slow_cold, low power). With xmarmg at three sixteenths of the reference the wake-up read 29.7 us, and at a quarter 21.3 us. Four more units charging `later` in low power gave 22.3 us with a quarter and were not kept. The earlier release leaves drive less preset: wake_excursion reads 284 mV in low power at fast_hot with a quarter and 170.6 mV with three sixteenths (wake_way, extracted), against 101.5 mV on the first design's extraction. The miss stays in signoff/pending for the next part, which redesigns the release.

**The rising copy of the drive floor made the extracted wake-up overshoot.** With the floor's current copied once into pd_gate, the fast wake-up on the extracted core overshot by 410 mV at tt and 462 mV at fast_hot and settled at 1.355 us and 0.919 us, and the model, whose phases carry no such overshoot, read 26.2 % and 26.8 % short of the transistors (row model_wake, limit 15 %). The copy was removed. The wake-up then overshoots by 79 mV at tt and 85 mV at fast_hot, settles at 1.11 us and 0.75 us, and the model reads -12.2 %, +1.0 % and -13.1 % at tt, slow_cold and fast_hot (signoff sim of wake and model, extracted). The rising slew of the full-range step falls from 3.9 V/us to 3.1 V/us at tt, and it stays in signoff/pending.

**The first planted fault in the boost was no longer caught.** A falling boost of 250 units instead of 25 made recover_fast read 3.75 us at tt while the stage still copied the floor's current. Without the copy it reads 1.68 us, 2.68 us and 1.60 us at the three corners, with overshoots above 0.8 V that no row limits. The planted fault is now a fall detector given the rise detector's reference, which row step_error catches with errors of 138 mV to 145 mV in low power and steps that cannot be judged in fast mode. In the CI run on 75252be four of its six runs gave no value, because in fast mode the loop rang by 120 mV to 200 mV to the end of each step, so signoff did not count the fault as caught (see below).

### Input outside the range

**The drive bound rang while the input sat below the output range.** In fast mode, with the input at 0 V, drive swung 171 mV and out 12.7 mV peak to peak near 16 MHz at tt on the extracted core (5.3 mV at slow_cold, 9.3 mV at fast_hot), and the schematic rang at 49 MHz. It was found from the time steps of the recover runs, which were three times as dense while the input sat at 0 V. mpd holds out there, so above the zero of xrzero and xcouter at 4.2 MHz drive is only 9.5 kohm with about 0.33 pF, and the bound's loop kept 23 dB of gain past its internal poles near 6 MHz (high) and 8 MHz (highn). The attempts, each a loop break at the gate of xmsensehigh on the extraction at tt in fast mode unless stated:

| Attempt | Effect | Kept |
|---|---|---|
| five or four clamp units instead of twenty | 66 or 83 degrees, but in low power drive ran to 4.94 V, since the bound's currents fall tenfold with the mode and the OTA's only 2.5 times | no |
| more copies into a larger diode (8 into 2, 12 into 3, 16 into 4) | 5, 14 and 22 degrees, the gain unchanged and the poles moved against each other | no |
| 2 pF from highn to drive | 46 degrees, and it hangs on drive at the working point through the bleed | no |
| 1 pF to 10 pF from high to vdd or highn to vss | worse in both modes, a second low pole beside drive's | no |
| six units in fast mode, fourteen more switched in by fast_b in low power | 52, 84 and 44.5 degrees at tt, slow_cold and fast_hot in fast mode, out flat at every corner | yes |

The split costs overshoot where the bound must catch a moving drive: six units saturate, so the falling full-range step at slow_cold in fast mode overshoots by 103.5 mV against 9.3 mV with twenty (settle, signoff run on 8addfe4, against the CI run on 75252be), and the return from vdd to VDD - 1 V dips 303 mV at tt against 217 mV. It also holds the OTA's current at the lower output limit with only about 1.3 times to spare at slow_cold. In one of ten mismatch samples at slow_cold with 5.5 V drive ran to 5.15 V while the input sat at 0 V, and the return to VDD - 1 V settled in 2.98 us, against 2.41 us with twenty units (`make recover-mismatch`). Changes of size were tried against it, each a loop break at the three corners in both modes:

| Attempt | Fast-mode margin at fast_hot | Kept |
|---|---|---|
| the bound's bias, diodes, copies and clamp all doubled | 17.6 degrees | no |
| xmhighsink and xmhighbleed doubled alone, which also moves the threshold | 35.1 degrees | no |
| xmhighd and xmhighnd at w=2 l=2 beside l=1 copies, whose short-channel thresholds then differ | 23.3 degrees | no |
| every mirror device twice as wide at l=1, which leaves the current mismatch as it was | 38.7 degrees | no |
| every mirror device at l=2 | 44.1 degrees, about half the mismatch | no |
| the same with the bound's devices at the head of rows 2 and 3 | 42.6 degrees, 13 to 16 degrees more in low power | no |

The holding current and the loop gain are tied through the gm/Id of xmsensehigh, which must run at the pair units' density to keep its threshold, so more hold needs more phase between 10 MHz and 20 MHz. The high, highn and highsw tracks lie side by side because the layout script orders tracks by name, and 45 fF between high and highn sets the pole at high. The thin hold stays open in signoff/pending, and a change beyond sizes needs its own review.

### Device voltages

Testbench stress wakes the buffer in each mode at both ends of the range, steps the input over the full range both ways, changes the mode and back, and powers the buffer down. Row device_gate takes the highest level that a gate-to-source, gate-to-drain or gate-to-body voltage of any MOS device holds for 50 ns in all, against 5.5 V, and device_drain does the same for drain to source and the junctions against 11 V.

**The parked low-power plate of C_outer lifted cparked and rep 0.9 V above vdd on every fast rise.** In fast mode xswpark parks the lower plate of xcouterlp on rep, which only xmrep holds, and xmrep can source but not sink. The displacement current of a 1.75 V rise in a few hundred nanoseconds carried cparked and rep up until the drain junctions clamped them, and the gate of xswpark at 0 V saw 6.38 V at fast_hot (stress on e2c475f). A PMOS clamp on rep now sinks once rep rises above its level. Its gate sits on a diode chain that copies the rep level, so it carries under 0.3 uA at rest and 100 uA about 0.7 V above it. The parked charge had also fed drive through xswlp on a fast rise and held the rising step down. Without it the rising step overshoots by 276.3 mV at tt and 186.0 mV at fast_hot in fast mode, against 106.1 mV and 45.7 mV before (signoff run of tsuba.toml on 9b3faaf). A PMOS beside the clamp that passed a third of its current into drive (w = 10 um, gate on parkgate) brought the step to 48.8 mV at tt and 1.2 mV at fast_hot with the slew unchanged, in a signoff run of tsuba.toml on that trial. It was not kept. model_wake read -22.7 % at fast_hot against its limit of 15 %, the fast wake-up at slow_cold took 1.79 us against 1.47 us, and a reading of the trial found that after power-down xmoffd holds drive at vdd, so the feed and the clamp draw tens of microamperes from drive through rep, and that the feed's rest current moves the offset by 1.2 mV to 1.6 mV at tt, several times more with mismatch.

**slew_dn fell 0.39 V below vss at the low-power release.** Its loads are diode-connected NMOS devices, so nothing pulls it up from below vss, and the gates of the 32 xmboostdn units under pd_gate and refs kick it at release. slew_dn is now held at vss until release. After that a source follower from vdd with its gate on ibias lifts it, so that it rests where the follower and the diodes meet at a few nA, and the follower turns off once the OTA drives slew_dn.

**Nodes of the amp and the OTA crossed the rails at power-down and mode changes.** risecmp in the OTA reached 0.57 V above vdd at power-down, boost in the amp 0.4 V, and fsense and prelevel about 0.1 V. Each floating node now has a minimum switch that holds it at the rail it rests on while powered down or before release, and the detector mirrors of the OTA have cascodes.

**The PMOS switch of the drive bound cost 0.4 dB of outer gain margin.** The bound's clamp switch became a PMOS on late_b in the first attempt, so that it passed drive at its working level, and about 0.1 pF of highsw then hung on drive. stable_outer_gain read 9.671 dB at fast_hot in the CI run on d8735f3, against 10 dB. The switch is an NMOS on late again, which leaves highsw a threshold below late and the clamps' capacitance off drive, and xcfast is 40 pF instead of 36 pF. The row reads 10.13 dB (signoff run of tsuba.toml on 9b3faaf).

**The node between trip's long pull-up and its switch floated above vdd.** With the switch on the trip side, the node sat at vdd in fast mode, held by the long device alone, and the edge of wide lifted it to 6.07 V at each change to fast mode. The switch now sits on the supply side, so the node follows trip down in fast mode. bgate, held by a diode alone, sat 0.13 V below vss for microseconds after the change to fast mode, and now has a keeper of an eighth of a sink unit. The falling edge of rel_b pulled bdet 0.19 V below vss at release, and bdet is now held at vss until release.

**The lower plate of xcpd sat below vss while the gates of its switches sat at vdd.** At the fast-mode wake-up at the bottom of the range, between release and late, pd_gate falls at several hundred microamperes of displacement current through 14.4 pF and drags the plate 0.09 V to 0.12 V below vss, where its current sink has about 1 kohm left. Even the 100 ohm ground switch leaves it 18 mV below vss on a falling step, so no switch on the plate can hold it at vss. The three NMOS switches on the plate now take their gates from source followers on fast, rel and late, which sit about a threshold below vdd, and the precharge switch sits on the supply side of its current source, so no gate at vdd faces the plate.

**Nodes that rest on a rail behind a weak hold were kicked a few millivolts past it for hundreds of nanoseconds.** Most of the kicks came through the layout, where a neighbouring spine or track at 0.8 um pitch coupled 10 fF to 90 fF (late to late_b 82 fF, rel_b to fast_b 92 fF, trip to tail 42 fF, bdet to rel_b 21 fF). These nets now have a vss line on each side of their spine and tracks. The rest came from the devices: the channel charge of the power-down parks at enable, the step of fref at a mode change through the source of later, and the edges of the switches that the release chain drives. arm, trip, wide and late_b got keepers, highn a park at vss while powered down, bdet and bgate followers on ibias that lift them when an edge leaves them below vss, the parks of trip and prelevel dummies, and rel_b, rel and late stronger drivers. later now stops a diode drop below vdd, with a bleed of an eighth of a sink unit that keeps the diode conducting. The switch of the low-power preset moved to the supply side. Ordering each row's tracks with vdd, outer_zero, drive and vss lowest and then by stub count took drive from 245 fF to 121 fF of wiring, which paid for the shields in outer gain margin.

Tried and not kept:

| Trial | Result |
|---|---|
| NMOS switch on bgate, gate on bdet | the pull-down boost came late at slow_cold: step_settle_fast 4.559 us, recover_fast 4.982 us, fast-mode step overshoot 937 mV (signoff run of tsuba.toml on the trial) |
| twenty nets spaced by two empty pitches each side | stable_outer_gain 9.756 dB at fast_hot in the same run, 9.946 dB with one pitch (`signoff sim` of loop_outer) |
| spacing alone on bdet and bgate, without the followers | bgate 5.521 V against bdet (stress at fast_hot) |
| source of later at w = 2 um, l = 0.5 um | in low power later rose about fifteen times faster at fast_hot, because the short device's threshold falls in weak inversion |
| later ending behind its diode with no bleed | its level was set by leakage, and the inner loop at VDD - 1 V at slow_cold with 5.5 V read a flat return ratio of -1 dB (155.3 degrees, 6.5 dB) |
| small first stage on arm and two buffers to rel_b | the new middle node read 5.503 V against rel_b (stress at fast_hot) |
| switch on en_b in series with the hold on arm | arm read 2.2 mV past vdd at late (stress at fast_hot) |

**The core's own loop testbench lost its operating point at fast_hot in low power.** With the keepers in place, the plain Newton solve of core_loop ended with the servo run out and the output 2.65 V above its level, and the reading varied from run to run: 50.2 degrees in the signoff run of tsuba_core.toml on 48ebfea, no value in the CI run on 5c97ede. Removing any one of several of the new devices let Newton converge, so no single device caused it. A nodeset on out now starts Newton from the servo's own solution, and the levels read 91.0, 94.4 and 66.3 degrees (signoff run of tsuba_core.toml on 42d0148).

Each attempt was run with `signoff sim signoff/tsuba.toml stress` at the three corners on the extracted core, and the last three as part of signoff runs of tsuba.toml on their commits. The figures are device_gate in low power and in fast mode. The first row was run before the testbench integrated with gear.

| Attempt | fast_hot | tt | slow_cold |
|---|---|---|---|
| none (e2c475f) | 6.068 V, 6.378 V | 5.64 V, 5.792 V | met |
| clamp on rep, slew_dn held and lifted, amp and OTA nodes held at their rails (241a0b0) | 5.635 V, 5.759 V | met | met |
| OTA references held before release, NMOS bound switch and 40 pF xcfast (2b0bacd) | 5.634 V, 5.758 V | 5.112 V, 5.306 V | 4.653 V, 4.858 V |
| trip's switch on the supply side, keeper on bgate, bdet held until release (9b3faaf) | 5.556 V, 5.591 V | 5.047 V, 5.075 V | 4.543 V, 4.552 V |
| plate switches on followers below vdd, holds on arm, highn and trip, lifts on bdet and bgate (6d07137) | 5.509 V, 5.509 V | 5.007 V, 5.009 V | 4.509 V, 4.507 V |
| release chain held firmly, later a diode drop below vdd, shielded and reordered tracks (48ebfea) | 5.5 V, 5.501 V | 5.003 V, 5.001 V | 4.511 V, 4.504 V |
| floor sink on en with its mirror held until release, xofffsense 4 um, xwidebp and xwidebn 3 um (a26f10a) | 5.5 V, 5.501 V | 5.002 V, 5.001 V | 4.511 V, 4.505 V |

The row stays open at fast_hot by 1 mV. The supply there equals the limit, so a pair of nodes on opposite rails reads 5.5 V and any excursion past a rail counts. What remains are kicks of 1 mV to 2 mV for 10 ns to 40 ns on the release chain (rel_b against rel, later, late and the OTA's rel) at the enable edge and at power-down, and on wide against wide_b at the mode changes, which add up to more than 50 ns at about 0.5 mV. The rel_b inverter on arm now carries about 0.2 nC of crossover current while arm passes its threshold at each wake-up. The instantaneous peaks include spikes of 9 V to 17 V for about 3 ns on pull15, an inner node of the bias start-up chain, at power-down, which its neighbours on either side do not follow.

### Floor at the enable edge

**The floor on mpu came in after the fast-mode wake-up to 1.75 V had settled.** Its sink switch took its gate from `later`, which at slow_cold rises at about 0.6 V/us against 1.15 V/us at tt and reaches the switch threshold 2 to 3.6 us after enable. At 1.75 V the stage sinks the load current and the floor sets the final level of pu_gate, so when it came in it stepped pu_gate by 50 to 110 mV and moved the settled output by 1.5 to 4 mV. Over 64 mismatch samples at slow_cold 5 missed the 3 us limit, the worst at 4.07 us, while the nominal run and 16 samples met it (`signoff sim signoff/tsuba.toml wake_low --corner slow_cold --samples 64 --at fast_mode=1` on 19cec3e). The sink switch now takes en, so fsense is at its working level from the precharge on, and a minimum PMOS on rel holds the floor mirror's gate at vdd until release. The 64 samples read 1.14 to 1.85 us (signoff run of tsuba.toml on a26f10a). At fast_hot the floor still comes in about 1.2 us after enable, because mpu runs above the floor after release and pu_gate reaches the floor level at the amp's pace, and it moves the output by about 1.5 mV there.

Tried and not kept, each on the extracted core:

| Trial | Result |
|---|---|
| xclater at 0.6 pF, floor still on `later` | worst of 64 samples 2.73 us at slow_cold, the floor still after the output had settled |
| sink switch on an inverter of rel_b | device_gate 5.506 V in fast mode and 5.501 V in low power at fast_hot, the inverter's output against rel_b |
| sink switch on en, mirror free | wake_fast 5.34 us and wake_excursion 1818 mV at slow_cold in fast mode, since the floor fed first during the precharge |
| sink switch on en, mirror gate held by an inverter of rel_b | 1.90 us over 64 samples, but rel_b against rel and wide against wide_b 5.5005 V in low power at fast_hot |
| mirror gate held on `late` instead of rel | 2.06 us over 64 samples, wake_excursion unchanged |
| a second sink switch on `later` beside the one on en | fsense against en 5.50088 V in low power at fast_hot, against 5.50078 V without it |
| xofffsense at 3 um | fsense against en 5.50046 V and 5.50050 V on two extractions of the same layout, because Magic writes the wiring capacitors in a new order on each build |
| fsense among the shielded nets | fgate against rel 5.5018 V in fast mode at fast_hot |

With xofffsense at 4 um, wake_excursion in low power at fast_hot reads 342.7 mV against 326.2 mV at 3 um. It is an open row, and the wider park was kept for device_gate.

**loop_inner read a level without loop gain and passed it.** In the signoff run on a26f10a the level at VDD - 1 V at slow_cold with 5.5 V in fast mode had a return ratio that fell below one at 7 Hz, and stable_inner_top_supply read 156.9 degrees as met (55.09 degrees on 48ebfea). reset drops the optran ramp, so every level after the first took its operating point from plain Newton, which can land where no power-up goes. The same had happened at tt in low power on 48ebfea. The testbench now sets the ramp again after each reset, and the level reads 55.1 degrees (53fdb60).

### CI time and the planted fault

**CI took 136 CPU-minutes with the rows of the second revision.** The CI run on 75252be took 136 CPU-minutes on eight cores and 164 on the CI machine, against 120. The extracted core listed every drawn unit as its own device, 681 transistors and capacitors, and ngspice spent about 14 s reading them at the start of every run and about 30 ms on each time step. Four cuts were tried first, each on a run folder of the CI run at tt, one thread:

| Attempt | Effect | Kept |
|---|---|---|
| `.options klu` | recover 5 % faster; loop_outer ran over 5 minutes against 172 s | no |
| largest step 1 us instead of 200 ns in the low-power recover | 50 s against 97 s, but the overshoot read 84 mV against 153 mV | no |
| loop levels set by altering the input source instead of a reset, which parses the deck again | 39 s against 172 s, but gmin stepping then landed in a state with mpu off (imin 0) and the return ratio below one | no |
| the same with a ramped-supply transient for every level | slower than the reset | no |

`make layout` now extracts the flattened core with Magic, as signoff does, and scripts/merge_devices.py merges parallel units of one size into one instance with m, keeping each net's junction areas, which gives 153 instances with the same wiring capacitance (17.99 pF). Magic's own merge was tried first and put the summed areas of mirrored units on the wrong net (pd_gate carried 139 um2 of junction against 63 um2), so stable_outer_gain read 9.94 dB at fast_hot. With the script every row reads as on signoff's own extraction within the last printed digit (stable_outer_gain 10.12 dB, ugb_fast 2.023 MHz, model_wake -12.92 %), and the settle run at tt in fast mode takes 12 s against 43 s. wake_way now wakes one buffer three times instead of three buffers once, which took five times as long as one. Both configurations then took 53 CPU-minutes (`signoff run` of both configurations on ab9ba4b, six at a time on eight cores).

**The merged netlist widened the mismatch spread.** The kit scales each device's threshold mismatch by 1/sqrt(l*w*mult), and ngspice's m does not enter it, so a merged instance of m units drew one unit's mismatch for all of them. iq_accuracy spread from -23.7 % to +21.6 % at slow_cold against -15.5 % to +3.6 % on signoff's own extraction. The merge now sets mult to m, and iq_ratio reads -15.1 % to -0.4 % at slow_cold and -11.7 % to -0.8 % at tt over ten samples (`signoff sim signoff/tsuba.toml iq_ratio --corner slow_cold,tt --samples 10`). The schematics give a unit count as m alone, so their own mismatch runs still draw one unit for all.

**The planted fault could not be judged.** With the fall detector given the rise detector's reference, the fast-mode loop rings to the end of each step, and the testbench settle exited with an error instead of a value. A step that has not settled by the end of its segment now reads as settling in at least the time it was watched, with its furthest point from the input over the segment's tail as its error, so the figure fails its row instead of giving none. The fault is aimed at step_settle_fast_top_supply, one settle run at slow_cold with 5.5 V, which reads at least 23 us against 3 us.

**The planted fault of the split clamp was no longer caught.** With the fourteen low-power units of the drive bound switched by fast instead of fast_b, so that all twenty clamp in fast mode and six in low power, recover_ripple read 0.49 mV at tt against 0.06 mV without the fault and 1.5 mV allowed, and no row that is met without the fault failed (`signoff run signoff/tsuba.toml --only spec` on a patched copy of 223b05c). Twenty units no longer make the bound ring in fast mode on the current circuit. The fault now gives the bound's switch rel instead of late, and row wake_dip catches it (57.7 mV in low power at tt against 50 mV, `signoff sim` of wake on the patched copy). The mode split itself is guarded by no met row. Without it, recover_mirror, which stands open, reads 470 mV at tt and 548 mV at fast_hot in low power against 335 mV and 362 mV.

**The planted fault of the bound's release was no longer caught.** xmhighoff now parks the clamp gate at vss while powered down, and with it a clamp switched by rel instead of late finds nothing to act on at release, so wake_dip read at most 31.0 mV under the fault (signoff run of tsuba.toml on d9b204e). Even with the clamp never switched in, every met row holds at slow_cold (`signoff sim` of settle and recover on a patched copy), so no met row guards the bound's clamp. The fault is now the hold on arm given late instead of late_b, which pulls arm to vdd from enable and releases the buffer before the bias has started, and wake_dip catches it with 178.8 mV to 207.8 mV at tt (`signoff sim` of wake on a patched copy of 48ebfea).

## Model

**The stage's static curve depended on the direction of the sweep.** An open-loop DC sweep of drive with out into the load put out on a rail on either side of a window a few tens of mV wide, and the stage came out of saturation at a different drive level going up (3.69 V at tt) than coming down (3.50 V in a slow ramp). A sweep of 200 points also took 10 minutes on the extracted core. The curve is now the integral of 1/abs(A2) over nine output levels, with A2 read from the node voltages of the closed loop, where the stage never saturates.

**The first loop gain read 12 degrees too much phase.** With gm1 and g_o1 of the OTA taken at DC, the model gave 69.6 degrees at VDD - 1 V in fast mode at tt, against 57.6 degrees from testbench loop_outer. The OTA's own poles at its folding and mirror nodes were missing. gm1 and the output admittance of the OTA now come from an AC run over frequency, and the model gives 57.9 degrees.

**The transistor THD is 19 dB worse than the model's.** Testbench thd reads -84.6 dBc at tt, the same with reltol = 1e-5, against -103.7 dBc from the model. The output steps by about 0.8 mV once a period as it rises through about 2.4 V. While the stage sinks more than about 0.2 mA, mpu turns off and pu_gate sits within 0.05 V of vdd, so when the output turns up the amp must first pull pu_gate down by about 0.9 V. The step is far inside the specification's -60 dBc. A floor on the current of mpu is not built yet (signoff/pending, thd_step).
