.subckt tsuba_amp inp inn out ibias en en_b fast fast_b vdd vss

* bias mirror
xmbias ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA per unit in fast mode
xmtail tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 uA, Vdsat 0.18 V keeps 1.75 V input
xmsink out ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA, the only pull-down

* input pair
xmin1 mir inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 200 um2 for offset
xmin2 first inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 200 um2 for offset

* mirror load
xmload1 mir mir vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 112 um2, Vov 0.5 V keeps load gm low for offset
xmload2 first mir vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 112 um2, Vov 0.5 V keeps load gm low for offset

* second stage
xmdrive out first vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm 0.3 mS puts p2 near 9 MHz with 5 pF

* parking replica
* xmpark is one unit of xmdrive at a tenth of its current, so it holds the working voltage of first in both modes
xmpark park park vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one xmdrive unit
xmparksink park ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one sink unit

* fast compensation
xswfast first fast_b plate_fast vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small for little charge on first
xpkfast plate_fast fast park vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, carries no current
xcfast plate_fast null_fast sky130_fd_pr__cap_mim_m3_1 w=95 l=95 $ 18 pF, inner crossover below the output pole pair
xrfast null_fast out vss sky130_fd_pr__res_high_po w=0.69 l=9 $ 4.5 k plus switch, zero a little above the crossover

* low-power compensation
xswlow first fast plate_low vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small for little charge on first
xpklow plate_low fast_b park vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, carries no current
xclow plate_low null_low sky130_fd_pr__cap_mim_m3_1 w=130 l=130 $ 34 pF, inner low-power crossover below the output pole
xrlow null_low out vss sky130_fd_pr__res_high_po w=0.69 l=100 $ 47 k, near 1/gm2 at the low-power current

* power-down clamps
xoffout out en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the gate of mpu at vdd
xofffirst first en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, parking only
xoffmir mir en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, parking only
xoffpark park en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, parking only
xoffbias ibias en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, parking only

.ends tsuba_amp
