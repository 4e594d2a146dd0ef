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
z-domain model of the loop (model/), one step a REF cycle, with the block figures of each corner in
tests/cases/. There it searches the bands, picks the band that the loop bench picks at tt, ss and ff
and locks from reset in 9.1 to 9.7 µs. The band search's preset is held by a buffer in the pump, so
that the counts at the two preset levels read the ring's gain (design review L1).

## Results

The figures below come from the clean-clone `.ci/run` of commit 5a07fd1 on 2026-12-23 (schematic
with estimated wire loads; no block is drawn yet), which took 38 min 14 s and 211.5 CPU-minutes and
ended SIGNOFF OPEN. The loop bench makes the specification's two runs: a settling run with a
behavioural ring and divider fitted to this corner's transistor measurements and the logic
co-simulated from reset, and ten-cycle transistor runs started in lock (a step run, its reference
run and the window run), which hold the logic's LOCKED outputs as levels.

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| lock, lock_typical (loop.phase_error_ps, window run) | ≤ 100 ps | 37.3 | 40.7 | 43.3 | met |
| lock_count (loop.count_errors) | 0 | 0 | 0 | 0 | met |
| lock_correction (loop.step_residual_pct) | ≤ 80 % | -20.7 | -32.1 | 7.2 | met |
| lock_frequency (loop.settle_freq_error_ppm, settling run) | ≤ 100 ppm | 0.02 | 0.44 | 0.005 | met |
| settle_phase_error (project, settling run) | ≤ 100 ps | 26.6 | 26.4 | 32.1 | met |
| LOCK's rise in the settling run, from reset (loop.settle_lock_us, not a row) | | 3.91 µs | 2.63 µs | 3.27 µs | |
| period_jitter (window run) | ≤ 12 ps | 8.74 | 9.82 | 10.30 | met |
| ck_duty_low, ck_duty_high (stretch, window run) | ≥ 47 %, ≤ 53 % | 45.6, 46.2 | 46.0, 46.7 | 45.2, 45.7 | unmet (stretch) |
| slave_delay (window run) | ≤ 5 % | 1.20 | 1.19 | 1.45 | met |
| dqs_shift (project, window run) | ≤ 5 % | 0.64 | 1.20 | 1.48 | met |
| power (loop.power_mw, window run) | ≤ 12 mW, tt | 8.10 | | | met |
| th_pedestal (project, window run) | ≤ 3 mV | 0.04 | 0.22 | 0.02 | met |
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
over the window's first must agree within 100 ppm, or the window is void. They read +15.3, +85.6 and
−86.5 ppm at tt, ss and ff. The bench prints the phase error and the CK frequency of every REF
cycle. At tt the phase error at the REF edges of the window run reads 10.0, −25.0, −30.3, 0.0, 21.3,
1.7, −33.1, −37.3, −5.5, 17.6 and −0.4 ps, which is the 20 MHz ripple's phase wander about a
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

The model bench (bandwidth, lock time, random jitter and the model's agreement), the layout, the
logic's flow and the datasheet are not built yet, and their rows
stand on `signoff/pending`. Design failures with their cause and fix are in doc/failures.md, and
the review findings with their tests in doc/design_review.rst.

### Run time

`.ci/run` prints its wall time and the CPU time of everything it ran, and every bench run prints its
own CPU time (`cpu_minutes`). In the clean-clone CI of commit 5a07fd1 (211.5 CPU-minutes in all)
the benches took these, with all of them sharing the 8 cores:

| bench | runs | time steps a run | CPU-minutes | ms a step | longest run (min) | bound (min) |
|---|---|---|---|---|---|---|
| ring | 3 corners | 133,350 / 157,492 / 167,648 | 30.0 | 3.9 | 16.4 | 61 |
| bands | 12 extremes | 16,977 to 26,169 | 16.3 | 4.1 | 7.4 | 16 |
| pump | 3 corners | 83,685 / 85,723 / 87,415 | 16.1 | 3.8 | 7.2 | 32 |
| pumpedge | 12 extremes | 14,429 | 8.3 | 2.9 | 3.6 | 8 |
| divider | 3 corners | about 116,100 | 10.5 | 1.8 | 7.9 | 16 |
| slave | 30 samples | about 5,900 (183,834 in all) | 29.1 | 9.5 | 4.2 | 17 |
| loop | 3 corners | 111,020 / 96,591 / 114,068 | 98.9 | 18.4 | 36.3 | 150 |
| logic | 1 | (Icarus, no ngspice) | 0.3 | | 0.3 | 5 |
| all benches | | | 209.5 | | | |

The steps count every transient point of a bench's runs, and the loop's count includes its
co-simulated settling run (63,520, 49,913 and 65,209 steps at tt, ss and ff, at 8 to 10 ms a step)
but leaves out its short block runs, whose CPU time is in its total. A bench's longest run is its
wall time, which includes waiting for one of the machine's eight ngspice slots. During this CI other
work on the machine held some of those slots, so the longest runs of the short benches (bands,
pumpedge, divider) read two to four times their CI of commit 76f68b1 (1.8, 0.6 and 3.8 minutes),
whose runs set their bounds. The loop bench's longest corner, 36.3 minutes, sets the CI's length,
and its bound is four times that. A machine whose time step takes twice as long would need about
75 minutes, inside CI's bound of 120.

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

The ring, band-edge, divider and slave runs are of commit e1f12c4 (the slave at slow and cold of
55e229a), the loop's of 8a391da, before the pump's two-stage dummy amplifier, and the pump edge
runs with R and C high and low of 76f68b1. With R and C high the pump's static offset reads 25.8 ps
at 1.8 V and 27 °C, over its 25 ps, and it stands on `signoff/pending` with the pumpedge_offset row. At slow and cold the
loop locks with the mended pump, but its period jitter reads 17.2 ps against the 12 ps of the
period_jitter row. The ring's k there is 0.435 in the band that the search picks, because the
cell's tail drain follows VDD and an L 0.5 tail's current follows its drain. That case stands on
`signoff/pending` with the ring's k, until the ring cell is mended.

## Set up and run

On a fresh machine of this project's kind (Debian with ngspice, xschem, the sky130A kit under
`$PDK_ROOT` and `signoff`), two commands do everything:

    make loop            # the whole transistor loop at 800 MHz, typical corner (CORNER=ss or ff for the others)
    make check           # the tests: pytest, lint, synthesis, netlists, the logic for d_cosim, `signoff run signoff/kintrak.toml`, the pending list

`.ci/run` installs what these use (Debian and Python packages, pinned in requirements.txt) and then
runs `make check`. `make loop` runs every analog block as transistors and the logic through d_cosim
in one transient, from reset with VCTRL at a preset level, until the settled window has ended: 50
steps a CK cycle up to 0.5 µs past LOCK's rise and about 200 from there. It is estimated at two to
three hours a corner on one core, so it stays outside CI, and it has not been run to its end
(signoff/pending). `make cosim` builds the logic's library for d_cosim (build/cosim), and `make check`
builds it before any bench. Other targets are `make netlists`, `make bench BLOCK=ring|bands|pump|pumpedge|divider|slave|loop
[MISMATCH=1] [CORNER=tt]` and `make crossings BLOCK=... CROSSING=ss_cold|ff_hot_low|tt_rc_high|tt_rc_low`. `make model`, `make layout` and `make datasheet` exist and say that their
parts are not built yet.

The project needs **`signoff`**, the sign-off command of this machine. `make check` runs
`signoff run signoff/kintrak.toml`, which simulates every bench at every corner and judges every row
of the specification. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending`, which CI prints after the verdict.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | the nine leaf cells as hand-written xschem schematics: pfd, cp, lf, bias, dcell, d2s, tspc, divn, th |
| spice/ | the levels above the leaves (ring, divider, slave, kintrak) and design.spice (the control window) |
| benches/ | bench scripts and decks: ring, bands, pump, pumpedge, divider, slave, loop, the whole loop and the behavioural loop, and the crossings configuration |
| tests/ | pytest on the measurements and the bench plumbing (inputs in tests/cases/) |
| rtl/ | the control logic kintrak_ctrl in SystemVerilog (`make lint`, `make synth`); its testbenches are in tests/logic/ |
| model/ | the sampled loop model, its open-loop gain, and the generator of its parameter files (tests/cases/loop_*.toml) |
| signoff/ | kintrak.toml, the locked copy of the limits, pending |
| doc/ | failures.md (design failures with cause and fix), design_review.rst (the review table) |
