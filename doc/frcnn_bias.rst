Bias block
==========

The bias block serves one row of cells. This first part makes the currents that set a weight's scale, a = Iw m / Iunit:
Iunit, the predistorter tail unit on VBI0 and one weight tail unit on BW at a fixed code. Every one of them is a
voltage across an rppd replica of Rx or RD, so the rppd spread drops out of a, and the temperature shape comes from
the voltages alone.

Reference
---------

The core is a current-mode bandgap. An amplifier holds the collectors of one npn13G2 (QC1) and of eight in parallel
(QCN1 to QCN8, under R1 = 30 kOhm) at the same voltage, and an rppd R2 of 400 kOhm hangs across each side. Every core
PMOS therefore carries Vbe / R2 + VT ln 8 / R1. Two such copies into R3 (67.4 kOhm) give VFS, less the PTAT current
that is taken from VFS through R_S, so VFS = R3 (2 Vbe / R2 + VT ln 8 / R1). R2 is sized so that the slope of 2 Vbe /
R2 (about -2.55 mV/K over R2) cancels that of the PTAT term (0.18 mV/K over R1).

QL3 copies QC1, whose current is the core's Delta Vbe over R1, and draws it from VFS through R_S. The node under R_S
is VRD = VFS - (R_S / R1) Delta Vbe, and the step must be the predistorter's term, 2 atanh(0.6) VT = VT ln 4 =
1.386 VT. With an ideal Delta Vbe of VT ln 8 this needs R_S / R1 = 2/3. The kit's npn13G2 pair at 1.8 uA and 0.23 uA
a device gives a Delta Vbe 2.4 % above VT ln 8 at 27 C (55.08 mV against 53.79 mV), so R_S is trimmed from 20 kOhm
to 19.62 kOhm. R_S is two segments of 9.81 kOhm and R1 three of 10 kOhm, all of the same rppd width, so the ratio
holds over the sheet resistance's spread. QL3's collector sits about 0.35 V below its base at 27 C, and at most
0.44 V below it at -40 C, where the base-collector junction is still far from conducting.

Hand check at 27 C: VT = 25.865 mV, and the step must be 1.386 x 25.865 mV = 35.86 mV. The core's Delta Vbe of
55.08 mV over R1 = 30 kOhm is 1.836 uA, QL3 carries 0.2 % less than QC1, and 1.833 uA x 19.62 kOhm = 35.96 mV. The
bench reads 35.87 mV at tt. A factor of 2 in either resistor or a wrong sign would move VRD by 36 mV or more.

The step still has a temperature slope of its own. At tt it is 0.9 % under VT ln 4 at -40 C and 1.5 % over it at
125 C, because Delta Vbe rises faster than VT.

The core has a state with no current. While the core PMOS copy MS2 carries nothing, MS5 pulls node ss high and MS1
pulls the core PMOS gates down, and once the core runs, MS3 and MS4 pull ss to ground and MS1 is off. The amplifiers'
tails run on VBP, a PMOS diode on 800 kOhm of rppd, which has no off state. The core amplifier drives five PMOS gates
and has a 2 pF Miller capacitor, which keeps it out of a start-up limit cycle (see Stability below).

Unit currents
-------------

Two stages, each a two-stage amplifier with a PMOS input pair and an NMOS follower, force VFS across a replica of Rx
(233 kOhm, 8 segments) and VRD across a replica of RD (104.7 kOhm, 4 segments). Their drains feed PMOS mirrors of six
fingers.

.. list-table::
   :header-rows: 1

   * - line
     - made as
     - value at tt and 27 C
   * - IUNIT
     - VFS / Rx, six fingers out of six
     - 1.51 uA
   * - VBI0
     - (VFS - VT ln 4) / RD, five fingers out of six into a predistorter tail unit (10 um by 5 um)
     - 2.58 uA a unit
   * - BW
     - Iunit x 5/6, then code/8 of it through an NMOS mirror of eight fingers, into a tail unit (2 um by 20 um), plus
       the base current of QW1
     - 1.31 uA at code 8

QW1's emitter carries three units of BW (MW7), so its base current, copied by MW9 and MW10, makes each tail
Iw (1 + 3 / beta) as the bench references do. QW1's collector diode is wide and short and its base diode narrow and
long, so that its collector-base junction stays a few tens of mV reverse and its Vce about one Vbe.

Stability
---------

Each of the three loops (the core, the Rx stage and the RD stage) is a two-stage Miller amplifier closed through
devices that add little phase. The core closes through the core PMOS into the two bandgap branches, and each stage
closes through its NMOS follower into the replica. The loop study (``studies/bias/loops.py``, output in
``studies/bias/loops.txt``) breaks each loop at its amplifier's output with Middlebrook's double injection, so the
gate load stays on the amplifier. It runs every loop at tt, slow and fast and at -40, 27 and 125 C with the bench's
loads.

.. list-table::
   :header-rows: 1

   * - loop
     - Miller capacitor
     - loop gain at DC (dB)
     - unity-gain frequency (MHz)
     - phase margin (degrees)
   * - core
     - 2 pF
     - 65.1 to 74.1
     - 0.18 to 0.51
     - 81.1 to 83.8
   * - Rx stage
     - 0.5 pF
     - 86.1 to 92.4
     - 2.13 to 5.29
     - 59.0 to 66.9
   * - RD stage
     - 0.5 pF
     - 85.6 to 92.0
     - 2.01 to 5.06
     - 60.8 to 68.6

The least margin is 59.0 degrees (Rx stage, fast, -40 C). With the stages' first 0.3 pF it was 48.4 degrees there,
which is too close to 45 degrees once the layout adds its own capacitance, so the stages now have 0.5 pF.

Hand check at tt and 27 C, with small-signal values from the study's operating point: the Rx stage's input device has
gm = 16.0 uS, and its follower has gm = 26.0 uS and gmb = 7.0 uS into Rx = 233 kOhm, which gives a follower gain of
6.06 / (1 + 7.69) = 0.70. The unity-gain frequency is then 0.70 x 16.0 uS / (2 pi x 0.3 pF) = 5.9 MHz at 0.3 pF,
against 5.63 MHz read at that size, and 3.5 MHz at 0.5 pF against 3.49 MHz. For the core, a core PMOS (gm = 9.6 uS)
drives ca, which is 14.0 kOhm (1/gm of QC1 at 1.82 uA, beside R2), and cb, which is 40.1 kOhm (R1 plus the eight
devices, beside R2). The amplifier sees the difference, a feedback factor of 9.6 uS x 26.1 kOhm = 0.25, so the
unity-gain frequency is 0.25 x 16.0 uS / (2 pi x 2 pF) = 0.32 MHz against 0.318 MHz read.

The core also has a large-signal failure that the loop gain does not show. With 0.3 pF its margin at tt and -40 C is
still 57 degrees, but the bench's 10 us supply ramp leaves it in a limit cycle near 3 MHz. The gate line then swings
2.5 V, and the start-up switch turns on and off once per cycle. A 1 us ramp and small steps from the operating point
do not start it. At 1 pF the 10 us ramp starts cleanly at tt and fast, -40 C, and the block has 2 pF.

In the study's transient, the block is started by that ramp and then takes a 50 nA step into each loop's held node
and each output line. The run uses a 0.2 ns maximum time step. No step overshoots by more than 0.6 % of its change.
The core settles to 5 % in 0.85 to 2.1 us and the stages in 0.1 to 0.35 us. In the 2 us before the first step, the
core's gate line moves by at most 1.1 mV (slow, 125 C), which is the tail of its settling rather than a ring.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V, ground
   * - IUNIT
     - output
     - Iunit, sourced from VDD
   * - VBI0
     - output
     - gate line of the predistorter tail units
   * - BW
     - output
     - gate line of a neighbour weight's tail units at the code given to ``hasmir cell bias --code`` (default 8)

Figures
-------

The bias_lines bench (see the bias_lines testbench document) runs the block as a ramped transient. The figures below
come from ``signoff sim signoff/frcnn_cell.toml bias_lines --schematic --corner CORNER --at temp=T``, one run for each
corner and temperature, after the trim of R_S and with the stages at 0.5 pF. The row bias_scale holds the drift of a
from its tt, 27 C value (1.0284) to 1 %. VT ln 4 is 27.85, 35.86 and 47.56 mV at -40, 27 and 125 C.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - Iunit (uA)
     - VFS (mV)
     - VFS - VRD (mV)
     - VBI0 unit (uA)
     - BW unit (uA)
     - a
     - drift (%)
   * - tt
     - -40 / 27 / 125 C
     - 1.527 / 1.511 / 1.475
     - 352.8 / 352.2 / 350.7
     - 27.59 / 35.87 / 48.27
     - 2.672 / 2.583 / 2.431
     - 1.316 / 1.306 / 1.282
     - 1.0350 / 1.0284 / 1.0222
     - 0.64 / 0.00 / 0.60
   * - slow
     - -40 / 27 / 125 C
     - 1.389 / 1.372 / 1.339
     - 352.7 / 351.9 / 350.1
     - 27.56 / 35.78 / 48.07
     - 2.437 / 2.361 / 2.230
     - 1.197 / 1.193 / 1.176
     - 1.0326 / 1.0269 / 1.0219
     - 0.40 / 0.15 / 0.63
   * - fast
     - -40 / 27 / 125 C
     - 1.698 / 1.680 / 1.641
     - 353.1 / 352.7 / 351.3
     - 27.61 / 35.92 / 48.39
     - 2.964 / 2.862 / 2.688
     - 1.466 / 1.452 / 1.420
     - 1.0382 / 1.0312 / 1.0246
     - 0.95 / 0.27 / 0.37

The step is within 0.5 % of VT ln 4 at 27 C at every corner (+0.03 % at tt, -0.23 % at slow, +0.17 % at fast).
bias_scale is met at all nine points, with 0.95 % at fast and -40 C, so the trim did not widen the margin. Before the
trim, a read 1.0364 / 1.0302 / 1.0247 at tt, and the largest drift was 0.92 % at the same point. The trim moved a
down by about 0.17 % at every point and left its slope. At tt, a falls 1.25 % from -40 C to 125 C while Iw / Iunit
rises 0.9 %, so the pair's swing for a given tail falls about 2.1 % over the range. Over the same range, the step's
error against VT ln 4 rises by 2.4 %. The drift therefore follows the step's own temperature slope and not its
level, and a trim of a resistor ratio can't remove it. A correction of that slope is not tried here.

The scale a itself sits 2 % to 4 % above 1 at every point, and bias_scale does not limit that level. In a DC run of
two whole cells on the block's operating-point VBI0 and BW, which is not one of the committed benches, the weights
read about 3 % high as well, so the offset is the block's own and not an effect of the bench's fragment. Its cause
has not been traced, and weight_error fails with the block's lines (Figures, in the cell document).

Not built yet
-------------

VMID, VCLH, VCLL, VPD, VCN, VCP, VCM, the clamp bias, the boundary lines, the weight DACs and the start-up bench are not
built. No committed cell bench runs from the block yet, and the block's supply current (about 63 uA at tt and 27 C in an
operating point) is not in the supply row. The bench holds no mismatch run.
