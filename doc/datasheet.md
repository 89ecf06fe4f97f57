# tsuba datasheet

tsuba buffers the 5 V DAC of a microcontroller onto a pin loaded with 1 kohm to mid-supply in parallel with 200 pF. It is a unity-gain class-AB follower with an all-PMOS floating-current-mirror output stage, built on the SKY130 5 V devices. The fast mode wakes within 3 us for conversions at a high rate, and the low-power mode runs at a tenth of the current for slow ones. Powered down, it draws leakage only and leaves the pin to the load.

Every figure below comes from transistor-level simulation of the schematic in ngspice, since no block is drawn yet. The run that made each figure is named beside it. Typical is tt (5.0 V, 27 C). The worst case is taken over tt, slow_cold (ss, 4.5 V, -40 C, resistors and capacitors high) and fast_hot (ff, 5.5 V, 85 C, resistors and capacitors low). The Python model of errors and noise is not built yet, so this datasheet has no noise density and no distortion at the corners.

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Supply vdd | 4.5 | 5.5 | V |
| Temperature | -40 | 85 | C |
| Input and output range | 1.75 | VDD - 1 | V |
| Load | 1 kohm to VDD/2 in parallel with 200 pF | | |
| en, fast | 5 V CMOS levels | | |

## Characteristics

From `signoff run signoff/tsuba.toml` (schematic) unless a make target is named.

| Parameter | Conditions | Fast, tt | Fast, worst | Low power, tt | Low power, worst | Unit |
|---|---|---|---|---|---|---|
| Wake-up to 1.5 mV | input VDD - 1 V, output from VDD/2 | 0.97 | 1.53 | 9.5 | 16.6 | us |
| Wake-up to 1.5 mV | input 1.75 V, output from VDD/2 | 1.09 | 1.88 | 7.4 | 11.7 | us |
| Power-up to 1.5 mV | supply ramped over 100 us, from the ramp end | 0 | 0.10 | 1.2 | 1.6 | us |
| Unity-gain bandwidth | output 1.75 V and VDD - 1 V | 2.26 | 1.87 | 0.28 | 0.22 | MHz |
| Phase margin, outer loop | 1.75 V, sink of the quiescent current, VDD/2, VDD - 1 V | 50.5 | 45.0 | 48.1 | 44.6 | deg |
| Gain margin, outer loop | same levels | 10.6 | 10.05 | 12.3 | 11.6 | dB |
| Phase margin, inner loop | VDD/2, half the quiescent current sunk, VDD - 1 V | 59 | 52 | 64 | 64 | deg |
| Supply current | 5.0 V, 27 C, no load current | 742 | | 89 | | uA |
| Supply current, powered down | 5.5 V, 85 C, fast process | | 3.8 | | 3.8 | nA |
| Settled error | staircase over the range, with mode changes | 0.29 | 0.79 | 0.29 | 0.79 | mV |
| Input offset sigma, 300 samples | VDD/2, tt (`make offset300`) | 1.16 | | 1.27 | | mV |
| Overshoot, 10 mV step | VDD/2, half the quiescent current sunk, VDD - 1 V (`make crosscheck`) | 14.6 / 19.5 / 4.3 | | 19.3 / 20.4 / 7.1 | | % |
| Recovery from overload | input at vdd for 20 us, back to VDD/2 (`make overload`) | 1.94 | 3.13 | 19.4 | 21.3 | us |
| THD | 10 kHz, 1.5 Vpp at 2.6 V | -78.6 | | | | dBc |

The settled error is one figure for the whole staircase, which runs in both modes. The outer-loop figures at slow_cold miss two rows of the specification (bandwidth 1.87 MHz against 2 MHz in fast mode, phase margin 44.6 degrees against 45 in low power), and both stand open in signoff/pending.

## Mode changes

A change from fast to low power with the output at VDD - 1 V moves the output by 147 mV at tt (104 mV at slow_cold, 207 mV at fast_hot), and the reverse change at 1.75 V by 113 mV. The output settles again within the wake-up time of the new mode (testbench follow).

## Wake-up

![fast-mode wake-up](wake_tt_fast.png)

The fast-mode wake-up at tt (`make wake`, schematic). At the enable edge, pd_gate and mirror are held on out and pu_gate on vdd while the bias starts and a replica presets drive. At release the lower plate of the 7.2 pF capacitor on pd_gate is pulled to vss, which steps pd_gate down, while pu_gate falls with the precharged Miller capacitor of the amp, so mpu and mpd reach their working currents together.

The wrong-way move of the output after the enable edge (testbench wake_way, schematic, row wake_excursion) counts any rise above the starting level with the input at 1.75 V, any fall below it with the input at VDD - 1 V, and any move beyond the starting and final levels with the input at mid-supply.

| Input | Fast mode, worst corner | Low power, worst corner |
|---|---|---|
| 1.75 V | 6.4 mV (fast_hot) | 4.5 mV (fast_hot) |
| mid-supply | 47.4 mV (fast_hot) | 115.4 mV (fast_hot) |
| VDD - 1 V | 16.2 mV (slow_cold) | 8.7 mV (fast_hot) |

In low power with the input at mid-supply the limit of 50 mV is missed at every corner (61.5 mV at tt, 53.9 mV at slow_cold).

## Outer loop

![outer-loop return ratio](loop_outer_tt_fast.png)

The return ratio of the outer loop in fast mode at tt, at the four output levels of the stability rows (`make loop`, Tian probe at fb_outer, schematic). The crossover stays between 2.2 and 2.5 MHz at every level, because the output stage acts as a unity-gain buffer in both sourcing and sinking.
