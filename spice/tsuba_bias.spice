.subckt tsuba_bias en fast en_b fast_b ibias_ota ibias_amp ibias_ref vdd vss

* enable and mode inverters
xen_b_p en_b en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.2 pF in under 20 ns
xen_b_n en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 pF in under 20 ns
xfast_b_p fast_b fast vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ holds fast_b within 0.5 mV of its rail against the core's switch gates
xfast_b_n fast_b fast vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as xfast_b_p

* nmos pair, ratio 4
xdiode nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ near weak inversion in both modes
xwide1 pbias nbias source vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of xdiode
xwide2 pbias nbias source vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of xdiode
xwide3 pbias nbias source vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of xdiode
xwide4 pbias nbias source vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of xdiode

* degeneration resistor
* xshort bypasses the low-power section in fast mode, so the core itself changes current.
xres_fast source split vss sky130_fd_pr__res_high_po w=0.69 l=36 $ sets the fast current
xres_low1 split low1 vss sky130_fd_pr__res_high_po w=0.69 l=41 $ about 95 kohm with xres_fast, tuned for the tenfold step
xres_low2 low1 low2 vss sky130_fd_pr__res_high_po w=0.69 l=41
xres_low3 low2 low3 vss sky130_fd_pr__res_high_po w=0.69 l=41
xres_low4 low3 vss vss sky130_fd_pr__res_high_po w=0.69 l=41
xshort split fast vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ below 1 % of the fast resistor

* pmos mirror
xleft left pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror device, 5 uA and 0.5 uA
xright right pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror device
xleft_cas nbias pcas left vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vsg for output headroom
xright_cas pbias pcas right vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vsg for output headroom

* cascode bias
* two stacked diodes put pcas at vdd - 2 Vsg, which gives every mirror device Vsd of about Vsg.
xcas_enable feed en_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops a few mV
xcas_upper upper upper feed vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the unit mirror device
xcas_lower pcas pcas upper vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the unit mirror device
xcas_sink pcas nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xdiode

* start-up
* kick is held at vdd in power-down, so the core is kicked as soon as en rises. On a supply ramp
* pcas drifts up with vdd and shuts the cascodes, so kick pulls pcas down as well as pbias.
xstart_pull1 pull1 vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 320 um of channel in all keeps the idle pull-up near 0.25 uA
xstart_pull2 pull2 vss pull1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_pull3 pull3 vss pull2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_pull4 pull4 vss pull3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_pull5 pull5 vss pull4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_pull6 pull6 vss pull5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_pull7 pull7 vss pull6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_pull8 pull8 vss pull7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_pull9 pull9 vss pull8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_pull10 pull10 vss pull9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_pull11 pull11 vss pull10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_pull12 pull12 vss pull11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_pull13 pull13 vss pull12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_pull14 pull14 vss pull13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_pull15 pull15 vss pull14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_pull16 kick vss pull15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_sense kick nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice xdiode, outruns the pull-up at the low-power current
xstart_kick pbias kick inject vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tens of uA while kick is high
xstart_gate inject en nbias vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xstart_kick
xstart_cas pcas kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the cascode bias diodes

* power-down clamps, sized for leakage only
xclamp_n nbias en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_p pbias en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_cas pcas en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_kick kick en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable hold
* en_b must fall slowly at enable, because the start-up pulls pbias down while xclamp_n still holds nbias. Once kick has
* fallen, xen_b_hold holds en_b at vss against the core's switch gates.
xrunning_p running kick vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xrunning_n running kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xen_b_hold en_b running vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ six times xen_b_n

* outputs
xota ota_mid pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the unit
xota_cas ibias_ota pcas ota_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same density as xright_cas
xamp amp_mid pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the unit
xamp_cas ibias_amp pcas amp_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same density as xright_cas
xref ref_mid pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the unit
xref_cas ibias_ref pcas ref_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same density as xright_cas

.ends tsuba_bias

