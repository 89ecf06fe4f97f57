# tsuba model

The model in model/tsuba_model.py computes the offset, gain error, slew rate, bandwidth, phase margin, wake-up time and distortion of the buffer in each mode from the parameters of its blocks. model/characterise.py is the command bench model of signoff/tsuba.toml. At each corner it simulates the blocks on the same netlists as every other row (tsuba_core extracted from its layout, tsuba_bias and tsuba_ota as schematics), hands their parameters to the model, runs the transistor wake-up of the whole buffer, and prints the model's figures beside the transistor figure. No parameter is typed in except the kit's mismatch constants of the offset.

## Parameters

| Parameter | Symbol | Block simulation |
|---|---|---|
| OTA transconductance over frequency | gm1 | bias and OTA, drive held at its preset level, AC on the input difference |
| OTA output admittance | Y_o1 | the same, AC on drive |
| OTA slew currents, both ways | I_slew | the same, DC sweep of the input difference to ±0.6 V |
| OTA offset and gm1 over the common mode | V_os(v_cm) | the same, DC sweep of the common mode at zero and at 1 mV difference |
| gm of the OTA's matched pairs | gm_i | the same, operating point |
| Miller admittance, out to drive | Y_c, C_outer | bias and core, drive and out held by sources, AC on out |
| Admittance of drive with out held | Y_dd | the same, AC on drive |
| Core gain from drive to out into the load | A2 | the whole loop closed through a probe source, node voltages at each output level |
| Bias start, release, first move of out, stage slew rate, preset and floor of drive | t_bias, t_release, t_on, SR_stage | bias, OTA and core from power-down with the OTA's feedback input held at VDD/2 |
| Output noise density | e_n | the whole buffer, .noise (testbench noise) |

The start run holds the OTA's feedback input at the output's starting level. Up to the release, and while the OTA stays overdriven after it, this is the wake-up of the whole buffer with the loop open, so the phases that the loop cannot shorten are read there.

## Equations

| Figure | Equation |
|---|---|
| Offset sigma | sigma_os^2 = sum (A_VT / sqrt(W L) gm_i / gm1)^2 over the input pair, folding sources and cascode mirror |
| Loop gain | T = -A2 gm1 / (Y_dd + Y_o1 - A2 Y_c) |
| Gain error | -1 / (1 + T(1 Hz)) |
| Bandwidth and phase margin | first fall of abs(T) through 1, and 180 + arg T there |
| Slew rate | SR = min(I_slew / C_outer, SR_stage) |
| Wake-up | t_on + dV / SR + C_outer dV_drive / I_slew + ln(SR t_recover / 1.5 mV) / (2 pi f_u) |
| THD at 10 kHz | drive harmonics D_k that put a pure sine on out through the static curve, times -A2 Y' / ((Y' - A2 Y_c)(1 + T)) at k f, with Y' = Y_dd + Y_o1, added in power to the harmonics of V_os(v_cm) over the sine |

The wake-up has four phases. Up to t_on the bias starts, the replicas preset drive and the amp, and the release lets pu_gate fall until out moves. The output then slews while the OTA holds drive on its floor. When out reaches its final value drive is still dV_drive below its working level, so the output runs on while the OTA lifts drive back, and the overshoot SR t_recover settles linearly at the crossover.

The static curve of the stage, drive against out, is the integral of 1/abs(A2) over the output levels 1.85, 2.1, 2.35, 2.475, 2.6, 2.725, 2.85, 3.1 and 3.35 V. An open-loop DC sweep of drive was tried first and is not used, because the stage saturates on either side of a window of a few tens of mV and its curve then depends on the direction of the sweep.

The pair constants A_VT are 11.6 mV um for the 5 V NMOS and 17 mV um for the 5 V PMOS. They are the one input of the model that is not simulated.

## Results

From `signoff sim signoff/tsuba.toml model --corner tt,slow_cold,fast_hot`, the first step of `make model` (extracted core), except the error of the fast-mode wake-up, which is the row model_wake of `signoff run signoff/tsuba.toml` on 53fdb60 (extracted core), at each corner. The transistor bandwidth and phase margin are those of testbench loop_outer at VDD - 1 V, the level at which the model's A2 is taken, from `signoff sim signoff/tsuba.toml loop_outer --corner tt,slow_cold,fast_hot --at fast_mode=0,1`. The transistor wake-up is the model bench's own run of testbench wake.

| Figure | Mode | tt model | tt transistors | slow_cold model | slow_cold transistors | fast_hot model | fast_hot transistors | Unit |
|---|---|---|---|---|---|---|---|---|
| Error of the model (row model_wake) | fast | 3.21 | | 2.18 | | -9.88 | | % |
| Wake-up to 1.5 mV | low power | 21.83 | 20.91 | 26.76 | 24.82 | 16.75 | 15.46 | us |
| Bandwidth at VDD - 1 V | fast | 3.008 | 3.005 | 2.534 | 2.532 | 3.679 | 3.660 | MHz |
| Phase margin at VDD - 1 V | fast | 57.7 | 57.4 | 56.1 | 55.9 | 57.0 | 56.4 | deg |
| Bandwidth at VDD - 1 V | low power | 0.195 | 0.195 | 0.157 | 0.157 | 0.245 | 0.245 | MHz |
| Phase margin at VDD - 1 V | low power | 59.5 | 59.4 | 57.0 | 56.9 | 62.0 | 61.9 | deg |
| C_outer at 10 kHz | fast | 4.24 | | 4.74 | | 3.77 | | pF |
| C_outer at 10 kHz | low power | 20.3 | | 22.6 | | 18.0 | | pF |
| gm1 | fast | 97.9 | | 94.2 | | 104.9 | | uS |
| Slew current of the OTA | fast | 31.0 | | 18.8 | | 47.8 | | uA |
| Slew rate | fast | 4.57 | | 3.12 | | 6.85 | | V/us |
| Slew rate | low power | 0.135 | | 0.085 | | 0.201 | | V/us |
| Gain error | fast | -0.0001 | | -0.0001 | | -0.0006 | | % |
| Gain error | low power | -0.0014 | | -0.0034 | | -0.0015 | | % |
| Offset sigma | fast | 1.05 | | 1.04 | | 1.07 | | mV |
| Offset sigma | low power | 1.19 | | 1.18 | | 1.20 | | mV |
| THD, 10 kHz, 1.5 Vpp at 2.6 V | fast | -103.7 | -84.6 | -103.5 | | -97.8 | | dBc |

The model's fast-mode wake-up and its phases are not given here. The model bench of the signoff run on 53fdb60 prints them in its command log.

The model reads the fast-mode wake-up 9.9 % short of the transistors at fast_hot and 3.2 % and 2.2 % long at tt and slow_cold, within the 15 % of model_wake. The model's phases carry no overshoot, while the transistor wake-up overshoots before it settles. The CI run on b99a603, before the device-voltage fix, read -12.09 % at tt and -13.09 % at fast_hot. It reads the low-power wake-up 4 to 8 % long. Its bandwidth and phase margin at VDD - 1 V are within 0.6 % and 0.6 degrees of the transistors in both modes at every corner. The fast-mode output slews at the stage's own rate (SR_stage), which is below I_slew / C_outer at every corner. The offset sigma agrees with the 20 mismatch samples of testbench offset at tt (-1.8 to 3.2 mV in both modes).

The model's THD is 19 dB below the transistor figure at tt, and it is not a limit of the transient's accuracy: testbench thd with reltol = 1e-5 reads the same -84.59 dBc. The transistor spectrum is nearly flat from the third to the seventh harmonic (about -95 dBc each, -88 dBc at the second), and the error waveform shows why: once a period, as the output rises through about 2.4 V, it steps by about 0.8 mV for less than 2.5 us. Nothing of this shows at the same level on the way down. A slow ramp of the input from 1.85 V to 2.8 V at the sine's pace (whole buffer, extracted core, tt) shows its cause. While the stage sinks more than about 0.2 mA, mpu turns off and pu_gate sits within 0.05 V of vdd. When the output turns up, the amp must first pull pu_gate down by about 0.9 V to the threshold of mpu, and the output error steps by 3 mV meanwhile. The static curve of the model cannot hold such a direction-dependent event, so the model's THD is optimistic. A floor on the current of mpu would remove the step, and it stands open in signoff/pending (thd_step).

## Noise

The noise figures are an estimate from .noise (testbench noise, both modes, extracted core), which the model bench runs itself. They are small-signal noise at the operating point with the output at VDD/2.

| Figure | Mode | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|---|
| Density at 1 kHz | fast | 122.6 | 101.7 | 142.6 | nV/sqrt(Hz) |
| Density at 100 kHz | fast | 34.8 | 31.0 | 37.4 | nV/sqrt(Hz) |
| Integral, 10 Hz to 1 MHz | fast | 41.2 | 38.5 | 42.0 | uV rms |
| Density at 1 kHz | low power | 113.1 | 100.9 | 123.3 | nV/sqrt(Hz) |
| Density at 100 kHz | low power | 115.9 | 135.4 | 100.1 | nV/sqrt(Hz) |
| Integral, 10 Hz to 1 MHz | low power | 127.0 | 99.6 | 153.9 | uV rms |

Fully-on NMOS switches (xshort in the bias, xmrefsw and xmplategnd in the stage) show negative channel noise in the kit's models, which takes 0.2 to 2.2 % off the noise power. The post script of testbench noise prints that share, and the totals above keep it. The poly resistors make noise in every run (noise_poly_uv_rms, 10 to 69 uV rms).
