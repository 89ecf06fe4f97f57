.include tsuba_loops.spice

.subckt tsuba in out en fast vdd vss
xloops in out pu_gate pu_gate out en fast vdd vss vss tsuba_loops
.ends tsuba
