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

## VCO core (xschem/dcell.sch, xschem/bias.sch, spice/ring.spice, benches/ring.py)

- **No swing from pfet_01v8 loads.** At L 0.3 the regular pfet's |Vt| is near 1 V (3 µA at Vsg 1 V
  for W 1), which leaves no swing at 1.71 V. Fix: pfet_01v8_lvt loads.
- **Band 0 latched at ss.** One load header per slice joined OUTP and OUTN through an off slice's
  VBP-biased loads; at the window's fast end band 0 latched. Fix: one header per side, and VBP switched
  per slice (transmission gate and pull-up).
- **Off slices slowed the on ones.** The off slices' load nodes loaded the outputs through their VBP
  loads (band 0's low level 0.11 V above Vctrl). Fix: the same per-slice switching of VBP.
- **Ring power 3.24 mW at 800 MHz** with loads at L 0.5. Fix: L 0.35 (the lvt minimum), W 0.5.
- **Wire loads too light.** 15 fF a net left the ring at 0.80–0.84 of its bare speed, where an
  extracted ring runs at 0.45–0.8. Fix: 30 fF (0.63 of bare speed at tt, 800 MHz).
- **The bias loop took 20 ns to recover from the ring's start.** The replica's VBP-biased load fed
  back positively, the amplifier had 28 µA, and its W 5 / L 4 pair starved its tail. Fix: the replica
  load's gate on VCTRL, an 85 µA amplifier, a W 10 / L 2 pair: recovers in about 15 ns.
- **The bench read frequency before the bias had recovered** (up to 4 % error). Fix: periods measured
  after 22 ns, and the two halves of the record must agree within 0.3 %.
- **A temperature set after the header was ignored.** ngspice-45 keeps the header's `.temp` over a
  later `.option temp`; a later `.temp` line does override it. The drift runs use that.
- **Preset levels outside the window.** The preset sink went into triode with R2 = 20 µm (levels at
  −9 % and 75 % of the window). Fix: R2 6.2 µm, preset current 5/3 of the reference.
- **Kvco below the plan.** Kvco/f at the lock point is 1.3–1.5 /V (1.05–1.22 GHz/V at 800 MHz),
  against the plan's 2–3 /V; four attempts traded it against ring power (1.77 /V at 3.24 mW, 1.90 /V
  at 2.17 mW but only 0.80 of bare speed, 1.57 /V at 2.89 mW, 1.52 /V at 2.52 mW kept). The filter is
  sized for the measured gain (design review R1).
- **The ring rejected a supply step but not the 20 MHz ripple.** In the first transistor loop at tt
  (band 2, locked), 36 mV pk-pk at 20 MHz on VDD swung the CK period by ±10.7 ps: a supply
  sensitivity of 0.86 against the budget's 0.3, and FB wandered ±68 ps about REF, peaking at
  −101.6 ps, so the lock condition was never met. VDD − VCTRL moved 2.2 mV pk-pk (the filter held
  it) but VDD − VBP moved 15.4 mV pk-pk: the VBP buffer does not follow VDD at 20 MHz. The ring
  bench had measured 0.18–0.25 from the settled response to a 1 % step, which hides it. Fix: the ring
  bench measures at 20 MHz with the filter floating; the bias cell is changed until that figure meets
  the budget (see below).

## Detector, pump and filter (xschem/pfd.sch, xschem/cp.sch, xschem/lf.sch, benches/pump.py)

- **A kit delay cell stopped ngspice at ss.** dlygate4sd3_1 failed a fatal BSIM check on its
  pfet_01v8_hvt W 0.42 / L 0.5 device. Fix: the PHERR delays use clkdlybuf4s50 and s25 cells.
- **A long start-up pull-up failed the ss model check.** pfet_01v8 W 0.42 / L 20 gave a negative
  Pclm. Fix: L = 8.
- **The pump's mirrors starved.** The regular pfet_01v8 has |Vth| near 1 V at L ≥ 0.5 in these
  models. Fix: pfet_01v8_lvt for every analog PMOS.
- **The current reference sat at 0.9 µA with its PNPs off.** Both legs were purely resistive, so the
  amplifier saw no error. Fix: R1 = 1.1 × R3, and a start-up released through a mirror.
- **Static phase offset of −65 ps.** DN/DNB switched slower than UP/UPB, and both NMOS switches were
  briefly off together. Fix: skewed make-before-break output drivers (−22 ps).
- **The dummy amplifier's offset added to it.** Its offset, the up–down current difference over its
  transconductance, moved the lock point. Fix: a 20 µA pfet-lvt input stage and the NMOS feed sized to
  match at mid-window: −3.5 to +5.9 ps at the lock point (pump bench, tt, ss, ff).
- **The high clamp oscillated** at 340 mV pk-pk on the filter as a two-stage amplifier. Fix: one stage
  with level-shifted inputs and a compensation capacitor.
- **Input stages lost headroom when the window moved to VDD − 1.25 V** (0.46 V at ss). Fix: pfet-lvt
  input for the dummy amplifier, pfet followers for the low clamp.
- **The low clamp turned on inside the window at ss** with an lvt source device (95 % window error).
  Fix: threshold moved outward, amplifier L = 2: 6.05 %.
- **Timestep too small** at a REF edge with 2 ps steps in the charge runs. Fix: 1 ps steps.
- **The filter was sized for a gain the ring does not have.** The plan's R, C1, C2 give 2.5 MHz at
  the measured 1.2 GHz/V. Fix: R 8.5 kΩ, C1 40.1 pF, C2 2.33 pF: 3.55 MHz and 53.4° at tt,
  3.27 MHz and 51.5° at ss, 3.24 MHz and 57.2° at ff (open-loop calculation in xschem/lf.sch, with
  each corner's measured Kvco and Icp).

## Slave side (xschem/d2s.sch, xschem/th.sch, spice/slave.spice, benches/slave.py)

- **d2s gave no output edges.** A pfet+nfet diode-stack bias gave 1–4 µA tails; sized up, its current
  then tracked VDD (−290 to −620 ps/V of delay). Fix: a res_high_po bias (−128 to −228 ps/V).
- **d2s output stuck near its tail node.** The 0.84/0.3 pfet mirror needs 1.34 V of Vsg (pfet |Vt|
  near 1 V). Fix: mirror 2/0.15.
- **d2s duty up to 53 %.** A weak 0.42/0.42 cross-coupled pair and a weak output pull-down. Fix: pair
  1.68/0.84, output nfet 1.3: 49.7–50.4 % (slave bench, tt, ss, ff).
- **"could not find a valid modelname".** nfet W 0.25 is below the model's range. Fix: W ≥ 0.42.
- **th showed an 18–25 mV "pedestal".** It was VBP's switching kick through the bench's 1 kΩ source,
  not hold error. Fix: measured from 0.5 ns after the switch opens; switch W 4/8 → 2/4 cut the kick by
  about 30 %.
- **Slave 5.5 % of T/4 fast.** An unbiased dummy next cell lacks an active cell's gate and Miller
  capacitance. Fix: the dummy is a whole dcell on VBN2.
- **Slave 10–13 % fast at ss and ff.** Its stage wires were 15 fF while the ring's moved to 30 fF.
  Fix: 30 fF, and the ring's d2s dummy used by name (ring_d2s_dummy).
- **Slave mismatch spread 6.6 % between two samples.** bias2's buffered VBP2 missed the master's VBP
  by up to 37 mV under mismatch (σ 13 mV). Fix: the slave's load gates take VHOLD directly; bias2
  makes only VBN2: σ 0.88 % over 30 samples (slave bench, tt).
- **The bench chose band 1 at 0.56 V.** Picking by frequency at mid-window ignores the bands'
  different gains. Fix: pick by the estimated 800 MHz control voltage.
- **The bench found no band.** 24 ns runs ended before the bias loop settled (30–40 ns). Fix: 50 ns
  runs, with an 80 ns retry.
- **VHOLD took hundreds of ns to acquire from 0 V.** Fix (bench): `.ic` to the trimmed VBP, and EN
  held low until 25 ns.
- **Open: the slave reads 6–9 % of T/4 long with a 400 MHz DQS.** Between 400 MHz edges the slave
  cells' outputs settle to full swing, which a ring stage never does; with DQS at the CK rate
  (800 MHz, as a DDR strobe toggles) the slave bench reads 100.4–100.6 %. The loop bench of this
  issue drives DQS at 400 MHz (a stimulus error of the loop bench), so its slave_delay row fails; fix
  in the next issue: DQS at the CK rate in the loop bench. The first edge after an idle strobe still
  carries the extra delay, which the datasheet must state (the DDR preamble covers it).
- **Open: slave power 2.8–3.1 mW against its 2.0 mW budget.** Four live dcells (conv, two measured,
  the dummy next cell) at about 0.7 mW and bias2.
