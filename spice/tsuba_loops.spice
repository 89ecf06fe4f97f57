* both loops broken out for the loop testbenches
.subckt tsuba_loops in fb_outer amp_out pu_gate out en fast vdd vss vss_out
xbias en fast en_b fast_b ibias_ota ibias_amp ibias_ref vdd vss tsuba_bias
xota fb_outer in drive ibias_ota en en_b fast fast_b rel_b slew_dn vdd vss tsuba_ota
xcore drive amp_out pu_gate out ibias_amp ibias_ref en en_b fast fast_b rel_b slew_dn vdd vss vss_out tsuba_core
.ends tsuba_loops
