Model bench: slow ring rate and its charge a slow edge
* The bench puts the corner's models and cells ahead of these lines.
.param vout=1.0

* SUPPLIES
* The ring has its own source, so its charge a slow edge is read apart from the bias.
VBIAS vin_bias 0 {vdd}
VRING vin_ring 0 {vdd}
VVOUT vout 0 {vout}

* BIAS
* IBIAS as in the converter, with the bias block in range, so the lines sit at I_B.
Iib 0 ibias 1.2n
Rib ibias 0 20G
Cib ibias 0 1p
Vrange in_range 0 {vdd}
xbias vin_bias vout 0 ibias in_range pb_hv pb_lv bias

* RING IN SLOW MODE
Vfast ring_fast_hv 0 0
xring vin_ring 0 pb_hv in_range ring_fast_hv clk_ring ring_osc
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0
xdown vout 0 clk_ring clk_ring_lv level_down
Cclk clk_ring 0 25f

.control
set wr_singlescale
set wr_vecnames
save v(clk_ring) i(vring)
tran 5n 640u 0 20n
wrdata ring.txt v(clk_ring) i(vring)
.endc
