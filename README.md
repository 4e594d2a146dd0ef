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
                 DQS --> dqs_buf --> +-----------------------------------------------+  +-----+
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

The figures below come from the clean-clone CI of commit e3d5a5a (`.ci/run` on 2026-12-26 with an
empty HOME, every bench sharing the machine's 8 cores; its time is under Run time).
signoff/vcocore.toml and signoff/extracted.toml ended SIGNOFF PASS and signoff/kintrak.toml SIGNOFF
OPEN, with every miss on `signoff/pending`. Its circuits are the mended ones: the delay cell's band
slices switched in their tails' source leg, the bias with a replica of 16 fingers, a VBP bypass and
the VBP amplifier's tail mirrored from its own diode, and the pump with its amplifiers mended
(doc/failures.md, VCO core, Detector, pump and filter, vcocore top level), and the slave redrawn
with the strobe's drivers (dqs_buf) in front of it. Every bench of signoff/kintrak.toml simulates
vcocore's schematic, whose wire loads are each net's total in the extraction of the current drawing;
the ring runs whose VHOLD comes from a source leave out the idle slave, which then shares no net
with the master (doc/failures.md, Bench run time). signoff/extracted.toml runs the slave bench on
the extraction. Figures marked model come from the model bench.

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| lock, lock_typical (loop.phase_error_ps, window run) | ≤ 100 ps | 33.7 | 34.0 | 32.2 | met |
| lock_count (loop.count_errors) | 0 | 0 | 0 | 0 | met |
| lock_correction (loop.step_residual_pct) | ≤ 80 % | −29.5 | 1.4 | −1.2 | met |
| lock_frequency (loop.settle_freq_error_ppm, settling run) | ≤ 100 ppm | 3.08 | 0.44 | 0.63 | met |
| settle_phase_error (project, settling run) | ≤ 100 ps | 25.8 | 35.8 | 29.8 | met |
| LOCK's rise in the settling run, from reset (loop.settle_lock_us, not a row) | | 2.63 µs | 3.27 µs | 3.27 µs | |
| model_agreement (loop.step_error_pct) | ≤ 20 % | 15.4 | 4.3 | 15.6 | met |
| window hand-over (loop.handover_ppm, not a row) | void beyond ±100 ppm | 47.8 | −58.9 | 12.9 | |
| bandwidth (model.bandwidth_mhz) | 3 to 5 MHz | 4.06 | 3.87 | 3.84 | met on the schematic; on the drawn block the search can take pump code 00 at ff, which puts the bandwidth under 3 MHz |
| phase margin (model.phase_margin_deg, not a row) | | 50.6° | 46.9° | 55.2° | |
| lock_time (model.lock_time_us, RTL against the model) | ≤ 20 µs | 9.06 | 9.70 | 9.06 | met |
| random_jitter (model.rj_ps, 10 kHz to 50 MHz) | ≤ 12 ps at ss | 7.98 | 7.13 | 7.57 | met |
| period_jitter (window run) | ≤ 12 ps | 8.46 | 9.44 | 7.99 | met (stretch 8 ps missed at tt and ss) |
| in-loop k and VDD − VCTRL ripple (loop.inloop_k, loop.vctrl_ripple_mv, not rows) | | 0.32, 2.07 mV | 0.35, 1.98 mV | 0.32, 2.22 mV | |
| slave_delay (window run) | ≤ 5 % | 1.39 | 1.75 | 2.40 | met |
| dqs_shift (project, window run) | ≤ 5 % | 2.83 | 1.21 | 1.33 | met |
| slave_delay_extracted (project, slave bench, vcocore extracted) | ≤ 5 % | 1.42 | 0.91 | 0.84 | met |
| dqs_shift_extracted (project, the same runs) | ≤ 5 % | 2.94 | 1.92 | 2.22 | met |
| ck_duty_low, ck_duty_high (stretch, window run) | ≥ 47 %, ≤ 53 % | 45.6, 46.3 | 46.0, 46.7 | 45.2, 45.7 | unmet (stretch) |
| th_pedestal (project, window run) | ≤ 3 mV | 0.12 | 0.02 | 0.03 | met |
| power (loop.power_mw, window run) | ≤ 12 mW, tt | 11.34 | 12.31 | 13.55 | met |
| band_low / band_high (ring) | ≤ 400 / ≥ 800 MHz | 153 / 1216 | 127 / 926 | 194 / 1594 | met |
| band_high_extraction (project, ring, ss) | ≥ 1130 MHz | | 926 | | unmet |
| band_overlap (ring) | ≥ 10 % | 58.0 | 53.2 | 59.1 | met |
| bands_overlap / high / low (project, bands bench, all 12 supply and temperature extremes) | ≥ 10 %, ≥ 800, ≤ 400 MHz | ≥ 36.8 %, ≥ 1164, ≤ 199 | ≥ 53.2 %, ≥ 900, ≤ 130 | ≥ 18.3 %, ≥ 1404, ≤ 283 | met |
| ring's k at 20 MHz, bands 0 to 3 (budget ≤ 0.25, not a row) | | 0.20, 0.20, 0.26, 0.19 | 0.17, 0.18, 0.18, 0.25 | 0.21, 0.21, 0.20, 0.25 | unmet in tt band 2 (the search takes band 3) and ss band 3 (0.252) |
| ring_ksupply_low (project, ksupply, 1.71 V at −40 and 105 °C) | ≤ 0.25 | 0.246, 0.161 | 0.358, 0.252 | 0.254, 0.163 | unmet (3 of 6) |
| pump_window (pump) | ≤ 10 % | 1.67 | 1.69 | 1.80 | met |
| pfd_linearity (pump.small_gain_error_pct) | ≤ 20 % | 5.0 | 2.5 | 7.3 | met |
| pherr_threshold (project, pump) | ≥ 200 ps | 332 | 377 | 258 | met |
| preset_error (project, pump) | ≤ 5 mV | 0.45 | 0.78 | 0.33 | met |
| pumpedge_window / pumpedge_offset (project, 12 extremes) | ≤ 10 %, ≤ 25 ps | ≤ 2.02 %, 17.2 to 29.5 ps over all 12 | | | offset unmet at 1.89 V, −40 °C (tt and ff) |
| slave delay over the 30 samples (slave.delay_pct, tt) | | 97.3–100.4 % of T/4, σ 0.74 % | | | met (slave_mismatch ≤ 2.5 %) |
| dqs_first_edge (stretch, slave bench, 30 samples, tt) | ≤ 5 % | 2.73–6.28 | | | unmet in 5 of 30 (stretch) |

The divider's rows (every N, mid-count load, 3 GHz top toggle rate, start-up), the behavioural loop,
the PHERR rows and the logic's rows (reset, re-lock; the stretch row logic.failures reads 1) are met
as before; the rows that fail stand on `signoff/pending` with these figures. The random jitter at
ss reads 7.13 ps: the bias 5.23, the ring's white noise 4.13, the pump 1.82, the filter resistor
1.71, the ring's flicker 0.35 and the reference 0.22. The bias is still over its 4 ps budget line.
Before these changes it read 18.4 ps: the bias 13.9, the ring's white noise 11.0, the pump 4.2, the
filter resistor 2.5. The phase noise by source at ss is drawn in doc/plots/phase_noise_ss.png
(doc/plots/phase_noise.py, from the model bench's spectrum of commit 02bdc4c, which read 7.47 ps at
ss before the schematic's wire loads followed the current drawing).

The mended cells and what each bought are in doc/failures.md. The band switches now sit in the
tails' source leg (W 6 a finger), which takes the ring's white noise at ss from 11.0 to 5.3 ps (the
model bench on the delay cell alone). The bias's replica is 16 fingers at the ring's current
density, and its amplifier has its own bias diode, because the net that biased it was shared with
the preset's lower level and starved it to 23 µA; the VBP amplifier's tail now takes its gate from
that diode too, so no amplifier is left on the preset's net. VBP has 10 pF to VDD through a 771 Ω
zero resistor (RZ, 0.52 µm), which holds VDD − VBP against the drawn wire's load and gives the VBP
loop 56 to 70° of margin where it had 9 to 26°. The pump's current reference runs at four times its
current with its amplifier damped, and its dummy amplifier is folded with a pfet second stage, so
that it follows VCTRL under the supply ripple. Together they raised the power at tt from 8.11 to
9.86 mW (clean-clone CI of commit 13fe455). The VBP amplifier's tail then moved onto its own diode,
which put VBP 3.5 mV nearer VCTRL, and the search took band 2 at tt, where vcocore draws more, so
the power at tt read 12.54 mW (clean-clone CI of commit d9a581e). The schematic's wire loads now
follow the current drawing, whose ring stage nets carry 58 to 65 fF where 37 to 58 fF were set, so
band 3's top at tt falls from 1333 to 1216 MHz, the search takes band 3 at tt again (0.865 V), and
the power at tt reads 11.34 mW, the strobe's drivers included. At the low supply the ring's supply
sensitivity is not mended where the search lands at ss (0.358 at −40 °C, 0.252 at 105 °C) and at ff
and −40 °C (0.254).

The drawing of vcocore follows the delay cell's new leg switches and the mended bias, and
signoff/vcocore.toml ends SIGNOFF PASS (DRC, LVS, its extraction, its row and its layout fault). `make loop CORNER=ss` was run once, at commit
5a07fd1 (106 minutes): it raised LOCK 2.63 µs after reset and then lost lock near 3.0 µs, so it gives
no figure (doc/failures.md, Loop). The logic's flow and the datasheet are not built yet. Design
failures with their cause and fix are in doc/failures.md, and the review findings with their tests
in doc/design_review.rst.

### Run time

`.ci/run` prints its wall time and the CPU time of everything it ran, and every bench run prints its
own CPU time (`cpu_minutes`). The table is of the clean-clone CI of commit e3d5a5a (80 min 10 s,
548.4 CPU-minutes in all, on the machine of 2026-12-26), with all the benches sharing the 8 cores:

| bench | runs | time steps a run | CPU-minutes | ms a step | longest run (min) | bound (min) |
|---|---|---|---|---|---|---|
| ring | 3 corners | 67,973 / 66,202 / 80,567 | 51.0 | 14.2 | 35 | 190 |
| bands | 12 extremes | 9,792 to 13,125 (138,287 in all) | 25.0 | 10.8 | 4 | 60 |
| ksupply | 6 extremes | 16,255 to 19,870 (106,609 in all) | 34.6 | 19.5 | 8 | 250 |
| pump | 3 corners | 58,079 / 56,379 / 60,234 | 21.4 | 7.4 | 36 | 110 |
| pumpedge | 12 extremes | 11,129 | 15.5 | 7.0 | 2 | 25 |
| divider | 3 corners | 66,053 / 66,127 / 67,951 | 14.7 | 4.4 | 8 | 100 |
| slave | 30 samples | 5,511 to 5,575 (166,238 in all) | 74.0 | 26.7 | 4 | 95 |
| loop | 3 corners | 96,790 / 116,063 / 123,750 | 197.1 | 35.1 | 43 | 220 |
| model | 3 corners | 86,532 / 85,260 / 98,950 | 43.5 | 9.6 | 13 | 160 |
| logic | 1 | (Icarus, no ngspice) | 0.4 | | 1 | 5 |
| slave on the extraction (signoff/extracted.toml) | 3 corners | 5,527 / 5,430 / 6,019 | 11.4 | 40.1 | 23 | 80 |
| all benches | | | 488.7 | | | |

The corners are tt, ss and ff in that order. The steps count every transient point of a bench's
runs, and the loop's count includes its co-simulated settling run. A run's wall time includes its
waits for one of the machine's eight ngspice slots, and the loop bench's runs wait ahead of the
others'. signoff/kintrak.toml's spec check took 63.1 minutes, with signoff/extracted.toml's beside
it, and the three planted faults after it took 14.7 minutes. The same circuits took 128 min 9 s
and 868.0 CPU-minutes in the clean-clone CI of commit f6033fd on this machine, past CI's 120
minutes: every bench but the loop now takes fewer time steps for nearly the same figures (each bench's
comment in signoff/kintrak.toml gives both). A time step here costs about twice what it cost on the
machine of 2026-12-25, where the clean-clone CI of commit dc5803d took 44 min 19 s and 309.9
CPU-minutes. The aim of 45 minutes is not met here, and the benches of signoff/kintrak.toml still
simulate vcocore's schematic (`signoff/pending`, ci_run_time and vcocore_benches).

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
| loop: lock, period jitter | 56.6 ps, **12.96 ps** (mended cells; 74.5 ps, 17.2 ps before) | not run | not run | not run |
| model: lock time, band and pump code, bandwidth, phase margin | 9.06 µs, 3, 01, **5.27 MHz**, 39.2° (random jitter: no figure) | not run | not run | not run |

The ring, band-edge, divider and slave runs are of commit e1f12c4 (the slave at slow and cold of
55e229a), the loop's of 8a391da, before the pump's two-stage dummy amplifier, and the pump edge
runs with R and C high and low of 76f68b1. With R and C high the pump's static offset reads 25.8 ps
at 1.8 V and 27 °C, over its 25 ps, and it stands on `signoff/pending` with the pumpedge_offset row. At slow and cold the
loop locked with the mended pump, but its period jitter read 17.2 ps against the 12 ps of the
period_jitter row, and the ring's k there was 0.435 in the band that the search picks, because the
cell's tail drain follows VDD and an L 0.5 tail's current follows its drain. On the mended cells
(`make crossings BLOCK=loop CROSSING=ss_cold` on commit 13fe455, run beside that commit's
clean-clone CI) the loop locks at 56.6 ps with no count error, a correction of −19.1 %,
model_agreement 9.6 %, and 10.57 mW, and its period jitter reads 12.96 ps, still over 12: the
in-loop k reads 0.46, and the ksupply bench reads k 0.300 there. That case stands on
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
parallel fingers merged into one device with m). `make gds` runs both in about 13 s, and `make
check` runs them before signoff. signoff/vcocore.toml checks the drawing and ends SIGNOFF PASS: DRC
in Magic's full rules and the kit's KLayout deck, LVS against spice/vcocore.spice less its
estimated wire loads, the block's own row on its extraction (band 3 at the control window's fast
end, at least 800 MHz at every corner) and the layout fault (the ring's crossed return drawn
straight, which LVS finds).

The eight delay cells sit in one row in the order X1 XCV XS1 X4 X2 XS2 XDN X3. The ring's four cells
take places 0, 3, 4 and 7 and the slave's four take 1, 2, 5 and 6, so both groups have their
centroid in the row's middle, and the right half is mirrored. The ring's stage nets span 4, 3, 4 and
3 cells, and the taps' d2s pairs lie outside the block, so each stage net's track runs on toward the
row's middle until its track and stubs are as long as the longest stage net's. The measured cells'
outputs span 3 and 1 cells, and OUT's tracks run on by 120 µm. The small cells sit in a row below,
each under the cell whose output it loads. The two bias generators sit above the row, the slave's
mirrored. Each draws its devices in four rows with met2 channels between them and its eight MIM
units in two rows of four above them, the upper row being four units of CVB with their bottom plates
on the VDD rail and the fifth unit under them, over RZ. Inside the bias VBP's column and tracks lie
beside VDD's, and the VBP amplifier's high-impedance nodes BX and VBT run between VSS shields.
Signals run on met3 tracks in a channel between the rows and static nets in a channel above the row
and one below the small cells, joined by met2 stubs. A delay cell's signal pins stand INP, OUTN,
OUTP and INN 0.9 µm apart on its lower edge, so its stubs run side by side down to their tracks, an
input beside an output in the Miller sense and the two outputs together. Every differential pair
therefore has its N track near the row and its P track deep, and the slave's N tracks lie above the
ring's and its P tracks below them, with VSS tracks between the groups. A measured cell's stubs
then run side by side for 2 to 8 µm and a ring cell's for 10 to 14 µm. Coupling in the Miller sense
or within a pair loads a stage about twice, so the measured nets are matched to the ring by the
slave's delay on the extraction rather than by their total capacitance, and OUT carries about 4 fF
less than a ring stage net because XS1, driven by conv, runs about 2 ps slower than a ring stage.
Under the small cells static nets lie between the keepers' outputs, whose columns stand 2.5 µm
apart. The bias channel keeps VBN and VBN2 between VSS tracks and VBP between VDD ones. The rails of
each row run out to met4 straps at both ends.

| figure | value |
|---|---|
| size | 427.9 × 210.2 µm (0.090 mm²) |
| DRC (Magic's full rules, the kit's KLayout deck) | 0 and 0 |
| LVS (signoff's match) | match |
| band 3 at the window's fast end, extracted (top_band_fast_end) | 1329 / 1001 / 1765 MHz at tt / ss / ff |
| extracted stage nets (wire and coupling): ring, S1, OUT | 58.4 to 64.9 fF (mean 61.6), 58.6 and 61.2 fF, 57.4 and 57.1 fF |
| extracted ring against its schematic at the 800 MHz point, tt | 0.58 of bare, 0.86 of the wire-loaded |

A picture of the layout, made by doc/plots/layout.py from the GDS, is doc/plots/vcocore_layout.png.
The top band's figures come from signoff run signoff/vcocore.toml on this drawing (clean-clone CI of
commit dc5803d), with the ring's taps loaded by two drawn d2s input pairs (ring_d2s_dummy). The
speed figures come from `make layout`'s speed bench at tt on an earlier drawing with the old bias.

The slave line is judged on this extraction too: signoff/extracted.toml runs the slave bench with
vcocore extracted and d2s, th and the strobe's drivers as schematics, one nominal sample a corner,
the master held at 800 MHz and DQS from kit inv_2 cells (clean-clone CI of commit dc5803d). The
crossings at 1.71 V come from signoff sim benches/layout.toml slave on the same drawing, before that
commit, and the one at 1.89 V from the same command after it, on the same circuits.

| corner | delay_pct (rise / fall) | slave_delay_extracted (worst edge) | pin shift | dqs_shift_extracted |
|---|---|---|---|---|
| tt | 100.96 (100.57 / 101.36) % | 1.40 % | 102.42 % | 2.91 % |
| ss | 100.69 (100.48 / 100.90) % | 0.91 % | 101.52 % | 1.91 % |
| ff | 100.22 (99.71 / 100.74) % | 0.81 % | 101.64 % | 2.17 % |
| ss, 1.71 V, −40 °C | 101.47 (101.04 / 101.90) % | 1.93 % | 99.73 % | 0.95 % |
| ff, 1.71 V, 105 °C | 100.43 (100.10 / 100.77) % | 0.80 % | 102.69 % | 3.13 % |
| ff, 1.89 V, 105 °C | 100.64 (100.26 / 101.04) % | 1.06 % | 102.48 % | 3.01 % |

With mismatch on the extraction (signoff sim signoff/extracted.toml slave, 20 fixed-seed samples at
tt, on the circuits of commit dc5803d) the cells read 99.3 to 102.2 % of T/4 (mean 100.5 %, σ 0.82
%), the worst edge at most 2.34 % off T/4, and the pin shift 98.8 to 104.6 % (σ 1.67 %, from the two
d2s); at ff, 1.89 V, 105 °C 30 samples read 99.7 to 101.4 % (σ 0.42 %), the worst edge at most 3.10 %.

Without dqs_buf, from the same inv_2 cells, DQS90 − DQSREF read 103.7 to 106.3 % in scratch decks of
this drawing (VHOLD tied to VBP, the ring near 786 MHz) at tt, ss, ff, ss at −40 °C and ff at 105
°C, because conv's edges, and with them the shape of REF that XS1 and DQSREF's d2s see, followed the
strobe's (doc/failures.md, vcocore top level).

The other benches, those of signoff/kintrak.toml, still simulate the schematic with its estimated
wire loads, each net's total capacitance in this extraction put to VSS. The switch to the extraction
is built (vcocore as a leaf with its layout key, and the ring runs leave the flat extraction's idle
slave out, ringsim.MASTER) and was tried at tt on the drawing with the mended bias, before the VBP
amplifier's mend (signoff sim, commits 9bf9da0 and 496efaf). The schematic's ring figures come from
the clean-clone CI of commit dbed0a2 and its loop figures from signoff sim at commit 6f4aabf:

| figure at tt | extracted | schematic |
|---|---|---|
| band_800, VCTRL at 800 MHz (V) | 2, 0.6945 | 3, 0.9136 |
| bands low / high (MHz) | 170.5 / 1348.5 | 171.5 / 1328.4 |
| VDD − VBP ripple, bands 0 to 3 (mV pk-pk) | 3.46, 3.51, 3.44, 3.70 | 1.03, 1.14, 1.53, 0.97 |
| k at 20 MHz, bands 0 to 3 | 0.255, 0.273, 0.279, 0.339 | 0.187, 0.183, 0.207, 0.169 |
| loop window run | void (hand-over −166.4 ppm) | lock 36.1 ps, period jitter 8.53 ps |
| model_agreement (loop.step_error_pct, %) | 3.7 | 16.7 |

VBP's ripple on the drawing came from the VBP amplifier, whose tail MA9 took only a few µA from the
preset's diode, so its output and mirror nodes were high-impedance and picked up VDD through their
tracks' coupling. MA9 now mirrors MPA and those tracks are shielded, and scratch ripple runs on the
mended extraction read VDD − VBP 0.59 to 0.95 mV and k 0.168 to 0.197 at tt (doc/failures.md,
vcocore top level). On the current drawing the loop bench at tt (signoff sim benches/layout.toml
loop on the circuits of commit dc5803d, 126,132 time steps, 40.4 CPU-minutes) locks in its settling
run (31.8 ps, 0.005 ppm, LOCK 3.27 µs after reset) and reads model_agreement 12.4 % and
lock_correction −22.0 %, but its window run is void again (hand-over +123.5 ppm, after three
hand-over rounds), so the loop gives no slave delay, period jitter or power on the extraction; the
slave's rows on the extraction come from the slave bench above. No other bench has been rerun on the
extraction since. A run of the whole extracted block costs 1.6 times the whole schematic's, so the
switch also waits on that cost (`signoff/pending`, vcocore_benches).

## Set up and run

On a fresh machine of this project's kind (Debian with ngspice, xschem, the sky130A kit under
`$PDK_ROOT` and `signoff`), two commands do everything:

    make loop            # the whole transistor loop at 800 MHz, typical corner (CORNER=ss or ff for the others)
    make check           # the tests: pytest, lint, synthesis, netlists, the logic for d_cosim, the drawn block, `signoff run` on signoff/vcocore.toml, signoff/kintrak.toml and signoff/extracted.toml, the pending list

`.ci/run` installs what these use (Debian and Python packages, pinned in requirements.txt) and then
runs `make check`. `make loop` runs every analog block as transistors and the logic through d_cosim
in one transient, from reset with VCTRL at a preset level, until the settled window has ended: 50
steps a CK cycle up to 0.5 µs past LOCK's rise and about 200 from there. It is estimated at two to
three hours a corner on one core, so it stays outside CI, and it has not been run to its end
(signoff/pending). `make cosim` builds the logic's library for d_cosim (build/cosim), and `make check`
builds it before any bench. Other targets are `make netlists`, `make bench BLOCK=ring|bands|ksupply|pump|pumpedge|divider|slave|loop
[MISMATCH=1] [CORNER=tt]` and `make crossings BLOCK=... CROSSING=ss_cold|ff_hot_low|tt_rc_high|tt_rc_low`.
`make model CORNER=ss` runs the model bench at one corner and copies its parameter file and its
phase noise by source to build/model/, and `python3 doc/plots/phase_noise.py` draws that spectrum
(build/model/phase_noise_ss.csv) into doc/plots/phase_noise_ss.png with ImageMagick. The parameter files in tests/cases/ are written by
`python3 -m model.make_params RUNDIR -o tests/cases` from a named run's logs (the tt, ss and ff files
from the clean-clone CI of commit 957684f, the ss_cold file from `make crossings BLOCK=model
CROSSING=ss_cold`). `make gds` draws vcocore and extracts it (build/layout), and `make layout`
also runs signoff's match on it, its speed bench (benches/layout.toml: the ring's 800 MHz point and
gain on the extraction, and its frequency there on the schematic with and without the estimated
wire loads) and the loop bench at tt on it. `make datasheet` exists and says that it is not built
yet.

The project needs **`signoff`**, the sign-off command of this machine, and Magic, Netgen and
KLayout for the drawn block. `make check` runs `signoff run signoff/vcocore.toml` (DRC, LVS and the
block's own row on its extraction), `signoff run signoff/kintrak.toml`, which simulates every
bench at every corner and judges every row of the specification, and beside it `signoff run
signoff/extracted.toml`, the slave bench on vcocore's extraction. Only the last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending`, which CI prints after the verdict.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | the leaf cells as hand-written xschem schematics: pfd, cp, lf, bias, dcell, d2s, tspc, divn, th, and vcocore's small cells ring_d2s_dummy (a d2s input pair as a load), slave_idle (the strobe's idle detector), slave_band (the keepers' band decode), slave_keeper and slave_rk (the idle keepers and their bias), and dqs_buf (the strobe's drivers into conv, at the level above) |
| layout/ | vcocore.tcl, the Magic script that draws vcocore with its cells, and extract.tcl, its extraction for the benches |
| spice/ | the levels above the leaves (vcocore with the ring and slave, divider, kintrak), with instances and wire-load capacitors only, and design.spice (the control window) |
| benches/ | bench scripts and decks: ring, bands, ksupply (the ring's supply sensitivity at the low supply), pump, pumpedge, divider, slave, loop and model (one script), the random jitter's runs (noise.py), the whole loop and the behavioural loop, and the crossings configuration |
| tests/ | pytest on the measurements and the bench plumbing (inputs in tests/cases/) |
| rtl/ | the control logic kintrak_ctrl in SystemVerilog (`make lint`, `make synth`); its testbenches are in tests/logic/ |
| model/ | the sampled loop model, its open-loop gain, CK's phase noise and random jitter, and the generator of its parameter files (tests/cases/loop_*.toml) |
| signoff/ | kintrak.toml, vcocore.toml (the drawn block), extracted.toml (the slave bench on the drawn block's extraction), the locked copy of the limits, pending |
| doc/ | failures.md (design failures with cause and fix), design_review.rst (the review table), plots/ (the layout's picture, the phase noise by source at ss, and their scripts) |
