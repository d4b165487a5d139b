Model bench: COMP2 decision and release at three tails and three overdrives
* The bench puts the corner's models and cells ahead of these lines. Each sense core sees
* its own tap steps and tail current, with the monitor idle.
.option rshunt=1e13
.param vout=1.0 ref=0.4 up=10m
.param od1=5m od2=10m od3=30m rel1=6m rel2=12m rel3=30m
.param tail1=0 tail2=150n tail3=1u

* SUPPLIES AND BIAS
VVOUT VOUT 0 {vout}
XMB pb_lv pb_lv VOUT VOUT sg13_lv_pmos w=1u l=8u
IB pb_lv 0 1.2n
RB pb_lv 0 1G
CB pb_lv 0 1p
VG g 0 0

* REFERENCES
VREF1 ref1_src 0 {ref}
RREF1 ref1_src VREF1 1Meg
CREF1 VREF1 0 2p
VREF2 ref2_src 0 0.3
RREF2 ref2_src VREF2 1Meg
CREF2 VREF2 0 2p

* TAP STEPS
* Three falls below VREF1, each followed by a rise above it, 4 us apart.
VTAP tap_src 0 PWL(0 {ref+up} 1u {ref+up} 1.01u {ref-od1} 5u {ref-od1} 5.01u {ref+rel1}
+ 9u {ref+rel1} 9.01u {ref-od2} 13u {ref-od2} 13.01u {ref+rel2}
+ 17u {ref+rel2} 17.01u {ref-od3} 21u {ref-od3} 21.01u {ref+rel3} 25u {ref+rel3})
RTAP tap_src tap 10k
CTAP tap 0 1p

* DEVICES UNDER TEST
* A source stands in for I_ADP, and the idle monitor's output is held at V_OUT.
VIADP iadp 0 {vout}
XS1 VOUT 0 VREF1 VREF2 tap pb_lv g g iadp tail1 out1 sense_core
ITAIL1 VOUT tail1 {tail1}
Cw1 out1 0 25f
XS2 VOUT 0 VREF1 VREF2 tap pb_lv g g iadp tail2 out2 sense_core
ITAIL2 VOUT tail2 {tail2}
Cw2 out2 0 25f
XS3 VOUT 0 VREF1 VREF2 tap pb_lv g g iadp tail3 out3 sense_core
ITAIL3 VOUT tail3 {tail3}
Cw3 out3 0 25f

.control
set wr_singlescale
set wr_vecnames
save v(tap) v(out1) v(out2) v(out3)
tran 1n 25u 0 5n
wrdata comp2.txt v(tap) v(out1) v(out2) v(out3)
.endc
.end
