Clamp bench
===========

The clamp bench drives the state node ``frcnn_state`` past either bound and reads how far x goes,
how much the clamps leak inside the range, what they draw and the largest Vce of their HBTs.
Three decks are written by ``benches/clamp_decks.py`` (``make decks``):

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - deck
     - what it runs
   * - ``clamp.sp``
     - excess 7 from x = 0 and from x = 0.9, both signs, the leak instances and the supply
       instance. This is the short form that CI runs at the three corners and at -40 C, 27 C and
       125 C (rows clamp_bound, clamp_leak, clamp_leak_097, clamp_vce and clamp_supply).
   * - ``clamp_full.sp``
     - excess 1, 3, 5 and 7 from x = 0 and 0.9, both signs, with the same leak and supply
       instances, for the datasheet, at tt only. It prints peak_abs_x_e1 to peak_abs_x_e7 as well, and the stretch row
       clamp_bound_range holds excess 5 at tt.
   * - ``clamp_mc.sp``
     - excess 7 from x = 0, both signs, for the 40 mismatch samples at tt (row
       clamp_bound_mismatch).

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

The leak instances hold X with a voltage source at x = 0.5, +-0.9, +-0.97, +-1.0 and +-1.02. Rx
carries x Iunit, and Iunit is read at x = 0.5, where both clamps are off. The clamp current at a
level is the source current less x Iunit. The supply instance holds X at x = 0 and has a VCLL of
its own, so that the current that its VBL line passes into the node is the VBL reference current
less the current into VCLL.

Vce is read from 20 ns on, after the bench's power-up, on every npn13G2 of every instance.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - meaning
   * - peak_abs_x
     - the largest abs(x) after the release, over every bound instance
   * - leak_upper_090_pct, leak_lower_090_pct, leak_090_pct
     - each clamp's current at abs(x) = 0.9 in % of Iunit, and the larger of the two
   * - leak_upper_097_pct, leak_lower_097_pct, leak_097_pct
     - the same at abs(x) = 0.97
   * - clamp_upper_100_ua, clamp_upper_102_ua, and the lower ones
     - each clamp's current at abs(x) = 1.0 and 1.02, for the static check below
   * - settled_upper_x, settled_lower_x
     - x at the end of the excess 7 run from x = 0, 25 ns after the step
   * - ramp_x_per_ns
     - the rate of x between 0.25 and 0.5 on the upward excess 7 run
   * - idd_upper_ua, idd_lower_ua, idd_ua
     - each clamp's supply current at x = 0 (VPU, and VPL with the VBL line), and their sum
   * - vce_upper_max_v, vce_lower_max_v, vce_max_v
     - the largest Vce of each clamp's HBTs, and of both
   * - iunit_ua
     - Iunit as read at x = 0.5

The deck's arithmetic (peak, leak, supply and Vce over both orders of which clamp is worse) is run
in ngspice on chosen values by ``tests/test_state_node.py``, which also fails when an npn13G2 of the
state node has no Vce probe in the deck.

Comparison with a hand calculation
----------------------------------

The figures here are from the run of ``signoff run signoff/frcnn_cell.toml`` that the clamp study
quotes, at tt and 27 C.

Ramp rate before the clamp acts. With the drive at (1 + 7) Iunit and x between 0.25 and 0.5, the
state moves at (8 - x) Iunit / (C VFS) in x per second, where C is all the capacitance on X. The
drawn Cx is 96 fF (97 fF with its edge). The eight rppd segments of Rx carry about 44 fF to the
substrate by the kit's model, of which about a third loads X while the ramp is slower than Rx's own
RC of about 1 ns. The devices on X add about 35 fF, mostly the lower clamp's hv NMOS gate (about
15 fF), the emitter of its follower and the base of the upper sense device. That gives about
147 fF, and at x = 0.375 a rate of 7.625 x 1.5 uA / (147 fF x 0.35 V) = 0.222 per ns. The bench
read ramp_x_per_ns = 0.2135, 4 % lower, with the sign of the drive. An earlier form of the bench
that stepped an ideal 12 uA into X read 0.2395 at the same corner, which puts 137 fF on X; the
replica of Rx that now makes the drive rounds the step by about a nanosecond and lowers the early
rate. The tau bench of the cell must settle what tau is.

Static overshoot from the clamp's transconductance. The upper clamp sank 6.77 uA at x = 1.00 and
12.93 uA at x = 1.02, so its transconductance there is 6.16 uA / (0.02 x 0.35 V) = 0.88 mS. At
excess 7 the clamp must sink about 7 Iunit = 10.5 uA once x is near 1, which is 3.73 uA more than
at x = 1.00, so the static x is 1.00 + 3.73 uA / (0.88 mS x 0.35 V) = 1.012. The bench read
settled_upper_x = 1.0085, 25 ns after the step. The hand figure is 0.0036 higher, because the clamp
current grows faster than linearly between the two points. The residual has not been traced
further. Both say that the static part is about a quarter of the upper peak of 1.037, so the rest
is dynamic.
