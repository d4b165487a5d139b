Model bench: boost_timer boost, hold-offs and charge a toggle
* The bench puts the corner's models and cells ahead of these lines.
.param vout=1.0

* SUPPLY AND TAIL
* COMP2's tail node sits near V_REF1 plus the input pair's V_SG.
VVOUT vout 0 {vout}
VTAIL tail 0 0.8

* BIAS
Iib 0 ibias 1.2n
Rib ibias 0 20G
Cib ibias 0 1p
XN0 ibias ibias 0 0 sg13_hv_nmos w=1u l=8u  $ the bias block's reference diode

* CLOCK
* Two lone toggles 10 us apart, then a burst of four 0.3 us apart.
VCLK clk_src 0 pwl(0 0 5u 0 5.003u {vout} 15u {vout} 15.003u 0
+ 25u 0 25.003u {vout} 25.3u {vout} 25.303u 0 25.6u 0 25.603u {vout} 25.9u {vout} 25.903u 0 35u 0)
RCLK clk_src clk 1k
CCLK clk 0 5f

* COMP2
* COMP2 stays low, so the boost is never extended and the fit sees the normal boost.
VPFM pfm_event 0 0

XDUT vout 0 ibias clk tail expired pfm_event boost_timer
CEXP expired 0 10f  $ wire

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(expired) v(xdut.boost) v(xdut.warm) i(vtail) i(vvout)
tran 1n 35u 0 5n
wrdata boost.txt v(clk) v(expired) v(xdut.boost) v(xdut.warm) i(vtail) i(vvout)
.endc
.end
