Pair bench
==========

The pair bench (``benches/pair.sp``) measures the input offset of the matched npn13G2 pair that the
library draws for ``hasmir prim hbt-pair --emitters 4 --pattern ABBA``. Each side of the pair is
diode-connected and fed 10 uA, with the emitters and the substrate at ground, and the bench prints
``dvbe_mv``, the base-emitter voltage of side A minus that of side B. The row pair_offset holds the
3 sigma spread of this figure, over 40 fixed-seed mismatch samples at the typical corner, to 10 mV.

The bench runs on the nwell-ringed pair, which the pair_offset row holds. The ptap-ringed pair has
the same devices and wiring inside its ring, and the ring has no part in the offset.

Expected spread
---------------

The kit's HBT mismatch library gives every npn13G2 instance its own area factor, normal with mean 1 and
a sigma of 0.1, whatever its Nx. The saturation current scales with that factor. Side A is two
instances in parallel carrying 10 uA together, so

.. math::

   V_{BE,A} - V_{BE,B} = V_T \ln \frac{a_3 + a_4}{a_1 + a_2}

where :math:`a_1, a_2` are the area factors of side A and :math:`a_3, a_4` those of side B. The sum of
two factors has a relative sigma of :math:`0.1/\sqrt 2`, and the ratio of two independent sums has
:math:`\sqrt 2` times that, so the relative sigma is 0.1 and

.. math::

   \sigma(\Delta V_{BE}) = 0.1\,V_T = 2.59\ \text{mV at } 27\,^\circ\text{C}, \qquad 3\sigma = 7.76\ \text{mV}.

Base currents and emitter resistance change this by far less than 1 % at 5 uA per instance. With 40
samples, the estimate of sigma itself scatters by about 11 % (one sigma), and the mean by 0.4 mV.
With four instances per side the same calculation gives 5.5 mV, which is the way to more margin.

Comparison with the run
-----------------------

``signoff run signoff/prims.toml`` on the extracted nwell pair, 40 samples at tt, gave the 3 sigma
interval of ``dvbe_mv`` as -6.86 mV to 8.67 mV. That is a mean of 0.91 mV and a sigma of 2.59 mV,
against 2.59 mV from the calculation above. The figure judged by the row is the upper end, 8.67 mV,
which meets the 10 mV limit.

The sign and the unit of the printed figure are held by ``tests/test_pair_bench.py``. It runs the
deck on the schematic with side B at twice the emitter area (Nx=2), where the calculation gives
VT ln 2 = 17.9 mV at 27 C, and it read 18.4 mV.
