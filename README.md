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
 logic (not built yet): seq, band_search, lock_detect, regs     | th: MIM T/H|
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
delay as little as it can. The control logic (start-up sequencer, band search, lock detection and the
register block) and the sampled loop model are not built yet; until they are, the benches hold the
logic's outputs at the levels it would set when locked.

## Results

The figures below come from the clean-clone `.ci/run` of commit 1657dbc on 2026-12-23 (schematic
with estimated wire loads; no block is drawn yet). That run took 35 min 37 s and ended SIGNOFF OPEN,
its benches taking about 250 CPU-minutes: the loop 103 (24 to 30 minutes a corner), the 30 slave
samples 88, the ring 26, the band-edge bench 13, the pump 11 and the divider 8. The loop bench makes the
specification's two runs: a settling run with a behavioural ring and divider fitted to this
corner's transistor measurements, and ten-cycle transistor runs started in lock (a step run, its
reference run and the window run).

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| lock, lock_typical (loop.phase_error_ps, window run) | ≤ 100 ps | 78.0 | 95.3 | 83.4 | met |
| lock_count (loop.count_errors) | 0 | 0 | 0 | 0 | met |
| lock_correction (loop.step_residual_pct) | ≤ 80 % | -13.0 | -29.0 | 16.8 | met |
| lock_frequency (loop.settle_freq_error_ppm, settling run) | ≤ 100 ppm | 0.35 | 0.52 | 0.11 | met |
| settle_phase_error (project, settling run) | ≤ 100 ps | 28.2 | 26.1 | 32.1 | met |
| period_jitter (loop.period_jitter_ps, window run) | ≤ 12 ps | 8.98 | 10.69 | 10.90 | met |
| slave_delay (loop.slave_error_pct, window run) | ≤ 5 % | 1.23 | 1.23 | 1.46 | met |
| dqs_shift (project, window run) | ≤ 5 % | 0.67 | 1.27 | 1.48 | met |
| power (loop.power_mw, window run) | ≤ 12 mW, tt | 8.03 |  |  | met |
| th_pedestal (project, window run) | ≤ 3 mV | 0.13 | 0.30 | 0.01 | met |
| band_low / band_high (ring) | ≤ 400 / ≥ 800 MHz | 218 / 1571 | 180 / 1200 | 280 / 2054 | met |
| band_overlap, band_gain (ring) | ≥ 10 %, ≤ 4 | 58.8, 1.14 | 54.7, 1.30 | 59.2, 1.11 | met |
| band_high_extraction (project, ring, ss) | ≥ 1130 MHz | | 1200 | | met |
| bands_overlap / high / low (project, four supply and temperature extremes) | ≥ 10 %, ≥ 800, ≤ 400 MHz | within their limits at all twelve | | | met |
| pump_window, pfd_linearity (pump) | ≤ 10 %, ≤ 20 % | 2.11, 6.0 | 6.05, 3.2 | 1.85, 9.4 | met |
| pherr_threshold (project, pump) | ≥ 200 ps | 332 | 377 | 258 | met |
| divider rows (project) | 0 errors, ≥ 1.5 GHz | 0 errors, ≥ 3 GHz at every corner | | | met |
| slave_mismatch (slave.delay_pct σ, 30 samples, tt) | ≤ 2.5 % | 1.29 | | | met |
| ring supply sensitivity k at 20 MHz (budget, not a row) | ≤ 0.25 | 0.17–0.20 | 0.18–0.52 | 0.18–0.25 | unmet in ss band 2 |

Lock is met on transistors at every corner of that run. Every ngspice run first takes one of eight
machine-wide slots, one a core, because more runs than cores cost up to three times the CPU time a
step on this machine, and the decks use ngspice's KLU solver (Sparse where KLU finds no operating
point). Two faults of the loop held it back before. FB left the divider's last flop with a 190 ps edge against REF's 40 ps, and the detector's
flops clock later on a slow edge, so the loop sat about 40 ps off lock. FB now leaves the divider
through a buf_8. The slave read 105 % of a quarter period in the loop because the top level
loaded its outputs a second time, and that load is gone. The ring rejects the 20 MHz supply ripple
well enough for the period jitter at every corner (a VBP amplifier holds the loads' bias at VCTRL,
and the load headers' gate follows VDD at 20 MHz through a long nfet to VSS). Band 2 at ss still
reads 0.52 near the fast end of the window, where the band search does not use it.

The logic, the model, the layout, the flow and the datasheet are not built yet, and their rows
stand on `signoff/pending`. Design failures with their cause and fix are in doc/failures.md, and
the review findings with their tests in doc/design_review.rst.

## Set up and run

On a fresh machine of this project's kind (Debian with ngspice, xschem, the sky130A kit under
`$PDK_ROOT` and `signoff`), two commands do everything:

    make loop            # the whole transistor loop at 800 MHz, typical corner (CORNER=ss or ff for the others)
    make check           # the tests: pytest, netlists, `signoff run signoff/kintrak.toml`, the pending list

`.ci/run` installs what these use (Debian and Python packages, pinned in requirements.txt) and then
runs `make check`. `make loop` runs every analog block as transistors from a near-lock start with a
phase error until the loop has settled, then a 1 µs window at 200 steps a cycle, which takes about
two hours a corner on one core, so it stays outside CI. At tt its settling run (2 µs, 101,339 time
points, 62 minutes) read 798 ps at the start, 23 ps at 0.25 µs and 35.6 ps worst over its last 50
REF cycles; its window has not been run to its end (signoff/pending). Other targets are `make netlists` and `make bench BLOCK=ring|bands|pump|divider|slave|loop
[MISMATCH=1] [CORNER=tt]`. `make model`, `make layout` and `make datasheet` exist and say that their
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
| benches/ | bench scripts and decks: ring, bands, pump, divider, slave, loop, the whole loop and the behavioural loop |
| tests/ | pytest on the measurements and the bench plumbing (inputs in tests/cases/) |
| rtl/ | the rules that the control logic must follow (the logic is not built yet) |
| signoff/ | kintrak.toml, the locked copy of the limits, pending |
| doc/ | failures.md (design failures with cause and fix), design_review.rst (the review table) |
