# Supply split of frcnn_cell

`probe.py` copies the supply bench's deck that `signoff sim` left, puts a 0 V source in every device's connection to VDD, VPD, VBL, VSS, X, SP and SN of both cells, runs the copy once in ngspice beside the kit's `.spiceinit` (PDK=ihp-sg13g2, one thread), and prints the bench's current split by part, the currents into X, the sinks to VSS and the tightest saturation margins. The probed deck and its log stay in the output folder under `build/`.

Run it after the bench at the same corner (tt, slow or fast), from the project's root with the venv on the path, which takes about two minutes in all:

```
signoff sim signoff/frcnn_cell.toml supply --schematic --corner fast
python3 studies/supply/probe.py build/signoff/frcnn_cell.sim.supply/spec/supply/fast build/supply_probe/fast
```

`signoff sim` exits 1 while the supply row is missed, so chain the two commands with `;` and not `&&`. With `--report-only` and the same two folders, it prints the split again from the log already in the output folder.
