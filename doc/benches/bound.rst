Bound bench
===========

The bound bench holds the whole cell ``frcnn_cell`` to the row state_bound, under which abs(x)
must stay below 1.05 for every template in ``tests/cases``. Each case gets two cell instances in
one transient, one driven towards the upper bound and one towards the lower bound, and the bench
prints the largest abs(x) of each instance after LOAD's release and the largest over all of them.
``benches/bound_decks.py`` writes the deck ``bound.sp`` from the case files (``make decks``), so
a new case needs the deck rewritten, and ``--check`` fails while the committed deck is out of date.

Operation
---------

Each instance is programmed with its case's template from power-up, as the bias block's DACs will
set it before a run. A weight's tail line comes from the cell bench's diode-connected tail unit
whose current is abs(w) Iunit / m per unit of the weight's tail, made across a replica of Rx at
the corner. Every line reaches the cells through an ideal buffer, so the instances share one
reference for each current per unit, and the other bias lines likewise. The sign line of a
positive weight is tied to VDD and that of a negative one to ground. A weight that the case leaves
at zero has its tail line at 0 V.

The neighbours of the cell are replaced by senders, each a predistorter of the cell's own kind
(``sender`` in the deck) whose input sits at VCLH (x = +1) or VCLL (x = -1). For the instance
driven up, a neighbour with a positive weight is held at +1 and one with a negative weight at -1,
so that every neighbour term pushes x up, and the instance driven down has every one of them
reversed. The cell's own input U is set the same way from the sign of B11, and sits at VMID when
B11 is zero. z is read from a sender at VCLH, as the z lines of the other benches are, and keeps
the sign that the case gives it, so a case with only A11 and z (drive_limit, drive_limit_low) has
two equal instances. The self-feedback A11 reads the cell's own state. The off neighbour ports of
an instance sit on a quiet line of its own, one Vbe under VPD.

The case's boundary value and patterns are not used. With every neighbour at the state that
drives the cell hardest, the instance sees the largest excess that any pattern of the template can
give it, for example 7 units for drive_limit (4 x 1 + 4 at x = 1) and 3 units for ccd_row8 and
row_excess (2 + 1 + 1). ccd_row8 and row_excess have the same template, so their instances are
equal as well.

X is held at VMID through LOAD from the start, and the supplies and lines ramp up over 20 ns.
LOAD falls at 300 ns, when the slowest tail line (z = 1 on four units, a quarter of a weight per
unit) has settled to within 1 mV, and the run ends 50 ns later. The held X is not exactly at
x = 0, because the drive flows through the LOAD switch. Its x is between 0.008 and 0.09 in
magnitude by corner and case, for example 0.047 for drive_limit at tt.

The generator stops with one message naming the case when a template is outside the cell's range
(a neighbour weight above 2 in magnitude, a centre weight or z above 4), when a case file is
missing, unreadable or has no template, and when a case's name can't be used in a net name or is
taken by another case.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - meaning
   * - peak_abs_x_CASE_up, peak_abs_x_CASE_down
     - the largest abs(x) of one instance after the release, whichever bound it reaches
   * - peak_abs_x
     - the largest of them, the figure of the row state_bound

The peak of each instance is the larger of its highest x and its lowest x in magnitude, so an
instance driven down that ends at the upper bound (drive_limit) is read there.

Time step
---------

The first lower clamp oscillated at its bound at tt and fast, near 0.9 GHz to 1 GHz, and the peak
of that oscillation was the bench's largest figure. ngspice's own step control does not resolve it.
With the step bounded at 1 ns every step is 1 ns long, and with reltol at 1e-4 or trtol at 1 the
steps stay near 300 ps, and either way the amplitude reads low. The deck therefore places a
breakpoint every 100 ps from the release (the source VSTEP), which gives steps of about 25 ps
there, and lets the power-up run at steps of up to 1 ns. On the drive_limit_low instance alone at
tt, the peak read 1.0545 with uniform steps of 20 ps (1.0539 with gear integration), 1.0544 with a
breakpoint every 50 ps and 1.0538 with one every 100 ps. Uniform steps of 100 ps to 1 ns, in
earlier forms of the deck, read 1.051 down to 1.036. The stable lower clamp settles in every case
(below), and the deck keeps the same steps.

The slowest case to reach its bound is two_cell driven down, at its peak 38 ns after the release at
the slow corner. With the run extended to 80 ns after the release, no instance at any corner read a
peak after 50 ns that was higher than the one before it by more than 0.00003.

One run of the first lower clamp took 2 min to 2.5 min, almost all of it in the 50 ns after the
release.

Results
-------

The figures are from ``signoff sim signoff/frcnn_cell.toml bound --schematic --corner C`` for
C = tt, slow and fast, on the cell as committed, with the stable lower clamp and the upper clamp
without followers under a 4.5 kOhm common load. The row is met at every corner.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - case
     - tt, up
     - tt, down
     - slow, up
     - slow, down
     - fast, up
     - fast, down
   * - ccd_row8, row_excess
     - 1.0004
     - 0.9877
     - 0.9906
     - 0.9798
     - 1.0052
     - 0.9971
   * - drive_limit
     - 1.0209
     - 1.0209
     - 1.0148
     - 1.0148
     - 1.0232
     - 1.0232
   * - drive_limit_low
     - 1.0173
     - 1.0173
     - 1.0086
     - 1.0086
     - 1.0243
     - 1.0243
   * - noise_removal
     - 1.0144
     - 1.0072
     - 1.0075
     - 0.9974
     - 1.0173
     - 1.0150
   * - two_cell
     - 1.0053
     - 0.9756
     - 0.9966
     - 0.9608
     - 1.0095
     - 0.9845
   * - peak_abs_x
     - 1.0209
     -
     - 1.0148
     -
     - 1.0243
     -

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - corner
     - tt
     - slow
     - fast
   * - row state_bound (max 1.05)
     - met
     - met
     - met

Both clamps hold every case under 1.025. The largest is the lower clamp's with drive_limit_low at
fast, and the upper clamp's largest is 1.023 with drive_limit at fast. With the upper clamp's
followers, the same bench read 1.0194, 1.0126 and 1.0242 at tt, slow and fast, so the upper clamp
without followers peaks 0.001 to 0.002 higher and the lower clamp's cases moved by 0.0006 or less.

Each run was followed by ``python3 studies/bound/ramp.py build/runs/bound_C/spec/bound/C
build/ramp/C`` on the folder that the bench left (``--out build/runs/bound_C``). The script runs a
copy of the deck that writes out x of every instance and reads each instance's peak from the
waveform, its rates and the range of x over the last 10 ns. Its peaks equal the bench's to the
fourth decimal, and every case settled. Over the last 10 ns no instance moved by more than 0.0021
of x, and that one (two_cell driven down at slow, which settles at -0.961) was still creeping
toward its level. The others moved by 0.00007 or less. The first lower clamp read 1.054 at tt,
1.029 at slow and 1.066 at fast, where drive_limit_low and noise_removal oscillated at its bound
near 0.9 GHz to 1 GHz (Full-range clamp study, First attempts at the rebuilt clamp).

Comparison with a hand calculation
----------------------------------

Just below the bound, x ramps at (drive - x) / tau, with the case's drive in units of Iunit and
the tau bench's tau at the corner (Tau bench, Results: 31.10 ns at tt, 36.56 ns at slow, 26.29 ns
at fast). For drive_limit driven up, the drive at x = 0.9 is 4 x 0.9 + 4 = 7.6, so x should ramp at
6.7 / 31.10 ns = 0.215 per ns at tt. For two_cell driven down it is 1.5 x (-0.9) - 2 + 1 = -2.35,
and the ramp -1.45 / 31.10 ns = -0.0466 per ns. The bench's rates are from the ``ramp.py`` runs
above, taken from the times at which x crosses 0.85 and 0.95 (or -0.85 and -0.95).

.. list-table::
   :header-rows: 1
   :widths: 24 12 19 19 14

   * - case
     - corner
     - (drive - x) / tau, per ns
     - bench, per ns
     - bench / hand
   * - drive_limit, up
     - tt
     - 0.215
     - 0.144
     - 0.67
   * - drive_limit, up
     - slow
     - 0.183
     - 0.116
     - 0.63
   * - drive_limit, up
     - fast
     - 0.255
     - 0.175
     - 0.69
   * - two_cell, down
     - tt
     - -0.0466
     - -0.0334
     - 0.72
   * - two_cell, down
     - slow
     - -0.0397
     - -0.0215
     - 0.54
   * - two_cell, down
     - fast
     - -0.0552
     - -0.0423
     - 0.77

The signs agree and the rates are 23 % to 46 % lower than the hand figure. The missing part is
mostly the self-feedback term. At x = 0.1, where A11 adds little, the bench's rate is 0.91 to 1.03
of the hand figure for drive_limit and ccd_row8 driven up and two_cell both ways, at every corner.
The one exception is drive_limit at fast (1.18), which passes x = 0.1 half a nanosecond after the
release, and why it reads high was not traced. two_cell driven down at slow settles at -0.961, just
past -0.95, and at 125 C the lower clamp already sources 18 % of Iunit at x = -0.9 (Clamp bench,
Figures), which takes (drive - x) from -1.45 to about -1.27 there and accounts for part of its
lower ratio. With the first lower clamp the same ratios were 0.63 to 0.76.

A run at tt on the first lower clamp, with copies of the drive_limit and two_cell instances whose
A11 line is at 0 V, ramped at 0.99 to 1.04 of (drive - x) / tau over the whole ramp, with the drive
less its A11 term (for drive_limit, 0.0982 per ns at x = 0.9 against 3.1 / 31.19 ns = 0.0994, with
the tau that the tau bench read then). It was not repeated on the cell as committed. The A11 term
reaches X late, through the cell's own predistorter, the A11 pair and both summing mirrors, so it
falls short of a11 x while x ramps. How late it is has not been traced. A single lag does not
describe it, because the first-order lag that fits a trajectory best runs from under 2 ns to 15 ns
over the cases and corners.

Tests
-----

``tests/test_bound_bench.py`` checks that every case in ``tests/cases`` has both instances in the
deck and in its control loop, that the tail and sign lines and the senders follow the template and
the direction, and that a template past the cell's range, a garbled or missing case file and an
unusable case name stop the generator with one message, with templates exactly at the range
passing. It runs the deck's peak arithmetic in ngspice on chosen readings, with the larger peak in
the up and in the down instance, in either of two cases, and at the upper bound of an instance
driven down, and with one reading missing, which leaves the row without its figure. The committed
deck must equal the generated one.

``tests/test_bound_ramp.py`` checks ``studies/bound/ramp.py`` on chosen waveforms: the crossing
times and rates in both directions, an instance that never reaches the bound, which gets no rate,
the last span's range for a rising and a falling x, and a missing, short or garbled waveform file,
which stops the script.
