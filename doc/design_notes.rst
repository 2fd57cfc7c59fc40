Design notes
============

Device tables
-------------

``make tables`` runs appvelt/tables.py, which sweeps a 1 um nfet_01v8 and pfet_01v8 at half the supply
across the drain and times an inverter (pfet 0.84 um, nfet 0.42 um) at fan-out 4 at every corner. The
figures below are from the run of ``make tables`` on the committed script, taken from
build/tables/summary.txt (schematic, no wire load).

.. list-table::
   :header-rows: 1

   * - Corner
     - FO4 rise (ns)
     - FO4 fall (ns)
     - nfet Ion (uA/um)
     - pfet Ion (uA/um)
     - pfet Ioff (nA/um)
   * - tt, 1.0 V, 27 °C
     - 0.33
     - 0.36
     - 54.7
     - 15.4
     - 0.01
   * - ss, 0.9 V, 0 °C
     - 1.80
     - 2.03
     - 15.2
     - 2.3
     - 0.0005
   * - ss, 0.8 V, 0 °C
     - 7.53
     - 5.65
     - 3.7
     - 0.5
     - 0.0005
   * - ff, 1.1 V, 70 °C
     - 0.14
     - 0.16
     - 113.7
     - 40.7
     - 1.39
   * - sf, 0.9 V, 0 °C
     - 1.62
     - 1.78
     - 40.8
     - 1.4
     - 0.0005
   * - fs, 1.1 V, 70 °C
     - 0.20
     - 0.28
     - 68.4
     - 42.9
     - 1.58

At ss, 0 °C and 0.9 V both devices sit close to threshold. The nfet of minimum length carries only
0.05 uA/um at a gate voltage of 0.6 V and its gm/ID is still above 10 /V at 0.9 V, and the pfet
carries 2.3 uA/um fully on, about one seventh of the nfet. Every fast path is therefore built around
nfet pull-downs, and rising edges get wide pfets. The pfet leaks up to 1.6 nA/um at the hot corners,
which sets the power-down budget of the header and of the array.

Simulation cost
---------------

A whole-macro run holds about 3,700 transistors. Each SKY130 device carries its own model card, so one
ngspice process takes 3.4 GB. The first checkerboard at tt ran with the default sparse solver and a
0.1 ns step ceiling and took 30 minutes of one thread, against the 10 minutes budgeted. A profile of
the first 40 ns showed 75 ms a time point, spent mostly in loading and factoring the matrix. KLU
halves the time a point, and a 1 ns ceiling lets the step grow between the edges of a cycle, so the
same run now takes about 10 minutes (6,941 time points). The whole-macro benches carry
``.option klu`` for this reason.

Two of the first parallel runs were ended by the kernel's out-of-memory killer when four whole-macro
runs and three column runs shared the 24 GB machine. ``make test`` therefore runs signoff with a
bounded number of cores, so that no more than five whole-macro runs can be resident at once.
