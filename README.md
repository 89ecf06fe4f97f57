# tsuba

tsuba is a two-speed class-AB output buffer for the 5 V DAC of a microcontroller, on the SKY130 5 V devices. It is a unity-gain follower that drives a pin loaded with 1 kohm to mid-supply in parallel with 200 pF, over an output range of 1.75 V to VDD - 1 V, from 4.5 V to 5.5 V and -40 C to 85 C. Firmware enables it for each conversion and powers it down in between, so its wake-up time and supply current are the figures that matter. Powered down, the output is high impedance and the load holds it at mid-supply. The fast mode wakes within 3 us. The low-power mode runs every current at a tenth.

The output stage is an all-PMOS floating current mirror (Aliahmad, High Voltage Circuits for Short Loop SLICs, section 4.7). A common-source pull-up mpu and a source-follower pull-down mpd are joined by the diode-connected mirror device mmir. An internal two-stage Miller amplifier drives mpu until the mirror node equals the output, so the quiescent current is the mpd to mmir aspect ratio (30) times the current in mmir. A folded-cascode OTA closes the outer loop from the input to the output through mgain and mbypass.

Large steps are held in check inside the loops. While the stage sinks, the amp keeps a minimum current in mpu (about 194 uA in fast mode and 16 uA in low power at tt, testbench core_floor on the schematic, `make floor`) by a sense of one mpu unit that holds the amp's own first stage, so no node winds up during a long sink. drive is bounded about 0.3 V above and 0.5 V below its working level. The OTA, the amp's first stage and the stage's reference get extra current only while their inputs are steered past the linear range, and the OTA passes its falling boost to the stage through slew_dn.

```
             +--------+ ibias_ota +-------+ drive  +--------------------------------+
  en ------->|        |---------->|       |------->| tsuba_core                     |
  fast ----->|  bias  |           |  OTA  |slew_dn |                                |
             |        |           |       |------->|  stage: mgain mbypass mmir     |--> out
             |        |           |       |<-------|         mref mpu mpd C_outer   |
             |        |           |       | rel_b  |  amp: inp = out, inn = mirror  |
             |        |- ibias_amp ----------------->        floor on mpu           |
             |        |- ibias_ref ----------------->                               |
             +--------+           +-^---^-+        +--------+---------------^-------+
                                    |   |                   |               |
                            in -----+   +- fb_outer     amp_out ---------> pu_gate
```

## Results

Figures of `signoff run signoff/tsuba.toml` on 53fdb60 and `signoff run signoff/tsuba_core.toml` on a26f10a, the two runs that `make test` makes. Every row of the whole buffer simulates tsuba_core as extracted from its layout (section Layout), with tsuba_bias and tsuba_ota as schematics, and core_stable simulates the extracted core alone. The last column gives each figure's source (extracted or model) and the run that made it. The script takes the source from the configuration, because the label that signoff itself writes reads schematic for the rows of the whole buffer although each run's cells file holds the extracted tsuba_core (a tool row in signoff/pending). Typical is the worst value at tt (5.0 V, 27 C) over both modes and the mismatch samples, and worst is the worst over tt, slow_cold (ss, 4.5 V, -40 C) and fast_hot (ff, 5.5 V, 85 C). Margin is the distance of the worst value inside its limit, in the row's unit, and is negative where the limit is missed. model_wake and thd_model come from the Python model (doc/model.md), whose testbench model takes its parameters from block simulations on the same extracted core and compares its wake-up with its own transistor run. Rows marked open stand in signoff/pending with their reasons. The startup rows count from the end of a 100 us supply ramp, so 0 us means that the output was already within 1.5 mV of its final value when the ramp ended. The table is written by `python3 scripts/results_table.py --readme README.md` after both runs.

<!-- results: written by scripts/results_table.py from the values.csv of the last signoff runs -->
| Row | Limit | Unit | Typical (tt) | Worst | Margin | Where | Status | Source and run |
|---|---|---|---|---|---|---|---|---|
| wake_fast | <= 3 | us | 0.9181 | 1.456 | 1.54 | slow_cold fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| wake_lp | <= 25 | us | 14.6 | 23.07 | 1.93 | slow_cold fast_mode=0 | met | extracted, signoff run signoff/tsuba.toml |
| ugb_fast | >= 2 | MHz | 2.494 | 2.033 | 0.033 | slow_cold fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| pm_fast | >= 45 | deg | 55.2 | 53.9 | 8.9 | slow_cold fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| idd_fast | <= 800 | uA | 789.5 | 789.5 | 10.5 | tt fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| idd_lp | <= 100 | uA | 89.63 | 89.63 | 10.4 | tt fast_mode=0 | met | extracted, signoff run signoff/tsuba.toml |
| idd_off | <= 200 | nA |  | 11.83 | 188 | fast_hot | met | extracted, signoff run signoff/tsuba.toml |
| offset | >= -8 and <= 8 | mV | -2.741 | -2.741 | 5.26 | tt sample 5 | met | extracted, signoff run signoff/tsuba.toml |
| follow_tt | <= 2 | mV | 0.3111 | 0.3111 | 1.69 | tt | met | extracted, signoff run signoff/tsuba.toml |
| follow | <= 2 | mV | 0.3111 | 0.8961 | 1.1 | fast_hot | met | extracted, signoff run signoff/tsuba.toml |
| stable_outer | >= 45 | deg | 51.15 | 49.95 | 4.95 | slow_cold fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| stable_outer_gain | >= 10 | dB | 12.04 | 10.84 | 0.84 | fast_hot fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| stable_inner | >= 45 | deg | 60.4 | 60.06 | 15.1 | slow_cold fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| stable_inner_gain | >= 10 | dB | 11.48 | 11.12 | 1.12 | fast_hot fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| startup_fast | <= 3 | us | 0 | 0 | 3 | tt fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| startup_lp | <= 25 | us | 3.279 | 4.78 | 20.2 | slow_cold fast_mode=0 | met | extracted, signoff run signoff/tsuba.toml |
| model_wake | >= -15 and <= 15 | % | 3.211 | -9.883 | 5.12 | fast_hot | met | model, signoff run signoff/tsuba.toml |
| iq_accuracy | >= -25 and <= 25 | % | -12.74 | -16.54 | 8.46 | slow_cold sample 8 | stretch, met | extracted, signoff run signoff/tsuba.toml |
| thd_tt | <= -60 | dBc | -87.8 | -87.8 | 27.8 | tt | stretch, met | extracted, signoff run signoff/tsuba.toml |
| thd_model | <= -60 | dBc | -98.76 | -96.53 | 36.5 | fast_hot | stretch, met | model, signoff run signoff/tsuba.toml |
| wake_fast_top_supply | <= 3 | us |  | 1.656 | 1.34 | slow_cold fast_mode=1 vdd=5.5 | met | extracted, signoff run signoff/tsuba.toml |
| stable_inner_top_supply | >= 45 | deg |  | 55.11 | 10.1 | slow_cold fast_mode=1 vdd=5.5 | met | extracted, signoff run signoff/tsuba.toml |
| wake_dip | <= 50 | mV | 20.49 | 24.94 | 25.1 | fast_hot fast_mode=0 | met | extracted, signoff run signoff/tsuba.toml |
| wake_excursion | <= 50 | mV | 204.3 | 342.7 | -293 | fast_hot fast_mode=0 | missed, open | extracted, signoff run signoff/tsuba.toml |
| wake_well | <= 300 | mV | 163 | 205.4 | 94.6 | fast_hot fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| wake_low_fast | <= 3 | us | 0.8985 | 1.549 | 1.45 | slow_cold fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| wake_low_fast_mismatch | <= 3 | us |  | 1.851 | 1.15 | slow_cold fast_mode=1 sample 60 | met | extracted, signoff run signoff/tsuba.toml |
| wake_low_lp | <= 25 | us | 5.34 | 10.25 | 14.8 | slow_cold fast_mode=0 | met | extracted, signoff run signoff/tsuba.toml |
| wake_low_well | <= 300 | mV | 51.25 | 74.72 | 225 | fast_hot fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| follow_well | <= 300 | mV | 149.5 | 177.4 | 123 | fast_hot | met | extracted, signoff run signoff/tsuba.toml |
| step_settle_fast | <= 3 | us | 2.268 | 2.364 | 0.636 | slow_cold fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| step_settle_lp | <= 25 | us | 21.03 | 28.81 | -3.81 | slow_cold fast_mode=0 | missed, open | extracted, signoff run signoff/tsuba.toml |
| step_overshoot | <= 100 | mV | 215.7 | 493.9 | -394 | fast_hot fast_mode=0 | missed, open | extracted, signoff run signoff/tsuba.toml |
| step_error | <= 8 | mV | 0.3096 | 0.8962 | 7.1 | fast_hot fast_mode=0 | met | extracted, signoff run signoff/tsuba.toml |
| step_well | <= 300 | mV | 127.8 | 152.5 | 148 | fast_hot fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| slew_fast | >= 5 | V/us | 2.699 | 1.334 | -3.67 | slow_cold fast_mode=1 | missed, open | extracted, signoff run signoff/tsuba.toml |
| slew_lp | >= 1 | V/us | 0.1406 | 0.07763 | -0.922 | slow_cold fast_mode=0 | missed, open | extracted, signoff run signoff/tsuba.toml |
| small_overshoot | <= 25 | % | 91.66 | 105.5 | -80.5 | fast_hot fast_mode=0 | missed, open | extracted, signoff run signoff/tsuba.toml |
| recover_fast | <= 3 | us | 1.306 | 2.266 | 0.734 | slow_cold fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| recover_lp | <= 25 | us | 24.85 | 34.96 | -9.96 | slow_cold fast_mode=0 | missed, open | extracted, signoff run signoff/tsuba.toml |
| recover_error | <= 8 | mV | 0.3107 | 0.8963 | 7.1 | fast_hot fast_mode=0 | met | extracted, signoff run signoff/tsuba.toml |
| recover_well | <= 300 | mV | 128 | 151.8 | 148 | fast_hot fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| step_settle_fast_top_supply | <= 3 | us |  | 2.559 | 0.441 | slow_cold fast_mode=1 vdd=5.5 | met | extracted, signoff run signoff/tsuba.toml |
| step_settle_lp_top_supply | <= 25 | us |  | 32.59 | -7.59 | slow_cold fast_mode=0 vdd=5.5 | missed, open | extracted, signoff run signoff/tsuba.toml |
| slew_fast_top_supply | >= 5 | V/us |  | 1.913 | -3.09 | slow_cold fast_mode=1 vdd=5.5 | missed, open | extracted, signoff run signoff/tsuba.toml |
| slew_lp_top_supply | >= 1 | V/us |  | 0.09165 | -0.908 | slow_cold fast_mode=0 vdd=5.5 | missed, open | extracted, signoff run signoff/tsuba.toml |
| recover_fast_top_supply | <= 3 | us |  | 2.396 | 0.604 | slow_cold fast_mode=1 vdd=5.5 | met | extracted, signoff run signoff/tsuba.toml |
| recover_lp_top_supply | <= 25 | us |  | 37.89 | -12.9 | slow_cold fast_mode=0 vdd=5.5 | missed, open | extracted, signoff run signoff/tsuba.toml |
| recover_mirror | <= 300 | mV | 316.4 | 359.2 | -59.2 | fast_hot fast_mode=0 | missed, open | extracted, signoff run signoff/tsuba.toml |
| recover_ripple | <= 1.5 | mV | 0.06188 | 0.5196 | 0.98 | slow_cold fast_mode=0 | met | extracted, signoff run signoff/tsuba.toml |
| device_gate | <= 5.5 | V | 5.002 | 5.501 | -0.001 | fast_hot fast_mode=1 | missed, open | extracted, signoff run signoff/tsuba.toml |
| device_drain | <= 11 | V | 5.445 | 5.932 | 5.07 | fast_hot fast_mode=0 | met | extracted, signoff run signoff/tsuba.toml |
| stable_floor | >= 10 | dB | 18.15 | 16.91 | 6.91 | fast_hot fast_mode=0 | met | extracted, signoff run signoff/tsuba.toml |
| core_stable | >= 45 | deg | 88.98 | 66.34 | 21.3 | fast_hot fast_mode=0 | met | extracted, signoff run signoff/tsuba_core.toml |
<!-- end of results -->

wake_fast_top_supply and stable_inner_top_supply run at slow_cold with the supply at 5.5 V. They keep two faults that the crossed corners of `make crossed` found, and the misses that remain at those crossings stand in signoff/pending (doc/sweeps.md).

The fast-mode wake-up at the typical corner (`make wake`, extracted core):

![fast-mode wake-up](doc/wake_tt_fast.png)

## Modes

| en | fast | Mode | Bias per output | Compensation |
|---|---|---|---|---|
| 0 | x | power-down | 0 | clamps set, output high impedance |
| 1 | 1 | fast | 10 uA | fast capacitors |
| 1 | 0 | low power | 1 uA | low-power capacitors |

## Ports

| Port | Direction | Description |
|---|---|---|
| in | input | DAC voltage, 1.75 V to VDD - 1 V |
| out | output | buffered voltage, high impedance when powered down |
| en | input | 5 V CMOS enable, 1 = on |
| fast | input | 5 V CMOS mode, 1 = fast, 0 = low power |
| vdd, vss | supply | 4.5 V to 5.5 V |

## Files

| Path | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block: tsuba_bias, tsuba_ota, tsuba_amp, tsuba_stage, tsuba_core, and the levels tsuba_loops and tsuba |
| benches/ | ngspice testbenches of the whole buffer, one a figure group |
| benches/blocks/ | testbenches of tsuba_bias, tsuba_ota and tsuba_amp alone, and of the floor on mpu in the whole buffer on its schematic (core.toml), with their own configurations |
| benches/crossed/ | the crossed corners and the configurations that run the block and buffer testbenches at them |
| layout/ | the Magic scripts that draw tsuba_core from the PDK's device generators and extract it |
| model/ | the model of errors and noise (tsuba_model.py) and its testbench, which simulates the blocks, computes the figures and runs the transistor wake-up (characterise.py) |
| scripts/ | settling, loop-margin, distortion and noise measurements read from the testbench data, the merge of the extracted netlist, and the plots |
| signoff/ | the sign-off configuration, the locked limits and the list of open rows |
| doc/ | the datasheet, the design review, the failure log, the recorded sweeps and the plots |

## Layout

tsuba_core is drawn by layout/tsuba_core.tcl, which Magic runs in batch (`make layout`) into build/layout/tsuba_core.gds. Every device comes from the PDK's own generators, and the sizes come from the table at the top of the script, which follows spice/tsuba_amp.spice and spice/tsuba_stage.spice. A resize is an edit of that table, and the placement follows from the sizes. The devices stand in four rows with the resistors in a fifth, and the 68 MIM units of at most 30 um fill the rows above. Each row has a channel of metal3 tracks above it, one a net, and every net has a metal2 spine on the left that joins its tracks and carries its label. Drive and outer_zero run between vdd and vss on every channel, because the OTA drives them through about 70 Mohm. In each channel vdd, outer_zero, drive and vss take the lowest tracks, and the other nets follow in the order of their number of stubs in the row, so that the nets with the most gates and drains, drive among them, have the shortest stubs. Nodes that rest on a rail behind a weak hold, listed in the script, have a vss line on each side of their spine and of their tracks. vss_out, the drain of mpd, is a net and port of its own, joined to vss in tsuba, so that the testbenches measure the quiescent current through it.

mpd and mmir share one n-well tied to out with the other PMOS whose body is out. mmir sits at the centre of the mpd units, with a dummy at each end, and the amp's input pair is drawn ABBA with dummies, every finger on its own diffusion.

![tsuba_core layout](doc/tsuba_core_layout.png)

signoff/tsuba_core.toml judges the drawn core: DRC in KLayout's deck and Magic's full rules, LVS, and core_stable, the inner-loop phase margin of the extracted core alone (benches/core_loop.sp). signoff/tsuba.toml gives tsuba_core its layout, so every row of the whole buffer runs on the extraction. `make layout-png` redraws the picture.

The netlist that the rows simulate is build/layout/tsuba_core.spice, which `make layout` also writes. layout/extract.tcl flattens the core and extracts it with Magic, capacitance only, and scripts/merge_devices.py merges the parallel units of one size into one instance with m. Each net keeps its junction areas and wiring capacitance, so the rows read as on signoff's own extraction, and ngspice reads 189 instances instead of 722, which makes each run of the whole buffer three to four times faster. signoff matches this netlist against the schematic before it simulates it.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, Magic, netgen and KLayout, and the SKY130 PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. Planted faults (tests/faults/) check that the sign-off catches a ratio slip in the bias (row idd_fast), a halved tail of the OTA, which moves the model's gm1, slew and bandwidth (row ugb_fast), a fall detector of the OTA that was given the rise detector's reference, so its slew boost runs at the working point and the fast-mode loop rings after every step (row step_settle_fast_top_supply), the hold on arm given late instead of late_b, so that the buffer is released at the enable edge before the bias has started (row wake_dip), and a contact left out of the layout script (LVS). Every row that is not met yet, and every part not built yet, stands in signoff/pending with its reason, and `make test` prints the list.

### CPU time

CI must finish within two hours on a machine of two cores, so the whole of `.ci/run` is held within 120 CPU-minutes of user and system time, which the script prints on its last line. The CI run on a clean clone of b6368c3 with an empty HOME took 71 CPU-minutes (4218 s of user and 66 s of system time) and 805 s of wall time on eight cores. The CI run on 75252be, with the rows of the second revision on signoff's own extraction, took 136 CPU-minutes here and 164 on the CI machine. Most of the cut comes from the extracted netlist with its parallel units merged (section Layout), which ngspice reads and evaluates three to four times faster, and the rest from wake_way, which now wakes one buffer three times, and the planted fault ota_fall_reference, which now needs one settle run instead of six. doc/failures.md lists the cuts that were tried and not kept.

The table gives the time of each testbench's runs in that CI run, taken from its run folders, with up to eight runs sharing the machine. Each ngspice run uses one thread. The model is one command bench per corner, whose decks run two at a time, so its CPU time is up to twice the time given.

| Testbench | Runs | All runs (s) | Slowest run (s) |
|---|---|---|---|
| model | 3 | 641 | 302 (tt) |
| recover | 8 | 321 | 55 (slow_cold, low power) |
| loop_outer | 6 | 309 | 74 (slow_cold, low power) |
| iq_ratio | 30 | 282 | 13 |
| settle | 8 | 244 | 44 (slow_cold, low power) |
| stress | 6 | 221 | 38 (slow_cold, fast) |
| offset | 20 | 218 | 13 |
| loop_inner | 7 | 207 | 34 (slow_cold, fast, 5.5 V) |
| wake_way | 6 | 198 | 37 (tt, low power) |
| small | 6 | 158 | 34 (slow_cold, low power) |
| follow | 3 | 153 | 54 (slow_cold) |
| start | 6 | 121 | 26 (fast_hot, low power) |
| wake_low | 6 | 106 | 20 (fast_hot, low power) |
| wake | 7 | 98 | 18 (slow_cold, fast, 5.5 V) |
| thd | 1 | 73 | 73 (tt) |
| supply, supply_off | 3 | 25 | 13 (fast_hot) |
| planted faults | 11 | 267 | 52 (ota_tail_units, loop_outer at slow_cold) |

ngspice's KLU solver (`.options klu`) ran a recover run 5 % faster and a loop_outer run several times slower in a trial, and it is not used.

## Use

Two commands do all of the set-up on a fresh machine. The first runs the fast-mode wake-up at the typical corner and writes its plot. The second runs the unit tests of the measurements, then `signoff run` on every configuration in signoff/, then prints signoff/pending.

```
make wake
make test
```

`make layout` draws the core, and `make loop` plots the outer-loop return ratio at the typical corner. `make model` runs the model at every corner and plots its THD over the corners, and `make noise` plots the output noise and the supply rejection at the typical corner. `make blocks` runs every block testbench at the typical corner. `make sweeps` runs the longer records kept in doc/sweeps.md: 300 offset samples, wake-up with mismatch, the drive bound's hold with mismatch at slow_cold (`make recover-mismatch`), overload at every corner, the 10 mV step cross-check of the loop margins, and the supply current of each block and at every corner (`make supply-table`), which the datasheet gives. `make crossed` runs the shortest testbench of each block at eight crossings of process, supply, temperature and passives that the locked corners do not pair (benches/crossed/corners.toml), and doc/sweeps.md keeps its results, misses included. A single testbench of the whole buffer runs with `signoff sim signoff/tsuba.toml BENCH --corner tt`.
