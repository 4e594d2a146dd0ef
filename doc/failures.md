# kintrak design failures

Each failure we met, with its cause and fix, newest last within each block. Figures name the run
that made them.

## Loop (spice/kintrak.spice, benches/loop.py, benches/loopwhole.py)

- **The transistor loop did not fit CI's time.** A first tt loop with every cell but the slave
  (about 1,000 transistors, many of them in the kit flip-flops of pfd and divn) ran 100 ns in 101 s,
  or 6.1 ms a time step. A single transient of 3.2 µs at 200 steps a CK cycle would have taken
  about 55 min a corner, and KLU gave the same 6.3 ms a step. The cause was running 200 steps a
  cycle over the whole acquisition, where only the jitter window needs them. The bench now settles at
  50 steps a cycle, which is enough for frequency and phase, and restarts a second transient for the
  window at 200 steps a cycle. The restart sets `.ic` on every circuit node from the end of the first
  run and lets the operating point solve the devices' inner nodes. On the ring alone the periods
  after a restart matched an uninterrupted 200-step run within 0.2 ps.

- **Even split in two, the whole loop took about 50 minutes a corner** at 10 to 14 ms a time step,
  and the loop bench timed out in CI. The loop bench now makes two runs. The settling run has the
  ring and the divider behavioural, so its time step follows REF, FB and the pump pulses and not CK.
  The transistor runs start in lock and last ten REF cycles. The whole loop moved to `make loop`,
  with its own configuration and time bound outside signoff/.
- **The bias oscillated in the settling run.** With the ring behavioural, nothing loaded VBP and
  VBN, and the bias swung them by 0.3 to 0.4 V at about 50 MHz (tt). The track/hold sampled that
  swing, so VHOLD came out 50 mV below the transistor deck's VBP, and its first track in the
  transistor runs kicked VBP and pushed FB 240 ps ahead of REF within five cycles. The settling run
  now keeps the ring's four cells and their d2s input slices on VBP and VBN, each cell held at its
  balanced point by its own outputs, and VHOLD then follows VBP within 2 mV.
- **The behavioural ring's supply term jumped by millions of cycles.** At tt the ring's period
  sine sits 138 degrees from VDD's (k 0.544, band 2), so the frequency leads VDD and a lag can't
  model it. A lead written with `ddt()` in the B source spiked to 3.6e9 V at single time steps, and
  the phase node jumped with it, so FB slipped by nanoseconds every 240 ns or so and the settling
  run never settled at tt or ss. The lead is now a 0.5 ns high-pass copy of VDD, boosted and added
  to VDD, sized to give the measured gain and phase at 20 MHz.
- **The hand-over VCTRL relaxed in the next run.** At the settling run's last time point VCTRL sat
  2.2 mV above the filter's inner node, from the last pump pulse and the ripple's current through
  R. Taken as it was, it relaxed through R during the warm-up and the ring's period was still moving
  by 240 ppm over 20 ns when the refit read it. The hand-over now uses each node's mean over the last
  ripple period.
- **A window run from a cold start spent a third of its steps warming up.** At 200 steps a CK
  cycle, the 40 ns that the ring, the bias and the slave need to settle cost about 6,000 steps. The
  transistor runs now restart from the end of a 50 ns warm-up at 50 steps a cycle with the pump off.
  The warm-up is a whole number of ripple and DQS periods, so the restarted sources go on in phase.
- **The loop bench still took 30 to 43 minutes a corner** (commit f722e19, with other benches
  sharing the cores). Its block measurements ran 28 ring points one after another, and the settling
  run, the refit and the three transistor runs waited for each other. The bench now runs the ring's
  bands, the presets and the divider side by side, searches for the transistor ring's 800 MHz
  VCTRL beside the settling run, and runs the step pair beside the window run. The block
  measurements went from 6.7 to 3.9 minutes at tt.
- **A refit searched without the handed-over filter state missed by 640 ppm.** The settling run ends
  at tt with the filter's inner node 0.6 mV above VCTRL (the mean over the last ripple period), and
  in a pump-off warm-up VCTRL settles to about the inner node. A search from equal nodes found
  0.80985 V within 12 ppm, but the warm-up from the settling run's state at that VCTRL read
  -640 ppm, and the bench stopped. The refit now takes the offset off the search's voltage and goes
  on by secant steps from the settling run's state.
- **CI still took 59 min 27 s** (clean-clone `.ci/run` of commit 5c31aed, against 40). The loop bench
  at ff ran 48.8 minutes there (38.4 at tt, 33.4 at ss), its settling run alone about 13 minutes at
  16 to 17 ms a time step, and the band-edge and divider benches only started after it. The settling
  run's time step is set by the edges of REF, FB and the pump pulses (about 48,000 steps for 5 µs),
  not by CK, so the next cuts are a settling run that ends with its window and fewer edges a REF cycle.
- **The transistor runs drifted about -45 ps in ten cycles without the ripple** (reference run at tt,
  -3.0 to -40.9 ps, commit 5c31aed). FB came straight from the divider's last flop and rose in 192 ps
  (10-90 %) into its wire and the detector, against REF's 40 ps, and the detector's flops clock later
  on a slow edge. The detector and pump alone, with the top level's wire loads, read a static phase
  offset of -1.8 ps with equal 40 ps edges, -36 ps with FB's slow one, -18.5 ps through a clkbuf_4 and
  -8.5 ps through a buf_8. Input buffers in the detector did not help, because a buffer's delay moves
  with its input's slope in the same way. FB now leaves the divider through a buf_8, and the reference
  run at tt drifts from -3.9 to -13.2 ps.
- **The slave read 105 % of T/4 in the loop against 100.8 % on the slave bench** (window run at tt).
  The top level put 10 fF more on the slave's measured outputs and on its reference tap, which the
  slave level's 30 fF stage wires already hold. Those four loads are gone, and the window run reads
  100.9 % (worst edge 1.2 %).
- **The window run was handed a ring 1,100 ppm off.** The rippled warm-up read its frequency over
  20 ns, 0.4 of a ripple period, and the ring's 20 MHz frequency swing read as a shift of about a
  thousand ppm. Over one whole ripple period the ripple moves the mean frequency by 40 ppm at tt. The
  window run now has its own refit, with the ripple on and the frequency taken over one ripple
  period.
- **The behavioural FB's edges were stepped over.** Its B source has no error estimate, so the time
  step ran up to 0.5 ns across FB's 70 ps edges and moved them by up to 180 ps. The settling run at tt
  with the buf_8 divider found no settled window in 5 µs, single cycles reading -90 to -180 ps and
  the next +80 ps, every 100 to 250 ns. Two fixes that failed: FB through a 1 pF node (the time step
  still crossed its edge in one 430 ps step), and FB from XSPICE's d_osc (clean, but 130,000 time
  steps against 48,000). The settling run now has a grid of breakpoints every 0.1 ns within 0.3 ns of
  each REF edge, where FB's edges fall in lock. At tt it settles from 2.6 µs with a steady ±20 ps
  ripple pattern and a worst 28 ps in its window, in 54,000 time steps (settling deck alone).
- **The settling run spent most of its time on parts that it never reads.** At tt it took 60,276
  time steps and 19.6 minutes (clean-clone CI of commit c7fe967), 19.5 ms a step, with the track/hold
  (75 devices) and four separate load cells (66 devices each) and six d2s slices on the bias. Nothing
  in the run reads VHOLD, and the four load cells sit at the same balanced point, so the hold is left
  out (the transistor runs start VHOLD at VBP, and their first REF cycle tracks it) and the loads are
  one cell with m=4 and one slice with m=6. The first microsecond of the tt deck, one thread on an
  idle machine: 12,436 steps in 215 s before, 10,368 in 85 s after. The whole run at tt (the loop
  bench alone under signoff sim, Sparse) then read 51,530 steps in 5.4 minutes, the same settled
  window (2.595 to 3.595 µs) and 28.2 ps in place of 28.5 ps.
- **ngspice's default Sparse 1.3 solver.** KLU solves the same matrices: the window deck's first
  20 ns at tt gave the same 3,430 time points with every saved node within 1e-9 V, in 55 in place of
  78 s, and the settling deck's first microsecond took 55 in place of 85 s. The divider bench at tt
  read every figure within 0.1 ps and 0.01 %. Every bench deck now asks for KLU; `.noise` keeps Sparse.
- **KLU found no operating point for cold-started top levels.** In the next clean-clone CI (commit
  28992e3) two of the three search warm-ups at ss and one at ff failed gmin and source stepping with
  KLU and fell back on ngspice's transient operating point: at ss both then ran at 546.7 MHz in
  place of about 800 MHz, and the ss loop bench stopped on a tuning curve that was not monotonic; at
  ff the run had not ended after 35 minutes. The same ss deck with Sparse 1.3 found the operating
  point by true gmin stepping. ngspice runs that fallback for 10 µs by default. Any KLU run now stops
  as soon as its log shows the fallback and runs again with Sparse. Of that CI's 701 ngspice runs,
  only those three fell back. Sparse for every cold-started warm-up was tried first (clean-clone CI of
  commit 0eaec31): 37 to 64 ms a step against 22 to 35 ms with KLU.
- **More ngspice runs than cores cost three times the CPU time a step.** The same CI ran up to 16
  ngspice runs at once on the 8 cores (each loop corner four, the ring benches their points side by
  side). A search warm-up read 62 to 67 ms a step there against 22 ms with five runs at once, and the
  settling run 12.5 against 4.4 ms. Copies of the window deck's first 6 ns run at once on the idle
  machine: 16.0 ms a step for one, 13.2 for four, 13.1 for eight and 23.0 for twelve. Each ngspice
  run now first takes one of eight lock files, so no more runs than cores run at once over the whole
  sign-off run. The loop bench first tried for a freed slot ten times as often as the others, but in
  the clean-clone CI of commit 67b19d7 a slave sample that started beside the loop benches' tuning
  runs waited so long for its slots that it passed its 11-minute bound, so every run now tries
  equally often.
- **The refit search outlasted the faster settling run.** It ran three or four rippled warm-ups one
  after another (3.3 minutes each at tt), so the settling run's end waited on it. Three warm-ups side
  by side, 10 mV apart, and the parabola through them were tried next (clean-clone CI of commit
  0eaec31): they cost 11 to 19 CPU-minutes a corner, and the first refits from the settling run's state
  still read 38 to 234 ppm off at the parabola's point (tt, ss, ff), more than the parabola's own
  error. The
  search is now one warm-up at the ring table's point and a step by the table's Kvco.
- **A count of edges read the rippled warm-up's frequency to about ±100 ppm.** Its span of 50 ns holds
  the edges of a little less than one ripple period, and the part of a period that it misses moved the
  count by up to 150 ppm from span to span (warm-ups at tt, spans 30 to 100 ns). A least-squares fit
  of the edge times with the ripple's sine and cosine terms read the same warm-ups within 10 ppm over
  every span of one period or more, so the rippled warm-ups now use it.
- **The rippled refit took three warm-ups at ff.** In the clean-clone CI of commit 67b19d7 it read
  +224, −298 and +12 ppm at VCTRL 0.83507, 0.83523 and 0.83514 V, a slope 2.3 times the table's Kvco,
  and the refits without the ripple read 0.76 (tt) to 1.56 (ff) times it: the warm-ups read one VCTRL
  up to about 150 ppm apart from run to run. The loop bench at ff took 41.7 minutes, 15 of them in
  those three warm-ups. The refits now stop within 250 ppm, half of the 0.05 % that the transistor
  runs may start from.
- **PHERR was high at the start of every transistor run.** The detector's error flops are never reset
  and hold whatever state the restart left. They are now read from REF's second edge on, when the
  lead flag's retiming has passed a REF edge.
- **The window run judged the hand-over, not the loop** (design review R20). Its phase error at the
  REF edges read −2.6 to −78.0 ps at tt, about 45 ps more in the second 20 MHz ripple period than in
  the first, while the reference run without the ripple held −3.7 to −10.6 ps (clean-clone CI of
  commit b0cb50f). The window continued from a rippled warm-up made at 50 steps a CK cycle and ran at
  200. Trapezoidal integration slows a simulated oscillator by about (2π/n)²/12, which is 1,234 ppm
  between the two, so the window started that far fast and the loop spent its ten cycles pulling it
  back. The window now continues from the step pair's warm-up, with VCTRL and the filter's inner node
  moved by that 1,234 ppm through Kvco, the ripple switched on for one ripple period at 50 steps, and
  one ripple period at the window's own 200 steps. The sine-fitted CK frequency over that last period
  and over the window's first one must agree within 100 ppm, or the window is void. They read −26,
  +29 and −84 ppm, and the window's phase error 36.6, 40.7 and 42.6 ps worst, at tt, ss and ff
  (loop bench of commits 241d7f2 and cc00168). The first REF edge of the window run is placed at the
  phase error that the settling run showed at the same ripple phase.
- **The loop bench cost 103 CPU-minutes over the three corners** (clean-clone CI of commit 1657dbc).
  The band was picked from a seven-point table of all four bands, although only the chosen band's
  table is used. The band is now picked from each band's two quarter points by the same rule, and only
  the chosen band gets its window ends and three points 10 mV apart near lock. The settling run goes
  in parts of 0.5 µs, each restarted from every node of the one before, and stops at the end of its
  settled window in place of a fixed 5 µs (3.6, 4.1 and 3.55 µs at tt, ss and ff). The probe runs
  that found the first FB edge are gone, since a restarted run's FB edges go on from its warm-up's
  within about 1 ps, and the ripple point for the behavioural ring's supply term is read at 100 steps
  a cycle. A corner now takes 87,099 to 91,120 time steps against 99,933 to 106,936, and 15.5 to 19.0
  wall minutes beside other work against 23.9 to 30.3 (commits 241d7f2 and cc00168).
- **m= on the project's own cells.** The settling run loaded VBP and VBN with the four ring cells and
  six d2s input slices as one instance each with m=4 and m=6, which ngspice can drop silently. They
  are now repeated instances. The 5 µs settling deck of commit b0cb50f read 28.14 ps and 0.54 ppm
  with the instances repeated against 28.18 ps and 0.35 ppm with m=, within the figures' own spread
  over windows moved by whole ripple periods (28.0 to 28.1 ps, −0.9 to +1.0 ppm, tt). The repeated
  loads cost 20 to 40 % more CPU time a settling step, and an m= on the project cell's X line now
  fails outright on the kit's devices (undefined parameter m). Scaled copies of the cells failed at
  ff (Bench run time).
- **The whole transistor loop at ss lost lock after LOCK rose.** `make loop CORNER=ss` at commit
  5a07fd1 (2026-12-23, 106 minutes, 275,115 time steps at 20.9 ms a step beside other runs) took its
  register writes, held the preset and raised LOCK 2.63 µs after reset, with the phase error within
  100 ps for 32 REF cycles from 2.34 µs. Its phase error then read -4195 ps near 3.0 µs and 934,
  264 and 70 ps at 3.5, 4.0 and 4.5 µs, and LOCK fell inside the settled window, which voids every
  row. Over that window VHOLD sat 337 mV from VBP and the slave delay read 510 ps against 312 ps.
  The deck starts VHOLD wherever the operating point puts it, because TH_EN is low from reset, and
  the track/hold's first samples after TH_EN rises draw the hold capacitor's charge from VBP, the
  ring's own load bias. The loop bench's transistor runs start VHOLD at VBP, so they never see it.
  The run kept no waveform, so the cause is likely and not yet shown. The fix to try is a hold that
  follows VBP through a buffer, or is preset to it, before TH_EN, so that its first sample moves VBP
  by no more than a locked sample does.
- **The window's hand-over came within 6 ppm of voiding it at ff.** In the clean-clone CI of commit
  9adebb6 the sine-fitted CK over the window run's first ripple period read −94 ppm from its
  hand-over warm-up's, where 100 ppm voids the window, so a small change to a cell could have voided
  it. The hand-over rounds stopped as soon as a warm-up read within the refits' 250 ppm of 800 MHz.
  In the window the loop pulls CK to 800 MHz from REF's first edge on, so what the hand-over leaves is
  likely read as a move at the restart. The hand-over now takes up to three rounds and stops at the
  first that reads within 50 ppm of 800 MHz, half of the window's limit. The third round steps along
  the slope of the first two where that slope lies within a factor of three of Kvco. The 100 ppm
  check is unchanged. The loop bench at ff with this change (signoff sim at commit 99d2051) was
  stopped after 75 minutes, still in its settling run, because every core was taken (its block runs
  alone took 57.7 minutes, at up to 74 ms a time step), so no run shows the change yet.
- **The ring's sensitivity to VDD in the loop could only be read by hand** (design review R30). At
  tt the window run's CK over each REF cycle moved as a 20 MHz sine of about ±3,000 ppm, where the
  ring bench's k of 0.171 predicts ±1,700 (clean-clone CI of commit 9adebb6). The loop bench now
  prints inloop_k, which is the ring bench's sine fit to CK's period over each CK cycle of the
  window's ten REF cycles, taken against VDD's own 20 MHz sine. Beside it are vctrl_ripple_mv (VDD −
  VCTRL's means over each CK cycle, max less min, as the ring bench gives it) and notes of VDD −
  VCTRL's and VDD − VBP's 20 MHz sines. The settling run prints settle_vctrl_ripple_mv over its
  window. A void window prints none of them. A scratch run at commit 99d2051 (the bench's own
  warm-up and window functions at ff in band 1, 18,226 time steps, from a warm-up at the formula's
  VCTRL with REF on the FB edge and not the bench's hand-over) reads inloop_k 0.385, 1.61 times the
  ring bench's 0.240 in that band, and vctrl_ripple_mv 1.81 (1.67 mV pk-pk at 20 MHz, 32 degrees
  from VDD's). Through Kvco's 1.152 GHz/V that VCTRL ripple alone moves CK by ±1,200 ppm, about the
  ±1,400 ppm by which the loop's k exceeds the ring bench's there. Its source is not found yet.

## Divider (xschem/tspc.sch, xschem/divn.sch, benches/divider.py)

- **Timestep too small in the divider bench.** ngspice stopped after about 55 cycles of a 1.5 GHz
  pulse clock, because the pulse period is not exact in floating point and its breakpoints
  collided. The clock is now an explicit PWL source with times rounded to 1 fs, and NSEL is driven
  through 1 kΩ.
- **Start-up states could not be forced.** `.ic` and `write` on the kit flip-flops' inner latch
  nodes failed with "no writable vector found", because those nets' names end in `#`. The bench now
  uses the full names.
- **The divider's input load read near zero.** It was taken from the clock source's mean power,
  and an ideal ramp source takes back on the fall what it gives on the rise. The load is now the
  charge drawn on the rising edge divided by VDD.

## VCO core (xschem/dcell.sch, xschem/bias.sch, spice/vcocore.spice, benches/ring.py)

- **No swing from pfet_01v8 loads.** At L 0.3 the regular pfet's |Vt| is near 1 V (3 µA at Vsg 1 V
  for W 1), which leaves no swing at 1.71 V. The loads are pfet_01v8_lvt.
- **Band 0 latched at ss.** With one load header per slice, OUTP and OUTN were joined through an off
  slice's VBP-biased loads, and band 0 latched at the fast end of the window. We went to one header
  per side and switch VBP per slice with a transmission gate and pull-up.
- **Off slices slowed the on ones.** The off slices' load nodes loaded the outputs through their VBP
  loads, and band 0's low level sat 0.11 V above Vctrl. The same per-slice switching of VBP fixed it.
- **Ring power was 3.24 mW at 800 MHz** with loads at L 0.5. The loads are now L 0.35 (the lvt
  minimum) and W 0.5.
- **Wire loads were too light.** With 15 fF a net the ring ran at 0.80 to 0.84 of its bare speed,
  where an extracted ring runs at 0.45 to 0.8. We use 30 fF, which gives 0.63 of bare speed at tt
  and 800 MHz.
- **The bias loop took 20 ns to recover from the ring's start.** The replica's VBP-biased load fed
  back positively, the amplifier had only 28 µA, and its W 5 / L 4 pair starved its tail. The
  replica load's gate now goes to VCTRL, the amplifier has 85 µA and a W 10 / L 2 pair, and the loop
  recovers in about 15 ns.
- **The bench read frequency before the bias had recovered**, with up to 4 % error. Periods are now
  measured after 22 ns, and the two halves of the record must agree within 0.3 %.
- **A temperature set after the header was ignored.** ngspice-45 keeps the header's `.temp` over a
  later `.option temp`, but a later `.temp` line does override it, so the drift runs use that.
- **Preset levels fell outside the window.** The preset sink went into triode with R2 = 20 µm and
  put the levels at −9 % and 75 % of the window. R2 is now 6.2 µm and the preset current 5/3 of the
  reference.
- **Kvco came out low.** Kvco/f at the lock point is 1.3 to 1.5 /V (1.05 to 1.22 GHz/V
  at 800 MHz), against the 2 to 3 /V we planned for. Four attempts traded it against ring power
  (1.77 /V at 3.24 mW, 1.90 /V at 2.17 mW but only 0.80 of bare speed, 1.57 /V at 2.89 mW, and
  1.52 /V at 2.52 mW, which we kept). The filter is sized for the measured gain (design review R1).
- **The ring rejected a supply step but not the 20 MHz ripple.** In the first transistor loop at tt
  (band 2, locked), 36 mV pk-pk at 20 MHz on VDD swung the CK period by ±10.7 ps. That is a supply
  sensitivity of 0.86 against a budget of 0.3. FB wandered ±68 ps about REF and peaked at
  −101.6 ps, so the lock condition was never met. The filter held VDD − VCTRL to 2.2 mV pk-pk, but
  VDD − VBP moved 15.4 mV pk-pk because the VBP buffer does not follow VDD at 20 MHz. The ring bench
  had read 0.18 to 0.25 from the settled response to a 1 % step, which hides this. The ring bench
  now measures at 20 MHz with VCTRL floating on the filter and th attached.

The three attempts below were each measured with the ring bench's ripple run (36 mV pk-pk at 20 MHz
on VDD, filter, bias and th attached, two ripple periods fitted from 30 ns), one band at a time, at
each band's 800 MHz control voltage or mid-window. Before them it read k = 0.297, 0.423, 0.505 and
0.706 in bands 0 to 3 at tt, with VDD − VBP rippling 4.5 to 6.4 mV pk-pk.

- **Attempt 1: VBP held by an amplifier.** A second amplifier now compares VBP with VCTRL and sets
  the VBP buffer's tail, and the bias's reference nodes PB and NREF have 2 pF each to their rails.
  VDD − VBP fell to 0.7 to 1.1 mV pk-pk and k to 0.238, 0.267, 0.295 and 0.337 at tt. What was
  left followed VBN, which rippled 0.3 to 0.7 mV. With VBN and VBP replaced by ideal sources (VBP
  tied to VDD) band 3 still read 0.202. A 1.5 pF capacitor from VBN to VSS changed little (band 3
  0.337 with it, 0.335 without), and 4.5 pF helped band 3 (0.291) but not band 1 (0.276). Ring and
  replica tails of W 12 / L 1 in place of 6 / 0.5 raised the ideal-bias floor of band 3 to 0.229.
- **Attempt 2: a faster replica amplifier.** With twice the tail current (170 µA) and a W 20 / L 1
  pair, VBN rippled 0.25 mV and band 3 read 0.226 at tt, but band 1 stayed at 0.246. A VBP
  amplifier with twice the current, or a VBP buffer of twice the size, left band 1 at 0.247 to
  0.249. With ideal VBN and VBP band 1 read 0.257, so the rest was in the ring cell itself. The
  cause we found is the load headers. Their gate sits at VSS, so their on-resistance, which is part
  of the load, follows VDD. The replica carries the same header, so the amplifier turns the change
  into tail current.
- **Attempt 3: wider headers with their gates bootstrapped to VDD.** Headers of W 4 a finger took
  band 1 from 0.320 to 0.252 at tt (W 8 gave 0.218 in band 1 but 0.263 in band 3). The headers' gate
  node VHG is now held at VSS through a long nfet only, so at 20 MHz it carries VDD's ripple through
  the gates' own capacitance. With binary slices of 6, 4 and 8 fingers this read 0.194, 0.210,
  0.151 and 0.210 at tt, and missed in band 2 at ss (0.282 at 0.651 V) and at ff (0.308 at
  1.096 V). With ideal VBN and VBP, band 2 at ss read 0.305, so the rest is the ring cell's own
  there, where its tail keeps only about 0.13 V above VDSAT.
- **Where attempt 3 leaves k.** With the slices that the band edges need (below), the ring bench
  reads k = 0.198, 0.202, 0.170 and 0.203 in bands 0 to 3 at tt, 0.180, 0.180, 0.521 and 0.192 at
  ss, and 0.178, 0.241, 0.189 and 0.250 at ff. The one miss is band 2 at ss, whose 800 MHz point
  now lies at 0.534 V, near the fast end of the window. There VBN and VDD − VBP ripple 1.85 and
  1.95 mV pk-pk, against 0.24 to 0.71 mV and 0.56 to 1.44 mV in every other band and corner, so
  the bias loops lose their grip as well as the cell. The search picks band 3 at ss (0.784 V,
  k = 0.192), band 2 at tt and band 1 at ff. The next levers are a cascoded tail where the ss
  headroom allows it and the VBP buffer's own supply rejection.
- **Bands 0 and 1 missed each other at 1.89 V and 105 °C** (design review R19). With binary slices
  of 4, 4 and 8 fingers, band 0 ended at 424 MHz and band 1 began at 434 MHz at tt. A base slice of
  6 fingers closed the hole, but at ff and 105 °C band 0 then began at 460 to 468 MHz, over the
  400 MHz row, and bands 0 and 1 overlapped by only 11 % at 1.71 V. At ff and 105 °C a band spans
  only about 1.6 to 1, so adjacent bands must be less than that apart, while band 3 needs about
  18 fingers for 1130 MHz at ss (design review R18). Binary slices cannot give four such steps. The
  cell now decodes B1 and B0 into three slices that come on in turn (3, 4 and 6 fingers over a base
  of 5), for bands of 5, 8, 12 and 18 fingers. At ff and 105 °C band 0 now begins at 390 MHz
  (1.71 V) and 396 MHz (1.89 V), with 19 and 26 % overlap.
- **The replica amplifier ran on a tenth of its current.** The bias diode MPB of the amplifier tails
  shares its net PB with the preset's lower level (R2 and MN2), and MN2's current came mostly through
  R2 from the preset replica. At tt MPB carried 1.9 µA, MAT 23 µA where its note gave about 170 µA,
  and the VBP amplifier's tail MA9 6 µA against about 42 (.op of a scratch bias deck with the ring's
  load, band 2 at 0.85 V, commit 9adebb6). MAT now has its own diode MPA, fed by MN3 from NREF, on
  the net PBA with its own 2 pF to VDD (CPA). MA9 still sits on PB.
- **The full amplifier current made the replica loop oscillate.** With MAT at about 200 µA at tt and
  a W 40 pair, the replica loop's gain (a scratch .ac deck with the ring's load, the loop broken at the
  replica tails' gate) crossed 0 dB at 430 to 620 MHz with its phase past −180° at ss, at ss −40 °C
  and at tt. A power-up of that bias at ss, 1.71 V, −40 °C oscillated near 70 MHz with REP swinging
  from 0.38 to 1.08 V. The whole loop signal passes the mirror (REP drives MA1), the replica's own gain
  from VBN to REP is about 7.8 up to 100 MHz, and the gain falls by only 10 to 13 dB a decade from 10
  to 100 MHz. A Miller capacitor of 0.1 to 1 pF across MA4 made it worse. MAT now runs at 3 × MPA's
  current (55 µA at tt, 46 µA at ss) with the first cut's W 20 / L 1 pair and a W 3 / L 1 mirror. The
  same deck reads 24.2, 14.1 and 18.9 dB of loop gain at 20 MHz at ss −40 °C, ss and tt (first cut
  17.8, 12.8 and 13.7 dB), with 31, 62 and 70° of phase margin (first cut 27, 56 and 57°). That
  break leaves the replica tails off VBN, and they now add 225 fF to it (240 fF for 16 fingers at
  ss, against about 1.1 pF of ring tails in band 3 and 0.3 pF in band 0). Broken at MA1's gate
  instead, the loop gain at 20 MHz reads 22.0, 12.6, 17.4 and 21.1 dB at ss −40 °C, ss, tt and ff
  −40 °C (first cut 17.6, 12.8, 13.6 and 11.2 dB), but above 30 MHz that deck gives no clean
  crossing for the new sizes, so their stability rests on power-up runs: at ss −40 °C, ss, tt and
  ff −40 °C the bias settles with REP within 2 mV of VCTRL and no ringing after 500 ns.
- **The replica loop cannot give the correction that slow and cold needs.** In a scratch .ac deck
  (ring's load in band 3, ss, 1.71 V, −40 °C, VCTRL 0.6545 V riding on VDD as the filter holds it),
  VBN moves against VDD by 0.0025 V/V at 20 MHz with the first cut, 0.0057 with the present sizes and
  0.0076 with the oscillating 200 µA amplifier, where the crossings note needed 0.05 to 0.1 V/V (1.8 to
  3.6 mV for 36 mV pk-pk). At 5 MHz, where every version is fast enough, it reads 0.0018 to 0.0044, so
  loop speed is not what is missing. The replica's tail drain RCS follows VDD by 0.93 of it, as the
  ring's tails do, but it sits at a fixed VDS in saturation, where its current hardly depends on its
  drain. The ring's tails come within 0.11 V of VDSAT on the switched state and lower at the crossings
  of each cycle, and that is where their current follows the drain. Moving the replica pair's gate
  from VDD down by 0.1 to 0.4 V (a scratch source) gave 0.0078 to 0.016 V/V, a third or less of what
  is needed. A scratch copy of the
  ring bench's ripple run at this crossing, band 3 at 0.6545 V, fitted from 130 to 230 ns, reads
  k = 0.425 at 798.8 MHz with the present sizes, VBN rippling 0.21 mV pk-pk, and 0.435 at 798.7 MHz
  with the first cut's bias in the same copy (VBN 0.13 mV), as recorded above. In that copy th's delay cells have L 1 in place of 0.5 on their pfet_01v8_hvt,
  because at −40 °C the kit's model check stops ngspice on the W 0.42 / L 0.5 device (negative Dsub
  and Pclm). Open.

- **The band switches sat in the tails' gate path** (design review R23, R29). Each switched slice
  took VBN through a minimum nfet (W 0.42 / L 0.15) in series with its tails' gates, so the
  switch's channel noise reached the gates unfiltered. A .noise of one stage at ss (band 3, VCTRL
  0.784 V, bias from the bias cell, inputs 0.4 V apart; a scratch deck on the cell of commit 9adebb6) put 82 %
  of the differential output noise at 10 MHz in XMPS1 to XMPS3 and 16 % in the tails. The tail
  gates now sit on VBN, and each switched slice has a leg switch at its tails' sources (MS1 to MS3,
  W 6 / L 0.15, one finger for each tail finger, gates on the slice's on level; commit e94c67a). The same deck now
  reads 0.42 of the old rms noise with the inputs 0.4 V apart and 0.75 with them 0.2 V apart (the
  balanced point is the pair's and is unchanged), and the tails hold 85 % of it. A switch at the
  tails' drains read the same noise and kept the slice's current exact, but an off slice's tail
  then sits in triode with its whole gate capacitance on VBN, 1.98 times today's load in band 1,
  which the search picks at ff. At the sources an off slice's tail sources float up until its
  channel is off. The price is degeneration. With W 3 the switched slices carried 10 % less current
  a finger than the base slice at ss, and with W 6 they carry 5 % less, with 3.6 mV across the
  switch at 105 °C and 2.6 mV at −40 °C (DC, inputs fully switched, scratch). In a scratch ring
  with its bias at ss, band 3 runs at 1216 MHz at the window's fast end, and the switch of slice 1
  averages 8.3 mV there. VBN's capacitance into the four ring cells, from an .ac at 20 MHz of the
  ring at its DC point on the bias (scratch decks on the cells of commits 9adebb6 and e94c67a, VCTRL
  0.80, 0.784 and 0.75 V at tt, ss and ff), in pF:

  | corner | before, bands 0-3 | after, bands 0-3 | picked band, after / before |
  |---|---|---|---|
  | tt | 0.60, 0.95, 1.42, 2.10 | 0.96, 1.22, 1.56, 2.07 | band 2, 1.10 |
  | ss | 0.56, 0.88, 1.29, 1.82 | 0.93, 1.16, 1.47, 1.94 | band 3, 1.07 |
  | ff | 0.64, 1.02, 1.52, 2.27 | 1.01, 1.28, 1.65, 2.20 | band 1, 1.26 |

  Band 0 carries 1.6 times its old load, since its thirteen off tails still add about 7 fF a
  finger against 24 fF for an on one.
  The ring bench at ss (`signoff sim signoff/kintrak.toml ring --corner ss`, commit e94c67a) reads
  band 0 from 179.6 MHz and band 3 to 1212.6 MHz (180 and 1200 before), overlap 52.0 %, gain ratio
  1.28, drift margin 33.3 %, vcocore's power 5.53 mW at mid-window, and k = 0.154, 0.158, 0.380 and
  0.127 in bands 0 to 3 (0.180, 0.180, 0.521 and 0.192 before, commit 8e82412). The search still
  picks band 3 at ss. Band 2 still misses there, where its 800 MHz point lies at 0.548 V and VBN and
  VDD − VBP ripple 1.71 and 1.98 mV pk-pk. The bench's tail_margin read each tail's drain against
  VSS, which for slices 1 to 3 counted the switch's few mV as margin, so it now reads the drain
  against the leg switch's node.
- **The ring's k at the low supply is a row now (design review R28).** The ring bench reads k at
  the corners only, from 30 ns, and voids a band whose ring is still settling, so the slow and cold
  case showed no figure there. The ksupply bench takes the band by the search's rule from each
  band's quarter points, as the model bench does, and runs the ring bench's ripple deck at that
  band's 800 MHz voltage to 230 ns, fitting two ripple periods from 130 ns. The row
  ring_ksupply_low holds k to at most 0.25 at 1.71 V, −40 °C and 105 °C of each corner. At ss,
  1.71 V, −40 °C it reads 0.434 in band 3 at 0.6587 V (790.8 MHz, the mean period drifting 0.05 %
  over the fit), with VDD − VBP rippling 1.76 mV, VBN 0.15 mV and VDD − VCTRL 0.02 mV pk-pk. The
  same run fitted from 30 ns reads 0.409 with a drift of 1.1 %. At 105 °C, the ss corner's own
  conditions, it reads 0.193 in band 3 at 0.7823 V (803.1 MHz, drift −0.003 %), as the model
  bench's run at ss read there (0.193, `make model CORNER=ss` at commit 9adebb6), so the later fit
  changes nothing where the ring settles early. Both runs are `signoff sim signoff/kintrak.toml
  ksupply --corner ss` at commit 794fdd0 (the bench of commit f270064 read 0.434 at −40 °C too).
  The cell is unchanged, so the row stays on the pending list until the tail's fix lands
  (Crossings). tt and ff have not run this bench yet.
- **The ksupply bench's quarter points cost more than its ripple run.** Each band's first point
  started from a 600 MHz guess, as ringsim.tuning does, and the slow quarter point from 0.8 of the
  fast one, where at ss and −40 °C it runs at 0.48 of it. At −40 °C the 15 short runs took 41,900
  time steps against 38,201 for the ripple run, and the run at 105 °C was stopped by the bench's
  40-minute bound with the machine shared (commit f270064). Each band now starts from a guess that
  both ss extremes fall inside, and its slow point from 0.66 of its fast one. The quarter points
  then took 9 and 8 runs and 18,057 and 14,579 time steps at −40 and 105 °C (commit 794fdd0). The
  ripple run at 200 steps a cycle is now most of the bench. At 100 steps a cycle, as the model bench
  reads its k, it would cost half as much, which has not been compared yet.
- **The VBP loop rang.** The amplifier MA5 to MA8 holds VBP at VCTRL through the buffer's tail,
  and an .ac run of the bias with the ring's load (four dcells and six d2s slices on VBN and VBP,
  140 fF from VBP to VSS for the drawn wire) read 13, 9 and 26° of phase margin at tt, ss and ff,
  with 12 to 15 dB of peaking from VCTRL to VBP (scratch deck at commit 9adebb6, band 2 at 0.81 V,
  band 3 at 0.784 V, band 1 at 0.90 V). The amplifier's output VBT is the loop's first pole and
  VBP, about 4 kOhm on 1.2 pF, its second. A 10 pF bypass from VBP to VDD (design review R24) made
  VBP the first pole with VBT close behind, and the margin fell to 7 to 16° (with the wider pair
  below). CVB (10 pF MIM to VDD) now sits in series with RZ (res_high_po_0p69, about 760 Ohm at
  tt), whose zero near 20 MHz gives back the phase. The margin is then 68, 70 and 56° at the three
  points above (scratch deck, bias as at commit 3e60bb8) and 51 to 78° at both ends of the control
  window at every corner. VCTRL to VBP keeps 63 to 126 MHz of bandwidth (47 MHz at ff and 1.14 V),
  with 1.6 to 3.3° of lag at 4 MHz. RZ of 300 Ohm left ff at 35°.
  Weighted by the ring's sensitivities at ss (+2.691 GHz/V to VBN, −0.714 GHz/V to VBP, from the
  model bench at ss on commit 9adebb6), VCTRL to the ring's frequency reads −1.39 GHz/V with its
  −3 dB point at 178, 150 and 84 MHz at ss, tt and ff (267 to 300 MHz before, with 4 to 12 dB of
  peaking) and at most 1.7° of lag at 4 MHz.
- **VBP's noise came from the VBP amplifier's mirror.** A .noise run of the same deck at ss put
  83 % of VBP's noise at 10 MHz in MA7 and MA8 and 16 % in the pair, so the pair is now W 8 / L 0.5
  x4 (was 4 / 0.5 x1). With CVB and RZ that takes VBP's noise from 1 to 50 MHz from 435 to 280 µV
  rms at ss (band 3, 0.784 V). The mirror keeps its size, since a W 1 / L 2 mirror moved VBP
  8.6 mV off VCTRL.
  The model bench at ss on commit 9adebb6 read 18.4 ps of random jitter, 13.9 ps of it from the
  bias, and a loop phase margin of 47.2°. In the same .noise deck with those sensitivities the
  bias's frequency noise from 1 to 50 MHz falls to 0.83 of its old rms, most of what is left being
  VBN's. The model bench on commit 3e60bb8 was stopped before its end, so it has no figures.
- **140 fF of wire on VBP does not give the drawn block's ripple on the schematic.** The ring
  bench's 20 MHz ripple run (ring.ripple_point in a scratch copy, vcocore with 140 fF from VBP to
  VSS) read, before and after CVB, RZ and the wider pair (bias as at commits 9adebb6 and 3e60bb8):

  | corner, band, VCTRL | k before | k after | VDD − VBP before (mV pk-pk) | after |
  |---|---|---|---|---|
  | tt, 2, 0.81 V | 0.166 | 0.170 | 1.68 | 0.57 |
  | ss, 3, 0.784 V | 0.190 | 0.192 | 1.20 | 0.48 |
  | ff, 1, 0.90 V (725 MHz) | 0.218 | 0.223 | 1.56 | 0.98 |

  So VBP ripples less but k does not move, and the 140 fF alone does not give the 3.4 to 4.7 mV
  of the extraction. In an .ac run of the bias alone (VCTRL held to VDD), 140 fF raises VDD − VBP
  at 20 MHz only from 0.98 to 1.12 % of VDD's ripple at tt. CVB with RZ then reads 1.10 % at tt
  and 1.01 % at ss (1.08 before), but 2.15 % at ff against 1.81 before. We take it that the VBP
  loop, not the wire, sets the node's impedance at 20 MHz on the schematic, and that what CVB
  removed in the transient is faster than the ripple (the track/hold's switch kick samples VBP at
  100 MHz). The rest of the extraction's VBP ripple has to be found on the extraction itself.
  Taking the ring's loads from VCTRL instead (the other way that design review R24 allows) was
  worse in the same ripple run at ss (band 3, 0.784 V, 140 fF on the loads' net, bias as at commit
  9adebb6): k read 0.323, and VDD − VCTRL rippled 2.27 mV pk-pk against 0.06 mV with the loads on
  VBP, so the ring's load gates disturb the filter node. We keep the loads on VBP.
- **The amplifiers' bias PB is shorted to the preset's lower level (not mended here).** The preset
  resistor R2, its sink MN2 and the switches MS3 and MS4 use the net name PB, which is also the
  gate of the amplifier tails MAT and MA9 and the diode MPB. The preset's current then flows into
  that node, and at tt the tails carry 23 µA (MAT) and 5.7 µA (MA9) in place of about 170 and
  42 µA, and VPRE's lower level is PB itself. With the preset's net renamed in a scratch copy the
  old VBP loop had 4 to 7° of margin; with CVB, RZ and the wider pair it has 49 to 73° over the
  corners and the window ends, and VBP's noise at ss falls from 374 to 200 µV rms.

## Detector, pump and filter (xschem/pfd.sch, xschem/cp.sch, xschem/lf.sch, benches/pump.py)

- **A kit delay cell stopped ngspice at ss.** dlygate4sd3_1 failed a fatal BSIM check on its
  pfet_01v8_hvt W 0.42 / L 0.5 device. The PHERR delays use clkdlybuf4s50 and s25 cells instead.
- **A long start-up pull-up failed the ss model check.** pfet_01v8 W 0.42 / L 20 gave a negative
  Pclm, so the device is L 8.
- **The pump's mirrors starved.** The regular pfet_01v8 has |Vth| near 1 V at L ≥ 0.5 in these
  models, so every analog PMOS is pfet_01v8_lvt.
- **The current reference sat at 0.9 µA with its PNPs off.** Both legs were purely resistive, so
  the amplifier saw no error. R1 is now 1.1 × R3, and a start-up is released through a mirror.
- **Static phase offset was −65 ps.** DN/DNB switched slower than UP/UPB, and both NMOS switches
  were briefly off together. Skewed make-before-break output drivers brought it to −22 ps.
- **The dummy amplifier's offset added to it.** The up and down current difference over its
  transconductance moved the lock point. A 20 µA pfet-lvt input stage and an NMOS feed matched at
  mid-window give −3.5 to +5.9 ps at the lock point (pump bench, tt, ss, ff).
- **The high clamp oscillated** at 340 mV pk-pk on the filter as a two-stage amplifier. It is now
  one stage with level-shifted inputs and a compensation capacitor.
- **Input stages lost headroom when the window moved to VDD − 1.25 V** (0.46 V at ss). The dummy
  amplifier has a pfet-lvt input and the low clamp pfet followers.
- **The low clamp turned on inside the window at ss** with an lvt source device, for a 95 % window
  error. Moving its threshold outward and using L = 2 in its amplifier gave 6.05 %.
- **Timestep too small** at a REF edge with 2 ps steps in the charge runs, and at the end of a
  PHERR run that stopped on a REF edge. The gain runs use 5 ps steps, and every charge run ends
  off the sources' edges, half a cycle past its last read or integration window.
- **10 ps steps in the gain runs read the ±5 ps gain 11 % low** (tt), which the absolute figure hid:
  small_gain_error_pct read 6.07 % against 5.87 % with 1 ps steps, with the gain on the other side.
  With 5 ps steps the ±5 ps gain is within 0.2 % and the figure reads 6.00 %. The integrated cycle
  is now the second, which agrees with the third within 0.05 % of gain.
- **The filter was sized for a gain the ring does not have.** The first sizes (R 5.4 kΩ, C1 28 pF,
  C2 2.2 pF, for 2 GHz/V) give 2.5 MHz at the measured 1.2 GHz/V. With R 8.5 kΩ, C1 40.1 pF and C2 2.33 pF we get 3.55 MHz and 53.4° at
  tt, 3.27 MHz and 51.5° at ss, and 3.24 MHz and 57.2° at ff (open-loop calculation in
  xschem/lf.sch with each corner's measured Kvco and Icp).
- **The pump pushed current into VCTRL when slow, cold and at low supply** (design review R22). At
  ss, 1.71 V and −40 °C the pump bench read a window error of 446 % (main b0cb50f) and up 11.06 µA against down
  24.18 µA at mid-window, and the loop never locked there. A DC sweep of cp alone, VCTRL held by a
  source, showed the low clamp's device sourcing 55 µA at the window's low end, 36 µA at 0.60 V and
  9 µA at 0.70 V. Its OTA's nfet pair sat at G1, G2 ≈ 1.38 V with its sources at 0.68 V, while the
  W 1 / L 2 pfet loads needed 1.02 V of Vsg, so XL sat 15 mV above the pair's sources. The pair was in
  triode, M56 took the tail and CLO never rose above 1.27 V. The followers are now W 8 (Vsg about
  0.2 V lower) and the loads W 4 / L 1 (the same), and the mid-window leak went from 6.5 µA to zero.
  The edge pump bench at commit d6ae59c (unmended cp) read a window error of 37 to 446 % at seven of
  the twelve supply and temperature extremes and 1.8 to 9.7 % at the other five.
- **The clamp thresholds moved into the window at the extremes.** With the OTA mended, a DC sweep of cp
  alone still read 345 and 421 % at ss and tt, 1.71 V, −40 °C, and 156 % at ff, 1.89 V, 105 °C. TLO sat 24 mV inside
  vctrl_lo at ss, −40 °C and THI 5 mV inside vctrl_hi at ff, 105 °C, 1.89 V. I·R of the threshold
  string rose 39 mV from −40 to 105 °C (tt, 1.71 V) and 26 mV from 1.71 to 1.89 V (the threshold
  sink's drain follows VDD). R1 and R3 are now 6.2 % shorter and R2 8.3 % longer, which keeps the
  reference current at tt within 0.5 % and leaves I·R within 5 to 15 mV over temperature, and R4
  and R5 put the thresholds 21 to 53 mV above vctrl_hi and 18 to 76 mV below vctrl_lo over all
  eighteen corner, supply and temperature points (operating points of cp alone). A threshold sink of
  W 8 / L 4 against its own channel-length modulation was tried and dropped, because its current
  came out 20 to 30 % above the W 4 / L 2 mirror's.
- **The low clamp device leaked 128 nA at ff, 105 °C** with CLO at VDD, which alone moves the lock
  point by 61 ps. At L 2 it leaks 5 nA. With these three changes the edge pump bench at commit
  4830bde reads a window error of 1.42 to 2.03 % at all twelve extremes.
  The loop bench at ss, 1.71 V, −40 °C (commit 2582b07, 103,935 time steps, 15.3 minutes) now
  settles: its settling run reads 64.5 ps and 4.5 ppm over its window, from 4.5 ns at the start.
  Its transistor runs still read 140 ps (lock row missed) and 20.3 ps of period jitter. The
  reference run, without step or ripple, drifts from −3 to −151 ps in ten cycles. The refit read
  the ring's period still moving by 1,789 ppm over its 20 ns span, so the transistor runs start off
  frequency, which is the loop bench's hand-over and not the pump. The ring's edges move ±38 ps at
  20 MHz in band 3 there.
- **The static phase offset reached 38 to 72 ps at the window's ends** (edge pump bench, commit
  4830bde, against 25 ps). Mid-window it is 3 to 16 ps at every extreme. Two causes were measured at
  tt, 1.71 V, 105 °C. The dummy amplifier holds VDUM 15 mV above VCTRL at the low end and 11 mV below
  at the high end (4 to 24 mV over the extremes), so PS and NS jump at each switching and share their
  charge with VCTRL. With an ideal follower in its place (a diagnosis deck only) the offset there
  falls from +65 to +10 ps at the low end and from −32 to −20 ps at the high end, but the high end
  still reads −21 to −29 ps at three other extremes, from the units' up and down currents parting by
  up to 3 % at the window's ends. A dummy amplifier with W 4 / L 4 mirror loads and a W 16 / L 2
  pair improved VDUM by 3 mV at most and was not kept. An ideal mirror in its place (diagnosis
  only) still left up to 20 mV, so the error is the pair's: the units' up and down currents differ
  by 0.3 to 0.7 µA into VDUM, which the pair's 84 µS turns into 4 to 8 mV, and its two drains sit
  0.3 V apart. The next levers are a dummy amplifier with more gain and cascoded unit sources and
  sinks.
- **A two-stage dummy amplifier took VDUM's error below 1 mV.** The pfet-lvt pair and its nfet
  mirror now drive a W 8 / L 1 nfet common-source stage with a 40 µA pfet-lvt load on VDUM, and a
  0.9 pF MIM capacitor from OD to VDUM compensates it. The pair's inputs are swapped, so the second
  stage closes the loop, and OD sits at the mirror diode's voltage, so the pair's drains no longer
  sit apart. In a deck of cp alone with the pump off, VDUM is within 0.07 mV of VCTRL at ss, 1.71 V,
  −40 °C at 0.46 V and within 0.5 mV at ff, 1.89 V, 105 °C at 1.12 V, and a 20 mV step of VCTRL
  settles without overshoot. With up or down held at code 11 it stays within 2.9 mV and steady. A first try with a 20 µA load rang ±0.4 V with the pump's down current
  held (all of it into VDUM), because the second stage then ran near zero current and lost its
  pole. It also overshot a 20 mV step by 5 mV (25 %) with the pump off. The edge pump bench
  (commit 7c71a20, 14,429 time steps an extreme, about 2.5 minutes for all twelve with three at
  once) reads a static phase offset of 17.2 to 29.3 ps (37.6 to 71.8 ps at commit 7f10299). The
  low end reads +1.8 to +20.9 ps and the middle −4.8 to +5.8 ps. The high end reads −12.6 to
  −29.3 ps and misses 25 ps at ff and tt, 1.89 V, −40 °C (−29.3 and −28.1 ps). Window errors are
  unchanged (1.42 to 2.03 %). The pump bench's rows hold (commit 7c71a20, tt, ss, ff): window error 1.67 to
  1.79 %, linearity 3.13 to 8.78 % (3.26 to 9.30 % before), spur −76.6 dBc at worst, threshold
  257.8 ps at worst, and PHERR late, lead and locked as before. The pump and detector draw
  0.31 mW in place of 0.23 mW at tt.
- **Longer sink units did not move the high end.** Sink units and their mirror diode at W 8 / L 4
  in place of W 4 / L 2 left the high end at −29.5 ps (ff, 1.89 V, −40 °C) and −28.9 ps (tt, 1.89 V,
  −40 °C), with up still 0.4 to 0.6 µA above down there. The longer diode moved VBN, and with it
  the threshold string's current, so the low clamp turned on inside the window (window error 67 to
  223 % at all twelve extremes, edge pump bench on commit 7c71a20 with this change). It was not
  kept. At the high end the charge a cycle (−0.68 fC at ff, 1.89 V, −40 °C) is four times the up
  and down difference times the reset pulse (0.69 µA × 0.21 ns), so most of it is not the units'
  mismatch. Its source at the switches (injection or the PS and NS swing) is not measured yet.
- **Wider source switches made the offset worse.** M40 and M41 at W 4 in place of W 2 (less drop
  ahead of the source units at the high end) moved down by only 0.05 µA there. The bench read 13.1
  to 31.3 ps with five extremes outside 25 ps (edge pump bench on commit 96340ec with this change),
  as the high end's charge grew at 1.89 V and the low end's at 1.71 V. It was not kept.
- **Open: the high end of the window still reads −25 to −29 ps at 1.89 V, −40 °C** (pending, after
  four recorded attempts). The low end and the middle hold 25 ps at every extreme.
- **PRESET pulled down the pump's current reference.** The inverter that makes PRESET's complement
  drove the net PB, which is also the source of the reference's second leg. With PRESET low it only
  held that leg at VDD, but with PRESET high it pulled PB to 0.27 V against the leg's switch. In a
  deck of cp alone at tt (operating point, VCTRL held at 0.8 V) VGP fell from 1.00 to 0.13 V, VBN
  rose from 0.70 to 1.02 V and cp drew 1.25 mA. No bench had raised PRESET. The pump bench's preset
  run on the netlists of commit c1ccdd9 reads VCTRL at 0.11 to 0.20 V in every count window at tt,
  so preset_error is 752 mV. The complement is now its own net, PRB.
- **The mended reference fell into a relaxation cycle after a cold start.** The inverter had spared
  leg B its switch drop, about 10 mV, so leg B carried 6 to 10 % more current than leg A at the
  working point (operating points of cp alone at five corner, supply and temperature points). In weak
  inversion the ratio grew to about 1.17, past R1/R3 = 1.1, and the amplifier then lowered the
  current further. With PRESET high and VCTRL brought down from VDD, as from a cold filter, the
  reference sank there at 1.89 V and −40 °C in tt, ss and ff, and its start-up fired about every
  290 ns with VGP swinging from 0.86 to 1.21 V (deck of cp alone, with the original drop restored by
  an always-on inverter). The preset run read 9 to 15 mV of error there. Leg B now has its own
  switch drop like every other leg, and R1, R3 and R2 are 280.1, 254.6 and 26.2 µm long in place of
  239.4, 217.6 and 25.45 µm. These lengths came from a grid over the 27 points and keep the unit
  current within −0.9 to +1.8 % of before. The clamp thresholds now sit 27 to 42 mV above vctrl_hi and
  38 to 65 mV below vctrl_lo (21 to 53 and 17 to 76 mV before), and the same kick leaves VGP steady at
  all nine points tried.
- **VPRE could not hold VCTRL against C1** (design review L1). VPRE is the bias cell's unbuffered
  replica node, 10 to 20 kΩ, and C1 sits behind R with the previous level. With PRB alone and the
  reference as it was, the preset run at tt reads VCTRL 139 to 347 mV above VPRE's unloaded level in
  the three count windows, 557 mV at worst. A two-stage amplifier now drives the preset gate and
  senses VCTRL itself. It has a pfet-lvt pair of W 8 / L 1 on a 20 µA tail, an nfet mirror, a W 16 /
  L 1 nfet output stage with an 80 µA load and 0.5 pF of Miller capacitance. It runs only while
  PRESET is high, loads VPRE with one gate, and ties its output to VDUM while off, so the open
  preset gate has no voltage across it. A first version biased from VGP read 4 to 8 mV in the first
  window at tt, because it followed the reference's 6 MHz ringing after the cold start. The buffer
  now has its own resistor bias, and that window reads under 2 mV. In decks of cp alone it holds
  VCTRL within +1.4 and −2.1 mV of VPRE while sourcing or sinking 30 µA at both preset levels of all
  13 corner, supply and temperature points, within 3.6 mV while sinking 100 µA, with at least 48.9°
  of phase margin. The preset run over the same 13 points reads 1.9 mV at worst. Off, it leaves cp's
  leakage into VCTRL unchanged to six digits (five points). The pump bench at commit 0eabdf6 reads
  preset_error 1.85, 1.01 and 0.33 mV at tt, ss and ff. Its other rows move only slightly (window
  error 1.67, 1.69 and 1.80 %, linearity 5.67, 3.11 and 8.72 %, spur −79.1, −76.6 and −81.5 dBc,
  PHERR threshold 332, 377 and 258 ps, against 1.67, 1.70 and 1.79 %, 5.70, 3.13 and 8.78 %, −79.1,
  −76.6 and −81.6 dBc and the same thresholds at commit 8854f69). The edge pump bench (commit
  0eabdf6) at the four extremes of ss and ff reads a window error of 1.42 to 2.02 % and a static
  offset of 17.2 to 29.3 ps (ff, 1.89 V, −40 °C: 29.27 against 29.26 ps at commit c1ccdd9). The loop
  bench at tt (commit 0eabdf6, 84,546 time steps, 28.4 CPU-minutes) reads 37.2 ps of phase error, no
  count errors, −20.6 % step residual, 1.81 ppm, 29.1 ps settled, 8.73 ps period jitter, 1.20 %
  slave error, 0.64 % DQS shift, 8.10 mW and a 0.04 mV pedestal, against 36.7 ps, 0, −21.8 %, 2.71
  ppm, 29.0 ps, 8.67 ps, 1.20 %, 0.65 %, 8.10 mW and 0.04 mV in the clean-clone CI of commit
  76f68b1.
- **The pump's noise peaked near 6 MHz** (design review R23). A .noise run of cp alone at ss (code 01,
  VCTRL held at 0.71 V, UP and DN on, as the model bench's pump deck, scratch deck on the netlist of
  commit 9adebb6) reads 8.5 pA/√Hz from 1 to 3 MHz and 23 pA/√Hz at 7 MHz. At 6 MHz, 70 % of the
  noise power came from the reference amplifier's XM10 to XM13, whose loop through VOA, VGP, NA and
  NB peaked there with only M8's 0.4 pF on VOA. From 1 MHz down most of it came from the sink mirror's
  diode M19 and its feed M18, a 5 µA leg copied four times into the sinks. The sources take VGP like
  the master, so the reference's own noise cancels between up and down except where VBN lags VGP.
  The sink leg M17 to M20 now runs at 20 µA (four of each, the same density), and C6, a 1 pF MIM,
  loads VOA. The same deck then reads 5.4 pA/√Hz at 1 MHz and 4.9 pA/√Hz at 6 MHz, with no peak. Taken
  through the model's loop at ss (lf.sch's Icp, R, C1, C2 and Kvco, a 2 % duty), the pump's share
  goes from 2.5 to 1.15 ps in that deck. C6 alone gives 1.87 ps (3 pF gave 1.76 ps, so 1 pF was kept)
  and the leg alone 1.30 ps. The leg costs 15 µA. The model bench's own loop at ss (band 3, code 01,
  VCTRL 0.7841 V, Icp 16.89 µA, Kvco −1.388 GHz/V, R 9.95 kΩ, C1 44.9 pF, C2 2.62 pF and a 409 ps reset
  pulse, from its run on the netlists of commit 9adebb6) takes the same deck's spectrum at 0.7841 V
  through phase_noise to 4.27 ps before (the clean-clone CI read 4.2 ps), 1.82 ps at commit f743ec7
  and 1.93 ps at commit d6e1d0f, with the dummy amplifier below. The model bench itself, run at ss on
  9adebb6's cp, stopped at its 100-minute bound under the machine's load and gave no figure. At commit
  d6e1d0f it reads rj_pump_ps 1.94 ps (4.2 ps in the clean-clone CI of 9adebb6), rj_ps 18.03 ps
  (18.4), the resistor 2.53 ps and the reference 0.22 ps, so pump, resistor and reference together
  read 3.19 ps against their 3 ps. The reset pulse is 4 % of the REF
  cycle at ss, and the white part of the pump's noise scales with it.
- **The pump moved VCTRL against VDD under the 20 MHz supply ripple** (design review R30). A scratch
  deck of pfd, cp and lf (code 01, REF and FB ideal and coincident, 36 mV pk-pk at 20 MHz on every
  supply, a sine fitted from 0.2 µs on) reads 0.58 mV pk-pk of VDD − VCTRL at tt (VCTRL 0.7965 V)
  and 0.62 mV at ss (0.71 V), and 0.30 mV at tt with the detector held off. lf alone holds it to zero.
  With an ideal follower in place of the dummy amplifier (a diagnosis deck only) tt reads 0.19 mV.
  AC runs of cp with VCTRL moved exactly with VDD named the path. At 20 MHz VDUM stood 1.08 V/V away
  from VCTRL at tt and 0.75 to 1.28 V/V over the window at ss and ff. Above the amplifier's 15 MHz its
  nfet second stage M74, with its Miller capacitor, held VDUM from VSS, and the tie of VPO to VDUM
  (M88, M89) also hung C5 (0.5 pF to BO, held at VSS) on VDUM. So PS and NS shared
  (VDUM − VCTRL) × their capacitance with VCTRL at every pump pulse, and the pair's gate M45 drew
  1.35 µA per volt of ripple from VCTRL, half of what the idle pump drew (2.7 µA/V). The rest is
  capacitance from VCTRL to VSS in M61 (0.47 µA/V), M71 (0.45), M70 (0.36) and M42 (0.18).
  The pfet-lvt pair now folds into nfet cascodes (M46, M47 sinks, M90, M91, biased by M94 and M95)
  under a pfet mirror (M92, M93), so OD and the second stage (M73, pfet-lvt 6 × W4/L1 at 60 µA, with
  the nfet load M74) are held from VDD. The tie is W0.42/L8, 100 to 300 kΩ. VDUM now stands 0.06 to
  0.17 V/V from VCTRL at 20 MHz, the idle pump draws 1.3 to 2.3 µA/V (1.8 to 3.8 before, tt, ss,
  ff, both window ends), and the deck reads 0.215 mV at tt and 0.232 mV at ss. With a 20 mV step of
  VCTRL VDUM overshoots by at most 3.3 mV with up or down held (tt, ss, ff) and settles within 0.7 mV
  of VCTRL at tt (2.4 mV with up held at ss, 0.96 V). With the pump off it sits −0.33 to +3.2 mV
  from VCTRL at the window's ends over the twelve supply and temperature extremes (−0.23 to +2.5 mV
  before, both worst at ss, 1.71 V, −40 °C, at the high end). The static offset of a scratch copy of the edge
  bench's deck moves by 1.2 ps at most at ff and tt, 1.89 V, −40 °C, ss, 1.71 V, −40 °C and ff, 1.71 V,
  105 °C (ff, 1.89 V, −40 °C high end: −34.7 against −34.4 ps on 20 µA). The amplifier draws 65 µA
  more. Tries that were not kept, all AC runs at tt: a larger C1 (1.8 and 4 pF) moved VDUM further
  from VCTRL (1.26 and 1.12 V/V). A resistor load to VDD in place of M73, with a capacitor from OD
  to VSS in place of the Miller capacitor, left 0.45 to 0.53 V/V at 10 kΩ and 0.27 V/V at 5 kΩ, drew
  100 to 200 µA and overshot 13 to 25 %. An nfet-lvt pair fed by pfet followers, with the strong tie,
  left 0.44 V/V. The folded amplifier with the strong tie left 0.41 V/V, and with a 40 µA second
  stage it overshot 40 to 52 % with up held. The pump bench at commit d6e1d0f reads at ss a window
  error of 1.69 %, linearity 2.96 %, spur −76.6 dBc, PHERR threshold 376.6 ps, preset error 0.92 mV
  and 0.337 mW (1.69 %, 3.11 %, −76.6 dBc, 377 ps and 1.01 mV at commit 0eabdf6), and at ff 1.80 %,
  8.19 %, −81.6 dBc, 257.8 ps, 0.33 mV and 0.491 mW (1.80 %, 8.72 %, −81.5 dBc, 258 ps and 0.33 mV).
  Its run at tt stopped at the bench's 60-minute bound under the machine's load, after printing a
  window error of 1.67 %, linearity 5.37 %, PHERR late, lead and locked as before and 0.406 mW, so tt
  has no row figures at this commit. The edge bench at
  the two worst extremes reads a static offset of 29.51 ps at ff, 1.89 V, −40 °C (29.27 ps at commit
  0eabdf6) and 27.96 ps at tt, 1.89 V, −40 °C (28.1 ps at commit 7c71a20), window errors 1.80 %. Its
  full runs of ss (commit f743ec7) and ff (commit d6e1d0f) stopped at the bench's 8-minute bound
  while waiting for ngspice slots and gave no figure.
  M18 at W 3.90 in place of 3.96 (1.5 % less sink current) moved every offset up by 3 to 6 ps in a
  scratch copy of the edge bench's deck. The high end at tt, 1.89 V, −40 °C went from −28.5 to
  −25.2 ps on 20 µA, but the low end at ss, 1.71 V, −40 °C rose from +18.1 to +21.9 ps, about 26 ps
  on that corner's 17 µA. It was not kept. The deck's 0.58 mV is part of the 2.02 mV that the loop's
  settling run reads. The loop was not run here, so the rest is not found yet.

## Slave side (xschem/d2s.sch, xschem/th.sch, xschem/slave_*.sch, spice/vcocore.spice, benches/slave.py)

- **d2s gave no output edges.** A pfet and nfet diode-stack bias gave 1 to 4 µA tails, and when
  sized up its current tracked VDD (−290 to −620 ps/V of delay). A res_high_po bias gives −128 to
  −228 ps/V.
- **d2s output stuck near its tail node.** The 0.84/0.3 pfet mirror needs 1.34 V of Vsg because the
  pfet's |Vt| is near 1 V. The mirror is now 2/0.15.
- **d2s duty reached 53 %.** The 0.42/0.42 cross-coupled pair and the output pull-down were weak.
  A 1.68/0.84 pair and a W 1.3 output nfet give 49.7 to 50.4 % (slave bench, tt, ss, ff).
- **"could not find a valid modelname".** nfet W 0.25 is below the model's range, so every nfet is
  W 0.42 or wider.
- **th showed an 18 to 25 mV "pedestal".** It was VBP's switching kick through the bench's 1 kΩ
  source, not hold error. The pedestal is now measured from 0.5 ns after the switch opens, and a
  switch of W 2/4 in place of 4/8 cut the kick by about 30 %.
- **The slave ran 5.5 % of T/4 fast.** An unbiased dummy next cell lacks an active cell's gate and
  Miller capacitance, so the dummy is now a whole dcell on VBN2.
- **The slave ran 10 to 13 % fast at ss and ff.** Its stage wires were 15 fF while the ring's had
  moved to 30 fF. They are 30 fF now, and the ring's d2s dummy is used by name (ring_d2s_dummy).
- **Slave mismatch spread 6.6 % between two samples.** bias2's buffered VBP2 missed the master's
  VBP by up to 37 mV under mismatch (σ 13 mV). The slave's load gates now take VHOLD directly and
  bias2 makes only VBN2, which gives σ 0.88 % over 30 samples (slave bench, tt).
- **The bench chose band 1 at 0.56 V.** Picking by frequency at mid-window ignores the bands'
  different gains, so the bench picks by the estimated 800 MHz control voltage.
- **The bench found no band.** Runs of 24 ns ended before the bias loop settled (30 to 40 ns). The
  runs are 50 ns, with an 80 ns retry.
- **VHOLD took hundreds of ns to acquire from 0 V.** The bench sets `.ic` to the trimmed VBP and
  holds EN low until 25 ns.
- **Open: the slave reads 6 to 9 % of T/4 long with a 400 MHz DQS.** Between 400 MHz edges the
  slave cells' outputs settle to full swing, which a ring stage never does. With DQS at the CK rate
  (800 MHz, as a DDR strobe toggles) the slave bench reads 100.4 to 100.6 %. The loop bench drives
  DQS at 400 MHz, which is a stimulus error, so its slave_delay row fails until the loop bench
  drives DQS at the CK rate. The first edge after an idle strobe carried the same extra delay (the
  next note).
- **The first rising edge of a burst read about 10 % of T/4 long.** A read strobe idles low, and
  the idle slave cells settle to their full swing. Their off side reaches VDD and their on side
  0.816 V, where a ring stage at 800 MHz turns at 1.740 and 0.840 V and XS1 at 1.752 and 0.821 V.
  The first rising edge then has further to go in both cells (XS1 109 % and XS2 112 % of T/8), and
  the edges after it start from a ring stage's levels again. The slave bench's measurement run now
  starts from the idle operating point with DQS low, gives it a one-cycle preamble and prints
  dqs_first_edge_pct over the burst's first four edges (commit c73c0f1). At tt without mismatch
  those edges read 110.38, 100.03, 101.89 and 100.84 % of T/4, against 100.79 % for the settled
  ones. Over the 30 samples at tt the worst of them read 5.2 to 13.2 %, always on the first rising
  edge (105.2 to 113.2 % of T/4), so every sample missed the 5 % row. The run starts VHOLD at the
  predicted VBP less the drift that DQS gives it, as before, so the first edges see VHOLD about
  4 mV above VBP. The same nominal sample with DQS low
  until 110 ns and th tracking through the idle read its first edge at 109.66 % in place of
  110.38 %, so the bench's figure errs by 0.7 % on the long side.
- **Idle keepers: the fixes tried.** The first four were made in a scratch copy of that
  measurement run (30 ns, tt, no mismatch), the first three with an ideal IDLE source as the only
  stimulus added.
  - Keepers pulling current out of the high outputs of all four cells, their tail gates straight on
    VBN2, IDLE released 0.6 ns after DQSP's first rise. One tail finger of keeper (W 6) gave a first
    edge of 103.3 %, but the second read 104.4 % and the third 102.9 %, because the keepers'
    switching kicked VBN2 and slowed the cells' tails for the next edges.
  - The same with the keepers' tail gates on VBN2 through 100 kΩ and 200 fF. With W 8 the first
    four edges read 100.2, 103.0, 102.4 and 101.9 %.
  - Keepers on XS1 and XS2 alone, with their gate-side devices at W 0.42: 100.3, 101.7, 101.9 and
    101.2 %, a worst edge of 1.9 % against 2.2 % with all four cells. Released 0.3 ns after DQSP
    in place of 0.6 ns, XS2's high output relaxed before its input switched, and XS2's first edge
    read 104.7 % of T/8 against 101.4 %. The keepers' devices, held off, slow the settled delay by
    0.3 % of T/4.
  - The keepers as built below, with the real idle detector: 0.67, 0.8 and 0.9 µm of keeper a tail
    finger gave first edges of 103.9, 102.4 and 101.2 %, so 0.9 µm was kept.
  - The fix (commit 730a98b). XK1 and XK2 in the slave level pull a band-scaled share of the tail
    current out of XS1's and XS2's idle-high outputs. Each is gated by its own cell's input, and
    IDLE comes from a slow detector on DQSP, which drops it 0.53 ns after DQSP's first rise at
    tt. Without mismatch the slave bench then reads dqs_first_edge_pct 1.75 % at tt (band 2), 3.56 % at ff (band 1) and 3.01 % at ss (band 3), and delay_pct 100.98 % at tt
    against 100.79 % before, from the keepers' loads when off (ss and ff read 100.91 and 101.20 %
    and were not run without the keepers). Over the 30 samples at tt dqs_first_edge_pct reads 0.65
    to 6.40 % against 5.2 to 13.2 %, and slave_mismatch 1.294 % as before. Sample 7 still misses the
    5 % row at 6.40 %, on its falling edges: its settled falling edges read 106.1 % of T/4 too, so
    this is that sample's mismatch, not the idle. The loop bench at tt reads lock 38.4 ps, slave
    delay 1.35 %, DQS shift 0.80 %, period jitter 9.02 ps and power 8.11 mW, all met.
- **The keepers and their detector were devices in the slave level.** XID, XDEC, XK1, XK2 and XRK
  sat as kit devices in spice/vcocore.spice, and the ring's d2s dummy in a SPICE file of its own.
  They are now xschem leaf cells (slave_idle, slave_band, slave_keeper, slave_rk and
  ring_d2s_dummy) with the same devices, sizes and nets, read back from their netlists. xschem
  writes each device's junction areas and perimeters, which the SPICE subcircuits left at zero. A
  scratch comparison at commit 0d3a132 (the old wire loads, tt, band 2, VCTRL 0.81 V, VHOLD on VBP,
  DQS idle for 6 ns and then at 800 MHz) read the ring at 800.362 MHz before and 800.636 after,
  the settled slave delay at 315.62 and 315.92 ps, and the burst's first four edges at 313.9,
  314.9, 317.6, 316.3 ps before and 316.9, 315.4, 317.8, 316.5 ps after. IDLE fell 37 ps later,
  because A's junctions slow MR's discharge. The first edge thus moved by 0.9 % of T/4 and the
  rest by 0.1 % or less. signoff run signoff/vcocore.toml on these cells (commit 64c4567) ends
  SIGNOFF PASS: DRC, LVS, the layout's fault caught, and top_band_fast_end at 1377.3, 1046.27 and
  1816.43 MHz at tt, ss and ff. Three runs before it passed DRC, LVS and the fault too, but their
  vcocore bench passed its 10-minute bound at ss or ff while it waited for ngspice slots on a
  loaded machine.
- **Open: slave power is 2.8 to 3.1 mW against its 2.0 mW budget.** Four live dcells (conv, the two
  measured cells and the dummy next cell) draw about 0.7 mW each, plus bias2.

## Bench run time (benches/ringsim.py, ring.py, bands.py, pump.py, divider.py, slave.py)

- **Most ring points ran twice.** A point whose first guess missed its bracket was run again, and
  the refine, lock, drift and crossing points all started from a 600 MHz guess while they sought
  800 MHz. A band's first point guessed 1.3 times the band below, where adjacent bands run 1.40 to
  1.53 times apart. The searches now pass their target as the guess and the band step is 1.45, which
  took the ring bench from 57 to 41 ngspice runs at tt.
- **A slow band end took four runs.** A ring at a quarter of its guess showed too few periods and
  read as unsettled, so the run was doubled twice before it was bracketed again (86,000 steps for
  the band-edge bench at ss, 1.71 V and −40 °C). The rough frequency now brackets it on the first
  retry, which is made four times as long at once, as the doublings made it. Reading such a ring
  from 22 or 44 ns in place of 88 ns read it 0.1 to 0.2 % low, since a slow ring's bias still moves.
- **Measuring every point from 16 ns read slow points low.** From 16 ns, points from 450 MHz up at
  the three corners read within 0.02 % of their reading from 22 ns, but 180 MHz at ss, 280 MHz at
  ff and 396 MHz at ff, 1.89 V and 105 °C read 0.1, 0.07 and 0.05 % low. A point now waits nine
  periods of its bracket's lowest frequency, from 16 ns up to 22 ns, so every point below 570 MHz
  keeps the full 22 ns. The stage's least tail margin, a least value, moved 2.4 % at ss with the
  earlier start, so the stage levels are still read from 22 ns. At ff the top band's fast point
  then ends 0.6 ns after 22 ns, and its low level read 2.1 % high from that part of a cycle, so the
  levels take at least the run's last eight cycles.
- **Coarser steps moved the figures.** 52 in place of 60 steps a cycle of the bracket's top read
  every ring point 0.03 % low (tt, ss, ff), and a 24 ps in place of 20 ps step moved the slave's
  delay by 0.04 % of T/4, its pin shift by 0.09 % and its pedestal from −0.044 to −0.083 mV. Both
  steps were kept.
- **One ripple period is not enough for k.** Fits of one 20 MHz period read k 1 to 2 % apart from
  window to window, against 0.3 % for two periods, and 1.2 % below the two-period value on average
  (tt, band 2). The ripple runs keep two periods from 30 ns, and take 206 in place of 220 steps a
  cycle, which read k within 0.05 %. These four runs are about half of the ring bench's time steps,
  so the ring bench stays above eight CPU-minutes a corner.
- **The slave's measurement run cannot start earlier.** Taken from 70 in place of 100 ns, its
  pedestal read −0.061 in place of −0.044 mV, as VHOLD still tracks the trim's start error.
- **The 30 slave samples took 88 CPU-minutes.** Every sample made a band run and one or two trim
  runs of 50 ns, each started from the operating point, and then a 150 ns measurement run read from
  100 ns, about 15,300 time steps (clean-clone CI of commit 1657dbc). The master was not what took
  the time, since it read within 1e-4 of its final frequency 10 ns after its start (the slave
  bench's measurement run of commit b0cb50f, tt, sample 1). VHOLD was. When DQS starts, the slave's
  load gates step it 3.6 to 4.0 mV below its starting value, and th removes only about 45 % of that
  error a REF cycle. A trim run now holds two control voltages 15 mV apart for 13 ns each, with DQS
  toggling and EN low, so one run gives the band choice, the line to 800 MHz, VBP on that line and
  VHOLD's step. The measurement run starts VHOLD at the predicted VBP less that step and reads 20 to
  70 ns, in the same phase of REF and DQS as before. It also checks the master's frequency, and a
  run off by 5e-4 or more is made again. That takes a sample to about 5,900 time steps. Against the
  old bench, delay_pct moved by −0.014 to +0.009 % of T/4 in samples 1 to 7, 18, 20 and 23, and
  sigma reads 1.29 % as before (commit 8efa554).
- **Trim runs at 24 ps read the master slow.** With 24 ps steps in the trim runs and 20 ps in the
  measurement run, the measurement runs read the master 2 to 5e-4 above 800 MHz (the bench just
  before commit 651ffef, with 24 ps trim runs, tt, samples 1 to 3), so both kinds of run use 20 ps.
- **A measurement run can read the master up to 1e-3 below its trim runs.** Once EN rises, sample 7
  read 800.3 MHz before the first track and 799.3 MHz from 16 ns on at the same control voltage,
  while VBP, VBN and VHOLD kept their means within 0.2 mV (the measurement run of commit 8efa554
  taken to 150 ns, tt). The same run of commit b0cb50f moved sample 1 by only 1e-4, so the bench
  does not correct for it. A measurement run that misses 800 MHz is made again instead, which one
  sample in 30 needed (commit 8efa554). The cause is not known yet.
- **Short trim levels read slow bands as no value.** A level's last 9 ns hold fewer than six periods
  below about 670 MHz, so band 1 at ff (737 MHz at mid-window) and band 2 at ss (640 MHz) read NaN,
  and the bench picked band 2 at ff where the old bench picked band 1. Band tries are now read with
  three periods and any step. Band 1 at ff then still read as unsettled, so it ran again with 40 ns
  levels and was measured after the old 100 ns settle. Both corners now pick the old bench's bands
  (3 at ss, 1 at ff) and read delay_pct 100.75 and 101.04 % against its 100.71 and 101.03 %, in
  13,497 and 23,469 time steps (slave bench without mismatch, commit 6d83068).
- **At ss the trim levels are read while the bias still settles.** There the ring moves about 0.25 %
  over the first 16 ns after its start and after a step, against 0.03 % at tt (band 3 at ss, band 2
  at tt, slave bench's trim run of commit 6d83068 with 40 ns levels). The trim's point then missed
  800 MHz by 5e-4, and the measurement ran twice.
- **A measurement run still reads the master below its trim's point.** At commit 5a43b30, 12 of the
  30 samples needed a second measurement run: their first read the master at 799.55 to 799.60 MHz,
  0.5 to 0.6e-3 below 800 MHz, and the second landed within 0.1e-3 (slave bench in signoff sim at
  tt). delay_pct moved by 0.03 % of T/4 or less between a sample's two runs (sample 3: 101.05 and
  101.08 %), so the tolerance costs about 8 CPU-minutes a CI and buys little; it is kept.
- **The CI of commit 5a43b30 did not end within its 120 minutes.** Its benches came to about 370
  CPU-minutes and the planted faults' reruns of the pump and model benches at three corners to about
  70 more: signoff sim at tt of every bench at once gave ring 20.0, model 17.6, loop about 35, bands
  12.1, ksupply 15.3, pump 8.1, divider 3.6 and pumpedge 2.8 CPU-minutes, and 59.8 for the 30 slave
  samples (commit 5a43b30). A machine whose time step is slower than this one's then needs over 120
  minutes. Four things cost time without buying a figure. ngspice expanded vcocore's subcircuits and
  the kit's parameters for 5.4 s at the start of every run. The loop bench, whose runs follow one
  another, waited for ngspice slots behind the other benches: one of its block runs waited 11
  minutes behind the slave's samples. The ring and ksupply benches' ripple runs took 200 steps a
  cycle, where 100 read the same k (band 3 at tt: 0.16900 at 100 steps, 0.16910 at 200). And the
  band guesses missed: a band with nothing known was guessed at 600 MHz (bands 0, 2 and 3 read 414,
  933 and 1328 MHz at tt), and a window's slow end at 0.8 of its fast end, which at 1.89 V and
  -40 C left it at a fifth of its bracket for one run of 513 ns. Fixes: the kit's own ngspice
  settings in each run folder (HSPICE-compatible parameters and no model check), which take the
  expansion to 1.3 s and left every figure of those tt runs equal to the README's; a mark that puts
  the loop bench's waiting runs ahead of the others'; ripple runs at 100 steps a cycle; guesses by
  the bands' ratio and 1.2 of the frequency a volt; and the filter's fault aimed at the model bench
  at tt alone (design review R27). A signoff run of the work tree with these and every bench at once
  still went on past 55 minutes with the model, band-edge and ksupply benches not begun or not ended,
  because the idle slave, half of vcocore's devices, still rode in every ring run. On the schematic
  the slave shares no net with the master but VDD, VSS, the band bits and VHOLD, so the runs whose
  VHOLD comes from a source now leave it out (ringsim.MASTER): the band-edge deck at tt, 1.71 V,
  -40 C gave the same tap crossings to 1 fs after the start-up kick's in 0.37 of the time. The
  clean-clone CI of commit bbb544a left it out of the ripple runs too, and there it was not exact:
  th drives VHOLD, the slave's load on VHOLD shapes th's kick into VBP, and VDD - VBP's slow ripple
  read 0.61 to 0.72 mV at ss in bands 0 to 3 against 0.76 to 1.14 with the slave (k moved by 0.6 %
  or less, and ksupply's tt, -40 C point from 0.256 to 0.249, where 200 steps a cycle also changed).
  The ring, ksupply and model benches' ripple runs now take vcocore whole (ksupply's tt, -40 C point
  reads 0.256 again). The loop bench's ripple point, which gives the behavioural ring only k and
  its phase, took it whole too in the clean-clone CI of commit dbed0a2, and there the window run at
  tt was void: CK moved +117.5 ppm from its hand-over against the 100 ppm limit, where it moved
  +66.9 ppm in the CI of commit bbb544a. The hand-over warm-up itself landed +45 ppm from 800 MHz;
  the loop then pulled CK +162 ppm over the window's first ripple period. So a 0.6 % change of k
  in the settling run's behavioural ring moves the hand-over by 50 ppm at tt, and the loop's ripple
  point leaves the slave out again, as in bbb544a; the hand-over's margin is listed
  (signoff/pending, handover_margin). A flat extraction has no slave to leave out, so the next step
  (vcocore extracted in every bench) gets its run time from elsewhere. Clean-clone CIs: bbb544a
  50 min 3 s and 348.1 CPU-minutes; dbed0a2 51 min 48 s and 356.0 (failed on the void window);
  13fe455 57 min 34 s and 363.4, green, with the loop's slow-and-cold crossing run beside it for
  33 minutes.
- **The slave's trim search read the master off its measurement-run frequency.** Its two-level run
  read the first level over 4 to 13 ns, while the master still settled from its start, and the
  second while the bias overshot after the 7.5 mV step. In 70 ns scratch runs of its decks (tt,
  samples 1 and 2, commit 20ffe21) VBP overshot its settled value by 0.4 to 0.7 mV after the step
  and took 20 ns or more to settle, and at one control voltage the master read 1.8 to 2.1e-4 higher
  over 4 to 13 ns than over 20 to 70 ns, where the measurement run read it within 5e-6 of the
  latter. So the first measurement run read the master 3.9 to 4.8e-4 from 800 MHz against the 5e-4
  allowed, and sample 3 ran it twice (signoff sim at tt, samples 1 to 6, commit 20ffe21). That
  matches the misses of commit 5a43b30 above, whose first measurement runs read 0.5 to 0.6e-3 below
  800 MHz. The search run now holds one control voltage for 18 ns and reads its last 9 ns, and the
  line to 800 MHz runs through that point and the band run's point nearest 800 MHz. The first
  measurement run then read within 2.5e-4 in all six samples, in 8,674 to 8,695 time steps a sample
  against 9,170 to 13,500, with the same bands and delay_pct within 0.04 % of T/4 of the old bench
  (commit 5b1ce16). The slave's th_pedestal_mv moved from +0.011 and −0.029 mV to −0.131 and
  −0.179 mV in the two band 3 samples (2 and 6), as VHOLD now starts from VBP read on a settled
  level, 0.5 mV lower against VBP in sample 2. A first version also took the band run's own line
  where its two points lay near enough. At ss, sample 3's band run read 3.9 and 6.0 % from 800 MHz,
  and on its line the measurement run read 798.97 MHz and ran twice (commit 5818041), so the search
  run is now always made.
- **The loop bench's transistor runs waited for its settling run.** They started from the settling
  run's end, although the refit moves VCTRL to the transistor ring's 800 MHz point anyway and the
  settling run ended within 0.2 mV of the ring table's point at every corner, with its filter
  nodes equal to VCTRL within 10 uV (clean-clone CI of commit 13fe455). At ff the chain of
  settling, refit, two hand-over rounds and the window run took 36 minutes. The refit, the
  hand-overs and the step pair now start from the table's point at rest with the levels that the
  register writes ask for, beside the settling run, whose end must show those levels, and only the
  window run waits for its REF phase. At tt the bench took 17.2 minutes against 23.9 with the same
  figures (hand-over 66.89 against 66.92 ppm, period jitter 8.524 against 8.53 ps; signoff sim at
  commit 6f4aabf).
- **A run could start without the kit's ngspice settings.** Every run rewrote .spiceinit in its
  bench's run folder, and a run starting beside it could read the file empty: band 0's ripple run
  at tt read k 0.186768 with the settings and 0.186763 without, and both values came up in runs of
  the same deck. The file is now written once and replaced whole by a rename (benches/kt.py). The
  clean-clone CI of commit d9a581e ran before this fix.
- **The CI runs past 45 minutes on this machine.** The clean-clone CI of commit 6fc6cf9 took 47 min
  1 s and 327.5 CPU-minutes, that of commit dc5803d 44 min 19 s and 309.9, with the same benches;
  the divider bench, unchanged since, took 9.1, 8.7 and, in that of commit d9a581e, 7.3
  CPU-minutes. The spec check ran its 295 CPU-minutes in 37.6 minutes, the eight cores busy nearly
  throughout, while signoff/vcocore.toml ran alone before it for about one minute and, after it,
  the filter's fault ran the model bench at tt in a clean copy and then in the planted one (4.0
  minutes each) beside the detector's fault (6.6). Commit be90935 ran signoff/vcocore.toml beside
  kintrak's, made the filter's fault the bandwidth row's rerun at three corners, and put ksupply
  first among the project's benches. Its clean-clone CI, an hour later on the same machine, took 55
  min 13 s and 395.8 CPU-minutes and failed: vcocore's top-band bench, waiting for ngspice slots
  behind kintrak's benches, had not finished after its 10 minutes, and the faults took 615 s
  against 474, as the third model run started only when another run ended. Its benches took 18 to
  30 % more CPU time than the same benches of commit 6fc6cf9 (loop 123.3 against 105.5
  CPU-minutes, the slave's samples 72.3 against 55.6), so the machine's time step moved that much
  within the hour. Commit 2703798 reverts it. Not mended: most of the CI's time is the loop and
  slave benches (signoff/pending, ci_run_time).

- **The CI ran past its 120 minutes on a slower machine.** The clean-clone CI of commit f6033fd took
  128 min 9 s and 868.0 CPU-minutes on the machine of 2026-12-26, where the divider bench alone at
  tt took 6.05 CPU-minutes against 2.9 a corner in the clean-clone CI of commit dc5803d on the
  machine of 2026-12-25, and the CI that would have landed it did not finish within 120 minutes.
  Every bench but the loop now takes fewer time steps for nearly the same figures. The slave's band runs
  take a 40 ps step, and its measurement run ends with its third settled hold at 44 ns. The model
  bench's tables take 50 steps a cycle, one pair of runs gives the 800 MHz point, and the ISF takes
  16 kicks in place of 32. The ring, band-edge and supply benches run their tuning and 800 MHz
  ripple runs at 50 steps a cycle and take their first guesses from the bands already run. The pump
  bench reads its lock point from two bands, starts its detector runs from one shared operating
  point and runs its threshold search at 200 ps steps, and the divider's counting runs take 8 steps
  a CK period. Each bench's comment in signoff/kintrak.toml gives its figures before and after. The
  clean-clone CI of commit e3d5a5a took 80 min 10 s and 548.4 CPU-minutes on the same machine, with
  every row's verdict as in that of commit f6033fd (README, Results and Run time). Not mended: the
  aim of 45 minutes (signoff/pending, ci_run_time).

- **Scaled copies of the bias load broke the settling run at ff.** The four load cells and six
  slices were made one instance each of a copy of dcell and of the slice with every device's m and
  mult four and six times (commit 353ae93). The settling deck's first microsecond at tt took 147 s
  against 238 s with VCTRL and VBP equal to seven digits, and the loop bench at tt read the same
  figures (hand-over 52.1 against 47.8 ppm, signoff sim at that commit). In the clean-clone CI of
  commit 9a51271 the settling deck at ff, which differed from that of commit f6033fd only in those
  lines, read the same phase errors up to 1.25 µs into acquisition, then slipped a REF cycle the
  other way, never raised LOCK within 8 µs, and the logic set err at 6.03 µs, so the loop bench
  failed at ff. The change is reverted. Not mended: whether the settling run acquires at ff turns
  on numerical noise (signoff/pending, settle_ff_acquisition).

## Crossings (benches/crossings.toml)

The ring, band-edge, divider and slave benches ran once each at the four crossings of the
specification's ranges, outside CI: slow and cold (ss, 1.71 V, −40 °C, R and C high), fast and hot
at low supply (ff, 1.71 V, 105 °C, R and C low), and tt at 1.8 V and 27 °C with R and C high and with
R and C low. The runs were `signoff sim benches/crossings.toml BENCH --corner CROSSING` at commit
e1f12c4 (the ring and band-edge runs at slow and cold at 295ded6, with the same benches), the slave
with one sample and no mismatch. Every row held at every crossing. The pump and loop benches were not
run. These figures failed:

| crossing | bench | figure | value | limit |
|---|---|---|---|---|
| slow and cold | ring | ksupply_b3, band 3 picked at 0.655 V | no value (0.435 settled) | ≤ 0.25 (budget) |
| slow and cold | ring | ksupply_b1, ksupply_b2 | 0.369, 0.747 | ≤ 0.25 (budget) |
| fast and hot, low supply | ring | ksupply_b1, band 1 picked at 0.686 V | 0.255 | ≤ 0.25 (budget) |
| slow and cold | slave | pin_shift_pct, band 2 at 0.465 V | 93.9 | 95 to 105 (dqs_shift row) |

- **Slow and cold, the ring's k in the picked band is 0.435.** The search picks band 3 there (800 MHz
  at 0.655 V, Kvco −1.95 GHz/V). The bench printed no ksupply_b3, because the mean period still
  drifted 1.12 % over its fit from 30 ns. A 330 ns copy of its ripple run reads k = 0.414, 0.435 and
  0.437 over 30–130, 130–230 and 230–330 ns, as the drift falls to 0.05 and 0.002 %. Band 2 reaches
  800 MHz only at 0.465 V, the fast end of the window.
  The cause is the cell's tail. With VBN, VDD − VBP and VDD − VCTRL held ideal, band 3 still reads
  0.429, so the bias's own ripple (VDD − VBP 1.25 mV and VBN 0.13 mV pk-pk) adds only 0.006. With
  the bias ideal, holding the headers' gate VHG on VDD's ripple gives 0.416 and the two d2s loads on
  a clean supply 0.428, but holding every tail's drain at a fixed 0.416 V, with its current copied
  into the cell, gives 0.089 and no drift. The tails' drain node follows VDD by 31 of its 36 mV
  pk-pk, because the pair's sources follow the outputs' common mode, which the loads tie to VDD, and
  an L 0.5 tail's current follows its drain. Tails of W 12 gave 0.430 (758 MHz at the same VCTRL),
  an lvt pair with its tail drain 70 mV higher 0.414 (836 MHz) and a pair of W 1.4 0.446 (615 MHz),
  so the 0.11 V of tail margin is not the cause by itself. Tails of W 24 / L 2, the replica's too,
  gave 0.327 (714 MHz). With the bias ideal, VBN moved against VDD by 1.8 and 3.6 mV pk-pk took k
  from 0.404 to 0.301 and 0.231 over 30–130 ns, where the bias moves it by 0.13 mV. The replica's
  tail drain follows VDD in the same way (its pair's gate is VDD), so a replica loop fast at 20 MHz
  would make that correction itself. All of these were scratch copies of the ring bench's ripple
  deck at this crossing, and the cells are unchanged. The case is now the project row
  ring_ksupply_low, whose bench fits from 130 ns and reads 0.434 in band 3 at 0.6587 V at ss,
  1.71 V, −40 °C (VCO core). Open.
- **Fast and hot at low supply, the ring's k in the picked band is 0.255.** The search picks band 1
  (800 MHz at 0.686 V). The tails' drain ripples 29 mV pk-pk. With VBN, VBP and VCTRL ideal k reads
  0.271, and with the tails' drain held as well 0.097, so the cause is the same as at slow and cold.
  Here the replica loop takes back a little (VBN ripples 0.70 mV pk-pk). Open.
- **Slow and cold, the slave bench trimmed band 2 where the loop runs band 3.** Its band choice runs
  each band for 50 ns at mid-window and read band 3 as unsettled, because the two halves of its
  periods from 30 to 50 ns differ by 0.34 % against the 0.3 % allowed. The ring there still slows by
  0.9 % up to 110 ns (697 MHz over 30–50 ns, 691 MHz over 110–150 ns in a longer copy of that run).
  The bench then trimmed band 2 to 0.465 V, at the window's fast end, and read a slave delay of
  102.5 % of T/4 and a pin shift (DQS90 − DQSREF) of 93.9 %, 6.1 % short of T/4 against the 5 % of
  the loop's dqs_shift row. The bench's own measurement run with band 3 at 0.6545 V (a scratch run)
  reads 100.2 % and 96.4 %. The band choice only needs an estimate, so it can read an unsettled
  band's frequency without the settling test. The reworked slave bench (commit 497c31f) reads band
  tries that way and picked band 3, but its measurement runs then missed 800 MHz three times. At
  this crossing the master reads about 6 MHz slower in the measurement run than on the trim's line,
  and the correction put the measured point and a trim point on one line, whose slope came out with
  the wrong sign (789 MHz at 0.6596 V, then 783 MHz at 0.6628 V). A measurement that misses is now
  corrected from its own point along the trim's slope, and after two misses on the line through the
  measured points. The bench then reads band 3 at 0.6540 V, 800.00 MHz, a slave delay of 100.2 % and
  a pin shift of 96.5 % (45,812 time steps, `make crossings BLOCK=slave CROSSING=ss_cold` at commit
  55e229a).
- **Slow and cold, the loop's period jitter is 17.2 ps.** The loop bench at this crossing (`make
  crossings BLOCK=loop CROSSING=ss_cold`, commit 8a391da, with the pump's clamps mended) locks: the
  settling run reads 66.8 ps and 4.1 ppm, and the window run 74.5 ps with no count errors and a
  correction of −36.3 %. The hand-over needed two rounds, since its first read +4,857 ppm, and
  the second −60 ppm. Its period jitter reads 17.2 ps against the 12 ps of the period_jitter row,
  from the ring's k of 0.435 in band 3 above, and its CK duty 41.3 to 42.5 %. The slave error reads
  0.90 % and the power 7.71 mW. Open, with the ring's k.

## Logic (rtl/, benches/logic.py, tests/logic/)

- **The clock port could not be called `ref`.** `ref` is a SystemVerilog keyword (an argument passed
  by reference), so Verilator, slang and Icarus all refuse it as a port name. The port is `ref_clk`,
  and the co-simulation vector names it so too.
- **The search's band output would have stepped to band 0 for one cycle after the search.** The band
  counter wrapped from 3 to 0 as it finished, and the sequencer registers b from it for one more cycle
  before ACQUIRE takes over, which would have run the ring in the slowest band for 10 ns. The counter
  now stops at band 3. This was found by reading, before any case ran.
- **The band comparison took 1,150 of 1,630 cells and switched every cycle.** Its two products were
  fed by the running window count. They now take registered counts one cycle after each band's
  second count, so they switch once a band. The cell count stayed at about 2,240 for the whole logic
  (Yosys generic cells, commit 40dfb8e), since a multiplier is the same size either way.
- **At ss_cold with N = 4 the search picks band 1 where band 2's 400 MHz point lies nearer
  mid-window.** The search takes the middle of its two presets for mid-window, and the presets sit at
  17 and 47 % of the window there (ring bench, commit 8854f69), so band 1's point reads 54 % where it
  lies at 34 %. The case search_ss_cold_n4 stays in the logic bench as a listed miss, and the fix
  (presets at fixed fractions of the window) is a change of the bias cell that is not made yet.

## Co-simulation (rtl/kintrak_cosim.sv, benches/loop.py, benches/loopwhole.py)

- **A settling run in parts would have reset the logic at every part.** The settling run went in
  parts of 0.5 µs, each restarted from every node's value, and the logic in d_cosim starts from
  reset in each new transient. The run is now one transient. The control block sets `stop when
  v(lock) > VDD/2`, and at LOCK's rise it sets a new stop at 2.3 µs later (the 1 µs to the window,
  the window and 0.3 µs by which the phase condition may follow LOCK) and resumes, so the run ends
  with its window as the parts did. A run whose LOCK never rises stops at 8 µs. At tt the run now
  takes 74,064 time steps for 6.85 µs against 36,909 for 3.6 µs in parts (loop bench, commit
  76f68b1). START and the 32-cycle preset cost 13,627 of them, and the steps a microsecond are the
  same as before, about 10,800.
- **With any XSPICE device in a deck, ngspice lowers trtol from 7 to 1 for the whole circuit.** The
  settling run with the bridges and d_cosim took 210,126 time steps at trtol 1 against 73,905 at 7,
  and read 29.98 ps and 0.72 ppm against 29.08 ps and 2.26 ppm (tt, with a stand-in logic of the
  same START and ACQUIRE, which is not committed). The bridges pass only logic edges, which the logic
  samples a REF cycle apart, so the decks `set xtrtol=7`.
- **vlnggen wrote its library as `.so` and exited 0 when Verilator failed.** It names the library
  after the first source ending in `.v`, and the sources end in `.sv`. `make cosim` now renames the
  file and fails when it is missing, printing Verilator's log.
- **The breakpoint grid of the whole loop's window stopped the run on a time step too small.** The
  XSPICE square source that puts a breakpoint every few ps once LOCK is high had its frequency
  stepped from 1 Hz to 80 GHz within LOCK's 80 ps edge. Its control now rises through 10 kΩ and
  1 pF. With a corner every 6.25 ps the run took about 600 steps a CK cycle, because ngspice steps
  short after each breakpoint and then doubles. The corners are now 12.5 ps apart, three steps
  fill each span, and the longest is about 6.3 ps, near the 6.25 ps of 200 steps a cycle.

## Random jitter (benches/noise.py, model/phase_noise.py)

- **The random jitter estimate misses 12 ps at every corner.** A trial command bench calling
  `noise.random_jitter` with the parameter files reads 15.3, 18.5 and 13.8 ps at tt, ss and ff
  (commit c58fc88). Two sources hold most of it. The bias gives 11.2 to 13.9 ps alone. A .noise
  summary (ngspice's points per summary) of the bench's own bias deck at ss, 1 to 10 MHz, puts most
  of the ring's frequency noise in the replica's tail XMRT, then in the VBP buffer's amplifier
  (XMA7, XMA8, XMA5, XMA6) and the replica's loads. The replica is one slice of a ring cell, where a
  ring cell in band 3 has 18, and its noise moves all four tails together through VBN. The ring's
  white noise gives 7.7 to 11.1 ps. The same summary of the stage deck at its first bias point (ss)
  gives 77 % of the differential output's noise power to the band slices' gate switches XMPS1 to
  XMPS3, whose channel noise sits in series with the slice tails' gates, and 21 % to the tails. The
  pump adds 1.7 to 4.2 ps, most of it near 6 MHz, where the amplifier that sets its currents (XM10 to
  XM13 in cp) peaks. Not mended yet. The levers, none tried yet: capacitors from VBN1 to VBN3 to VSS
  inside dcell, so that the switches' noise is filtered well below the loop's bandwidth; a larger
  replica and VBP buffer with longer devices, or a filter on VBN and VBP; less peaking in the pump's
  amplifier.
- **The replica's one tail finger set the bias's noise.** .noise of VBN from 1 to 50 MHz in a scratch
  bias deck with the ring's load (ss, band 3 at 0.784 V, commit 9adebb6) reads 110 µV rms, 88 % of it
  from the replica tail XMRT (83 µV thermal, 61 µV flicker), 3 % from each of its loads and about 1 %
  from each amplifier device. The replica is now 16 fingers of each device, at the ring's current
  density (23 µA a finger against 21 µA in the ring's base slice at ss −40 °C, .op). With the
  amplifier above, VBN reads 36 µV rms: the replica tail 25 µV, the mirror MA3 and MA4 15 µV each and
  the pair 9 µV each. The supply current of that deck at tt rises by 0.47 mA (0.85 mW). The model
  bench and the ring bench at ss with these sizes (commit 475ab3c) were stopped in their tuning runs
  after 50 minutes on a loaded machine, so the bias's share of the random jitter, k in the other
  bands and the preset levels are not measured with them yet. Open.
- **The ring's white noise, with the band switches out of the tails' gate path.** With leg switches
  in place of the gate switches (VCO core, commit e94c67a) the model bench at ss (`signoff sim
  signoff/kintrak.toml model --corner ss`) reads 15.6 ps in all: the ring's white noise 5.3 ps
  (11.0 before), its flicker 0.6, the bias 13.9, the pump 4.2, the filter resistor 2.5 and the
  reference 0.2. The ring is inside its 6 ps budget, and the bias is most of the miss. Its free
  ring reads −81.6 dBc/Hz at 1 MHz (−80.6 before). The run notes that the ISF is 8 to 15 % off
  linear at twice the kick charge and that a white and flicker fit of the stage noise misses by up
  to 31 %.

- **The estimate with every mended cell.** With the leg switches, the 16-finger replica, the VBP
  bypass and the mended pump together, the model bench reads 9.26, 8.67 and 9.76 ps at tt, ss and
  ff (`signoff run signoff/kintrak.toml --only spec` on commit 02bdc4c), within the row's 12 ps. At
  ss the bias gives 6.57 ps, the ring's white noise 4.87, the filter resistor 2.22, the pump 1.72,
  the ring's flicker 0.54 and the reference 0.19. The bias is still over its 4 ps budget line,
  because its amplifier could not take more current without the replica loop oscillating.

## Model (model/loop.py, benches/loop.py)

- **The model's step response lagged the transistors' by one REF cycle.** The loop bench's first
  comparison of its step run (REF 100 ps late) with the model read 13.8 % at tt: the model's FB
  phase moved first at the second REF edge, where the transistors' had moved by 10 ps at the first
  (loop bench at tt, run on the model bench's work before commit 4d09b8b, which holds the fix). The model started its clock at the first REF edge, so the DN
  pulse from the FB edge 100 ps before it was lost. A loop whose FB leads at the start now starts
  at that FB edge, with DN on, and the same comparison reads 7.3 % of the step (the model rerun on
  that run's states).
- **The model and the transistors part at ff after the step.** In the clean-clone CI of commit
  957684f, loop.step_error_pct read 5.4 % at tt, 16.4 % at ss and 21.6 % at ff against the
  specification's 20 %. At ff the transistors' step less reference reads -84, -66, -47, -34, -25,
  -20, -18, -16, -13 and -12 ps at REF edges 1 to 10, and the model's -85, -69, -53, -37, -24, -13,
  -4.5, 1.9, 6.5 and 9.8 ps. The first four edges agree within 6 ps, and after them the
  transistors' correction slows to about 2 ps a cycle and does not overshoot. The ring with its
  bias at ff (band 1, 0.835 V) reads 794.9 MHz from the first 10 ns after a 5 mV step of VCTRL to
  400 ns, so the slow part is not the ring's bias. It lies in the detector, the pump or the filter
  at errors of 10 to 30 ps, where the pump bench's gain runs (5 and 100 ps) do not look. Not mended.

## Small layout cells (layout/rowcell.tcl, layout/ring_d2s_dummy.tcl, slave_idle.tcl, slave_band.tcl, slave_keeper.tcl, slave_rk.tcl)

- **Devices landed 0.155 um off their planned place.** The first ring_d2s_dummy drew the input
  devices 0.155 um above the rows that the wiring expected, and Magic's full rules found 72 li
  spacing errors around their gate pads. The kit's generator centres a device's outline, not its
  gates, when one gate contact is left out (topc 0 or botc 0). The shared device procedure now
  measures the gate area of each generated subcell and places the subcell by the centre of its gates.
- **The contacts were missing and every terminal was its own net.** Once the device placement read
  the gate area in microns (`units microns`), the kit's mcon and via1 procedures painted nothing:
  they read the box in internal units, saw it as too small and only printed a warning. DRC still
  read zero, and netgen found each device terminal on a net of its own. The device procedure now
  goes back to internal units right after the measurement.
- **The substrate tap's implant stood out of the cell.** With the p-tap strip starting 0.035 um
  above the bottom edge, the psdm that the GDS grows around it (0.125 um) reached 0.09 um below the
  cell, where a row underneath could clash with it. The tap now starts 0.125 um up, and
  ring_d2s_dummy's devices moved up 0.1 um to keep 0.27 um from it.

## Bias layout (layout/bias.tcl)

- **The resistors came back as generic poly in the project's match.** The GDS was written after
  `drc style drc(full)`, which loads Magic's DRC output style, and that style writes no RPM layer
  (86/20). Read back, XR1 and XR2 were res_generic_po. The GDS is now written before any DRC style
  is loaded.
- **PSELB had no column and split into four nets.** The pin nets were taken out of the column list
  with a regular expression, and "PSEL" also matched PSELB. The pins are now left out by exact name.
- **A gate stub of MA7/MA8 crossed a tap's stub and shorted BX to VDD** with no DRC error, because
  the two met1 stubs overlapped completely. The router now moves a gate stub along its pad when it
  would cross a stub from the row above and stops with an error when it cannot, and lowPmos has a
  gap before its last tap.
- **The two MIMs were 0.6 um apart**, under capm.11 (1.34 um from capm to unrelated metal3). They
  are now 1.5 um apart.

- **The p+ ring under the resistors broke poly.9.** The first guard ring kept 0.34 um from every
  row, as it does from the transistors, and Magic found 22 places where XR1 and XR2 came within
  0.48 um of its diffusion. The ring now keeps 0.55 um from the resistor row.
- **A gate stub of MSU2 crossed a strip stub of the buffer's tail (VBT).** With the rings the
  start-up devices moved under the amplifier row, and the router stopped on the crossing. MSU3
  and MSU2 swapped places.
- **KLayout DRC read zero from an old report.** The kit's deck writes a relative report path
  beside the GDS, not in the folder it is run from, so the counts came from the reports of an
  earlier run. The runner now passes an absolute path, deletes the report first and fails when
  none is written.
- **The MIM tabs ran over the resistors.** Anchored under the top rail in the smaller cell, the
  capacitors came down into the channel above the resistors, so their tabs had to reach the
  channel under them. The cell is now tall enough that the capacitors clear that channel, which
  keeps metal3 and metal4 above y 18.9 um.
- **The first drawing of the mended bias shorted VBZ to VDD.** It joined CVB's top plates in
  metal4 straight across the gaps between the units, but the kit's MIM generator brings each
  unit's bottom plate up to metal4 along the unit's right side, and the joins ran over it. The
  upper row's top plates now meet in a metal4 bar above the row, clear of those contacts, and the
  one lower unit reaches the row above it through the gap between the rows.
- **A VBN gate of the replica's tail was left open.** The sixteen tail gates share one metal1 bar
  with one stub, and when that stub had to move along the bar to clear a strip's stub it moved
  past the end of its metal2 track. A joined bar's track now spans the whole bar.
- **The MIM tabs were found by net.** With CPB, CPA and a unit of CVB all on VDD, every bottom
  plate's strap would have been drawn at the first VDD tab, leaving two plates open. Each
  capacitor now finds its own tabs.
- **The 16-finger replica broke LU.2.** The replica's tail and pair pushed n-diffusion in the
  resistor row more than 15 um from the nearest p-tap. A tap now stands between the tails and
  the pair.
- **RZ broke Magic's P+ poly.1a.** The schematic gave RZ a length of 0.5 um, the kit's least.
  Magic's rules take the 0.08 um of each contact head off the body and check what is left as a
  width, so a body of 0.5 um read 0.34 um against 0.35 um, one error for each bias, while the
  kit's KLayout deck passed it. RZ is now 0.52 um in the schematic and the drawing (771 Ohm at tt
  against 761, by an .op of the two lengths), and Magic finds no error.

## Delay cell layout (layout/dcell.tcl)

- **Gate bars broke Magic's full rules.** The first drawing of the four slices read 170 errors. The
  poly contacts sat 0.21 um from the load and header diffusion, where licon.9 asks 0.235 um on P
  diffusion, and the bar started 0.025 um past the generator's poly end cap, which leaves a poly gap
  narrower than poly.2. The bar now starts at the end cap and its contacts sit 0.155 um past the
  diffusion's edge, with the li cover running 0.08 um past the end contacts (li.5). The n-tap under
  VDD was moved 0.18 um inside the n-well's edge (diff/tap.10).
- **A redraw landed on the saved cell.** Run from a folder that held dcell.mag, `load dcell` read
  the old layout back and the new one was painted over it. The draw procedure now empties the cell
  and drops the old device cells before it draws.
- **The abutment check never abutted the copies.** Its runner read the cell's width as Magic's
  internal units and placed the next copy with them as lambda, so the copies stood one cell width
  apart and the earlier "zero errors abutted" proved nothing. With the copies placed in microns,
  a copy beside a mirrored copy read 2 errors in Magic and 1 in KLayout (met1.2): the OUTN track
  ended 0.065 um from the left edge and met its mirror image 0.13 um away. Every track now stops
  at least 0.1 um inside the edge.
- **The VSS tap's implant crossed the bottom edge.** The p tap started 0.08 um above the edge and
  its psdm, grown 0.125 um around it, reached y = -0.045 um in the GDS. The tap now starts at
  0.125 um.
- **Two top pins stood too close.** The first placement of the decode risers left 0.45 um between
  the VBP and B1 pins. The B1 and B0 risers moved one place right, which leaves 0.95 and 0.7 um.
- **The leg switches' gates met their sources.** Below L 0.26 the device generator puts every
  other finger's gate contact under the diffusion, and the first drawing of the leg switches as
  multi-finger devices joined those pads to the sources' li drop to the rail: LVS found B1, ONA
  and ONC shorted to VSS. Each switch finger is now a single-finger device, which the generator
  contacts only where asked, and one li bar joins their gates. The switches stand beside the tails
  in the tail row (slice 3's on the left, slices 2 and 1 on the right), their drains on met1
  tracks SS1 to SS3 over the tails, and their gates reach ONA, B1 and ONC on the tracks that
  VBN1 to VBN3 used. The cell keeps its size. `signoff run signoff/vcocore.toml --only drc,lvs`
  reads DRC and LVS clean (commit ac47b4b). The whole `signoff run signoff/vcocore.toml` at commit
  1047757 ends SIGNOFF PASS, its fault still caught, and band 3 at the window's fast end on the
  extraction reads 1407, 1061 and 1869 MHz at tt, ss and ff (1377, 1046 and 1816 before).

## vcocore top level (layout/vcocore.tcl, layout/extract.tcl)

- **The extraction in the drawing run read capacitances about a hundred times too large.**
  Extracted in the Magic run that had drawn the block, a ring stage net read 6.6 pF of wiring
  where the same layout read from its GDS reads 61 fF, and the device junctions came out with no
  area. The block is now extracted in a Magic run of its own that reads vcocore.gds
  (layout/extract.tcl), flat, as signoff's own extraction does.
- **A track with one via broke met3's least area** (three errors in Magic's full rules). A track
  now runs at least 0.6 um past its first via.
- **The slave's measured nets carried twice the ring's wire.** The keepers' output pins sit on
  their cells' lower edge, and the first drawing took those nets down to the channel under the
  small cells and back up a column at the row's end: S1P read 115 fF and OUTP 95 fF against about
  50 fF on a ring stage net, mostly coupling between the adjacent columns and to the band bits'
  tracks. Each keeper now joins its two outputs to the signal channel through columns right beside
  it, and port tracks stop at their last cell instead of running to the block's edge: the measured
  nets read 61 to 65 fF (S1) and 57 to 60 fF (OUT) against 40 to 57 fF on the ring's.
- **A keeper's input stub met a delay cell's output stub** once the channel's tracks were
  reordered, because both stood at the same x and ran past each other. The small cells are now
  placed clear of the delay cells' signal pins, and the drawing stops when two stubs of different
  nets come within met2's spacing.
- **Neighbouring ring tracks coupled strongly.** At 0.8 um pitch the stage net O1P carried 17 fF to
  TAPP, its own stage's input, along 150 um of parallel track. The pitch is 1.2 um and the tracks are
  ordered so that neighbours share few columns; O1P reads 54 fF in all, 5 fF of it to TAPP.
- **KLU failed the first time step of a ring test on the extracted block.** With VHOLD held by a
  source, KLU found the operating point and then stopped at the transient's first step ("Timestep
  too small; initial timepoint", on vhold#branch), in band 1 at 0.8 V at tt; Sparse 1.3 runs the
  same deck. Such a run now goes again with Sparse, as one whose operating point fell back on a
  transient already did (benches/kt.py).
- **The slave runs 7 % of T/4 slow on the drawn block (mended later; the cause below was wrong).** On the schematic with its
  estimated wire loads the slave bench read XS1 + XS2 at 100.98 % of T/4 at tt; on the extraction
  it reads 105.1, 107.3 and 106.8 % over three arrangements of the slave's cells and tracks, so
  the measured nets' wire is not the main cause. The measurement run's edges give the ring's
  stages 146 to 166 ps and the measured cells 171 and 163 ps. The extracted ring needs VCTRL
  0.712 V for 800 MHz in band 2 where the schematic needed 0.810 V, and there bias2's VBN2 sits
  1.8 mV under VBN (1.0 mV before) and bias2's own VBP2 7.3 mV over VBP (3.9 mV before). We take
  the cause to be the VBP buffer's offset: the ring's cells have VBP on their loads while their
  replica has VCTRL, and the slave's cells and replica both have VHOLD, so the two lines sit at
  different points, and more so at the lower VCTRL. Not shown by a run yet, and not the cause: see
  "The slave ran 5 % of T/4 slow on the extraction" below.
- **The trim runs read slow levels on the drawn block.** At mid-window the extracted ring runs at
  699 MHz in band 2, not near 800 MHz, and the band search's first run reads too few settled
  periods in a 13 ns level. Every later run of the sample then holds 40 ns levels, so a slave
  sample takes about 27,000 time steps against 5,900 on the schematic.
- **VBP follows VDD worse on the drawn block (not mended).** The ring bench's 20 MHz ripple run
  reads VBP 3.4 to 4.7 mV pk-pk against VDD on the extraction, where the schematic with its
  estimated wire loads read 1.2 to 1.5 mV, and k rises to 0.16, 0.23, 0.27 and 0.44 in bands 0 to
  3 at tt (clean-clone CI of commit e92dd10). Most of VBP's 140 fF of wire is to VSS and the
  substrate (its channel track and the load gates' wiring), and VBP is a diode-loaded node of a
  few kOhm, so above the buffer's bandwidth its ripple is taken from VSS. The window run at tt then
  moved by -111 and +115 ppm over its two ripple periods, more than the 100 ppm hand-over check
  allows, so its figures are void, and the period jitter at ss reads 13.4 ps. The ways out are
  VBP's wire to VDD (VDD tracks beside it, which the drawing had before the slave's bias runs
  showed ringing) and a VBP bypass capacitor to VDD with the buffer's stability checked; neither is
  done yet. The
  cause was not VBP's wire; see "VDD - VBP rippled three times the schematic's" below.
- **The schematic's wire loads were guesses (30 fF a stage net, 20 fF on VBN and VBN2, none on
  VBP).** They are now each net's whole capacitance in the extraction (`make gds` at commit 9adebb6,
  whose drawing commit 0d3a132 keeps), put to VSS: wire, coupling to other nets and to the cells'
  inner nodes. Device capacitance is in the devices, as in the extraction. The measured nets S1 and
  OUT take the ring's mean of 50 fF instead of their own, because the redraw brings them there
  within about 2 fF (design review R24). The totals, in fF, with the load now set and the one
  before:

  | net | extracted | set | before |
  |---|---|---|---|
  | O1P, O1N | 57.4, 54.6 | 57, 55 | 30 |
  | O2P, O2N | 50.1, 49.5 | 50, 50 | 30 |
  | O3P, O3N | 57.9, 54.9 | 58, 55 | 30 |
  | TAPP, TAPN | 37.5, 40.2 | 37, 40 | 30 |
  | REFP, REFN (conv out) | 38.9, 38.8 | 39, 39 | 30 |
  | S1P, S1N (XS1 out) | 59.0, 59.2 | 50, 50 | 30 |
  | OUTP, OUTN (XS2 out) | 46.6, 45.3 | 50, 50 | 30 |
  | DNP, DNN (XDN out) | 28.3, 28.4 | 28, 28 | 30 |
  | VBN, VBN2 | 208.3, 200.8 | 208, 201 | 20, 20 |
  | VBP, VBP2 | 142.7, 47.8 | 143, 48 | none |
  | VHOLD | 121.4 | 121 | 30 |
  | VCTRL, PSEL, VPRE, VPRE2 | 33.5, 23.5, 21.7, 19.8 | 34, 23, 22, 20 | none |
  | DQSP, DQSN | 12.7, 13.6 | 13, 14 | 10 |
  | B0, B1 | 63.8, 94.6 | 64, 95 | none |
  | SB0, SB1 | 111.5, 156.6 | 111, 157 | 20, 20 |
  | IDLE, KBIAS, ONA, ONC | 76.7, 84.5, 81.8, 75.0 | 77, 85, 82, 75 | none |

  VBP's 143 fF is 33 fF to VSS, 20 fF to VDD, 31 fF to other nets and 57 fF to the cells' inner
  nodes. It is all put to VSS here, which errs towards worse supply tracking than the extraction's
  20 fF to VDD gives.
- **On the extraction's wire loads the schematic ring runs slower than the extraction.** With
  every net at its extracted total (commit 0d3a132), scratch runs of the ring bench's own circuit
  and cells read band 3 at the window's fast end at 1303.7 MHz at tt and 998.8 MHz at ss (1.71 V,
  105 C), and band 0 at the slow end at 171.9 MHz at tt. The wire-loaded schematic read 1571, 1200
  and 219 MHz with 30 fF a stage net (ring bench, clean-clone CI of commit 957684f), and the
  extraction 1384, 1051 and 182 MHz (ring bench, clean-clone CI of commit e92dd10). So
  band_high_extraction (1130 MHz at ss) now fails, at 998.8 MHz, while band_high (800 MHz) holds.
  The slave bench at tt now estimates 800 MHz in band 2 at 0.664 to 0.682 V and in band 3 at 0.891
  to 0.911 V (four samples), against 0.81 V in band 2 before, so it takes band 3. We take the
  cause to be the lumping: each net's whole capacitance sits on VSS here, where on the extraction
  half to two thirds of it couples to other nets and to the cells' inner nodes, many of which move
  with it; and xschem gives each device a lone device's junctions, where the drawing shares
  diffusion. Not shown by a run yet. The ring bench at tt (signoff sim at commit 0d3a132) had made
  12 of its runs after 76 minutes, waiting for ngspice slots on a loaded machine, and was stopped
  with no figures.
- **VBP's extracted wire raises k on the schematic too.** Scratch runs of the ring bench's ripple
  run (tt, 36 mV pk-pk at 20 MHz on VDD, the filter, th and both d2s in place, 207 time steps a
  cycle, commit 0d3a132) at the 800 MHz points read k 0.252 in band 2 (0.668 V) and 0.222 in
  band 3 (0.897 V), with VDD - VBP rippling 2.56 and 1.83 mV pk-pk. The schematic with guessed
  loads read k 0.17 to 0.20 and 1.2 to 1.5 mV (ring bench, clean-clone CI of commit 957684f), and
  the extraction 0.27 and 0.44 in bands 2 and 3 with 3.4 to 4.7 mV. Band 2 is just over the
  ring's 0.25 budget, and the search takes band 3 at tt now. VBP's bypass (design review R24) is
  not in this drawing.
- **The slave's stage delays follow their loads.** The slave bench now prints each ring stage's
  delay and each of the slave's cells' delay with the wire load on its output pair. Mismatch
  sample 1 at tt (signoff sim --samples 5 at commit 0d3a132, band 3) reads the ring's stages at
  159.6, 157.4, 161.7 and 146.2 ps on 56.0, 50.0, 56.5 and 38.5 fF, and XS1 and XS2 at 156.3 and
  159.1 ps on 50 fF each, so the slave reads 100.97 % of T/4 (delay_pct 100.968). Over the ring's
  stages the delay rises about 0.86 ps a fF. On the extraction the measured cells took 171 and
  163 ps against a ring stage's 156 ps, with nets of 61 to 65 and 57 to 60 fF against a ring mean
  near 50 fF. By that slope the loads account for about 9 to 13 ps and 6 to 9 ps of the 15 and 7
  ps. The same
  sample's burst reads its first four edges at 99.60, 106.64, 102.39 and 101.12 % of T/4, so
  dqs_first_edge_pct is 6.64 % on the falling second edge, over the stretch row's 5 %. The other
  four samples passed the bench's 40-minute bound while they waited for ngspice slots on a loaded
  machine, so the run gives no slave_mismatch, and the 30-sample run was not made.
- **A bias pin's stub met a delay cell's stub.** The redrawn bias is twice as wide, and with it
  centred on its half one of its pins stood over a delay cell's top pin, so the stubs of VBN2 and
  VPRE ran past each other in the bias channel. Each bias now moves from the centre of its half
  until none of its pins lies within 0.5 um of a delay cell's top pin.
- **The ring's stage nets were not alike, and the measured nets missed the ring's mean.** With
  the mended bias the extraction read the ring's stage nets at 37.5 to 58.3 fF (mean 50.5), the
  taps lightest, because the stage nets span 4, 3, 4 and 3 cells and the taps' d2s pairs lie
  outside the block. S1 read 59.4 fF and OUT 45.3 to 47.0 fF. Each stage net's track now runs on
  toward the row's middle until its track and stubs are as long as the longest stage net's, and
  OUT's tracks run on by 155 and 172 um. The ring reads 57.3 to 64.3 fF (mean 60.5) and S1 and OUT
  60.0 to 60.9 fF. The heavier ring costs about 4 % of the top band, 1343 / 1014 / 1780 MHz at
  tt / ss / ff against 1405 / 1060 / 1865.
- **VDD - VBP rippled three times the schematic's on the drawn block, and more at ff.** The ring
  bench's ripple run read VDD - VBP at 3.46 / 3.51 / 3.44 / 3.70 mV pk-pk and k at 0.255 / 0.273 /
  0.279 / 0.339 in bands 0 to 3 at tt on the extraction, against 1.03 / 1.14 / 1.53 / 0.97 mV and
  0.187 / 0.183 / 0.207 / 0.169 on the schematic. VBP's own wire carries 186 fF and is not the
  cause. The VBP amplifier's tail MA9 was mirrored from PB, whose diode MPB takes only what the
  preset leaves of MN1 and MN2, so MA9 carried 5.7 uA at tt and 2.1 uA at ff, not the 42 uA its
  note gave. With so little gain the amplifier's output VBT and its mirror's gate BX are
  high-impedance nodes, and their tracks ran 60 to 95 um beside VDD, the amplifier's tail BT2 and
  the buffer's top BT, which all follow VDD: VBT took 33.7 fF from them, BX 23.5 fF. In an AC run of
  the ripple circuit (band 3 at tt, which reads as the transient does) VDD - VBP at 20 MHz fell
  from 102 to 21 mV per V of VDD with VBT's 13.1 fF to VDD alone taken out, and to 26 with every
  capacitor of the amplifier's inner nodes taken out; the schematic reads 19. The drawing also
  splits R1 into 20 segments and R2 into 2, and each segment's contact heads add about 1 kOhm, so
  R1 reads 17 % high; drawn so in the schematic, MA9 fell to 3.6 uA at tt and 0.9 uA at ff. At ff
  the extracted VBP loop peaked 2.3 to 2.6 times at 11 to 13 MHz (VBP against a VCTRL source), and
  VDD - VBP rippled 14.6 mV with k 0.77 in band 2.
  MA9 now mirrors MPA on PBA (14 / 12 / 17 uA at tt / ss / ff; VPRE's levels are unchanged), and
  BX and VBT run between VSS shields in the bias's channels, so VBT keeps 5.7 fF to VDD and 5.0 fF
  to BT2. Scratch decks of the ripple run (100 steps a cycle; before is commit 9bf9da0) read, in
  mV pk-pk and k:

  | run | schematic before | extraction before | schematic after | extraction after |
  |---|---|---|---|---|
  | tt, band 0, 0.800 V | 1.03, 0.187 | 3.46, 0.256 | 0.83, 0.182 | 0.59, 0.168 |
  | tt, band 1, 0.800 V | 1.14, 0.183 | 3.52, 0.273 | 0.92, 0.177 | 0.66, 0.171 |
  | tt, band 2, 0.694 V | 1.67, 0.204 | 3.44, 0.279 | 1.34, 0.197 | 0.95, 0.197 |
  | tt, band 3, 0.917 V | 1.05, 0.170 | 3.71, 0.340 | 0.80, 0.162 | 0.71, 0.187 |
  | ss, band 3, 0.678 V | 1.11, 0.186 | 1.84, 0.235 | 1.09, 0.184 | 0.78, 0.194 |
  | ff, band 2, 0.949 V | not run | 14.6, 0.771 | 0.96, 0.138 | 0.75, 0.149 |
  | ff, band 3, 1.120 V | 1.47, 0.303 | 9.26, 0.674 | 0.79, 0.268 | 0.68, 0.263 |

  The shields alone read 0.64 to 0.98 mV and k 0.166 to 0.201 at tt, but 5.36 mV and k 0.360 at
  ff in band 2. After a 25 mV VCTRL step with the ring running (band 3 at 0.917, 0.890 and 1.120 V),
  VBP's cycle means overshoot 13, 15 and 16 % on the mended extraction at tt, ss and ff (4, 5 and 6 %
  on the mended schematic) and settle with no undershoot; the old schematic overshot 28 % at ff
  and rang below its final value, and the old extraction was still moving 40 ns after the step at
  ff. signoff/vcocore.toml ends SIGNOFF PASS. The ring bench and the loop bench were not run on
  this change.
- **Before that mend the slave ran slow on the extraction and the loop's window was void.** With
  signoff/kintrak.toml switched to the extraction (signoff sim at tt on commits 9bf9da0 and 496efaf),
  three slave samples read delay_pct 105.2 to 105.6 %, with bias2's VBP2 8.4 to 17.6 mV over VBP
  against about 1.6 mV on the schematic, and their trims read slow levels (24,300 time steps a
  sample against 8,700). The loop's window run at tt was void again (hand-over -166.4 ppm), with its
  per-REF-cycle frequency swinging by +-3,700 ppm at the ripple's rate. bias2 is the same cell as
  the master's bias, so the mend above reaches it too; neither bench was rerun on the extraction
  after it, and the benches stay on the schematic until they are.
- **A run of the whole extracted block costs 1.6 times the schematic's.** One tuning deck at tt took
  34.1 s on the extraction and 21.3 s on the schematic, both with the slave, in the same 1557 time
  steps and about the same Newton iterations; ngspice's matrix load took 1.45 times as long and its
  factorisation twice. Without the slave (ringsim.MASTER on the flat extraction) the same deck took
  8.7 s against 9.6 s on the schematic, at the whole extraction's frequency within 5 ppm. Dropping
  the extraction's 1,561 zero-valued capacitors changed the time by a few percent only, and none
  of its capacitors are in parallel.
- **The slave ran 5 % of T/4 slow on the extraction, and the pin shift 9 to 11 %.** The slave
  bench on the extraction (signoff/extracted.toml, DQS from kit inv_2 cells, on the drawing of
  commit 06bec98) read delay_pct 104.5, 104.6 and 105.4 % at tt, ss and ff, the worst edge 4.82,
  4.79 and 5.95 % off T/4, and DQS90 - DQSREF 108.9 to 110.3 %, where the schematic read about
  101 %. S1 and OUT carried the ring stage nets' total capacitance (60 fF), but not its kind.
  Scratch decks of the extraction at tt (band 3 at 0.9198 V, VHOLD tied to VBP, 40 ps inv_2
  drivers, differential crossings) read XS1 171.3 ps and XS2 160.8 ps against T/8 = 156.4 ps. With
  one group of couplings at a time moved to VSS on both sides, totals kept:

  | coupling moved to VSS | XS1 (ps) | XS2 (ps) | cells (% of T/4, rise / fall) |
  |---|---|---|---|
  | none | 171.3 | 160.8 | 106.0 / 106.3 |
  | S1P to S1N (7.5 fF) | 164.0 | 158.8 | 103.1 / 103.4 |
  | OUTP to OUTN (5.7 fF) | 171.3 | 155.9 | 104.5 / 104.8 |
  | REF to S1 (5.0 fF Miller, 1.8 fF same sense) | 168.0 | 161.2 | 105.1 / 105.4 |
  | REFP to REFN (3.4 fF) | 169.8 | 160.9 | 105.6 / 105.9 |
  | DQS to REF (3.1 and 2.4 fF) | 171.8 | 160.6 | 106.2 / 106.4 (conv 5 ps faster) |
  | all of these and S1 to OUT | 159.1 | 157.2 | 101.1 / 101.2 |

  The last equals the schematic under the same drive (101.1 / 101.3 %). The cause is the delay
  cell's bottom pins, INP OUTN OUTP INN at 0.9 um: their stubs run side by side to their tracks,
  input beside output in the Miller sense and the outputs together, each pair as far as the
  shallower track. The slave's tracks lay under the ring's, 13 to 28 um from the row, where the
  ring's lie 1 to 10 um, and the keepers' output columns stood 1 um apart. Coupling in the Miller
  sense or between a pair counts about twice, so equal totals were not equal loads.
  Attempts, by the same deck at tt (cells, % of T/4, rise / fall): the slave's tracks above the
  ring's, 104.6 / 104.6; ring and slave tracks interleaved between shields, 104.1 / 104.4; static
  nets between the keepers' outputs in the base channel, 105.5 / 105.8, and the keepers' columns
  2.5 um apart as well, 104.7 / 105.0; then every pair's N track near the row and its P track deep,
  the slave's N tracks above the ring's and its P tracks below them, 101.4 / 102.0 (this drawing
  slows the ring 1.7 %). The rest came from conv: XS1 is driven by conv's output, whose shape
  follows the strobe's edge, and so do DQSREF's d2s. On the schematic the pin shift read 105.9 /
  105.4 % from inv_2 drivers and 100.1 / 100.1 % from an ideal 50 ps source through 100 Ohm.
  dqs_buf, two kit clkinv_4 on VDDK between the strobe and vcocore, sets conv's edges inside the
  macro (with clkinv_8 the slow and cold crossing read 95.6 %). OUT's tracks now run on 120 um in
  place of 155 and 172, about 4 fF under the ring's mean, which takes up XS1's remaining 2 ps.
  The same deck then read the cells at 99.7 / 100.5 % and the pin shift at 100.1 / 101.2 % at tt.
  The slave bench on the mended drawing reads the cells 0.80 to 1.93 % and the pin shift 0.95 to
  3.13 % off T/4 at tt, ss, ff and three crossings, and 20 mismatch samples at tt σ 0.82 %
  (README, The drawn block, which names the runs).

  The schematic's wire loads are each net's total in the new extraction, so its ring stage nets
  carry 58 to 65 fF where they carried 37 to 58, band 3's top at tt falls from 1333 to 1216 MHz,
  and the search takes band 3 at tt again, where the power reads 11.34 mW (clean-clone CI of commit dc5803d). With VBP's
  load at 188 fF in place of 143 and VCTRL's at 62 in place of 34, all on VSS, the ring's k at
  1.71 V in the searched band rose at ss, 105 C from 0.185 to 0.252 and at ff, -40 C from 0.199
  to 0.251, over the 0.25 of ring_ksupply_low, and fell at tt, 105 C from 0.264 to 0.162 (ksupply
  bench, clean-clone CIs of commits d9a581e and dc5803d, where the only change to its cells was
  these loads). Not mended; the row stays on the pending list.
