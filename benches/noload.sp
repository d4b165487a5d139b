Saiflux input current with no load
.include ../circuits/saiflux.spice
.include common/fixture.spice
.include common/steady.spice

.param iload_start=0.1e-6
Vin_src vin_src 0 {vdd}
* only the output capacitor stays on V_OUT
Iload vload 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) i(vin_meter) i(vload_meter) v(xdut.pfm_event) v(xdut.clk)
tran 5n 3000u 0 200n
wrdata wave.txt v(vout) v(vin) i(vin_meter) i(vload_meter) v(xdut.pfm_event) v(xdut.clk)
rusage
.endc
.end
