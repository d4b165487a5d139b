Guard trip on a slow tap ramp, decision after a toggle's step, and its wake-up on ring_fast
.include $ROOT/circuits/guard.spice
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
VVOUT VOUT 0 {vcore}
VREF ref_src 0 0.4
RREF ref_src VREF1 1Meg
CREF VREF1 0 2p

* TAP RAMP
* Device 1 is enabled throughout and sees the tap ramp from 0.400 to 0.430 V and back at 60 uV/us.
VEN1 en1 0 {vcore}
VTAP1 tap1_src 0 PWL(0 0.400 20u 0.400 520u 0.430 540u 0.430 1040u 0.400)
RTAP1 tap1_src tap1 10k
CTAP1 tap1 0 10p
X1 VOUT 0 VREF1 tap1 en1 over1 guard
C1 over1 0 10f

* TOGGLE STEP AND WAKE-UP
* Device 2 wakes with the tap 10 mV below the trip (ring_fast rises at 20 us), then sees the step
* of one toggle at 3.3 V (55 mV of V_OUT, 22 mV at the tap) at 30 us. At 40 us it sleeps, the tap
* returns, and at 50 us it wakes with the tap 8 mV above the trip.
VEN2 en2 0 PWL(0 0 20u 0 20.003u {vcore} 40u {vcore} 40.003u 0 50u 0 50.003u {vcore} 60u {vcore})
VTAP2 tap2_src 0 PWL(0 0.404 30u 0.404 30.1u 0.426 45u 0.426 45.1u 0.422 60u 0.422)
RTAP2 tap2_src tap2 10k
CTAP2 tap2 0 1p
X2 VOUT 0 VREF1 tap2 en2 over2 guard
C2 over2 0 10f

.control
save v(over1) v(over2) v(tap1) v(tap2) v(en2) v(VREF1) i(VVOUT) v(x2.d2) v(x2.o2)
tran 5n 1040u
meas tran tap_trip_up FIND v(tap1) WHEN v(over1)=0.5 RISE=1
meas tran tap_trip_down FIND v(tap1) WHEN v(over1)=0.5 FALL=1
let trip_mv = (tap_trip_up - 0.4)*1e3
let vout_trip_v = tap_trip_up/0.4
let hysteresis_mv = (tap_trip_up - tap_trip_down)*1e3
meas tran t_step WHEN v(tap2)=0.415 RISE=1
meas tran t_over WHEN v(over2)=0.5 RISE=1 TD=29u
let decision_ns = (t_over - t_step)*1e9
meas tran wake_glitch_v MAX v(over2) FROM=20u TO=29.9u
meas tran t_wake WHEN v(en2)=0.5 RISE=2
meas tran vref_kick MAX v(VREF1) FROM=20u TO=29u
let kick_mv = (vref_kick - 0.4)*1e3
meas tran t_over_wake WHEN v(over2)=0.5 RISE=1 TD=49u
let wake_ns = (t_over_wake - t_wake)*1e9
meas tran i_on AVG i(VVOUT) FROM=25u TO=29u
meas tran i_off AVG i(VVOUT) FROM=45u TO=49u
let on_na = -i_on*1e9
let off_na = -i_off*1e9
print kick_mv trip_mv vout_trip_v hysteresis_mv decision_ns wake_glitch_v wake_ns on_na off_na
.endc
.end
