* Saiflux top cell
.include arbiter.spice
.subckt saiflux VIN VOUT VSS VREF1 VREF2 IBIAS

* BIAS AND DIVIDER
Xbias VIN VOUT VSS IBIAS in_range pb_hv pb_lv bias
Xdivider VOUT VSS tap_a tap_b divider

* START-UP AND FAIL-SAFE
Xcomp1 VIN VSS VREF1 tap_b pb_hv in_range comp1
Xring VIN VSS pb_hv in_range ring_fast_hv clk_ring ring_osc
Xdown_ring VOUT VSS clk_ring clk_ring_lv level_down
Xdown_range VOUT VSS in_range in_range_lv level_down

* SENSE CORE
Xsense VOUT VSS VREF1 VREF2 tap_a pb_lv g1 g2 iadp iadp pfm_event sense_core

* TAIL BOOST AND RETRIGGER HOLD-OFF
Xboost VOUT VSS IBIAS clk_arb iadp expired boost_timer

* OVER-VOLTAGE GUARD
* over holds every toggle while V_OUT is above about 1.028 V, whatever COMP2 reports; the guard
* draws current only while ring_fast is high.
Xguard VOUT VSS VREF1 tap_a ring_fast over guard

* CLOCK ARBITER
Xarbiter VOUT VSS clk_ring_lv in_range_lv pfm_event clk_arb ring_fast clk_sel expired over arbiter
Xup_clock VIN VOUT VSS clk_arb clk_arb_hv level_up
Xup_fast VIN VOUT VSS ring_fast ring_fast_hv level_up
Xselect VIN VSS in_range clk_ring clk_arb_hv clk clock_select

* PHASES AND DRIVERS
Xnonoverlap VIN VSS clk ph1 ph1b ph2 ph2b nonoverlap
Xdrive1 VIN VSS ph1 g1 gate_driver
Xdrive1b VIN VSS ph1b g1b gate_driver
Xdrive2 VIN VSS ph2 g2 gate_driver
Xdrive2b VIN VSS ph2b g2b gate_driver

* POWER STAGES
XstageA VIN VOUT VSS g1 g1b g2 power_stage
XstageB VIN VOUT VSS g2 g2b g1 power_stage
Xdecap VOUT VSS decap

* WIRE LOADS
* The drivers sit at the head of the switch row, so the gate lines add only the run to the
* sense core's C_L switches (about 300 um); the row itself is in power_stage.
Cw_g1 g1 VSS 25f
Cw_g1b g1b VSS 10f
Cw_g2 g2 VSS 25f
Cw_g2b g2b VSS 10f
* Control nets run about 300 um between the sense core, the logic and the level shifters.
Cw_clk clk VSS 25f
Cw_pfm pfm_event VSS 25f
Cw_clk_arb clk_arb VSS 25f
Cw_ring clk_ring VSS 25f
Cw_range in_range VSS 25f
Cw_tap_a tap_a VSS 20f
Cw_tap_b tap_b VSS 20f
Cw_pb_hv pb_hv VSS 30f
Cw_pb_lv pb_lv VSS 30f
Cw_expired expired VSS 10f
Cw_over over VSS 10f
.ends saiflux
