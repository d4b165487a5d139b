* REFERENCES
* Each reference reaches its pin through 1 MOhm with 2 pF at the pin.
Vref1_src vref1_src 0 0.4
Rref1 vref1_src vref1 1Meg
Cref1 vref1 0 2p
Vref2_src vref2_src 0 0.3
Rref2 vref2_src vref2 1Meg
Cref2 vref2 0 2p

* BIAS CURRENT
* A cascoded nanoamp source, 20 GOhm and 1 pF at its output, so its leak is 2 % of I_B.
Ibias 0 ibias 1.2n
Rbias ibias 0 20G
Cbias ibias 0 1p

* OUTPUT CAPACITOR
* 200 pF of cap_cmim as 24 units of 8.33 pF
XCload1 vout 0 cap_cmim w=74.5u l=74.5u
XCload2 vout 0 cap_cmim w=74.5u l=74.5u
XCload3 vout 0 cap_cmim w=74.5u l=74.5u
XCload4 vout 0 cap_cmim w=74.5u l=74.5u
XCload5 vout 0 cap_cmim w=74.5u l=74.5u
XCload6 vout 0 cap_cmim w=74.5u l=74.5u
XCload7 vout 0 cap_cmim w=74.5u l=74.5u
XCload8 vout 0 cap_cmim w=74.5u l=74.5u
XCload9 vout 0 cap_cmim w=74.5u l=74.5u
XCload10 vout 0 cap_cmim w=74.5u l=74.5u
XCload11 vout 0 cap_cmim w=74.5u l=74.5u
XCload12 vout 0 cap_cmim w=74.5u l=74.5u
XCload13 vout 0 cap_cmim w=74.5u l=74.5u
XCload14 vout 0 cap_cmim w=74.5u l=74.5u
XCload15 vout 0 cap_cmim w=74.5u l=74.5u
XCload16 vout 0 cap_cmim w=74.5u l=74.5u
XCload17 vout 0 cap_cmim w=74.5u l=74.5u
XCload18 vout 0 cap_cmim w=74.5u l=74.5u
XCload19 vout 0 cap_cmim w=74.5u l=74.5u
XCload20 vout 0 cap_cmim w=74.5u l=74.5u
XCload21 vout 0 cap_cmim w=74.5u l=74.5u
XCload22 vout 0 cap_cmim w=74.5u l=74.5u
XCload23 vout 0 cap_cmim w=74.5u l=74.5u
XCload24 vout 0 cap_cmim w=74.5u l=74.5u
Vload_meter vout vload 0

* CONVERTER
Vin_meter vin_src vin 0
Xdut vin vout 0 vref1 vref2 ibias saiflux
