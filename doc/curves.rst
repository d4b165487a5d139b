Efficiency against load current from the real-number model at the three corners and VIN 2.9,
3.0 and 3.3 V, with the transistors' efficiency at 10 uA and 3.0 V marked at each corner. The
model takes its parameters from the model bench's block runs at each corner.

.. image:: model_curve.png
   :width: 600

V_OUT through the 1 to 100 uA load step and back at tt, VIN 2.9 and 3.3 V (transistors,
extracted sense core).

.. image:: loadstep_tt.png
   :width: 600

V_OUT through start-up, VIN ramped from 0 over 50 us into a 100 kOhm load, at tt, ss_cold and
ff_hot (transistors, extracted sense core).

.. image:: startup.png
   :width: 600

Layout of the sense core (COMP2 and the load-current monitor), 409.1 by 231.2 um.

.. image:: sense_core_layout.png
   :width: 600
