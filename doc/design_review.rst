Design review
=============

The reviews of the plan read only the requirements and the plan. The first found the eight faults
in the first table. Each was fixed in the plan, and each needs a bench or a test on the built
design before it counts as closed. The second review found the five cases in the second table, all
in parts that are not built yet, so each is written here as a rule that the part must meet when it
is built. The third review ran short decks on the kit's models and found the four faults in the
third table, and the fourth ran decks on the clamp's study model and found the ten in the fourth
table. Until a finding has its covering test or run, it stays on the pending list as
``hasmir:design_review:first_N``, ``second_N``, ``third_N`` or ``fourth_N``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covering test or run
   * - 1
     - The predistorter gain was sized without the 2 VT atanh(m) term, which is about 8 % of the drop
       on RD at 27 C. The modulation m came out 8 % to 14 % low and drifted 5 % from -40 C to 125 C,
       so the weight error row fails hot.
     - serious
     - RD is sized with the VT term, and the weight servo in the bias block sets the reference tail
       from a replica predistorter, weight pair and Rx.
     - The weight bench (``benches/weight.sp``) at the three corners, which are -40 C, 27 C and
       125 C, every weight at 1/8, 1 and its largest, both signs. It runs in the cell's
       configuration on the schematic and meets 3 % FS at every corner (2.31 % at slow) with the
       benches' reference lines, whose tails add base current that tracks beta. With the bias
       block's VBI0 and BW it fails on the schematic at fast, and at tt for 1/8 and for B11. The
       finding stays open until it passes on the extracted cell with the bias block's lines.
   * - 2
     - The voltage stack did not close. The predistorter wanted its output level at 2.24 V or more,
       and the SP cascode stacked into X left no swing at 3.0 V.
     - serious
     - The diodes sit on their own rail VPD = VMID + 0.72 V, VFS is 0.35 V, X sits between two
       cascoded mirror outputs, and VCN comes from a replica stack.
     - The stack bench (``benches/stack.sp``, the vce row's bench), sender and receiver over
       abs(x) <= 1.05 with the weights at S = 8, at the three corners and at -40 C and 125 C on the
       schematic. It runs 3.0 V only at ss and 3.6 V only at ff. Its figures are in the stack
       bench's document, and the finding stays open until it passes on the extracted cell.
   * - 3
     - With every weight at its largest magnitude the summing stage drew 200 uA to 216 uA per cell,
       over the 150 uA limit.
     - serious
     - The programming range limits S, the sum of the absolute weights, to 8, and the summing stage
       draws twice the sum of the tails whatever the states. The budget is 85 uA.
     - The supply bench (``benches/supply.sp``) at S = 8 (A11 = 4, z = +-4), states at +1 and -1,
       at the three corners on the schematic. It misses 150 uA, mostly on the clamps' current, and
       the finding stays open. The 125 C run at 3.6 V stopped on the bench's VBL reference.
   * - 4
     - The clamp was sized at nominal tau with a small excess drive. At tau = 24 ns and an excess of
       7 units, X passes 1.05 before the clamp acts.
     - serious
     - The clamp is sized for an excess of 7 units at tau = 24 ns, responds within 60 ps and has
       15 uA of bias.
     - The bound bench with the drive-limit template at every corner, at the crossings and over 40
       mismatch samples. The bound bench (``benches/bound.sp``, row state_bound) runs every case
       of tests/cases on the whole cell at the three corners and, with the stable lower clamp,
       meets the bound at each of them on the schematic (1.024 at most, at fast). The crossings and
       the mismatch samples are not run. The clamp bench on the state node (``benches/clamp.sp``
       and ``clamp_mc.sp``, rows clamp_bound and clamp_bound_mismatch) holds the clamps to the
       bound at excess 7 at the three corners and three temperatures and over 40 samples. Its
       figures and the attempts are in the clamp study document, and the finding stays open while
       clamp_bound_mismatch misses.
   * - 5
     - The bound was measured on a single cell only, but in a CCD row the excess adds up over
       neighbours. The pattern -1 +1 +1 -1 drives 3 units past the bound.
     - moderate
     - The state_bound and vce rows are measured on the row as well, with a row-excess case in
       tests/cases.
     - The row bound bench with the row-excess case. The case is in tests/cases
       (``row_excess.toml``), where the model gives 3 units of excess, and the row is not built yet.
   * - 6
     - The mismatch budget left out the sending cell's tail halves and the bias block, so its 3 sigma
       figure was optimistic.
     - moderate
     - Tails of 2 um by 20 um, and the Monte Carlo bench holds the bias block and a sending cell.
     - The weight_mismatch row, 40 samples on the extracted cell with its bias block. Not built yet.
   * - 7
     - The area estimate used device sizes instead of PCell boxes. With two pairs per weight and a
       ring per pair, the cell came to about 20000 um2.
     - moderate
     - One pair and one sign switch per weight (38 HBTs), an area table from PCell boxes, and the
       placed weight array is generated first.
     - The area row, and a test that compares the weight array's bounding box with the table. Not
       built yet. The npn13G2 box of 6.7 um by 7.11 um that the table uses is the one that the kit's
       PCell draws for Nx=1, which tests/test_hbt_pair.py checks.
   * - 8
     - The ring check could pass a pair whose ring belonged to a neighbouring pair.
     - moderate
     - The check follows each pair's RING port to its ring, requires it closed around both devices
       and no other pair, and counts the pairs against the netlist.
     - The ring check (``hasmir check ring``) with its tests, among them a pair whose RING label
       sits on its neighbour's ring and two pairs inside one ring, both of which fail. The
       ring_segment_removed fault runs on the lone pairs in ``signoff run signoff/prims.toml``.
       The same fault inside the cell comes with the cell layout, so this finding stays open.

Second review
-------------

Each case below was checked against the plan by calculation, because none of the parts it names is
built yet. Each held. The rule in the last column is what the part must meet, and its bench or test
will be held to its normal limits.

.. list-table::
   :header-rows: 1
   :widths: 4 18 36 42

   * - #
     - Part
     - Case
     - Rule for the part
   * - 1
     - Bias block, weight servo
     - The servo sets its replica's output at x = +1 alone, so it can't tell the replica's offset
       from its gain. Four HBTs of 10 % area sigma shift the replica loop by 0.2 VT (one sigma),
       and tanh(0.693 + 0.1) = 0.66 instead of 0.60. The reference tail drops by about 9 %, and
       every weight of the row with it, near 30 % at 3 sigma against the 5 % limit and the 0.5 %
       budget.
     - The servo alternates its replica's input between x = +1 and x = -1, crosses the replica's
       output in step, and servoes on the average, so that the offset cancels. The replica uses
       several HBT instances per side for what is left. The weight_mismatch run holds the servo's
       own mismatch.
   * - 2
     - Array edge and reference model
     - With y = 0 outside the array and the CCD template A = [1 2 -1], the end cell of a row loaded
       with +1 sees no net drive (1 + 0 - 1 = 0). In the circuit its neighbour sits a little above
       1 in its clamp, so the end cell runs away to -1, and the change can travel along the row
       until the component is gone. The model keeps it, so a match would be luck.
     - The boundary value is part of each template case. For CCD the missing neighbours are tied to
       x = -1 (the ZP and ZN lines crossed) in the row and in the model, which leaves one pixel of
       each component.
   * - 3
     - Weight bench
     - The bench tests weights of +1 and -1 only, but the programming range is 1/8 to 4. A tail
       that saturates at 0.3 V for weight 1 needs 0.6 V at weight 4, and at weight 1/8 its mismatch
       rises from 0.6 % to 1.7 %, which gives 5.7 % at 3 sigma. Both weight rows would still pass.
     - The weight bench, with its mismatch samples, runs every weight at 1/8, at 1 and at its largest
       magnitude, and one case with the other weights on up to S = 8. The stack bench reports each
       tail's Vds margin.
   * - 4
     - Crossed corners
     - Only the shortest bench of each block is run at the crossings, which for the cell is the
       supply bench with an upper limit only. At ss, wcs, 3.0 V and -40 C the weight emitters sit
       lowest; if the tails leave saturation the weights shrink and the supply bench passes more
       easily, although weight_error is missed.
     - At every crossing the weight, bound and vce benches of the cell and one CCD pattern of the row
       are run, each to its normal limits.
   * - 5
     - Bias block, tail DACs
     - A 5-bit magnitude in steps of 1/8 reaches 3.875, not the promised 4. Code 32 either wraps to
       0 or saturates at 3.875, and shifting the codes loses the zero that unused weights need. The
       drive-limit template could then run only with forced tail lines, which hides the fault from
       the bound bench.
     - The DACs of the centre weights and z have a 6-bit magnitude with codes 0 to 32, and the
       benches program every template through the DACs.

Of these, case 2 is followed by the reference model, whose CCD cases use -1 outside the row (see
the reference model's document), and case 3 by the weight bench, whose decks run every weight at
1/8, 1 and its largest magnitude. That bench is not yet in the cell's configuration (see the first
table), and the stack bench, which reports every tail's margin, found the predistorter's tail units
out of saturation at x = -1.05. Both cases stay open until their benches pass on the extracted
cell.

A further finding came from the first sign-off run of the library. The ptap-ringed pair carried two
ports, RING and SUB, on one net, because a ptap ring on the p substrate is the substrate tie, and
signoff's lvs and pex stopped there. That was the design's fault, not the tool's, since signoff asks
for one port on a substrate net. The ptap-ringed pair now has the ports CA CB BA BB EA EB SUB, and
``signoff run signoff/prims.toml`` passes its lvs and pex. ``tests/test_hbt_pair.py`` holds the port
list of each ring type, and the ring check finds a ptap pair's ring by its geometry
(``tests/test_ring_check.py``).

Third review
------------

The third review ran short ngspice decks on the kit's models for its numbers. Four faults held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - A weight of 4 asks one 2 um by 20 um tail for 10 uA, which needs about 2.0 V of gate and 1 V of
       drain. The emitters sit at 0.85 V (tt, 27 C) and 0.67 V (ss, wcs, -40 C), so a programmed 4
       reads 3.80 and 3.73, 4.9 % and 6.8 % of the weight's full scale.
     - serious
     - Tails are built of unit devices that each carry at most a weight of 1. A11, B11 and z have
       four units and the neighbours two, all on the weight's one line.
     - The weight bench runs every weight at its largest magnitude at the three corners (the centre
       weight B11 at 4 in CI, every weight in ``weight_full.sp``), and the stack bench reports each
       tail's margin. Open until both pass on the extracted cell.
   * - 2
     - A servo that alternates its replica between +1 and -1 can't run in a DC bench. A DC solution
       sits in one phase, so the replica's whole offset (10.7 % of full scale for single instances)
       is trimmed into every weight.
     - serious
     - No chopped servo. Iunit, I0 and Iw come from one reference across rppd matched to Rx and RD,
       with a temperature shape that takes out the VT term. A start-up calibration that holds its
       result is the fallback. The second review's case 1 is replaced by this rule.
     - The benches make I0 with the VT term and Iw across replicas of Rx at the corner, with the
       base current of an npn13G2 replica added to each tail reference, and the weight bench meets
       3 % FS at every corner on the schematic. The bias block's first part makes Iunit, VBI0 and BW
       from one reference in this way, but weight_error fails with its lines, so the rule is not met
       yet.
   * - 3
     - Every weight on a sender's lines draws base current from them and compresses m by about
       2 T / (beta I0). At wcs and 125 C this is 2.1 % for the CCD row, 3.5 % for two-dimensional
       noise removal and 4.8 % at S = 8. ZP and ZN, which carry every z weight of a row, would be
       12 % to 23 % low with a cell's driver.
     - serious
     - I0 is 10 uA, sized against the fan-out (1.6 % at S = 8), and the ZP and ZN driver belongs
       to the bias block.
     - The weight bench loads the sender's lines with its own A11 and B11 at the value under test
       and with the receivers. The ZP and ZN driver is not built.
   * - 4
     - Stepping z through its DAC charges the tail's gate line from cut-off with 1.25 uA, so the
       tail reaches 63 % of its current after 158 ns in one cell and 740 ns on a row's line. The
       tau bench would read about 190 ns on a correct cell.
     - serious
     - z is programmed before t = 0 with X held at VMID through LOAD, and LOAD's release is the
       step. The bound and CCD benches also set their templates before t = 0.
     - The tau bench (``benches/tau.sp``) does so and meets 20 ns to 40 ns on the schematic at the
       three corners. Open until it passes on the extracted cell.

The same gate-line charging showed up in the clamp bench, whose tail line feeds about 100 units.
The bench drives that line from a reference of ten units and charges it with 300 uA for its first
6 ns, and it reads nothing before 20 ns.

Review of the clamp choice
--------------------------

The clamp chosen in the clamp study changes the state node and adds the VBL line, VPU and VPL, so
one more reviewer read only the specification's limits, the plan and a summary of the change, and
ran short DC decks on the kit's models with ideal tails and loads. Five faults held. Each stays
open on the pending list as ``hasmir:design_review:clamp_N`` until its fix is built and its run
passes.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - The upper clamp's steering device with its collector on X sees about 1.36 V at tt and 27 C
       and 1.52 V at -40 C, over BVCEO. The followers reach 1.39 V.
     - serious
     - The upper clamp has no followers, and a common load above its sense loads and dump
       collector, so that the steering device's emitter sits one Vbe under a sense output. Ten
       forms were run, cascodes among them, which slowed the clamp (Full-range clamp study,
       Steering device under BVCEO).
     - clamp_vce on the clamp bench, which reads 1.08 V to 1.19 V over the nine runs on the
       schematic, and the stack bench (1.29 V at most in the cell). Open until they pass on the
       extracted state node.
   * - 2
     - The two clamps draw about 57 uA and 52 uA, so a cell comes to about 164 uA at tt against
       150 uA.
     - serious
     - One clamp bias shared by both clamps and steered by the sign of x.
     - clamp_supply on the clamp bench, and the supply bench of the cell.
   * - 3
     - The peak is 1.055 at tt and excess 7 before the 3 sigma offset of single sense devices
       (0.032 of x) and the fast corner's tau of 24 ns, which together give about 1.08 to 1.10.
     - serious
     - The shared bias with 90 uA to 110 uA in the active clamp, four npn13G2 on each side of the
       sense pair, and S = 6 on the datasheet if the bound still fails at S = 8.
     - clamp_bound and clamp_bound_mismatch on the clamp bench, then the bound bench.
   * - 4
     - The lower clamp's gain pair has its emitters at VPL minus Vbe and its collectors at VCLL
       plus Vbe, so its Vce moves by twice the change of Vbe and comes to about 0.05 V at 125 C.
       The leak at x = -0.9 then rises to about 15 % of Iunit.
     - moderate
     - An hv NMOS gain pair, or sense loads that hang from a rail built like VBL so that the two
       Vbe cancel.
     - clamp_leak on the clamp bench at 125 C, a stretch row that prints the figure.
   * - 5
     - VBL feeds the gain pair's loads, 20 uA a cell and 160 uA a row, which a diode and rppd
       reference can't supply. VPD would carry about 95 uA a cell instead of 5 uA.
     - moderate
     - A buffered VBL in the bias block, and a clamp rail of its own apart from VPD, both in the
       bias block's budget.
     - The bias block's bench, which is not built yet.

Worked through and not held: the lower follower's Vce stays at or under 1.09 V; the lower sense
pair's tail node stays at 0.23 V or more at ss and -40 C; VFS = 0.5 V does not fit the Vce window;
the upper clamp's leak at x = 0.9 and 125 C is large but the plan sets no limit on it; the clamp's
leak cancels in the weight bench; the clamp devices add about 10 fF to 15 fF to X, inside Cx; the
clamp's area of about 2100 um2 against 700 um2 planned brings the cell to about the limit, which
the placed clamp must measure.

Fourth review
-------------

A first revision of the rebuilt clamp (a state buffer on X, npn sensing on both sides, four sense
instances a side, one steered bias, an npn cascode under X, 60 uA for both clamps) was read by one
reviewer with the requirements and the plan, who ran short decks on the clamp's study model with
the kit's npn13G2. Five faults held on the clamp, and a check of the plan's full-scale paragraph
that followed found five more on the levels at VFS = 0.5 V. The plan's clamp section was rewritten
around them. Each stays open on the pending list as ``hasmir:design_review:fourth_N`` until its run
passes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covering test or run
   * - 1
     - A follower on X puts a pair that senses its output two Vbe under X. At x = -1 and -40 C the
       lower sense pair's emitters would sit near -0.6 V, and the sign pair's near -0.26 V at
       x = 0. At a few uA the buffer lags a 0.1 V/ns ramp by 0.055 to 0.28 of x, and at 30 uA the
       buffer and its replicas draw 90 uA.
     - serious
     - No buffer. Every clamp pair is one junction from X, the lower clamp's X-side npn13G2 sits on
       X with an unsteered tail and a cascode, and an hv NMOS pair on X and VMID decides the sign.
     - The clamp bench at -40 C at every corner, and the stack bench. The committed clamp has no
       buffer. An npn sense pair on X in the lower clamp (``studies/clamp/rebuilt``) brought the
       peak at the fast corner and -40 C from 1.077 to 1.055 but an offset of 8 % of Iunit from
       its base current, and was not kept.
   * - 2
     - Four Nx=1 instances a side under the same 30 uA raise the study model's peak from 1.056 to
       1.084 (1 % leak) and from 1.035 to 1.061 (5 % leak). The dynamic part doubles, which costs
       more than the offset saves, and 120 uA of sense current is needed to win it back.
     - serious
     - Instances per side are chosen against speed, more only where their current is paid, and the
       offset of the chosen size is in the budget.
     - The clamp bench and clamp_mc at the chosen size. The lever run on the study model
       (``studies/clamp/levers.txt``) read 1.0697, 1.0706 and 1.0815 for one, two and four
       instances a side at 54 uA. No size is chosen yet.
   * - 3
     - An npn cascode under X with a keep-alive of 15 nA raises the peak from 1.056 to 1.076 to
       1.089 over temperature, since its emitter must first fall by VT ln(10.5 uA / Ika). A
       keep-alive drawn from X also shifts every state below the threshold by Ika / Iunit.
     - serious
     - The cascode idles near Iunit, and its idle current is returned to X from a matched source
       whose spread is counted in the offset.
     - The clamp bench and the offset bench. An hv NMOS cascode with a 1 uA idle unit and a PMOS
       return was tried in the state node (``studies/clamp/rebuilt/steered_bias.patch``). The return
       missed the idle current by 16 nA at tt, 1.1 % of Iunit, and the cascode sat in triode below
       about x = -0.3. Not kept.
   * - 4
     - The bound budget did not add up. The follower clamp at 54 uA reads 0.027 static, 0.029
       dynamic and 0.035 of 3 sigma offset, 1.091 before the cascode, and a dynamic part of 0.01
       took 90 uA of sense current. The supply target summed to 138.6 uA from the measured parts,
       and 7 uA at the fast corner were not traced.
     - serious
     - The budget is rebuilt from measured parts, the active clamp's current comes from the rest of
       the cell and the steered bias, and the clamp study finds the largest range S of 8, 6 and 4
       that holds over mismatch within 150 uA.
     - The lever run on the study model splits the overshoot into its parts per lever
       (``doc/frcnn_clamp.rst``, levers), and the supply bench. The range is not decided yet.
   * - 5
     - The weight mismatch budget treated every source as independent. The first schematic's
       largest-of-19 deviation needs a part common to the cell of about 1.95 % with 1.15 % a
       weight, and a common 1.95 % alone reaches 5.08 %.
     - serious
     - The budget keeps a common and a per-weight part (0.8 % and 0.7 %), and the mismatch runs
       report each group's common part apart from its per-weight part.
     - weight_mismatch with one group at a time, then on the whole cell. The weight bench's
       mismatch run still holds A10 and B11 in receivers of their own, so the common part is not
       measured yet.
   * - 6
     - At VFS = 0.5 V no VPD works at 3.0 V and 125 C. The X-side npn needs VPD of 2.50 V or more
       (2.65 V with an hv NMOS cascode, 2.80 V with an npn one), and the SP and SN cascodes stay in
       saturation only up to 2.31 V.
     - serious
     - The predistorter's X-side base comes from a tap on Rx at 0.7 of the way from VMID, so its
       input swings 0.35 V a unit and VPD stays VMID + 0.72 V.
     - The stack bench at 3.0 V and 125 C. The cell is built at VFS = 0.35 V, so the tap is not
       built.
   * - 7
     - X swings 1.05 V at VFS = 0.5 V, and an npn13G2 window is 0.8 V wide. An npn cascode holding
       the X-side Vce fixed still runs to 1.355 V, and the lower clamp's follower sees 1.245 V to
       1.68 V.
     - serious
     - The clamp devices on X split the swing with an hv MOS cascode or two HBTs in series, and
       the cost is measured.
     - The stack and clamp benches at VFS = 0.5 V, which is not built.
   * - 8
     - A follower of X that drives the predistorter's cascode sits 0.04 V to 0.18 V under VDD at
       3.0 V and 125 C, and above VDD at 3.0 V and -40 C.
     - serious
     - No follower. The tap on Rx feeds the predistorter.
     - The stack bench. The cell has no such follower, and the tap comes with VFS = 0.5 V.
   * - 9
     - VCN follows VFS, so the weight pairs' Vce is VFS + Vbe, 1.29 V to 1.38 V when cold at
       VFS = 0.5 V.
     - serious
     - VCN gets a fixed offset of its own, a Vcb of about 0.2 V.
     - The stack bench at 3.6 V and -40 C, at VFS = 0.5 V, which is not built.
   * - 10
     - The window sum left out the cascode under X (0.008 to 0.03), so S = 8 at VFS = 0.5 V comes
       to 0.100 to 0.124 against the window of 0.10.
     - moderate
     - The table carries the cascode's cost, and S = 6 at VFS = 0.5 V is the first candidate.
     - The clamp study on the study model. The lever run has no cascode under X yet.

A study by device group after this review found that finding 5 reached the right conclusion by the
wrong route. The short weight bench holds A10 and B11 in receivers of their own, and the two were
uncorrelated, so its spread is that of two independent weights of about 2.5 % sigma. In a whole cell
the summing mirrors, which carry about 1.9 % of that, are shared by all 19 weights, which is why the
weight bench's mismatch run is to hold several weights in one receiver.
