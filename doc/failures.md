# Design failures

Each failure met while building the buffer, with its cause and its fix.

## Whole buffer

**The stage never released at the enable edge.** The reference diode of tsuba_stage was an internal node with no connection to the ibias port, so no current reached mref or the interlock. The diode now sits on the ibias port.

**The output fell below its start at release.** The first interlock released as soon as the reference flowed, while drive was still on its way down from vdd, so mref emptied pd_gate and out dipped. A replica of mgain and mbypass at the full reference now presets drive until release.

**mirror rose 0.6 V above out during the wake-up.** With the OTA saturated, mgain reaches the limiter current and charges mirror faster than the amp turns mpu on. A voltage clamp was added: a wide PMOS replica in deep weak inversion one V_SG below out drives PMOS clamps on mirror and pd_gate. Its first bias of 0.6 µA followed out too slowly and the clamp was too narrow, so the replica now takes a quarter of the reference and the clamps are 20 and 40 um wide.

**The interlock stayed locked with the input below the output.** Released by a replica of mgain outrunning a replica of mref, the latch never set when the OTA held drive at vdd (input 1.75 V, output at mid-supply), which the operating point of loop_outer showed at 1.75 V. The release now follows the bias alone: a copy of the reference charges arm once en rises.

**Both loops rang near 8 MHz.** pd_gate has no low impedance to ground, so it follows out through C_gs of mpd and mpd gives out no conductance at high frequency. Together with C_outer this left a lightly damped pair near 8 MHz and gain margins of -5 dB (outer) and -5 dB (inner). A 5 pF capacitor on pd_gate, 2 kohm in series with C_outer and a Miller capacitor of 18 pF in the amp's fast mode bring the typical-corner margins to 48 degrees and 7 dB (outer) and 53 degrees and 18 dB (inner). The outer gain margin is still below its 10 dB row.

**The quiescent current is 70 % above the mirror ratio.** mpd and mmir at L = 0.5 um see V_SD of about 2.5 V and 1 V, so channel-length modulation sets the ratio at 55 instead of 30. At L = 1 um the error falls to 12 %, but the larger gate capacitance cost both loops their margin, so the first cut keeps L = 0.5 um and the stretch row stays open.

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

**The parking replica missed the working voltage by 17 mV.** A device at a tenth of the width does not hold the same V_SG at the same current density. The replica is now one unit of the second-stage device and one unit of its sink.
