Tau bench
=========

The tau bench measures the time constant of ``frcnn_cell``, the Rx Cx of the state equation. The
cell's z is programmed to 0.5 and every other weight is off, so the state settles at x = 0.5 with
tau = Rx Cx. X is held at VMID through LOAD until the bias lines and the summing mirrors have
settled, and LOAD's release is the step. The bench reads the time from the release to 63.2 % of the
way to the settled state. ``benches/tau_supply_decks.py`` writes the deck ``tau.sp`` (``--check``
fails when the committed deck is out of date).

Operation
---------

Every supply and line ramps from zero in the first nanosecond, because the kit's npn13G2 models
often fail to find a DC operating point for the cell. XIN is VMID and LOAD is high from the start.
The bias lines come from ``benches/cell_bench.py``. Each comes from a diode-connected reference
device and reaches the cell through an ideal buffer, as the bias block's line drivers will. The
Z tail line of a lone unit at a weight of 0.5 would otherwise charge its gates from cut-off for some
hundreds of nanoseconds, and stepping z through that line would measure the line instead of the
cell. LOAD falls at 800 ns in 50 ps, once the lines and the summing mirrors have settled, and the
run ends 400 ns later, ten times the longest tau of the row.

A second instance of the cell, programmed the same way, has its X forced by a voltage source that
ramps from x = 0 to 0.6 and back in 20 ns each way, from 800 ns. At x = 0.3 the source current on
the rising and on the falling ramp differs by twice the capacitive current, because the resistive
part is the same at one voltage. That gives the capacitance on X, Cx as the cell draws it plus its
devices and the share of Rx's own capacitance that X sees. The mean of the two currents against
the current at x = 0 gives the resistance from X, Rx together with every other conductance on X.
Their product is the second figure that tau is checked against, at every corner.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - meaning
   * - tau_ns
     - time from LOAD's release to 63.2 % of the settled state, row tau
   * - start_x, settled_x
     - x at the release and 400 ns after it
   * - cx_ff
     - capacitance on X from the charge instance
   * - rx_kohm
     - resistance from X to VMID, from the same instance
   * - rxcx_ns
     - the product of the two

The deck's arithmetic is run in ngspice by ``tests/test_tau_supply_bench.py`` on an RC of 30 ns
and on a charge circuit of chosen resistance and capacitance, and a step that never crosses its
63.2 % point gives no figure.

Results
-------

The figures are from ``signoff sim signoff/frcnn_cell.toml tau --schematic --corner C``, one run
at each corner, on the cell as committed (Cx drawn at 70 fF, the wider summing stage, the stable
lower clamp and the upper clamp without followers).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - corner
     - tau_ns
     - cx_ff
     - cx_ff x 233 kOhm, ns
     - settled_x
     - row tau
   * - tt, 3.3 V, 27 C
     - 31.10
     - 131.9
     - 30.7
     - 0.493
     - met
   * - slow, ss wcs, 3.0 V, 125 C
     - 36.56
     - 141.5
     - 33.0
     - 0.481
     - met
   * - fast, ff bcs, 3.6 V, -40 C
     - 26.29
     - 122.7
     - 28.6
     - 0.497
     - met

The first runs of the bench were made with Cx drawn at 96 fF and read 34.04 ns at tt, 40.35 ns at
slow (over the limit) and 28.49 ns at fast, with 144.5 fF on X at tt. The plan puts about 129 fF on
X in total for 30 ns, with the drawn cap_cmim being what is left once the parasitic capacitance is
known, so Cx was drawn 15 fF smaller. The wider summing stage then added about 14 fF on X and the
slow corner read 39.8 ns with Cx at 81 fF, so Cx is now drawn at 70 fF. The charge run's cx_ff is the capacitance on X. Its
resistance reading (rx_kohm, and rxcx_ns from it) scattered from 187 kOhm to 333 kOhm between runs
and is not used. The column above multiplies the measured capacitance by the nominal Rx instead,
which leaves out the spread of rppd over the corners (9.6 % at wcs, Hasmir architecture, Budgets).

Comparison with a hand calculation
----------------------------------

The clamp bench's hand calculation (Clamp bench, Comparison with a hand calculation) puts about
147 fF on X of the state node at tt. That is the drawn Cx of 97 fF with its edge, about a third of
the 44 fF that the eight rppd segments of Rx carry to the substrate, and about 35 fF of devices,
mostly the lower clamp's hv NMOS gate. The whole cell adds the bases of the predistorter's input
devices and the drains of the two summing mirror outputs, which that figure leaves out. With Cx at
96 fF the charge run read 144.5 fF, 2 % under it, and the hand figure for tau, 233 kOhm times
147 fF, is 34.3 ns against 34.04 ns from the step. With Cx at 70 fF and the summing stage's 14 fF
the hand figure is 147 - 26 + 14 = 135 fF and 31.5 ns, against 131.9 fF and 31.10 ns measured at
tt.

At the slow corner the step reads 36.56 ns against 33.0 ns from the measured capacitance and the
nominal Rx. The plan's spread of rppd (9.6 % at wcs and 1.7 % at 125 C) puts Rx near 260 kOhm
there, which gives 36.8 ns, 0.5 % from the step. None of these differences comes near a factor of 2.

The fault state_cap_open leaves Cx's top plate on a net of its own. With Cx at 96 fF it read
tau_ns = 11.29 and cx_ff = 47.2 at tt, and in ``signoff run signoff/frcnn_cell.toml`` with Cx at
81 fF the fault made the row fail with 10.1 ns to 12.5 ns over the three corners. The fault's entry
rebuilds the cells and copies them over the committed schematics, because the bench runs on the
schematics that the cell's configuration names.
