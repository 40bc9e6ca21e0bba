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
   * - ``vce_<cell>_<device>``, ``vcemin_...``, ``vbc_...``, ``margin_...``
     - each device's value over all states, cell s, a or b

A device whose value is missing from the run keeps 1000 V on the failing side, so its row fails.
``tests/test_stack_bench.py`` runs the deck's arithmetic in ngspice on chosen values (both orders
of every worst case, a case just past each limit, a missing value), checks on a plain source that
only the ends of the states are read, and fails when an npn13G2 of ``frcnn_cell`` has no probe in
a deck.

Results
-------

The cell as committed has the stable lower clamp, the upper clamp without followers under a
4.5 kOhm common load (Full-range clamp study, Steering device under BVCEO, form 9), tail references
that add the base current of an npn13G2 replica, the summing stage sized for 2.5 uA to 22 uA a side
(the cell's document), predistorter tail units of 10 um by 5 um and Cx at 70 fF. The bench drives
its bias lines through ideal buffers. The figures are from ``signoff sim signoff/frcnn_cell.toml
vce --schematic --corner C`` for C = tt, slow and fast. Each of the three runs the corner itself
and, for the rows that carry ``at``, the corner's process and supply at -40 C and 125 C, so 3.0 V is
seen at ss and 3.6 V at ff at both temperatures. The run at fast and -40 C is the corner itself and
reads the same. The device that sets each figure is in parentheses, and the sender and both
receivers read the same on the clamp devices.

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
     - 1.088 (QL7)
     - -0.133 (QU5)
     - 0.512 (QL2)
     - 0.254 (MA11T1)
     - 0.186 (MNM3)
     - 0.059 (MPN1)
   * - tt, -40 C
     - 1.292 (QZP)
     - -0.060 (QU5)
     - 0.473 (QU2A)
     - 0.138 (MA11T1)
     - 0.290 (MNM3)
     - 0.055 (MPN1)
   * - tt, 125 C
     - 1.088 (QL7)
     - -0.247 (QU5)
     - 0.639 (QL2)
     - 0.257 (ML0)
     - -0.001 (MNM3)
     - 0.066 (MPN1)
   * - slow, 3.0 V, 125 C
     - 1.088 (QL7)
     - -0.217 (QU5)
     - 0.637 (QL2)
     - 0.205 (ML0)
     - 0.026 (MNM3)
     - 0.086 (MPN1)
   * - slow, 3.0 V, -40 C
     - 1.264 (QZP)
     - -0.036 (QU5)
     - 0.545 (QU2A)
     - 0.139 (MA11T1)
     - 0.288 (MCN)
     - 0.070 (MPN1)
   * - fast, 3.6 V, -40 C
     - 1.283 (QZP)
     - -0.083 (QU5)
     - 0.445 (QPYIA)
     - 0.133 (MA11T1)
     - 0.256 (MNM3)
     - 0.038 (MPN1)
   * - fast, 3.6 V, 125 C
     - 1.088 (QL7)
     - -0.275 (QU5)
     - 0.637 (QL2)
     - 0.311 (ML0)
     - -0.027 (MNM3)
     - 0.045 (MPN1)

The vce and vce_temp rows are met at every corner and temperature. At 27 C and 125 C the largest
Vce is the lower clamp's follower QL7 at x = -1.05, whose collector is VPD and whose emitter is X,
so it reads VPD - X = 2.22 V - 1.1325 V = 1.0875 V wherever it is. At -40 C it is the sender's z
pair QZP, whose weight is off and whose emitters float, at 1.26 V to 1.29 V. The worst tail is a
weight tail unit of receiver a or b (MA11T1, MB11T1) when cold and the lower clamp's sense tail ML0
when hot, and every tail keeps 0.13 V or more. The worst cascode is the NMOS mirror's cascode MNM3
of receiver b, and the worst mirror device is MPN1 of receiver b.

These points fall outside the plan.

- The upper clamp's steering device QU5 now sets stack_vce_min_v. At x = -1.05 it is off and
  reversed, with its emitter 0.04 V to 0.27 V above its collector X, and it carries no current.
  Without QU5 the smallest Vce is that of the lower clamp's gain pair QL2 at 125 C (0.024 V at
  fast, 0.027 V at tt and 0.032 V at slow) and 0.338 V on the predistorter's QPYIA at -40 C.
- QL2 saturates at 125 C, with Vbc of 0.64 V, as the clamp study found.
- The upper clamp's sense device QU2 saturates while the clamp is off at slow and 125 C, with a
  Vce of 0.086 V and a Vbc of 0.576 V (0.147 V and 0.500 V at tt, 0.217 V and 0.422 V at fast,
  both at 125 C). It is the largest Vbc at -40 C at tt and slow, 0.47 V to 0.55 V, short of
  saturation.
- At 125 C MNM3 is short of saturation by 0.001 V at tt and by 0.027 V at fast, and the PMOS
  cascode MPP3 by 0.020 V at fast. The cascode line's window closes there. A line that follows
  the side current, or wider cascodes, would open it.

Before the summing stage was resized, with mirrors of 4 um by 1 um and 2 um by 1 um and predistorter
units of 2 um by 20 um, the same bench read tail margins down to -0.135 V and cascode and mirror
margins of -0.75 V to -1.37 V. Before the upper clamp lost its followers, QU5 set vce_max_v, at
1.413 V at fast and 1.468 V at slow and -40 C.

``stack_full`` at tt (``signoff sim signoff/frcnn_cell.toml stack_full --schematic --corner tt``)
reads the same extremes as the tt run above at 27 C, with vce_max_v = 1.0875 V (QL7),
stack_vce_min_v = -0.133 V (QU5), a tail margin of 0.254 V, a cascode margin of 0.186 V and a mirror
margin of 0.059 V. Its row stack_full_vce is met.

Comparison with a hand calculation
----------------------------------

The figures here are from the run of ``stack_full`` at tt and the runs at -40 C and 125 C of the
tt corner above.

Predistorter, X side. Its collector sits one diode Vbe under VPD and its emitter one Vbe under X,
and both carry the same current, but the X side has two npn13G2 in parallel, so its Vce is
VPD - X - VT ln 2. At x = -1.05 that is 2.22 V - 1.1325 V - 17.9 mV = 1.0696 V at 27 C, and the
bench read 1.069 V (vce_s_QPYIA). At -40 C the hand figure is 1.0736 V against 1.0733 V read, and at
125 C 1.0637 V against 1.0625 V. At x = +1.05 and -40 C it is 0.3525 V - 13.9 mV = 0.3386 V, and
the bench read 0.338 V (vcemin_s_QPYIA).

Weight pairs. VCN is made so that SP and SN sit VFS above the line diodes' emitters, so a weight
pair sees Vce = VFS + Vbe. The line diodes read a Vbe of 0.721 V at tt (vce_s_QPYDN), which gives
1.07 V. The bench read 0.95 V to 1.02 V on the programmed pairs (QA11P of receiver a 0.966 V to
1.000 V, QZN of receiver b 0.986 V to 1.017 V). The difference is the cascodes' own Vgs, which
carry 2 uA to 16 uA while the replica that makes VCN carries 2.5 uA, so SP and SN sit lower than the
replica's node by the difference.

Upper clamp at x = -1.05. The clamp is off, so QU2 carries the sense tail through RU2 and QU1 none,
which leaves cu1 at pu, and the dump device QU6 carries the 14 uA steering tail as a diode from pu.
The common load RU3 carries both from VPD, so su = VPD - RU3 I - Vbe(QU6) and QU5's Vce is
X - su = X - VPD + RU3 I + Vbe(QU6). A short ngspice operating point of the kit's devices (one
npn13G2 at 14 uA with its collector on its base, and RU3 at 1 V) gave RU3 = 4.62 kOhm and
Vbe = 0.736 V at tt and 27 C. With I = 46.8 uA, what the upper clamp draws at rest in the supply
bench's split (Supply bench, Where the current goes), the Vce is
1.1325 V - 2.22 V + 0.216 V + 0.736 V = -0.136 V, against -0.133 V read. At -40 C (4.58 kOhm,
0.811 V) it is -0.062 V against -0.060 V, and at 125 C (4.69 kOhm, 0.617 V) -0.251 V against
-0.247 V. The emitter would come down to X only with a Vbe of 0.87 V, so QU5 is reversed at
x = -1.05 at every temperature.

QU2 at slow and 125 C. Its emitter eu sits one Vbe under VCLH and its collector cu2 at
VPD - RU3 I - RU2 x 30 uA, so its Vce is VPD - RU3 I - RU2 x 30 uA - VCLH + Vbe(QU2). The same
operating point at res_wcs and hbt_wcs and 125 C gave RU3 = 5.15 kOhm, RU2 = 22.46 kOhm and
Vbe = 0.655 V at 30 uA. With the 46.5 uA of the supply bench's split at slow, the Vce is
2.22 V - 0.239 V - 0.674 V - 1.85 V + 0.655 V = 0.112 V and the Vbc 0.543 V, against 0.086 V and
0.576 V read. The sense tail is a mirror of VBCL, and 4 % over 30 uA, as the clamp study found at
slow and -40 C, would take the rest. Its current was not read in these runs.
