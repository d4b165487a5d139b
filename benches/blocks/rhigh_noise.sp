Thermal noise of one rhigh divider unit against 4kTR
* The kit's r3_cmc resistors must make noise in .noise before a noise figure that rests on the
* divider means anything. KLU returns wrong noise, so the sparse solver is selected.
.option method=gear reltol=1e-4 sparse

* UNIT WITH NO CURRENT
* The open end sees the unit's own noise voltage, and the source end is an AC ground.
VS src 0 dc 0 ac 1
XR out src 0 rhigh w=0.5u l=150u  $ one of the 45 divider units

* UNIT CARRYING THE DIVIDER CURRENT
* A noiseless sink draws about the divider's 50 nA, so the flicker term shows too.
VSB srcb 0 dc 0 ac 1
XRB outb srcb 0 rhigh w=0.5u l=150u
IB outb 0 50n

* RESISTANCE AND TEMPERATURE
VT top 0 0.1
XRT top 0 0 rhigh w=0.5u l=150u
Btemp kelvin 0 v=temper+273.15

.control
op
let r = 0.1/(-i(vt))
let kt4r = 4*1.380649e-23*v(kelvin)*r
set r_ohm = $&r
set kt4r = $&kt4r

* SPOT VALUES AT 100 HZ, 10 KHZ AND 1 MHZ
noise v(out) vs dec 10 10 100meg
setplot noise1
let r_kohm = $r_ohm/1e3
let thermal_nv = sqrt($kt4r)*1e9
let density = onoise_spectrum*1e9
let en_100hz_nv = density[10]
let en_10khz_nv = density[30]
let en_1mhz_nv = density[50]
let ratio_10khz = (en_10khz_nv/thermal_nv)^2
let ratio_1mhz = (en_1mhz_nv/thermal_nv)^2
echo r_kohm = $&r_kohm
echo thermal_nv = $&thermal_nv
echo en_100hz_nv = $&en_100hz_nv
echo en_10khz_nv = $&en_10khz_nv
echo en_1mhz_nv = $&en_1mhz_nv
echo ratio_10khz = $&ratio_10khz
echo ratio_1mhz = $&ratio_1mhz

noise v(outb) vsb dec 10 10 100meg
setplot noise3
let density = onoise_spectrum*1e9
let en_50n_10hz_nv = density[0]
let en_50n_100hz_nv = density[10]
let en_50n_10khz_nv = density[30]
echo en_50n_10hz_nv = $&en_50n_10hz_nv
echo en_50n_100hz_nv = $&en_50n_100hz_nv
echo en_50n_10khz_nv = $&en_50n_10khz_nv
.endc
.end
