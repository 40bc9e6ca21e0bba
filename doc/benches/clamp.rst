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
     - excess 3, 5 and 7 from x = 0, both signs, for the 40 mismatch samples at tt (row
       clamp_bound_mismatch at excess 7, stretch rows clamp_bound_mismatch_s6 and
       clamp_bound_mismatch_s4 at excess 5 and 3). It reads the peaks only.

Each case is an instance of its own, with its own rails, VBL reference and tail line, so that all
cases run in one transient and each instance's currents can be read apart. Under mismatch each
instance is a separate draw, so the peak of a sample at one excess is the larger of two draws.

Operation
---------

Every supply and line ramps from zero in the first nanosecond, because the kit's npn13G2 models
often fail to find a DC operating point for the whole node. The tail line VBCL of each instance
comes from a diode-connected reference of ten tail units fed 10 uA, and it gets 300 uA for its
first 6 ns, because 100 units of hv NMOS gate would otherwise take over 100 ns to charge. VBL comes
from a diode-connected npn13G2 on VCLL with 65 kOhm of rppd above it, fed 3 uA, through an ideal
buffer as in the cell bench. The buffer is needed because the gain pair's 20 uA tail flows from
VBL. Fed unbuffered at 23 uA, the diode kept only about 1 uA at tt and 27 C and VBL sat 0.17 V low.
LOAD holds X at its start
value until t = 40 ns and is released in 50 ps. At the same time the drive of (1 + excess) Iunit
steps into X. The bench makes Iunit from a replica of Rx at the same corner and temperature, with
(1 + excess) VFS across it, so that the excess is in units of the corner's own Iunit as in the
cell, where the weights scale with the reference across matched rppd. The replica's own RC rounds
the step by about a nanosecond.

The short and full forms run 35 ns past the release, and the mismatch form 25 ns. At excess 1 the
state takes about tau ln 2 to reach the bound, up to 26 ns for the 24 ns to 37 ns that tau spans
over the corners, and in the runs below the upward case reached its peak 16 ns to 23 ns after the
release, latest at the slow corner. Settled x is
read at the end of the run, and the least and largest abs(x) of each case are taken over the last
5 ns, so that a case that never settles counts with both ends of its swing. The first lower clamp,
without degeneration in its gain pair, did not settle below 125 C and rang at about 0.9 GHz with a
swing of up to 0.22 in x (Full-range clamp study, First attempts at the rebuilt clamp).

Iunit is the current of a replica of Rx, eight rppd segments as in the state node, from
VMID + VFS to VMID at the same corner and temperature. The leak instances hold X with a voltage
source at x = +-0.5, +-0.9, +-0.97, +-1.0 and +-1.02, and the clamp current at a level is the
source current less x Iunit. The supply instance holds X at x = 0, and the current of its VBL
buffer is what the VBL line passes into the node.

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

The runs below are ``signoff sim signoff/frcnn_cell.toml clamp --schematic --corner C --at
temp=T`` for C = tt, slow and fast and T = -40, 27 and 125, on the schematic of the state node as
committed, with the stable lower clamp and the upper clamp without followers under a 4.5 kOhm
common load (Full-range clamp study, Steering device under BVCEO, form 9). iunit_x050_ua is Rx's
current at x = 0.5 over 0.5, read at the end of the same run.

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
     - iunit_x050_ua
   * - tt
     - -40
     - 0.977
     - 1.004
     - 0.00006
     - 0.0009
     - 1.5171
     - 1.5172
   * - tt
     - 27
     - 0.969
     - 1.006
     - 0.00005
     - 0.0057
     - 1.5031
     - 1.5033
   * - tt
     - 125
     - 0.954
     - 1.010
     - 0.00006
     - 0.047
     - 1.4737
     - 1.4751
   * - slow
     - -40
     - 0.975
     - 1.003
     - 0.00006
     - 0.0014
     - 1.3799
     - 1.3799
   * - slow
     - 27
     - 0.966
     - 1.004
     - 0.00005
     - 0.011
     - 1.3671
     - 1.3674
   * - slow
     - 125
     - 0.951
     - 1.006
     - 0.00016
     - 0.092
     - 1.3402
     - 1.3427
   * - fast
     - -40
     - 0.980
     - 1.006
     - 0.00006
     - 0.0006
     - 1.6847
     - 1.6848
   * - fast
     - 27
     - 0.972
     - 1.009
     - 0.00005
     - 0.0030
     - 1.6692
     - 1.6693
   * - fast
     - 125
     - 0.958
     - 1.019
     - 0.00005
     - 0.045
     - 1.6367
     - 1.6375

Every case settles, and clamp_level and clamp_level_top are met at all nine runs. The upper clamp
holds 0.974 to 0.992 at excess 1 and 1.003 to 1.015 at excess 7, and the lower clamp holds 0.951 to
0.980 at excess 1 and 0.995 to 1.019 at excess 7. The least abs(x) is always the lower clamp's at
excess 1, which comes closest to 0.95 at slow and 125 C (0.9506). The stretch row clamp_level_fine
(0.97) is missed at every run at 125 C and at tt and slow at 27 C. The swing is at most 0.00016 of x
(excess 1 downward, slow, 125 C, where x still creeps toward its level). The leak at abs(x) = 0.5
stays under 0.1 % of Iunit, with the largest at 125 C, where the upper clamp's is the larger except
at fast (0.025 % upper, 0.045 % lower). The x = 0.5 read agrees with the replica within 0.19 %,
which is twice the upper leak at 0.5 at slow and 125 C.

The same runs give the other rows. The upper and lower peaks are the largest abs(x) over the
bench's upward and downward cases.

.. list-table::
   :header-rows: 1
   :widths: 9 7 11 11 11 15 11 12 13

   * - corner
     - temp, C
     - peak_abs_x
     - upper peak
     - lower peak
     - vce_max_v, V
     - idd_ua, uA
     - leak_090_pct
     - leak_097_pct
   * - tt
     - -40
     - 1.0482
     - 1.0482
     - 1.0383
     - 1.154 (QU6)
     - 98.5
     - 0.25
     - 46.8
   * - tt
     - 27
     - 1.0472
     - 1.0472
     - 1.0363
     - 1.083 (QL7)
     - 98.6
     - 2.80
     - 102.0
   * - tt
     - 125
     - 1.0449
     - 1.0449
     - 1.0384
     - 1.083 (QL7)
     - 98.9
     - 18.7
     - 170.2
   * - slow
     - -40
     - 1.0489
     - 1.0489
     - 1.0358
     - 1.190 (QU6)
     - 97.0
     - 0.48
     - 54.9
   * - slow
     - 27
     - 1.0477
     - 1.0477
     - 1.0331
     - 1.112 (QU6)
     - 97.3
     - 2.50
     - 119.4
   * - slow
     - 125
     - 1.0452
     - 1.0451
     - 1.0333
     - 1.082 (QL7)
     - 97.8
     - 18.4
     - 199.1
   * - fast
     - -40
     - 1.0474
     - 1.0474
     - 1.0410
     - 1.120 (QU6)
     - 100.1
     - 0.30
     - 40.7
   * - fast
     - 27
     - 1.0466
     - 1.0466
     - 1.0399
     - 1.084 (QL7)
     - 99.9
     - 3.20
     - 88.1
   * - fast
     - 125
     - 1.0447
     - 1.0447
     - 1.0441
     - 1.085 (QL7)
     - 100.0
     - 19.2
     - 146.1

clamp_bound and clamp_vce are met at all nine runs, and the upper clamp sets the peak in each of
them, at 1.0447 to 1.0489. The largest Vce is the upper clamp's dump device QU6 on the upward excess
7 case at -40 C and at slow and 27 C, 1.11 V to 1.19 V, and otherwise the lower follower QL7 at the
downward peak of excess 7. QL7's collector is VPD and its emitter X, so it reads 2.22 V - 1.137 V =
1.083 V at x = -1.036 at tt and 27 C. clamp_supply (66 uA) is missed by 31 uA to 34 uA. The leak at
0.9 and 0.97 is the lower clamp's except at -40 C, where at 0.9 the upper clamp's is the larger at
tt and slow. Above 100 % at 0.97 the lower clamp already carries more than Iunit. Those two rows are
stretch rows.

The full form, ``signoff sim signoff/frcnn_cell.toml clamp_full --schematic --corner tt`` (27 C),
gave the peaks below. The row clamp_bound_range (excess 5) reads 1.0307 and is met.

.. list-table::
   :header-rows: 1

   * - excess
     - 1
     - 3
     - 5
     - 7
   * - upper, from x = 0
     - 0.9893
     - 1.0121
     - 1.0307
     - 1.0472
   * - upper, from x = 0.9
     - 0.9891
     - 1.0065
     - 1.0173
     - 1.0255
   * - lower, from x = 0
     - 0.9687
     - 0.9948
     - 1.0167
     - 1.0363
   * - lower, from x = -0.9
     - 0.9686
     - 0.9946
     - 1.0161
     - 1.0354

The peaks from x = +-0.9 are lower than those from x = 0 at every excess, and the cause was not
traced in these runs. At excess 1 the lower clamp has no overshoot, and its largest abs(x) is its
settled level.

The mismatch form, ``signoff sim signoff/frcnn_cell.toml clamp_mc --schematic --corner tt
--samples 40`` (27 C), gave the figures below. The figure at each excess is the larger of the
upward and the downward case of each sample.

.. list-table::
   :header-rows: 1

   * - excess (range)
     - row
     - mean
     - sigma
     - mean + 3 sigma
     - upper clamp, mean + 3 sigma
     - lower clamp, mean + 3 sigma
   * - 7 (S = 8)
     - clamp_bound_mismatch
     - 1.0489
     - 0.0089
     - 1.0757
     - 1.0772
     - 1.0615
   * - 5 (S = 6)
     - clamp_bound_mismatch_s6
     - 1.0299
     - 0.0093
     - 1.0578
     - 1.0592
     - 1.0506
   * - 3 (S = 4)
     - clamp_bound_mismatch_s4
     - 1.0139
     - 0.0092
     - 1.0415
     - 1.0474
     - 1.0293

The bound holds at 3 sigma at excess 3 only. At excess 7 and 5 the upper clamp is the worse one.
The upper and lower columns are taken over the same 40 samples from each case's own peak in the
run logs. The largest sample reads 1.0677 at excess 7, 1.0450 at excess 5 and 1.0417 at
excess 3.

Comparison with a hand calculation
----------------------------------

The checks below use the tt run at 27 C of the tables above unless they say otherwise.

Ramp rate before the clamp acts. With the drive at (1 + 7) Iunit and x between 0.25 and 0.5, the
state moves at (8 - x) Iunit / (C VFS) in x per second, where C is all the capacitance on X. The
drawn Cx is 70 fF (about 71 fF with its edge). The eight rppd segments of Rx carry about 44 fF to
the substrate by the kit's model, of which about a third loads X while the ramp is slower than Rx's
own RC of about 1 ns. The devices on X add about 35 fF, mostly the lower clamp's hv NMOS gate (about
15 fF), the emitter of its follower and the base of the upper sense device. That gives about 121 fF,
and with Iunit = 1.503 uA at x = 0.375 a rate of 7.625 x 1.503 uA / (121 fF x 0.35 V) = 0.271 per
ns. The bench read ramp_x_per_ns = 0.2546, 6 % lower, with the sign of the drive. The replica of Rx
that makes the drive rounds the step by about a nanosecond and lowers the early rate. The tau bench
of the cell must settle what tau is.

Static overshoot from the clamp's transconductance. The upper clamp sank 7.32 uA at x = 1.00 and
14.09 uA at x = 1.02, so its transconductance there is 6.77 uA / (0.02 x 0.35 V) = 0.97 mS. At
excess 7 the clamp must sink (8 - x) Iunit = 10.51 uA once x is near 1, which is 3.19 uA more than
at x = 1.00, so the static x is 1.00 + 3.19 uA / (0.97 mS x 0.35 V) = 1.009. The bench read
settled_abs_x_e7_up = 1.0061. The hand figure is 0.003 higher, because the clamp current grows
faster than linearly between the two points. The residual has not been traced further.

Settled level at excess 1. The drive is 2 Iunit and Rx takes x Iunit, so the clamp carries
(2 - x) Iunit = 1.52 uA once x has settled. The upper clamp sank 9.01 % of Iunit (0.135 uA) at
x = 0.97 and 7.32 uA at x = 1.00. Taking its current as exponential in x between the two, it
reaches 1.52 uA at x = 0.97 + 0.03 ln(1.52 / 0.135) / ln(7.32 / 0.135) = 0.988. The bench read
settled_abs_x_e1_up = 0.9860. The lower clamp sourced 1.534 uA (102.0 % of Iunit) at x = -0.97
and 9.47 uA at x = -1.00. It must source (2 - 0.97) Iunit = 1.548 uA, a little more than at -0.97,
so the same law puts it at abs(x) = 0.97 + 0.03 ln(1.548 / 1.534) / ln(9.47 / 1.534) = 0.970. The
bench read settled_abs_x_e1_down = 0.9687, 0.0014 lower, and that residual has not been traced.

Swing. The swing has no hand figure, so it was compared with the waveform instead, on the runs of
the upper clamp with followers. For each of the nine runs a copy of the deck wrote out x of every
instance, and over the last 10 ns no case moved by more than 0.0026, the excess 1 case driven down
at slow and 125 C as it crept toward its level. Over the last 5 ns that case moved by 0.00018, the
swing that the bench read there. The same case reads the largest swing in the runs above, 0.00016.
The copies were not repeated on the cell as committed.

Iunit. Rx is 233 kOhm, so Iunit is 0.35 V / 233 kOhm = 1.502 uA at tt and 27 C. The replica read
iunit_ua = 1.5031, 0.07 % higher. The segments are sized from a figure of 510.6 Ohm per um of
rppd, and the residual was not traced further.

Leak at x = -0.5 from the lower follower's Vbe. The follower QL7 has its emitter on X and its base
on the gain pair's output dl2. At x = -0.5 the sense pair has switched the gain pair's whole 20 uA
tail into the 15 kOhm load on dl2, so the base sits 0.30 V under VBL. VBL is the bench's VBL
diode, an npn13G2 of the same size at 3 uA, plus 3 uA on 65 kOhm (0.195 V) over VCLL. X sits
0.175 V over VCLL, so the follower's Vbe is the diode's less 0.30 V - 0.195 V + 0.175 V = 0.280 V,
or 0.282 V with both rppd 2.05 % up at 125 C. The bench read follower_vbe_m050_v = 0.2564 V and
vbl_diode_vbe_m050_v = 0.5614 V at tt and 125 C, 0.305 V apart. The extra 23 mV matches 1.5 uA
above the nominal 20 uA in the 15 kOhm load, and an earlier run of the first lower clamp found the
tail at 21.9 uA there. The tail's current was not read in these runs. With the bench's Vbe the
follower carries the diode's current times exp(-0.305 V / (1.018 x 34.3 mV)), where 1.018 is the
emission coefficient of the kit's npn13G2 model. That is 3 uA x 1.6e-4 = 0.48 nA, or 0.033 % of
Iunit (1.474 uA), and the bench read leak_lower_050_pct = 0.0347 %. The nominal bias (0.282 V)
gives 0.93 nA, or 0.063 %. At 27 C the Vbe read 0.3833 V and 0.6945 V, 0.311 V apart, and the same
law gives 0.0015 % against the bench's 0.0014 %, about 21 pA.

Mismatch. A single npn13G2 pair with 10 % area sigma per device gives 3.7 mV of offset (one
sigma), 0.011 of x, at the sense pair of either clamp. The 40 samples spread the peak by a sigma of
0.0082 to 0.0119 of x over the three excesses and the two clamps.
