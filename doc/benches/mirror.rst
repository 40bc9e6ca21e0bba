Mirror bench
============

The mirror bench (``benches/mirror.sp``) measures the copying error of the two 1:2:2 common-centroid
mirrors that the library draws with ``hasmir prim mirror --ratio 1:2:2 --centroid --dummies 1``, one
of sg13_hv_nmos and one of sg13_hv_pmos units (2 um by 2 um each). The input branch D0 is
diode-connected and fed 5 uA, one unit's share. Each output is held at the input's drain voltage by a
controlled source, and a 0 V source in series reads its current. For every output the bench prints

.. math::

   e_k = 100 \left( \frac{I_{D_k}}{2 \cdot 5\ \mu\text{A}} - 1 \right) \%

as ``hvn_error_d1_pct`` and so on, and ``ratio_error_pct`` is the larger magnitude of the two errors
of each mirror. It is printed once per mirror, and the row mirror_ratio holds both to 1 % at the three
corners of the primitive library, on the extracted layouts. Both mirrors are extracted with wire
resistance (``parasitics = "rc"``), because the resistance of the source bus is the one systematic
error left when every drain sits at the same voltage.

Expected error
--------------

The branches are made of equal unit fingers, so the width ratio is exactly 2 and the gate and source
of every unit are common. With equal drain voltages the output current differs from twice the input
only through the voltage drop along the source bus. The source bus is a Metal2 strip 0.5 um wide
and about 25 um long, some 50 squares. At roughly 0.1 ohm per square, a unit at the far end sees at
most a few ohms to the source port, which with 25 uA in the bus is well under 0.1 mV. With
gm/Id = 2/Vov and Vov near 0.3 V, that is an error below 0.07 %. The extracted run gave at most
0.006 % (below), well inside this bound.

The drain voltage matters more. An output held dV above the input's drain carries
:math:`g_{ds} \, dV / I_D` more current. The mirror is only as good as the circuit that holds its
outputs at the input's drain voltage, so the output error of a summing mirror in the cell comes from
its cascodes, not from this primitive.

Comparison with the runs
------------------------

``signoff sim signoff/prims.toml mirror`` on the extracted mirrors gave these errors (in %):

.. list-table::
   :header-rows: 1

   * - corner
     - hvn D1
     - hvn D2
     - hvp D1
     - hvp D2
   * - tt
     - -0.0028
     - -0.0052
     - -0.0018
     - -0.0033
   * - slow
     - -0.0023
     - -0.0042
     - -0.0015
     - -0.0027
   * - fast
     - -0.0032
     - -0.0060
     - -0.0020
     - -0.0038

The D2 units sit at the ends of the row, furthest along the source bus, and show the larger error.
The gate voltages at tt were 0.918 V (hv NMOS) and 1.236 V (hv PMOS).

``tests/test_mirror_bench.py`` holds the bench's scale and sense on the schematic at tt:

- With the D1 units 5 % wide and the D2 units 2 % wide, the bench read 4.82 % and 1.93 %. The hand
  values are 5 % and 2 %, less a small narrow-width effect, and ``ratio_error_pct`` took the larger.
  The test runs the widths in both orders.
- A D2 branch of 5 % narrower PMOS units reads about -5 %, and ``ratio_error_pct`` gives its size.
- With D1 held 0.3 V above the input's drain, the bench read 1.15 %. A second deck runs one unit
  alone at the same gate voltage and raises its drain by 0.3 V, and the test requires the two to
  agree within 10 %. An output 0.26 V off the input's drain voltage therefore uses the whole 1 %.
- With one output's series source removed, the bench prints no ``ratio_error_pct`` for that mirror.
