Full-range clamp study
======================

The state x of the cell is held on X as V(X) = VMID + x VFS. Two clamps keep x inside the
specification's bound of 1.05 when the template drives the state past the full-range bound of 1.
The worst case is the largest excess drive of the programming range, 7 units of Iunit at S = 8,
arriving at the fastest corner, where tau is 24 ns. X then ramps at about 7 VFS / tau, roughly
0.1 V/ns, and the clamp must stop it within 17.5 mV of the bound.

This document records the attempts made to find such a clamp, the clamp that was chosen and put
into the state node's schematic, and its figures. The chosen clamp, with the stable lower clamp
described under the first attempts at the rebuilt clamp, holds the bound at every corner and
temperature without mismatch, but not at 3 sigma of mismatch.

Figures come from two sources. The attempts on the plan's list were run on a study model with
the kit's npn13G2 at tt and ideal tails, loads, Cx and Rx (``studies/clamp/attempts.py``, whose
output is ``studies/clamp/attempts.txt``), and so were the levers of the overshoot budget
(``studies/clamp/levers.py``, whose output is ``studies/clamp/levers.txt``). The chosen clamp was
run with kit devices only, in the clamp bench under ``signoff run signoff/frcnn_cell.toml`` on the schematic of ``frcnn_state``.

How the overshoot splits
------------------------

The largest x after the step has a static and a dynamic part. The static part is the x at which
the clamp sinks the excess in DC. A single device changes its current by e for every VT, so it
needs about 170 mV, half of VFS, to go from 1 % of Iunit to 7 Iunit. The clamp therefore needs
voltage gain in front of the device that carries the current. The dynamic part is about the
excess times the clamp's delay over tau, so 0.02 of x at excess 7 and tau = 24 ns needs a delay of
about 70 ps. The static part falls as the gain rises and the dynamic part falls as the delay
falls, and a gain stage pays for both with current.

Attempts on the study model
---------------------------

Each row is one variant of ``attempts.txt``. The threshold line was set at 27 C for the leak target
at x = 0.97 and then held at -40 C and 125 C. The follower clamp is a 30 uA sense pair with 25 kOhm
loads, 5 uA emitter followers and a 14 uA steering pair whose one collector is X.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - variant
     - leak target at 0.97
     - peak x, -40 C
     - peak x, 27 C
     - peak x, 125 C
     - bias, uA
   * - A0, sense pair into steering pair, no followers (the plan's first simulation)
     - 1 %
     - 1.0726
     - 1.0719
     - 1.0710
     - 44
   * - A1, follower clamp
     - 1 %
     - 1.0554
     - 1.0562
     - 1.0568
     - 54
   * - A1, lead capacitor of 10 fF from X to the sense output
     - 1 %
     - 1.1012
     - 1.1014
     - 1.1002
     - 54
   * - A2, follower clamp
     - 5 %
     - 1.0345
     - 1.0352
     - 1.0358
     - 54
   * - A2, emitter peaking, RE 3 kOhm and CE 50 fF, same DC gain
     - 5 %
     - 1.0404
     - 1.0440
     - 1.0485
     - 54
   * - A3, VFS 0.5 V
     - 5 %
     - 1.0243
     - 1.0256
     - 1.0268
     - 54
   * - A4, Iunit 1.0 uA, 10 uA steering
     - 1 %
     - 1.0864
     - 1.0868
     - 1.0866
     - 50
   * - A5, excess 5 (S = 6)
     - 5 %
     - 1.0229
     - 1.0218
     - 1.0192
     - 54
   * - A5, excess 3
     - 5 %
     - 1.0106
     - 1.0075
     - 1.0015
     - 54
   * - A6, two gain stages of 30 uA and 10 kOhm
     - 5 %
     - 1.0381
     - 1.0407
     - 1.0421
     - 84

A lead from X (A1) made the clamp slower at every size tried, from 5 fF to 20 fF. The capacitor
loads the sense stage's output, whose RC already sets the delay, and the lead it injects is small
against the 0.6 V that this output swings from rest to threshold. Emitter peaking (A2) at the same
DC gain gave back some of the speed that the degeneration cost but never beat the plain stage,
since the stage's gain-bandwidth product is what sets the response. A larger VFS (A3) helps by
about 0.01 of x, because the static window and the mismatch are fixed in volts. It was not taken,
because every device with a terminal on X must keep its Vce between 0.3 V and 1.4 V while X swings
by 2.1 VFS, which leaves no room at VFS = 0.5 V, and the predistorter would need an hv NMOS input
pair. A lower Iunit (A4) with the same clamp did worse, since the leak target in amperes falls with
Iunit while the clamp's swing does not. A smaller range (A5) lowers the peak almost in proportion
to the excess. Two gain stages (A6) needed more current for a worse figure than one stage with
followers. The plan's last option, one clamp bias shared by both clamps and steered by the sign of
x, was not simulated.

The leak grows by a factor of 7 to 9 from 27 C to 125 C in every variant, because the steering
pair's exponent scales with 1/VT and the sense stage's gain does too.

The chosen clamp
----------------

The state node (``hasmir cell state-node``, ``hasmir/cell/state_node.py``) holds Rx, eight rppd
segments of 29.1 kOhm to VMID, Cx of 96 fF drawn on cap_cmim, the LOAD transmission gate with its
inverter, and the two clamps. Every tail is a 1 um by 1 um hv NMOS unit on the line VBCL, 1 uA per
unit.

The upper clamp is the follower clamp of the study, built from kit devices. The npn13G2 sense pair
(X and VCLH on the bases, 30 units) has 20 kOhm rppd loads from VPU. Its outputs drive npn
followers (5 units each, with 30 kOhm in their collectors), which drive the steering pair
(14 units). One steering collector is X and the other goes through an hv NMOS diode to VPU. The
sense pair's X-side device only conducts above the threshold, so it draws no base current from X
in normal operation.

The lower clamp must source current into X, which an npn can do only from its emitter. Its input
is an hv NMOS pair with X and VCLL on the gates, because an npn13G2 with its base on X would draw
about 2 % of Iunit from X over the whole normal range, and its Vce would pass 1.4 V as X swings.
The pair's 10 kOhm rppd loads hang from VPL and drive an npn gain pair (20 units, 3 kOhm of rppd
in each emitter, 15 kOhm loads from VBL), which drives an npn follower with its collector on VPL
and its emitter on X. VBL is a new bias line, one Vbe and a drop over VCLL, so the follower's
turn-on tracks its Vbe over temperature. The benches make it from a diode-connected npn13G2 at
3 uA with 65 kOhm of rppd above it, through a buffer. An earlier form pulled the follower's base up
from a fixed rail and leaked up to several Iunit at 125 C. A form with an hv PMOS steering pair
into X reached only -1.09 on the study model.

VPU and VPL are separate pins so that the bench can read each clamp's current, and the cell ties
both to VPD. The planned levels stay as they are: VFS = 0.35 V, VMID = 1.5 V, Iunit = 1.5 uA.

Figures of the chosen clamp
---------------------------

The figures below are of the first lower clamp, with 20 kOhm sense loads, no degeneration and VBL
from 30 uA through 5 kOhm, before the stable lower clamp replaced it. They are from ``signoff run
signoff/frcnn_cell.toml`` on the schematic of ``frcnn_state`` with Cx drawn at 96 fF, with the
clamp bench's short form (excess 7 from x = 0 and 0.9, both signs) at the three corners and three
temperatures. The excess is in units of the corner's own Iunit.

.. list-table::
   :header-rows: 1
   :widths: 10 8 9 9 9 9 9 9 9 9 10

   * - corner
     - temp, C
     - peak x, upper
     - peak abs(x), lower
     - upper leak at 0.9, % Iunit
     - upper leak at 0.97
     - lower leak at -0.9
     - lower leak at -0.97
     - largest Vce, V
     - upper clamp, uA
     - lower clamp, uA
   * - tt
     - -40
     - 1.037
     - 1.065
     - 2.57
     - 3.9
     - 0.02
     - 0.3
     - 1.55
     - 56.0
     - 51.8
   * - tt
     - 27
     - 1.037
     - 1.055
     - 1.91
     - 10.1
     - 0.68
     - 7.3
     - 1.39
     - 56.5
     - 51.9
   * - tt
     - 125
     - 1.035
     - 1.045
     - 2.75
     - 63.5
     - 7.16
     - 78.5
     - 1.18
     - 57.2
     - 52.1
   * - slow
     - -40
     - 1.037
     - 1.063
     - 3.02
     - 4.4
     - 0.79
     - 1.0
     - 1.58
     - 55.3
     - 51.0
   * - slow
     - 27
     - 1.036
     - 1.054
     - 2.15
     - 8.7
     - 0.58
     - 5.2
     - 1.44
     - 55.9
     - 51.2
   * - slow
     - 125
     - 1.033
     - 1.046
     - 3.80
     - 58.0
     - 6.10
     - 66.5
     - 1.23
     - 56.6
     - 51.6
   * - fast
     - -40
     - 1.038
     - 1.067
     - 1.91
     - 4.2
     - 0.60
     - 0.1
     - 1.51
     - 56.8
     - 52.8
   * - fast
     - 27
     - 1.038
     - 1.055
     - 1.70
     - 12.4
     - 0.51
     - 10.1
     - 1.35
     - 57.2
     - 52.7
   * - fast
     - 125
     - 1.037
     - 1.044
     - 2.35
     - 70.4
     - 8.62
     - 94.1
     - 1.13
     - 57.7
     - 52.8

The peak misses the bound of 1.05 at six of the nine runs, and the lower clamp sets the peak in each
of them, with 1.067 at the fast corner and -40 C as the worst. The upper clamp stays between 1.033
and 1.038. Over 40 mismatch samples at tt and 27 C (bench clamp_mc) the peak had a mean of 1.054
and a sigma of 0.0104, so the 3 sigma figure that the row clamp_bound_mismatch judges is 1.085.
A single npn13G2 pair with 10 % area sigma per device gives 3.7 mV of offset (one sigma), 0.011 of
x, which is the spread that the run shows. The largest Vce is that of the upper steering device,
whose collector is X, when cold, and it passes BVCEO at four of the nine runs. The two clamps draw
106 uA to 111 uA together against the 88 uA of the plan's budget (66 uA in its newer budget). The
leak of both clamps grows steeply at 125 C, and the lower clamp's gain pair, whose Vce shrinks when
hot, adds to it there. The leak columns were read at the release, where trap integration disturbs
the current of the holding source by up to about 35 nA. The clamp bench document gives the figures
of its later read, which puts the upper clamp at 0.12 % to 2.7 % of Iunit at x = 0.9.

The full form of the bench (``clamp_full``, tt and 27 C, in the same signoff configuration) gave
the peak at each excess:

.. list-table::
   :header-rows: 1

   * - excess
     - 1
     - 3
     - 5
     - 7
   * - peak abs(x)
     - 0.989
     - 1.017
     - 1.037
     - 1.055

At excess 5 (S = 6, the smallest range the plan allows) the nominal peak meets the bound with
0.013 to spare, which is less than the 0.031 that the 3 sigma offset of the single sense pairs
adds. The chosen clamp therefore holds the bound over mismatch at none of the ranges that the bench
ran, so the datasheet can state no range yet, and the rows clamp_bound, clamp_bound_mismatch, clamp_vce and clamp_supply are
on the pending list.

The whole cell puts more capacitance on X than the state node alone, and its tau bench read 34 ns at
tt with Cx at 96 fF. Cx was therefore drawn at 81 fF, which puts about 129 fF on X in the cell, as
the plan asks. The clamp bench runs on the state node alone, where X then carries less, and the
same ``signoff run`` read a peak of 1.048 to 1.072 at excess 7 over the nine runs and a 3 sigma
peak of 1.091 over the 40 samples. Those are the figures on the pending list.

Two more forms were run through an earlier form of the same bench, which stepped an ideal 12 uA
into X instead of scaling the drive with the corner's Iunit. On that form the kept clamp peaked at
1.038 to 1.069 over the nine runs. An hv NMOS cascode in the X-side steering collector (gate on
VPU, 4 um wide) took that device's cold Vce from 1.58 V to 1.41 V, but it added a pole and raised
the peak to 1.073 to 1.089. With a 2 um cascode and the followers' collector resistors the peak
was 1.074 to 1.093, and the steering device's Vce rose to 1.58 V again while it was off, because
the cascode's source floats up with no current. Neither cascode was kept; the collector resistors
were.

Levers on the study model
-------------------------

The levers that the overshoot budget names were run one at a time on the follower clamp of the
study model, with everything else at its values (``python3 levers.py levers.txt`` in
``studies/clamp``, whose output is ``studies/clamp/levers.txt``). The threshold line is placed at
27 C for a leak of 5 % of Iunit at x = 0.97 and the excess is 7, except where the lever is the
line or the excess.

Each figure is split into three parts. The static part is the DC operating point of X with the
full drive of (1 + excess) Iunit at each temperature. A drive that ramps to the same current over
2 us peaked at the same x within 1e-4 at 27 C in every row, and the static x that the attempts
found by DC bisection for the same clamp (A2, plain) is the same 1.0063. The dynamic part is the step's peak minus the static part at the same temperature. The offset is 3 sigma of
the turn-on x, the x at which the leak reaches 5 % of Iunit at 27 C, over seeds 1 to 40 of the
kit's HBT mismatch library, in which every npn13G2 instance draws its own 10 % area sigma. It was
run at 27 C only. Seed 1 gave a turn-on x of 0.98467 in two runs and seed 2 gave 0.96260. The table
gives the static and dynamic parts at the temperature of the highest peak, and the sum adds the
offset to them.

The current lever scales the tails of the sense pair and the steering pair together and the sense
loads inversely, so that the sense stage keeps its swing and its DC gain. At 66 uA the pairs carry
38.2 uA and 17.8 uA with 19.6 kOhm loads, and at 90 uA they carry 54.5 uA and 25.5 uA with
13.8 kOhm. The followers stay at 5 uA each. With 25 kOhm kept, the 90 uA sense pair would drop
0.68 V on each load at balance, which puts its collectors below the X-side base. The instance
lever repeats the npn13G2 on each side of the sense pair under the same 30 uA tail.

.. list-table::
   :header-rows: 1
   :widths: 11 16 9 9 8 9 9 9 9 7

   * - lever
     - setting
     - threshold line, x
     - turn-on x, 27 C
     - worst temp, C
     - static x
     - dynamic
     - offset, 3 sigma
     - sum
     - bias, uA
   * - current
     - 54 uA in all
     - 1.0003
     - 0.9700
     - 125
     - 1.0112
     - 0.0246
     - 0.0339
     - 1.0697
     - 54
   * - current
     - 66 uA in all
     - 1.0022
     - 0.9700
     - -40
     - 1.0034
     - 0.0254
     - 0.0341
     - 1.0629
     - 66
   * - current
     - 90 uA in all
     - 1.0054
     - 0.9700
     - -40
     - 1.0043
     - 0.0191
     - 0.0344
     - 1.0578
     - 90
   * - instances
     - 1 per side
     - 1.0003
     - 0.9700
     - 125
     - 1.0112
     - 0.0246
     - 0.0339
     - 1.0697
     - 54
   * - instances
     - 2 per side
     - 1.0001
     - 0.9700
     - 125
     - 1.0109
     - 0.0367
     - 0.0230
     - 1.0706
     - 54
   * - instances
     - 4 per side
     - 1.0000
     - 0.9700
     - 125
     - 1.0108
     - 0.0544
     - 0.0163
     - 1.0815
     - 54
   * - VFS
     - VFS 0.35 V
     - 1.0003
     - 0.9700
     - 125
     - 1.0112
     - 0.0246
     - 0.0339
     - 1.0697
     - 54
   * - VFS
     - VFS 0.5 V
     - 0.9912
     - 0.9700
     - 125
     - 0.9989
     - 0.0279
     - 0.0238
     - 1.0506
     - 54
   * - threshold
     - line at x = 0.97
     - 0.9700
     - 0.9397
     - 125
     - 0.9811
     - 0.0247
     - 0.0339
     - 1.0397
     - 54
   * - threshold
     - line at x = 0.98
     - 0.9800
     - 0.9497
     - 125
     - 0.9911
     - 0.0246
     - 0.0339
     - 1.0496
     - 54
   * - threshold
     - line at x = 0.99
     - 0.9900
     - 0.9597
     - 125
     - 1.0010
     - 0.0246
     - 0.0339
     - 1.0595
     - 54
   * - threshold
     - line at x = 1.0
     - 1.0000
     - 0.9697
     - 125
     - 1.0110
     - 0.0246
     - 0.0339
     - 1.0695
     - 54
   * - excess
     - excess 5
     - 1.0003
     - 0.9700
     - -40
     - 1.0008
     - 0.0221
     - 0.0339
     - 1.0568
     - 54
   * - excess
     - excess 7
     - 1.0003
     - 0.9700
     - 125
     - 1.0112
     - 0.0246
     - 0.0339
     - 1.0697
     - 54

Current is the only lever that costs supply. From 54 uA to 66 uA the sum falls by 0.0068, about
0.0006 of x per uA, and from 66 uA to 90 uA by a further 0.0051, about 0.0002 per uA. The dynamic
part at 27 C falls from 0.0289 to 0.0242 and 0.0182, and the offset stays at 0.034. The static part
at 125 C falls too, from 1.0112 to 1.0019, because the larger steering tail sinks the 10.5 uA of
excess at a smaller fraction of its current. The line sits 0.005 higher at 90 uA, since more of the
5 % leak is then the sense device's base current from X, which grows with the tail.

The other levers cost no current. Instances at the same current trade offset for speed and lose.
The offset falls close to 1/sqrt(N), from 0.0339 to 0.0230 and 0.0163, but each instance adds
its junction capacitance to X and to the sense loads while the current per device falls, and the
dynamic part at the worst temperature rises from 0.0246 to
0.0367 and 0.0544, so the sum rises from 1.0697 to 1.0706 and 1.0815. Instances can only pay off
with the current that keeps every device at 15 uA, and that case was not run. VFS of 0.5 V takes
0.0191 off the sum, because the static window and the offset are fixed in volts (the offset falls
from 0.0339 to 0.0238, close to the ratio 0.35/0.5). Its cost is the Vce window described in the
attempts above. Every 0.01 that the line moves down takes 0.01 off the sum, from 1.0695 with the
line at 1.0 to 1.0397 at 0.97, but the turn-on x moves down with it, to 0.940 at 27 C. At that
place the clamp leaks 5 % of Iunit inside the range, several times more at 125 C, and half of the
steering current at the line itself. An excess of 5 instead of 7 takes 0.0129 off the sum, and the
dynamic part at 27 C scales with the excess (0.0207 against 0.0289, a ratio of 0.72 where 5/7 is
0.71). Its cost is the range of the templates.

Alone, only the line at 0.98 or below meets the bound, at the leak that it costs, and VFS of
0.5 V misses it by 0.0006. The model has no cascode under X, whose part the budget puts at 0.008
to 0.03. Combinations of levers were not run.

The offset checks against a single pair. With 10 % area sigma on each device the sense pair alone
gives VT times 0.1 sqrt(2), 3.7 mV at 27 C, so 3 sigma is 0.031 of x at VFS = 0.35 V. The run read
0.0339, and the rest comes from the followers and the steering pair behind the sense stage's gain.
Forty seeds leave the 3 sigma figure with a standard error of about 11 %.

The dynamic part checks against the linear loop. The AC line at the end of ``levers.txt`` is a run
of the 54 uA clamp at 27 C with X held at its static x of 1.0063. The clamp's current from X reads
G0 = 1.345 mS at 1 MHz and falls by 3 dB at 1.306 GHz, which is taken as its one pole,
p = 8.21e9 rad/s. G0 p is then 1.10e7 S/s, and with Cx = tau / Rx = 24 ns / 233 kOhm = 103 fF,

    wn = sqrt(G0 p / Cx) = sqrt(1.10e7 / 103e-15) = 10.4 Grad/s

    excess / (tau wn) = 7 / (24 ns x 10.4 Grad/s) = 0.028

against the 0.0289 of the step at 27 C. The estimate leaves out the devices' own capacitance on X
and folds the poles of the sense loads, the followers and the steering pair into one.

The lever run that wrote ``levers.txt`` took 33 s with at most three ngspice processes at once.

First attempts at the rebuilt clamp
-----------------------------------

Four forms of the clamp were tried in the state node with kit devices. Each is kept as a
patch on ``hasmir/cell/state_node.py`` (and ``frcnn.py``) in ``studies/clamp/rebuilt``, so that it can
be applied to a copy and run again. The stable lower clamp is now in the product, and the other
three were not kept.

**Steered bias, first form** (an earlier state of ``steered_bias.patch``, not kept). An hv PMOS pair (4 um by
1 um) with X and VMID on its gates steers 5 uA from a PMOS mirror to one of two diode-connected
lines, VBU for the upper clamp and VBD for the lower one, and every tail of each clamp mirrors its
line. An hv NMOS cascode (4 um by 0.45 um, gate on VPU) sits between X and the upper steering
collector, with a 1 uA idle unit under it and a 1 uA PMOS source that returns the idle current to X.
At tt and 27 C, DC operating points of ``frcnn_state`` alone with X forced found two faults. The
return source gave 1.227 uA against the idle unit's 1.09 uA, a net 0.14 uA into X, because the
short 1 um devices of the two chains sit at different drain voltages. And the starved clamp was not
off: at x = -0.7 the upper clamp's sense pair had too little current to switch its steering pair,
which then split its own residual tail, and QU5 took 0.155 uA from X. The clamp bench at tt and
27 C (``signoff sim signoff/frcnn_cell.toml clamp --schematic --corner tt --at temp=27`` on the
patched copy) read a peak of 1.078 and 82 uA on VPU, VPL and VBL, with 7 uA more on VDD that the
bench does not count.

**Steered bias, second form** (``steered_bias.patch`` as kept). The idle unit and the mirror's
reference became 4 um by 4 um and the PMOS units 2 um by 8 um, the PMOS pair 8 um by 1 um. The
upper clamp's X-side follower keeps an unsteered tail, so that the dump side wins while the bias is
away, and a 10-unit tail on VBU holds the lower follower's base down while the upper clamp has the
bias. The return mismatch fell to 16 nA at tt and 27 C (1.1 % of Iunit) and 7 nA at slow and
125 C. QU5 still took 10.5 nA at x = -0.5 at slow and 125 C (0.78 % of Iunit, over the 0.5 % that
clamp_leak_050 allows), because a MOS pair at a few uA is in moderate inversion and needs more
than the 0.175 V that x = 0.5 gives it. It still sent a fifth of the bias to the upper clamp
there, 3.0 uA of the steering tail's 14.7 uA. The cascode with its gate on VPU sat in triode below about
x = -0.3, where its source would have to sit above X. This form was not run on the clamp bench.

**Steered bias, third form** (``steered_third.patch``). Two changes were made against the second
form's faults. A share of every steered tail stays on VBCL (``keep_share``, 0.15 of each), so that
the idle clamp's lines never start from cut-off, and the upper clamp's X-side follower drives QU5
through 40 kOhm of rppd with an unsteered 5 uA tail, a fixed 0.2 V that holds QU5 off while its
clamp has little bias. The sense loads are skewed 2 to 1 so that at full bias the threshold
returns to where it was. The steering pair is the second form's hv PMOS pair (8 um by 1 um) on a
PMOS mirror of two tail units, Cx is 52 fF so that X keeps its capacitance with the pair's gate,
and the copy of the clamp bench counts the bias's VDD current and adds excess 7 from x = -0.9
upward, a state that jumps from one bound to the other. It was run at tt and 27 C only
(``signoff sim signoff/frcnn_cell.toml clamp --schematic --corner tt --at temp=27`` on patched
copies).

.. list-table::
   :header-rows: 1

   * - form
     - upper peak, excess 7 from 0 / from 0.9 / from -0.9
     - lower peak, excess 7
     - leak at 0.5, % Iunit
     - supply at x = 0, uA
   * - as committed
     - 1.046 / 1.025 / not run
     - 1.065
     - 0.005
     - 108.4
   * - keep 0.15, 5 uA steered
     - 1.078 / 1.031 / 1.143
     - 1.086
     - 0.006
     - 82.5
   * - keep 0.3, 5 uA steered
     - 1.074 / 1.033 / 1.102
     - 1.084
     - 0.003
     - 89.0
   * - keep 0.15, 10 uA steered
     - 1.069 / 1.031 / 1.075
     - 1.086
     - 0.011
     - 88.5

The fixed offset did what it was for. With the upper clamp starved, the clamps' current into X at
x = -0.5 stayed at 0.011 % of Iunit or less, against the 0.78 % that QU5 alone passed in the second
form at slow and 125 C. This form was not run at slow or at 125 C. The supply fell by 20 uA to 26 uA, still over 66 uA, because at x = 0 each
clamp keeps its share plus half of the steered current. The peaks rose in every case that starts
away from the bound. X reaches the bound about 3 ns after the step at excess 7, while the steered
line carries a few uA into the gate area of about 40 tail units and needs several nanoseconds to
rise, so each clamp meets the step with part of its bias. From x = 0.9, where the bias is already on
the upper side, the upper peak is that of the committed clamp. The form was not kept. A steered
bias at VFS = 0.35 V has to be armed before x leaves the middle of the range, which the soft MOS
pair can only do by keeping most of the bias on both sides.

**npn sense pair in the lower clamp** (``npn_lower_sense.patch``). The hv NMOS input pair was
replaced by an npn13G2 pair on X and VCLL under the same 30 uA tail, with no steering and no
cascode. The clamp bench at three points read:

.. list-table::
   :header-rows: 1

   * - corner and temperature
     - peak abs(x), as committed
     - peak abs(x), npn lower sense pair
     - settled x, lower clamp
     - lower leak at x = -0.9
   * - fast, -40 C
     - 1.077
     - 1.055
     - -1.053
     - 15.1 %
   * - tt, 27 C
     - 1.065
     - 1.050
     - -0.953
     - 11.0 %
   * - slow, 125 C
     - 1.053
     - 1.046
     - -0.990
     - 15.6 %

The lower clamp got faster and no longer settles at -0.91 when cold, but the X-side device carries
the whole tail in the normal range, and its base current (about 130 nA at the fast corner and
-40 C, from the Iunit that the x = 0.5 instance then reads) is an offset of 8 % of Iunit on every
state. The leak at x = -0.9 rose to 11 % to 16 %. Its Vce was not read, since the bench's table of
HBTs does not name the new devices. The plan's rule that this device has an unsteered tail needs a
tail small enough, or a matched return of its base current, for that offset to fit the offset row.

**A stable lower clamp** (``lower_stable.patch``, kept). The first lower clamp held a limit cycle
near 1 GHz below 125 C. The loop from X through the hv NMOS pair, the npn gain pair and the
follower back to X swung x between -0.85 and -1.077, so that clamp's peak and settled levels were
points on the cycle. The kept form halves the sense loads to 10 kOhm and puts 3 kOhm of rppd in
each emitter of the gain pair (RL5 and RL6), which cuts the loop's gain (section Loop gain of the
lower clamp). VBL now comes from a diode at 3 uA with 65 kOhm of rppd above it, in place of 30 uA
through 5 kOhm, because a diode near the follower's own current density follows the follower's Vbe
more closely over temperature. Both benches buffer VBL. Fed unbuffered at 23 uA, the clamp bench's
diode kept only about 1 uA once the gain pair had taken its tail's share, and VBL sat 0.17 V low.

Three forms were run through the clamp bench at the three corners and at -40 C, 27 C and 125 C,
and for each run a copy of its deck wrote out X of every instance for the last 10 ns:

- 1.5 kOhm of degeneration and 72 kOhm of offset, which puts VBL 0.910 V over VCLL at tt and 27 C,
  where 30 uA through 5 kOhm put it. At -40 C the excess 7 cases still rang at 1.3 GHz to 1.7 GHz
  and died out only slowly, with 0.0018 to 0.014 of x left over the last 5 ns. At 125 C the lower
  clamp held only 0.945 to 0.950 at excess 1, against 0.970 to 0.974 for the first lower clamp.
- 3 kOhm of degeneration with the same VBL. Every case settled, to less than 0.0002 of x over the
  last 5 ns, but the level at excess 1 and 125 C fell to 0.933 to 0.941.
- 3 kOhm and 65 kOhm of offset, which puts VBL 21 mV under the old line at 27 C (0.889 V over
  VCLL), 41 mV under it at 125 C and 7 mV under it at -40 C. Every case settled in the same way,
  and the level at excess 1 and 125 C rose to 0.951 to 0.958. This form was kept.

The table gives the kept form's figures from ``signoff sim signoff/frcnn_cell.toml clamp
--schematic --corner C --at temp=T`` for C = tt, slow and fast and T = -40, 27 and 125. The peak
is that of both clamps, with the lower clamp's own peak in parentheses, and the leaks are the lower
clamp's in % of Iunit.

.. list-table::
   :header-rows: 1
   :widths: 8 7 13 9 9 9 9 9 9 9

   * - corner
     - temp, C
     - peak abs(x) (lower)
     - least settled abs(x)
     - largest settled abs(x)
     - leak at -0.5
     - leak at -0.9
     - leak at -0.97
     - largest Vce, V
     - both clamps, uA
   * - tt
     - -40
     - 1.0463 (1.0386)
     - 0.9772
     - 1.0065
     - 0.0001
     - 0.23
     - 47
     - 1.551
     - 107.7
   * - tt
     - 27
     - 1.0458 (1.0366)
     - 0.9687
     - 1.0084
     - 0.0014
     - 2.8
     - 102
     - 1.397
     - 108.3
   * - tt
     - 125
     - 1.0445 (1.0389)
     - 0.9540
     - 1.0114
     - 0.035
     - 18.7
     - 170
     - 1.173
     - 109.2
   * - slow
     - -40
     - 1.0456 (1.0360)
     - 0.9750
     - 1.0047
     - 0.0002
     - 0.19
     - 55
     - 1.588
     - 106.1
   * - slow
     - 27
     - 1.0448 (1.0334)
     - 0.9661
     - 1.0059
     - 0.0010
     - 2.5
     - 119
     - 1.438
     - 106.9
   * - slow
     - 125
     - 1.0430 (1.0337)
     - 0.9506
     - 1.0076
     - 0.027
     - 18.4
     - 199
     - 1.227
     - 108.0
   * - fast
     - -40
     - 1.0471 (1.0413)
     - 0.9796
     - 1.0099
     - 0.00004
     - 0.30
     - 41
     - 1.517
     - 109.4
   * - fast
     - 27
     - 1.0470 (1.0403)
     - 0.9715
     - 1.0126
     - 0.0020
     - 3.2
     - 88
     - 1.359
     - 109.7
   * - fast
     - 125
     - 1.0465 (1.0447)
     - 0.9576
     - 1.0186
     - 0.044
     - 19.2
     - 146
     - 1.124
     - 110.3

clamp_bound, clamp_level and clamp_level_top are met at all nine runs, and the upper clamp now
sets the peak. The least settled abs(x) is the lower clamp's at excess 1, lowest at slow and
125 C, and the largest is the lower clamp's at excess 7 at fast and 125 C. clamp_leak_050 reads
0.082 % of Iunit at most, the upper clamp's at slow and 125 C. The lower clamp's HBTs stay under
1.09 V, and the largest Vce is still that of the upper steering device. The clamps draw what they
drew before within 0.3 uA. The VBL reference's own current is not part of that figure.

The price is the lower clamp's leak inside the range when hot. At x = -0.9 and 125 C it sources
18 % to 19 % of Iunit, against 6 % to 9 % for the first lower clamp in the release read, and at
-0.97 it sources 146 % to 199 %. The stretch row clamp_leak misses at 27 C and 125 C, and
clamp_leak_097 at every temperature.

Over 40 mismatch samples at tt and 27 C (``signoff sim signoff/frcnn_cell.toml clamp_mc
--schematic --corner tt --samples 40``) the peak had a mean of 1.047 and a sigma of 0.0099, so the
3 sigma figure of clamp_bound_mismatch is 1.077, against 1.096 for the first lower clamp with Cx
at 70 fF. On the whole cell, ``signoff sim signoff/frcnn_cell.toml bound --schematic`` reads a
largest abs(x) of 1.019 at tt, 1.013 at slow and 1.024 at fast (1.054, 1.029 and 1.066 before), so
state_bound is met at the three corners on the schematic. ``signoff sim signoff/frcnn_cell.toml
weight --schematic`` reads weight_error at 1.34 % FS at tt, 3.44 % at slow and 1.58 % at fast
(1.35, 3.48 and 1.58 before). The full form of the clamp bench (``signoff sim
signoff/frcnn_cell.toml clamp_full --schematic --corner tt``) read a peak of 0.989, 1.011, 1.029
and 1.046 at excess 1, 3, 5 and 7, so the stretch row clamp_bound_range is met at 1.029.

What the attempts show is that the steering pair has to be sharper than one MOS pair at a
few uA can be at VFS = 0.35 V, that every idle current returned to X must come from chains of long
devices at equal drain voltages, and that an npn on X with a standing tail brings an offset that
has to be returned as well.

Loop gain of the lower clamp
----------------------------

Near its bound the lower clamp is a loop from X back to X. When X falls, the hv NMOS sense pair
moves its outputs cl1 and cl2 apart, the npn gain pair turns that into a rise of dl2, and the
follower QL7 carries the rise back to X. At DC the follower passes dl2 to X with a gain of
Rx / (Rx + 1/gm), about 0.99, so the loop gain is the product of the two pairs' gains.

We take the operating point at excess 7, tt and 27 C, where the follower carries about 10.5 uA and
both pairs sit near balance:

- Sense pair. Each device carries 15 uA. A separate DC sweep of the gate by 1 mV either way on one
  sg13_hv_nmos of the pair's size (20 um by 0.5 um, four fingers, source held at its 0.404 V, drain
  at 2.07 V) gives gm = 0.278 mS, or 18.5 per V, which is moderate inversion. With one gate moving,
  cl1 - cl2 moves by gm RL = 0.278 mS x 10 kOhm = 2.78 times as much.
- Gain pair. Each device carries 10 uA, so re = 1.018 VT / Ic = 1.018 x 25.9 mV / 10 uA =
  2.63 kOhm, where 1.018 is the emission coefficient of the kit's npn13G2. The follower sees dl2
  alone, which moves by RL4 / (2 (re + RE)) = 15 kOhm / (2 x 5.63 kOhm) = 1.33 times cl1 - cl2.
- Loop gain at DC: T0 = 2.78 x 1.33 x 0.99 = 3.7.

The clamp bench checks this through the clamp's conductance at X, which the loop raises from the
follower's gm to gm (1 + T0). Between excess 5 and excess 7 the follower carries 7.5 uA and
10.5 uA, 9.0 uA on average, so gm = 9.0 uA / (1.018 x 25.9 mV) = 0.34 mS and the clamp should
take 0.34 mS x 4.7 = 1.6 mS. The lower clamp's settled levels in the bench at tt and 27 C, 0.9960
at excess 5 and 1.0018 at excess 7, put the extra 2 Iunit (3.0 uA) on 2.03 mV of X, which is 1.48 mS. At -40 C
(gm of the sense device 0.328 mS, re = 2.04 kOhm) the hand figures are T0 = 4.8 and 2.6 mS, and
the bench's levels of 0.9946 and 0.9983 give 2.34 mS. Both hand figures are about 10 % high.

Degeneration settles the loop because it lowers the gain pair's gain from RL4 / (2 re) to
RL4 / (2 (re + RE)) and leaves the loop's poles where they are. The loop has three nodes with time
constants of a fraction of a nanosecond: X, where about 121 fF sees the follower's 1/gm of 2.5 kOhm
(0.30 ns), the sense outputs on 10 kOhm, and the gain pair's outputs on 15 kOhm. With three
poles that close together, a loop rings once its DC gain passes a few units (8 for three equal
poles), and the gain is highest when cold, where VT is smallest. The other two time constants were
not worked out. At -40 C and tt the same calculation gives:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - sense loads, degeneration
     - T0 at -40 C
     - clamp bench, excess 7 at -40 C
   * - 20 kOhm, none (the first lower clamp)
     - 24
     - limit cycle between -0.85 and -1.077
   * - 10 kOhm, none
     - 12
     - rang at fast and -40 C in an earlier copy with the old VBL (-1.055 to -0.920)
   * - 10 kOhm, 1.5 kOhm
     - 6.9
     - rang at 1.3 GHz to 1.7 GHz, 0.0018 to 0.014 of x left over the last 5 ns
   * - 10 kOhm, 3 kOhm
     - 4.8
     - settled, under 0.0002 of x over the last 5 ns

So the loop rang when cold at a DC gain of 6.9 and settled at 4.8, and at 125 C the kept form's
gain falls to about 2.5, because gm falls and re rises with temperature. The same lower gain
is what makes the lower threshold softer, and so the hot leak inside the range higher.

Rebuilt clamp on the study model
--------------------------------

The rebuilt clamp was then built to the plan's rules on the study model, both clamps on one X
model with Rx, Cx = 103 fF and the drive as before (``studies/clamp/rebuilt.py``, whose output is
``studies/clamp/rebuilt.txt``). The signal path uses the kit's npn13G2, sg13_hv_nmos and
sg13_hv_pmos at tt, and references, unsteered tails, rails and loads are ideal. The npn13G2 runs
with self-heating off, because operating points of a starved clamp failed with it on, and a run
whose operating point still fails is repeated with a smaller gmin, then with gear integration and
1e11 Ohm from every node, then with gmin at 1e-10.

The sign of x comes from an hv NMOS pair on X and VMID with resistive loads. Its outputs drive an
hv PMOS pair that steers one reference current into one of two diode-connected hv NMOS lines,
VBU and VBD, and every steered tail mirrors its clamp's line in units of 1 uA. The upper clamp is
the follower clamp: an npn13G2 sense pair on X and VCLH, emitter followers, and a steering pair
whose X-side collector reaches X through an hv NMOS cascode with its gate on VPD. The cascode idles
at 1.5 uA from a long hv NMOS sink, and a long hv PMOS mirror of the same reference returns that
current to X. The follower that drives the X-side steering device keeps 1 uA that is never steered,
so that the residual of a starved steering pair goes to the dump side. The lower clamp's X-side
npn13G2 has 24 uA that is never steered (16 uA in R1). Its base current is returned by a replica
at a quarter of that current, whose base current four hv PMOS units copy into X. Both lower sense
devices have hv NMOS cascodes whose gates ride one Vbe and one Vgs above the common emitter, so
that their Vce stays near one Vbe while X swings. The sense output drives a gain pair on the
steered bias, loaded from VBL (VCLL plus one Vbe plus a drop), and the gain pair drives an npn13G2
follower whose emitter is X. Both threshold lines sit at abs(x) = 0.97.

Every attempt was run at -40 C, 27 C and 125 C. The table gives the worst figure over the three
temperatures, and ``rebuilt.txt`` gives every figure at every temperature with the Vce of each
npn13G2. The peak is the largest abs(x) after a step of excess 7 or 5 from x = 0 and from x = 0.9,
upper and lower. The settled x is read at 250 ns after a step from x = 0 at excess 1, 3, 5 and 7.
The clamp current is the clamps' current into X with X held at x = -0.5 and +0.5 and without Rx.
The supply is the sum over the steering and both clamps at x = 0, where each clamp has half of the
bias, and at x = +1. The returned currents are the net current into X at x = 0, systematic at tt
and as 3 sigma over seeds 1 to 40 of ``hbt_typ_mismatch`` and ``mos_tt_mismatch`` at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 12 12 10 10 8 12 12 10

   * - attempt
     - peak, excess 7, upper / lower
     - peak, excess 5, upper / lower
     - settled x, upper
     - settled abs(x), lower
     - current into X at -0.5 / +0.5, % Iunit
     - supply at x = 0 / +1, uA
     - largest Vce, V
     - idle return, % Iunit, tt / 3 sigma
     - base return, % Iunit, tt / 3 sigma
     - LOAD, 90 % of the bias after x crosses 0
   * - R1
     - 1.134 / 1.175
     - 1.027 / 1.134
     - 0.948 to 0.986, moving at -40 C and 27 C
     - 0.987 to 1.090, moving at every temperature
     - -273.9 / -16.5 at -40 C, +1.58 / -0.46 at 125 C
     - 73.4 / 68.5
     - 1.27
     - -0.45 / 4.40
     - +0.08 / 0.10
     - 28 ns to 37 ns
   * - R2
     - 1.023 / 1.104
     - 1.001 / 1.081
     - 0.945 to 0.996, moving at excess 3 at -40 C
     - 0.994 to 1.080
     - -0.31 / -0.48
     - 90.0 / 85.8
     - 1.22
     - -0.45 / see below
     - +0.16 / see below
     - 5.3 ns to 6.7 ns
   * - R3
     - 1.023 / 1.0375
     - 1.001 / 1.018
     - 0.945 to 0.996, moving at excess 3 at -40 C
     - 0.962 to 1.007, moving at excess 5 and 7 at -40 C
     - -0.31 / -0.45
     - 91.5 / 85.8
     - 1.22
     - -0.45 / 4.40
     - +0.11 / 0.20
     - 5.3 ns to 6.7 ns

**R1** is the first form: a 2 uA sign pair with 250 kOhm loads into a 10 um by 1 um PMOS steering
pair and a 2 uA reference, tail units of 1 um by 1 um, and a lower clamp whose 16 uA sense pair has
loads on both collectors and drives an hv NMOS gain pair. The sign path was too slow for a step
from x = 0. Its loads and the lines' gate area gave several nanoseconds, while X reaches the bound
3.2 ns after the step, so the upper clamp met the step with half of its bias and peaked at 1.079
at 27 C against 1.020 from x = 0.9. The hv NMOS gain pair's gate capacitance on the sense loads
made the lower clamp slow from either start (1.14 to 1.18). At -40 C the operating points of R1
drew 4.1 uA out of X at x = -0.5 and read a steered share above 1 at x = +1. That state was not
traced further, and R1 was left.

**R2** made the steering faster and moved the lower clamp's signal. The sign pair runs at 4 uA with
125 kOhm loads, the steering pair is 4 um by 0.5 um with a 4 uA reference, and the tail units are
0.5 um by 0.5 um, which together brought the upper peak from x = 0 down to that from x = 0.9. The
lower sense pair now takes its output from the VCLL side only, on a rail two Vbe over VCLL (VSL),
so that the npn13G2 gain pair behind it keeps its largest Vce at 1.07 V at every temperature
while the X-side collector goes through its cascode straight to VPL. The gain pair is npn13G2,
which was 0.07 of x faster than the hv NMOS pair at 27 C in a first run. The upper clamp's rail
went from 2.22 V to 2.05 V and its sense loads to 19 kOhm. At 2.22 V the starved follower held
the X-side steering device's base 0.4 V over its collector, which the triode cascode ties to X,
and that base-collector junction put 1.4 % of Iunit into X at x = -0.5 and 125 C. At 2.05 V this
fell to the -0.29 % that the idle return leaves. The lower clamp still peaked at 1.10 at 125 C
and settled at 1.08, because with VBL only 0.05 V over VCLL plus one Vbe the gain pair is fully
switched before the follower carries the excess. R2's 3 sigma of the returned currents is not
used: one seed ended on a wrong operating point (39 of 40 converged), and R2's return circuits are
the same as R3's.

**R3** raised VBL to 0.22 V over VCLL plus one Vbe, with VSL moved with it, so that the follower
carries the excess while the gain pair is still in its linear range, and put 3 kOhm between the
follower's emitter and X. The lower peak fell to 1.0375 and the lower settled abs(x) at 27 C and
125 C to 0.973 to 1.003. The loop is not stable at -40 C, though. At excess 5 and 7 the lower state still
swings by about 0.06 at 250 ns. By the stage equations the follower's transconductance at 10 uA
puts the pole on X at about 0.27 ns without the resistor (2.6 kOhm and 103 fF), close to the poles
of the sense and gain stages, while the loop gain is about 16. Degeneration of 1 kOhm or 3 kOhm, 9 kOhm sense loads and 8 kOhm gain loads
each left the oscillation at -40 C, and 40 fF or 100 fF on the sense output stopped it only with
3 kOhm added and a peak of 1.17 at 125 C. Those runs were made with the same functions and are not
in ``rebuilt.txt``.

R3 is the best candidate. Its nominal peak holds the bound at every temperature, with 1.023 above
and 1.0375 below, and the current into X at abs(x) = 0.5 stays within 0.5 % of Iunit at every
temperature. Five things stop it:

- The lower clamp oscillates at -40 C at excess 5 and 7. It needs compensation that costs less
  speed than a dominant pole, or a gain that falls with the follower's current, as the upper clamp
  has through its tail-limited steering pair.
- The idle current of the cascode under X, returned from a 2 um by 8 um PMOS mirror, leaves
  -0.45 % of Iunit systematic and 4.4 % of Iunit at 3 sigma, an offset of 0.044 of x. The
  systematic part comes from the unequal drain voltages of the two chains (the NMOS diode at about
  0.7 V against the sink at about 1.5 V). At 1.5 uA of idle the spread must come down by an order
  of magnitude, which needs either much larger devices or an idle current well below Iunit.
- The clamps draw 91.5 uA at x = 0 and 86 uA at x = +1 against 66 uA. The lower clamp's unsteered
  part is 33.5 uA (sense pair 24, stack 2, replica 5.5, VBL reference 2), and the steering takes 8 uA.
- The upper settled x at excess 1 is 0.945 at 125 C, under 0.95. The line placed at 0.97 gives
  0.957 to 0.986 at 27 C, so the upper line can move up by about 0.01 against the 0.027 of room
  that its peak leaves.
- The lower clamp's current at x = -0.97 is 17 % to 80 % of Iunit, because the raised VBL turns
  the follower on before the line. This is the trade of level for peak that the plan names.

The largest Vce is 1.22 V (the follower that drives the X-side steering device, at -40 C), under
BVCEO but over the plan's window of 1.1 V. The lower X-side device's Vce is 0.41 V at 125 C and
0.66 V at -40 C, inside the window. When LOAD forces X from x = -1 to +1 and back, the upper clamp's
share of the bias goes from 0.0000 to 0.9989 and back to 0.0017 at 27 C, and it passes 90 % and
10 % within 4.9 ns to 7.7 ns after x crosses zero at the three temperatures. Every npn13G2 stays under 1.4 V in every run.

The base current that the replica returns checks against the kit device alone. A separate
operating-point sweep of one npn13G2 at 10 uA of emitter current (not part of the script) gave,
with its Vce between 0.3 V and 1.1 V, a base current of 7.25 nA at -40 C, 13.3 nA at 27 C and 21.5 nA at
125 C, so beta is 1380, 750 and 465. The X-side device of R3 carries 24 uA less the 2 uA of the
cascodes' gate stack, and at that beta it draws

    22 uA / 750 = 29.3 nA at 27 C (15.9 nA at -40 C, 47.3 nA at 125 C)

against 28.3 nA, 15.3 nA and 47.1 nA in the run, which is 2 % of Iunit at 27 C. The same device
at 30 uA would draw 22 nA when cold, not the 130 nA that the earlier attempt inferred from the
bench, and its beta falls as the temperature rises. Above a Vce of about 1.2 V the avalanche current
cancels part of the base current, so a beta read at a Vce of 1.5 V is about twice too high.

The run that wrote ``rebuilt.txt`` took 154 s with at most three ngspice processes at once, and
the same script took about 5 minutes on a busier machine.

Steering device under BVCEO
---------------------------

The upper clamp's steering device QU5 has its collector on X, and when cold its Vce passes BVCEO.
The clamp bench reads 1.588 V at slow and -40 C (clamp_vce), and the stack bench reads 1.413 V at
fast and 1.468 V at slow and -40 C (vce, vce_temp). We traced where that voltage comes from and ran
ten other forms of the upper clamp. None of them went into the product. The best one keeps every HBT
of the state node under 1.2 V and draws 9 uA less, but it saturates QU2 at 125 C and raises
clamp_leak_050 there. Each form is kept as a patch in ``studies/clamp/rebuilt`` that applies to
commit 290b777, except ``upper_dump_resistor.patch`` and ``upper_tracking_sense_tail.patch``, which
go on top of ``upper_common_load.patch``. A patch changes source files only, so ``make cell-views
decks`` follows ``git apply``.

**Where the Vce comes from.** The table holds the state node of commit 290b777 at fixed states on
the clamp bench's bias at slow and -40 C. It was made with ``signoff sim signoff/frcnn_cell.toml
clamp --schematic --corner slow --at temp=-40 --out DIR`` and then ``python3
studies/clamp/upper_nodes.py DIR/spec/clamp/slow_temp_-40.0 OUT --net fu1 --net fu2``, which reads
every node as its average over the last 5 ns of a 30 ns run. VPU is 2.220 V.

.. list-table::
   :header-rows: 1

   * - x
     - X, V
     - cu1, V
     - cu2, V
     - fu1, V
     - fu2, V
     - su, V
     - Vce of QU5, V
     - Vce of QU1, V
   * - -1.00
     - 1.1500
     - 2.2198
     - 1.5366
     - 1.4216
     - 0.7409
     - 0.6051
     - 0.5449
     - 1.2037
   * - 0.00
     - 1.5000
     - 2.2198
     - 1.5367
     - 1.4216
     - 0.7411
     - 0.6051
     - 0.8949
     - 1.2037
   * - 0.90
     - 1.8150
     - 2.1126
     - 1.6434
     - 1.3147
     - 0.8473
     - 0.4988
     - 1.3162
     - 1.0930
   * - 0.97
     - 1.8395
     - 1.9617
     - 1.7935
     - 1.1643
     - 0.9968
     - 0.3493
     - 1.4902
     - 0.9356
   * - 1.00
     - 1.8500
     - 1.8773
     - 1.8773
     - 1.0803
     - 1.0803
     - 0.2801
     - 1.5699
     - 0.8467
   * - 1.05
     - 1.8675
     - 1.7410
     - 2.0124
     - 0.9445
     - 1.2150
     - 0.3997
     - 1.4678
     - 0.6999

QU5's Vce is X less su, and su sits two Vbe under the higher of the two sense outputs, one for a
follower and one for a steering device.

- While the clamp is off (x from -1 to 0.9), QU1 is off, cu1 sits at VPU and the dump device QU6
  carries the steering tail. su is then 2.220 V - 0.798 V - 0.817 V = 0.605 V (QU3 at 5 uA, QU6
  at 14 uA), and QU5's Vce is X - 0.605 V, which is 0.545 V at x = -1 and 0.895 V at x = 0 and
  grows one for one with X.
- At the threshold (x = 1.00) each sense device carries half of the tail, so both outputs sit
  (I/2) R = 0.343 V under VPU and su follows them down. QU5's Vce is

      X - VPU + (I/2) R + Vbe(QU4) + Vbe(QU5) = 1.850 - 2.220 + 0.343 + 0.797 + 0.800 = 1.570 V

  against 1.5699 V read, the largest of any state.
- While the clamp holds x at 1.05, QU2 turns off and cu2 climbs back towards VPU (2.012 V). su
  rises with it to 0.400 V, and the Vce falls to 1.468 V.

Both Vbe grow as the cell cools, about 0.80 V at -40 C against 0.61 V at 125 C at slow, so the peak
comes at the threshold and at the coldest temperature. At slow and 125 C the same sum gives 1.19 V
(1.188 V read). In the step runs the Vce rises about 0.02 V further while X passes the threshold at
about 0.1 V/ns, which gives the bench's 1.588 V. The next HBTs in line are QU1 while it is off (VPU
- VCLH + Vbe(QU2) = 0.370 V + 0.834 V = 1.204 V), the follower QU4 while the clamp is off (1.317 V)
and QU6 while it is off near x = 1.02 (1.28 V).

**What a higher rail can do.** A VPU raised by dV lowers QU5's peak by dV and raises QU1's Vce
while it is off by dV. The two add up to (X - VCLH) + (I/2) R + 3 Vbe, about 2.77 V at slow and
-40 C, so the two cannot both be held under 1.39 V, and the step runs add about 0.02 V to QU5.
The other ways out are to take one Vbe out of the chain
(the followers), to put something into QU5's collector, or to steer with a MOS pair.

**Forms tried.** Every form was run with ``signoff sim signoff/frcnn_cell.toml clamp --schematic
--corner C --at temp=-40 --out DIR`` for C = tt, slow and fast, on commit 290b777 with its patch
applied, and the table gives each figure as tt / slow / fast. The upper peak is the largest of the
upward cases' peaks that the bench prints (``b1p000p`` to ``b7p090p``), since peak_abs_x is the
lower clamp's ring at -40 C in every form but the MOS pair and the level shifters. Every figure
except the upper peak is a row of the clamp bench.

.. list-table::
   :header-rows: 1
   :widths: 28 16 16 14 14 12

   * - form, patch
     - clamp_vce, V
     - upper peak, abs(x)
     - leak_050_pct
     - leak_090_pct
     - idd_ua
   * - 1, as committed
     - 1.551 / 1.588 / 1.517
     - 1.0464 / 1.0458 / 1.0471
     - 0.0009 / 0.0014 / 0.0006
     - 0.242 / 0.470 / 0.116
     - 107.9 / 106.3 / 109.6
   * - 2, VPU 0.19 V over VPD, from 10 uA through 18 kOhm of rppd, buffered in the bench
       (``upper_raised_rail.patch``)
     - 1.386 / 1.411 / 1.369
     - 1.0455 / 1.0450 / 1.0463
     - 0.0007 / 0.0011 / 0.0004
     - 0.219 / 0.443 / 0.098
     - 108.7 / 107.2 / 110.3
   * - 3, an npn13G2 with base and collector on X in QU5's collector
       (``upper_collector_diode.patch``)
     - 1.352 / 1.345 / 1.341
     - 1.0528 / 1.0499 / 1.0565
     - 0.0009 / 0.0014 / 0.0006
     - 0.242 / 0.470 / 0.116
     - 107.9 / 106.3 / 109.6
   * - 4, npn13G2 cascodes on both sense collectors with their bases on VPL, VPU 0.4 V over VPD
       (``upper_cascoded_sense.patch``)
     - 1.350 / 1.358 / 1.322
     - 1.0537 / 1.0535 / 1.0541
     - 0.0363 / 0.0434 / 0.0297
     - 0.247 / 0.476 / 0.121
     - 109.7 / 108.2 / 111.2
   * - 5, an hv NMOS steering pair, 10 um by 0.45 um (``upper_mos_steering.patch``)
     - 1.291 / 1.338 / 1.244
     - 1.0784 / 1.0712 / 1.0874
     - 0.0007 / 0.0011 / 0.0004
     - 0.242 / 0.470 / 0.117
     - 107.8 / 106.0 / 109.6
   * - 6, level shifters of 50 kOhm of rppd with 30 fF of cap_cmim across each, on the follower
       tails, 17.4 kOhm sense loads and 20 kOhm in the dump collector
       (``upper_level_shifter.patch``)
     - 1.463 / 1.534 / 1.395
     - 1.1061 / 1.1026 / 1.1099
     - 0.0009 / 0.0014 / 0.0006
     - 0.245 / 0.473 / 0.119
     - 109.8 / 108.0 / 111.6
   * - 7, no followers, the steering bases on the sense outputs and the dump collector on VPU
       (``upper_no_followers.patch``)
     - 1.208 / 1.215 / 1.203
     - 1.0475 / 1.0481 / 1.0465
     - 0.0008 / 0.0012 / 0.0005
     - 0.241 / 0.470 / 0.116
     - 99.2 / 97.8 / 100.8
   * - 8, form 7 with 5 kOhm common to both sense loads (``upper_common_load_dump_on_rail.patch``)
     - 1.322 / 1.371 / 1.273
     - 1.0475 / 1.0481 / 1.0467
     - 0.0009 / 0.0014 / 0.0006
     - 0.246 / 0.475 / 0.120
     - 98.8 / 97.4 / 100.4
   * - 9, form 7 with 4.5 kOhm common to both sense loads and the dump collector
       (``upper_common_load.patch``)
     - 1.154 / 1.190 / 1.120
     - 1.0483 / 1.0491 / 1.0474
     - 0.0009 / 0.0014 / 0.0006
     - 0.246 / 0.476 / 0.121
     - 98.7 / 97.2 / 100.3
   * - 10, form 9 with 15 kOhm in the dump collector (``upper_dump_resistor.patch``)
     - 1.106 / 1.138 / 1.097
     - 1.0497 / 1.0504 / 1.0487
     - 0.0009 / 0.0014 / 0.0006
     - 0.246 / 0.476 / 0.121
     - 98.7 / 97.2 / 100.3
   * - 11, form 9 with the sense tail on a line of its own made across a replica of rppd
       (``upper_tracking_sense_tail.patch``)
     - 1.153 / 1.159 / 1.148
     - 1.0484 / 1.0484 / 1.0483
     - 0.0009 / 0.0013 / 0.0006
     - 0.248 / 0.437 / 0.134
     - 98.9 / 94.7 / 103.9

The raised rail (form 2) did what the sum above says. QU5 came to 1.394 V and QU1 to 1.411 V at
slow, so the rail would have to be set to within a few millivolts, and still leave no margin.

The diode in QU5's collector (form 3) takes QU5 down to 1.10 V to 1.14 V, but its emitter node has
no current while QU5 is off and floats up to about 0.2 V under X. A copy of the bench deck with the
excess 7 instance alone at fast and 125 C, with its nodes written out, showed that node at 1.630 V
with X at 1.860 V just before the clamp acted, and it had to fall by 0.38 V before QU5's current
reached X. The upper peak rose by up to 0.009 when cold and by 0.016 to 0.024 at 125 C (1.064, 1.059
and 1.070 at tt, slow and fast), where the upper clamp would then set clamp_bound. This is the float
that the hv NMOS cascodes showed earlier (Figures of the chosen clamp).

The cascoded sense pair (form 4) was slower as well. With VPU at VPD the cascodes alone put the
upper peak at 1.0566 at slow and -40 C, and the raised rail only won part of that back. Its leak at
x = 0.5 rose to 0.03 % to 0.04 %.

The hv NMOS steering pair (form 5) runs in moderate inversion at 14 uA and needs more swing than the
npn pair to switch, so the upper peak rose to 1.071 to 1.087 and the leak at x = 0.97 to 9.6 % to
16.5 % of Iunit. The level shifters (form 6) put their capacitors on the sense outputs and pass the
slow part of a step through about 1.8 ns (50 kOhm and 36 fF), and the upper peak rose to 1.10 to
1.11. Which of the two costs more was not traced. Their dump resistor also lets QU6's collector sit
at VPU while it is off, at 1.53 V.

Without followers (form 7), QU5's emitter sits one Vbe under cu2 instead of two, and its Vce at the
threshold drops by about 0.8 V. Every HBT of the upper clamp stays at or under 1.215 V (QU1 while it
is off), the upper peak moves by 0.0023 at most, and the two follower tails (10 units) are saved.
The cost shows when hot. While the clamp is off, cu2 carries QU5's base and sits up to 0.3 V over X
at x = -0.5, so QU5's collector junction opens onto X. At fast and 125 C clamp_leak_050 read 0.300 %
against 0.096 %, the leak at x = -0.9 17.7 % against 7.3 %, and the lower clamp's least settled
abs(x) 0.9672 against 0.9705.

A common resistor above both sense loads lowers cu2 while the clamp is off. With the dump collector
still on VPU (form 8), the same drop adds to QU6's Vce at the threshold (1.371 V at slow). With the
dump current through the common resistor too (form 9), the drop is largest while the clamp is off
(sense tail and dump current) and smaller at the threshold, and every HBT of the state node stays at
or under 1.19 V. A resistor in the dump collector on top of that (form 10) takes QU6 down to 1.14 V
but slows the clamp by about 0.0013, most likely because QU6's collector then swings and its
collector-base capacitance loads cu1.

**Form 9 over the nine runs and in the cell.** The same commands at the three corners and at
-40 C, 27 C and 125 C gave:

.. list-table::
   :header-rows: 1
   :widths: 12 8 16 16 16 16 16

   * - corner
     - temp, C
     - clamp_vce, V
     - peak_abs_x
     - upper peak
     - leak_050_pct
     - idd_ua
   * - tt
     - -40
     - 1.551 to 1.154
     - 1.075 to 1.075
     - 1.0464 to 1.0483
     - 0.0009 to 0.0009
     - 107.9 to 98.7
   * - tt
     - 27
     - 1.397 to 1.093
     - 1.065 to 1.065
     - 1.0458 to 1.0472
     - 0.0054 to 0.0057
     - 108.4 to 98.7
   * - tt
     - 125
     - 1.181 to 1.088
     - 1.052 to 1.051
     - 1.0445 to 1.0449
     - 0.0694 to 0.0696
     - 109.3 to 99.1
   * - slow
     - -40
     - 1.588 to 1.190
     - 1.073 to 1.073
     - 1.0458 to 1.0491
     - 0.0014 to 0.0014
     - 106.3 to 97.2
   * - slow
     - 27
     - 1.438 to 1.112
     - 1.065 to 1.065
     - 1.0449 to 1.0478
     - 0.0101 to 0.0106
     - 107.1 to 97.5
   * - slow
     - 125
     - 1.235 to 1.088
     - 1.053 to 1.052
     - 1.0430 to 1.0452
     - 0.0816 to 0.0922
     - 108.2 to 98.0
   * - fast
     - -40
     - 1.517 to 1.120
     - 1.077 to 1.076
     - 1.0471 to 1.0474
     - 0.0006 to 0.0006
     - 109.6 to 100.3
   * - fast
     - 27
     - 1.358 to 1.093
     - 1.065 to 1.065
     - 1.0470 to 1.0465
     - 0.0028 to 0.0030
     - 109.8 to 100.0
   * - fast
     - 125
     - 1.131 to 1.087
     - 1.051 to 1.050
     - 1.0463 to 1.0446
     - 0.0959 to 0.0971
     - 110.4 to 100.1

peak_abs_x (clamp_bound) and both settled rows came out equal or better at every run: the least
settled abs(x) (clamp_level) read 0.852 to 0.974 against 0.851 to 0.974, and the largest
(clamp_level_top) 1.006 to 1.076 against 1.008 to 1.077. On the whole cell, ``signoff sim
signoff/frcnn_cell.toml BENCH --schematic --corner C`` with the patch applied gave:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - row (bench)
     - tt
     - slow
     - fast
   * - vce (vce), V
     - 1.312 to 1.088
     - 1.140 to 1.088
     - 1.413 to 1.283
   * - vce_temp at -40 C (vce), V
     - 1.439 to 1.292
     - 1.468 to 1.264
     - 1.413 to 1.283
   * - vce_temp at 125 C (vce), V
     - 1.096 to 1.088
     - 1.140 to 1.088
     - 1.088 to 1.088
   * - stack_vce_low at -40 C (vce), V
     - 0.338 to -0.060
     - 0.338 to -0.036
     - 0.338 to -0.083
   * - state_bound (bound)
     - 1.0541 to 1.0542
     - 1.0291 to 1.0291
     - 1.0663 to 1.0663
   * - supply (supply), uA
     - 187.1 to 177.4
     - 177.8 to 167.6
     - 198.4 to 189.1

With QU5 out of the way, the stack bench's largest Vce at -40 C is the sender's z pair (QZP and
QZN), whose weight is off and whose emitters float, at 1.26 V to 1.29 V, as it was before. The
largest at 125 C is the lower follower QL7. The state_bound figure is the lower clamp's ring on
drive_limit_low in both forms. The bound bench's other cases moved by -0.0001 to +0.0017 and stay
under that figure. The least Vce of the stack bench is now QU5 at x = -1.05, whose emitter then sits
above X while it carries no current.

**Form 9 in the product.** Form 9 is the upper clamp as committed, since it meets clamp_vce and the
cell's vce rows at every run and draws about 9 uA less. Its cost is at 125 C. clamp_leak_050 rose,
from 0.0816 % to 0.0922 % at slow and from 0.0959 % to 0.0971 % at fast, and by 0.0002 % to 0.0005 %
at 27 C. The slow figure is the upper clamp at x = +0.5. With the common drop, cu2 sits at 1.266 V
while the clamp is off at slow and 125 C (``upper_nodes.py`` on that run), so QU2 has 0.078 V of Vce
against 0.308 V before and saturates. A saturated QU2 needs more Vbe for the same emitter current,
eu falls by 5.5 mV, and QU1's base current, which X supplies, grows by exp(5.5 mV / 34.3 mV) = 1.17,
against the 1.13 that the leak grew by. The held instances' VCLH current rose from 690 nA to 998 nA
over the nine of them. The fast figure is what is left of QU5's collector junction opening onto X.
With the stable lower clamp, one ``signoff run signoff/frcnn_cell.toml`` of the committed cell read
clamp_vce at 1.08 V to 1.19 V, clamp_bound at 1.045 to 1.049 and clamp_leak_050 at 0.092 % at most
over the nine runs, and the cell's vce at 1.09 V to 1.29 V.

The two sit on either side of one voltage. cu2 while the clamp is off must stay about 0.2 V over eu
for QU2, about 1.39 V at 125 C, and under about 1.52 V for QU5 at x = -0.5, which leaves 0.13 V. cu2
is set by the sense tail, a mirror of VBCL that does not follow the rppd corner, times rppd, so it
spreads with the rppd corner: 0.597 V on the reference-side load at fast and 0.713 V at slow, both
at 125 C. No common resistor fits both corners. With 3.5 kOhm the fast figure was 0.0991 %. A sense
tail that follows rppd would hold the drop at every corner. Form 11 gives the upper sense tail a
line of its own, VBCU, made as the unit currents are, 0.2 V across 20 kOhm of rppd into a reference
of ten tail units, and it runs on the clamp bench only (the cell's generator ties VBCU to VBCL). At
slow and 125 C the upper leak at x = 0.5 fell to 0.0763 % (0.0816 % before), but the upper clamp's
settled level at excess 1 fell from 0.9760 to 0.9725, under the lower clamp's 0.9743, so clamp_level
read 0.9725 against 0.9739. At fast and 125 C clamp_leak_050 read 0.0963 % against 0.0959 %. The
sense tail now carries less at slow and more at fast (idd_ua 94.7 and 103.9 uA at -40 C against 97.2
and 100.3 uA for form 9), and why that moves the settled level at slow was not traced. VBCL itself
is shared with the lower clamp and was not changed.

**Checks by calculation.** QU5 at the threshold is checked above against the table. For form 9 at
slow and -40 C, with nominal values (30 uA in the sense tail, 7 uA in QU6, a Vbe of 0.80 V), QU5's
Vce at the threshold is

    X - VPU + 4.5 kOhm x 37 uA + 20 kOhm x 15 uA + Vbe = 1.850 - 2.220 + 0.167 + 0.300 + 0.800 = 0.897 V

against 0.969 V read with ``upper_nodes.py`` (0.946 V to 1.048 V at -40 C in the step runs). At slow
and -40 C the rppd loads read about 9 % over their nominal value (0.683 V on RU2 for 31.3 uA) and
the sense tail about 4 % over 30 uA, which accounts for the difference. The supply checks against
the tails alone. Form 9 drops MU3 and MU4 and lifts MU5's drain from su = 0.605 V to 1.169 V. A DC
run of those tails on the bench's VBCL reference at slow and -40 C (not part of the scripts) gave
5.572 uA and 4.963 uA for MU3 and MU4 at their drain voltages, and 13.50 uA and 15.00 uA for MU5 at
the two drains, so the upper clamp should draw 10.53 uA - 1.50 uA = 9.03 uA less. The bench read
55.33 uA and 46.29 uA, 9.04 uA less.

The forms 2 to 8, 10 and 11 were run at -40 C only, except where a figure at 125 C is quoted above.
clamp_full, clamp_mc, stack_full and the tau and weight benches were not run on any form.

What the next issue uses
------------------------

VFS = 0.35 V and Iunit = 1.5 uA stay as planned. The clamp bias is VBCL at 1 uA per tail unit, 54
units for the upper clamp and 50 for the lower one, plus the VBL line. The range that the clamp
holds over 3 sigma of mismatch is S = 4 (1.041 at excess 3), S = 6 misses by 0.002 and S = 8 by
0.022 (the full-range CNN cell, Programming range), and no range holds the cell within 150 uA. The
stable lower clamp meets clamp_bound and state_bound without mismatch, and it leaks 18 % to 19 % of
Iunit at x = -0.9 when hot. The lever run puts the threshold's place next: a line at x = 0.98 brings the
study model's sum to 1.0496 with one instance a side, while more instances at the same current make the sum
worse. The rebuilt clamp on the study model (R3 above) keeps its peaks under 1.05 but still
oscillates at -40 C, spreads its returned idle current by 4.4 % of Iunit at 3 sigma and draws
91.5 uA. The steered bias, the lower clamp's npn sense pair and the cascode under X stay open,
each with the fault that it showed, and they are listed in the design review table.

The upper clamp is now the form without followers under a common load (form 9 of Steering device
under BVCEO above, ``upper_common_load.patch`` as the record). It holds every HBT of the state node
at or under 1.19 V and draws about 9 uA less. It saturates QU2 while the clamp is off at slow and
125 C and lets QU5's collector junction pass a little current onto X at fast and 125 C, which raised
clamp_leak_050 from 0.082 % to 0.092 % of Iunit against the row's 0.5 %. A sense drop that does not
spread with the rppd corner would remove both. A sense tail made across a replica of rppd (form 11)
came close but lowered the upper settled level at slow and 125 C.
