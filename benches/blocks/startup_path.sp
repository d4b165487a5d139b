startup_path block bench: bias pre-charge, COMP1 thresholds and VIN current
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/comp1.spice
.include $ROOT/circuits/ring_osc.spice
.option method=gear reltol=1e-4 trtol=1
.csparam vdd={vdd}

* SUPPLIES
* VIN ramps over 50 us from a discharged chip. V_OUT is emulated by a slow ramp
* that crosses COMP1's thresholds at 2 mV/us, up at about 135 us and down at
* about 540 us.
Vin vin 0 pwl(0 0 10u 0 60u {vdd})
Vout vout 0 pwl(0 0 60u 0 110u 0.85 160u 0.95 500u 0.95 560u 0.83 620u 0.83)

* REFERENCES
* IBIAS as in the converter, 1.2 nA with 20 GOhm and 1 pF at the pin
Iib 0 ibias pwl(0 0 10u 0 60u 1.2n)
Rib ibias 0 20G
Cib ibias 0 1p
Vref vref_src 0 0.4
Rref vref_src vref1 10k
Cref vref1 0 50f

* DIVIDER COPY
Rtop vout tap_b 10Meg
Rbot tap_b 0 8Meg
Ctap tap_b 0 2p

* CONTROLS
Vrf rf_src 0 0
Rrf rf_src ring_fast_hv 10k

xbias vin vout 0 ibias in_range pb_hv pb_lv bias
xcomp1 vin 0 vref1 tap_b pb_hv in_range comp1
xring vin 0 pb_hv in_range ring_fast_hv clk_ring ring_osc

* LOADS
* pb_lv gates of COMP2 and the LCM, one pb_hv unit copy as a probe, and clk_ring
* into a level_down input
xl1 lvd pb_lv vout vout sg13_lv_pmos w=1u l=8u
xl2 lvd pb_lv vout vout sg13_lv_pmos w=1u l=8u
xl3 lvd pb_lv vout vout sg13_lv_pmos w=1u l=8u
xl4 lvd pb_lv vout vout sg13_lv_pmos w=1u l=8u
Vlvd lvd 0 0
xh1 hvd pb_hv vin_load vin_load sg13_hv_pmos w=1u l=8u
Vhvd hvd 0 1.5
Vload vin_load 0 {vdd}
xlp ld clk_ring vin_load vin_load sg13_hv_pmos w=1.5u l=0.4u
xln ld clk_ring 0 0 sg13_hv_nmos w=0.45u l=0.45u

.control
save v(vout) v(in_range) v(ibias) i(vin) i(vlvd) i(vhvd) v(clk_ring)
tran 5n 620u 0 100n
let vh = 0.5*vdd

* THRESHOLDS
meas tran t_up when v(in_range)=$&vh rise=1
meas tran t_down when v(in_range)=$&vh fall=1 from=$&t_up
meas tran vth_up_v find v(vout) at=$&t_up
meas tran vth_down_v find v(vout) at=$&t_down
meas tran vout_glitch max v(in_range) from=0 to=100u

* BIAS SETTLING
* Each line is judged by its own copy current against its mean over 450 to 500 us.
meas tran ilv_final avg i(vlvd) from=450u to=500u
meas tran ihv_final avg i(vhvd) from=450u to=500u
let lv_error = abs(i(vlvd)/ilv_final - 1)
let hv_error = abs(i(vhvd)/ihv_final - 1)
meas tran t_lv_settle when lv_error=0.1 cross=last from=60u to=500u
meas tran t_hv_settle when hv_error=0.1 cross=last from=60u to=500u
meas tran lv_peak max lv_error from=60u to=$&t_up
meas tran iin avg i(vin) from=400u to=500u
let iin_vin_na = -iin*1e9
let pb_lv_copy_na = ilv_final*1e9/4
let pb_hv_copy_na = -ihv_final*1e9
let in_range_up_us = t_up*1e6
let bias_lv_settle_us = t_lv_settle*1e6
let bias_hv_settle_us = t_hv_settle*1e6
let ok = (t_up gt 60u) & (t_down gt t_up) & (t_lv_settle gt 60u) & (t_hv_settle gt 60u)
echo measures_found = $&ok
echo vth_up_v = $&vth_up_v
echo vth_down_v = $&vth_down_v
echo in_range_max_before_100us_v = $&vout_glitch
echo in_range_up_us = $&in_range_up_us
echo bias_lv_settle_us = $&bias_lv_settle_us
echo bias_hv_settle_us = $&bias_hv_settle_us
echo precharge_over_bias = $&lv_peak
echo pb_lv_copy_na = $&pb_lv_copy_na
echo pb_hv_copy_na = $&pb_hv_copy_na
echo iin_vin_na = $&iin_vin_na
.endc
.end
