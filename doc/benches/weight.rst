Weight bench
============

The weight bench drives one sending ``frcnn_cell`` through its LOAD switch and reads what a weight
of a receiving cell puts into X. The sender's XIN steps through x = -1, 0 and 1 with LOAD high,
and U of every cell follows the same source. Each receiver is a whole ``frcnn_cell`` with only the
weight under test on, and its X is held at VMID by a 0 V source whose current is read. A reference
cell with every weight off sits on the same lines, and the weight's transfer T is the receiver's
current less the reference's, in units of the measured Iunit. ``benches/weight_decks.py`` writes
two decks.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - deck
     - what it runs
   * - ``weight.sp``
     - receivers of A10 and B11: a neighbour on the sender's lines and a centre weight of four
       units on the cell's own U lines. This is the form in ``signoff/frcnn_cell.toml``.
   * - ``weight_full.sp``
     - a receiver for each of the 19 weights, with a second reference whose X follows the input
       for A11. It runs outside the configuration, at the three corners.

Schedule
--------

The phases run +1/8, +1, +largest (4 for A11, B11 and z, 2 for the others), the loaded case,
then -largest, -1 and -1/8. Each phase holds every input level for 60 ns. A tail line settles fast
when its current rises and slowly when it falls to 1/8 (a time constant near 100 ns at 1/8 on a
unit), so the magnitudes rise while the sign is positive, the sign changes once, and the fall to
1/8 gets 600 ns. During power-up every tail reference gets 1 uA more for 100 ns, ramped off by
300 ns, and the first level is read at 1 us.

In the loaded case A10 is at +2 and its receiver, like the reference, has B11 at +4 and A11 at +2
on, so the summing stage carries S = 8. The receiver's X sits at VMID, so A11 adds common-mode
current only and B11 follows the input. The reference's background weights are on in that phase
alone, through buffers that hold their lines at 0 V before and after.

Iunit is read on the reference before the first phase, from the change of its X current between
x = -0.5 and 0.5 with every weight off. It includes every conductance on X besides Rx, so the
weights are judged against the leak that the state equation sees.

Each cell has its own bias lines from ``cell_bench.bias``. Only the weight under test follows the
shared sign schedule. Every other sign line of every cell sits on VDD, so the off weights of the
receivers match those of the reference. ZP and ZN of every cell but the z receiver sit on the
cell's quiet line. The fixed +1 lines from ``z_lines()`` feed the z receiver only.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - meaning
   * - iunit_ua
     - Iunit as read on the reference at x = +-0.5
   * - error_pct_fs_NAME_P
     - the largest abs(T - a x) over the three levels of phase P, in % of abs(a), where x is the
       measured input
   * - error_pct_fs
     - the largest of them over every weight and phase (row weight_error)
   * - gain_pct
     - printed once per weight and phase, 100 (slope / a - 1) between x = -1 and 1, signed (row
       weight_mismatch). For z it is 100 (T / z - 1) at the middle level.

The input x is read from the sender's X for the A neighbours, since LOAD's switch drops a few mV,
and from the input source for the others. The worst error is chained through new names, so that
a missing reading leaves it undefined and gives no figure. ``tests/test_weight_bench.py`` runs
this arithmetic in ngspice on chosen readings.

Solver settings
---------------

The emitters of the off pairs float, since their tails carry no current, and the kit's HBT model
then stalls ngspice. The deck sets Gear integration, KLU, 10 GOhm from every node to ground
(0.15 nA at VMID, 0.1 % of a weight of 1/8), steps of at most 1 ns for the first 150 ns and of at
most 5 ns after that, and edges of 1 ns on the input and the sign lines. Slower edges (5 ns and
20 ns) let the solver take steps through a sign change that it could not finish, and ngspice
stopped with too small a time step at one corner or another in each of the 20 or so tries with
other settings. Sign changes on off weights stalled it as well, which is why those lines are held.

Tail references
---------------

Each tail line comes from a diode-connected tail unit fed the unit's share of a weight's current,
made across a replica of Rx at the corner (``benches/cell_bench.py``). Two base currents would
otherwise make every weight read low when hot. The weight pair passes alpha of its tail, and the
state predistorter's input pair draws base current from X that rises by I0 m / (2 beta) a unit of
x, which adds to the leak that the state equation and the Iunit reading see. With I0 = 10 uA,
m = 0.6 and Iunit = 1.50 uA that slope is 2.0 / beta of Iunit. The tail reference therefore adds
the base current of an npn13G2 replica at Vcb = VFS whose emitter carries 1 + m I0 / (2 Iunit) =
3.0 times the unit's current, so that each tail is Iw (1 + 3 / beta) to first order and tracks beta
at every corner. The bias block's reference must do the same.

The replica's share was computed in a short ngspice operating point of one npn13G2 at
Vcb = 0.35 V and an emitter current of 3.75 uA (a weight of 1 on a neighbour). Its base current
was 0.389 % of the emitter current at wcs and 125 C, 0.136 % at typ and 27 C and 0.039 % at bcs
and -40 C, so the tails rise by 1.17 %, 0.41 % and 0.12 % at the slow, tt and fast corners.

Results
-------

The figures below are from ``signoff sim signoff/frcnn_cell.toml weight --schematic --corner C
--samples 0`` at each corner, and the mismatch figure from ``signoff sim signoff/frcnn_cell.toml
weight --schematic --corner tt --samples 40``, which ran ``weight.sp`` once at tt and for 40
mismatch samples in 12 min 23 s on two cores. Both are on the cell as committed, with the stable
lower clamp and the upper clamp without followers. The column before the change is the same bench
run with ``signoff sim`` on an earlier form of the cell, with the first lower clamp and tail
references that carry no base current.

.. list-table::
   :header-rows: 1

   * - corner
     - iunit_ua
     - error_pct_fs, tails without base current
     - error_pct_fs
     - worst case
   * - tt (27 C)
     - 1.508
     - 1.34
     - 1.90
     - B11 in the loaded phase, 1.4 % high
   * - slow (125 C)
     - 1.353
     - 3.44
     - 2.31
     - A10 at +2, 2.0 % low
   * - fast (-40 C)
     - 1.688
     - 1.58
     - 2.20
     - B11 in the loaded phase, 1.6 % high

At the slow corner every weight read 2 % to 3 % low before the change, and the error fell by
1.13 points against the 1.17 % that the replica adds. At tt and fast the phases at +-1 and at the
largest magnitude moved by 0.4 to 0.5 points and by 0.13 to 0.19 points of gain, near the 0.41 %
and 0.12 % calculated (``signoff sim`` runs of each corner before and after the change, on the
earlier lower clamp). The +1/8 phase and the loaded phase moved by more, 0.74 and 1.05 points at tt
and 0.39 to 0.66 at fast, which has not been traced. Over the 40 samples the largest gain deviation
of a run came to 8.35 % at the upper end of mean +- 3 sigma (mean 3.52 %, sigma 1.61 %), against
the row's 5 %. Every replica is a kit device with its own mismatch draw, and the run before the
change read 8.19 %.

Before the replica, three other changes were tried at the slow corner with ``signoff sim``. None
was kept.

.. list-table::
   :header-rows: 1

   * - change
     - error_pct_fs at slow
   * - VPD 0.1 V higher, so the predistorter's input pair has more Vce
     - 3.45
   * - I0 of 15 uA instead of 10 uA
     - 3.41
   * - every tail reference 0.4 % higher, a probe of a reference that tracks the weight pair's
       alpha alone
     - 3.08

``studies/weight/reference_dc.py`` solves the reference cell at DC at the slow corner
(``studies/weight/reference_dc.txt``) with the earlier references. Besides Rx, the cell draws
19.2 nA from X at x = -0.5 and 32.3 nA at 0.5, a slope of 13.1 nA a unit or 0.98 % of Iunit, and
10.2 nA a unit of it is the base current of the state predistorter's input pair. Until the cell
bench's VBL reference was corrected the slow corner read 6.27 %. That reference was fed the clamp
bench's 50 uA into an unloaded diode, while the clamp bench's own VBL diode carries 30 uA once the
lower clamp's gain pair takes its 20 uA, so the cell's lower follower sat about 0.12 V higher than
the clamp study placed it, and at 125 C it sourced 41 nA into X at x = -0.5.

What is left at the slow corner is the compression of the sender's lines by the base current of
the weights that read them, which the replica does not follow because it depends on the template.

With the earlier tail references, ``weight_full.sp`` was run outside CI at the three corners with
``signoff sim`` on a copy of the configuration that names it as a bench, each run taking about 10
minutes. Its worst errors were 2.31 % FS at tt, 6.13 % at slow and 1.55 % at fast, the neighbours at
their largest value worst at tt and slow. With nine receivers on each of the sender's lines, m is
compressed further by their base currents, which shows most at 125 C. The loaded case (A10 at 2 with
B11 at 4 and A11 at 2, S = 8) read 2.26 % at tt, 6.13 % at slow and 1.17 % at fast.

Comparison with a hand calculation
----------------------------------

A weight of 1 has a tail of Iw = Iunit / m = 2.5 uA, and its pair passes Iw m x = 1.5 uA x into X.
In a tt run of ``weight.sp`` with the earlier tail references, A10 at +1 read T = -0.963 at x =
-0.963 (the sender's X), against -0.963 from the calculation. The sign follows the input, and a
factor of 2 would show as half or twice that. The bench's own arithmetic is checked against chosen
readings in ``tests/test_weight_bench.py``, in both orders of the worst case and with one reading
missing.

Under the fault ``tail_mirror_wide`` (one A10 tail unit twice as wide as its reference) A10 comes
out near 1.5 times its value, since that unit carries twice its share of the two-unit tail. A run of
``weight.sp`` at tt on the patched schematic read A10's error at 52 % to 54 % FS in every phase,
against 1.6 % on the clean one. The fault's entry in the configuration was caught by a ``signoff run
signoff/frcnn_cell.toml`` of the cell with the beta-tracking tail references and the upper clamp
with followers, in which the row was met at every corner on the clean schematic. The fault was not
run again on the cell as committed.
