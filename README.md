# kintrak

kintrak is the CK and DQS-timing macro of a DRAM controller test chip on SKY130 (sky130A). A
self-biased differential ring PLL makes CK = N × 100 MHz (N = 4 to 8, so 400 to 800 MHz) from a
100 MHz reference. A MIM track/hold samples the master ring's load bias once each reference cycle and
biases a slave line of two identical delay cells, which shifts DQS by a quarter of the CK period. It
runs at 1.8 V ± 5 % from −40 to 105 °C beside busy logic, so supply noise is its main concern. It
adapts the master-slave compensation of "A 2 GHz VCO with process and temperature compensation"
(Chen, Lee and Geiger, Iowa State University).

```
            +-----+ UP/DN +----+ Icp  +-----------------+ VCTRL +------------+ VBN, VBP +-------------------+
REF 100M -->| pfd |------>| cp |----->| lf: R, C1, C2   |------>| bias       |--------->| ring: 4 x dcell   |--+
        +-->|     |--PHERR| clamps, preset <- VPRE, PSEL |      | replica,   |          | B[1:0] band slices|  |
        |   +-----+       +----+      | caps to VDD     |       | VBP amp    |          +-------------------+  |
        |                                                       +------------+             TAPP/TAPN         |
        |  FB  +--------------------------------+                     | VBP            +-----+  +-----+      |
        +------| divider: tspc /2/3 + divn      |<-- CKDIV (d2s) ---------------------| d2s |  | d2s |--> CK
               +--------------------------------+               +------------+        +-----+  +-----+
 logic (rtl/): seq, band_search, lock_detect, regs             | th: MIM T/H|
   --> B[1:0], SB[1:0], NSEL, PRESET, PSEL, PUMP_EN, ICP[1:0],  | per REF    |
       TH_EN, LOCK, LOL                                          +------------+
                                                                       | VHOLD
                             DQS --> +-----------------------------------------------+  +-----+
                                     | slave: bias2 (from VHOLD), conv, 2 x dcell    |->| d2s |--> DQS90
                                     | (measured, T/4), dummy loads; matched path:   |  +-----+
                                     | conv and the same loads, without the 2 cells  |->| d2s |--> DQSREF
                                     +-----------------------------------------------+  +-----+
```

The loop runs at 800 MHz with N = 8 in one of four bands (B1:B0), chosen so that the 800 MHz point
lands nearest the middle of the control window [VDD − 1.25 V, VDD − 0.75 V]. The filter's capacitors
go to VDD and the bias makes the loads' bias VBP follow VDD, so a ripple on the supply moves the ring's
delay as little as it can. The control logic kintrak_ctrl (start-up sequencer, band search, lock
detection and the register block) is co-simulated in the loop bench's settling run through ngspice's
d_cosim and Verilator, from reset, with its registers written during START. The transistor runs then
hold its outputs at the levels it ends that run with, which must be those of LOCKED.

The logic's own testbench (cocotb on Icarus, the logic bench) closes its loops around a sampled
z-domain model of the loop (model/), one step a REF cycle, with each corner's parameter file in
tests/cases/. The model bench (`make model`) measures at its corner every block that the model
takes, writes that parameter file, and runs the logic's cold start against the model through
cocotb, band search included. It prints the loop's bandwidth and phase margin at the band and pump
code that the search took, and a random jitter estimate from the ring's impulse sensitivity
function and the devices' noise from .noise. The band search's preset is held by a buffer in the
pump, so that the counts at the two preset levels read the ring's gain (design review L1).

## Results

The clean-clone `.ci/run` of commit 6df2594 (61 min 51 s, 422.2 CPU-minutes) ended SIGNOFF PASS on
signoff/vcocore.toml and SIGNOFF OPEN on signoff/kintrak.toml, with vcocore's schematic in every
bench. Its figures agree with the table below within a few per cent: lock 38.7 / 45.3 / 40.1 ps,
period jitter 8.84 / 10.19 / 9.86 ps, model_agreement 6.4 / 16.5 / 21.9 %, slave_delay 1.34 / 1.34 /
1.60 %, slave_mismatch σ 1.15 %, and dqs_first_edge 0.89 to 4.91 % over the 30 samples (every one
within the stretch row now). Its benches took 349.7 CPU-minutes, against 212.9 in the run of the
table, because every ring, band and model run now carries vcocore's idle slave: ring 79.3 (longest
run 31.0 minutes), loop 117.9 (37.5), model 45.5 (12.8), bands 32.4, slave 31.7, pump 26.0. A machine
whose time step takes twice as long would need about two hours, so the benches must be trimmed.

The figures below come from the clean-clone `.ci/run` of commit 957684f on 2026-12-24 (schematic
with estimated wire loads; no block is drawn yet), which took 36 min 49 s and 251.7 CPU-minutes.
It ended SIGNOFF FAIL on one row, model_agreement at ff, which now stands on `signoff/pending`.
The clean-clone CI of commit 6ec4163, which adds the pending rows, the documents and the parameter
files regenerated from that run, printed the same figures in 37 min 44 s (254.0 CPU-minutes, the
longest divider run 4.8 minutes) and ended SIGNOFF OPEN. The loop bench makes the
specification's two runs: a settling run with a behavioural ring and divider fitted to this
corner's transistor measurements and the logic co-simulated from reset, and ten-cycle transistor
runs started in lock (a step run, its reference run and the window run), which hold the logic's
LOCKED outputs as levels. Figures marked model come from the model bench.

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| lock, lock_typical (loop.phase_error_ps, window run) | ≤ 100 ps | 38.4 | 45.2 | 42.1 | met |
| lock_count (loop.count_errors) | 0 | 0 | 0 | 0 | met |
| lock_correction (loop.step_residual_pct) | ≤ 80 % | -18.9 | -31.2 | 11.9 | met |
| lock_frequency (loop.settle_freq_error_ppm, settling run) | ≤ 100 ppm | 0.02 | 0.44 | 0.005 | met |
| settle_phase_error (project, settling run) | ≤ 100 ps | 26.6 | 26.4 | 32.1 | met |
| LOCK's rise in the settling run, from reset (loop.settle_lock_us, not a row) | | 3.91 µs | 2.63 µs | 3.27 µs | |
| model_agreement (loop.step_error_pct) | ≤ 20 % | 5.4 | 16.4 | 21.6 | unmet at ff |
| bandwidth (model.bandwidth_mhz) | 3 to 5 MHz | 3.75 | 3.82 | 3.47 | met |
| phase margin (model.phase_margin_deg, not a row) | | 52.3° | 47.2° | 56.6° | |
| lock_time (model.lock_time_us, RTL against the model) | ≤ 20 µs | 9.70 | 9.70 | 9.06 | met |
| random_jitter (model.rj_ps, 10 kHz to 50 MHz) | ≤ 12 ps at ss | 15.3 | 18.4 | 13.9 | unmet |
| period_jitter (window run) | ≤ 12 ps | 9.02 | 10.19 | 10.26 | met |
| ck_duty_low, ck_duty_high (stretch, window run) | ≥ 47 %, ≤ 53 % | 45.6, 46.2 | 46.0, 46.7 | 45.2, 45.7 | unmet (stretch) |
| slave_delay (window run) | ≤ 5 % | 1.35 | 1.34 | 1.60 | met |
| dqs_shift (project, window run) | ≤ 5 % | 0.80 | 1.06 | 1.63 | met |
| power (loop.power_mw, window run) | ≤ 12 mW, tt | 8.11 | | | met |
| th_pedestal (project, window run) | ≤ 3 mV | 0.05 | 0.22 | 0.02 | met |
| band_low / band_high (ring) | ≤ 400 / ≥ 800 MHz | 219 / 1571 | 180 / 1200 | 280 / 2054 | met |
| band_overlap, band_gain (ring) | ≥ 10 %, ≤ 4 | 58.8, 1.14 | 54.7, 1.30 | 59.2, 1.11 | met |
| drift (ring) | ≥ 5 % | 35.9 | 35.2 | 39.1 | met |
| band_high_extraction (project, ring, ss) | ≥ 1130 MHz | | 1200 | | met |
| bands_overlap / high / low (project, four supply and temperature extremes) | ≥ 10 %, ≥ 800, ≤ 400 MHz | within their limits at all twelve | | | met |
| pump_window, pfd_linearity (pump) | ≤ 10 %, ≤ 20 % | 1.67, 5.7 | 1.69, 3.1 | 1.80, 8.7 | met |
| pherr_threshold (project, pump) | ≥ 200 ps | 332 | 377 | 258 | met |
| preset_error (project, pump) | ≤ 5 mV | 1.85 | 1.01 | 0.33 | met |
| pumpedge_window (project, four supply and temperature extremes) | ≤ 10 % | 1.44–2.02 | 1.42–1.99 | 1.48–2.02 | met |
| pumpedge_offset (project, four supply and temperature extremes) | ≤ 25 ps | 17.9–28.1 | 17.2–24.9 | 21.6–29.3 | unmet at tt and ff, 1.89 V, −40 °C |
| divider rows (project) | 0 errors, ≥ 1.5 GHz | 0 errors, ≥ 2.9 GHz at every corner | | | met |
| slave_mismatch (slave.delay_pct σ, 30 samples, tt) | ≤ 2.5 % | 1.29 | | | met |
| dqs_first_edge (stretch, slave bench, 30 samples, tt) | ≤ 5 % | 0.65–6.40 | | | unmet in 1 of 30 (stretch) |
| logic_reset (logic.reset_unknowns, Icarus) | 0 | 0 | | | met |
| logic_relock (project, logic bench) | 0 | 0 | | | met |
| logic_failures (stretch, logic bench) | 0 | 1 of 29 cases | | | unmet (stretch) |
| ring supply sensitivity k at 20 MHz (budget, not a row) | ≤ 0.25 | 0.17–0.20 | 0.18–0.52 | 0.18–0.25 | unmet in ss band 2 |

Lock is met on transistors at every corner. In the settling run the logic comes out of reset, takes
its register writes during START (N = 8, the band that the bench measured, pump code 01), holds the
preset for 32 REF cycles and raises LOCK 3.91, 2.63 and 3.27 µs after reset at tt, ss and ff, and
the settled window starts 1 µs later. The window run continues from one 20 MHz ripple
period run at its own 200 steps a CK cycle, because trapezoidal integration slows a simulated ring
by about 1,230 ppm more at 50 steps than at 200. The sine-fitted CK frequency over that period and
over the window's first must agree within 100 ppm, or the window is void. They read −42.6, +60.2 and
−78.0 ppm at tt, ss and ff. The bench prints the phase error and the CK frequency of every REF
cycle. At tt the phase error at the REF edges of the window run reads −6.2, −25.2, −4.8, 25.2, 19.4,
−17.1, −38.4, −18.4, 13.0, 9.7 and −24.3 ps, which is the 20 MHz ripple's phase wander about a
locked loop.

The pump's window clamps are mended for slow, cold and low supply, where the low clamp's amplifier
ran out of headroom and sourced several µA into VCTRL at every code, so the loop did not lock there.
The edge pump bench holds the window error at every supply and temperature extreme of each corner.
Its static phase offset (the net charge of a REF cycle at zero phase error over Icp) is met in the
middle of the window but reads up to 29.3 ps at its high end at 1.89 V and −40 °C, against a project
limit of 25 ps, after four recorded attempts.

Every ngspice run first takes one of eight machine-wide slots, one a core, because more runs than
cores cost up to three times the CPU time a step, and the decks use ngspice's KLU solver (Sparse
where KLU finds no operating point).

The model's figures use the blocks that the model bench measures at each corner: every band's
tuning table over the window, the ring's own 800 MHz point and its supply sensitivity there, every
pump code's currents, the detector's reset delay and PHERR thresholds, the filter fitted from one
.ac run and the divider's delay. Its cold start locks 9.7, 9.7 and 9.06 µs after reset at tt, ss
and ff, in the band that the loop bench picks and with pump code 01. The random jitter is an
estimate, since ngspice has no periodic noise analysis and its devices make no noise in a
transient. The ring's impulse sensitivity function comes from 32 charge kicks in one transient, the
devices' noise from .noise at 16 bias points of the cycle, and the pump, filter resistor and an
assumed reference (−150 dBc/Hz floor) go through the model's closed loop. At ss it reads 18.4 ps
against 12: 13.9 ps from the bias generator, 11.0 ps from the ring's white noise, 4.2 ps from the
pump, 2.5 ps from the filter resistor, 0.6 ps from the ring's flicker noise and 0.2 ps from the
reference. The closed loop's phase noise there is −97.8, −92.9 and −101.2 dBc/Hz at 100 kHz, 1 MHz
and 10 MHz, and the spectrum by source is written under build/ for the datasheet. The model's step
response agrees with the transistors' within 5.4 and 16.4 % of the step at tt and ss but not at ff
(21.6 %), where the transistors' correction slows after the fourth REF cycle (doc/failures.md,
Model). Both misses stand on `signoff/pending`.

The first rising edge of a read burst, after the strobe has idled low, used to be 5 to 13 % of T/4
late, because idle cells settle to a fuller swing than a ring stage reaches. Keepers in the slave
now hold its two measured cells near a ring stage's levels while DQS idles, and the burst's first
four edges read within 0.65 to 6.40 % of T/4 over the 30 samples (one sample over the stretch row's
5 %, on its falling edges, from its mismatch).

`make loop CORNER=ss` was run once, at commit 5a07fd1 (106 minutes). It raised LOCK 2.63 µs after
reset and then lost lock near 3.0 µs, most likely from the track/hold's first samples of a hold
capacitor far from VBP, so it gives no figure (doc/failures.md, Loop). The layout, the logic's flow
and the datasheet are not built yet, and their rows stand on `signoff/pending`. Design failures with
their cause and fix are in doc/failures.md, and the review findings with their tests in
doc/design_review.rst.

### Run time

`.ci/run` prints its wall time and the CPU time of everything it ran, and every bench run prints its
own CPU time (`cpu_minutes`). In the clean-clone CI of commit 957684f (36 min 49 s, 251.7
CPU-minutes in all) the benches took these, with all of them sharing the 8 cores:

| bench | runs | time steps a run | CPU-minutes | ms a step | longest run (min) | bound (min) |
|---|---|---|---|---|---|---|
| ring | 3 corners | 133,350 / 157,492 / 167,648 | 27.4 | 3.6 | 11.1 | 61 |
| bands | 12 extremes | 16,977 to 26,169 | 14.2 | 3.6 | 2.4 | 16 |
| pump | 3 corners | 83,685 / 85,723 / 87,415 | 14.5 | 3.4 | 7.5 | 32 |
| pumpedge | 12 extremes | 14,429 | 7.0 | 2.4 | 0.6 | 8 |
| divider | 3 corners | about 116,100 | 9.5 | 1.6 | 4.2 | 20 |
| slave | 30 samples | about 5,900 (183,538 in all) | 27.1 | 8.9 | 2.6 | 17 |
| loop | 3 corners | 113,036 / 97,261 / 113,936 | 90.1 | 16.7 | 28.1 | 150 |
| model | 3 corners | 129,523 / 123,689 / 138,856 | 22.9 | 3.5 | 8.3 | 40 |
| logic | 1 | (Icarus, no ngspice) | 0.2 | | 0.3 | 5 |
| all benches | | | 212.9 | | | |

The corners are tt, ss and ff in that order. The steps count every transient point of a bench's
runs, and the loop's count includes its co-simulated settling run (63,520, 49,913 and 65,209 steps,
at 8 to 10 ms a step) but leaves out its short block runs, whose CPU time is in its total. A
bench's longest run is its wall time, which includes waiting for one of the machine's eight ngspice
slots. After the benches, signoff plants the three faults in copies and reruns the benches that
catch them (the pump and model benches at three corners each and the logic bench): 8.5 minutes of
the CI's wall time and most of the 38.8 CPU-minutes that are not in the benches' own. The loop
bench's longest corner sets the CI's length. A machine whose time step takes twice as long would
need about 75 minutes, inside CI's bound of 120, and every bench's bound is at least four times its
longest run here.

### Crossings

Each block's shortest bench ran once outside CI at the crossings of the specification's ranges:
slow and cold (ss, 1.71 V, −40 °C, R and C high), fast and hot at low supply (ff, 1.71 V, 105 °C, R
and C low), and typical with R and C high and with them low (`make crossings BLOCK=ring
CROSSING=ss_cold`, configuration benches/crossings.toml).

| bench | slow and cold | fast, hot, low supply | tt, R and C high | tt, R and C low |
|---|---|---|---|---|
| ring: band low / high (MHz), overlap, gain ratio, drift | 74.9 / 1148, 84.8 %, 1.26, 35.2 % | 390 / 1827, 18.6 %, 1.53, 34.2 % | 218 / 1570, 58.8 %, 1.15, 36.0 % | 219 / 1572, 58.8 %, 1.14, 35.7 % |
| ring: band at 800 MHz, its k at 20 MHz | 3, **0.435** | 1, **0.255** | 2, 0.182 | 2, 0.163 |
| bands: low / high (MHz), overlap | 75.1 / 1148, 84.8 % | 390 / 1827, 18.7 % | 219 / 1570, 58.9 % | 219 / 1572, 58.9 % |
| divider: errors, top rate | 0, 2.9 GHz | 0, 3 GHz | 0, 3 GHz | 0, 3 GHz |
| slave (no mismatch): delay, pin shift (% of T/4) | 100.2, 96.5 | 101.8, 101.5 | 100.8, 100.3 | 100.7, 99.8 |
| pump edge: window error, static offset | 2.01 %, 20.1 ps (at ss, −40 °C in CI) | 1.79 %, 20.8 ps (at ff, 105 °C, 1.71 V in CI) | 1.74 %, **25.8 ps** | 1.59 %, 24.4 ps |
| loop: lock, period jitter | 74.5 ps, **17.2 ps** | not run | not run | not run |
| model: lock time, band and pump code, bandwidth, phase margin | 9.06 µs, 3, 01, **5.27 MHz**, 39.2° (random jitter: no figure) | not run | not run | not run |

The ring, band-edge, divider and slave runs are of commit e1f12c4 (the slave at slow and cold of
55e229a), the loop's of 8a391da, before the pump's two-stage dummy amplifier, and the pump edge
runs with R and C high and low of 76f68b1. With R and C high the pump's static offset reads 25.8 ps
at 1.8 V and 27 °C, over its 25 ps, and it stands on `signoff/pending` with the pumpedge_offset row. At slow and cold the
loop locks with the mended pump, but its period jitter reads 17.2 ps against the 12 ps of the
period_jitter row. The ring's k there is 0.435 in the band that the search picks, because the
cell's tail drain follows VDD and an L 0.5 tail's current follows its drain. That case stands on
`signoff/pending` with the ring's k, until the ring cell is mended. The model bench at slow and cold
(commit 96f437e) took pump code 01 there, which puts the loop's bandwidth at 5.27 MHz, over the
bandwidth row's 5 MHz, and its random jitter estimate stopped because the free-running ring's period
had not settled to 0.3 % in 96 ns in band 3 (the ring bench's supply fit in that band did not settle
there either).

## The drawn block

vcocore holds the master ring's bias, the four ring cells with their dummy d2s inputs, and the slave
line (bias2, conv, the two measured cells, the dummy next cell, their dummy d2s inputs, the idle
keepers, the idle detector and its band decode). layout/vcocore.tcl draws it in Magic with the
kit's device generators, and layout/extract.tcl extracts it from the GDS (capacitance only, flat,
parallel fingers merged into one device with m). `make gds` runs both, and `make check` runs them
before signoff. signoff/vcocore.toml checks the drawing: DRC in Magic's full rules and the kit's
KLayout deck, LVS against spice/vcocore.spice less its estimated wire loads, and the block's own
row on its extraction (band 3 at the control window's fast end, at least 800 MHz at every corner).
The benches of signoff/kintrak.toml still simulate the schematic with its estimated wire loads. On
the extraction several rows fail (below, and `signoff/pending`, vcocore_benches), so the switch
waits until they are mended.

The eight delay cells sit in one row in the order X1 XDN XS1 X4 X2 XS2 XCV X3. The ring's
four cells take places 0, 3, 4 and 7 and the slave's four take 1, 2, 5 and 6, so both groups have
their centroid in the row's middle, and the right half is mirrored. The ring's stage nets span 4,
3, 4 and 3 cells and the measured cells' outputs span 3 and 4, so a measured stage carries about a
ring stage's wire. The small cells sit in a row below, each under the cell whose output it loads.
The two bias generators sit above the row, the slave's mirrored. Signals run on met3 tracks in a
channel between the rows and static nets in a channel above the row and one below the small cells,
joined by met2 stubs. A VSS track shields the slave's tracks from the ring's, and the bias channel
keeps VBN and VBN2 between VSS tracks and VBP and VHOLD beside VDD ones. The rails of each row run
out to met4 straps at both ends.

| figure | value |
|---|---|
| size | 427.9 × 172.8 µm (0.074 mm²) |
| devices (extracted, parallel fingers merged) | 761 |
| DRC (Magic's full rules, the kit's KLayout deck) | 0 and 0 |
| LVS (signoff's match) | match |
| band 3 at the window's fast end, extracted (top_band_fast_end) | 1377 / 1046 / 1816 MHz at tt / ss / ff |
| extracted ring against its schematic at the 800 MHz point, tt | 0.58 of bare, 0.86 of the wire-loaded |

A picture of the layout, made by doc/plots/layout.py from the GDS, is doc/plots/vcocore_layout.png.
The top band's figures come from the vcocore bench in the clean-clone CI of commit 6df2594, with
the ring's taps loaded by two drawn d2s input pairs (ring_d2s_dummy), and signoff run
signoff/vcocore.toml there ended SIGNOFF PASS (DRC, LVS, the extraction, the row, and the layout's
fault caught). The speed figures come from `make layout`'s speed bench at tt (signoff sim, run on
an earlier channel order of the same drawing). The clean-clone CI of commit e92dd10 ran the benches
of signoff/kintrak.toml on the extraction before it was stopped after 72 minutes:

| figure (extracted vcocore) | tt | ss | ff | schematic, tt / ss / ff |
|---|---|---|---|---|
| band_800, VCTRL at 800 MHz (V) | 2, 0.713 | 3, 0.700 | 2, 0.959 | 2, 0.81 |
| bands low / high (MHz) | 182 / 1384 | 151 / 1051 | 235 / 1824 | 219 / 1571, 180 / 1200, 280 / 2054 |
| drift (%) | 11.2 | 25.7 | not reached | 35.9 / 35.2 / 39.1 |
| k at 20 MHz, bands 0 to 3 | 0.16, 0.23, 0.27, 0.44 | 0.14, 0.18, 0.22, 0.29 | 0.54, 0.60, 0.95, 1.28 | 0.17 to 0.25 |
| lock (window run, ps) | void | 50.9 | not reached | 38.4 / 45.2 / 42.1 |
| period_jitter (ps) | void | 13.4 | not reached | 9.02 / 10.19 / 10.26 |
| slave_delay, dqs_shift (%) | void | 7.0, 6.3 | not reached | 1.35, 0.80 (tt) |
| model_agreement (loop.step_error_pct, %) | 10.7 | 15.4 | not reached | 5.4 / 16.4 / 21.6 |

The window run at tt is void because its CK moved by more than the 100 ppm hand-over check allows
over its two ripple periods. VBP follows VDD less well on the drawing than on the schematic, and
the slave runs about 7 % of T/4 slow (doc/failures.md, vcocore top level).

## Set up and run

On a fresh machine of this project's kind (Debian with ngspice, xschem, the sky130A kit under
`$PDK_ROOT` and `signoff`), two commands do everything:

    make loop            # the whole transistor loop at 800 MHz, typical corner (CORNER=ss or ff for the others)
    make check           # the tests: pytest, lint, synthesis, netlists, the logic for d_cosim, the drawn block, `signoff run` on signoff/vcocore.toml and signoff/kintrak.toml, the pending list

`.ci/run` installs what these use (Debian and Python packages, pinned in requirements.txt) and then
runs `make check`. `make loop` runs every analog block as transistors and the logic through d_cosim
in one transient, from reset with VCTRL at a preset level, until the settled window has ended: 50
steps a CK cycle up to 0.5 µs past LOCK's rise and about 200 from there. It is estimated at two to
three hours a corner on one core, so it stays outside CI, and it has not been run to its end
(signoff/pending). `make cosim` builds the logic's library for d_cosim (build/cosim), and `make check`
builds it before any bench. Other targets are `make netlists`, `make bench BLOCK=ring|bands|pump|pumpedge|divider|slave|loop
[MISMATCH=1] [CORNER=tt]` and `make crossings BLOCK=... CROSSING=ss_cold|ff_hot_low|tt_rc_high|tt_rc_low`.
`make model CORNER=ss` runs the model bench at one corner and copies its parameter file and its
phase noise by source to build/model/. The parameter files in tests/cases/ are written by
`python3 -m model.make_params RUNDIR -o tests/cases` from a named run's logs (the tt, ss and ff files
from the clean-clone CI of commit 957684f, the ss_cold file from `make crossings BLOCK=model
CROSSING=ss_cold`). `make gds` draws vcocore and extracts it (build/layout), and `make layout`
also runs signoff's match on it, its speed bench (benches/layout.toml: the ring's 800 MHz point and
gain on the extraction, and its frequency there on the schematic with and without the estimated
wire loads) and the loop bench at tt on it. `make datasheet` exists and says that it is not built
yet.

The project needs **`signoff`**, the sign-off command of this machine, and Magic, Netgen and
KLayout for the drawn block. `make check` runs `signoff run signoff/vcocore.toml` (DRC, LVS and the
block's own row on its extraction) and `signoff run signoff/kintrak.toml`, which simulates every
bench at every corner and judges every row of the specification. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending`, which CI prints after the verdict.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | the leaf cells as hand-written xschem schematics: pfd, cp, lf, bias, dcell, d2s, tspc, divn, th, and vcocore's small cells ring_d2s_dummy (a d2s input pair as a load), slave_idle (the strobe's idle detector), slave_band (the keepers' band decode), slave_keeper and slave_rk (the idle keepers and their bias) |
| layout/ | vcocore.tcl, the Magic script that draws vcocore with its cells, and extract.tcl, its extraction for the benches |
| spice/ | the levels above the leaves (vcocore with the ring and slave, divider, kintrak), with instances and wire-load capacitors only, and design.spice (the control window) |
| benches/ | bench scripts and decks: ring, bands, ksupply (the ring's supply sensitivity at the low supply), pump, pumpedge, divider, slave, loop and model (one script), the random jitter's runs (noise.py), the whole loop and the behavioural loop, and the crossings configuration |
| tests/ | pytest on the measurements and the bench plumbing (inputs in tests/cases/) |
| rtl/ | the control logic kintrak_ctrl in SystemVerilog (`make lint`, `make synth`); its testbenches are in tests/logic/ |
| model/ | the sampled loop model, its open-loop gain, CK's phase noise and random jitter, and the generator of its parameter files (tests/cases/loop_*.toml) |
| signoff/ | kintrak.toml, vcocore.toml (the drawn block), the locked copy of the limits, pending |
| doc/ | failures.md (design failures with cause and fix), design_review.rst (the review table), plots/ (the layout's picture, the phase noise by source at ss, and their scripts) |
