Supply bench
============

The supply bench reads what one ``frcnn_cell`` draws at the worst programming of its range, with
the state held at +1 by the clamps and at -1. The template is S = 8 on two weights, A11 = 4 and
z = 4, with z's sign choosing the bound. The tails then carry the largest total that the range
allows, 20 uA at tt, and the drive past the bound is 7 units. The figure of the row is
the larger of the two states. ``benches/tau_supply_decks.py`` writes the deck ``supply.sp``.

Operation
---------

Each state is an instance of its own, on its own bias lines from ``benches/cell_bench.py``. Its
VDD comes from a source of its own, and a 0 V probe sits in its VPD port and in its VBL port. The
bench's reference devices stand in for the bias block, which is not built yet, and they hang on
the bench's VDD and VPD, so they are left out of the figure. The VBL line is counted, because its
current flows through the lower clamp's own resistors to the gain pair's tail, as in the clamp
bench's supply figure. The plan's budget (Hasmir architecture, Budgets) adds one eighth of the bias
block, 5 uA. That share is not in the figure, and the row must also hold it once the bias block
exists.

XIN sits at x = +0.5 or -0.5 and LOAD holds X there until 500 ns, by which time the tail lines are
up. After the release the state runs to its bound within a few nanoseconds. An earlier form of the
cell swung about the bound at -1 with a period of about 300 ns, so each current is averaged from
1.2 us to 2.0 us and the bench prints how far x swings in that window.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - meaning
   * - idd_ua
     - the larger of idd_plus_ua and idd_minus_ua, row supply
   * - idd_plus_ua, idd_minus_ua
     - VDD, VPD and VBL current of the cell with the state at +1 and at -1
   * - vdd_plus_ua, vpd_plus_ua, vbl_plus_ua
     - the three parts at +1, and the same with minus at -1
   * - x_plus, x_minus
     - mean x over the window
   * - swing_plus, swing_minus
     - the largest less the smallest x over the window

``tests/test_tau_supply_bench.py`` runs the deck's arithmetic in ngspice on chosen currents, with
either state the larger one, and a missing current gives no figure.

Results
-------

The figures are from ``signoff run signoff/frcnn_cell.toml`` on the schematic, one run at each
corner, on the cell as committed.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10

   * - corner
     - idd_ua
     - idd_plus_ua
     - vdd_plus_ua
     - vpd_plus_ua
     - idd_minus_ua
     - vdd_minus_ua
     - vpd_minus_ua
   * - tt, 3.3 V, 27 C
     - 186.9
     - 169.0
     - 50.16
     - 96.69
     - 186.9
     - 50.16
     - 115.2
   * - slow, ss wcs, 3.0 V, 125 C
     - 177.1
     - 161.3
     - 44.33
     - 95.21
     - 177.1
     - 44.33
     - 111.5
   * - fast, ff bcs, 3.6 V, -40 C
     - 198.2
     - 178.3
     - 56.56
     - 99.05
     - 198.2
     - 56.56
     - 119.8

The VBL line carries 21.3 uA to 22.7 uA in every case. The row is missed at every corner, by
27 uA to 48 uA. The state at +1 sits at x = 1.007 to 1.010, and the one at -1 at x = -0.942 (slow) to -0.980
(fast), so the lower clamp holds the state a little inside its bound.

The plan's worst case for supply (res_bcs, 3.6 V and 125 C) was tried once with
``--at temp=125`` at the fast corner. ngspice stopped at 0.32 ns with "timestep too small" at the
bench's VBL reference transistor, so that case has no figure.

Comparison with a hand calculation
----------------------------------

At tt the two tails carry 8 Iunit / m = 8 x 1.5 uA / 0.6 = 20 uA, so the summing stage draws
40 uA from VDD whatever the states. The two keep-alive units add 2.5 uA each to SP and SN, which
flow in a PMOS mirror's input and again in its output, so 10 uA more. The bench reads 50.16 uA. The two predistorters
draw 2 I0 = 20 uA from VPD. The clamp bench read 106 uA to 111 uA for both clamps at x = 0, VBL
line included. At the bound the excess drive is 7 Iunit = 10.5 uA. At +1 the upper clamp sinks it
from X, out of the current that its steering tail took from VPD at x = 0, so the clamps draw
10.5 uA less. At -1 the lower clamp's follower sources it from VPD, so they draw 10.5 uA more. The
LOAD inverter and the nineteen sign inverters are static CMOS and draw no current at rest.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - part
     - state +1, uA
     - state -1, uA
   * - summing stage, 2 x 20 uA and 4 x 2.5 uA
     - 50
     - 50
   * - predistorters, 2 x I0
     - 20
     - 20
   * - clamps at x = 0, from the clamp bench
     - 106 to 111
     - 106 to 111
   * - excess drive through the clamps
     - -10.5
     - +10.5
   * - hand sum
     - 165.5 to 170.5
     - 186.5 to 191.5
   * - bench at tt
     - 169.0
     - 186.9

Both states fall inside the hand range. The hand sum puts 21 uA between the two states where the
bench reads 17.9 uA, with the same sign.

The clamps take about 110 uA of the 150 uA, so the summing stage and the predistorters alone leave
no room for the excess at -1. The plan's budget counted 88 uA for both clamps and 5 uA for the
predistorters at I0 = 2.5 uA. The cell now has I0 = 10 uA and clamps of about 110 uA.
