# Recorded sweeps

Runs too long for CI are make targets, and their last results are kept here. Every figure in the sections before the crossed corners is from the schematic in ngspice, except the wake-up and the drive bound with mismatch, which name the extracted core that they ran on. The other records were made on the first circuit, before the mirror pair was lengthened, the release was changed and the core was drawn, and they have not been run again since. `make sweeps` now runs them on the extracted core.

## Offset, 300 samples (`make offset300`)

Mismatch samples at tt with fixed seeds. Each sample wakes the buffer in each mode with the input at mid-supply, then steps the input to 2.0 V, where the load sinks 0.5 mA, and reads out - in averaged over the settled end of each level. The table is printed by scripts/offset_sigma.py. It was made when the testbench still woke the buffer once for each level and read a single time point, and it has not been run again since.

| Case | Samples | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) |
|---|---|---|---|---|---|
| fast, mid-supply | 300 | 0.108 | 1.161 | -3.056 | 3.589 |
| fast, 2.0 V | 300 | 0.118 | 1.171 | -3.067 | 3.625 |
| low power, mid-supply | 300 | 0.318 | 1.272 | -3.034 | 4.173 |
| low power, 2.0 V | 300 | 0.331 | 1.286 | -3.047 | 4.238 |

Both sigmas are below the 2 mV that the plan allows, and every one of the 1,200 values lies within the specification's 8 mV.

## Wake-up with mismatch (`make wake-mismatch`)

20 samples at tt, input at VDD - 1 V (wake) and at 1.75 V (wake_low), on the extracted core of 53fdb60. It covers the amp's offset while its inputs are joined during the interlock. The target runs the testbenches' own mode, fast, because `signoff sim` judges every row of a testbench at the mode that `--at` forces, so a low-power run reads as a miss of the fast-mode row.

| Testbench | Settling (us) | Dip below the start (mV) | Rise of mirror and pd_gate above out (mV) |
|---|---|---|---|
| wake | 0.83 to 1.14 | 19.9 to 21.3 | 160 to 170 |
| wake_low | 0.86 to 1.06 | | 49 to 55 |

64 samples in fast mode at the other corners (`signoff sim signoff/tsuba.toml wake_low --samples 64 --at fast_mode=1`, and the same for wake), on the extracted core, before and after the floor's sink moved from `later` to en. The row wake_low_fast_mismatch holds the first line to 3 us in every sample.

| Testbench | Corner | Settling on 19cec3e (us) | Settling on 53fdb60 (us) |
|---|---|---|---|
| wake_low | slow_cold | 1.17 to 4.07, 5 samples over 3 us | 1.14 to 1.85 |
| wake_low | fast_hot | 0.65 to 1.65 | 0.65 to 1.62 |
| wake | slow_cold | 1.11 to 2.39 | 1.13 to 2.14 |

## Drive bound with mismatch (`make recover-mismatch`)

10 samples of testbench recover at slow_cold in fast mode, with the supply at 4.5 V and at 5.5 V, on the extracted core of 62bb886 with mult set on its merged devices. The bound has the least current to spare over the OTA's there. The table gives the slowest recovery of each sample, which in every sample is the return from 0 V to VDD - 1 V. The nominal runs read 2.13 us and 2.57 us. In sample 5 at 5.5 V drive ran to 5.15 V while the input sat at 0 V (working level 4.11 V), so the six fast-mode units of the split clamp lost their hold there (signoff/pending, recover_mismatch). The same samples on the twenty units of the circuit before, run on a netlist without mult and so with a wider spread, held drive at 4.32 V in sample 5 and read 2.08 us to 2.74 us at 5.5 V.

| Sample | 4.5 V (us) | 5.5 V (us) |
|---|---|---|
| 1 | 1.58 | 2.23 |
| 2 | 1.88 | 2.42 |
| 3 | 2.25 | 2.68 |
| 4 | 2.10 | 2.45 |
| 5 | 2.26 | 2.98 |
| 6 | 2.02 | 2.57 |
| 7 | 1.80 | 2.57 |
| 8 | 1.96 | 2.58 |
| 9 | 1.77 | 2.42 |
| 10 | 1.91 | 2.56 |

## Overload (`make overload`)

The input is taken to vdd for 20 us, above the output range, and then back to mid-supply. Recovery is the time from the return to within 1.5 mV of the final value. The rise of mirror and pd_gate above out is the largest over the whole run, and the well clamp holds it well below the 0.3 V rule.

| Corner | Fast: recovery (us) | Fast: rise (mV) | Low power: recovery (us) | Low power: rise (mV) |
|---|---|---|---|---|
| tt | 1.94 | 112 | 19.4 | 101 |
| slow_cold | 3.13 | 101 | 21.3 | 74 |
| fast_hot | 1.18 | 132 | 16.2 | 126 |

## Step cross-check of the loop margins (`make crosscheck`)

A 10 mV input step at the three levels of the inner-loop rows, at tt. The overshoot follows the outer loop, whose phase margin at nearby levels is 55 degrees (mid-supply), 50 degrees (where the load sinks the quiescent current) and 62 degrees (VDD - 1 V) in fast mode. A second-order loop with those margins overshoots by about 15 %, 19 % and 8 %. No extra ringing from the inner loop is seen at any level.

| Level | Fast overshoot (%) | Low-power overshoot (%) |
|---|---|---|
| mid-supply | 14.6 | 19.3 |
| half the quiescent current sunk | 19.5 | 20.4 |
| VDD - 1 V | 4.3 | 7.1 |

## Crossed corners (`make crossed`)

The locked corners pair the slow process with cold, low supply and high resistors and capacitors, and the fast process with hot, high supply and low ones. The shortest testbench of each block was run once more at eight crossings that the specification's ranges allow (benches/crossed/corners.toml), outside CI:

| Corner | Process | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 4.5 | 85 | high |
| ss_cold_high | ss | 5.5 | -40 | high |
| ff_hot_low | ff | 4.5 | 85 | low |
| ff_cold_high | ff | 5.5 | -40 | low |
| ss_passives_low | ss | 4.5 | -40 | low |
| ff_passives_high | ff | 5.5 | 85 | high |
| sf_cold_low | sf | 4.5 | -40 | typical |
| fs_cold_low | fs | 4.5 | -40 | typical |

The blocks alone, on their own testbenches (schematic, with a fixed 10 uA bias except in bias_op and bias_wake; core_loop on the extracted core):

| Corner | Bias reference (uA) | Bias settling (us) | OTA gm1 (uS) | OTA unity gain (MHz) | Amp PM mid / VDD - 1 V (deg) | core_loop PM fast / low (deg) |
|---|---|---|---|---|---|---|
| ss_hot | 10.39 | 0.175 | 87.0 | 2.25 | 118 / 104 | 95.0 / 91.0 |
| ss_cold_high | 6.55 | 0.161 | 136.0 | 3.53 | 123 / 113 | 78.0 / 65.0 |
| ff_hot_low | 15.83 | 0.141 | 82.1 | 2.12 | 104 / 94 | 87.2 / 61.0 |
| ff_cold_high | 9.75 | 0.138 | 123.7 | 3.19 | 106 / 99 | 85.0 / 73.6 |
| ss_passives_low | 10.08 | 0.144 | 126.2 | 3.27 | 116 / 99 | 89.7 / 74.8 |
| ff_passives_high | 10.03 | 0.172 | 84.2 | 2.18 | 111 / 104 | 95.1 / 85.4 |
| sf_cold_low | 7.46 | 0.156 | 119.2 | 3.09 | 126 / 107 | 90.8 / 80.2 |
| fs_cold_low | 7.50 | 0.154 | 118.6 | 3.07 | 118 / 107 | 94.3 / 79.6 |

The bias starts at every crossing. Its reference spans 6.5 to 15.8 uA, against 6.3 to 16.3 uA over the locked corners. The amp's testbench amp_ac also reads a level at 1.75 V, where the amp as a follower puts its own output at 1.75 V. pu_gate never goes there in the buffer, and that level reads 2.5 degrees at ss_cold_high and 40.8 degrees at sf_cold_low. The inner loop of the buffer is judged by loop_inner and core_loop instead.

The whole buffer, extracted core, worst value over the output levels of each testbench:

| Corner | Wake fast (us) | Wake low power (us) | Power-up low power (us) | ugb fast (MHz) | Outer PM fast / low (deg) | Outer GM fast / low (dB) | Inner PM fast / low (deg) | Inner GM fast / low (dB) | Quiescent error (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 1.42 | 24.2 | 4.2 | 1.90 | 57.4 / 54.6 | 12.4 / 20.0 | 65.0 / 78.7 | 10.5 / 19.7 | -18.4 to -1.1 |
| ss_cold_high | 1.98 | 26.7 | 4.0 | 2.14 | 53.3 / 51.3 | 11.4 / 17.3 | 47.9 / 66.6 | 10.1 / 19.7 | -20.8 to 7.2 |
| ff_hot_low | 0.85 | 15.4 | 1.6 | 3.11 | 49.6 / 55.3 | 10.3 / 14.7 | 58.0 / 67.0 | 10.8 / 21.2 | -17.3 to -3.4 |
| ff_cold_high | 1.15 | 19.1 | 2.3 | 3.35 | 43.5 / 51.5 | 8.8 / 12.4 | 40.0 / 54.1 | 9.8 / 20.7 | -18.8 to 5.4 |
| ss_passives_low | 1.15 | 15.8 | 2.5 | 3.23 | 42.4 / 50.5 | 8.7 / 10.6 | 42.4 / 48.1 | 10.1 / 24.2 | -22.8 to -0.4 |
| ff_passives_high | 1.67 | 26.4 | 2.7 | 1.96 | 58.8 / 56.0 | 12.1 / 20.3 | 59.8 / 75.3 | 10.0 / 16.8 | -14.1 to 4.5 |
| sf_cold_low | 1.31 | 20.1 | 3.5 | 2.47 | 46.1 / 50.0 | 10.6 / 13.2 | 47.2 / 56.6 | 10.9 / 23.1 | -24.0 to 1.6 |
| fs_cold_low | 1.46 | 23.4 | 3.4 | 2.51 | 47.6 / 50.7 | 11.1 / 13.6 | 50.1 / 59.0 | 11.2 / 22.3 | -21.7 to 4.0 |

The first run found two faults, both at ss_cold_high, and both are fixed (doc/failures.md). The amp stayed at its low-power width in fast mode, which gave 25.8 degrees of outer and 33.1 degrees of inner phase margin at VDD - 1 V. Once it was wide, the drive floor let drive wind 1.67 V below its working level and the fast wake-up took 3.80 us. The rows wake_fast_top_supply and stable_inner_top_supply of signoff/tsuba.toml keep both cases at slow_cold with the supply at 5.5 V. The misses that remain stand in signoff/pending:

- ugb_fast is 1.90 MHz at ss_hot and 1.96 MHz at ff_passives_high. At a given current gm1 falls with temperature, while the bias current follows the resistor, so the hot end with resistors and capacitors high gives the lowest crossover.
- At -40 C with resistors and capacitors low, the fast crossover reaches 3.2 to 4.3 MHz, and at VDD - 1 V the outer loop reads 42.4 degrees and 8.7 dB (ss_passives_low) and the inner loop 40.0 degrees and 9.8 dB (ff_cold_high). The fast crossover spans 1.90 to 4.31 MHz over the crossings, against 2.02 to 3.66 MHz over the locked corners, and no single scaling of gm1 or C_outer holds both ends.
- wake_lp is 26.7 us at ss_cold_high and 26.4 us at ff_passives_high. The low-power slew, three times ibias into 19 pF, is slowest with the resistor high, and at 5.5 V the output travels 1.75 V.

`make crossed` also runs the two rows at 5.5 V at every crossing. stable_inner_top_supply reads 39.1 degrees at ss_passives_low with the supply at 5.5 V, the same miss of the inner loop at the cold end with low passives.

## Testbenches before and after the cuts of CI time

The testbenches of CI were shortened so that the whole of `.ci/run` fits in 120 CPU-minutes on two cores. What a row judges is unchanged, and no row, corner, mismatch sample, output level or mode was dropped. The cuts are these:

- ngspice holds its time step at the print step unless a largest step is given, so the settled parts of every transient ran at the print step, 2 to 20 ns. The wake-up testbenches (wake, wake_low and wake_way) now allow five print steps, start 100 ns while the supply ramps over its unchanged 100 us, follow and iq_ratio 50 ns, supply a two-hundredth of the run and thd 40 ns. The truncation-error control still shortens the step wherever the waveform moves.
- offset wakes the buffer once per mode at mid-supply and steps the input to 2.0 V after 8 us (fast) or 40 us (low power), instead of waking it four times.
- With the larger steps a single time point of a settled waveform rings by up to 2 % in current and 0.15 mV in offset, so offset, iq_ratio and the settled errors of follow now average over the last 1 us, 5 us or 0.5 us of each level. On the same run the averages agree within 0.5 uV and 0.01 % whatever the largest step, and they are compared below with the single points of the earlier testbench.
- supply averages the low-power current over 70 to 80 us of an 80 us run instead of 70 to 100 us of a 100 us run. The current falls by about 0.03 % between the two windows.
- thd runs two periods after the wake-up and analyses the last one, in place of five and four. Both give -84.58 dBc at tt.
- The loop testbenches, and the loop and noise decks of the model, take each operating point from a ramped-supply transient whose step may now grow to 100 ns (fast) or 200 ns (low power), where it was held at 20 ns. In fast mode the ramp is 20 us and the hold 20 us, where the low-power mode keeps 50 us and 50 us because its output slews at a tenth of the fast rate.
- The model's start deck allows five print steps.

The figures of each changed testbench before (e22351e) and after, from `signoff sim signoff/tsuba.toml BENCH --corner tt,slow_cold` on the extracted core, with samples 1 and 2 of offset and iq_ratio. The four offsets of a sample are fast at mid-supply and at 2.0 V, then low power at both levels. Lists of loop figures follow the output levels of the testbench.

| Testbench | Run | Figure | Before | After |
|---|---|---|---|---|
| wake | slow_cold fast_mode=0 | settle_us | 24.82 | 24.91 |
| wake | slow_cold fast_mode=0 | dip_mv | 10.9 | 10.73 |
| wake | slow_cold fast_mode=0 | well_mv | 93.75 | 93.89 |
| wake | slow_cold fast_mode=1 | settle_us | 1.722 | 1.725 |
| wake | slow_cold fast_mode=1 | dip_mv | 15.79 | 15.69 |
| wake | slow_cold fast_mode=1 | well_mv | 129.6 | 130.1 |
| wake | slow_cold fast_mode=1 vdd=5.5 | settle_us | 1.976 | 1.975 |
| wake | slow_cold fast_mode=1 vdd=5.5 | dip_mv | 15.71 | 15.6 |
| wake | slow_cold fast_mode=1 vdd=5.5 | well_mv | 125.7 | 127.2 |
| wake | tt fast_mode=0 | settle_us | 20.91 | 20.82 |
| wake | tt fast_mode=0 | dip_mv | 16.15 | 16.16 |
| wake | tt fast_mode=0 | well_mv | 120.3 | 120.9 |
| wake | tt fast_mode=1 | settle_us | 1.267 | 1.269 |
| wake | tt fast_mode=1 | dip_mv | 18.78 | 18.71 |
| wake | tt fast_mode=1 | well_mv | 160.3 | 160.3 |
| wake | tt fast_mode=1 vdd=5.5 | settle_us | 1.343 | 1.344 |
| wake | tt fast_mode=1 vdd=5.5 | dip_mv | 18.84 | 18.8 |
| wake | tt fast_mode=1 vdd=5.5 | well_mv | 162 | 162 |
| wake_low | slow_cold fast_mode=0 | settle_us | 13.77 | 13.76 |
| wake_low | slow_cold fast_mode=0 | well_mv | 63.03 | 61.55 |
| wake_low | slow_cold fast_mode=1 | settle_us | 1.642 | 1.644 |
| wake_low | slow_cold fast_mode=1 | well_mv | 39.58 | 39.53 |
| wake_low | tt fast_mode=0 | settle_us | 11.82 | 11.82 |
| wake_low | tt fast_mode=0 | well_mv | 82.9 | 82.7 |
| wake_low | tt fast_mode=1 | settle_us | 1.172 | 1.179 |
| wake_low | tt fast_mode=1 | well_mv | 60.34 | 59.62 |
| wake_way | slow_cold fast_mode=0 | excursion_mv | 101.5 | 100.4 |
| wake_way | slow_cold fast_mode=1 | excursion_mv | 76.32 | 78.73 |
| wake_way | tt fast_mode=0 | excursion_mv | 79.1 | 78.29 |
| wake_way | tt fast_mode=1 | excursion_mv | 39.68 | 39.54 |
| start | slow_cold fast_mode=0 | settle_us | 4.409 | 4.417 |
| start | slow_cold fast_mode=0 | well_mv | 12.84 | 12.86 |
| start | slow_cold fast_mode=1 | settle_us | 0 | 0 |
| start | slow_cold fast_mode=1 | well_mv | 0.7422 | 0.7416 |
| start | tt fast_mode=0 | settle_us | 3.096 | 3.113 |
| start | tt fast_mode=0 | well_mv | 8.967 | 8.981 |
| start | tt fast_mode=1 | settle_us | 0 | 0 |
| start | tt fast_mode=1 | well_mv | 0.8497 | 0.8501 |
| follow | slow_cold | error_mv | 0.2176 | 0.2176 |
| follow | slow_cold | mode_step_mv | 256.3 | 240.3 |
| follow | slow_cold | mode_settle_us | 7.488 | 7.49 |
| follow | slow_cold | well_mv | 124.3 | 124.3 |
| follow | tt | error_mv | 0.3037 | 0.3038 |
| follow | tt | mode_step_mv | 361.3 | 358.2 |
| follow | tt | mode_settle_us | 6.066 | 6.07 |
| follow | tt | well_mv | 160.7 | 160.7 |
| supply | slow_cold fast_mode=0 | idd_ua | 56.34 | 56.39 |
| supply | slow_cold fast_mode=1 | idd_ua | 462.7 | 462.7 |
| supply | tt fast_mode=0 | idd_ua | 86.49 | 86.5 |
| supply | tt fast_mode=1 | idd_ua | 764.5 | 764.5 |
| iq_ratio | slow_cold sample 1 | error_pct | -10.45 | -10.18 |
| iq_ratio | slow_cold sample 2 | error_pct | -9.689 | -9.924 |
| iq_ratio | tt sample 1 | error_pct | -8.408 | -8.329 |
| iq_ratio | tt sample 2 | error_pct | -7.327 | -7.841 |
| offset | slow_cold sample 1 | vos_mv | -0.8974, -0.9276, -1.054, -1.031 | -0.9193, -0.9265, -1.023, -1.037 |
| offset | slow_cold sample 2 | vos_mv | -0.5809, -0.5485, -0.144, -0.1579 | -0.5597, -0.552, -0.1743, -0.1633 |
| offset | tt sample 1 | vos_mv | -0.8887, -0.9148, -0.9158, -0.956 | -0.9091, -0.9164, -0.9379, -0.9543 |
| offset | tt sample 2 | vos_mv | -0.4992, -0.4594, -0.03987, 0.006458 | -0.4802, -0.4613, -0.01784, 0.004417 |
| thd | slow_cold | thd_dbc | -84.2 | -84.2 |
| thd | tt | thd_dbc | -84.58 | -84.58 |
| loop_outer | slow_cold fast_mode=0 | iq_ua | 33.74 | 36.27 |
| loop_outer | slow_cold fast_mode=0 | ugb_mhz | 0.1345, 0.1569 | 0.1345, 0.1569 |
| loop_outer | slow_cold fast_mode=0 | pm_all_deg | 66.71, 51.54, 50.2, 56.91 | 66.71, 51.69, 50.2, 56.91 |
| loop_outer | slow_cold fast_mode=0 | gm_db | 36.06, 19.57, 19.05, 15.79 | 36.06, 19.62, 19.05, 15.79 |
| loop_outer | slow_cold fast_mode=1 | iq_ua | 309.6 | 305.5 |
| loop_outer | slow_cold fast_mode=1 | ugb_mhz | 2.019, 2.532 | 2.019, 2.532 |
| loop_outer | slow_cold fast_mode=1 | pm_all_deg | 58.48, 51.6, 51.3, 55.86 | 58.48, 51.37, 51.3, 55.86 |
| loop_outer | slow_cold fast_mode=1 | gm_db | 21.82, 22.9, 20.47, 12.28 | 21.82, 22.93, 20.47, 12.28 |
| loop_outer | tt fast_mode=0 | iq_ua | 57.27 | 56.12 |
| loop_outer | tt fast_mode=0 | ugb_mhz | 0.1698, 0.1945 | 0.1698, 0.1945 |
| loop_outer | tt fast_mode=0 | pm_all_deg | 68.05, 54.66, 53.49, 59.44 | 68.05, 54.49, 53.49, 59.44 |
| loop_outer | tt fast_mode=0 | gm_db | 34.89, 18.48, 17.92, 15.98 | 34.89, 18.41, 17.92, 15.98 |
| loop_outer | tt fast_mode=1 | iq_ua | 506.7 | 507.7 |
| loop_outer | tt fast_mode=1 | ugb_mhz | 2.48, 3.005 | 2.48, 3.005 |
| loop_outer | tt fast_mode=1 | pm_all_deg | 57.78, 52.03, 52.84, 57.43 | 57.78, 52.07, 52.84, 57.43 |
| loop_outer | tt fast_mode=1 | gm_db | 20.61, 21.16, 17.31, 11.11 | 20.61, 21.16, 17.31, 11.11 |
| loop_inner | slow_cold fast_mode=0 | iq_ua | 33.74 | 36.26 |
| loop_inner | slow_cold fast_mode=0 | pm_deg | 93.64, 92.01, 64.39 | 93.64, 91.89, 64.39 |
| loop_inner | slow_cold fast_mode=0 | gm_db | 40.62, 45.4, 22.22 | 40.62, 45.92, 22.22 |
| loop_inner | slow_cold fast_mode=1 | iq_ua | 309.6 | 312.5 |
| loop_inner | slow_cold fast_mode=1 | pm_deg | 99.6, 94.55, 53 | 99.6, 94.5, 53 |
| loop_inner | slow_cold fast_mode=1 | gm_db | 20.82, 26.1, 11.21 | 20.82, 26.18, 11.21 |
| loop_inner | slow_cold fast_mode=1 vdd=5.5 | iq_ua | 334.8 | 337.2 |
| loop_inner | slow_cold fast_mode=1 vdd=5.5 | pm_deg | 99.93, 94.8, 47.94 | 99.93, 94.76, 47.94 |
| loop_inner | slow_cold fast_mode=1 vdd=5.5 | gm_db | 20.27, 25.46, 10.14 | 20.27, 25.52, 10.14 |
| loop_inner | tt fast_mode=0 | iq_ua | 57.27 | 57 |
| loop_inner | tt fast_mode=0 | pm_deg | 94.41, 92.24, 66.53 | 94.41, 92.25, 66.53 |
| loop_inner | tt fast_mode=0 | gm_db | 37.58, 43.05, 20.25 | 37.58, 43.01, 20.25 |
| loop_inner | tt fast_mode=1 | iq_ua | 508.9 | 506.3 |
| loop_inner | tt fast_mode=1 | pm_deg | 102.4, 96.01, 54.16 | 102.4, 96.04, 54.16 |
| loop_inner | tt fast_mode=1 | gm_db | 18.28, 23.53, 10.51 | 18.28, 23.49, 10.51 |
| loop_inner | tt fast_mode=1 vdd=5.5 | iq_ua | 529.7 | 527.2 |
| loop_inner | tt fast_mode=1 vdd=5.5 | pm_deg | 102.8, 96.26, 51.91 | 102.8, 96.29, 51.91 |
| loop_inner | tt fast_mode=1 vdd=5.5 | gm_db | 17.92, 23.12, 9.951 | 17.92, 23.09, 9.951 |
| model | slow_cold | wake_error_pct | 0.5307 | 0.4017 |
| model | slow_cold | thd_dbc | -103.5 | -103.5 |
| model | slow_cold | fast_wake_us | 1.732 | 1.732 |
| model | slow_cold | low_wake_us | 26.76 | 26.8 |
| model | slow_cold | fast_ugb_mhz | 2.534 | 2.534 |
| model | slow_cold | fast_pm_deg | 56.09 | 56.09 |
| model | slow_cold | fast_noise_uv_rms | 38.56 | 38.61 |
| model | slow_cold | low_noise_uv_rms | 99.72 | 99.67 |
| model | slow_cold | fast_t_release_us | 0.5487 | 0.5493 |
| model | slow_cold | low_t_release_us | 4.75 | 4.76 |
| model | tt | wake_error_pct | -1.697 | -1.658 |
| model | tt | thd_dbc | -103.7 | -103.7 |
| model | tt | fast_wake_us | 1.246 | 1.248 |
| model | tt | low_wake_us | 21.83 | 21.77 |
| model | tt | fast_ugb_mhz | 3.008 | 3.008 |
| model | tt | fast_pm_deg | 57.71 | 57.71 |
| model | tt | fast_noise_uv_rms | 41.19 | 41.13 |
| model | tt | low_noise_uv_rms | 126.9 | 127 |
| model | tt | fast_t_release_us | 0.3977 | 0.3995 |
| model | tt | low_t_release_us | 4.174 | 4.156 |

Most figures move by less than the transient's own tolerance. The others:

- The quiescent current that the loop testbenches read from their operating point, and with it the level where the load sinks that current, moves by up to 7 % (33.7 to 36.3 uA at slow_cold in low power). The operating point after the ramped transient depends on the step that the transient took, so this level carries that spread whatever the step. The margins at that level move by at most 0.2 degrees and 0.5 dB.
- mode_step_mv reads 240 mV against 256 mV at slow_cold. The output falls to its lowest point in a sharp corner about 150 ns after the change to low power, and a 50 ns step cuts that corner where a 10 ns step cut it less. mode_step is an open item without a row, and its figure is read with that uncertainty.
- wake_excursion at slow_cold in fast mode reads 78.7 mV against 76.3 mV, a peak of the same kind. The row is open in signoff/pending.
- wake_lp at slow_cold reads 24.91 us against 24.82 us, with 0.09 us left to its limit, the least margin of any row. The last exit from the 1.5 mV band falls between time points up to 50 ns apart, where they were 10 ns apart before.
- iq_ratio moves by up to 0.5 points, since its reference current at a single time point had rung by 0.5 % before as well.

Testbench psrr, which CI does not run, takes its operating point in the same way. Run at tt in both modes after the change (`signoff sim signoff/tsuba.toml psrr --corner tt --at fast_mode=0,1`), it reads 70.3, 30.6 and 10.7 dB in fast mode and 45.3, 4.8 and 15.6 dB in low power at 1 kHz, 100 kHz and 1 MHz, the datasheet's figures. `make noise`, `make sweeps` and `make crossed` were not run after the change.
