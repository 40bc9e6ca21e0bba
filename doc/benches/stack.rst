Stack bench
===========

The stack bench checks the DC headroom of every device of ``frcnn_cell`` that a supply, a
temperature or a state can squeeze. It holds one sender cell and two receiver cells at forced
states and reads, for each state, the Vce and Vbc of every npn13G2 and the margin of every tail,
cascode and mirror device over its saturation voltage. Until the vce bench over the transients
exists, its largest Vce is the figure of the vce rows, so the bench runs under the name ``vce``.
Both decks are written by ``benches/stack_decks.py``:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - deck
     - what it runs
   * - ``stack.sp``
     - sender and receivers at x = -1.05, 0 and +1.05 each, nine states. This is the CI form, run
       at the three corners and, by the rows that carry ``at``, at -40 C and 125 C.
   * - ``stack_full.sp``
     - the same at x = -1.05, -0.5, 0, 0.5 and 1.05, 25 states, with every per-device value printed.
       It is run outside CI at tt, with ``signoff sim signoff/frcnn_cell.toml stack_full --schematic
       --corner tt``.

Operation
---------

The sender has every weight off. Its X and U are forced by one voltage source, so its YP, YN, UP
and UN lines follow its state, and they reach both receivers on their east inputs. The receivers'
X and U are forced the same way. Each receiver holds a template of S = 8 at the largest magnitude
the programming range allows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - receiver
     - weights
   * - a
     - A11 = +4 on its own lines, A12 = -2 and B12 = +2 on the sender's lines
   * - b
     - B11 = -4 on its own U lines, z = +4 on ZP and ZN from a predistorter at VCLH

Every cell has its own bias lines from ``benches/cell_bench.py``, made as the bias block will make
them. The lines start from nothing, and the predistorter's tail line VBI0 is the slowest to charge
(nine 2 um by 20 um gates on a 2.5 uA diode), so the first state lasts 1.5 us. The states then
follow each other every 80 ns, and X moves between them over 20 ns. Faster steps made the slow
corner fail with "timestep too small" in the sender's lower clamp. Each device is read over the
last 10 ns of every state and never during a step, so the figures are DC values.

The kit's PSP instances expose their drain saturation voltage as ``vdss``. The bench saves
``@n.xcell<stem>.x<device>.nsg13_hv_nmos[vdss]`` (``pmos`` for the mirrors), and the margin is the
Vds from the node voltages less vdss, in the device's own sense, so a reversed device reads
negative. The vector name holds only on the schematic, where devices keep their names. At tt,
vdss came out 0.72 to 0.85 of Vgs - Vth, as expected from (Vgs - Vth)/n: 0.297 V against 0.351 V
on receiver b's MCN at 16.7 uA, and 0.540 V against 0.754 V on a predistorter tail unit at 2.4 uA
(an earlier form of the bench with a 300 ns power-up, whose lines had not settled, read at the ends
of its states).

Units of one tail share their nets, so the first unit stands for all. A weight that is off has no
tail to read, and the sender's summing stage carries nothing, so neither is read. The pair of a
weight that is off has a floating emitter, so only its largest Vce is read. Parallel npn13G2 of one
predistorter side share one probe.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - meaning
   * - vce_max_v
     - the largest Vce of every npn13G2 in the three cells (rows vce, vce_temp)
   * - vce_margin_v
     - 1.4 V less vce_max_v, BVCEO less the largest Vce (row vce_margin)
   * - stack_vce_min_v
     - the smallest Vce of every npn13G2 that carries current, the low end of the 0.3 V to 1.1 V window
   * - stack_vbc_max_v
     - the largest Vbc of the same devices, forward bias of a collector junction
   * - stack_tail_margin_v
     - the smallest Vds - vdss of the weight, predistorter and clamp tails that carry current
   * - stack_cascode_margin_v
     - the same for the cascodes of the summing stage (MCP, MCN, MPP3, MPP4, MPN3, MPN4, MNM3, MNM4)
   * - stack_mirror_margin_v
     - the same for the mirror devices of the summing stage (MPP1, MPP2, MPN1, MPN2, MNM1, MNM2)
   * - vce_<cell>_<device>, vcemin_..., vbc_..., margin_...
     - each device's value over all states, cell s, a or b

A device whose value is missing from the run keeps 1000 V on the failing side, so its row fails.
``tests/test_stack_bench.py`` runs the deck's arithmetic in ngspice on chosen values (both orders
of every worst case, a case just past each limit, a missing value), checks on a plain source that
only the ends of the states are read, and fails when an npn13G2 of ``frcnn_cell`` has no probe in
a deck.

Results
-------

The cell as committed has the summing stage sized for 2.5 uA to 22 uA a side (the cell's document),
predistorter tail units of 10 um by 5 um, Cx at 70 fF, and bias lines that the bench drives through
ideal buffers. ``signoff run signoff/frcnn_cell.toml`` on it gave the figures below. The stack
stretch rows hold only the ``at`` temperatures. The plain corners read vce_max_v = 1.312 V at tt,
1.140 V at slow and 1.413 V at fast.

.. list-table::
   :header-rows: 1
   :widths: 24 15 15 15 15 16

   * - corner, temperature
     - vce_max_v
     - stack_vce_min_v
     - tail margin
     - cascode margin
     - mirror margin
   * - tt, -40 C
     - 1.439
     - 0.338
     - 0.139
     - 0.289
     - 0.055
   * - tt, 125 C
     - 1.096
     - 0.115
     - 0.255
     - -0.001
     - 0.067
   * - slow, 3.0 V, 125 C
     - 1.140
     - 0.136
     - 0.202
     - 0.025
     - 0.088
   * - slow, 3.0 V, -40 C
     - 1.468
     - 0.338
     - 0.139
     - 0.289
     - 0.071
   * - fast, 3.6 V, -40 C
     - 1.413
     - 0.338
     - 0.134
     - 0.256
     - 0.038
   * - fast, 3.6 V, 125 C
     - 1.087
     - 0.098
     - 0.309
     - -0.028
     - 0.045

The largest Vce is the clamp's QU5 and is unchanged. Every tail and mirror device now keeps
positive margin. At 125 C the NMOS mirror's cascode MNM3 is short by 0.001 V at tt and by 0.028 V
at fast, and the PMOS cascode MPP3 by 0.020 V at fast. The cascode line's window closes there; a
line that follows the side current, or wider cascodes, would open it. The smallest Vce of a device that carries current is about 0.1 V at
125 C, under the plan's 0.3 V.

Before this change, with mirrors of 4 um by 1 um and 2 um by 1 um and predistorter units of 2 um by
20 um, the same run read tail margins down to -0.135 V and cascode and mirror margins of -0.75 V to
-1.37 V.

The figures in the rest of this section are from an earlier run, with mirrors of 8 um by 4 um and
4 um by 4 um, Cx at 96 fF and bias lines on bare diodes: ``signoff run --only spec`` of the rows
vce, vce_temp and the stack stretch rows on the schematic, at the three corners and at -40 C and
125 C at each corner. The nine runs
took 749 s of CPU together on a loaded machine. The run at fast and -40 C is the corner itself and
reads the same. Each corner is run at its own supply, so 3.0 V is seen at ss and 3.6 V at ff, at
both temperatures.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner, temperature
     - vce_max_v
     - stack_vce_min_v
     - stack_vbc_max_v
     - tail margin
     - cascode margin
     - mirror margin
   * - tt, 27 C
     - 1.312 (QU5)
     - 0.242 (QL2)
     - 0.506 (QL2)
     - -0.078
     - -0.156
     - -0.199
   * - tt, -40 C
     - 1.439 (QU5)
     - 0.338 (QPYIA)
     - 0.448 (QPYIA)
     - -0.127
     - -0.042
     - -0.185
   * - tt, 125 C
     - 1.096 (QU5)
     - 0.039 (QL2)
     - 0.613 (QL2)
     - -0.012
     - -0.310
     - -0.221
   * - slow, 3.0 V, 125 C
     - 1.140 (QU5)
     - 0.045 (QL2)
     - 0.615 (QL2)
     - -0.007
     - -0.544
     - -0.167
   * - slow, 3.0 V, -40 C
     - 1.468 (QU5)
     - 0.338 (QPYIA)
     - 0.452 (QPYIA)
     - -0.122
     - -0.312
     - -0.140
   * - fast, 3.6 V, -40 C
     - 1.413 (QU5)
     - 0.338 (QPYIA)
     - 0.446 (QPYIA)
     - -0.135
     - 0.241
     - -0.240
   * - fast, 3.6 V, 125 C
     - 1.087 (QL7)
     - 0.037 (QL2)
     - 0.609 (QL2)
     - -0.023
     - -0.069
     - -0.288

The worst tail is always the predistorter's X-side tail unit (MPYTI1) at x = -1.05, the worst
cascode is MCN of receiver b and the worst mirror device is MPN1 of receiver b.

Four things fall outside the plan.

- The upper clamp's steering device QU5 passes BVCEO when cold, 1.47 V at slow and -40 C. With X
  at +1.05 the clamp is on and QU5's emitter sits about two Vbe under VPD while its collector is X,
  so its Vce is 2 Vbe - (VPD - X) and grows as the cell cools. The clamp bench found the same device at 1.58 V under excess drive.
- The lower clamp's gain pair QL2 saturates at 125 C, with Vce down to 0.04 V and Vbc of 0.61 V, as
  the clamp study found.
- The predistorter's tail units leave saturation at x = -1.05 at every corner. A 2 um by 20 um
  unit at 2.5 uA has a vdss of about 0.54 V at tt, and its drain, at X - Vbe, sits 0.08 V below
  that. The plan allowed 0.25 V for it.
- The summing stage runs out of room when one side carries most of a template of S = 8. Receiver b
  puts up to 16 uA through SN. The PMOS mirror (8 um by 4 um) then needs about 1.5 V of Vsg, and
  with SN near 1.5 V there is not enough left under VDD for MPN3 and MCN. The cascode lines of the
  bench are set for 2.5 uA (VCN) and 5 uA (VCP), a fifth of that current. MCN is 0.54 V inside
  triode at slow and MPN1 0.29 V at fast and 125 C.

Comparison with a hand calculation
----------------------------------

The figures here are from the run of ``stack_full`` at tt and the runs at -40 C and 125 C above.

Predistorter, X side. Its collector sits one diode Vbe under VPD and its emitter one Vbe under X,
and both carry the same current, but the X side has two npn13G2 in parallel, so its Vce is
VPD - X - VT ln 2. At x = -1.05 that is 2.22 V - 1.1325 V - 17.9 mV = 1.0696 V at 27 C, and the
bench read 1.069 V (vce_s_QPYIA). At -40 C the hand figure is 1.0736 V against 1.0733 V read, and at
125 C 1.0637 V against 1.0625 V. At x = +1.05 and -40 C it is 0.3525 V - 13.9 mV = 0.3386 V, and
the bench read 0.338 V (stack_vce_min_v).

Weight pairs. VCN is made so that SP and SN sit VFS above the line diodes' emitters, so a weight
pair sees Vce = VFS + Vbe. The line diodes read a Vbe of 0.721 V at tt (vce_s_QPYDN), which gives
1.07 V. The bench read 0.93 V to 1.02 V on the programmed pairs (QA11P 0.971 V, QZN 1.020 V). The
difference is the cascodes' own Vgs, which carry 2 uA to 16 uA while the replica that makes VCN
carries 2.5 uA, so SP and SN sit lower than the replica's node by the difference.
