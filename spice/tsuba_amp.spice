.subckt tsuba_amp inp inn out ibias en en_b fast fast_b rel rel_b vdd vss

* bias mirror
xmbias ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA per unit in fast mode
xmtail tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 uA, Vdsat 0.18 V keeps 1.75 V input
xmsink out ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA, the only pull-down
xmsinklow sinklow ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ doubles the low-power sink to 5 uA for gm2
xswsink out wide_b sinklow vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV at 2.5 uA

* input pair
xmin1 mir inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 200 um2 for offset
xmin2 first inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 200 um2 for offset

* mirror load
xmload1 mir mir vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 112 um2, Vov 0.5 V keeps load gm low for offset
xmload2 first mir vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 112 um2, Vov 0.5 V keeps load gm low for offset

* second stage
* eight of the ten units leave in low power while the sink doubles, so every unit carries 2.5 uA in both modes and first keeps its level across a mode change
xmdrive out first vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units stay, gm2 for the low-power loop
xmdrivefast out first boost vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ with xmdrive, gm 0.3 mS puts p2 near 9 MHz
xswdrive boost wide_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 mV at 20 uA

* width change
* going to low power the units leave when ibias falls below the pull-up, not at the fast edge, because ibias takes
* 0.05 to 0.3 us to settle and the unit density must follow it. The pull-up is off in fast mode: its current rises
* with vdd and falls with temperature, so at ss, 5.5 V and -40 C it outran the fast ibias and left the amp narrow.
xmtrip trip ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7.5 uA in fast mode, 0.75 uA against the pull-up in low power
* the long pull-up keeps its gate on vss, because its channel charge would lift trip above vdd if it were switched,
* and a short switch on the supply side cuts it, so the node between them follows trip down in fast mode
xtripupsw tripfeed fast vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, on in low power only
xtripup trip vss tripfeed vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 4 uA, set by its length; follows trip down in fast mode
* in low power, once wide has fallen, trip is held at vdd through the pull-up's switch, since the long pull-up alone
* left it above vdd after every kick; the keeper is cut with that switch in fast mode, so it cannot hold trip against xmtrip
xtripkeep trip wide tripfeed vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xwidep wide trip vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak against xwiden, threshold near 1.2 V for an early turn
xwidekeep wide wide_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds wide at vdd once wide_b has fallen, since weak xwidep alone left it above vdd after each kick
xwiden wide trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong against xwidep
xwidebp wide_b wide vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the switch gates in a few ns and holds wide_b against the kicks of the mode edges
xwidebn wide_b wide vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the switch gates in a few ns and holds wide_b against the kicks of the mode edges

* parking replica
xmpark park park vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one xmdrive unit
xmparksink park ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one sink unit, the level of first in fast mode

* floor and boost bias
* park is not used here, because xclow kicks it by several uA in fast mode while pu_gate swings
xmfref fref fref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one xmdrive unit (w=8 l=2)
xmfrefsink fref ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one sink unit
* fref is not clamped while powered down: it rests at the idle level of its diode below vdd, where the rise of ibias
* at wake-up cannot lift it above vdd against later at vss

* late enable
* until release first is precharged about one V_SG of mpu above its working level and pu_gate sits at vdd.
* The boosts therefore wait for later, since enabled at release they drove pu_gate 1 V past its working level.
xmlatersrc latersrc fref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, 2.5 uA fast and 0.25 uA low power
* later stops a diode drop below vdd, because held at vdd by the source alone it took the step of fref at every
* mode change past the rail
xmlaterdiode later later latersrc vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, for little charge on later
xmlaterbleed later ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ an eighth of a sink unit, keeps the diode conducting so that later has a defined level
xmlaterrst later rel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds later low until release and while powered down
xclater later vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, 1 V about 0.7 us after release in fast mode and 7 us in low power at tt

* floor on mpu
* The floor also sources the full first-stage imbalance (six sink units), so at the floor the sense carries
* I_sink - I_imbalance / 8, and mpu carries about 40 times that.
* The sense drain is cascoded from tail, which follows out, so the sense sees the V_SD of mpu. Without it, DIBL at
* L = 0.5 um put the floor at 0.85 of Iq.
* The sink runs from the enable edge, so that fsense is at its working level before the output settles, and the
* mirror gate is held at vdd until release, so that the floor feeds nothing into first during the precharge.
xmfsense fsensed out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ one mpu unit (w=50 l=0.5)
xmfcasc fsense tail fsensed vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds the sense drain near out
xmfsink fsense ibias fsinks vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two sink units, 5 uA fast and 0.5 uA low power
xmfsw fsinks en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few mV at 5 uA, on while enabled
xmfgatehold fgate rel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, on xcfilter's plate, which xrfilter lets go in about 80 ns
xmfgate fdiode fbias fsense vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, near weak inversion
xmfdiode fdiode fdiode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes the deficit of the sense
* above about 1 MHz the floor loop sees the nulling resistor, a gain shelf near 1.3 in fast mode, so the mirror gate is filtered
xrfilter fdiode fgate vss sky130_fd_pr__res_high_po w=0.69 l=340 $ 177 k, with xcfilter a pole near 2 MHz
xcfilter fgate vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, small because below the pole it loads fdiode
xmfmirror first fgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight diodes into first

* floor gate bias
* xmfgate sits two V_GS up, because with its gate on ibias it left xmfsink in triode and the floor dead at slow_cold
xmfbiassrc fbias fref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a unit, 1.25 uA fast
xmfbiasup fbias fbias fbiasmid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit (w=2 l=2)
xmfbiasdn fbiasmid fbiasmid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit (w=2 l=2)

* pull-down boost
* a drive replica against an eighth of its working current, so the boost needs first about 75 mV above its working level
xmbrep bdet first vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one xmdrive unit (w=8 l=2)
xmbref bdet ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ an eighth of a sink unit, 0.31 uA fast
xmbreflow bdetlow ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one sink unit more in low power, where a drive unit still carries 2.5 uA
xmbreflowsw bdet wide_b bdetlow vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmblim blim fref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, 10 uA fast and 1 uA low power
xmbon bgate bdet blim vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steep, bdet swings nearly rail to rail
xmbdiode bgate bgate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit (w=2 l=2)
xmbkeep bgate ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of a sink unit, pulls bgate up to vss when an edge kicks it below, where the diode cannot
xmbgatelift vdd ibias bgate vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of a sink unit, with xmbkeep bgate rests near 0.1 V and an edge cannot leave it below vss
xmbsink out bgate bsinks vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 80 uA fast, three times xmsink
xmbsw bsinks later vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ off until later rises, a few mV at 80 uA

* first-stage slew boost
* A scaled copy of xmload1 is held against three sink units, so it trips at 0.75 of the tail current, about 40 mV
* across the pair. Its excess becomes extra tail current, which the steered pair passes on to first and which
* splits evenly, with no effect on first, once the pair comes back to balance.
* With the copy at 2/3 and the tail mirror at twice the diode, the loop through the pair has a gain of 1/0.75,
* so the boost turns off at the same steering where it turned on. A higher gain latched it and overshot by 270 mV.
xmsrcopy sdetp mir vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9.35 l=8 ad=2.71 as=2.71 pd=19.28 ps=19.28 $ 2/3 of xmload1
xmsrsw sdet later sdetp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off until later rises
xmsrref sdet ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with xmsrhold three sink units, 7.5 uA fast and 0.75 uA low power
* the third reference unit sits on sdetp, so sdetp stays below vdd while later holds xmsrsw off. Floating there, it
* followed mir and the wake-up above vdd against later at vss.
xmsrhold sdetp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit (w=2 l=2)
xmsrdiode sdet sdet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the excess, small for a fast onset
xmsrtail tail sdet slim vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the diode
xmsrlim slim ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 18 sink units cap the extra tail at 45 uA fast

* compensation
* in low power both capacitors sit on first, and xrfastlow gives the fast branch the same time constant as the low branch
* the bottom plates face first and plate_low, because their substrate capacitance behind a
* nulling resistor costs the low-power inner loop about 10 degrees
xcfast null_fast first sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22 $ 40 pF, inner crossover below the output pole pair, and the outer gain margin at fast_hot with the wiring of the drawn core
xrfast null_fast split vss sky130_fd_pr__res_high_po w=0.69 l=10 $ 5.2 k, with xswnull the zero a little above the crossover
xrfastlow split out vss sky130_fd_pr__res_high_po w=0.69 l=136.5 $ 68 k, the time constant of xrlow with xclow
xswnull split fast_b out vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1.4 k, shorts xrfastlow in fast mode
xswlow first fast plate_low vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small for little charge on first
xpklow plate_low fast_b park vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, carries no current
xclow null_low plate_low sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 $ 51 pF, 70 pF in all keeps the low-power crossover below p2
xrlow null_low out vss sky130_fd_pr__res_high_po w=0.69 l=78.75 $ 39 k, zero in the left half-plane with gm2 of 5 uA, and a gain shelf low enough that the loop crosses before the parasitic poles near 2 MHz

* miller precharge
* until release first is held below vdd by about the working V_SG of xmdrive less that of mpu, so when pu_gate is let go it falls with first and stops near its working level
xmprelevel prelevel prelevel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one xmdrive unit (w=8 l=2)
xmpresink prelevel ibias presinks vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three xmsink units (w=2 l=2), 7.5 uA
xmpresinklow prelevel_low ibias presinks vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 14 more in low power, where pu_gate falls slower and must start from a lower first
xmpresinklowsw prelevel wide_b prelevel_low vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum
xmpresinksw presinks rel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off after release
xmprefollow first prelevel prefollows first sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ one mpu unit (w=50 l=0.5) in its own well, carries the first-stage current
xmprefollowsw prefollows rel_b prefollowen vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off after release
xmprefollowen prefollowen en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off while powered down, where first sits on vdd and the follower leaks 0.4 uA at fast_hot

* power-down clamps
xoffout out en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the gate of mpu at vdd
* The Miller capacitors discharge in local loops while powered down: xofffirst shorts xcfast, and in fast mode xoffpark
* with xpklow shorts xclow and xrlow. Parked on vdd, first and plate_low drained that charge through the clamps of out,
* which held out and split a few mV above vdd for microseconds.
xofffirst first en null_fast vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, about 12 k across xcfast
xoffpark park en out vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, with xpklow across xclow and xrlow in fast mode
xoffmir mir en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, parking only
xofftrip trip en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks trip at vdd while powered down
xofftripdummy trip en_b trip vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, takes back the charge that xofftrip leaves on trip as en rises and a little more, since the rise of ibias lifts trip through xmtrip before xmtrip pulls it down
xoffboost boost en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ xswdrive left boost 0.4 V above vdd when the amp turned narrow at power-down
xofffsense fsense en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pu_gate and the rising fdiode lift the idle sense above vdd at power-down, when the sink leaves with en
xoffprelevel prelevel en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ first lifts prelevel above vdd through the gate of xmprefollow at power-down
xoffpreleveldummy prelevel en_b prelevel vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, takes back the charge that xoffprelevel leaves on prelevel as en rises
* sdetp and bdet rest where the wake-up takes them anyway, away from the rail that the wake-up kicks would cross,
* and both are held until release rather than only while powered down: sdetp so that it has no path to vss
* through xmsrsw when later is high, bdet against the falling edge of rel_b.
xoffsdetp vdd rel_b sdetp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, a threshold below vdd
xoffbdet bdet rel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* a follower lifts bdet once it falls to the bottom, since the edge of rel_b at release leaves it below vss and
* xmbref alone has some hundred kohm there; it turns off well before bdet reaches the threshold of xmbon
xmbdetlift vdd ibias bdet vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a sink unit, bdet rests a little above vss while the boost is on
xoffbias ibias en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, parking only

.ends tsuba_amp
