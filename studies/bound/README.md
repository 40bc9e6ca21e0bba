# Ramp rates of the bound bench

`ramp.py` copies the bound bench's deck that `signoff sim` left, adds a `wrdata` of every instance's X to its control block, runs the copy once in ngspice beside the kit's `.spiceinit` (PDK=ihp-sg13g2, one thread), and prints for each instance its x at LOAD's release, its rate where x crosses 0.1 on its own side (over 1 ns), its rate between 0.85 and 0.95 (or -0.85 and -0.95 for an instance driven down), the range of x over the last 10 ns, and its peak from the waveform beside the peak that the copy's own loop printed. An instance driven down that ends at the upper bound has no rate. The copy, its log and `x.txt` stay in the output folder under `build/`.

Run it after the bench at the same corner (tt, slow or fast), from the project's root with the venv on the path. The bench and the copy take about two and a half minutes each:

```
signoff sim signoff/frcnn_cell.toml bound --schematic --corner tt --out build/runs/bound_tt
python3 studies/bound/ramp.py build/runs/bound_tt/spec/bound/tt build/ramp/tt
```

With `--report-only` and the same two folders, it prints the table again from what is already in the output folder.
