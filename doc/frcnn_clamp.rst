Full-range clamp study
======================

The state x of the cell is held on X as V(X) = VMID + x VFS. Two clamps keep x inside the
specification's bound of 1.05 when the template drives the state past the full-range bound of 1.
The worst case is the largest excess drive of the programming range, 7 units of Iunit at S = 8,
arriving at the fastest corner, where tau is 24 ns. X then ramps at about 7 VFS / tau, roughly
0.1 V/ns, and the clamp must stop it within 17.5 mV of the bound.

This document records the attempts made to find such a clamp, the clamp that was chosen and put
into the state node's schematic, and its figures. The chosen clamp does not hold the bound yet, so
the state_bound finding of the first design review stays open.

Figures come from two sources. The attempts on the plan's list were run on a study model with
the kit's npn13G2 at tt and ideal tails, loads, Cx and Rx (``studies/clamp/attempts.py``, whose
output is ``studies/clamp/attempts.txt``). The chosen clamp was run with kit devices only, in the
clamp bench under ``signoff run signoff/frcnn_cell.toml`` on the schematic of ``frcnn_state``.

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
The pair's rppd loads hang from VPL and drive an npn gain pair (20 units, 15 kOhm loads from
VBL), which drives an npn follower with its collector on VPL and its emitter on X. VBL is a new
bias line, one Vbe and a drop on 5 kOhm of rppd over VCLL, so the follower's turn-on tracks its Vbe
over temperature. An earlier form pulled the follower's base up from a fixed rail and leaked up to
several Iunit at 125 C. A form with an hv PMOS steering pair into X reached only -1.09 on the study
model.

VPU and VPL are separate pins so that the bench can read each clamp's current, and the cell ties
both to VPD. The planned levels stay as they are: VFS = 0.35 V, VMID = 1.5 V, Iunit = 1.5 uA.

Figures of the chosen clamp
---------------------------

The figures below are from ``signoff run signoff/frcnn_cell.toml`` on the schematic of
``frcnn_state`` with Cx drawn at 96 fF, with the clamp bench's short form (excess 7 from x = 0 and 0.9, both signs) at
the three corners and three temperatures. The excess is in units of the corner's own Iunit.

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
106 uA to 111 uA together against the 88 uA of the plan's budget. The leak of both clamps grows
steeply at 125 C, and the lower clamp's gain pair, whose Vce shrinks when hot, adds to it there.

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

What the next issue uses
------------------------

VFS = 0.35 V and Iunit = 1.5 uA stay as planned. The clamp bias is VBCL at 1 uA per tail unit, 54
units for the upper clamp and 50 for the lower one, plus the VBL line. The range that the clamp
holds is not stated yet, because it misses the bound at S = 8, and at S = 6 it meets it only before
mismatch. The fixes that come
next are, in order, the shared clamp bias steered by the sign of x (which frees current for the
active clamp and brings the supply back under the budget), four npn13G2 instances on each side of
the upper sense pair against the 0.03 of x that a single pair's 3 sigma offset costs, and the
cascodes that the review of this choice asks for. They are listed in the design review table.
