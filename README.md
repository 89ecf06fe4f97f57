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

Figures of `signoff run signoff/tsuba.toml` on the schematic (no block is drawn yet), at the typical corner (tt, 5.0 V, 27 C) and the worst of the three corners. Rows marked open stand in signoff/pending.

RESULTS_TABLE

The fast-mode wake-up at the typical corner (`make wake`, schematic):

![fast-mode wake-up](doc/wake_tt_fast.png)

## Modes

| en | fast | Mode | Bias per output | Supply current (tt, schematic) |
|---|---|---|---|---|
| 0 | x | power-down | 0 | IDD_OFF |
| 1 | 1 | fast | 10 uA | IDD_FAST |
| 1 | 0 | low power | 1 uA | IDD_LP |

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
| scripts/ | settling, loop-margin and distortion measurements read from the testbench data, and the wake-up plot |
| signoff/ | the sign-off configuration, the locked limits and the list of open rows |
| doc/ | the design review, the failure log and the plots |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, with ngspice and the SKY130 PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. Every row that is not met yet, and every part not built yet, stands in signoff/pending with its reason, and `make test` prints the list.

## Use

Two commands do all of the set-up on a fresh machine. The first runs the fast-mode wake-up at the typical corner and writes its plot. The second runs the unit tests of the measurements, then `signoff run` on every configuration in signoff/, then prints signoff/pending.

```
make wake
make test
```

`make blocks` runs every block testbench at the typical corner. A single testbench of the whole buffer runs with `signoff sim signoff/tsuba.toml BENCH --corner tt`.
