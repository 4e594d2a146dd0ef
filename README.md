# kintrak

kintrak is the CK and DQS-timing macro of a DRAM controller test chip on SKY130 (sky130A). A
self-biased differential ring PLL makes CK = N × 100 MHz (N = 4…8, 400–800 MHz) from a 100 MHz
reference; a MIM track/hold samples the master ring's load bias once each reference cycle and biases a
slave line of two identical delay cells, which shifts DQS by a quarter of the CK period. It runs at
1.8 V ± 5 % from −40 to 105 °C, beside busy logic, so supply noise is its main concern. It adapts the
master-slave compensation of "A 2 GHz VCO with process and temperature compensation" (Chen, Lee and
Geiger, Iowa State University).

```
            +-----+ UP/DN +----+ Icp  +-----------------+ VCTRL +------------+ VBN, VBP +-------------------+
REF 100M -->| pfd |------>| cp |----->| lf: R, C1, C2   |------>| bias       |--------->| ring: 4 x dcell   |--+
        +-->|     |--PHERR| clamps, preset <- VPRE, PSEL |      | replica,   |          | B[1:0] band slices|  |
        |   +-----+       +----+      | caps to VDD     |       | VBP buffer |          +-------------------+  |
        |                                                       +------------+             TAPP/TAPN         |
        |  FB  +--------------------------------+                     | VBP            +-----+  +-----+      |
        +------| divider: tspc /2/3 + divn P,S  |<-- CKDIV (d2s) ---------------------| d2s |  | d2s |--> CK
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

## Results

First cut, issue 2 (whole loop on first-cut transistors). Figures at tt / ss / ff, all from run A:
the clean-clone `.ci/run` of commit 63fd861 on 2026-12-22 (its bench records under
build/signoff/kintrak/spec/).

| row | limit | tt | ss | ff | run | state |
|---|---|---|---|---|---|---|
| lock (loop.phase_error_ps) | ≤ 100 ps | no window | no window | — | A | unmet: see below |
| lock_typical (project) | ≤ 100 ps, tt | no window | | | A | unmet: see below |
| band_low (ring.f_low_mhz) | ≤ 400 MHz | 177 | 145 | 230 | A | met |
| band_high (ring.f_high_mhz) | ≥ 800 MHz | 1383 | 1072 | 1783 | A | met |
| band_overlap (ring.overlap_pct) | ≥ 10 % | 26.9 | 22.4 | 24.3 | A | met |
| band_gain (ring.gain_ratio) | ≤ 4 | 1.16 | 1.29 | 1.20 | A | met |
| drift (ring.drift_margin_pct) | ≥ 5 % | 38.3 | 29.0 | 33.4 | A | met |
| pump_window (pump.window_error_pct) | ≤ 10 % | 2.11 | 6.05 | 1.85 | A | met |
| pfd_linearity (pump.small_gain_error_pct) | ≤ 20 % | 5.87 | 3.03 | 9.07 | A | met |
| spur (pump.spur_dbc, stretch) | ≤ −35 dBc | −79.6 | −76.9 | −82.7 | A | met |
| pherr_late / pherr_lead / pherr_locked (project) | 1 / 1 / 0 | 1/1/0 | 1/1/0 | 1/1/0 | A | met |
| slave_mismatch (slave.delay_pct σ, 30 samples, tt) | ≤ 2.5 % | 0.88 | | | A | met |
| divider_ratio / midcount / startup (project) | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | A | met |
| divider_fmax (project) | ≥ 1.5 GHz | ≥ 3 | ≥ 3 | ≥ 3 | A | met |
| behavioural_lock (project) | ≤ 100 ps | 1.39 | | | A | met |
| ring supply sensitivity at 20 MHz (ring.ksupply_max, budget) | ≤ 0.3 | 0.76 | 0.69 | 0.81 | A | over budget |
| slave_delay, period_jitter, dqs_shift, th_pedestal, power, lock_frequency | spec | no window | no window | — | A | unmet: see below |
| random_jitter, bandwidth, lock_time, model_agreement | spec | | | | | model not built |
| flow_* | spec | | | | | flow not built |

The transistor loop locks at tt (VCTRL 0.796 V, CK at 800 MHz in the settling run of run A), but the
36 mV pk-pk 20 MHz ripple swings FB about REF by −93 to +19 ps, so the specification's lock
condition (32 cycles within 100 ps) is met only at 1.54 µs and its 1 µs settled window would start
after the run's end; at ss the swing still peaks at −110 ps at 2 µs. Cause: the ring's supply
sensitivity at 20 MHz (0.86 in the loop, against the budget's 0.3), and the slave reads 6–9 % of T/4
long with the loop bench's 400 MHz DQS; both are on `signoff/pending` with their figures.

What stands unmet, and what of the specification is not built yet, is on `signoff/pending`, which CI
prints after the verdict. The design's failures so far, with cause and fix, are in docs/failures.md;
the review findings and their tests are in docs/review.md.

## Set up and run

On a fresh machine of this project's kind (Debian with ngspice, xschem, the sky130A kit under
`$PDK_ROOT`, and `signoff`):

    make loop            # the whole transistor loop at 800 MHz, typical corner (CORNER=ss or ff), outside CI
    make check           # the tests: netlists, `signoff run signoff/kintrak.toml`, the pending list

`.ci/run` installs what these use (Debian and Python packages) and then runs `make check`. Other
targets: `make netlists`, `make bench BLOCK=ring|pump|divider|slave [MISMATCH=1] [CORNER=tt]`;
`make model`, `make layout` and `make datasheet` exist and say what is not built yet.

The project needs **`signoff`**, the sign-off command of this machine: `make check` runs
`signoff run signoff/kintrak.toml`, which simulates every bench at every corner and judges every row of
the specification. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that all
that failed stands on `signoff/pending`, which CI prints.

## Layout of the project

| folder | what |
|---|---|
| xschem/ | the nine leaf cells, hand-written xschem schematics: pfd cp lf bias dcell d2s tspc divn th |
| spice/ | levels above the leaves: ring, divider, slave, kintrak (top); design.spice (control window) |
| benches/ | bench scripts and decks: ring, pump, divider, slave, loop (settling and transistor runs), loopwhole (the whole loop), the behavioural loop |
| rtl/ | the control logic (not built yet; its rules) |
| signoff/ | kintrak.toml, the locked limits copy, pending |
| docs/ | failures.md (design failures, cause and fix), review.md (the review table) |
