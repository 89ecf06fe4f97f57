.subckt tsuba_amp inp inn out ibias en en_b fast fast_b rel_b vdd vss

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
xtripup trip fast vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 4 uA from the supply in low power only, set by its length
xwidep wide trip vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak against xwiden, threshold near 1.2 V for an early turn
xwiden wide trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong against xwidep
xwidebp wide_b wide vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gates in a few ns
xwidebn wide_b wide vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch gates in a few ns

* parking replica
xmpark park park vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one xmdrive unit
xmparksink park ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one sink unit, the level of first in fast mode

* compensation
* in low power both capacitors sit on first, and xrfastlow gives the fast branch the same time constant as the low branch
* the bottom plates face first and plate_low, because their substrate capacitance behind a
* nulling resistor costs the low-power inner loop about 10 degrees
xcfast null_fast first sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16 $ 29 pF, inner crossover below the output pole pair with the wiring of the drawn core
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
xofffirst first en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, parking only
xoffmir mir en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, parking only
xoffpark park en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, parking only
xofftrip trip en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, parking only
xoffbias ibias en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, parking only

.ends tsuba_amp
