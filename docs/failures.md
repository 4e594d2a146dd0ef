# kintrak design failures

Each design failure met, with its cause and fix, newest last within each block. Figures name the run
that made them.

## Loop (spice/kintrak.spice, benches/loop.py)

- **The transistor loop did not fit CI's time.** A first tt loop with every cell but the slave
  (about 1,000 transistors, many in the kit flip-flops of pfd and divn) ran 100 ns in 101 s:
  6.1 ms a time step, so the planned single transient of 3.2 µs at 200 steps a CK cycle would take
  about 55 min a corner. KLU gave the same 6.3 ms a step. Cause: 200 steps a cycle over the whole
  acquisition, where only the jitter window needs them. Fix: the bench settles at 50 steps a cycle
  (which frequency and phase need), then restarts a second transient from every circuit node's value
  at the end of the first (`.ic` on each node, the operating point then solving the devices' inner
  nodes) for the window at 200 steps a cycle. Checked on the ring alone: after the restart the
  periods matched an uninterrupted 200-steps run within 0.2 ps.

## Divider (xschem/tspc.sch, xschem/divn.sch, benches/divider.py)

- **Timestep too small in the divider bench.** ngspice stopped after about 55 cycles of a pulse clock
  at 1.5 GHz: the pulse period is not exact in floating point, so breakpoints collided. Fix: an
  explicit PWL clock with times rounded to 1 fs, and NSEL driven through 1 kΩ.
- **Start-up states could not be forced.** `.ic` and `write` on the kit flip-flops' inner latch nodes
  failed with "no writable vector found": those nets' names end in `#`. Fix: the full names.
- **The divider's input load read near zero.** Taken from the clock source's mean power, it came out
  almost nothing: an ideal ramp source takes back on the fall what it gives on the rise. Fix: the
  charge drawn on the rising edge, divided by VDD.
