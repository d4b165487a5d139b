Saiflux load step from 1 uA to 100 uA and back
.include ../circuits/saiflux.spice
.include common/fixture.spice
.include common/steady.spice

.param iload_start=1e-6
Vin_src vin_src 0 {vdd}
* 1 uA, 100 ns edges, 40 us at 100 uA, back to 1 uA. A light window holds two or more
* PFM periods at 1 uA.
Iload vload 0 pwl(0 1u 300u 1u 300.1u 100u 340.1u 100u 340.2u 1u 540u 1u)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) i(vin_meter) i(vload_meter) v(xdut.pfm_event) v(xdut.clk)
tran 5n 540u 0 100n
wrdata wave.txt v(vout) v(vin) i(vin_meter) i(vload_meter) v(xdut.pfm_event) v(xdut.clk)
rusage
.endc
.end
