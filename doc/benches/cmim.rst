MIM array bench
===============

``hasmir prim cmim-array --units 16 --pattern spiral`` draws the cell cmim_array_u16_spiral. It
holds 16 equal cap_cmim units of 6 um by 6 um in a 4 by 4 grid, a ring of 20 dummy units around
them and a ptap ring around everything. The units form four groups of 2, 2, 4 and 8 units, the
binary weights of a 4-bit capacitor DAC. Each group's top plates are joined to its own port, and
all bottom plates form the common plate BOT.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - layer
     - what it reaches
   * - TOP0, TOP1
     - TopMetal1
     - the top plates of two units each
   * - TOP2
     - TopMetal1
     - the top plates of four units
   * - TOP3
     - TopMetal1
     - the top plates of eight units
   * - BOT
     - Metal5
     - every bottom plate, and both plates of every dummy
   * - SUB
     - Metal1
     - the ptap ring

Placement
---------

The units are taken in spiral order from the centre outward. Each unit not yet taken joins the
current group together with its point reflection about the array centre, so every group has the
centre as its centroid and the smallest groups sit in the middle. Seen from above, with the group
numbers:

.. code-block:: text

   3 3 3 3
   2 1 0 2
   2 0 1 2
   3 3 3 3

``--units 4`` gives a 2 by 2 array with TOP0 and TOP1 on the diagonals. Other sizes are refused.
An 8 by 8 grid would put up to four groups in a half row, more than its two channels can carry,
and 8 or 32 units make no square grid.
``--pattern rows`` deals the groups out row by row instead. It is there to show that the centroid
check fails a layout that is not on one centroid.

Unit size
---------

A unit is 6 um by 6 um, which is 54 fF of area and 0.96 fF of edge, 54.96 fF at tt. The wiring of
each unit to its port adds 1.5 fF to 1.8 fF to BOT, and it shrinks little with the unit, because
TopMetal1's 1.64 um width and space set the tracks. At 6 um that is about 3 % of a unit, and what
differs between groups stays under 0.5 %. A 4 um unit (24.6 fF) would roughly double both. A 5 um unit
is avoided, because the kit's PCell draws its top plate 0.02 um past the MIM at that size. The
kit's mismatch model gives a 6 um unit 0.17 % (one sigma).

Routing
-------

Each unit's top plate has a TopMetal1 tab down or up to a track in the channel below or above its
row. The channels are 6.04 um tall, so a track in the middle keeps 1.6 um from the Metal5 on
either side. Each half of a channel carries one group's track, from the middle of the array out
to that group's Metal5 bus beside it. For 16 units there is one such plan, and it is point
symmetric. TOP3 uses the channels next to the dummy rows, TOP0 and TOP1 the channels between rows
1 and 2 and between rows 3 and 4 (counted from the bottom), and TOP2 the middle channel, where its
units above and below share one track. On each side the buses run up past the array, and a
TopMetal1 join over the top links the two buses of a group. The joins are the TOP ports.

The bottom plate is a Metal5 strip along each row, with the rows joined across each channel by a
1 um strap in the middle, where no track runs. The dummies' top plates run outward past their own
MIM and drop to that strip through TopVia1. The PCell's guard parameter stays unset, since guard 1
would make the units cap_rfcmim.

The array has its own ptap ring as SUB, so that the substrate under it is tied next to it and its
substrate capacitance ends on a named port. The block above joins SUB to its quiet ground.

What the wiring adds
~~~~~~~~~~~~~~~~~~~~

Only wiring to BOT changes the weights, since the drivers hold the TOP nets. We work it out with
the extractor's layer coefficients. TopMetal1 over Metal5 has 42.7 aF/um² of area and 65.9 aF/um
of fringe from each edge, and a Metal5 edge has 36.4 aF/um of fringe up onto TopMetal1. Magic
weights a fringe that lands between d1 and d2 from the edge by
(2/π)(atan(0.854 d2) - atan(0.854 d1)), with d in um. Where a MIM lies between, it shields the
Metal5 below it. Two TopMetal1 edges s apart couple with 162.2/(s + 0.343) aF/um.

.. list-table::
   :header-rows: 1
   :widths: 45 40 15

   * - piece
     - reckoning
     - to BOT
   * - top plate edges of each unit to the 0.6 um of Metal5 beyond its MIM
     - 20.2 um x 65.9 aF/um x 0.23
     - 0.31 fF
   * - tab of each unit across that 0.6 um of Metal5
     - area, both edges, and the strip's edge under the tab
     - 0.13 fF
   * - each track beside the strips, 19.0 um on both sides at 1.6 um
     - 2 x (65.9 x 0.091 + 36.4 x 0.181) aF/um, and 3.2 um where no MIM shields
     - 0.58 fF
   * - each track past the dummy plates and tabs at the array's edge
     - 10.1 um at 2.68 um and 4.7 um at 4.38 um, TopMetal1 to TopMetal1
     - 0.70 fF
   * - each of TOP3's tracks along the dummy row
     - 8.4 um more at 2.68 um
     - 0.45 fF
   * - units next to a dummy column (four of TOP2, four of TOP3)
     - 5.04 um at 1.64 um
     - 0.41 fF
   * - TOP3's bus and join, 5 um and 4 um from the bottom plate
     - Metal5 sidewall and TopMetal1 fringe
     - 1.30 fF

Per group this gives the following, against the wiring capacitance between each TOP net and BOT
in the netlist that signoff's pex check extracted. The last column is the extracted capacitance
to SUB, mostly from the buses and joins.

.. list-table::
   :header-rows: 1

   * - group
     - units
     - tracks
     - to BOT, hand, fF
     - to BOT, extracted, fF
     - hand per unit, fF
     - to SUB, extracted, fF
   * - TOP0
     - 2
     - 2
     - 3.44
     - 3.48
     - 1.72
     - 12.4
   * - TOP1
     - 2
     - 2
     - 3.44
     - 3.48
     - 1.72
     - 6.5
   * - TOP2
     - 4
     - 2
     - 5.96
     - 5.99
     - 1.49
     - 6.2
   * - TOP3
     - 8
     - 4
     - 13.38
     - 14.18
     - 1.67
     - 12.3

TOP0 and TOP1 have one track per unit and TOP2 and TOP3 one per two units, which is what sets the
groups apart. TOP3 makes up most of that with its dummy-row tracks and its bus. The capacitance to
SUB, and BOT's own 28 fF to SUB, load the drivers and the common plate but leave the weights alone.

Bench
-----

The deck ``benches/cmim.sp`` holds one copy of the array per group. Each copy has 1 V AC at 1 MHz
on its group's TOP, the other TOP nets and SUB at ground, and BOT returned to ground through a 0 V
source. The source's current gives the group's capacitance to BOT,
:math:`C_k = \mathrm{Im}(I_{BOT}) / (2 \pi f V)`, which is the charge that the group's step puts on
the common plate and so its weight in the DAC. We take TOP0 as the reference, because the
converter counts its steps in LSBs and TOP0 is the LSB group. Group k with :math:`n_k` units reads

.. math::

   e_k = 100 \left( \frac{C_k}{n_k \, C_0 / 2} - 1 \right) \%

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - figure
     - meaning
   * - top0_ff to top3_ff
     - each group's capacitance to BOT, in fF
   * - top0_load_ff to top3_load_ff
     - all that the group's driver sees, BOT, SUB and the other TOP nets, in fF
   * - top1_error_pct to top3_error_pct
     - :math:`e_1` to :math:`e_3`
   * - ratio_error_pct
     - the largest magnitude of the three

Limit
-----

A 4-bit converter on the array resolves one sixteenth of its full scale, one unit. The MSB group
holds eight units, so an error of :math:`e_3` moves its step by :math:`8 e_3` units, and half an LSB
allows 6.25 %. The hand figures above put the wiring error at 0.41 % (TOP2 against TOP0, from
1.49 fF and 1.72 fF per unit on 54.96 fF). We set the row at 1 %. The MSB step is then off by at
most 0.08 LSB, which leaves most of the half LSB to the converter's switches and comparator, and
the limit sits more than twice above the wiring error. A TOP0 track that strayed over the bottom
plate would add about 0.2 fF per um and fail the row after about 6 um. The row holds no mismatch
samples. By the kit's model TOP3 against TOP0 spreads by 0.13 % (one sigma), which the 1 % also
covers.

The row, which is our own and not one of the specification's locked rows:

.. code-block:: toml

   [[spec]]
   name = "cmim_ratio"
   figure = "cmim.ratio_error_pct"
   max = 1
   unit = "%"
   about = "largest group-ratio error of the 16-unit spiral MIM array, each group against its units' share of TOP0"
   cell = "cmim_array_u16_spiral"
   reason = "the array is passive and has no supply, so the deck does not use {vdd}"

Without the reason, signoff refuses the row because the deck never uses {vdd}.

Comparison with the runs
------------------------

``signoff sim`` of the bench on the extracted array (parasitics "c") gave:

.. list-table::
   :header-rows: 1

   * - corner
     - TOP0, fF
     - TOP1, fF
     - TOP2, fF
     - TOP3, fF
     - TOP2 error, %
     - TOP3 error, %
     - ratio_error_pct
   * - tt
     - 113.40
     - 113.40
     - 225.83
     - 453.86
     - -0.425
     - 0.059
     - 0.425
   * - slow
     - 124.24
     - 124.24
     - 247.52
     - 497.24
     - -0.388
     - 0.054
     - 0.388
   * - fast
     - 102.58
     - 102.58
     - 204.19
     - 410.57
     - -0.470
     - 0.065
     - 0.470

TOP1 reads the same as TOP0, since its units and wiring are the mirror image. The slow and fast
corners scale the MIM's area by 1.1 and 0.9 and leave the wiring as it is, so the error grows at
fast. The hand calculation gives ratio_error_pct = 0.41 % from TOP2, against 0.425 % extracted at
tt. For TOP3 it gives -0.08 % against +0.059 %. That error is the difference of two loads that
agree within 0.1 fF per unit, which is finer than the hand figures resolve. The loads at tt were
142.5, 146.7, 255.1 and 479.2 fF, 25 to 33 fF above the weights, of which 6 to 12 fF is substrate
and the rest the other TOP nets.

``tests/test_cmim_bench.py`` runs the deck on the schematic at tt. Equal groups read their units
times 54.96 fF and no error. Units 5 % and 2 % longer in TOP2 and TOP3, in both orders, read the
hand values of 4.96 % and 1.98 %, and ratio_error_pct takes the larger. TOP0's units 5 % longer
make all three errors -4.72 %, and ratio_error_pct gives its size. TOP3's units 0.05 um and
0.07 um longer read 0.83 % and 1.16 %, on either side of the row's limit. With one bottom-plate
source removed the deck prints neither that group's capacitance nor ratio_error_pct.

Extraction with wire resistance was not run. The TopMetal1 tracks have well under an ohm, which
is far from mattering at 1 MHz, and the settling of the DAC belongs to the converter's own bench.
