Design notes
============

Each entry is a failure met while designing, with its cause and the fix that we kept.

Power path
----------

- **Dead times all read 0 at first.** A ``meas ... when v(g1)=lo`` in the control section takes no
  vector as its level, so the measure failed silently and left 0. The level is now substituted
  with ``$&lo``, and ``vdd`` reaches the control section through ``.csparam``.
- **Gate-side charge was 1.41 pC a toggle in the first cut.** The nonoverlap took 0.77 pC of it,
  from crowbar current in the NOR while its RC input fell slowly, plus a 54 fF delay capacitor.
  We added a weak PMOS (0.3/1.5 um) on the NOR's feedback input, cut the delay capacitor to 10 fF
  with about 400 kOhm, took the hv PMOS to their 0.40 um minimum length, sized the switches to
  about 900 Ohm instead of 600 to 800 Ohm and shrank the driver. The power path bench then gave
  0.52 pC at tt.
- **Decap falls to 0.72 nF at 10 MHz.** The PSP model's gate resistance (about 23 Ohm a device)
  gives a 5 ns corner. Halving L or changing ng did not move it. We kept it, because it is far
  below the 40 to 75 ns settling of a charge packet.
- **Gate lines over budget with 120 fF of top-level wire.** The first top cell put 1.5 mm of wire
  on each gate line, which took the gate charge to 1.24 pC against the 1 pC budget. The switches
  are placed in one row beside the drivers, so the top cell now carries only the run to the
  sense core's C_L switches.
