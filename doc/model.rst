Reference model
===============

Every bench of the cell and the row is judged against ``hasmir.model``, a numpy model of the
full-range state equation. With currents in units of Iunit and time in units of tau = Rx Cx, each
cell obeys

.. math::

   \dot x_{ij} = -x_{ij} + \sum_{kl} a_{kl}\, x_{i+k,\,j+l} + \sum_{kl} b_{kl}\, u_{i+k,\,j+l} + z,

where the sums run over the 3 by 3 neighbourhood and the output of a full-range cell is its state.
The model steps this with forward Euler and clamps every state to [-1, 1] after each step, as the
Matlab program of the report on the hardware design of a full-range CNN does (section 3.3, equations
15 and 16). A cell outside the array has the case's boundary value as both state and input.

``simulate(template, initial, inputs, boundary, step, steps)`` returns the trajectory, the settled
states, the settling time and the peak excess. The settling time is the time after which no state is
more than 0.001 from its final value. The peak excess is the largest drive past the bound that a
clamped cell sees, in units of Iunit, which is what the clamp of the circuit must absorb. A case whose
states still move at the last step is refused, and so is a step at or above the stability limit
1 / (abs(a_c - 1) + sum of abs(neighbour weights)). That bound holds every eigenvalue of the linear
part (Gershgorin), so every linear mode of the update decays or grows without overshoot.

``hasmir model CASE.toml`` prints each pattern's settled states, its settling time and peak excess,
and exits 1 when a pattern misses the output that its case expects. ``--basin N`` adds the basin grid
of a 2-cell case.

Cases
-----

The cases in ``tests/cases`` hold one template each with its boundary value, step and patterns. The
benches of the cell and the row run the same files.

.. list-table::
   :header-rows: 1

   * - case
     - template
     - boundary
     - what it holds
   * - ccd_row8
     - a = (1, 2, -1) along the row
     - -1
     - 15 patterns of the 8-cell row with 0 to 4 components
   * - row_excess
     - as ccd_row8
     - -1
     - the pattern -1 +1 +1 -1, where a cell at +1 sees 3 units past the bound
   * - drive_limit, drive_limit_low
     - a_c = 4, z = +4 or -4 (S = 8)
     - 0
     - one cell that reaches the bound with 7 units of excess
   * - noise_removal
     - a = (0 1 0; 1 2 1; 0 1 0), S = 6
     - -1
     - a 6 by 6 image with one flipped pixel inside a block and one outside
   * - two_cell
     - a = (1, 1.5, 1), z = 1
     - 0
     - the 2-cell example of the basin chapters, with its grid sizes

The CCD template is the one of the report's section 3.3 (equation 17), with the self-feedback at 2,
the top of the range 1 to 2 that the report derives there. With 2, every settled drive is an odd
number of units, never zero. The noise-removal template comes from Figure 3 b of the paper on a CMOS
CNN cell for noise removal, whose numbers did not survive the text extraction. We use the averaging
template, whose S of 6 is the figure the plan gives for this case. The 2-cell example is equation 37
of the report's chapter 9.

Comparisons
-----------

The runs below are ``python3 -m pytest tests/test_model.py`` and ``hasmir model`` on each case.

- With 0 outside the row, the model reproduces all ten rows of the report's Table 7 (section 7, a
  6-cell CCD row). With -1 outside, the model and the counting rule (k components settle to +1 at
  cells n, n - 2, ... and -1 elsewhere) agree on all 256 patterns of eight cells. The slowest of them
  settles in 8.05 tau at a step of 0.01 tau and 8.12 tau at 0.02 (ccd_row8 holds a pattern that takes
  7.96 tau).
- Free decay from 0.5 with no weights reaches 0.5 / e after 1 tau to 0.1 %.
- The peak excess is 7 for drive_limit (-1 + 4 + 4) and 3 for row_excess (-1 + 2 + 1 + 1), both as
  the hand sums give.
- In the 2-cell example, the linear region has the saddle (-2/3, -2/3) with its stable direction
  (1, -1), so the boundary between the basins of (1, 1) and (-1, -1) is x1 + x2 = -4/3. The 9 by 9
  grid of the tests falls on the expected side of that line at every point off it.

Basin grid
----------

A grid point is next to the boundary when one of its four grid neighbours settles to another
equilibrium. Such points are left out of the comparison with the circuit and counted. The 7 by 7 grid
runs in CI. It holds the saddle itself as a grid point (B below), which the model keeps at rest.

::

    A = (-1.000, -1.000), B = (-0.667, -0.667), C = (+1.000, +1.000)
    x2      x1 from -1 to +1
    +1.000  CCCCCCC
    +0.667  CCCCCCC
    +0.333  CCCCCCC
    +0.000  cCCCCCC
    -0.333  acCCCCC
    -0.667  abcCCCC
    -1.000  AaacCCC

9 of the 49 points are next to the boundary. The 21 by 21 grid for the datasheet
(``hasmir model tests/cases/two_cell.toml --basin 21``) reaches only the two stable equilibria, and 15
of its 441 points are next to the boundary.
