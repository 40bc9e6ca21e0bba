Supply bench
============

The supply bench reads what one ``frcnn_cell`` draws at the worst programming of its range, with
the state held at +1 by the clamps and at -1. The template is S = 8 on two weights, A11 = 4 and
z = 4, with z's sign choosing the bound. The tails then carry the largest total that the range
allows, 20 uA at tt, and the drive past the bound is 7 units. The figure of the row is
the larger of the two states. The same deck runs S = 6 (A11 = 3, z = +-3) and S = 4 (A11 = 2,
z = +-2) and prints idd_s6_ua and idd_s4_ua, which decide the range with the clamp bench's
mismatch runs. ``benches/tau_supply_decks.py`` writes the deck ``supply.sp``.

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

The figures are from ``signoff sim signoff/frcnn_cell.toml supply --schematic --corner C``, one
run at each corner, on the cell as committed (the stable lower clamp, the upper clamp without
followers under a common load and the tail references with base current).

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
     - 177.8
     - 159.5
     - 50.31
     - 87.20
     - 177.8
     - 50.32
     - 105.7
   * - slow, ss wcs, 3.0 V, 125 C
     - 167.9
     - 151.5
     - 44.74
     - 85.35
     - 167.9
     - 44.74
     - 101.7
   * - fast, ff bcs, 3.6 V, -40 C
     - 189.4
     - 169.2
     - 56.61
     - 90.12
     - 189.4
     - 56.61
     - 110.6

The VBL line carries 21.4 uA to 22.5 uA in every case. The row is missed at every corner, by
17.9 uA to 39.4 uA. The state at +1 sits at x = 1.006 and the one at -1 at x = -1.002 to -1.003,
and neither moves over the window (swing_plus and swing_minus are 0.00004 or less).

The same runs print the smaller ranges. Each is set by the state at -1, as at S = 8.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - corner
     - idd_ua (S = 8)
     - idd_s6_ua
     - idd_s4_ua
   * - tt, 3.3 V, 27 C
     - 177.8
     - 164.7
     - 151.7
   * - slow, ss wcs, 3.0 V, 125 C
     - 167.9
     - 156.2
     - 144.6
   * - fast, ff bcs, 3.6 V, -40 C
     - 189.4
     - 174.8
     - 160.2

Only S = 4 at slow is within 150 uA.

The plan's worst case for supply (res_bcs, 3.6 V and 125 C) is not one of the configuration's
corners. ``signoff sim signoff/frcnn_cell.toml supply --schematic --corner fast --at temp=125`` read
idd_ua = 185.9 uA (idd_plus_ua 165.1 uA), idd_s6_ua = 171.6 uA and idd_s4_ua = 157.4 uA, each under
the fast corner at -40 C, with the state at x = 1.014 and -1.019. On an earlier form of the cell
the same case stopped at 0.32 ns with "timestep too small" at the bench's VBL reference transistor.

Comparison with a hand calculation
----------------------------------

At tt the two tails carry 8 Iunit / m = 8 x 1.5 uA / 0.6 = 20 uA, and the replica's base current
in the tail references adds 0.41 % (Weight bench, Tail references), so the summing stage draws
40.2 uA from VDD whatever the states. The two keep-alive units add 2.5 uA each to SP and SN, which
flow in a PMOS mirror's input and again in its output, so 10 uA more. The bench reads 50.31 uA.
The two predistorters draw 2 I0 = 20 uA from VPD. The clamp bench reads 98.6 uA for both clamps at
x = 0 at tt and 27 C, VBL line included, and 97.0 uA to 100.1 uA over its nine corner and
temperature runs (Clamp bench, Figures). At the bound the excess drive is 7 Iunit = 10.5 uA. At
+1 the upper clamp's steering device QU5 sinks it from X into the steering tail, which then takes
that much less through the dump device QU6 from VPD, so the clamps draw 10.5 uA less than at rest.
At -1 the lower clamp's follower sources it from VPD, so they draw 10.5 uA more. The LOAD inverter
and the nineteen sign inverters are static CMOS and draw no current at rest.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - part
     - state +1, uA
     - state -1, uA
   * - summing stage, 2 x 20.1 uA and 4 x 2.5 uA
     - 50.2
     - 50.2
   * - predistorters, 2 x I0
     - 20
     - 20
   * - clamps at x = 0, clamp bench at tt and 27 C
     - 98.6
     - 98.6
   * - excess drive through the clamps
     - -10.5
     - +10.5
   * - hand sum
     - 158.3
     - 179.3
   * - bench at tt
     - 159.5
     - 177.8

The bench is 1.2 uA over the hand sum at +1 and 1.5 uA under it at -1. The hand sum puts 21 uA
between the two states where the bench reads 18.3 uA, with the same sign. Most of the difference
is in the lower clamp, whose tails sink 3.0 uA less at -1 than at +1 (50.08 uA against 53.11 uA in
the split below), 2.8 uA of it through its loads RL1 and RL2.

The three ranges check the same way. From S = 8 to S, the tails lose 2 (8 - S) Iunit / m through
the mirrors and the excess drive falls by (8 - S) Iunit, so idd_minus falls by
(8 - S) x 1.503 uA x (2 / 0.6 + 1) = (8 - S) x 6.51 uA at tt. That gives 164.7 uA at S = 6 and
151.7 uA at S = 4, which is what the bench reads to 0.1 uA.

The clamps take about 99 uA of the 150 uA, so the summing stage and the predistorters alone leave
no room for the excess at -1. The plan's budget counted 88 uA for both clamps and 5 uA for the
predistorters at I0 = 2.5 uA. The cell now has I0 = 10 uA and clamps of 97 uA to 100 uA.

Where the current goes
----------------------

We split the bench's current by part in a copy of its deck in which every device of both cells has a
0 V source in each of its connections to VDD, VPD and VBL, and also to VSS, X, SP and SN to see
where the current leaves. At each corner C we ran ``signoff sim signoff/frcnn_cell.toml supply
--schematic --corner C --out build/runs/supply_C`` and then ``python3 studies/supply/probe.py
build/runs/supply_C/spec/supply/C build/supply_probe/C``, which writes the copy, runs it once in
ngspice on one thread with the kit's .spiceinit and averages every probe over the bench's window.
The tables are from that one probed run at each corner, at S = 8. The probed runs read the same
idd_plus_ua and idd_minus_ua as the bench to 0.001 uA, and because every connection to the three
rails has a probe, the parts add up to idd within 0.001 uA.

The summing stage takes its current from VDD through its four PMOS mirror devices. Each side's input
carries what the sign switches pass into SP or SN and what the keep-alive unit on that node sinks,
and its output carries the same again, so the weight tails and the keep-alive units appear twice and
what the outputs carry beyond their inputs has a row of its own. The NMOS mirror and the cascodes
draw nothing of their own, because they carry the PMOS mirrors' current (the NMOS mirror sinks the
output of the SP side). The upper clamp draws from VPD through its common load RU3 alone. The lower
clamp is split into its loads on VPD, its follower QL7, which sources from VPD into X, and the loads
of its gain pair on VBL. Each predistorter draws from VPD through its two diodes. The last row is
what reaches the three rails through no other row.

.. list-table:: tt, 3.3 V, 27 C
   :header-rows: 1
   :widths: 60 20 20

   * - part
     - state +1, uA
     - state -1, uA
   * - weight tails, through both PMOS mirrors twice
     - 40.11
     - 40.11
   * - keep-alive units MKP and MKN, the same way
     - 10.20
     - 10.20
   * - PMOS mirror outputs less their inputs
     - 0.00
     - 0.01
   * - upper clamp, from VPD through RU3
     - 35.99
     - 46.83
   * - lower clamp loads RL1 and RL2, from VPD
     - 31.14
     - 28.34
   * - lower clamp follower QL7, from VPD into X
     - 0.00
     - 10.54
   * - lower clamp gain pair loads, from VBL
     - 21.97
     - 21.75
   * - predistorter on X (PY), from VPD
     - 10.06
     - 9.97
   * - predistorter on U (PU), from VPD
     - 10.01
     - 10.01
   * - sign and LOAD inverters, LOAD switch, PMOS cascode wells
     - 0.00
     - 0.00
   * - anything else
     - 0.00
     - 0.00
   * - sum of the parts
     - 159.48
     - 177.75
   * - bench, idd_plus_ua and idd_minus_ua
     - 159.48
     - 177.75

.. list-table:: slow, ss wcs, 3.0 V, 125 C
   :header-rows: 1
   :widths: 60 20 20

   * - part
     - state +1, uA
     - state -1, uA
   * - weight tails, through both PMOS mirrors twice
     - 35.99
     - 35.99
   * - keep-alive units MKP and MKN, the same way
     - 8.75
     - 8.75
   * - PMOS mirror outputs less their inputs
     - 0.00
     - 0.01
   * - upper clamp, from VPD through RU3
     - 37.01
     - 46.46
   * - lower clamp loads RL1 and RL2, from VPD
     - 31.09
     - 28.72
   * - lower clamp follower QL7, from VPD into X
     - 0.00
     - 9.30
   * - lower clamp gain pair loads, from VBL
     - 21.37
     - 21.47
   * - predistorter on X (PY), from VPD
     - 8.66
     - 8.60
   * - predistorter on U (PU), from VPD
     - 8.60
     - 8.60
   * - sign and LOAD inverters, LOAD switch, PMOS cascode wells
     - 0.00
     - 0.00
   * - anything else
     - 0.00
     - 0.00
   * - sum of the parts
     - 151.46
     - 167.87
   * - bench, idd_plus_ua and idd_minus_ua
     - 151.46
     - 167.87

.. list-table:: fast, ff bcs, 3.6 V, -40 C
   :header-rows: 1
   :widths: 60 20 20

   * - part
     - state +1, uA
     - state -1, uA
   * - weight tails, through both PMOS mirrors twice
     - 44.86
     - 44.86
   * - keep-alive units MKP and MKN, the same way
     - 11.74
     - 11.74
   * - PMOS mirror outputs less their inputs
     - 0.01
     - 0.01
   * - upper clamp, from VPD through RU3
     - 35.23
     - 47.50
   * - lower clamp loads RL1 and RL2, from VPD
     - 31.86
     - 28.29
   * - lower clamp follower QL7, from VPD into X
     - 0.00
     - 11.91
   * - lower clamp gain pair loads, from VBL
     - 22.51
     - 22.22
   * - predistorter on X (PY), from VPD
     - 11.54
     - 11.41
   * - predistorter on U (PU), from VPD
     - 11.49
     - 11.49
   * - sign and LOAD inverters, LOAD switch, PMOS cascode wells
     - 0.00
     - 0.00
   * - anything else
     - 0.00
     - 0.00
   * - sum of the parts
     - 169.23
     - 189.43
   * - bench, idd_plus_ua and idd_minus_ua
     - 169.23
     - 189.43

At +1 the excess drive comes from VDD through the SN mirror's output, and the upper clamp's steering
device QU5 sinks it from X into its tail (10.45 uA at tt). The dump device QU6 then carries that
much less from the common load, and the upper clamp draws 10.84 uA less from VPD than at -1, the
rest being its tails, which sink 0.39 uA less. At -1 the NMOS mirror sinks the excess from X and
QL7 sources it from VPD (10.55 uA at tt), on top of the clamps' current at rest, so the state at -1
is the worse one at every corner. At tt Rx carries 1.51 uA from X to VMID at +1 and 1.51 uA back at
-1, which leaves or enters the cell through VMID.

No tail, mirror or cascode is out of saturation. The smallest margin (abs(vds) less the kit's vdss,
the least over the window) is that of the PMOS or NMOS mirror device on the side that carries the
larger current, 0.060 V at tt and 0.039 V at fast, and at slow that of the NMOS mirror's cascode
MNM3, 0.028 V at +1. The weight tail units keep 0.14 V or more at every corner and sink 2.805 uA
each at fast, 0.2 % under their reference. The mirror outputs exceed their inputs by 0.012 uA at
most. The sign and LOAD inverters and the LOAD switch draw 0.002 uA or less, and no sign switch
that is off passes more than 0.001 uA.

Neither state swings over the window at any corner, so every figure at -1 is a settled value. The
first lower clamp held x in a cycle of about 1 ns at tt and fast, between -1.054 and -0.901 at tt,
and the bench then read averages over that cycle.

Hand check of the summing stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The weight tails' row should be 2 x 8 Iunit (1 + 3 / beta) / m with m = 0.6, because the bench
makes Iunit = VFS / Rx across a replica of Rx at the corner and adds the base current of an
npn13G2 replica at three times the unit's current (Weight bench, Tail references, where 3 / beta
is 0.41 %, 1.17 % and 0.12 % at tt, slow and fast). The kit's rppd has a sheet resistance of
260 ohm at res_typ, 286 ohm at res_wcs and 234 ohm at res_bcs, with tc1 = 170 ppm/K and
tc2 = 0.4 ppm/K2 about 27 C. Rx is 233 kOhm at tt, so it is 233 x 1.1 x 1.0205 = 261.5 kOhm at
slow (125 C) and 233 x 0.9 x 0.9904 = 207.7 kOhm at fast (-40 C).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - Iunit calculated, uA
     - Iunit of the bench's replica, uA
     - 2 x 8 Iunit (1 + 3 / beta) / 0.6 calculated, uA
     - weight tails row, uA
   * - tt
     - 1.502
     - 1.503
     - 40.22
     - 40.11
   * - slow
     - 1.338
     - 1.340
     - 36.10
     - 35.99
   * - fast
     - 1.685
     - 1.685
     - 44.99
     - 44.86

The row is 0.3 % under the hand figure at every corner. The tail units sink 0.1 % to 0.2 % less
than their diode reference (20.08 uA against 8 x 2.505 uA x 1.0041 = 20.12 uA at tt), and the
pairs pass alpha of their tails into SP and SN, while their base currents flow in from the Y and Z
lines and not through the mirrors.

The fast corner
~~~~~~~~~~~~~~~

From tt to fast the state at -1 draws 11.68 uA more. All but 1.09 uA of it is in the parts whose
currents the bench makes across replicas of Rx and RD, as the bias block will, so that the weights
keep their gain over the corners.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - part, state -1
     - tt, uA
     - fast, uA
     - difference, uA
   * - weight tails, through both PMOS mirrors twice
     - 40.11
     - 44.86
     - 4.75
   * - keep-alive units
     - 10.20
     - 11.74
     - 1.54
   * - both predistorters
     - 19.98
     - 22.90
     - 2.92
   * - excess drive through QL7
     - 10.54
     - 11.91
     - 1.38
   * - clamps at rest (upper clamp, RL1 and RL2, VBL)
     - 96.92
     - 98.01
     - 1.09
   * - mirror outputs less inputs, inverters and switches
     - 0.01
     - 0.01
     - 0.01
   * - total
     - 177.75
     - 189.43
     - 11.68

At res_bcs the rppd sheet is 10 % low and at -40 C its tc1 takes 1.0 % more off, so Iunit rises
12.1 % to 1.685 uA. The tails and the excess drive of 7 Iunit, which QL7 carries, follow it, the
tails a little less because their replica's base current falls from 0.41 % to 0.12 % of their
current. The predistorter tail unit is set by VFS - 2 VT ln 2 across a replica of RD, and that
voltage is 2.5 % larger at -40 C, so the unit rises 14.9 % to 2.873 uA, and the predistorters and
the keep-alive units, which are units of the same kind, follow it. The clamps run from their fixed
10 uA tail reference and the VBL line and move by 1.09 uA, 1.1 %.

Counted as the plan's budget counts (Hasmir architecture, Budgets), with 40 uA of tails, 10 uA of
keep-alive units, 20 uA of predistorters, 97 uA to 100 uA of clamps and about 10 uA of cascode,
replica and LOAD bias, the cell comes to 177 uA to 180 uA. The bench's figure holds no cascode,
replica or LOAD bias current, because those references hang on the bench's own rails, so the row of
about 10 uA is filled in the bench by QL7's excess drive at -1. The budget's figures are those at
tt, where the state at -1 draws 177.75 uA, inside that range. The fast corner adds 11.68 uA and
reads 189.43 uA, 9.4 uA over the top of it. The budget should therefore carry the tails, keep-alive
units, predistorters and excess drive at their fast-corner values, which are 12 % to 15 % over
those at tt.

Keep-alive units at 1 uA
------------------------

The plan's budget takes the keep-alive units down from 2.5 uA to 1 uA a side, which would save
6 uA. A device of 4 um by 5 um on VBI0 (1 uA) in place of the 10 um unit was run through the weight
bench (``signoff sim signoff/frcnn_cell.toml weight --schematic --corner C --samples 0`` on a copy of
the cell). At tt and fast the worst error stayed at 1.90 % and 2.24 % FS, but at slow it rose to
13.9 %. Only the +1/8 phase and the loaded phase failed (12.9 % to 13.9 %), the two phases that
follow a change of the tail lines in the bench's schedule, while the other phases read 1.9 % to
2.6 %, so SP or SN settles too slowly at 125 C with so little standing current. With a 6 um device
(1.5 uA a side, 4 uA less supply) the slow corner read 2.45 %, against 2.35 % with the full unit.
That step is close enough to the cliff that the change was not kept, and the keep-alive units stay
at 2.5 uA until the summing stage's settling at small currents is understood.

Predistorters at I0 = 5 uA
--------------------------

The plan's budget also halves I0, to 5 uA a predistorter, once base-current cancellation is built.
Without it, I0 = 5 uA (RD resized by the predistorter equation, and the tail references' replica
ratio following I0) was run through the same weight bench. It read 1.61 % FS at tt and 1.97 % at
fast, and 5.94 % at slow. The keep-alive units are units on VBI0 and fell to 1.25 uA with I0, so
the +1/8 and loaded phases failed as in the run above (5.1 % to 5.9 %). The other phases read 2.3 %
to 3.9 %, with A10 at its largest 3.5 % low, which is the compression of the sender's lines by the
weights' base current, 2 T / (beta I0), doubled. I0 stays at 10 uA until the predistorter cancels
its load's base current.
