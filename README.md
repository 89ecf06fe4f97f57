# tsuba

tsuba is a two-speed class-AB output buffer for the 5 V DAC of a microcontroller, on the SKY130 5 V devices. It is a unity-gain follower that drives a pin loaded with 1 kohm to mid-supply in parallel with 200 pF, over an output range of 1.75 V to VDD - 1 V, from 4.5 V to 5.5 V and -40 C to 85 C. Firmware enables it for each conversion and powers it down in between, so its wake-up time and supply current are the figures that matter. Powered down, the output is high impedance and the load holds it at mid-supply. The fast mode wakes within 3 us. The low-power mode runs every current at a tenth.

The output stage is an all-PMOS floating current mirror (Aliahmad, High Voltage Circuits for Short Loop SLICs, section 4.7). A common-source pull-up mpu and a source-follower pull-down mpd are joined by the diode-connected mirror device mmir. An internal two-stage Miller amplifier drives mpu until the mirror node equals the output, so the quiescent current is the mpd to mmir aspect ratio (30) times the current in mmir. A folded-cascode OTA closes the outer loop from the input to the output through mgain and mbypass.

```
             +--------+ ibias_ota +-------+ drive  +--------------------------------+
  en ------->|        |---------->|  OTA  |------->| tsuba_core                     |
  fast ----->|  bias  |- ibias_amp ----------------->  stage: mgain mbypass mmir     |--> out
             |        |- ibias_ref ----------------->         mref mpu mpd C_outer   |
             +--------+           +-^---^-+        |  amp: inp = out, inn = mirror  |
                                    |   |          +--------+---------------^-------+
                            in -----+   +- fb_outer     amp_out ---------> pu_gate
```

## Results

Figures of the CI run of `make test`, which runs `signoff run signoff/tsuba.toml` and `signoff run signoff/tsuba_core.toml`. Every row of the whole buffer simulates tsuba_core as extracted from its layout, with tsuba_bias and tsuba_ota as schematics, and core_stable simulates the extracted core alone. The last column gives each figure's source (extracted or model) and the run that made it. The script takes the source from the configuration, because the label that signoff itself writes reads schematic for the rows of the whole buffer although each run's cells file holds tsuba_core extracted by Magic (a tool row in signoff/pending). Typical is the worst value at tt (5.0 V, 27 C) over both modes and the mismatch samples, and worst is the worst over tt, slow_cold (ss, 4.5 V, -40 C) and fast_hot (ff, 5.5 V, 85 C). Margin is the distance of the worst value inside its limit, in the row's unit, and is negative where the limit is missed. model_wake and thd_model come from the Python model (doc/model.md), whose testbench model takes its parameters from block simulations on the same extracted core and compares its wake-up with its own transistor run. Rows marked open stand in signoff/pending with their reasons. The startup rows count from the end of a 100 us supply ramp, so 0 us means that the output was already within 1.5 mV of its final value when the ramp ended. The table is written by `python3 scripts/results_table.py --readme README.md` after both runs.

<!-- results: written by scripts/results_table.py from the values.csv of the last signoff runs -->
| Row | Limit | Unit | Typical (tt) | Worst | Margin | Where | Status | Source and run |
|---|---|---|---|---|---|---|---|---|
| wake_fast | <= 3 | us | 1.507 | 2.106 | 0.894 | slow_cold fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| wake_lp | <= 25 | us | 20.16 | 23.84 | 1.16 | slow_cold fast_mode=0 | met | extracted, signoff run signoff/tsuba.toml |
| ugb_fast | >= 2 | MHz | 2.481 | 2.02 | 0.02 | slow_cold fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| pm_fast | >= 45 | deg | 57.56 | 54.57 | 9.57 | fast_hot fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| idd_fast | <= 800 | uA | 767.5 | 767.5 | 32.5 | tt fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| idd_lp | <= 100 | uA | 86.31 | 86.31 | 13.7 | tt fast_mode=0 | met | extracted, signoff run signoff/tsuba.toml |
| idd_off | <= 200 | nA |  | 5.54 | 194 | fast_hot | met | extracted, signoff run signoff/tsuba.toml |
| offset | >= -8 and <= 8 | mV | 3.163 | 3.163 | 4.84 | tt sample 6 | met | extracted, signoff run signoff/tsuba.toml |
| follow_tt | <= 2 | mV | 0.3037 | 0.3037 | 1.7 | tt | met | extracted, signoff run signoff/tsuba.toml |
| follow | <= 2 | mV | 0.3037 | 0.8569 | 1.14 | fast_hot | met | extracted, signoff run signoff/tsuba.toml |
| stable_outer | >= 45 | deg | 52.27 | 50.22 | 5.22 | slow_cold fast_mode=0 | met | extracted, signoff run signoff/tsuba.toml |
| stable_outer_gain | >= 10 | dB | 11.18 | 10.08 | 0.08 | fast_hot fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| stable_inner | >= 45 | deg | 54.28 | 53.17 | 8.17 | slow_cold fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| stable_inner_gain | >= 10 | dB | 10.51 | 10.12 | 0.12 | fast_hot fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| startup_fast | <= 3 | us | 0 | 0 | 3 | tt fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| startup_lp | <= 25 | us | 3.093 | 4.408 | 20.6 | slow_cold fast_mode=0 | met | extracted, signoff run signoff/tsuba.toml |
| model_wake | >= -15 and <= 15 | % | -7.964 | -7.964 | 7.04 | tt | met | model, signoff run signoff/tsuba.toml |
| iq_accuracy | >= -25 and <= 25 | % | -13.48 | -17.48 | 7.52 | slow_cold sample 6 | stretch, met | extracted, signoff run signoff/tsuba.toml |
| thd_tt | <= -60 | dBc | -84.59 | -84.59 | 24.6 | tt | stretch, met | extracted, signoff run signoff/tsuba.toml |
| thd_model | <= -60 | dBc | -103.7 | -97.89 | 37.9 | fast_hot | stretch, met | model, signoff run signoff/tsuba.toml |
| wake_dip | <= 50 | mV | 19.12 | 23.37 | 26.6 | fast_hot fast_mode=0 | met | extracted, signoff run signoff/tsuba.toml |
| wake_excursion | <= 50 | mV | 83.89 | 106.6 | -56.6 | slow_cold fast_mode=0 | missed, open | extracted, signoff run signoff/tsuba.toml |
| wake_well | <= 300 | mV | 168.6 | 208.5 | 91.5 | fast_hot fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| wake_low_fast | <= 3 | us | 1.142 | 1.615 | 1.39 | slow_cold fast_mode=1 | met | extracted, signoff run signoff/tsuba.toml |
| wake_low_lp | <= 25 | us | 11.66 | 13.57 | 11.4 | slow_cold fast_mode=0 | met | extracted, signoff run signoff/tsuba.toml |
| wake_low_well | <= 300 | mV | 82.94 | 101.7 | 198 | fast_hot fast_mode=0 | met | extracted, signoff run signoff/tsuba.toml |
| follow_well | <= 300 | mV | 175.5 | 208.5 | 91.5 | fast_hot | met | extracted, signoff run signoff/tsuba.toml |
| core_stable | >= 45 | deg | 81.87 | 58.63 | 13.6 | fast_hot fast_mode=0 | met | extracted, signoff run signoff/tsuba_core.toml |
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
| benches/blocks/ | testbenches of tsuba_bias, tsuba_ota and tsuba_amp alone, with their own configurations |
| benches/crossed/ | the crossed corners and the configurations that run the block and buffer testbenches at them |
| layout/ | the Magic script that draws tsuba_core from the PDK's device generators |
| model/ | the model of errors and noise (tsuba_model.py) and its testbench, which simulates the blocks, computes the figures and runs the transistor wake-up (characterise.py) |
| scripts/ | settling, loop-margin, distortion and noise measurements read from the testbench data, and the plots |
| signoff/ | the sign-off configuration, the locked limits and the list of open rows |
| doc/ | the datasheet, the design review, the failure log, the recorded sweeps and the plots |

## Layout

tsuba_core is drawn by layout/tsuba_core.tcl, which Magic runs in batch (`make layout`) into build/layout/tsuba_core.gds. Every device comes from the PDK's own generators, and the sizes come from the table at the top of the script, which follows spice/tsuba_amp.spice and spice/tsuba_stage.spice. A resize is an edit of that table, and the placement follows from the sizes. The devices stand in four rows with the resistors in a fifth, and the 68 MIM units of at most 30 um fill the rows above. Each row has a channel of metal3 tracks above it, one a net, and every net has a metal2 spine on the left that joins its tracks and carries its label. Drive and outer_zero run between vdd and vss on every channel, because the OTA drives them through about 70 Mohm. vss_out, the drain of mpd, is a net and port of its own, joined to vss in tsuba, so that the testbenches measure the quiescent current through it.

mpd and mmir share one n-well tied to out with the other PMOS whose body is out. mmir sits at the centre of the mpd units, with a dummy at each end, and the amp's input pair is drawn ABBA with dummies, every finger on its own diffusion.

![tsuba_core layout](doc/tsuba_core_layout.png)

signoff/tsuba_core.toml judges the drawn core: DRC in KLayout's deck and Magic's full rules, LVS, and core_stable, the inner-loop phase margin of the extracted core alone (benches/core_loop.sp). signoff/tsuba.toml gives tsuba_core its layout, so every row of the whole buffer runs on the extraction. `make layout-png` redraws the picture.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, Magic, netgen and KLayout, and the SKY130 PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. Planted faults (tests/faults/) check that the sign-off catches a ratio slip in the bias (row idd_fast), a halved tail of the OTA, which moves the model's gm1, slew and bandwidth (row ugb_fast), and a contact left out of the layout script (LVS). Every row that is not met yet, and every part not built yet, stands in signoff/pending with its reason, and `make test` prints the list. On 8 cores `.ci/run` took 1727 s on b953e46 and 1896 s (32 minutes) on 3b98a16, so it stands at or just above the aim of 30 minutes, which signoff/pending records.

## Use

Two commands do all of the set-up on a fresh machine. The first runs the fast-mode wake-up at the typical corner and writes its plot. The second runs the unit tests of the measurements, then `signoff run` on every configuration in signoff/, then prints signoff/pending.

```
make wake
make test
```

`make layout` draws the core, and `make loop` plots the outer-loop return ratio at the typical corner. `make model` runs the model at every corner and plots its THD over the corners, and `make noise` plots the output noise and the supply rejection at the typical corner. `make blocks` runs every block testbench at the typical corner. `make sweeps` runs the longer records kept in doc/sweeps.md: 300 offset samples, wake-up with mismatch, overload at every corner, the 10 mV step cross-check of the loop margins, and the supply current of each block and at every corner (`make supply-table`), which the datasheet gives. `make crossed` runs the shortest testbench of each block at eight crossings of process, supply, temperature and passives that the locked corners do not pair (benches/crossed/corners.toml), and doc/sweeps.md keeps its results, misses included. A single testbench of the whole buffer runs with `signoff sim signoff/tsuba.toml BENCH --corner tt`.
