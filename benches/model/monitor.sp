Model bench: monitor settling and I_ADP at one clock rate
* The bench puts the corner's models and cells ahead of these lines, sets fclk and writes the
* monitor's node prefix in place of {lcm}.
.option rshunt=1e13
.param vout=1.0 cycles=100
.param period={1/fclk}
.param dead={10n + 0.02/fclk}
.param tedge=5n

* SUPPLIES AND BIAS
VVIN VIN 0 {vdd}
VVOUT VOUT 0 {vout}
XMB pb_lv pb_lv VOUT VOUT sg13_lv_pmos w=1u l=8u
IB pb_lv 0 1.2n
RB pb_lv 0 1G
CB pb_lv 0 1p

* REFERENCES
VREF1 ref1_src 0 0.4
RREF1 ref1_src VREF1 1Meg
CREF1 VREF1 0 2p
VREF2 ref2_src 0 0.3
RREF2 ref2_src VREF2 1Meg
CREF2 VREF2 0 2p

* TAP ABOVE VREF1
VTAP tap_src 0 0.42
RTAP tap_src tap_a 10k
CTAP tap_a 0 10p

* CLOCK PHASES
VG1 g1_src 0 PULSE(0 {vdd} {dead} {tedge} {tedge} {period/2-dead-tedge} {period})
RG1 g1_src g1 1k
VG2 g2_src 0 PULSE(0 {vdd} {period/2+dead} {tedge} {tedge} {period/2-dead-tedge} {period})
RG2 g2_src g2 1k

* DEVICE UNDER TEST
* VAMM is the ammeter between the monitor's output and the comparator's tail.
XDUT VOUT 0 VREF1 VREF2 tap_a pb_lv g1 g2 iadp tail pfm_event sense_core
VAMM iadp tail 0
CEVENT pfm_event 0 10f

* START 25 % HIGH
* The operating point sees the switched load as a mean current 25 % above f C_L V_REF2, drawn
* from X by a source that turns off after 1 ns, so the run shows the loop's own settling.
IINIT {lcm}x 0 PWL(0 {1.25*fclk*2.5p*0.3} 1n 0)
BTIEN {lcm}vn 0 I=(v({lcm}vn)-v({lcm}vcm)-v({lcm}x)+v(VREF2))*1m*(time < 1n ? 1 : 0)
BTIEA {lcm}sa {lcm}x I=(v({lcm}sa)-v({lcm}x))*1m*(time < 1n ? 1 : 0)
BTIEB {lcm}sb {lcm}vcs I=(v({lcm}sb)-v({lcm}vcs))*1m*(time < 1n ? 1 : 0)
.param vsg_guess={0.32 + 0.09*log10(1.25*fclk*0.75p/180n)}
.nodeset v({lcm}x)=0.3 v({lcm}sa)=0.3 v(xdut.gate)={vout - vsg_guess}
+ v({lcm}vi)={0.31 + 0.08*log10(fclk/1e4)} v({lcm}vcm)=0.15 v({lcm}vn)=0.15 v({lcm}sb)=0.15
.csparam tstop={cycles/fclk}
.csparam tstep={1/fclk/200}

.control
set wr_singlescale
set wr_vecnames
save i(vamm) i(vvout) v(g1) v({lcm}x) v(vref2)
tran $&tstep $&tstop 0 $&tstep
let x = v({lcm}x)
wrdata monitor.txt i(vamm) i(vvout) v(g1) x v(vref2)
.endc
.end
