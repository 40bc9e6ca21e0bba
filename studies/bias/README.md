# Bias block loops

`loops.py` shows that the bias block's three amplifier loops (the core, the Rx stage and the RD stage) are stable at
tt, slow and fast and at -40, 27 and 125 C. It runs from the project's root and writes `loops.txt`:

```
python3 studies/bias/loops.py studies/bias/loops.txt
```

It needs ngspice on the path and the kit under `PDK_ROOT` (default `/opt/pdk`), runs at most three ngspice processes
at once with one thread each, and takes about 6.5 minutes of wall time (19 minutes of CPU). It exits 1 if any loop's
phase margin is under 45 degrees.

## Loop gain

Each loop is broken at its amplifier's output, between the second stage (with its Miller capacitor) and the gates it
drives. We use Middlebrook's double injection so that the loading on both sides of the break is kept. Two copies of the
block sit in one deck, one with a series voltage source at the break and one with a shunt current source, and a
single AC run gives

    Tv = -v(A) / v(B)          (voltage injection)
    Ti = -i(A side) / i(B side) (current injection)
    T  = (Tv Ti - 1) / (Tv + Ti + 2)

The unity-gain frequency is where |T| first falls through 1, and the phase margin is the least one over every crossing.
The probe was checked on a two-stage loop of ideal transconductors with a known gain, and that check is one of the
tests in `tests/test_bias_loops.py`. Both copies carry the bias_lines bench's loads, which are Iunit into a replica of
Rx on VMID and one probe unit on VBI0 and on BW.

## Start and current steps

The same runs then start the whole block from zero, with the supplies ramped over 10 us as on the bias_lines bench.
After that, a 50 nA step with a 1 ns edge goes into each loop's held node (cb, xt, dt) and into each output line, one
every 3 us, with a 0.2 ns maximum time step. Each row gives the change of the signal read, the overshoot past the
final value and the time to stay within 5 % of the change. The start row gives the swing of the core's gate line
over the 2 us before the first step.

The ramp is what shows the core's old failure. With the core's Miller capacitor at 0.3 pF, the small-signal margin
at tt and -40 C is still 57 degrees, yet the 10 us ramp leaves the core in a limit cycle of about 3 MHz. In that
cycle the gate line swings 2.5 V and the start-up switch's gate swings 0 to 2.6 V. A 1 us ramp and small steps from
the operating point do not start it. At 1 pF the same ramp starts cleanly at tt and at fast, -40 C. The block keeps
2 pF.
