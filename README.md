# Hasmir

Hasmir is a layout library for the IHP SG13G2 process and the analog blocks that we build from it. The
library places the kit's own device PCells (npn13G2, sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim) in
matched arrangements, routes them with gdstk, and writes each primitive as GDS, a SPICE subcircuit and
a LEF abstract. The first block built from it will be the full-range CNN cell, then an 8-cell row, a
ternary CAM and a 4-bit CNN A/D converter.

## Set-up

Build the primitive library from source and sign it off:

    python3 -m pip install -e . && make signoff CELL=prims

Run the tests:

    python3 -m pip install -e '.[test]' && python3 -m pytest

Both need the tools that the machine carries: the IHP SG13G2 kit under `$PDK_ROOT`, KLayout,
Magic, Netgen, ngspice, and `signoff`, the sign-off command that judges every configuration in
`signoff/`. `bash .ci/run` does both from a fresh clone, in a venv of its own.

## Sign-off

`signoff run signoff/NAME.toml` ends in one verdict line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and
a block with open rows is not released. The limits and corners in `signoff/*.limits.toml` are the
specification's and are never edited here.

## Primitives

    hasmir prim hbt-pair --emitters 4 --pattern ABBA --ring nwell -o build/pair.gds
    hasmir prim mirror --dev sg13_hv_nmos --ratio 1:2:2 --centroid --dummies 1
    hasmir prim resistor --dev rppd --ratio 1:1 --segments 8
    hasmir prim cmim-array --units 16 --pattern spiral
    hasmir prim sign-switch
    hasmir prim ring --type ptap --around 10 10

    from hasmir import prim
    pair = prim.hbt_pair(emitters=4, pattern="ABBA")
    pair.ports["CA"]

`python -m hasmir` takes the same command line, for a shell whose PATH lacks the venv's bin.

A command without `-o` writes into `build/` under a name made from its parameters. The kit PCells
are made by one `klayout -zz -r` call per set of variants and cached in `build/pcells`.

| primitive | ports | notes |
| --- | --- | --- |
| HBT matched pair | CA CB BA BB EA EB SUB, and RING with `--ring nwell` | one Nx=1 npn13G2 per emitter, in the pattern; optional dummies at both ends; a ptap ring is the substrate tie and so the SUB port itself, while an nwell ring around it is a net of its own, RING |
| current mirror | D0 D1 ... G S B | equal sg13_hv_nmos or sg13_hv_pmos unit fingers, one per branch unit; with `--centroid` every branch shares one centroid; dummy units at both ends; B is a ptap ring (NMOS) or an nwell ring over one NWell (PMOS) |
| matched resistors | R0A R0B R1A R1B ... SUB | equal straight rppd segments, each resistor a series chain, interdigitated on one centroid, dummy segments at both ends, in a ptap ring (SUB) |
| MIM unit array | TOP0 .. TOP3 BOT SUB | 16 equal cap_cmim units in groups of 2, 2, 4 and 8 taken in point-reflected pairs along a spiral from the centre, a ring of dummy units, in a ptap ring (SUB) |
| sign switch | CA CB SP SN SG SGB VSS | four hv NMOS switches of two fingers each on one centroid: SG sends CA to SP and CB to SN, SGB crosses them; VSS is the ptap ring |
| guard ring | RING | closed ptap or nwell ring around a clear box |

Two checks of our own read a finished layout:

- `hasmir check centroid FILE.gds` finds every MOS gate finger, npn13G2 emitter, MIM unit and rppd
  segment, groups them by the labelled ports that their terminals reach (a series chain of segments
  by the ports at its ends), and exits 1 unless every group of a kind has exactly the same centroid.
  Fingers with all terminals on one net are dummies and are left out.
- `hasmir check ring FILE.gds NETLIST` counts the HBT pairs of the netlist and of the layout, follows
  each pair's RING port to its ring (a ptap-ringed pair's ring is found by its geometry), and exits 1
  unless the counts agree and every ring is closed around its own pair's devices and no other pair's.

`make centroid` and `make rings` run them on the built primitives (the centroid check on every
primitive that holds devices), and CI runs both.

The SPICE and LEF views of the signed-off variants are committed in `views/prims`; `make views`
rebuilds them, and signoff compares them with the built ones.

## The cell

`hasmir cell frcnn --weights 3x3 -o build/cells/frcnn_cell` writes the schematic of the whole
full-range CNN cell: the state node with Rx, Cx, the LOAD switch and both clamps, two predistorters,
19 weights (A00 to A22, B00 to B22 and Z) with their unit tails and sign switches, and the summing
stage. `hasmir cell state-node` writes the state node alone (`frcnn_state`), which the clamp
benches run. `make signoff CELL=frcnn_cell` judges both with their benches. The cell has no layout
yet, so its rows are judged on the schematic and stay on the pending list. The ports, levels and
sub-blocks are described in `doc/frcnn_cell.rst`.

The decks of the cell benches in `benches/` are written by their generators (`clamp_decks.py`,
`stack_decks.py`, `weight_decks.py`, `tau_supply_decks.py`, `bound_decks.py`), and `make decks`
rewrites them. The bound deck holds every case of `tests/cases`, so a new case needs `make decks`.

## Reference model

    hasmir model tests/cases/ccd_row8.toml
    hasmir model tests/cases/two_cell.toml --basin 7

`hasmir.model` steps the full-range state equation with forward Euler and clamps the state to
[-1, 1]. Each file in `tests/cases` holds one template with its boundary value and patterns, and the
command prints every pattern's settled states and settling time in units of tau.

## Documents

- `doc/design_review.rst`: the findings of the design reviews and what covers each
- `doc/benches/`: the benches (pair, mirror, cmim, clamp, stack, weight, tau, supply, bound), with the hand
  calculations they are compared with
- `doc/frcnn_cell.rst`: the cell as built, its levels, sub-blocks, ports and figures
- `doc/frcnn_clamp.rst`: the clamp study, its attempts and the chosen clamp
- `doc/model.rst`: the reference model of the state equation and the template cases in `tests/cases`
- `studies/clamp/`: the study model behind the clamp study's attempts
