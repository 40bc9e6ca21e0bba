The frcnn cell
==============

The frcnn cell is one neuron of a full-range cellular neural network. Its state x is the voltage on
the state node X, V(X) = VMID + x VFS, and every term of the state equation

.. math::

   \tau \dot x = -x + \sum a_{kl} y_{kl} + \sum b_{kl} u_{kl} + z, \qquad y = x,

is a current into X in units of Iunit, with tau = Rx Cx. The leak -x is the current through Rx to
VMID, each template weight is a current steered into X, and two active clamps hold x at the
full-range bound of +-1. ``hasmir cell frcnn --weights 3x3`` writes the cell's schematic
(``frcnn_cell``) from the Python description in ``hasmir/cell``, one file per sub-block. The cell
has no layout yet, so every row of its specification is judged on the schematic for now.

Levels
------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - where it comes from
   * - VDD
     - 3.3 V, 3.0 V to 3.6 V
     - supply, every MOS device is sg13_hv
   * - VMID
     - 1.50 V
     - x = 0
   * - VFS
     - 0.35 V
     - one unit of x, set by the predistorter's Vce window
   * - VCLH, VCLL
     - 1.85 V, 1.15 V
     - x = +1 and -1, the clamp references
   * - VPD
     - 2.22 V
     - VMID + 0.72 V, the predistorter diode rail, also the clamp rails in the cell
   * - Iunit
     - 1.5 uA
     - VFS / Rx
   * - Rx
     - 233 kOhm
     - eight rppd segments from X to VMID
   * - Cx
     - 70 fF drawn
     - cap_cmim; the devices on X bring the rest
   * - I0
     - 10 uA
     - predistorter tail, two halves of 5 uA
   * - RD
     - 104.7 kOhm
     - from VFS = m I0 RD / 2 + 2 VT atanh(m) with m = 0.6 at 27 C
   * - Iw
     - 2.5 uA per unit of weight
     - Iunit / m

Sub-blocks
----------

**State node** (``state_node.py``). Rx, Cx, the LOAD switch (an hv transmission gate that sets the
initial state from XIN) and the two clamps of the clamp study. The clamp rails VPU and VPL of the
state node are VPD in the cell, and the lower clamp's line VBL is a port of its own, one Vbe over
VCLL, until the bias block makes it.

**Predistorters** (``predistorter.py``). Each is an npn13G2 pair, two instances a side, with its
input (X, or U for the input predistorter) and VMID on the bases, split tail halves on VBI0 and RD
between the emitters. The collectors feed diode-connected npn13G2 from VPD, whose emitters are the
lines YP and YN (UP and UN). The input side's collector feeds YN, so YP rises with x. A sender's
lines carry the base currents of every weight that reads them, which compresses m by about
2 T / (beta I0) for a tail sum T. We chose the plan's second way out, an I0 large enough against
the fan-out: with I0 = 10 uA and beta near 250 (wcs, 125 C) the compression at S = 8 (T = 20 uA) is
about 1.6 %, against 6.4 % with the 2.5 uA of the first plan. It costs 15 uA of VPD current over
the plan's budget.

**Weights** (``weight.py``). Each of the 19 weights (A00 to A22, B00 to B22 and Z) is an npn13G2
pair on its sender's lines, a tail of hv NMOS unit devices (2 um by 20 um) on its line BW_name, and
a sign switch of four hv NMOS with its own inverter on SG_name. A unit carries at most a weight of
1, so the centre weights A11, B11 and Z have four units and the neighbours two. All units of a
weight sit on its one tail line, as the plan's port table has one line per weight, and the bias
block's DAC sets the line from a diode-connected copy of the same units. SG_name high sends the P
side's collector to SN, which sources into X, so a high sign line is a positive weight.

**Summing stage** (``summing.py``). hv NMOS cascodes on VCN (32 um by 1 um) hold SP and SN, so
that every weight pair sees Vce = VFS + Vbe. SN's cascoded hv PMOS mirror sources I_SN into X, and
SP's feeds a cascoded hv NMOS mirror that sinks I_SP from X. A side carries from 2.5 uA to about
22 uA at S = 8, so the mirrors are wide for a low Vdsat at the top of that range: PMOS mirror
devices 48 um by 1 um under 16 um by 1 um cascodes, NMOS mirror devices 24 um by 1 um under
16 um by 2 um cascodes. The NMOS cascodes are 2 um long because at 0.5 um the difference in Vgs
between the diode-side and output cascodes alone moved the SP path's gain by 0.4 %. One predistorter
tail unit on VBI0 sinks about 2.5 uA from each of SP and SN. Without it a side that carries only a
weight of 1/8 left its cascode at 0.16 uA, and that weight lagged its input with a time constant
near 75 ns. The stage draws twice the sum of the tails, plus the two keep-alive units, whatever the
states.

Bias lines in the benches
-------------------------

The bias block's first part, which makes Iunit, VBI0 and BW, is built (Bias block document), but
no cell bench runs from it yet. The benches make every line from a kit reference device fed by a
bench current (``benches/cell_bench.py``): each tail line from a diode-connected tail unit
whose current is made across a replica of Rx at the corner, with the base current of an npn13G2
replica added so that the tail tracks beta (Weight bench, Tail references), VBI0 from a unit whose current is made
across a replica of RD with the VT term of the predistorter equation, VCN from an npn diode on VPD,
VFS across a replica of Rx and a diode-connected cascode, VCP and VCM each from a diode of the
cascode's length stacked on a device in triode that shares its gate, and ZP and ZN from a predistorter of the cell's own kind with its
input at VCLH. No bias line is a fixed voltage chosen for the bench. With the block's own VBI0 and
BW in place of these references, weight_error fails (Figures below).

The kit's HBT models make ngspice's DC operating point fail on the cell, so every bench of the cell
is a transient from ramped sources with ``uic``, read once it has settled.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - VDD, VSS
     - supply
     - 3.3 V, ground
   * - VPD
     - supply
     - predistorter diode rail and clamp rails
   * - VMID, VCLH, VCLL
     - input
     - x = 0, +1 and -1 references
   * - X
     - output
     - state node
   * - XIN
     - input
     - initial state
   * - LOAD
     - logic input, VSS to VDD
     - load switch, high connects XIN to X
   * - U
     - input
     - the cell's input u as a voltage
   * - YP, YN, UP, UN
     - output
     - predistorted state and input, to the neighbours
   * - YP_N .. UN_NW
     - input
     - the eight neighbours' lines, for N, NE, E, SE, S, SW, W and NW
   * - ZP, ZN
     - input
     - the fixed +1 lines for z
   * - BW_A00 .. BW_B22, BW_Z
     - input
     - tail gate lines, one per weight
   * - SG_A00 .. SG_B22, SG_Z
     - logic input, VSS to VDD
     - sign lines, one per weight, high for a positive weight
   * - VBI0, VCN, VCP, VCM, VBCL, VBL
     - input
     - predistorter tail, cascode, clamp tail and lower clamp lines

Each sign switch passes the weight pair's collector currents through hv NMOS devices whose sources
sit at the collector level, and has its own inverter on VDD. The load switch is an hv transmission
gate with the same kind of inverter. SG_name and LOAD must therefore swing from VSS to VDD, and
1.2 V core logic needs a level shifter to drive them. A sign line at 1.2 V leaves the straight
devices off while the inverter turns the crossed ones on, so a sign line driven straight from
1.2 V logic gives a negative weight at both of its levels.

Weight positions follow the template: A11 is the self-feedback, A01 reads the neighbour to the north
and A10 the one to the west, and so on.

Figures
-------

The figures below are from one ``signoff run signoff/frcnn_cell.toml`` on the cell as committed,
which runs every bench below at each corner.
The benches and their hand comparisons are in their own documents.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - state
   * - weight_error (% FS)
     - 3
     - 1.90
     - 2.31
     - 2.20
     - met on the schematic with the benches' reference lines; failing with the bias block's lines
       at fast, and at tt for 1/8 and for B11
   * - weight_mismatch (%)
     - 5
     - 8.35
     -
     -
     - missed, mean + 3 sigma over 40 samples at tt
   * - tau (ns)
     - 20 to 40
     - 31.1
     - 36.6
     - 26.3
     - met on the schematic
   * - supply (uA)
     - 150
     - 177.8
     - 167.9
     - 189.4
     - missed, the clamps take about 100 uA
   * - vce (V)
     - 1.4
     - 1.09
     - 1.09
     - 1.28
     - met on the schematic
   * - vce at -40 C (V)
     - 1.4
     - 1.29
     - 1.26
     - 1.28
     - met, the sender's off z pair the largest
   * - vce at 125 C (V)
     - 1.4
     - 1.09
     - 1.09
     - 1.09
     - met
   * - state_bound (abs(x))
     - 1.05
     - 1.021
     - 1.015
     - 1.024
     - met on the schematic

weight_error fails with the bias block's lines because the block's scale a is 1.028 at tt and 27 C
(bias_lines, Bias block document), and the row bias_scale limits only its drift from that value.

The supply figure is at S = 8 (A11 = 4, z = +-4) with the state at the bound, and counts the cell's
VDD, VPD and VBL currents. It leaves out the bias block's share, which the plan puts at 5 uA. The
supply bench's document splits it by part (Supply bench, Where the current goes).

Programming range
-----------------

The range S is the largest sum of weight magnitudes that the cell holds at its bound. The plan
asks for the largest of 8, 6 and 4 at which the bound holds over 3 sigma of mismatch within
150 uA. Two runs decide it, ``signoff sim signoff/frcnn_cell.toml clamp_mc --schematic --corner tt
--samples 40`` for the bound and ``signoff sim signoff/frcnn_cell.toml supply --schematic --corner
C`` at each corner for the supply, both on the cell as committed.

.. list-table::
   :header-rows: 1

   * - S
     - excess
     - peak abs(x), mean + 3 sigma of 40 samples
     - supply at tt / slow / fast, uA
   * - 8
     - 7
     - 1.076
     - 177.8 / 167.9 / 189.4
   * - 6
     - 5
     - 1.058
     - 164.7 / 156.2 / 174.8
   * - 4
     - 3
     - 1.042
     - 151.7 / 144.6 / 160.2

The bound holds over mismatch at S = 4 only. At S = 6 the upper clamp's 3 sigma peak is 1.059 and
the lower clamp's 1.051, so moving the upper threshold alone would not bring it in, and the lower
one has no room, since its settled level at slow and 125 C is 0.9506 against clamp_level's 0.95. No
range holds within 150 uA at every corner, since the clamps draw about 100 uA at every range. S = 4
is met at slow and missed by 1.7 uA at tt and 10.2 uA at fast, so no range is stated yet and the
datasheet will state none until the supply row is met. The drive_limit and drive_limit_low cases
stay in tests/cases at S = 8, where they meet the bound without mismatch on the whole cell. The
supply falls by 13 uA from S = 8 to 6 at tt and by the same again to 4, against 2 x 2 x 1.5 uA / 0.6
= 10 uA of tails and 3 uA less excess drive through the lower follower for each step of 2.

Several sizes moved from the plan while these benches were brought up:

- Cx is drawn at 70 fF. The wider summing stage adds about 14 fF on X, and with 81 fF the tau
  bench read 39.8 ns at slow.
- The summing stage was resized for 2.5 uA to 22 uA a side (the sub-block description above), and
  VCP and VCM come from stacked references. With the earlier 4 um by 1 um and 2 um by 1 um mirrors
  the stack bench found them out of saturation by 0.75 V to 1.37 V at S = 8.
- The predistorter's tail units are 10 um by 5 um instead of 2 um by 20 um. The long unit needed
  about 0.75 V of drain at 2.5 uA, and at x = -1 the input side's emitter sits near 0.3 V when
  cold, so the weights read 2 % to 4 % high at x = -1 at the fast corner.

Open points of the cell, each on the pending list or in the design review table:

- The tail references add base current so that the weights hold 3 % FS at 125 C, and the bias
  block's BW line adds the same share. The compression of the senders' lines by their fan-out is
  left.
- The upper clamp has no followers, so every HBT of the state node stays at or under 1.19 V. Its
  sense device QU2 saturates while the clamp is off at slow and 125 C.
- The mirror cascodes MNM3 and MPP3 are up to 0.03 V short of saturation at 125 C at the fast corner.
- The clamps draw about 100 uA of the 150 uA, which keeps the supply row out of reach at every
  range (Programming range above) until the shared clamp bias is built.
- The lower clamp sources 18 % to 19 % of Iunit at x = -0.9 at 125 C, and its gain pair QL2
  saturates at 125 C (Full-range clamp study, First attempts at the rebuilt clamp).

The bound bench also found that the self-feedback A11 reaches X several nanoseconds late, so that
x ramps towards the bound 23 % to 37 % slower than (drive - x) / tau, and 46 % slower for two_cell
at slow, where the lower clamp's leak at 125 C adds to it (Bound bench, Comparison with a hand
calculation). Its path has not been traced.
