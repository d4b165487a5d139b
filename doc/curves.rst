Efficiency against load current from the real-number model at the three corners and VIN 2.9,
3.0 and 3.3 V, with the transistors' efficiency at 10 uA and 3.0 V marked at each corner
(``make model-curve`` with the model bench's parameters of the CI run of commit 47c02c2). Each
point is taken over 20 PFM periods, so the curve moves by a point or so wherever a slow ring
edge falls in or out of that window. The curve holds no logic current: the model's standing
currents are fitted to a transistor run whose arbiter is a stand-in of held sources.

.. image:: model_curve.png
   :width: 600

V_OUT through the 1 to 100 uA load step and back at tt, VIN 2.9 and 3.3 V (transistors,
extracted sense core, CI run of commit 47c02c2, ``make datasheet``).

.. image:: loadstep_tt.png
   :width: 600

V_OUT through start-up, VIN ramped from 0 over 50 us into a 100 kOhm load, at tt, ss_cold and
ff_hot (transistors, extracted sense core, CI run of commit 47c02c2, ``make datasheet``).

.. image:: startup.png
   :width: 600

Layout of the sense core (COMP2 and the load-current monitor), 409.1 by 231.2 um.

.. image:: sense_core_layout.png
   :width: 600
