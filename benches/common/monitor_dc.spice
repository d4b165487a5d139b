* MONITOR AT ITS STARTING LOAD
* The steady-state pass holds the clock with g2 high, so sa sits at V_REF2 and sb at vcs, but
* the integrator's vn has no DC path and C_L draws nothing from X. For this pass only, a source
* draws the mean current that C_L takes at the bench's starting load (about 0.9 % of it,
* C_L V_REF2 once a clock cycle of two 42 pC toggles), and vn is held at vcm + X - V_REF2. The
* OTA then sets vi so that the source carries that current with X at V_REF2, and the measured
* pass starts from there.
.option rshunt=1e13
Iinit_x {lcm}x 0 {0.009*iload_start}
Btie_vn {lcm}vn 0 I=(v({lcm}vn)-v({lcm}vcm)-v({lcm}x)+v(vref2))*1m
.nodeset v({lcm}x)=0.3 v({lcm}vcm)=0.15 v({lcm}vn)=0.15
