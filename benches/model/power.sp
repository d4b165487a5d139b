Model bench: clock path, drivers and both power stages into a held V_OUT
* The bench puts the corner's models and cells ahead of these lines.
.param vout=1.0 period=4u
.param vcap_a={(vdd-vout)/3} vcap_b={vout/2}

* SUPPLIES
* The stages, the clock path and the lv side of level_up each have their own source, so the
* charge a toggle splits into packet, gate side and output.
VPWR vin 0 {vdd}
VDRV vdrv 0 {vdd}
VLV vlv 0 {vout}
VOUT_SRC vout 0 {vout}

* CLOCK
* The source stands in for the arbiter's output bridge (3 ns edges), which drives clk_arb through
* its lv buffer, and COMP1 reports in range.
VCLK a_clk 0 pulse(0 {vout} {period/2} 3n 3n {period/2-3n} {period})
Xbuffer vlv 0 a_clk clk_arb lv_buffer
Cw_clk_arb clk_arb 0 25f
Xup vdrv vlv 0 clk_arb clk_arb_hv level_up
Xselect vdrv 0 vdrv 0 clk_arb_hv clk clock_select
Cw_clk clk 0 25f

* PHASES AND DRIVERS
Xnonoverlap vdrv 0 clk ph1 ph1b ph2 ph2b nonoverlap
Xdrive1 vdrv 0 ph1 g1 gate_driver
Xdrive1b vdrv 0 ph1b g1b gate_driver
Xdrive2 vdrv 0 ph2 g2 gate_driver
Xdrive2b vdrv 0 ph2b g2b gate_driver
Cw_g1 g1 0 25f
Cw_g1b g1b 0 10f
Cw_g2 g2 0 25f
Cw_g2b g2b 0 10f
* the monitor's C_L and integrator switches on g1 and g2
Clcm1 g1 0 10f
Clcm2 g2 0 10f

* STAGES
XstageA vin vout 0 g1 g1b g2 power_stage
XstageB vin vout 0 g2 g2b g1 power_stage

* OUTPUT CAPACITANCE
* One decap cell and one unit of the 200 pF load see the same slow triangle, so their
* capacitance at the corner is current over slope.
VDEC vdec 0 PWL(0 0.98 2u 0.98 6u 1.02 10u 0.98 12u 0.98)
XDECAP vdec 0 decap
VCU vcu 0 PWL(0 0.98 2u 0.98 6u 1.02 10u 0.98 12u 0.98)
XCU vcu 0 cap_cmim w=74.5u l=74.5u

* START
* Stage A starts in phase b and stage B in phase a, each settled, as in the converter benches.
.ic v(xstagea.t1)={vout} v(xstagea.n12)={vout-vcap_b} v(xstagea.b2)=0 v(xstagea.t3)={vout}
+ v(xstagea.b3)={vout-vcap_b} v(xstagea.t4)={vout-vcap_b} v(xstagea.b4)=0 v(xstagea.t5)={vout}
+ v(xstagea.n56)={vout-vcap_b} v(xstagea.b6)=0
.ic v(xstageb.t1)={vdd} v(xstageb.n12)={vdd-vcap_a} v(xstageb.b2)={vdd-2*vcap_a}
+ v(xstageb.t3)={vdd-2*vcap_a} v(xstageb.b3)={vout} v(xstageb.t4)={vdd} v(xstageb.b4)={vdd-vcap_a}
+ v(xstageb.t5)={vdd-vcap_a} v(xstageb.n56)={vdd-2*vcap_a} v(xstageb.b6)={vout}

.control
set wr_singlescale
set wr_vecnames
save i(vpwr) i(vdrv) i(vlv) i(vout_src) v(clk) v(a_clk) i(vdec) i(vcu)
tran 1n 12u 0 1n
wrdata power.txt i(vpwr) i(vdrv) i(vlv) i(vout_src) v(clk) v(a_clk) i(vdec) i(vcu)
.endc
.end
