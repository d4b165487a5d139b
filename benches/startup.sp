Saiflux start-up from a discharged chip
.include ../circuits/saiflux.spice
.include common/fixture.spice

* No initial conditions: every node, the bias lines too, starts from the ramp.
Vin_src vin_src 0 pwl(0 0 50u {vdd})
* 10 uA at 1.0 V, and no current source driving a dead output negative
Rload vload 0 100k

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) i(vin_meter) i(vload_meter) v(xdut.pfm_event) v(xdut.clk) v(ibias) v(xdut.pb_lv) v(xdut.in_range)
* 200 us holds a settling of up to 160 us before the 40 us final window, and the measurement
* refuses a later one.
tran 5n 200u 0 100n uic
wrdata wave.txt v(vout) v(vin) i(vin_meter) i(vload_meter) v(xdut.pfm_event) v(xdut.clk) v(ibias) v(xdut.pb_lv) v(xdut.in_range)
rusage
.endc
.end
