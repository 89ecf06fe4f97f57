# Recorded sweeps

Runs too long for CI are make targets, and their last results are kept here. Every figure below is from the schematic in ngspice. The records were made on the first circuit, before the mirror pair was lengthened, the release was changed and the core was drawn, and they have not been run again since. `make sweeps` now runs them on the extracted core.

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
