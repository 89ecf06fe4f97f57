# tsuba datasheet

tsuba buffers the 5 V DAC of a microcontroller onto a pin loaded with 1 kohm to mid-supply in parallel with 200 pF. It is a unity-gain class-AB follower with an all-PMOS floating-current-mirror output stage, built on the SKY130 5 V devices. The fast mode wakes within 3 us for conversions at a high rate, and the low-power mode runs at a tenth of the current for slow ones. Powered down, it draws leakage only and leaves the pin to the load.

Every figure below comes from ngspice, either from the transistors or from the Python model of errors and noise (doc/model.md), whose parameters come from block simulations at the same corner. The Source column says which. Extracted means the whole buffer with tsuba_core extracted from its layout and tsuba_bias and tsuba_ota as schematics. Schematic means every block as its schematic. Model means model/tsuba_model.py on the parameters that testbench model extracts from the extracted core and the schematic blocks. The extracted rows of Characteristics and the sections Mode changes, Large-signal behaviour, Device voltages and Wake-up come from `signoff run signoff/tsuba.toml` on 53fdb60, and the core alone from `signoff run signoff/tsuba_core.toml` on a26f10a. A row or sentence that names a make target or another run comes from that. The rows from the model, noise, supply rejection and distortion, and the sections Outer loop, Distortion, Noise, Supply rejection and Crossed corners give the figures of the runs they name, made before the second revision or during it, and have not been run again on 53fdb60. Typical is tt (5.0 V, 27 C). The worst case is taken over tt, slow_cold (ss, 4.5 V, -40 C, resistors and capacitors high) and fast_hot (ff, 5.5 V, 85 C, resistors and capacitors low).

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Supply vdd | 4.5 | 5.5 | V |
| Temperature | -40 | 85 | C |
| Input and output range | 1.75 | VDD - 1 | V |
| Load | 1 kohm to VDD/2 in parallel with 200 pF | | |
| en, fast | 5 V CMOS levels | | |

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | input | DAC voltage, 1.75 V to VDD - 1 V |
| out | output | buffered voltage, high impedance when powered down |
| en | input | 5 V CMOS enable, 1 = on, 0 = powered down |
| fast | input | 5 V CMOS mode, 1 = fast, 0 = low power |
| vdd | supply | 4.5 V to 5.5 V |
| vss | supply | ground |

## Characteristics

Worst is the worst over the three corners and, where a row has several levels, over the levels. The model's bandwidth and phase margin are given in doc/model.md beside the transistor figures at the same level.

| Parameter | Conditions | Fast, tt | Fast, worst | Low power, tt | Low power, worst | Unit | Source |
|---|---|---|---|---|---|---|---|
| Wake-up to 1.5 mV | input VDD - 1 V, output from VDD/2 | 0.92 | 1.46 | 14.6 | 23.1 | us | extracted |
| Wake-up to 1.5 mV | input VDD - 1 V, output from VDD/2 | 1.25 | 1.73 | 21.8 | 26.8 | us | model, `make model` |
| Wake-up to 1.5 mV | input 1.75 V, output from VDD/2 | 0.90 | 1.55 | 5.3 | 10.2 | us | extracted |
| Wake-up to 1.5 mV, 64 mismatch samples | input 1.75 V, output from VDD/2, slow_cold | | 1.14 to 1.85 | | | us | extracted |
| Power-up to 1.5 mV | supply ramped over 100 us, from the ramp end (0 means settled when the ramp ends) | 0 | 0 | 3.3 | 4.8 | us | extracted |
| Unity-gain bandwidth | output 1.75 V and VDD - 1 V | 2.49 | 2.03 | 0.17 | 0.13 | MHz | extracted |
| Phase margin, outer loop | 1.75 V, sink of the quiescent current, VDD/2, VDD - 1 V | 51.2 | 50.0 | 53.3 | 50.1 | deg | extracted |
| Gain margin, outer loop | same levels | 12.0 | 10.8 | 17.6 | 16.5 | dB | extracted |
| Phase margin, inner loop | VDD/2, half the quiescent current sunk, VDD - 1 V | 60.4 | 60.1 | 73.3 | 71.9 | deg | extracted |
| Gain margin, inner loop | same levels | 11.5 | 11.1 | 16.1 | 15.2 | dB | extracted |
| Phase margin, inner loop of the core alone | same levels (`signoff run signoff/tsuba_core.toml`, row core_stable) | 94.2 | 89.9 | 89.0 | 66.3 | deg | extracted |
| Slew rate | output rising | 4.6 | 3.1 | 0.135 | 0.085 | V/us | model, `make model` |
| Gain error | DC, output at VDD - 1 V | -0.0001 | -0.0006 | -0.0014 | -0.0034 | % | model, `make model` |
| Supply current | 5.0 V, 27 C, no load current | 789 | | 89.6 | | uA | extracted |
| Supply current, powered down | 5.5 V, 85 C, fast process | | 11.8 | | 11.8 | nA | extracted |
| Settled error | staircase over the range, with mode changes | 0.31 | 0.90 | 0.31 | 0.90 | mV | extracted |
| Input offset, 20 samples | VDD/2 and 2.0 V, tt, both modes | -2.7 to 1.5 | | -2.7 to 1.5 | | mV | extracted |
| Input offset sigma | pair constants and gm ratios of the OTA | 1.05 | 1.07 | 1.19 | 1.20 | mV | model, `make model` |
| Quiescent current against ratio times reference | VDD/2, 10 samples at each corner | -12.7 | -16.5 | | | % | extracted |
| THD | 10 kHz, 1.5 Vpp at 2.6 V | -84.6 | | | | dBc | extracted |
| THD | 10 kHz, 1.5 Vpp at 2.6 V | -103.7 | -97.8 | | | dBc | model, `make model` |
| Output noise | 10 Hz to 1 MHz, output at VDD/2 | 41.2 | 42.0 | 127 | 154 | uV rms | .noise estimate, extracted, `make model` |
| Output noise density | 1 kHz | 123 | 143 | 113 | 123 | nV/sqrt(Hz) | .noise estimate, extracted, `make model` |
| Supply rejection | vdd to out, 1 kHz | 70.3 | 66.7 | 45.4 | 43.4 | dB | extracted, testbench psrr |
| Supply rejection | vdd to out, 100 kHz | 30.6 | 29.3 | 4.8 | 2.3 | dB | extracted, testbench psrr |
| Supply rejection | vdd to out, 1 MHz | 10.7 | 9.3 | 15.5 | 10.2 | dB | extracted, testbench psrr |

The settled error, the offset and the quiescent-current error are one figure for both modes, because each testbench covers both. The quiescent-current error compares the current in vss_out with the mirror ratio (30) times the share of the stage reference that mmir carries (1.75 times the current into ibias_ref), so it also holds the errors of the reference mirror and of the split between mgain and mbypass. The bandwidth at slow_cold (2.033 MHz), the outer gain margin at fast_hot (10.84 dB) and the inner gain margin at fast_hot (11.12 dB) are the rows with the least margin. The quiescent-current error moves by a few percent whenever devices are added, because each new instance shifts the mismatch draws of the fixed seeds. The supply rejection rows come from runs made before the changes at the crossed corners and were not run again. The floor follower they touch is off at the operating point, and the noise figures, which `make model` did run again, moved by less than 0.1 %.

The records of `make offset300`, `make crosscheck` and `make overload` in doc/sweeps.md were made on the first circuit and have not been run again on this design. `make wake-mismatch` was run on a26f10a.

## Supply current

Each block at tt, from `make supply-table` (testbench supply_blocks, schematic, because the split inside tsuba_core uses device probes that the extraction does not keep):

| Block | Fast (uA) | Low power (uA) | Plan (uA) |
|---|---|---|---|
| bias core, start-up and outputs | 46.9 | 5.1 | 20 / 2 |
| OTA | 76.1 | 7.5 | 60 / 6 |
| amp | 45.8 | 7.4 | 40 / 4 |
| stage reference branches (mref, limiter, replicas, clamps) | 88.8 | 9.7 | 50 / 5 |
| output stage (mpu) | 508.8 | 56.6 | 300 / 30 |
| total | 766.5 | 86.3 | 470 / 47 |

The whole buffer at every corner, from the same target (testbench supply, extracted core, 5.0 V at tt, 4.5 V at slow_cold and 5.5 V at fast_hot):

| Corner | Fast (uA) | Low power (uA) |
|---|---|---|
| tt | 767 | 86 |
| slow_cold | 466 | 56 |
| fast_hot | 1220 | 128 |

Both tables come from `make supply-table` before the changes at the crossed corners and were not run again. The CI run on 56779af reads 765 uA and 86 uA at tt. The specification limits the supply current at tt only (800 uA and 100 uA), and its typical sums are about 360 uA and 36 uA. The output stage holds the sums up. Its quiescent current is set by the inner loop at VDD - 1 V at slow_cold, where mpd alone drives out at the inner crossover: with 15 uA in mmir instead of 17.5 uA (268 uA of quiescent current at slow_cold) that phase margin fell to 40.5 degrees (doc/failures.md). The quiescent current follows the bias resistor over the corners, so fast_hot draws 1.6 times the tt figure. The bias and OTA take more than planned because of their start-up and slew boosts, and the stage reference is 70 uA instead of 50 uA, for the output gm at slow_cold.

## Mode changes

A change from fast to low power with the output at VDD - 1 V, or back with the output at 1.75 V, moves the output by up to 627 mV at tt and takes 6.5 us to return within 1.5 mV (426 mV and 8.2 us at slow_cold, 733 mV and 5.4 us at fast_hot). Testbench follow, extracted core, figures mode_step_mv and mode_settle_us. The part after the edge comes from drive moving to its low-power level, and it stands open in signoff/pending as mode_step.

## Large-signal behaviour

While the stage sinks, the amp holds mpu at a minimum current, so pu_gate stays a few hundred millivolts from where mpu sources and no node of the amp winds up. drive is bounded about 0.3 V above its working level by a current-sensing clamp and about 0.5 V below it by the floor follower. The OTA adds about 40 uA into drive, and passes a falling boost through slew_dn into pd_gate, once its pair is steered past 85 % of its tail, and the amp adds up to 45 uA (4.5 uA in low power) to its first stage's tail once its pair is steered past 0.75. None of these acts at the working point.

The floor on mpu with the load sinking 1 mA at 1.75 V for 20 us (fast) or 200 us (low power), testbench core_floor (`make floor`, schematic). first stays within 6 mV of its level at mid-supply in every case.

| Corner | Fast, mpu (uA) | Low power, mpu (uA) |
|---|---|---|
| tt | 194 | 15.9 |
| slow_cold | 113 | 10.8 |
| fast_hot | 321 | 23.2 |

Full-range steps while enabled, each after a dwell of 20 us (fast) or 200 us (low power) at its starting end, testbench settle (extracted core). Slew is the rate from 10 % to 90 % of the output's own move, and settling is to 1.5 mV from the input's edge. The ramped step rises from 1.75 V to VDD - 1 V in 2 us and settles 2.23 us to 2.36 us after the ramp starts in fast mode.

| Corner | Mode | Slew rising (V/us) | Slew falling (V/us) | Settling rising (us) | Settling falling (us) | Overshoot rising (mV) | Overshoot falling (mV) |
|---|---|---|---|---|---|---|---|
| tt | fast | 2.70 | 7.55 | 1.37 | 0.76 | 183.2 | 0.6 |
| slow_cold | fast | 1.33 | 4.63 | 1.77 | 0.97 | 131.2 | 25.6 |
| fast_hot | fast | 5.52 | 12.2 | 0.90 | 0.59 | 180.7 | 1.0 |
| tt | low power | 0.141 | 0.378 | 20.9 | 8.27 | 215.7 | 0.06 |
| slow_cold | low power | 0.078 | 0.241 | 28.8 | 10.0 | 28.1 | 11.8 |
| fast_hot | low power | 0.275 | 0.542 | 14.8 | 6.98 | 493.9 | 0.08 |

The rising output moves at the amp's own rate, the first stage's current into its Miller capacitor, so the specification's slew of 5 V/us and 1 V/us at slow_cold is missed and stands open in signoff/pending with the low-power settling, the overshoot and the small steps (doc/failures.md lists the attempts). At slow_cold in fast mode the rising step overshoots by 131.2 mV and the falling one by 25.6 mV, where the cut before the fifth device-voltage attempt read 32.4 mV and 125.3 mV, the falling overshoot then coming from the six saturating fast-mode units of the drive bound. The swap was not traced further. The fast-mode rising overshoot grew from 106.1 mV at tt and 45.7 mV at fast_hot when the parked low-power plate of C_outer stopped rising above vdd, because its charge had fed drive during the rise (doc/failures.md, section Device voltages).

### Input outside the range

With the input at 0 V or at vdd for 20 us (200 us in low power), the output rests at its limit within 0.52 mV peak to peak (row recover_ripple, worst at slow_cold in low power). After the input returns to VDD - 1 V or 1.75 V the output is back within 1.5 mV of it in at most 2.27 us in fast mode and 35.0 us in low power (testbench recover), and mirror falls at most 359 mV below out meanwhile. On the return from vdd to VDD - 1 V in fast mode the output first dips below its level by 257 mV at tt, 253 mV at slow_cold and 288 mV at fast_hot, because drive starts from its floor and the bound's six units saturate. With mismatch at slow_cold and 5.5 V, the bound lost its hold in one of ten samples while the input sat at 0 V, and the return then took 2.98 us (`make recover-mismatch`, doc/sweeps.md).

## Device voltages

Testbench stress takes every MOS terminal pair of the whole buffer over a wake-up in each mode at both ends of the range, full-range steps both ways, a change to the other mode and back, and a power-down, and gives the highest level that a pair holds for 50 ns in all. Gate to source, drain or body is held against 5.5 V (row device_gate), and drain to source and the junctions against 11 V (row device_drain), the operating limits of the kit's 5 V devices.

| Corner | Mode | Gate (V) | Drain and junctions (V) |
|---|---|---|---|
| tt | fast | 5.001 | 5.445 |
| tt | low power | 5.002 | 5.426 |
| slow_cold | fast | 4.505 | 5.032 |
| slow_cold | low power | 4.511 | 5.018 |
| fast_hot | fast | 5.501 | 5.849 |
| fast_hot | low power | 5.500 | 5.932 |

At fast_hot the supply is 5.5 V, the same as the gate limit, so two nodes on opposite rails read 5.5 V and any excursion past a rail counts. The row is missed there in fast mode by 1 mV and stands open in signoff/pending. What remains are kicks of 1 mV to 2 mV for 10 ns to 40 ns on the release chain (rel_b against rel, later and late) at the enable edge and at power-down, which add up to more than 50 ns at about 0.5 mV. The switches on the lower plate of the 14.4 pF capacitor on pd_gate take their gates from followers a threshold below vdd, because the loop drags that plate up to 0.12 V below vss while pd_gate falls. The instantaneous peaks include spikes of 9 V to 17 V for about 3 ns on an inner node of the bias start-up chain at power-down, which its neighbours in the chain do not follow.

## Wake-up

![fast-mode wake-up](wake_tt_fast.png)

![low-power wake-up](wake_tt_low.png)

The wake-up at tt in both modes (`make wake`, extracted core). At the enable edge, pd_gate and mirror are held on out and pu_gate on vdd while the bias starts and replicas preset drive and the amp's first stage. At release the lower plate of the 14.4 pF capacitor on pd_gate is pulled to vss, which steps pd_gate down, while pu_gate falls with the precharged Miller capacitor of the amp. A follower from floorgate, one PMOS V_SG above the limiter gate, keeps drive from winding far below its working level while the output travels. The output overshoots by 88 mV at tt, 0.72 us after the enable edge, and settles at 0.92 us (`make wake` on 53fdb60).

The floor on mpu works from the enable edge. Its sink runs while first is precharged, so the floor's sense node is at its working level at release, and the floor mirror's gate is held at vdd until release, so the floor feeds nothing into first before then. With the input at 1.75 V the floor sets the final level of pu_gate, and over 64 mismatch samples at slow_cold the fast-mode wake-up there settles in 1.14 us to 1.85 us (row wake_low_fast_mismatch). At fast_hot mpu runs above the floor after release, and pu_gate reaches the floor level at the amp's pace, so the floor comes in about 1.2 us after the enable edge and moves the output by about 1.5 mV. 64 samples there settle in 0.65 us to 1.62 us (doc/sweeps.md).

The move of the output the wrong way after the enable edge (testbench wake_way, extracted core, row wake_excursion) counts any rise above the starting level with the input at 1.75 V, any fall below it with the input at VDD - 1 V, and any move beyond the starting and final levels with the input at mid-supply. The figure is the worst of the three inputs.

| Corner | Fast (mV) | Low power (mV) |
|---|---|---|
| tt | 102.1 | 204.3 |
| slow_cold | 142.4 | 116.2 |
| fast_hot | 100.3 | 342.7 |

The row's 50 mV is missed at every corner, and the row stands open in signoff/pending (figures from the signoff run on 53fdb60). The fall below the start with the input at VDD - 1 V (row wake_dip) is at most 24.9 mV.

The model splits the fast-mode wake-up into the start up to the first move of the output, the slew at the output stage's own rate, the recovery of drive from its floor and the linear settling of the overshoot. It reads the wake-up 9.9 % short of the transistors at fast_hot and 3.2 % and 2.2 % long at tt and slow_cold (row model_wake, signoff run of tsuba.toml on 53fdb60, extracted core). Its phases carry no overshoot, while the transistor wake-up overshoots before it settles, so a wake-up time taken from the model at fast_hot is that much optimistic. The row holds the difference within 15 % at every corner (tsuba model, section Results).

## Outer loop

![outer-loop return ratio](loop_outer_tt_fast.png)

The return ratio of the outer loop in fast mode at tt, at the four output levels of the stability rows (`make loop`, Tian probe at fb_outer, extracted core).

## Distortion

![THD over corners](thd_corners.png)

THD at 10 kHz with 1.5 Vpp at 2.6 V into the load, fast mode (`make model` and testbench thd at tt, extracted core). The model adds the harmonics that the stage's static curve needs on drive, divided down by the outer loop at each harmonic, to those of the OTA's offset over its common mode, which the follower passes to the output unchanged. The transistors read -84.6 dBc at tt, 19 dB more than the model, because the output steps by about 0.8 mV once a period as it rises through about 2.4 V. mpu turns off while the stage sinks more than about 0.2 mA, and pu_gate must slew back to its threshold when the output turns up. The model's static curve does not hold this step (doc/model.md). Both meet the specification's -60 dBc with a wide margin.

## Noise

![output noise density](noise_tt.png)

Output noise density at tt in both modes (testbench noise, extracted core, from the two commands and the plot script of `make noise`). It is an estimate from .noise at the operating point with the output at VDD/2. In fast mode the OTA's input pair and its NMOS mirror give most of it. In low power the bias core (xright and xdiode) and its resistors lead, and the density peaks near 230 kHz, where the low-power loop has the least rejection. Fully-on NMOS switches show a small negative channel noise in the kit's models, which takes 0.2 to 2.2 % off the noise power, and the figures keep it. The figures at every corner are in doc/model.md.

## Supply rejection

![supply rejection](psrr_tt.png)

Rejection from vdd to out at tt in both modes (testbench psrr, extracted core, output at VDD/2, from the commands of `make noise`). The corner figures in the table above come from `signoff sim signoff/tsuba.toml psrr --corner tt,slow_cold,fast_hot --at fast_mode=0,1`. The low-power mode rejects little between 50 kHz and 500 kHz, and near 230 kHz the output moves slightly more than vdd, because the low-power outer loop crosses near 0.2 MHz and has little gain left there to reject the supply. A supply for the low-power mode must be quiet in that band.

## Crossed corners

The characteristics above hold over the three locked corners. At crossings of process, supply, temperature and passives that those corners do not pair (`make crossed`, extracted core, doc/sweeps.md) the buffer wakes, starts and stays stable in both modes, with the following limits of use, which stand open in signoff/pending. The fast-mode unity-gain bandwidth misses 2 MHz at 85 C with resistors and capacitors high, at 4.5 V and at 5.5 V.

| Condition | Figure | Limit | Unit |
|---|---|---|---|
| ss, 4.5 V, 85 C, resistors and capacitors high | unity-gain bandwidth, fast, 1.90 | at least 2 | MHz |
| ss, 5.5 V, 85 C, resistors and capacitors high | unity-gain bandwidth, fast, below 2 (figure missing) | at least 2 | MHz |
| ff, 5.5 V, 85 C, resistors and capacitors high | unity-gain bandwidth, fast, 1.96 | at least 2 | MHz |
| ss, 4.5 V, -40 C, resistors and capacitors low | outer phase and gain margin at VDD - 1 V, fast, 42.4 and 8.71 | at least 45 and 10 | deg, dB |
| ff, 5.5 V, -40 C, resistors and capacitors low | inner phase and gain margin at VDD - 1 V, fast, 40.0 and 9.83 | at least 45 and 10 | deg, dB |
| ss, 5.5 V, -40 C, resistors and capacitors high | low-power wake-up, 26.7 | at most 25 | us |
| ff, 5.5 V, 85 C, resistors and capacitors high | low-power wake-up, 26.4 | at most 25 | us |

## Layout

![tsuba_core layout](tsuba_core_layout.png)

tsuba_core (the amp and the output stage) is drawn by layout/tsuba_core.tcl in 341,000 um2 (`signoff run signoff/tsuba_core.toml` on a26f10a), most of it the 68 MIM units. It has zero DRC errors in KLayout's deck and in Magic's full rules and matches its schematic in LVS (`signoff run signoff/tsuba_core.toml`). tsuba_bias and tsuba_ota are not drawn.
