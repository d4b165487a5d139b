startup_path block bench: bias pre-charge, COMP1 thresholds and VIN current
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/comp1.spice
.include $ROOT/circuits/ring_osc.spice
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17

* SUPPLIES
* VIN ramps over 50 us from a discharged chip. V_OUT is emulated by a slow ramp
* that crosses COMP1's thresholds at 1 mV/us up and down.
Vin vin 0 pwl(0 0 10u 0 60u {vdd})
Vout vout 0 pwl(0 0 60u 0 110u 0.85 160u 0.95 300u 0.95 420u 0.83 470u 0.83 520u 1.0)

* REFERENCES
Iib 0 ibias pwl(0 0 10u 0 60u 1.2n)
Rib ibias 0 1G
Cib ibias 0 1p
Vref vref_src 0 0.4
Rref vref_src vref1 10k

* DIVIDER COPY
Rtop vout tap_b 10Meg
Rbot tap_b 0 8Meg
Ctap tap_b 0 50f

* CONTROLS
Vrf rf_src 0 0
Rrf rf_src ring_fast_hv 10k

xbias vin vout 0 ibias in_range pb_hv pb_lv bias
xcomp1 vin 0 vref1 tap_b pb_hv in_range comp1
xring vin 0 pb_hv in_range ring_fast_hv clk_ring ring_osc
.ic v(xring.n1)=0

* LOADS
* pb_lv gates of COMP2 and the LCM, clk_ring into a level_down input
xl1 lvd pb_lv vout vout sg13_lv_pmos w=1u l=8u
xl2 lvd pb_lv vout vout sg13_lv_pmos w=1u l=8u
xl3 lvd pb_lv vout vout sg13_lv_pmos w=1u l=8u
xl4 lvd pb_lv vout vout sg13_lv_pmos w=1u l=8u
Vlvd lvd 0 0
Vload vin_load 0 {vdd}
xlp ld clk_ring vin_load vin_load sg13_hv_pmos w=0.6u l=0.45u
xln ld clk_ring 0 0 sg13_hv_nmos w=0.3u l=0.45u

.control
save v(vin) v(vout) v(in_range) v(ibias) v(pb_hv) v(pb_lv) i(vin) i(vlvd) v(clk_ring)
tran 5n 700u 0 100n
let vh = 0.5*v(vin)[length(v(vin))-1]
meas tran t_up when v(in_range)=$&vh rise=1
meas tran t_down when v(in_range)=$&vh fall=1
meas tran vth_up_v find v(vout) at=$&t_up
meas tran vth_down_v find v(vout) at=$&t_down
meas tran ilv_final avg i(vlvd) from=600u to=700u
meas tran ilv_start avg i(vlvd) from=130u to=140u
meas tran vib_final avg v(ibias) from=600u to=700u
meas tran vib_early avg v(ibias) from=60u to=70u
meas tran vib_170 avg v(ibias) from=170u to=180u
meas tran iin avg i(vin) from=550u to=700u
let iin_vin_na = -iin*1e9
let i_lv_copy_na = ilv_final*1e9/4
let i_lv_copy_start_na = ilv_start*1e9/4
echo vth_up_v = $&vth_up_v
echo vth_down_v = $&vth_down_v
echo iin_vin_na = $&iin_vin_na
echo pb_lv_copy_na = $&i_lv_copy_na
echo pb_lv_copy_at_130us_na = $&i_lv_copy_start_na
echo ibias_v_at_60us = $&vib_early
echo ibias_v_at_170us = $&vib_170
echo ibias_v_final = $&vib_final
wrdata $ROOT/build/blocksim/startup_path_wave.txt v(vin) v(vout) v(in_range) v(ibias) v(pb_hv) v(pb_lv) i(vin) i(vlvd) v(clk_ring)
.endc
.end
