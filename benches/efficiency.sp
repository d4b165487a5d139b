Saiflux efficiency at a steady load
.include ../circuits/saiflux.spice
.include common/fixture.spice
.include common/steady.spice

* warm-up, then about 24 PFM periods at 42 pC a toggle
.param iload_start={iload}
.csparam tstop={15u + 24*42p/iload}

Vin_src vin_src 0 {vdd}
Iload vload 0 {iload}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) i(vin_meter) i(vload_meter) v(xdut.pfm_event) v(xdut.clk)
tran 5n $&tstop 0 100n
wrdata wave.txt v(vout) v(vin) i(vin_meter) i(vload_meter) v(xdut.pfm_event) v(xdut.clk)
rusage
.endc
.end
