# Recorded sweeps

Runs too long for CI are make targets, and their last results are kept here. Every figure in the sections before the crossed corners is from the schematic in ngspice. The records were made on the first circuit, before the mirror pair was lengthened, the release was changed and the core was drawn, and they have not been run again since. `make sweeps` now runs them on the extracted core.

## Offset, 300 samples (`make offset300`)

Mismatch samples at tt with fixed seeds. Each sample wakes the buffer in each mode and reads out - in at mid-supply and at 2.0 V, where the load sinks 0.5 mA. The table is printed by scripts/offset_sigma.py.

| Case | Samples | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) |
|---|---|---|---|---|---|
| fast, mid-supply | 300 | 0.108 | 1.161 | -3.056 | 3.589 |
| fast, 2.0 V | 300 | 0.118 | 1.171 | -3.067 | 3.625 |
| low power, mid-supply | 300 | 0.318 | 1.272 | -3.034 | 4.173 |
| low power, 2.0 V | 300 | 0.331 | 1.286 | -3.047 | 4.238 |

Both sigmas are below the 2 mV that the plan allows, and every one of the 1,200 values lies within the specification's 8 mV.

## Wake-up with mismatch (`make wake-mismatch`)

20 samples at tt, input at VDD - 1 V (wake) and at 1.75 V (wake_low). It covers the amp's offset while its inputs are joined during the interlock. The target runs the testbenches' own mode, fast, because `signoff sim` judges every row of a testbench at the mode that `--at` forces, so a low-power run reads as a miss of the fast-mode row.

| Testbench | Settling (us) | Dip below the start (mV) | Rise of mirror and pd_gate above out (mV) |
|---|---|---|---|
| wake | 0.91 to 1.04 | 27.4 to 27.8 | 163 to 180 |
| wake_low | 0.99 to 1.26 | | 27 to 35 |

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
