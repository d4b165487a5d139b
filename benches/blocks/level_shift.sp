* level_up and level_down at the corner's VOUT and at 0.88 V
.include $ROOT/circuits/level_up.spice
.include $ROOT/circuits/level_down.spice
.include $ROOT/circuits/clock_select.spice
.option method=gear reltol=1e-4
.csparam vdd={vdd}
.csparam vcore={vcore}

* SUPPLIES
VUP vin_up 0 {vdd}
VDN vin_dn 0 {vdd}
VCORE vcore 0 {vcore}
VLOW vlow 0 0.88
VUPC vup_core 0 {vcore}
VUPL vup_low 0 0.88
VLOAD vin_load 0 {vdd}

* LEVEL UP
* The inputs come from lv buffers, and each output drives a clock_select copy as clk_arb_hv does.
VAC in_c_src 0 pulse(0 {vcore} 0.5u 1n 1n 1u 2u)
RAC in_c_src in_c 2k
VAL in_l_src 0 pulse(0 0.88 0.5u 1n 1n 1u 2u)
RAL in_l_src in_l 2k
XUC vin_up vup_core 0 in_c up_c level_up
XUL vin_up vup_low 0 in_l up_l level_up
XSC vin_load 0 vin_load 0 up_c clk_c clock_select
XSL vin_load 0 vin_load 0 up_l clk_l clock_select

* LEVEL DOWN
* The inputs come from current-limited VIN-domain stages, hence the 5 ns edges.
VDI dn_src 0 pulse(0 {vdd} 0.5u 5n 5n 1u 2u)
RDI dn_src dn_in 10k
XDC vcore 0 dn_in dn_c level_down
XDL vlow 0 dn_in dn_l level_down
CDC dn_c 0 10f  $ wire
CDL dn_l 0 10f  $ wire

.control
save v(in_c) v(in_l) v(up_c) v(up_l) v(dn_in) v(dn_c) v(dn_l) i(vup) i(vupc) i(vupl) i(vcore) i(vlow)
tran 1n 4.4u

* DELAYS
let half_in_c = vcore / 2
let half_vin = vdd / 2
let half_core = vcore / 2
let up_rise_c = -1
let up_fall_c = -1
let up_rise_l = -1
let up_fall_l = -1
let down_rise_c = -1
let down_fall_c = -1
let down_rise_l = -1
let down_fall_l = -1
meas tran up_rise_c trig v(in_c) val=$&half_core rise=1 td=2.4u targ v(up_c) val=$&half_vin rise=1 td=2.4u
meas tran up_fall_c trig v(in_c) val=$&half_core fall=1 td=3.4u targ v(up_c) val=$&half_vin fall=1 td=3.4u
meas tran up_rise_l trig v(in_l) val=0.44 rise=1 td=2.4u targ v(up_l) val=$&half_vin rise=1 td=2.4u
meas tran up_fall_l trig v(in_l) val=0.44 fall=1 td=3.4u targ v(up_l) val=$&half_vin fall=1 td=3.4u
meas tran down_rise_c trig v(dn_in) val=$&half_vin rise=1 td=2.4u targ v(dn_c) val=$&half_core rise=1 td=2.4u
meas tran down_fall_c trig v(dn_in) val=$&half_vin fall=1 td=3.4u targ v(dn_c) val=$&half_core fall=1 td=3.4u
meas tran down_rise_l trig v(dn_in) val=$&half_vin rise=1 td=2.4u targ v(dn_l) val=0.44 rise=1 td=2.4u
meas tran down_fall_l trig v(dn_in) val=$&half_vin fall=1 td=3.4u targ v(dn_l) val=0.44 fall=1 td=3.4u
let up_rise_core_ns = up_rise_c * 1e9
let up_fall_core_ns = up_fall_c * 1e9
let up_rise_088_ns = up_rise_l * 1e9
let up_fall_088_ns = up_fall_l * 1e9
let down_rise_core_ns = down_rise_c * 1e9
let down_fall_core_ns = down_fall_c * 1e9
let down_rise_088_ns = down_rise_l * 1e9
let down_fall_088_ns = down_fall_l * 1e9
echo "up_rise_core_ns = $&up_rise_core_ns"
echo "up_fall_core_ns = $&up_fall_core_ns"
echo "up_rise_088_ns = $&up_rise_088_ns"
echo "up_fall_088_ns = $&up_fall_088_ns"
echo "down_rise_core_ns = $&down_rise_core_ns"
echo "down_fall_core_ns = $&down_fall_core_ns"
echo "down_rise_088_ns = $&down_rise_088_ns"
echo "down_fall_088_ns = $&down_fall_088_ns"

* LEVELS
meas tran up_high_c find v(up_c) at=3.3u
meas tran up_low_c find v(up_c) at=4.3u
meas tran up_high_l find v(up_l) at=3.3u
meas tran up_low_l find v(up_l) at=4.3u
echo "up_high_core_v = $&up_high_c"
echo "up_low_core_v = $&up_low_c"
echo "up_high_088_v = $&up_high_l"
echo "up_low_088_v = $&up_low_l"

* STATIC CURRENTS
* Input high from 3.0 to 3.45 us, low from 3.9 to 4.35 us.
meas tran iup_h avg i(vup) from=3.0u to=3.45u
meas tran iup_l avg i(vup) from=3.9u to=4.35u
meas tran iupc_h avg i(vupc) from=3.0u to=3.45u
meas tran iupc_l avg i(vupc) from=3.9u to=4.35u
meas tran idn_h avg i(vcore) from=3.0u to=3.45u
meas tran idn_l avg i(vcore) from=3.9u to=4.35u
let up_vin_high_na = -iup_h / 2 * 1e9
let up_vin_low_na = -iup_l / 2 * 1e9
let up_vout_high_na = -iupc_h * 1e9
let up_vout_low_na = -iupc_l * 1e9
let down_vout_high_na = -idn_h * 1e9
let down_vout_low_na = -idn_l * 1e9
echo "up_vin_high_na = $&up_vin_high_na"
echo "up_vin_low_na = $&up_vin_low_na"
echo "up_vout_high_na = $&up_vout_high_na"
echo "up_vout_low_na = $&up_vout_low_na"
echo "down_vout_high_na = $&down_vout_high_na"
echo "down_vout_low_na = $&down_vout_low_na"
.endc
.end
