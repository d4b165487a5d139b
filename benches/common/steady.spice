* STEADY STATE
* The arbiter starts with its clock low, so stage A sits in phase b and stage B in phase a,
* each settled at V_OUT = 1.0 V.
.param vset=1.0 vcap_b={vset/2} vcap_a={(vdd-vset)/3}
.ic v(vout)={vset}
.ic v(xdut.xstagea.t1)={vset} v(xdut.xstagea.n12)={vset-vcap_b} v(xdut.xstagea.b2)=0
+ v(xdut.xstagea.t3)={vset} v(xdut.xstagea.b3)={vset-vcap_b} v(xdut.xstagea.t4)={vset-vcap_b}
+ v(xdut.xstagea.b4)=0 v(xdut.xstagea.t5)={vset} v(xdut.xstagea.n56)={vset-vcap_b} v(xdut.xstagea.b6)=0
.ic v(xdut.xstageb.t1)={vdd} v(xdut.xstageb.n12)={vdd-vcap_a} v(xdut.xstageb.b2)={vdd-2*vcap_a}
+ v(xdut.xstageb.t3)={vdd-2*vcap_a} v(xdut.xstageb.b3)={vset} v(xdut.xstageb.t4)={vdd}
+ v(xdut.xstageb.b4)={vdd-vcap_a} v(xdut.xstageb.t5)={vdd-vcap_a} v(xdut.xstageb.n56)={vdd-2*vcap_a}
+ v(xdut.xstageb.b6)={vset}
* The ring stands at one of its states, and the comparators and level shifters at their
* in-range, V_OUT-high levels, so the operating point has no metastable node to settle.
.ic v(xdut.xring.n1)=0 v(xdut.xring.n2)={vdd} v(xdut.xring.n3)={vdd} v(xdut.clk_ring)=0
.ic v(xdut.in_range)={vdd} v(xdut.clk_ring_lv)=0 v(xdut.in_range_lv)={vset} v(xdut.pfm_event)=0
* The boost's output source and the running ramps sit at V_OUT with their sources off, and
* the operating point finds them only from there.
.nodeset v(xdut.xboost.so)={vset} v(xdut.xboost.cb)={vset} v(xdut.xboost.ch)={vset}
+ v(xdut.xboost.rb2)={vset} v(xdut.xboost.rh2)={vset} v(xdut.xboost.cw)={vset} v(xdut.xboost.cx)={vset}
