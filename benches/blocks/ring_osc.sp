ring_osc block bench: fast, slow and the slow-to-fast switch
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/ring_osc.spice
.option method=gear reltol=1e-4

* SUPPLIES
Vbias vin_bias 0 {vdd}
Vring vin_ring 0 {vdd}
Vload vin_load 0 {vdd}
Vout vout 0 {vcore}
Vhalf half 0 {vdd/2}

* BIAS CURRENT
Iib 0 ibias 1.2n
Rib ibias 0 1G
Cib ibias 0 1p

* CONTROLS
* in_range low until 40 us (fast), then the watchdog rate until ring_fast_hv
* rises at 451.3 us, part way into a slow cycle.
Vir ir_src 0 pwl(0 0 40u 0 40.01u {vdd})
Rir ir_src in_range 10k
Vrf rf_src 0 pwl(0 0 451.3u 0 451.35u {vdd})
Rrf rf_src ring_fast_hv 10k

.ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=2
xbias vin_bias vout 0 ibias in_range pb_hv pb_lv bias
xring vin_ring 0 pb_hv in_range ring_fast_hv clk_ring ring_osc

* LOAD
* level_down and clock_select inputs
xlp1 ld clk_ring vin_load vin_load sg13_hv_pmos w=0.6u l=0.45u
xln1 ld clk_ring 0 0 sg13_hv_nmos w=0.3u l=0.45u
xlp2 ld2 clk_ring vin_load vin_load sg13_hv_pmos w=0.6u l=0.45u
xln2 ld2 clk_ring 0 0 sg13_hv_nmos w=0.3u l=0.45u

.control
save v(clk_ring) i(vring) v(ring_fast_hv) v(ibias) v(half)
tran 2n 470u 0 20n
let vh = v(half)[0]
meas tran tf1 when v(clk_ring)=$&vh rise=1 from=20u
meas tran tf2 when v(clk_ring)=$&vh rise=11 from=20u
let f_fast_mhz = 10/(tf2 - tf1)/1e6
meas tran ifast avg i(vring) from=$&tf1 to=$&tf2
let i_fast_ua = -ifast*1e6
meas tran ts1 when v(clk_ring)=$&vh rise=1 from=150u
meas tran ts2 when v(clk_ring)=$&vh rise=3 from=150u
let f_slow_khz = 2/(ts2 - ts1)/1e3
meas tran islow avg i(vring) from=$&ts1 to=$&ts2
let i_slow_na = -islow*1e9
meas tran trf when v(ring_fast_hv)=$&vh rise=1
meas tran tr1 when v(clk_ring)=$&vh rise=1 from=451.3u
meas tran tr2 when v(clk_ring)=$&vh rise=2 from=451.3u
meas tran tr3 when v(clk_ring)=$&vh rise=3 from=451.3u
let switch_us = (tr1 - trf)*1e6
let second_period_us = (tr3 - tr2)*1e6
meas tran vib_fast avg v(ibias) from=30u to=40u
meas tran vib_slow avg v(ibias) from=$&ts1 to=$&ts2
echo f_fast_mhz = $&f_fast_mhz
echo i_fast_ua = $&i_fast_ua
echo f_slow_khz = $&f_slow_khz
echo i_slow_na = $&i_slow_na
echo switch_us = $&switch_us
echo period_after_switch_us = $&second_period_us
.endc
.end
