* clock_select switching between the ring and the arbiter clock
.include $ROOT/circuits/clock_select.spice
.include $ROOT/circuits/nonoverlap.spice
.include $ROOT/circuits/gate_driver.spice
.option method=gear reltol=1e-4
.csparam vdd={vdd}

VSEL vsel 0 {vdd}
VNOV vnov 0 {vdd}

* INPUTS
* The ring runs at 1 MHz and the arbiter clock at 2.5 MHz, so the output shows which is passed.
* in_range rises at 3 us and falls at 6 us. At 1.5, 4.3 and 7.5 us the two inputs differ,
* with the ring high, and no input moves from 4.3 to 4.44 us.
VRING ring_src 0 pulse(0 {vdd} 0.1u 5n 5n 495n 1u)
RRING ring_src clk_ring 10k
VARB arb_src 0 pulse(0 {vdd} 0.05u 1n 1n 199n 400n)
RARB arb_src clk_arb_hv 5k
VRNG rng_src 0 pwl(0 0 3u 0 3.005u {vdd} 6u {vdd} 6.005u 0)
RRNG rng_src in_range 10k

XSEL vsel 0 in_range clk_ring clk_arb_hv clk clock_select
XNOV vnov 0 clk ph1 ph1b ph2 ph2b nonoverlap
XG1 vnov 0 ph1 g1 gate_driver
XG2 vnov 0 ph2 g2 gate_driver

.control
save v(clk) v(clk_ring) v(clk_arb_hv) i(vsel)
tran 1n 8u
let half = vdd / 2
meas tran ring_rises when v(clk)=$&half rise=1 td=0.9u
meas tran n_ring_check find v(clk) at=1.5u
meas tran n_arb_check find v(clk) at=4.3u
meas tran n_ring_back find v(clk) at=7.5u
echo "clk_at_1u5_v = $&n_ring_check"
echo "clk_at_4u3_v = $&n_arb_check"
echo "clk_at_7u5_v = $&n_ring_back"
let t_ring = -1
let t_arb = -1
meas tran t_ring trig v(clk_ring) val=$&half rise=1 td=1.0u targ v(clk) val=$&half rise=1 td=1.0u
meas tran t_arb trig v(clk_arb_hv) val=$&half rise=1 td=4.0u targ v(clk) val=$&half rise=1 td=4.0u
let ring_delay_ns = t_ring * 1e9
let arb_delay_ns = t_arb * 1e9
echo "ring_delay_ns = $&ring_delay_ns"
echo "arb_delay_ns = $&arb_delay_ns"
meas tran isel avg i(vsel) from=4.32u to=4.44u
let static_na = -isel * 1e9
echo "static_na = $&static_na"
.endc
.end
