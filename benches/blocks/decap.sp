* decap capacitance and leakage at VOUT
.include $ROOT/circuits/decap.spice
.option method=gear reltol=1e-4
.csparam vcore={vcore}

VOUT vout 0 dc {vcore} ac 1 pwl(0 {vcore} 1u {vcore} 1.01u {vcore+1m})
XDECAP vout 0 decap

.control
save i(vout)
ac lin 3 1e5 1e7
let c = -imag(i(vout)) / (2 * pi * frequency)
let decap_nf = c[0] * 1e9
let decap_10meg_nf = c[2] * 1e9
echo "decap_nf = $&decap_nf"
echo "decap_10meg_nf = $&decap_10meg_nf"

* LEAKAGE
* The supply steps by 1 mV at 1 us, so the window after 3 us carries only leakage.
tran 10n 5u
meas tran ileak avg i(vout) from=3u to=5u
let leak_na = -ileak * 1e9
echo "leak_na = $&leak_na"
.endc
.end
