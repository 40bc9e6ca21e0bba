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

QL3 copies QC1, whose current is VT ln 8 / R1, and draws it from VFS through R_S = 20 kOhm. The node under R_S is
VRD = VFS - (R_S / R1) VT ln 8. With R_S / R1 = 2/3 this is VFS - VT ln 4, and since 2 atanh(0.6) = ln 4 it is exactly
the predistorter's term, 1.386 VT. Both R1 and R_S are whole 10 kOhm segments of rppd, so the ratio holds over the
process. QL3's collector sits about 0.35 V below its base, which is far from saturation at every temperature.

Hand check at 27 C: VT = 25.87 mV, so VT ln 8 / R1 = 53.8 mV / 30 kOhm = 1.79 uA, and the PTAT step is 1.79 uA x
20 kOhm = 35.9 mV against 1.386 VT = 35.9 mV. A factor of 2 in either resistor or a wrong sign would move VRD by 36 mV
or more, well outside what the runs below read.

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
come from ``signoff sim signoff/frcnn_cell.toml bias_lines --schematic --corner CORNER --at temp=-40,27,125`` at the
three corners. The row bias_scale holds the drift of a from its tt, 27 C value (1.0302) to 1 %.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - Iunit (uA)
     - VFS (mV)
     - VBI0 unit (uA)
     - BW unit (uA)
     - a
     - drift (%)
   * - tt
     - -40 / 27 / 125 C
     - 1.527 / 1.511 / 1.475
     - 352.8 / 352.2 / 350.7
     - 2.667 / 2.577 / 2.424
     - 1.316 / 1.306 / 1.282
     - 1.0364 / 1.0302 / 1.0247
     - 0.60 / 0.00 / 0.53
   * - slow
     - -40 / 27 / 125 C
     - 1.389 / 1.372 / 1.339
     - 352.7 / 351.9 / 350.1
     - 2.433 / 2.356 / 2.224
     - 1.197 / 1.193 / 1.176
     - 1.0340 / 1.0287 / 1.0244
     - 0.37 / 0.15 / 0.57
   * - fast
     - -40 / 27 / 125 C
     - 1.698 / 1.680 / 1.641
     - 353.1 / 352.7 / 351.3
     - 2.960 / 2.856 / 2.680
     - 1.466 / 1.452 / 1.420
     - 1.0397 / 1.0331 / 1.0271
     - 0.92 / 0.28 / 0.30

bias_scale is met at all nine points, with 0.92 % at fast and -40 C, close to the limit. The PTAT step reads about 2 %
high at 27 C and 3.4 % high at 125 C against VT ln 4 (VFS - VRD of 36.5 mV and 49.2 mV in an operating point of the
block alone), and a falls by about 1.1 % from -40 C to 125 C at each corner. Trimming R_S against R1 is the first thing
to try when the margin is needed. a itself sits 3 % above code / 8, because the fragment has no state node to load
and the beta share over-corrects it there.

Not built yet
-------------

VMID, VCLH, VCLL, VPD, VCN, VCP, VCM, the clamp bias, the boundary lines, the weight DACs and the start-up bench are not
built. No cell bench runs from the block yet, and the block's supply current (about 63 uA at tt and 27 C in an
operating point) is not in the supply row. The bench holds no mismatch run.
