ring_osc block bench: fast and slow rates, supply current, edges and the slow-to-fast switch
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/ring_osc.spice
.include $ROOT/circuits/level_down.spice
.include $ROOT/circuits/clock_select.spice
.option method=gear reltol=1e-4 trtol=1
.csparam vdd={vdd}

* SUPPLIES
Vbias vin_bias 0 {vdd}
Vring vin_ring 0 {vdd}
Vload vin_load 0 {vdd}
Vout vout 0 {vcore}

* BIAS CURRENT
Iib 0 ibias 1.2n
Rib ibias 0 20G
Cib ibias 0 1p

* BIAS
* The bias block's own in_range pin is held high, so the pre-charge stays off and
* the lines sit at I_B from the operating point on.
Vbir bias_range 0 {vdd}
xbias vin_bias vout 0 ibias bias_range pb_hv pb_lv bias

* CONTROLS
* in_range is low for the first 40 us (fast), then the ring runs at the watchdog
* rate until ring_fast_hv is asserted at 640 us, part way into a slow cycle.
Vir ir_src 0 pwl(0 0 40u 0 40.02u {vdd})
Rir ir_src in_range 10k
Cir in_range 0 50f
Vrf rf_src 0 pwl(0 0 640u 0 640.02u {vdd})
Rrf rf_src ring_fast_hv 10k
Crf ring_fast_hv 0 20f

xring vin_ring 0 pb_hv in_range ring_fast_hv clk_ring ring_osc
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0

* LOAD
* level_down and clock_select in ring mode, each on a supply of its own
Vsel sel_low 0 0
xdown vout 0 clk_ring clk_ring_lv level_down
xsel vin_load 0 sel_low clk_ring sel_low clk clock_select

.control
save v(clk_ring) i(vring) v(ring_fast_hv)
tran 1n 660u 0 20n
let v10 = 0.1*vdd
let v50 = 0.5*vdd
let v90 = 0.9*vdd

* FAST
meas tran tf1 when v(clk_ring)=$&v50 rise=2 from=5u
meas tran tf2 when v(clk_ring)=$&v50 rise=12 from=5u
let f_fast_mhz = 10/(tf2 - tf1)/1e6
meas tran ifast avg i(vring) from=$&tf1 to=$&tf2
let i_fast_ua = -ifast*1e6
meas tran fr10 when v(clk_ring)=$&v10 rise=2 from=5u
meas tran fr90 when v(clk_ring)=$&v90 rise=2 from=5u
meas tran ff90 when v(clk_ring)=$&v90 fall=2 from=5u
meas tran ff10 when v(clk_ring)=$&v10 fall=2 from=5u
let fast_rise_ns = (fr90 - fr10)*1e9
let fast_fall_ns = (ff10 - ff90)*1e9

* SLOW
meas tran ts1 when v(clk_ring)=$&v50 rise=1 from=150u
meas tran ts3 when v(clk_ring)=$&v50 rise=3 from=150u
let f_slow_khz = 2/(ts3 - ts1)/1e3
meas tran islow avg i(vring) from=$&ts1 to=$&ts3
let i_slow_na = -islow*1e9
meas tran sr10 when v(clk_ring)=$&v10 rise=1 from=150u
meas tran sr90 when v(clk_ring)=$&v90 rise=1 from=150u
meas tran sf90 when v(clk_ring)=$&v90 fall=1 from=150u
meas tran sf10 when v(clk_ring)=$&v10 fall=1 from=150u
let slow_rise_ns = (sr90 - sr10)*1e9
let slow_fall_ns = (sf10 - sf90)*1e9

* SWITCH
meas tran trf when v(ring_fast_hv)=$&v50 rise=1
meas tran tlast when v(clk_ring)=$&v50 cross=last to=$&trf
meas tran tx1 when v(clk_ring)=$&v50 cross=1 from=$&trf
meas tran tx3 when v(clk_ring)=$&v50 cross=3 from=$&trf
meas tran tx5 when v(clk_ring)=$&v50 cross=5 from=$&trf
let switch_us = (tx1 - trf)*1e6
let period_after_switch_us = (tx3 - tx1)*1e6
let phase_at_switch = (trf - tlast)/(ts3 - ts1)*2

* A failed measure keeps its old value, so every event must lie in its window.
let ok = (tf2 gt tf1) & (tf1 gt 5u) & (tf2 lt 40u) & (ts1 gt 150u) & (ts3 lt trf) & (tx5 gt tx3) & (tx1 gt trf) & (sr90 gt sr10) & (sf10 gt sf90) & (fr90 gt fr10) & (ff10 gt ff90)
echo measures_found = $&ok
echo f_fast_mhz = $&f_fast_mhz
echo i_fast_ua = $&i_fast_ua
echo fast_rise_ns = $&fast_rise_ns
echo fast_fall_ns = $&fast_fall_ns
echo f_slow_khz = $&f_slow_khz
echo i_slow_na = $&i_slow_na
echo slow_rise_ns = $&slow_rise_ns
echo slow_fall_ns = $&slow_fall_ns
echo switch_us = $&switch_us
echo period_after_switch_us = $&period_after_switch_us
echo slow_phase_at_switch = $&phase_at_switch
.endc
.end
