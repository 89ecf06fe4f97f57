Design review
=============

The plan of tsuba was reviewed by reading and hand calculation before any circuit existed, and a second
reading of the plan followed. Each case below was worked through the plan, fixed there or in the first
circuit, and is covered by the testbench or run named beside it. A case whose run does not exist yet says
so.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At the enable edge mref empties pd_gate while drive is still at vdd and mgain is off, so mpd sinks
       milliamperes and the output first falls by about 1 V.
     - serious
     - pd_gate and mirror are held on out, pu_gate on vdd and mref off until release. Before release a
       replica of mgain and mbypass at the full reference presets drive to its working level.
     - wake prints dip_mv, held at 50 mV by the row wake_dip in both modes at every corner.
   * - 2
     - At 1.75 V the load sinks several times the quiescent current, mpu is cut off and the inner loop has no
       crossover, so an inner-loop row there has nothing to read.
     - serious
     - The inner loop is judged where mpu conducts: mid-supply, half the quiescent current sunk, and
       VDD - 1 V. At 1.75 V the outer loop holds the output.
     - loop_inner at the three levels; follow crosses from sinking to sourcing in both modes.
   * - 3
     - A break at the amp's feedback input reads the inner loop divided by 20 to 40, and with drive held
       stiff the reading has a right-half-plane pole.
     - serious
     - The inner loop is broken between amp_out and pu_gate, which tsuba_loops brings out.
     - loop_inner, and ``make crosscheck`` (testbench step), whose 10 mV steps at the same three levels are
       recorded in doc/sweeps.md.
   * - 4
     - With mpd near moderate inversion the output pole sits near 2.4 MHz, and through C_outer it becomes a
       lightly damped pair, so the gain margin is about 3 dB while the phase margin looks fine.
     - serious
     - mpu and mpd near W/L 4000, gain-margin rows beside the phase-margin rows, and a 7.2 pF capacitor on
       pd_gate so that mpd holds its gm at out above the crossover.
     - loop_outer and loop_inner print gm_db at every level, mode and corner. supply prints gm and
       gm*n*UT/ID of mpu and mpd at mid-supply.
   * - 5
     - Wake-up at slow_cold adds up to about 3 us against the 3 us limit once the pu_gate phase is counted.
     - serious
     - The wake-up budget is taken at slow_cold with 20 % margin and counts the pu_gate phase. The OTA runs
       at I_tail/gm1 of 0.34 V at tt.
     - wake at every corner in both modes. The model's comparison of its phase times is not built yet.
   * - 6
     - The low-power offset was sized with per-device constants, so its sigma reached about 3.4 mV.
     - serious
     - Pair constants of 11.6 and 17 mV um, sizes set in low-power mode. The OTA input pair has 243 um2,
       the folding sources 700 um2 and the mirror 195 um2 per device.
     - offset with 20 samples in both modes at mid-supply and 2.0 V, and ``make offset300``, recorded in
       doc/sweeps.md.
   * - 7
     - A Miller capacitor parked at vdd and swapped onto its node lifts it by about 1 V at a mode change.
     - serious
     - Every swapped capacitor is switched at its high-impedance plate and parked on a replica of its
       node's working voltage. C_inner stays connected in both modes.
     - follow changes mode both ways at the ends of the range, and the row follow_well holds mirror and
       pd_gate within 0.3 V of out.
   * - 8
     - With the input above the range, drive falls to its floor, mgain and mbypass conduct milliamperes and
       mmir forward-biases into the out well.
     - minor
     - A PMOS limiter at twice the reference in the common source of mgain and mbypass, and a well clamp
       on mirror and pd_gate.
     - ``make overload`` (testbench overload) at every corner in both modes, recorded in doc/sweeps.md.
   * - 9
     - Near weak inversion the quiescent-current error leaves only about 8 mV at -40 C.
     - minor
     - Amp input devices of 200 um2. The lengths of mpd and mmir are still 0.5 um, which leaves a large
       V_SD error (see iq_ratio).
     - iq_ratio at every corner with 10 samples (stretch row).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With the input at or below mid-supply the OTA holds drive at vdd, so an interlock that waits for
       mgain never releases, and the load holds out at mid-supply while the offset bench reads 0 mV.
     - serious
     - The release follows the bias alone. arm is charged by a copy of the reference once en rises and
       holds until en falls, while the preset brings drive to its working level.
     - wake_low (input at 1.75 V) with rows wake_low_fast and wake_low_lp, and offset measured at 2.0 V as
       well as at mid-supply.
   * - 2
     - During the interlock both amp inputs are one node, so its offset can send pu_gate low and turn mpu
       fully on.
     - serious
     - pu_gate is held at vdd until release, by a PMOS that is stronger than the amp's limited pull-down.
     - wake and wake_low at every corner, and ``make wake-mismatch`` with 20 samples, recorded in
       doc/sweeps.md.
   * - 3
     - The current limiter bounds current but not voltage, so pd_gate and mirror can rise more than 0.3 V
       above out and forward-bias the out well.
     - serious
     - A voltage clamp. A PMOS replica biased one V_SG below out drives two PMOS clamps on mirror and
       pd_gate, which conduct once either climbs above out.
     - well_mv from wake, wake_low, start, follow and overload, with rows wake_well, wake_low_well and
       follow_well.
   * - 4
     - The outer loop is weakest where the load sinks exactly the quiescent current and mpu is off, a level
       that was neither budgeted nor measured.
     - serious
     - That level is found per corner and mode from the quiescent current of the operating point.
     - loop_outer adds it to pm_all_deg and gm_db.
   * - 5
     - Wake-up, bandwidth and outer phase margin are bound with the drawn core extracted, but only the
       inner-loop row was planned for the extracted core.
     - serious
     - tsuba_core is drawn, and signoff/tsuba.toml gives it its layout, so every row of the whole buffer
       (wake-up, bandwidth, phase margins and the rest) simulates the extracted core. signoff/tsuba_core.toml
       holds DRC, LVS and core_stable on the core alone.
     - ``signoff run signoff/tsuba.toml`` on the extracted core, and ``signoff run signoff/tsuba_core.toml``.

Failing cases of the release change
-----------------------------------

The release was changed after the testbench wake_way showed the output moving the wrong way when the buffer
wakes with the input at or below the output's starting level. The change adds replica branches to
tsuba_stage and tsuba_amp, so each case below was worked through the new release and simulated on the
schematic at tt, slow_cold and fast_hot in both modes, with the 1 kohm and 200 pF load.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Input at mid-supply or 1.75 V, output resting at mid-supply. At release the Miller capacitor of the
       amp holds almost 0 V and pd_gate sits on out, so pu_gate lands 0.2 V below its working level while
       pd_gate is still high, and mpu raised the output by 597 mV at tt in fast mode and 820 mV in low power.
     - serious
     - first is precharged by a replica follower, pd_gate is stepped through the lower plate of xcpd at
       the pace of pu_gate, drive is preset through a copy of the limiter, and the low-power release
       waits for drive.
     - wake_way, row wake_excursion at every corner in both modes. Still missed in low power at slow_cold
       and fast_hot, and by 0.5 mV in fast mode at fast_hot (pending).
   * - 2
     - The plate of xcpd is charged through pd_gate and its hold switch, which lifted pd_gate 351 mV above
       out at fast_hot in fast mode with a 4 um hold and ten reference units.
     - serious
     - The hold is 20 um wide and the plate is charged at five reference units.
     - wake, wake_low and follow, rows wake_well, wake_low_well and follow_well.
   * - 3
     - While powered down, first sits on vdd and the precharge follower sees 0.48 V of V_SG, so it leaked
       about 370 nA at fast_hot.
     - serious
     - A switch on en in series with the follower.
     - supply_off at fast_hot, row idd_off.
   * - 4
     - Input at VDD - 1 V in low power. Without the old overshoot of pu_gate, the amp has to pull pu_gate
       down to the sourcing level at its low-power slew rate of 0.02 V/us, and a deep precharge made the
       wake-up take 29.6 us at slow_cold.
     - serious
     - The low-power precharge of first is set between the two rows (17 sink units).
     - wake, row wake_lp.
   * - 5
     - The amp's offset during the interlock could hold first low instead of high, which would lose the
       precharge and leave pu_gate at vdd.
     - minor
     - The mirror hold carries the current of mgain and sits about 10 mV above out, several times the
       offset sigma of the amp, so first is driven up against the follower.
     - ``make wake-mismatch``, not rerun for this change.
   * - 6
     - While the plate of xcpd reaches vss only through the ten reference units, about 1.2 kohm in fast
       mode, the damping of pd_gate changes: at slow_cold the fast-mode crossover fell to 1.78 MHz.
     - serious
     - A second switch grounds the plate once arm passes about 4 V, well after the step.
     - loop_outer and loop_inner at tt and slow_cold. At slow_cold ugb_fast reads 1.85 MHz, stable_outer
       44.7 degrees and stable_outer_gain 10.4 dB, against 1.87 MHz, 44.6 degrees and 10.1 dB before.
   * - 7
     - A mode change while enabled switches the fast-mode arm source and the low-power precharge units.
     - minor
     - arm is at vdd after release and the precharge is cut by rel_b, so neither can move rel or first.
     - follow, which changes mode both ways.
   * - 8
     - Input at VDD - 1 V in fast mode, slow_cold, with the mirror pair at L = 1 um and 14.4 pF on pd_gate.
       pd_gate is stepped up to 1 V below out and rises again only at the net current of mbypass and
       mref, so out starts late, the OTA winds drive down to 0.3 V and the output overshoots by about
       900 mV. The wake-up took 3.88 us.
     - serious
     - An NMOS follower from the limiter gate keeps drive within about 1.5 V of its working level. Below
       that mgain and mbypass are already limited, so nothing is lost. The follower's gate later moved to
       floorgate (review of the changes made at the crossed corners, rows 1 and 6).
     - wake at every corner in both modes, row wake_fast (2.00 us at slow_cold).
   * - 9
     - The drive floor conducting at a working point would load the OTA and shift drive. Its margin is the
       V_GS of the follower at the OTA current less the difference between the V_SG of mgain and that of
       the limiter diode, smallest in low power, where the OTA sinks 3 uA.
     - serious
     - The follower's gate is the limiter gate, which tracks the V_SG of mgain over the corners, not the
       parking replica rep, which the parked low-power capacitor lifts above vdd when out rises. floorgate
       now follows limg one PMOS V_SG higher, which keeps that tracking.
     - loop_outer and loop_inner at every level, mode and corner, follow and wake_low. The floor sits 1.44
       to 1.55 V below the working drive in fast mode at the three corners.
   * - 10
     - Input at mid-supply in low power, slow_cold. The preset brings drive down through both parts of
       C_outer (19 pF) at about 3 uA, so at release drive is still 0.3 V high, mbypass is short and out
       fell 210 mV.
     - serious
     - In low power the preset has three times the units at the same density, cut at release with the
       others.
     - wake_way, row wake_excursion (66.6 mV at slow_cold in low power, pending).
   * - 11
     - Input at mid-supply in low power, fast_hot. The plate step is shared between 14.4 pF and the gate of
       mpd, so pd_gate lands about 120 mV above its working level while pu_gate lands 100 mV low, and out
       rose 160 mV.
     - serious
     - The plate waits on four mgain units in low power, a deeper step there, and two mmir units are
       switched in by an NMOS for the fast-mode level.
     - wake_way, row wake_excursion (53.9 mV at fast_hot in low power, pending), and wake at VDD - 1 V,
       row wake_lp (21.8 us at slow_cold).

Review of the changes made while closing the corners
----------------------------------------------------

Three changes made while closing the corners go beyond sizes: a 1.4 kohm resistor (xrpd) in series with
the pd_gate capacitor, the release change above as merged with the longer mirror pair, and the port
vss_out, which brings the drain of mpd out of tsuba_stage, tsuba_core and tsuba_loops so that a testbench
measures the quiescent current as a net current on the extracted layout. They were reviewed by reading and
hand calculation, with single testbench runs where a figure had to be confirmed, on the merged design with
the 1 kohm and 200 pF load.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Fast mode, input at VDD - 1 V. After release mgain and mbypass run at the limiter and charge pd_gate
       at 3 to 4 V/us, the output first runs ahead of mirror, the amp backs mpu off, and pd_gate then
       passes out, where the well clamps hold it. mpd is off while mpu stays on, so the current that mpd
       sank goes into the load and the output overshoots by 840 to 913 mV at every corner (settling 3.3 us
       at tt, 3.9 us at slow_cold).
     - serious
     - The follower floor on drive of row 8 of the release table above. The wake-up at slow_cold came back to 2.00 us on the schematic.
     - wake at every corner in both modes, rows wake_fast, wake_lp and wake_well.
   * - 2
     - Low power, slow_cold, input at mid-supply. The release timing was set with 12 pF on drive, but the
       merged stage has 4.2 pF plus 15 pF there, so at release drive is still 342 mV above its working
       level, mref pulls pd_gate down and the output falls by 231.5 mV.
     - serious
     - Three times the preset units in low power, row 10 above. The fall is now 66.6 mV, still above the 50 mV of wake_excursion, which stands in signoff/pending. Parking the low-power part of C_outer until release, the fix proposed here, was not tried.
     - wake_way, row wake_excursion.
   * - 3
     - Low power, input at mid-supply, tt and fast_hot (89 and 160.7 mV). The gate capacitance of mpd to out
       cuts the step of pd_gate to 0.80 to 0.89 of the step of the plate, so pd_gate lands 118 to 208 mV
       above its working level, and the precharge follower carries only the amp's imbalance current, so
       pu_gate lands 29 to 103 mV below its working level.
     - serious
     - A deeper low-power plate step from its own replica, row 11 above, which covers the divider. The follower still carries no defined current, and the switched current into first that was proposed here was not built, so wake_excursion in low power stands in signoff/pending.
     - wake_way, row wake_excursion; ``make wake-mismatch`` for the follower.
   * - 4
     - Fast mode, input at 1.75 V, before release. The drive preset turns mgain and mbypass on while mirror
       and pd_gate are held on out and mref is off, so 22 to 54 uA flow through the holds into the load
       (22 mV at tt, 36 mV at fast_hot, 46 mV at fast_hot with the input at mid-supply).
     - minor
     - Not built. Opening the common source of mgain and mbypass until release was proposed. The move reads 50.5 mV at fast_hot in fast mode, 0.5 mV over the row, which stands in signoff/pending.
     - wake_way, row wake_excursion.
   * - 5
     - A second wake-up after a conversion at VDD - 1 V. The floating plate of the pd_gate capacitor follows
       out down to about 0 V at the en fall, and at the next enable it is charged through the pd_gate hold
       into out, so a second wake-up at mid-supply moves the output by 53.4 mV at fast_hot.
     - serious
     - Not built. Grounding the plate while en is low was proposed, with a check of supply_off. It stands in signoff/pending.
     - Not covered: wake_way starts from power-down. A preceding wake-up at VDD - 1 V in wake_way would
       cover it.
   * - 6
     - Damping of the pd_gate pair by xrpd at slow_cold and fast_hot (resistor and capacitor spreads), and
       the coupling from out to pd_gate above the zero of xrpd with the pd_gate capacitor (7.9 MHz).
     - minor
     - None needed. The shunt conductance of the network at the 2 MHz pair is 0.031 to 0.058 mS over the
       corners, and the mixed corners lie between. fast_hot is the lightest damping.
     - loop_outer and loop_inner at every corner; stable_inner_gain is the row with the least margin.
   * - 7
     - vss_out carries every current that mpd sinks, 2 to 3 mA at peak, and the join to vss is ideal in
       simulation, where the extraction is of capacitance only.
     - minor
     - vss_out is drawn as its own net with no tap on it, and joined to vss outside the core. Its
       resistance is not simulated by any testbench.
     - LVS of tsuba_core, which fails if vss_out merges with vss.

The well rule during the plate charge, the step and the en fall (pd_gate at most 117 mV above out), the
plate below vss after power-down (lowest -0.13 V), the power-down current at fast_hot (5.25 nA), the enable
during a supply ramp, en toggled before and just after release, and a mode change during the hold or just
after release were worked through the merged design and found sound.

Review of the changes made at the crossed corners
-------------------------------------------------

The shortest testbench of each block was run once at eight crossings of process, supply, temperature and
passives inside the specification's ranges (``make crossed``, corners in benches/crossed/corners.toml,
results in doc/sweeps.md). Two faults found there were fixed by changes that go beyond sizes, both in
tsuba_core: the pull-up of the amp's width comparator moved its gate from en_b to fast, and the drive floor
took its gate from a new node, floorgate, one PMOS source-follower drop above limg, held at vdd while
powered down. An earlier form of the second change, with the gate on lim, was drawn and then dropped
(doc/failures.md). Each change was reviewed by reading and hand calculation with the 1 kohm and 200 pF load,
with capacitances taken from the extracted core. Row 6 of the previous table took the mixed corners to lie
between slow_cold and fast_hot. For the fast-mode loops at VDD - 1 V they do not, and those misses stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - ss, 5.5 V, -40 C, fast mode. With the amp at its fast width, the wake-up reads 3.80 us. After the
       slew the output rings while drive comes back from 1.67 V below its working level, where the body
       effect of the floor follower had let it wind.
     - serious
     - The floor follower's gate moved to floorgate (rows 6 to 9).
     - wake, row wake_fast_top_supply (slow_cold at 5.5 V), and ``make crossed``.
   * - 2
     - Every fast enable starts narrow, since xofftrip holds trip at vdd while powered down, and during
       that phase the 17-unit precharge pulls prelevel 0.2 to 0.5 V deep. The change shortens the phase
       (about 0.19 us after en at tt against 0.35 us before, 0.24 us against 0.55 us at slow_cold).
     - minor
     - None while the wake rows hold. trip could follow fast while powered down (an NMOS pair on en_b and
       fast in place of xofftrip), which is not built.
     - wake, wake_low and wake_way at every corner in both modes.
   * - 3
     - Block testbench amp_mode, swap case at fast_mode=0. ibias is held at 1 uA while fast rises, so the
       units now join and first steps by about 80 to 150 mV. The buffer never makes this step, because
       there ibias follows fast.
     - minor
     - None to the circuit. The swap step at fast_mode=0 reads as a change of width.
     - amp_mode (benches/blocks/amp.toml).
   * - 4
     - Low power to fast while enabled and loaded. The units join 0.18 to 0.32 us after the edge, within
       about 0.1 us of ibias settling, and earlier than before (0.35 to 0.45 us at tt). Only the parasitic
       charge on trip sets this time.
     - none
     - None needed. A redraw near trip must repeat this check.
     - follow (both mode changes), pending row mode_step.
   * - 5
     - Power-down, fast changing while en is low, and a supply ramp. xofftrip holds trip at vdd while
       powered down and no path conducts from vdd. On a ramp trip floats until ibias flows, which moves
       nothing, and the amp then starts wide.
     - none
     - None needed.
     - supply_off (idd_off), start (startup_fast).
   * - 6
     - The follower's current at the working drive. With the gate on lim its gate-source voltage there was
       the whole V_SG of mgain, about 0.15 V short of its threshold at the sf corners, and testbench
       core_loop, which feeds drive through 71 Mohm, read out 7 to 10 mV low at sf, 4.5 V, -40 C.
       floorgate lowers that voltage by 0.12 to 0.25 V. core_loop on the schematic then reads 0.4 to
       0.9 nA into drive at the sf corners in fast mode, about 9 uV of offset against the OTA's 30 uA, and
       a few pA elsewhere.
     - minor
     - floorgate, kept. At the sf corners the outer loop loses 7 to 9 dB of its DC gain to the follower,
       with no change near the crossover.
     - core_loop at the crossed corners (``make crossed``). follow and offset at tt, slow_cold and
       fast_hot. The sf corners are not in CI.
   * - 7
     - The floor against the limiter. The floor sits 0.3 to 0.9 V below the working drive, and mgain and
       mbypass reach 90 % of the limiter current 0.06 to 0.19 V below it, so the stage still reaches its
       full limited current when slewing up.
     - none
     - None needed.
     - wake and wake_low at every corner; ``make overload``, not run since the change.
   * - 8
     - floorgate floated while powered down, and at 85 C its own well would pull it towards vss. After a
       long power-down it would reach its level only 0.25 to 0.35 us after release, and no testbench starts
       from that state.
     - minor
     - A minimum PMOS on en (xmofffloor) holds floorgate at vdd while powered down, where drive is also at
       vdd, so the follower carries nothing.
     - supply_off (idd_off), wake in both modes.
   * - 9
     - In the drawn core floorgate runs beside late (40 fF) and cpd_plate (42 fF), out of about 180 fF.
       late rises 0.2 to 0.4 us after release and lifts floorgate by 0.3 to 0.5 V for a few nanoseconds,
       which at the sf corners puts about 0.07 pC on drive near the end of the fast wake-up (an estimate
       of 10 to 20 mV at out).
     - minor
     - None yet. floorgate could join the shielded nets of layout/tsuba_core.tcl, which would move every
       track of the core.
     - wake at sf, 4.5 V, -40 C in ``make crossed``. wake_way is not run at the crossed corners.
   * - 10
     - The gate change must reach layout/tsuba_core.tcl, or LVS fails and every row of the whole buffer
       keeps the old floor on the extracted core.
     - serious
     - The device table was changed with the schematic.
     - LVS of tsuba_core (``signoff run signoff/tsuba_core.toml``).

Second revision, part 1: floor on mpu, bounded drive and slew boost
-------------------------------------------------------------------

The second revision gives mpu a minimum current, bounds drive in both directions and boosts the internal
stages while they slew. Before any circuit was built, the proposed circuits were read against the plan,
with hand calculations at the worst corner and the real load (1 kohm to mid-supply with 200 pF, input
through 1 kohm). The circuit that was then built differs from the proposal where the first table says so,
and it was read once more as built. The three tables give the findings of the plan's own review (10 to
17), of the reading of the proposal, and of the reading of the built circuit, each with the testbench or
row that covers it. Rows whose figures are still missed stand in signoff/pending with their best figures.

Findings of the plan's review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - 10
     - A clamp on pu_gate alone lets first wind down by about 3 V while the stage sinks, and the output
       then waits microseconds after a step up.
     - serious
     - The floor acts on first: a cascoded sense of one mpu unit against two sink units, whose deficit is
       mirrored eight times into first, so mpu keeps about 194 uA in fast mode and 16 uA in low power at
       tt while the stage sinks 1 mA and first stays within 6 mV of its working level.
     - core_floor (benches/blocks/core.toml, schematic) prints imin_ua and first_avg; rows step_settle_fast,
       step_settle_lp, recover_fast and recover_lp after dwells of 20 us and 200 us.
   * - 11
     - Where the load sinks Iq - I_min, only mpd drives out and the output pole sets the gain margin.
     - serious
     - Iq is kept near 500 uA at tt.
     - loop_outer reads the gain margin at sinks of Iq - I_min and Iq + I_min, with I_min taken from the
       operating point at 1.75 V (row stable_floor, both modes, every corner).
   * - 12
     - A weakly inverted pair centred at 2.5 MHz misses ugb_fast at slow_cold taken to 85 C.
     - serious
     - Not part of this change. The pair and C_outer are unchanged, and the tracking bias that answers
       this finding comes later.
     - signoff/pending crossed_ugb and crossed_loops (``make crossed``).
   * - 13
     - A slew boost that starts inside the pair's linear range raises the loop gain and holds itself on.
     - serious
     - The OTA's detectors trip on the steered fold current at 15 % and 85 % of the tail and add their
       current beside the pair, the amp's first-stage boost trips at 0.75 of its tail, and the pull-down
       boost on pu_gate needs first about 75 mV above its working level.
     - small (60 mV and 300 mV steps, row small_overshoot), which still misses (table of the built circuit,
       row 2).
   * - 14
     - With the boost in the OTA alone the output slews at the stage's own rate.
     - serious
     - The stage's falling rate is boosted from the OTA through slew_dn (32 times in fast mode, 8 in low
       power). A rising boost from the drive floor's current was built and removed, because on the
       extracted core it made the fast wake-up overshoot by 410 mV (doc/failures.md).
     - settle prints slew_vus (rows slew_fast, slew_lp and their 5.5 V rows at slow_cold); the model
       prints slew_ota_v_us and slew_stage_v_us.
   * - 15
     - CI exceeds what a machine of two cores finishes in two hours.
     - minor
     - Each new deck runs within 2 minutes on one thread.
     - ``.ci/run`` prints its CPU time.
   * - 16
     - At 1.75 V and 5.5 V mpd sinks 1 mA plus the floor current, and at VDD - 1 V at fast_hot mpu sources
       about 2.1 mA.
     - minor
     - Rows at slow_cold with the supply at 5.5 V.
     - step_settle_fast_top_supply, step_settle_lp_top_supply, recover_fast_top_supply,
       recover_lp_top_supply, slew_fast_top_supply and slew_lp_top_supply.
   * - 17
     - I_tail/gm1 of a weakly inverted pair is 2 n U_T.
     - minor
     - The detectors take their thresholds from the steered current, not from a voltage.
     - small and settle.

Reading of the proposed circuits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A floor mirror of 5 copies cannot source the first stage's imbalance of 15 uA, so first still winds
       down, and with 10 copies the floor is 0.4 of the intended current.
     - serious
     - Eight copies, with the floor stated as 40 (I_sink - I_imbalance / 8), and a cascode that holds the
       sense at mpu's V_SD.
     - core_floor at every corner in both modes.
   * - 2
     - Above the nulling zero the floor loop has a flat gain near 1 to 2 and crosses near 10 to 20 MHz.
     - serious
     - An RC of 177 kohm and 0.45 pF on the floor mirror's gate.
     - A Tian probe between the floor mirror and first, in a deck outside the project, read 64.6 degrees
       and 19.5 dB at 1 mA sunk and 42.0 degrees where the floor engages (tt, fast mode). No row reads
       this loop (table of the built circuit, row 4).
   * - 3
     - On at release the floor fights the precharge of first.
     - serious
     - Both amp boosts wait for `later`, charged from one amp unit after release. The floor's sink runs
       from the enable edge, and its mirror gate is held at vdd until release.
     - wake_way and wake at every corner in both modes.
   * - 4
     - A pull-down boost on pu_gate with a threshold at half a unit switches on in a 60 mV step.
     - serious
     - Its threshold is an eighth of a unit.
     - small.
   * - 5
     - The pull-down boost is on during the hold and lands pu_gate low at release.
     - serious
     - It waits for `later`, and its reference gains a unit in low power.
     - wake_way and wake.
   * - 6
     - A floor on drive moved to 0.3 V by the follower's level conducts at the working point at one corner.
     - serious
     - The follower of the first design is kept, narrowed to about 0.5 V below the working drive. A
       current-sensing floor held the pair at 95 uA in the wake-up slew and rang, and was dropped.
     - wake and settle at every corner; ``make crossed`` was not run.
   * - 7
     - An upper bound on drive leaks in power-down and pulls out down at the enable edge.
     - serious
     - Its clamp is switched by `late`, after release, and its sense has its own limiter unit.
     - supply_off at fast_hot and wake_dip in both modes at every corner.
   * - 8
     - A stage boost fed by the bounds' clamp current raises the loop's crossover at the bound.
     - serious
     - The falling boost comes from the OTA's detector through slew_dn. No rising boost is fed from the
       bounds.
     - settle (row step_overshoot) and small.
   * - 9
     - A rising boost beyond what out can follow only pumps the well clamps.
     - serious
     - No rising boost remains in the stage, so nothing is added beyond what mgain and mbypass carry.
     - well_mv of settle and recover (rows step_well, recover_well).
   * - 10
     - The mirror clamp from out is a current source, not a clamp.
     - minor
     - Not built. With the upper bound on drive, mgain keeps a third of its share and out - mirror stays
       below 0.3 V.
     - recover prints drop_mv (row recover_mirror).
   * - 11
     - A 170 mV threshold assumes a weakly inverted pair, and the OTA's pair is not.
     - serious
     - Thresholds on the steered current.
     - small.
   * - 12
     - The proposed boosts cannot reach 5 V/us and 1 V/us at slow_cold.
     - serious
     - Not met. The rising slew is the amp's own (table of the built circuit, row 1).
     - slew_fast, slew_lp and their 5.5 V rows.
   * - 13
     - The OTA detectors are on during the hold and overpower the low-power preset.
     - serious
     - Switched and clamped on rel and rel_b.
     - wake, wake_low and wake_way.
   * - 14
     - The low-power additions exceed 5 % of the quiescent supply.
     - serious
     - Bias of the additions from single units and bleeds of 0.17 uA.
     - supply at tt in both modes: the rise over the first design is given in the datasheet.
   * - 15
     - At a sink of exactly Iq - I_min the floor is idle.
     - serious
     - Both sides of that level are read.
     - loop_outer gm_floor_db.
   * - 16
     - A 25 % overshoot limit at mid-supply only does not catch ringing.
     - serious
     - The row is kept as set, with settling printed.
     - small prints settle_us beside overshoot_pct.
   * - 17
     - The new rows name no corners and no supply crossing.
     - minor
     - Every row runs at the three locked corners, and the step, slew and recovery rows also at slow_cold
       with 5.5 V; recover prints how far mirror falls below out.
     - the rows of signoff/tsuba.toml.
   * - 18
     - Long low-power decks and the rows of the next part.
     - minor
     - Each deck runs once per corner and mode, the slowest in about a minute on one thread. The mode
       step and the wake-up after a conversion are the next part's rows.
     - ``.ci/run`` CPU time; signoff/pending mode_step.

Reading of the built circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The rising slew is the amp's first stage through its Miller capacitor, (15 + 45) uA into 29 pF in
       fast mode and (1.5 + 4.5) uA into 80 pF in low power, about half the output's rate, so slew_fast
       misses at slow_cold and slew_lp everywhere.
     - serious
     - Open. Twice the boost's cap changed the fast slew by under 2 % and a boost cap that does not scale
       with the mode is proposed (doc/failures.md).
     - slew_fast, slew_lp and their 5.5 V rows, pending.
   * - 2
     - Both boosts trip inside the linear range of their pairs, so 300 mV steps overshoot on the way up.
     - serious
     - Open. Trip points at full steering with hysteresis, or a weakly inverted OTA pair with the tracking
       bias.
     - small_overshoot, pending.
   * - 3
     - Low-power full-range steps overshoot and settle late at slow_cold and fast_hot.
     - serious
     - Open, follows from rows 1 and 2.
     - step_settle_lp, step_overshoot, recover_lp, pending.
   * - 4
     - Where the floor engages, its diode carries almost nothing and its pole falls below the floor loop's
       crossover (42.0 degrees, private probe, tt, fast mode).
     - serious
     - Open. A standing current in the floor diode with its copy cancelled on first was proposed, and it
       trades the floor loop's margin against the quiescent current's accuracy.
     - No row reads this loop. The mismatch samples of iq_ratio and loop_inner at half the quiescent
       current sunk stand nearest.
   * - 5
     - Mismatch of the small floor diode moves the floor by about 18 % per sigma.
     - serious
     - Open. Floor diode and mirror as equal unit devices.
     - iq_ratio (row iq_accuracy, 10 samples at every corner).
   * - 6
     - The floor steps from 16 to 194 uA on a mode change at 1.75 V.
     - serious
     - Left to the next part, which orders the mode change.
     - follow (mode_step, pending).
   * - 7
     - The floor diode keeps charge from the previous conversion, and the boosts wait for `later` after
       every release.
     - serious
     - Left to the next part, which resets every node that can carry history. The hold on the floor
       mirror's gate now sets that gate and the floor diode to vdd while powered down.
     - wake_way (wake_excursion, pending); the next part's wake-up after a conversion.
   * - 8
     - The first-stage boost's loop gain is near one, so mismatch decides whether it latches.
     - minor
     - Open, with row 2.
     - small.
   * - 9
     - mirror falls to 293 mV below out in low power at tt with the input at 0 V.
     - minor
     - The mirror clamp was not built. On the extracted core the fall reaches 359 mV in low power at
       fast_hot, so the row is missed.
     - recover_mirror, pending.
   * - 10
     - The rising copy of the drive floor feeds the well clamps.
     - minor
     - The copy was removed for the wake-up (doc/failures.md).
     - step_well and recover_well at fast_hot.
   * - 11
     - The falling boost shares xmrefsw with mref.
     - minor
     - Open. The falling slew at slow_cold is set elsewhere.
     - settle at slow_cold with 5.5 V.
   * - 12
     - The drive floor sits closer to the working level at the sf corners.
     - minor
     - Not run at those corners.
     - ``make crossed``, not run for this change.
   * - 13
     - The fast-mode supply at tt is 13 uA from its limit.
     - minor
     - None needed now. Later fixes must take current from an existing branch.
     - supply (row idd_fast).

Split clamp of the drive bound
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the input below the output range the bound's own loop rang in fast mode, near 16 MHz on the extracted
core at tt (drive 171 mV and out 12.7 mV peak to peak), and on the schematic too. mpd holds out in that
state, so above the zero of xrzero and xcouter at 4.2 MHz drive is only 9.5 kohm with about 0.33 pF, and a
loop break at the gate of xmsensehigh gave 23 dB of gain there with poles near 6 MHz (high) and 8 MHz
(highn) and -3 degrees of margin. The fix splits the clamp: six units in fast mode and fourteen more
switched in by fast_b in low power, where the bound's currents fall tenfold and the OTA's only 2.5 times.
It was reviewed by reading before it was built, with short runs on the extracted core where a figure had
to be confirmed. The findings:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The split's fast-mode loop has 52, 84 and 44.5 degrees at tt, slow_cold and fast_hot (loop break,
       input at 0 V); seven or eight units give less.
     - minor
     - Six units kept. The loop acts only out of range, and no ringing remains in any transient.
     - recover, row recover_ripple (new) at every corner in both modes.
   * - 2
     - A mode change while the bound clamps: from low power to fast the six units start at the low-power
       bias, and drive runs up to 0.87 V above its bound at slow_cold for 0.7 us. out does not move.
     - minor
     - None. A change from fast to low power with the input at 0 V lifts out by 0.33 V in the first
       design as well, which is the open mode step.
     - follow (mode_step, pending).
   * - 3
     - clamplow floats at 0.4 V to 0.7 V while fast and dumps at most 85 fC when the switch closes, about
       3 fC of it into drive.
     - minor
     - None needed, under 1 mV on drive.
     - recover in low power.
   * - 4
     - Six units hold the OTA's current at the lower output limit with about 1.3 times to spare at
       slow_cold, and xmhighd and xmhighnd are single small devices.
     - serious
     - Open. In one of ten mismatch samples at slow_cold with 5.5 V drive ran to 5.15 V while the input
       sat at 0 V, and the return to VDD - 1 V settled in 2.98 us (2.41 us with twenty units).
       More holding current raises the loop gain in proportion, and larger devices lower the internal
       poles, so no change of sizes met both (doc/failures.md). The high, highn and highsw tracks lie side
       by side, and their 45 fF of coupling sets the pole at high.
     - ``make recover-mismatch`` (doc/sweeps.md); signoff/pending recover_mismatch.
   * - 5
     - On the return from vdd to VDD - 1 V the six units saturate, so out dips 303 mV below its level at
       tt in fast mode (217 mV with twenty), 277 mV at slow_cold and 353 mV at fast_hot on the
       hand-edited netlist, and 308, 279 and 355 mV in the signoff run on 8addfe4. The same holds for
       the falling full-range step at slow_cold, which now overshoots by 103.5 mV (9.3 mV with
       twenty).
     - serious
     - Open. The bound answers late because high must fall about 1 V on the 1.65 uA of xmhighsink before
       xmhighd conducts. A clamp that holds high one V_SG below vdd while idle would cut about 80 ns of
       that for about 3 uA, and it needs its own review. The well rule holds (mirror at most 82 mV above
       out).
     - recover, fast mode, every corner; settle, step_overshoot (pending).
   * - 6
     - The bound is off at the working point, and the clamp's total width is unchanged.
     - minor
     - Every row was run again on the new extraction.
     - ``signoff run`` of both configurations.
   * - 7
     - A follower ceiling like the drive floor, or cutting the OTA's fall boost while the bound clamps,
       would hold more without the loop gain.
     - minor
     - Not built. The ceiling leaks into drive at the working point and the cut needs a new port.
     - None yet.
   * - 8
     - Layout: the two new devices join row 3 beside the clamp, clamplow gets a track and a spine.
     - minor
     - Drawn.
     - tsuba_core: DRC, LVS.

Device voltages
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A bgate switch driven by bdet delayed the boost at slow_cold, and a later left floating voided
       the inner-loop reading at 5.5 V.
     - serious
     - Switch dropped, later bled. The holds read sound.
     - settle, loop_inner; signoff run on 48ebfea.

Floor at the enable edge
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Switched in by `later`, the floor came in after a settled 1.75 V output at slow_cold and moved it
       past the band.
     - serious
     - Sink on en, mirror gate held until release.
     - wake_low_fast_mismatch, signoff run on a26f10a.
