Weight bench
============

The weight bench drives one sending ``frcnn_cell`` through its LOAD switch and reads what each
weight of a receiving cell puts into X. The sender's XIN steps through x = -1, -0.5, 0, 0.5 and 1
with LOAD high, and U of every cell follows the same source. Each receiver is a whole
``frcnn_cell`` with only the weight under test on, and its X is held at VMID by a 0 V source whose
current is read. A reference cell with every weight off sits on the same lines, and the weight's
transfer is the receiver's current less the reference's. ``benches/weight_decks.py`` writes two
decks.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - deck
     - what it runs
   * - ``weight.sp``
     - receivers of A00, A10, A11, B11, B21 and z, a corner and an edge neighbour of each kind,
       the centre weights and z. This is the form meant for CI.
   * - ``weight_full.sp``
     - a receiver for each of the 19 weights, with the same schedule, at tt only.

Both decks run every receiver at +1, -1, +-its largest value (4 for A11, B11 and z, 2 for the
others) and +-1/8 in one transient. The magnitude and the sign change between phases of the
transient, and each phase steps through the five input levels.

Operation
---------

The sender's YP and YN feed the A receivers on the port of their position, and its UP and UN feed
the B receivers. The sender's own A11 and B11 follow the same schedule, so that its lines carry
nine weights of the value under test, as in a template with every weight at that value. A11 reads
the cell's own lines, so its receiver's X is held on the input source instead of VMID, with a
second reference held there too. B11 reads the cell's own U. The z receiver reads the fixed +1
lines from ``z_lines()``, so its input is 1 at every level.

Each cell has its own bias lines from ``cell_bench.bias``, which drives every line from its
reference device through an ideal buffer, as the bias block's line drivers will. On a bare diode
the gates of the tail units took microseconds to charge at 1/8, and every step of X kicked the
lines through the gate-drain capacitance. Iunit is read from the reference on the input source, as
the change of its current between x = -0.5 and 0.5.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - meaning
   * - iunit_ua
     - Iunit as read on the reference at x = +-0.5
   * - error_pct_fs_NAME_P
     - the largest abs(T - a x) over the five levels of phase P, in % of abs(a), where T is the
       on-minus-off current over Iunit and x the measured input
   * - error_pct_fs
     - the largest of them over every weight and phase (row weight_error)
   * - gain_pct
     - printed once per weight and phase, 100 (slope / a - 1) between x = -0.5 and 0.5, signed
       (row weight_mismatch). For z it is 100 (T / z - 1).

The input x is read from the sender's X for the A neighbours, since LOAD's switch drops a few mV,
and from the input source for the others. The worst error is chained through new names, so that
a missing reading leaves it undefined and gives no figure. ``tests/test_weight_bench.py`` runs
this arithmetic in ngspice on chosen readings.

Results
-------

The bench is not yet in ``signoff/frcnn_cell.toml``, so the rows weight_error and weight_mismatch
stay pending. Its first form held each level for 25 ns with the bias lines on bare diodes, and the
runs below are ``signoff sim`` of that form on the schematic with no mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 15 15 20 20 30

   * - corner
     - iunit_ua
     - error_pct_fs
     - CPU time
     - state
   * - tt
     - 1.506
     - 156.3
     - 254 s
     - readings not settled
   * - fast
     - 1.730
     - 250.0
     - 276 s
     - readings not settled
   * - slow
     - none
     - none
     - 74 s
     - ngspice stopped at 0.32 ns with too small a time step, on the off z pair of a reference

The errors are not the cell's. At the first level, which follows 200 ns of power-up, the
readings are close to design. At every later level the transfer had moved only about a quarter
of the way in 25 ns. A one-cell deck with A11 = 2 and a step of X from 0 to 0.5 traced this to the
bias lines, which the step kicked and which recovered with the time constant of a diode-connected
reference against the gate capacitance of its units, and to the summing mirrors (8 um by 4 um).
With buffered lines and mirrors of 4 um by 1 um (PMOS) and 2 um by 1 um (NMOS), the same deck
settled within 1 % in 50 ns and read 0.766 uA against the 0.75 uA that the calculation gives.

The committed decks hold each level for 100 ns and settle 200 ns after each change of magnitude,
with 1 ns time steps (a try with 5 ns steps stopped at power-up with too small a time step). The
committed ``weight.sp`` was run once at tt on the schematic, through ``signoff sim`` of a
configuration that holds only this bench, with no mismatch samples. It took 503 s. The largest
error of each weight over the five levels, in % of its own full scale, was:

.. list-table::
   :header-rows: 1

   * - weight
     - +1
     - -1
     - +largest
     - -largest
     - +1/8
     - -1/8
   * - A00, A10
     - 2.02
     - 1.72
     - 2.24
     - 0.83
     - 17.5
     - 24.2
   * - A11
     - 2.37
     - 2.27
     - 3.01
     - 3.29
     - 17.6
     - 26.7
   * - B11
     - 2.53
     - 2.25
     - 4.51
     - 2.12
     - 17.5
     - 26.7
   * - B21
     - 2.35
     - 2.12
     - 2.61
     - 1.63
     - 17.9
     - 25.8
   * - z
     - 0.31
     - 0.10
     - 1.15
     - 1.97
     - 16.4
     - 15.7

Iunit read 1.507 uA. At +-1 and at the neighbours' largest value every weight is inside 3 % FS.
The centre weights at 4 reach 3.0 % to 4.5 %, and every weight at 1/8 is 16 % to 27 % of its own
full scale off, about 0.03 Iunit to 0.05 Iunit. So weight_error misses at tt with 26.7 % FS, and
the small weights are the fault to chase first. The weight_mismatch row runs the same bench over 40
samples, and at several minutes of CPU a sample that does not fit CI's hour, which is the second
reason the bench is not yet in the configuration. The -40 C and 125 C runs were not made.

Comparison with a hand calculation
----------------------------------

A weight of 1 has a tail of Iw = Iunit / m = 2.5 uA, and its pair passes Iw m x = 1.5 uA x into
X. At the tt run's first level, with the sender at x = -0.991 and A10 at +1, the receiver read
-1.534 uA and the reference -0.034 uA, so T = -1.500 uA = -0.996 Iunit against -0.991 from the calculation.
The sign follows the input, and a factor of 2 would show as -0.5 or -2. A11 at +1 read -1.016
against -1.0. z at +1 read 1.078, 7.8 % high, at the same settled point. That has not been traced.

Under the fault ``tail_mirror_wide`` (one A10 tail unit twice as wide) the same point read
A10 at -1.549, 1.56 times the design value, and error_pct_fs_a10_0 rose from 52.3 to 72.0.
