.subckt tsuba_ota inp inn drive ibias en en_b fast fast_b rel_b slew_dn vdd vss

* bias diode and its copies
xmbias ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 uA a unit at gm/Id near 10
xmtail tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 3x, V_DS,sat near 0.1 V for the 1.75 V input
xmsinkp pbias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1x, sets the pbias settling time
xmsinkc pcas ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter, small branch

* pmos bias
xmpbias pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=18.7 l=12.5 ad=5.423 as=5.423 pd=37.98 ps=37.98 $ a third of a folding source
xmpcasa pcasx pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.9 l=10 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ triode, V_SD 0.8 V fast and 0.27 V low power
xmpcasb pcas pcas pcasx pcasx sky130_fd_pr__pfet_g5v0d10v5 w=3.3 l=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ same density as the cascodes

* input pair
xmin1 fold1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ 243 um2 for offset, W/L 3 for I_tail/gm1 of 0.33 V
xmin2 fold2 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=27 l=9 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ 243 um2 for offset, W/L 3 for I_tail/gm1 of 0.33 V

* folding sources
xmfold1 fold1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=56 l=12.5 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 700 um2 and gm/Id near 3 for offset
xmfold2 fold2 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=56 l=12.5 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 700 um2 and gm/Id near 3 for offset

* pmos cascodes
* Each cascode has its own well tied to its source, so its threshold tracks xmpcasb without body effect.
xmcp1 mtop pcas fold1 fold1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ V_SD,sat near 0.18 V for drive swing
xmcp2 drive pcas fold2 fold2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ V_SD,sat near 0.18 V for drive swing

* nmos cascode mirror
xmcn1 mtop mtop mmid1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low V_GS keeps mtop below the left cascode
xmcn2 drive mtop mmid2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low V_GS keeps mtop below the left cascode
xmmir1 mmid1 mmid1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=13 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 195 um2 and gm/Id near 4 for offset
xmmir2 mmid2 mmid1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=13 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 195 um2 and gm/Id near 4 for offset

* power-down clamps
* Every node of the folding branches has a clamp. One left floating is kicked beyond a rail when pbias, drive,
* mtop and mmid1 are clamped, and only its junctions would bring it back.
xmoffd drive en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, static clamp
xmoffp pbias en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, static clamp
xmoffc pcas en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
xmoffpx pcasx en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
xmofff1 fold1 en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
xmofff2 fold2 en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static clamp
xmoffb ibias en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, static clamp
xmoffm1 mtop en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, static clamp
xmoffm2 mmid1 en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, static clamp
xmoffm3 mmid2 en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrowest, little charge into mmid2 at enable

* mirror floor
* At enable the wake boost swings pcas and fold1 by volts before the folding current arrives, which kicks mtop
* below vss. xmtopfloor pulls it back and is off once mtop is a threshold above vss.
xmtopfloor vdd ibias mtop vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two fifths of a bias unit

* wake boost
* The diode alone needs about 0.6 us to pull the folding gates off vdd. xmwrep compares a 1/37 copy of the
* folding current with 88 % of its target in xmwsink, and while it falls short kick stays low and
* xmwboost and xmwboostc pull pbias and pcas down. Once running kick sits near vdd and both are off.
* The fall of pbias and pcas pulls kick below vss through the boost gates. xmkickfloor holds it up while xmwsink
* holds it low, and is off long before kick rises far enough to stop the boost.
xmwrep kick pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ folding length, 0.8 uA at target
xmwsink kick ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.7 uA, boost stops near 88 %
xmwboost pbias kick wake vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, limits the pbias undershoot
xmwboostc pcas kick wake vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, limits the pcas undershoot
xmwen wake en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, opens the boost in power-down
xmoffk kick en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrowest, little charge into kick at enable
xmkickfloor vdd ibias kick vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half of xmwsink

* slew boost
* Both detectors compare a third of the left fold current (30 uA minus the xmin1 current) with fractions of a folding source, so they trip at a fixed share of the steered tail whatever the pair's inversion level.
* rise trips once xmin1 carries under 15 % of the tail, fall once it carries over 85 %.
xmrelinvp rel rel_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmrelinvn rel rel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* rise detector
xmrisesense risesn mmid1 risesw vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=6.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a third of xmmir1 at half its length, less load on mmid1
xmrisesw risesw rel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off until release, a few mV on
xmoffrw risesw rel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrowest
xmrisecas risecmp mtop risesn vss sky130_fd_pr__nfet_g5v0d10v5 w=3.33 l=1 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 $ a third of xmcn1, holds the sense at the mirror V_DS
xmriseref risecmp pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15.87 l=12.5 ad=4.6023 as=4.6023 pd=32.32 ps=32.32 $ 0.85 of a third of a folding source
xmrisediode risecmp risecmp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the excess
* risecmp is held at vdd until release. risesn is freed at enable, because xmrisecas would otherwise conduct
* from risecmp into its clamp. While pbias settles after the wake boost, the reference's channel charge pushes
* about 1 uA into risecmp, so xmoffrc must be wide to hold it within a fraction of a millivolt of vdd.
xmoffrc risecmp rel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 1 kohm
xmoffrs risesn en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrowest, little charge into risesn at enable
* risecmp idles at vdd and risen at vss, and drive kicks risen below vss through xmriseboost. xmrisemcas keeps
* the drain of xmrisemirror near 2 V, and xmrisekeep keeps a little current in it so that risem never floats.
xmrisemirror risem risecmp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.6 uA fast and 0.16 uA low power at tt
xmrisemcas risen ibias risem vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmfallpd
xmrisekeep risem fallbleed vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a fifth of the bleed
xmrisend risen risen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1.6 uA at full excess in fast mode
xmrisebleed risen ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.2 uA fast, 0.17 uA net of xmrisekeep, cuts the weak-inversion tail of the boost after a step
xmriseclamp risen rel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the boost off until release, since pbias falling at enable pulls risecmp down through the reference's C_gd
xmriseboost drive risen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 m=25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 40 uA sunk from drive at tt in fast mode, L = 1 um keeps the ratio against V_DS

* fall detector
xmfallsense fallsn mmid1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=6.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a third of xmmir1 at half its length
xmfallcas fallcmp mtop fallsn vss sky130_fd_pr__nfet_g5v0d10v5 w=3.33 l=1 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 $ a third of xmcn1
xmfallref fallref pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=12.5 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 0.15 of a third of a folding source
xmfallsw fallcmp rel_b fallref vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off until release
xmfalldiode fallcmp fallcmp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ takes the excess
xmfallmirror fallp fallcmp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1.6 uA fast and 0.16 uA low power at tt
xmofffs fallsn rel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrowest
xmofffc fallcmp rel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
* fallref is held at vdd until release. Behind the long reference alone, the reference's channel charge lifts it
* above vdd while pbias settles.
xmofffr fallref rel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
* drive kicks fallgate above vdd through xmfallboost. xmfallmcas keeps fallp, the drain of xmfallmirror, below
* pbias, and xmfallkeep keeps a little current in it so that fallp never floats.
xmfallmcas fallgate pbias fallp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmfallpd
xmfallkeep fallp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a fifth of the bleed
xmfallpd fallgate fallgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.6 uA at full excess in fast mode
xmfallbleedsink fallbleed ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.17 uA fast
xmfallbleedd fallbleed fallbleed vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode for the bleed
xmfallbleed fallgate fallbleed vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.2 uA fast, 0.17 uA net of xmfallkeep, cuts the weak-inversion tail of the boost after a step
xmfallclamp fallgate rel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the boost off until release
xmfallboost drive fallgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 25 uA into drive at tt in fast mode
xmfallport slew_dn fallgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 5 uA for the stage boost

cwire drive vss 20f $ estimated wire load

.ends tsuba_ota
