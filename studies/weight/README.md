# Weight error at the slow corner

`reference_dc.py` solves a reference frcnn_cell (every weight off, bias lines from `benches/cell_bench.py`) at
DC at the slow corner with X forced at x = -0.5, -0.1, 0.1 and 0.5, and prints what flows out of X besides Rx.
The weight bench reads Iunit as the slope of X's current between x = -0.5 and 0.5, so every term here that
changes with x enters the weight error as a scale error. Run it from the project's root after `make cells`:
`python3 studies/weight/reference_dc.py studies/weight/reference_dc.txt`. It takes a few seconds.
