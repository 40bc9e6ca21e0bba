# Full-range clamp study

## Design

The state node X of the CNN cell holds the state x as V(X) = VMID + x·VFS, with VMID = 1.5 V and VFS = 0.35 V. X has Cx to ground and Rx = VFS/Iunit to VMID, with Iunit = 1.5 µA and a time constant of 24 ns. The upper clamp senses X against a threshold line with a differential pair and drives a steering pair whose one collector sits on X. It must sink the excess drive once x passes +1, so that x stays at or below 1.05.

## Scripts

| Script | What it runs | Output |
| --- | --- | --- |
| `attempts.py` | The attempts A0 to A6 listed below, with the peak x after a step, the static x and the leak | `attempts.txt` |
| `levers.py` | The follower clamp with one lever changed at a time (clamp current, sense instances per side, VFS, the threshold line's place, the excess), split into static, dynamic and offset parts | `levers.txt` |
| `rebuilt.py` | Three forms (R1 to R3) of the rebuilt clamp, both clamps with one bias steered by the sign of x, the cascode under X and the returned currents | `rebuilt.txt` |
| `upper_nodes.py` | The state node held at nine values of x on the clamp bench's corner and bias, with the upper clamp's node voltages and every HBT's Vce | `table.tsv` in the folder named on the command line |

Both build each clamp from the kit's npn13G2 models at tt, with ideal tail currents, load resistors, rails and drive, and `levers.py` takes its netlist and measurements from `attempts.py`. X is modelled by an ideal Cx and Rx. VDD is 3.3 V and the load rail is 2.0 V for A0 and 2.4 V for all other clamps. For every variant the threshold line is first set at 27 C so that the clamp leaks the target current at x = 0.97, and it is then kept at that voltage for -40 C and 125 C.

Each row of `attempts.txt` gives the threshold position in x, the largest x after a step of (1 + excess)·Iunit into X from x = 0 at the three temperatures, the static x at 27 C where the clamp sinks the excess in DC, the clamp current at x = 0.9 and x = 0.97 in percent of Iunit, and the total bias current of the clamp. The excess is 7 unless stated otherwise.

Each row of `levers.txt` gives the threshold line's x, the static x (the DC operating point with the full drive into X) and the dynamic part (the step's peak minus the static x) at the three temperatures, the peak of a drive that ramps to (1 + excess)·Iunit over 2 µs at 27 C as a check of the static x, and the turn-on x at 27 C where the leak reaches 5 % of Iunit. The turn-on x is given without mismatch and as the mean and 3 sigma over seeds 1 to 40 of the kit's HBT mismatch library (`hbt_typ_mismatch`, 10 % area sigma for every npn13G2 instance). The sum is the peak at the worst temperature plus that 3 sigma. The leak target is 5 % of Iunit at x = 0.97 and the excess is 7 unless the lever changes them. The last lines show that one seed repeats and two seeds differ, and the AC admittance of the clamp at its static point that the hand check in the clamp study document uses.

## Running

The scripts need Python 3.11 and ngspice on the path, and the kit under `PDK_ROOT` (default `/opt/pdk`). Each copies the kit's `.spiceinit` into a temporary folder and runs at most three ngspice processes at once. `attempts.py` takes about half a minute, `levers.py` about 35 s and `rebuilt.py` between 2.5 and 5 minutes, depending on the load of the machine.

```
cd studies/clamp
python3 attempts.py attempts.txt
python3 levers.py levers.txt
python3 rebuilt.py rebuilt.txt
```

The table is printed and also written to the file named on the command line.

`upper_nodes.py` runs on a folder that the clamp bench left, from the project's root with the venv on the path. It takes the corner's header and the netlist from that folder, holds X at x = -1 to 1.05 for 30 ns and averages every node over the last 5 ns, with one ngspice process on one thread. Nets beyond X, eu, cu1, cu2, su and VPU are added with `--net`. For example:

```
signoff sim signoff/frcnn_cell.toml clamp --schematic --corner slow --at temp=-40 --out build/clamp_slow_cold
python3 studies/clamp/upper_nodes.py build/clamp_slow_cold/spec/clamp/slow_temp_-40.0 build/upper_nodes --net pu
```

## Attempts

The follower clamp has a 30 µA sense pair with 25 kΩ loads, 5 µA emitter followers and a 14 µA steering pair.

| Name | What is varied | Leak target at x = 0.97 |
| --- | --- | --- |
| A0 | Baseline with one sense pair (30 µA, 17 kΩ) driving a 14 µA steering pair directly | 1 % |
| A1 | Lead capacitor of 0, 5, 10 and 20 fF from X to the rising output of the sense pair in the follower clamp | 1 % |
| A2 | Emitter peaking in the follower clamp, with the sense pair split into two tails, RE = 3 kΩ and CE = 0, 20 and 50 fF, loads raised to 46.6 kΩ to keep the DC gain, and the plain clamp for reference | 5 % |
| A3 | VFS of 0.35 V and 0.5 V in the follower clamp, with Rx and Cx rescaled to keep 24 ns and Iunit = 1.5 µA | 1 % and 5 % |
| A4 | Iunit of 1.5 µA with 14 µA steering and 1.0 µA with 10 µA steering in the follower clamp | 1 % |
| A5 | Excess of 7, 5 and 3 in the follower clamp | 5 % |
| A6 | Two gain stages, 20 µA with 15 kΩ twice and 30 µA with 10 kΩ twice with followers, and 15 µA with 17 kΩ twice without followers and with 12 µA steering | 5 % |

## Rebuilt clamp

`rebuilt.py` builds both clamps on the same X model, with kit npn13G2, sg13_hv_nmos and sg13_hv_pmos at tt (`hbt_typ`, `mos_tt`) in the signal path and ideal references, unsteered tails, rails and loads. The npn13G2 runs with `selft=0`, because some operating points of a starved clamp did not converge with self-heating on. An hv NMOS pair on X and VMID with resistive loads drives an hv PMOS pair that steers one reference current into one of two diode-connected hv NMOS lines, VBU and VBD, and every steered tail is an hv NMOS mirror of its clamp's line. The lower clamp's X-side npn13G2 has an ideal tail that is never steered, a replica at a quarter of its current whose base current four hv PMOS units copy into X, and hv NMOS cascodes whose gates ride one Vbe and one Vgs over the emitters. The upper clamp's steering collector reaches X through an hv NMOS cascode that idles at 1.5 uA, returned to X by an hv PMOS mirror of the same reference.

| Name | What changes |
| --- | --- |
| R1 | First form: 2 uA sign pair with 250 kOhm loads, 1 um by 1 um tail units, lower sense pair with loads on both sides into an hv NMOS gain pair |
| R2 | 4 uA sign pair with 125 kOhm loads and a smaller PMOS steering pair, 0.5 um units, lower sense output from the reference side only on a rail two Vbe over VCLL into an npn gain pair, upper clamp rail at 2.05 V |
| R3 | R2 with VBL 0.22 V instead of 0.05 V over VCLL plus one Vbe, and 3 kOhm between the lower follower and X |

Each attempt gives, at -40 C, 27 C and 125 C, the peak after steps of excess 7 and 5 from x = 0 and x = 0.9 of both signs, the x reached after 250 ns at excess 1, 3, 5 and 7, the clamps' current into X at six points, the supply of the steering, the upper clamp and the lower clamp at x = -1, 0 and +1, the largest Vce of every npn13G2 over the peaks and the range of X, the net current of each returned source at x = 0 with its 3 sigma over seeds 1 to 40 of the kit's mismatch libraries, and the steered share while the LOAD switch forces X from x = -1 to +1 and back.
