COMP2 input-referred noise at its trip point, on its floor tail and at 1 uA
.include $ROOT/circuits/comp2.spice
.include $ROOT/circuits/divider.spice
* KLU returns wrong noise, so the sparse solver is selected.
.option method=gear reltol=1e-4 sparse

* SUPPLIES AND BIAS
VVOUT VOUT 0 {vcore}
XMB pb_lv pb_lv VOUT VOUT sg13_lv_pmos w=1u l=8u
IB pb_lv 0 1.2n
RB pb_lv 0 1G
CB pb_lv 0 1p

* DIVIDERS
* Each comparator sees tap_a of its own divider, as in the converter, so the string's noise
* counts as input noise. tap_b is loaded by nothing here.
Xdiv_floor VOUT 0 tap_floor tapb_floor divider
Xdiv_1u VOUT 0 tap_1u tapb_1u divider

* REFERENCES
* VREF1 is noiseless here, so the figures leave out the reference's own noise. The search
* moves only the trim sources, because control variables keep six digits, which on 0.4 V
* would be a 1 uV step.
Vref_floor ref_floor_dc 0 dc 0.4 ac 1
Vtrim_floor ref_floor ref_floor_dc dc 0
Vref_1u ref_1u_dc 0 dc 0.4 ac 1
Vtrim_1u ref_1u ref_1u_dc dc 0

* DEVICES UNDER TEST
* Each output is held at half V_OUT, which opens the hysteresis loop at the trip, and the
* current into that source is the signal. The search below moves VREF1 until that current is
* zero, where the output inverter is balanced. The tail source is ideal and so noiseless.
Xfloor VOUT 0 ref_floor tap_floor tail_floor pb_lv out_floor comp2
Vhold_floor out_floor 0 {vcore/2}
Hsense_floor sense_floor 0 Vhold_floor 1e9  $ 1 V per nA
Iadd_1u VOUT tail_1u 0.95u
X1u VOUT 0 ref_1u tap_1u tail_1u pb_lv out_1u comp2
Vhold_1u out_1u 0 {vcore/2}
Hsense_1u sense_1u 0 Vhold_1u 1e9

.control
* TAIL AT 1 UA
* The added source makes up the floor that XM0 gives at this corner. Vectors live in the plot
* of the op that made them, so values that cross an op are kept as variables.
op
let add = 1e-6 - abs(@n.x1u.xm0.nsg13_lv_pmos[ids])
set add = $&add
alter iadd_1u = $add
op
let tail_floor_na = abs(@n.xfloor.xm0.nsg13_lv_pmos[ids])*1e9
let tail_1u_na = (abs(@n.x1u.xm0.nsg13_lv_pmos[ids]) + $add)*1e9
set tail_floor_na = $&tail_floor_na
set tail_1u_na = $&tail_1u_na
let tap = v(tap_floor)
set tap = $&tap
alter vref_floor = $tap
alter vref_1u = $tap

* TRIP POINT SEARCH
* Bisection over 40 mV around tap_a, both comparators in each step. The bounds must give
* currents of opposite sign, or the run stops here.
set lo_f = -0.02
set lo_u = -0.02
set hi_f = 0.02
set hi_u = 0.02
alter vtrim_floor = $lo_f
alter vtrim_1u = $lo_u
op
let pos = v(sense_floor) gt 0
set pos_lo_f = $&pos
let pos = v(sense_1u) gt 0
set pos_lo_u = $&pos
alter vtrim_floor = $hi_f
alter vtrim_1u = $hi_u
op
let pos = v(sense_floor) gt 0
set pos_hi_f = $&pos
let pos = v(sense_1u) gt 0
set pos_hi_u = $&pos
if ($pos_lo_f eq $pos_hi_f) | ($pos_lo_u eq $pos_hi_u)
  echo comp2_noise: no trip between tap_a - 20 mV and tap_a + 20 mV
  quit 1
end

* A comparator stops once its current is within 1 % of half its tail, which keeps n2 well inside
* its linear range. Much closer, the op itself needs gmin and source stepping.
let tol = $tail_floor_na*5e-3
set tol_f = $&tol
let tol = $tail_1u_na*5e-3
set tol_u = $&tol
set done_f = 0
set done_u = 0
let step = 0
set step = 0
while ($step lt 40) & (($done_f eq 0) | ($done_u eq 0))
  if $done_f eq 0
    let mid = ($lo_f + $hi_f)/2
    set mid_f = $&mid
    alter vtrim_floor = $mid_f
  end
  if $done_u eq 0
    let mid = ($lo_u + $hi_u)/2
    set mid_u = $&mid
    alter vtrim_1u = $mid_u
  end
  op
  let pos = v(sense_floor) gt 0
  if pos eq $pos_lo_f
    set lo_f = $mid_f
  else
    set hi_f = $mid_f
  end
  let pos = v(sense_1u) gt 0
  if pos eq $pos_lo_u
    set lo_u = $mid_u
  else
    set hi_u = $mid_u
  end
  let near = abs(v(sense_floor)) lt $tol_f
  set done_f = $&near
  let near = abs(v(sense_1u)) lt $tol_u
  set done_u = $&near
  let step = $step + 1
  set step = $&step
end
let trip_floor_mv = (v(ref_floor) - v(tap_floor))*1e3
let trip_1u_mv = (v(ref_1u) - v(tap_1u))*1e3
let residual_floor_pa = v(sense_floor)*1e3
let residual_1u_pa = v(sense_1u)*1e3
if ($done_f eq 0) | ($done_u eq 0)
  echo comp2_noise: the search ended off balance
  quit 1
end
echo search_steps = $step
echo tail_floor_na = $tail_floor_na
echo tail_1u_na = $tail_1u_na
echo trip_floor_mv = $&trip_floor_mv
echo trip_1u_mv = $&trip_1u_mv
echo residual_floor_pa = $&residual_floor_pa
echo residual_1u_pa = $&residual_1u_pa

* NOISE AT THE TRIP
* Densities in nV/rtHz from 10 Hz to 1 MHz a decade apart, and the input-referred rms over 10 Hz
* to 1 MHz. The band ends near 1/(2 t_d) of the floor's 0.5 us decision. The 1 uA tail decides
* in about 0.13 us, so it also gets a band to 4 MHz. Above its band the floor's gain falls and
* the referred density climbs, so a wider band would mostly count noise it cannot resolve.
noise v(sense_floor) vref_floor dec 10 10 1meg
let rms_floor_1mhz_uv = inoise_total*1e6
echo rms_floor_1mhz_uv = $&rms_floor_1mhz_uv
setplot previous
let d = inoise_spectrum*1e9
let floor_10hz_nv = d[0]
echo floor_10hz_nv = $&floor_10hz_nv
let floor_100hz_nv = d[10]
echo floor_100hz_nv = $&floor_100hz_nv
let floor_1khz_nv = d[20]
echo floor_1khz_nv = $&floor_1khz_nv
let floor_10khz_nv = d[30]
echo floor_10khz_nv = $&floor_10khz_nv
let floor_100khz_nv = d[40]
echo floor_100khz_nv = $&floor_100khz_nv
let floor_1mhz_nv = d[50]
echo floor_1mhz_nv = $&floor_1mhz_nv

noise v(sense_1u) vref_1u dec 10 10 1meg
let rms_1u_1mhz_uv = inoise_total*1e6
echo rms_1u_1mhz_uv = $&rms_1u_1mhz_uv
setplot previous
let d = inoise_spectrum*1e9
let i1u_10hz_nv = d[0]
echo i1u_10hz_nv = $&i1u_10hz_nv
let i1u_100hz_nv = d[10]
echo i1u_100hz_nv = $&i1u_100hz_nv
let i1u_1khz_nv = d[20]
echo i1u_1khz_nv = $&i1u_1khz_nv
let i1u_10khz_nv = d[30]
echo i1u_10khz_nv = $&i1u_10khz_nv
let i1u_100khz_nv = d[40]
echo i1u_100khz_nv = $&i1u_100khz_nv
let i1u_1mhz_nv = d[50]
echo i1u_1mhz_nv = $&i1u_1mhz_nv
noise v(sense_1u) vref_1u dec 10 10 4meg
let rms_1u_4mhz_uv = inoise_total*1e6
echo rms_1u_4mhz_uv = $&rms_1u_4mhz_uv

* DIVIDER ALONE
* The string's own noise at tap_a over the first band, for the split between the two.
noise v(tap_floor) vref_floor dec 10 10 1meg
let divider_1mhz_uv = onoise_total*1e6
echo divider_1mhz_uv = $&divider_1mhz_uv
.endc
.end
