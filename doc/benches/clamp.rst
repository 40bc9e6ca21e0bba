Clamp bench
===========

The clamp bench drives the state node ``frcnn_state`` past either bound and reads how far x goes
and where it settles, how much the clamps leak inside the range, what they draw and the largest Vce
of their HBTs.
Three decks are written by ``benches/clamp_decks.py`` (``make decks``):

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - deck
     - what it runs
   * - ``clamp.sp``
     - excess 1, 3, 5 and 7 from x = 0 and excess 7 from x = 0.9, both signs, the replica of Rx,
       the leak instances and the supply instance. This is the short form that CI runs at the
       three corners and at -40 C, 27 C and 125 C (rows clamp_bound, clamp_level,
       clamp_level_top, clamp_level_fine, clamp_leak_050, clamp_leak, clamp_leak_097, clamp_vce
       and clamp_supply).
   * - ``clamp_full.sp``
     - excess 1, 3, 5 and 7 from x = 0 and 0.9, both signs, with the same replica, leak and supply
       instances, for the datasheet, at tt only. The stretch row clamp_bound_range holds excess 5
       at tt.
   * - ``clamp_mc.sp``
     - excess 7 from x = 0, both signs, for the 40 mismatch samples at tt (row
       clamp_bound_mismatch). It reads the peaks only.

Each case is an instance of its own, with its own rails, VBL reference and tail line, so that all
cases run in one transient and each instance's currents can be read apart. Under mismatch each
instance is a separate draw, so the peak of a sample is the larger of two draws.

Operation
---------

Every supply and line ramps from zero in the first nanosecond, because the kit's npn13G2 models
often fail to find a DC operating point for the whole node. The tail line VBCL of each instance
comes from a diode-connected reference of ten tail units fed 10 uA, and it gets 300 uA for its
first 6 ns, because 100 units of hv NMOS gate would otherwise take over 100 ns to charge. VBL comes
from a diode-connected npn13G2 and 5 kOhm of rppd on VCLL, fed 50 uA. LOAD holds X at its start
value until t = 40 ns and is released in 50 ps. At the same time the drive of (1 + excess) Iunit
steps into X. The bench makes Iunit from a replica of Rx at the same corner and temperature, with
(1 + excess) VFS across it, so that the excess is in units of the corner's own Iunit as in the
cell, where the weights scale with the reference across matched rppd. The replica's own RC rounds
the step by about a nanosecond.

The short and full forms run 35 ns past the release, and the mismatch form 25 ns. At excess 1 the
state takes about tau ln 2 to reach the bound, up to 26 ns for the 24 ns to 37 ns that tau spans
over the corners, and in the runs below it got there about 24 ns after the release at the slow
corner. The lower clamp then rings for about 5 ns before it settles. Settled x is read at the end
of the run, and the least and largest abs(x) of each case are taken over the last 5 ns, so that a
case that never settles counts with both ends of its swing. Below 125 C the lower clamp does not
settle at excess 5 and 7 (and at excess 3 at -40 C). It rings at about 0.9 GHz with a swing of up
to 0.22 in x. The same ring came out with gear integration and with a 2 ps step in a run of that
case alone (tt, -40 C), so it is not an artefact of the solver.

Iunit is the current of a replica of Rx, eight rppd segments as in the state node, from
VMID + VFS to VMID at the same corner and temperature. The leak instances hold X with a voltage
source at x = +-0.5, +-0.9, +-0.97, +-1.0 and +-1.02, and the clamp current at a level is the
source current less x Iunit. The supply instance holds X at x = 0 and has a VCLL of its own, so
that the current that its VBL line passes into the node is the VBL reference current less the
current into VCLL.

The replica, the leak instances and the supply instance are read as an average over the last 5 ns
of the run. Trap integration makes the current of a source that holds a node with capacitance
alternate by about 1 nA from step to step, and it jumps by up to about 35 nA at a breakpoint. The
bench used to read these currents at the release, which is a breakpoint, and that read 1.7 % to
3.8 % of Iunit as the upper leak at x = 0.9 where the average reads 0.12 % to 2.7 %. A run of one
leak instance alone (fast, -40 C) with no breakpoint at 40 ns read the same current at 40 ns as the
average at the end, so the held instances have settled by the release.

Vce is read from 20 ns on, after the bench's power-up, on every npn13G2 of every instance. Every
probe of a clamp device names it through the ``HBTS`` table of ``benches/clamp_decks.py``, which
gives each HBT's collector, base and emitter net.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - meaning
   * - peak_abs_x, peak_abs_x_e1 to peak_abs_x_e7
     - the largest abs(x) after the release, over every bound instance and at each excess
   * - settled_abs_x_e1_up, settled_abs_x_e1_down, to settled_abs_x_e7_down
     - abs(x) at the end of the run after excess 1 to 7 from x = 0, upward and downward
   * - settled_swing_x_e1_up to settled_swing_x_e7_down, settled_swing_x
     - the range of x over the last 5 ns of each of those cases, and the largest of them
   * - settled_abs_x_min, settled_abs_x_max
     - the least and the largest abs(x) over the last 5 ns of every one of those cases
   * - leak_upper_050_pct, leak_lower_050_pct, leak_050_pct
     - each clamp's current at abs(x) = 0.5 in % of Iunit, and the larger of the two
   * - leak_upper_090_pct, leak_lower_090_pct, leak_090_pct
     - each clamp's current at abs(x) = 0.9 in % of Iunit, and the larger of the two
   * - leak_upper_097_pct, leak_lower_097_pct, leak_097_pct
     - the same at abs(x) = 0.97
   * - clamp_upper_100_ua, clamp_upper_102_ua, and the lower ones
     - each clamp's current at abs(x) = 1.0 and 1.02, for the static check below
   * - ramp_x_per_ns
     - the rate of x between 0.25 and 0.5 on the upward excess 7 run
   * - idd_upper_ua, idd_lower_ua, idd_ua
     - each clamp's supply current at x = 0 (VPU, and VPL with the VBL line), and their sum
   * - vce_upper_max_v, vce_lower_max_v, vce_max_v
     - the largest Vce of each clamp's HBTs, and of both
   * - iunit_ua
     - Iunit, the current of the replica of Rx with VFS across it
   * - iunit_x050_ua
     - Rx's current at x = 0.5 over 0.5, which holds the upper clamp's leak at 0.5 as well
   * - follower_vbe_m050_v, vbl_diode_vbe_m050_v
     - Vbe of the lower clamp's follower and of the bench's VBL diode at x = -0.5

The deck's arithmetic (peak, settled level and swing, leak, Iunit, supply and Vce) is run in
ngspice on chosen values by ``tests/test_state_node.py``. It takes both orders wherever the deck
picks the least or largest of two cases, a value just past each row's limit, and a missing
measurement, which must leave the figure unprinted. The tests also fail when an npn13G2 of the
state node has no entry in ``HBTS`` or the Vbe probe does not sit on the lower follower.

Figures
-------

The runs below are ``signoff sim signoff/frcnn_cell.toml clamp --schematic --corner C`` for C = tt,
slow and fast, each at -40 C, 27 C and 125 C. The earlier read is the same bench before the replica
and the averaged reads, Rx's current at x = 0.5 over 0.5 at the release.

.. list-table::
   :header-rows: 1
   :widths: 10 8 12 12 12 12 12 12

   * - corner
     - temp, C
     - least abs(x), last 5 ns
     - largest abs(x), last 5 ns
     - largest swing
     - leak at 0.5, % Iunit
     - Iunit, uA
     - earlier read, uA
   * - tt
     - -40
     - 0.853
     - 1.075
     - 0.222
     - 0.0009
     - 1.5171
     - 1.5126
   * - tt
     - 27
     - 0.891
     - 1.065
     - 0.174
     - 0.0054
     - 1.5031
     - 1.5002
   * - tt
     - 125
     - 0.973
     - 1.011
     - 0.0015
     - 0.069
     - 1.4737
     - 1.4494
   * - slow
     - -40
     - 0.851
     - 1.073
     - 0.221
     - 0.0014
     - 1.3799
     - 1.3647
   * - slow
     - 27
     - 0.888
     - 1.065
     - 0.177
     - 0.010
     - 1.3671
     - 1.3651
   * - slow
     - 125
     - 0.974
     - 1.008
     - 0.0064
     - 0.082
     - 1.3402
     - 1.3151
   * - fast
     - -40
     - 0.857
     - 1.077
     - 0.220
     - 0.0006
     - 1.6847
     - 1.6889
   * - fast
     - 27
     - 0.898
     - 1.065
     - 0.167
     - 0.0028
     - 1.6692
     - 1.6715
   * - fast
     - 125
     - 0.970
     - 1.017
     - 0.0001
     - 0.096
     - 1.6367
     - 1.6162

Below 125 C the least and largest abs(x) are the two ends of the lower clamp's ring, so
clamp_level and clamp_level_top miss at six of the nine runs. Where a case settles, the upper clamp
holds 0.974 to 0.993 at excess 1 and 1.005 to 1.017 at excess 7, and the lower clamp holds 0.970
to 0.995. The swing of a case that settles is at most 0.0064 of x (excess 7 downward, slow, 125 C,
where the lower clamp's ring is still dying out), against 0.08 to 0.22 for a case that rings on.
The leak at abs(x) = 0.5 stays under 0.1 % of Iunit, with the largest at 125 C. The earlier read of
Iunit was 0.14 % to 0.25 % high at fast below 125 C and 0.14 % to 1.87 % low everywhere else,
mostly from the breakpoint at the release. The x = 0.5 read at the end of the run
(iunit_x050_ua) agrees with the replica within 0.17 %, which is twice the upper leak at 0.5.

Comparison with a hand calculation
----------------------------------

The figures here are from the run of ``signoff run signoff/frcnn_cell.toml`` that the clamp study
quotes, at tt and 27 C.

Ramp rate before the clamp acts. With the drive at (1 + 7) Iunit and x between 0.25 and 0.5, the
state moves at (8 - x) Iunit / (C VFS) in x per second, where C is all the capacitance on X. The
drawn Cx is 70 fF (about 71 fF with its edge). The eight rppd segments of Rx carry about 44 fF to
the substrate by the kit's model, of which about a third loads X while the ramp is slower than Rx's
own RC of about 1 ns. The devices on X add about 35 fF, mostly the lower clamp's hv NMOS gate
(about 15 fF), the emitter of its follower and the base of the upper sense device. That gives about
121 fF, and with Iunit = 1.503 uA at x = 0.375 a rate of 7.625 x 1.503 uA / (121 fF x 0.35 V) =
0.271 per ns. The tt and 27 C run of the clamp bench in a ``.ci/run`` on a clean clone of commit
26c2e0d read ramp_x_per_ns = 0.2534, 6 % lower, with the sign of the drive. The
replica of Rx that makes the drive rounds the step by about a nanosecond and lowers the early rate.
The tau bench of the cell must settle what tau is.

The checks below use the tt run of the table above, at 27 C unless they say otherwise.

Static overshoot from the clamp's transconductance. The upper clamp sank 6.74 uA at x = 1.00 and
12.89 uA at x = 1.02, so its transconductance there is 6.16 uA / (0.02 x 0.35 V) = 0.88 mS. At
excess 7 the clamp must sink (8 - x) Iunit = 10.51 uA once x is near 1, which is 3.77 uA more than
at x = 1.00, so the static x is 1.00 + 3.77 uA / (0.88 mS x 0.35 V) = 1.012. The bench read
settled_abs_x_e7_up = 1.0083. The hand figure is 0.004 higher, because the clamp current grows
faster than linearly between the two points. The residual has not been traced further.

Settled level at excess 1. The drive is 2 Iunit and Rx takes x Iunit, so the clamp carries
(2 - x) Iunit = 1.52 uA once x has settled. The upper clamp sank 8.43 % of Iunit (0.127 uA) at
x = 0.97 and 6.74 uA at x = 1.00. Taking its current as exponential in x between the two, it
reaches 1.52 uA at x = 0.97 + 0.03 ln(1.52 / 0.127) / ln(6.74 / 0.127) = 0.989. The bench read
settled_abs_x_e1_up = 0.9866. The lower clamp sourced 0.104 uA at x = -0.97 and 15.96 uA at
x = -1.00, which puts the same current at abs(x) = 0.986, and the bench read
settled_abs_x_e1_down = 0.9879.

Swing. The swing has no hand figure, so it was compared with the waveform instead. A 100 ns form of
the bench that wrote out x (tt, -40 C) showed the downward excess 7 case ringing between abs(x) =
0.853 and 1.075 with a period of 1.06 ns, and the 5 ns window of the table reads a swing of 0.222.

Iunit. Rx is 233 kOhm, so Iunit is 0.35 V / 233 kOhm = 1.502 uA at tt and 27 C. The replica read
iunit_ua = 1.5031, 0.07 % higher. The segments are sized from a figure of 510.6 Ohm per um of
rppd, and the residual was not traced further.

Leak at x = -0.5 from the lower follower's Vbe. The follower QL7 has its emitter on X and its base
on the gain pair's output dl2. At x = -0.5 the sense pair has switched the gain pair's whole 20 uA
tail into the 15 kOhm load on dl2, so the base sits 0.30 V under VBL. VBL comes from the bench's
VBL diode, an npn13G2 of the same size, on VCLL with 5 kOhm in series, and the diode carries the
50 uA of the VBL reference less the pair's 20 uA, so VBL is the diode's Vbe plus 0.15 V over VCLL.
X sits 0.175 V over VCLL, so the follower's Vbe is the diode's less 0.30 V - 0.15 V + 0.175 V =
0.325 V, or 0.328 V with both rppd 2.05 % up at 125 C. The bench read follower_vbe_m050_v =
0.2789 V and vbl_diode_vbe_m050_v = 0.6421 V at tt and 125 C, 0.363 V apart. A run of that
instance alone found the gain pair's tail at 21.9 uA and the diode's current at 28.7 uA, which
accounts for the 35 mV. With the bench's Vbe the follower carries the diode's current times
exp(-0.363 V / (1.018 x 34.3 mV)), where 1.018 is the emission coefficient of the kit's npn13G2
model. That is 0.87 nA, or 0.059 % of Iunit (1.474 uA), and the bench read leak_lower_050_pct =
0.069 %. The nominal bias (0.328 V and 30 uA) gives 2.5 nA, or 0.17 %. At 27 C the same law gives
0.0018 % against the bench's 0.0017 %. That is about 26 pA, a few times the 6 pA by which trap and
gear integration differed on this figure at 125 C.
