.include tsuba_amp.spice
.include tsuba_stage.spice

.subckt tsuba_core drive amp_out pu_gate out ibias_amp ibias_ref en en_b fast fast_b rel_b slew_dn vdd vss vss_out
xamp out mirror amp_out ibias_amp en en_b fast fast_b rel rel_b vdd vss tsuba_amp
* pd_gate is named at this level, so testbenches reach it on the extracted layout too
xstage drive pu_gate mirror pd_gate out ibias_ref en en_b fast fast_b rel rel_b slew_dn vdd vss vss_out tsuba_stage
.ends tsuba_core
