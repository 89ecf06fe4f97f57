* cells for stress_deck.sp
.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 $ pull-up
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1
+ l=0.5
xc y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends inverter
.subckt pair in out vdd gnd
xfirst in mid vdd gnd inverter
xsecond mid out vdd gnd inverter
.ends pair
