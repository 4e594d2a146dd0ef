Design review
=============

The plan was reviewed before any design work, again after the first transistor loop and the
first landing, and the logic's plan (L rows) before its RTL was written. Every fault that could be shown with a failing case is listed here with its fix and
the test or run that covers it. A fault is rated high when a locked row of the specification fails
with it, and medium otherwise.

In the state column, "covered" means that the named bench runs in ``make check`` and prints the
figure, and "pending" means that the item stands on ``signoff/pending`` until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 24 22 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - The loop was sized for a Kvco of about 400 MHz/V. A symmetric-load ring has 1.6 to
       2.4 GHz/V at 800 MHz, so the loop crossed near 14 MHz with about 16° of phase margin.
     - high
     - Filter sized from the measured Kvco (R 8.5 kΩ, C1 40.1 pF, C2 2.33 pF), Icp tracking R,
       and a pump code set by the logic from its own Kvco measurement.
     - Ring bench ``kvco_b0`` to ``kvco_b3`` and ``kvco_800_mhz_per_v``. Rows bandwidth and
       model_agreement.
     - Covered. The model bench reads bandwidth 3.75, 3.82 and 3.47 MHz and phase margin 52.3,
       47.2 and 56.6° at tt, ss and ff at the code that the search took (clean-clone CI of commit
       957684f). model_agreement reads 5.4 and 16.4 % at tt and ss and 21.6 % at ff (pending).
   * - R2
     - Part of the pump's window left the ring stopped. band_low passed a stopped ring, and one
       long UP pulse could drive VCTRL past a gain fold, where the loop latched.
     - high
     - The window is the part of the pump's range where the ring oscillates with one-signed
       gain. New row band_gain, VPRE from the bias replica, VCTRL clamped to the window, and an
       FB watchdog.
     - Rows band_gain and pump_window over the same window. A cocotb case with FB absent.
     - band_gain and pump_window covered. The watchdog is covered by the logic bench's cases
       ``fb_absent_locked``, ``fb_absent_search`` and ``fb_dropout_locked`` (commit aea9afb).
   * - R3
     - The lock detector sampled the FB counter on the REF edge it is locked to. Under ripple it
       read 31, 32 or 33, so LOCK and th_en never rose and the slave stayed unbiased.
     - high
     - Sample on the falling REF edge, a PHERR flag from the pfd, and LOCK after 64 clean cycles
       with counts within ±1.
     - Pump bench ``pherr_late``, ``pherr_lead`` and ``pherr_locked``. A cocotb case with ripple
       wander on FB. The loop run prints the lock flag.
     - PHERR covered. The logic bench's ``lock_under_wander`` (±60 ps at 20 MHz) locks with
       every window at 64 ± 1 (commit aea9afb). Icarus has no metastability, so no case shows
       what the falling-edge read buys (pending).
   * - R4
     - At ss in the top band the cells sank 2 to 2.6 times the replica's current, the tails left
       saturation and Kvco folded.
     - high
     - The band bits switch whole slices (tail, pair and loads), so the unit replica stays exact.
     - Row band_gain. Ring bench ``low_level_b*``, ``tail_margin_b*`` and ``ksupply_b*``.
     - covered
   * - R5
     - A 3-bit N port could not carry 8, a write of 12 to 15 was truncated, and a run-time write
       reached the counters mid-count.
     - high
     - NSEL = N − 4, illegal writes rejected with an error bit, NSEL loaded at terminal count, and
       any write of N restarts acquisition.
     - Divider bench ``ratio_errors`` for N = 4 to 8 and ``midcount_errors``. cocotb cases for
       illegal and run-time writes.
     - Divider covered. The logic bench's register cases ``illegal_nsel_writes``,
       ``nsel_write_locked``, ``nsel_write_searching`` and ``nsel_write_override`` pass
       (commit aea9afb).
   * - R6
     - 1 pF of hold capacitance on the filter node made VCTRL jump about 0.43 V at the first
       track and left a standing offset near 50 ps.
     - high
     - th samples VBP, never the filter node. Pedestal and droop are held to 3 mV.
     - Rows lock and period_jitter with th tracking. Loop bench ``vhold_pedestal_mv`` (row
       th_pedestal).
     - Runs. th_pedestal is pending because the loop reaches no settled window (slave bench
       0.10 to 0.15 mV).
   * - R7
     - At ff, locked at −40 °C and warmed to 105 °C, the ring slowed by 20 to 35 % and VCTRL left
       the window.
     - high
     - The search counts over 64 cycles and picks the band whose lock point is nearest
       mid-window. New row drift.
     - Row drift at every corner. The search rule in the logic.
     - drift covered. The search takes the presets' middle for mid-window (L2), so its pick
       matches the true rule at N = 8 at tt, ss, ff and slow and cold but not at N = 4 there
       (pending).
   * - R8
     - During a re-search the slave's band bits stepped through every band while VHOLD held,
       moving the slave delay by tens of percent of T/4.
     - medium
     - SB is latched with th_en, and th_en is asserted only while locked and in clean cycles.
     - A cocotb re-lock case that checks SB and th_en. The project row logic_relock gates it.
     - Covered by ``relock_sb_held`` (commit aea9afb). The logic's fault, SB following B, is
       caught by row logic_relock.
   * - R9
     - The planned loop run took 87 to 174 min a corner against 120 min for all of CI.
     - high
     - Two near-lock transients a corner, cold start from the model, and a transistor cold start
       at tt recorded outside CI.
     - Loop bench minutes bound, ``ms_per_step`` and ``wall_minutes``. CI prints its wall time.
     - Runs. The 35 min a corner is not met (10 to 14 ms a step alone, 32 to 35 ms with every
       CI bench sharing the cores).
   * - R10
     - At the real gain the 20 mV T/H allowance alone was a 5 % delay error, and mismatch gave
       σ of about 2.9 % against 2.5 %.
     - high
     - T/H within 3 mV, a ripple line, 1.8 % of σ for the slave, bias2 input pairs of at least
       20 µm² and long-L slave tails.
     - Rows slave_mismatch and slave_delay.
     - slave_mismatch met (σ 1.29 % over 30 samples). slave_delay reads 1.23 / 1.23 / 1.46 % in the
       window runs (clean-clone CI of commit 1657dbc, tt / ss / ff).
   * - R11
     - Full-size slave cells, replicas and buffers added up to about 11.5 mW of loop and 12.0 mW
       with the logic.
     - medium
     - A 0.6 mW unit cell, quarter-size replicas and dummy input slices, for 8.5 mW.
     - Row power with power by block. Goal total_power_mw.
     - power reads 8.03 mW at tt in the window run (clean-clone CI of commit 1657dbc). The slave
       draws 3.8 mW of it against 2.0 mW. The goal needs the logic's flow (pending).
   * - R12
     - 30 to 60 fF from VCTRL to VSS put about 0.7 mV of the 20 MHz ripple across the filter,
       about 5 ps of period jitter outside every budget line.
     - medium
     - C2 of at least 2 pF, supply sensitivity measured with the filter and bias in place, and a
       budget line for filter coupling.
     - Row period_jitter. Ring bench ``ksupply_max`` at 20 MHz with the filter attached.
     - period_jitter reads 8.98 / 10.69 / 10.90 ps in the window runs (clean-clone CI of commit
       1657dbc, tt / ss / ff).
   * - R13
     - tt, band 2, locked: 36 mV pk-pk at 20 MHz swung the CK period by ±10.7 ps (k = 0.86) and
       FB wandered to −101.6 ps, so the lock condition was never met.
     - high
     - VBP follows VDD above the bias loop's bandwidth, VBN is bypassed to VSS, and the tail
       current does not depend on its drain. k stays at 0.25 or less in every band and corner.
     - Ring bench ``ksupply_b0`` to ``ksupply_b3`` at 20 MHz with filter, bias and th attached,
       with the pk-pk ripple of VDD − VBP, VBN − VSS and VDD − VCTRL in each band
       (``ripple_vbp_mv_b*``, ``ripple_vbn_mv_b*``, ``ripple_vctrl_mv_b*``). Row period_jitter.
     - Open after three attempts. A VBP amplifier, a faster replica amplifier and bootstrapped
       headers give k of 0.17 to 0.20 in every band at tt and 0.18 to 0.25 at ff. At ss band 2
       reads 0.52 at 0.534 V, near the window's fast end, where VBN and VDD − VBP ripple 1.8 and
       1.9 mV pk-pk. The search picks band 3 at ss (0.19). period_jitter pending.
   * - R14
     - Transistor runs of 25 cycles were read against a window that starts 1 µs after lock and
       lasts 1 µs. Runs of that length cost 47 to 65 min a corner.
     - high
     - The rows follow the specification's two runs. The settling run keeps the 1 µs window with
       a behavioural ring and divider, and the transistor rows read ten-cycle runs started in lock.
     - Loop bench settling run (lock_frequency, ``settle_phase_error``) and the transistor step,
       reference and window runs.
     - Built. The settling run reads 28.2 / 26.1 / 32.1 ps and 0.35 / 0.52 / 0.11 ppm, and the
       transistor runs last ten REF cycles (clean-clone CI of commit 1657dbc, tt / ss / ff).
   * - R15
     - The co-simulated logic restarted from reset in the transistor run. FB was off by up to
       5 ns, PHERR flagged 22 cycles and loss of lock fired.
     - high
     - The logic's outputs are levels at their locked values, REF's first edge is placed at the
       first FB edge, and VCTRL, C1 and VHOLD start from the settling run's end.
     - Transistor runs started in lock, where a PHERR flag fails the run. Rows lock and
       lock_count.
     - Built. A static phase offset of the detector (FB's slow edge) made every run drift about −45
       ps. FB now leaves the divider through a buf_8, and the window runs read 78.0 / 95.3 /
       83.4 ps worst, with count_errors 0 / 0 / 0 (clean-clone CI of commit 1657dbc, tt / ss
       / ff). PHERR is read from REF's second edge on.
   * - R16
     - A 0.3 % fit error of the behavioural ring at the handed-over VCTRL peaked at 118 to 132 ps
       after 8 to 9 cycles.
     - medium
     - The ring is refitted in the transistor deck to within 0.05 % at the final VCTRL, and the
       step response is the step run less a reference run.
     - The loop bench prints the fit error. Row model_agreement.
     - Built. The refits land within -134 / 148 / -162 ppm without the ripple and -185 / 37 / 224
       ppm with it; the behavioural table sat -520 / -715 / -679 ppm from the transistor
       deck (clean-clone CI of commit 1657dbc, tt / ss / ff). The model's step less reference
       from the transistors' own start reads within 5.4 / 16.4 / 21.6 % of the step (clean-clone
       CI of commit 957684f); ff is pending.
   * - R17
     - The pfd flags 350 ps at tt and about 0.2 ns at ff by estimate, so a 300 ps step could leave
       four flagged cycles and fire loss of lock.
     - medium
     - A 100 ps step. The pump bench prints the PHERR threshold at each corner.
     - ``pump.pherr_threshold_ps`` with a project row of at least 200 ps.
     - Met on the pump bench at commit edd3b14: 332 ps at tt, 377 ps at ss and 258 ps at ff
       (bisection, 15 ps resolution).
   * - R18
     - The top band reached 1072 MHz at ss with wire loads. An extracted ring at 0.45 of bare
       speed would give 766 MHz.
     - medium
     - With wire loads the top band must reach 1130 MHz at ss, and the drawn block is measured
       against it.
     - Project row band_high_extraction (``ring.f_high_mhz`` on the schematic with its estimated
       wire loads, at least 1130 MHz at ss), and signoff/vcocore.toml's top_band_fast_end
       (``vcocore.f_top_mhz``, band 3 at the window's fast end on the drawn block's extraction, at
       least 800 MHz at every corner).
     - Covered. The extraction reads 1014 MHz at ss (signoff run signoff/vcocore.toml on the drawing with the mended bias and the ring's stage nets drawn alike), and the extracted ring runs at 0.58 of its bare schematic and 0.86 of the
       wire-loaded one at the 800 MHz point at tt (make layout's speed bench). The benches of
       signoff/kintrak.toml are not on the extraction yet (signoff/pending, vcocore_benches).
   * - R19
     - At typical process, 1.89 V and 105 °C, band 0 ended at 424 MHz and band 1 began at
       434 MHz, an overlap of −4.9 %. The three corners read 22 to 27 %.
     - medium
     - The band slices are sized over the whole supply and temperature range at each process
       corner.
     - Band-edge bench ``bands`` at the four supply and temperature extremes of each corner.
       Project rows for overlap of at least 10 %, top band of at least 800 MHz and bottom band
       of at most 400 MHz.
     - covered. B1 and B0 now switch slices in turn (bands of 5, 8, 12 and 18 fingers). Over the
       twelve extremes the least overlap is 18.6 % (ff, 1.71 V, 105 °C), the lowest top band
       1148 MHz (ss, 1.71 V, −40 °C) and the highest bottom band 396 MHz (ff, 1.89 V, 105 °C).
   * - R20
     - The window run continued from a rippled warm-up made at 50 steps a CK cycle and ran at 200,
       so it started about 1,200 ppm fast. Its phase error read −2.6 to −78.0 ps at tt while the
       reference run held −3.7 to −10.6 ps, and at ss the lock row's 95.3 ps was mostly that.
     - medium
     - The window continues from one ripple period at its own 200 steps a cycle, after VCTRL is
       moved by the trapezoidal slowing through Kvco. The window is void unless the sine-fitted CK
       frequency over that period and over its own first agree within 100 ppm.
     - Rows lock and lock_typical. The loop bench prints the phase error and CK frequency of every
       REF cycle and ``handover_ppm``.
     - Built. Hand-over −0.8 / +53.6 / −86.7 ppm, window phase error 36.7 / 46.2 / 43.0 ps
       (clean-clone CIs of commits bff295c and 76f68b1, tt / ss / ff).
   * - R21
     - A clean-clone CI took 73 minutes on a second machine of the same kind, where a time step
       takes about twice as long, and three bench bounds ran out there.
     - high
     - The slave's per-sample trim and the loop bench's four-band table are cut, the settling run
       stops at its window, and every bound is at least four times a measured run under load.
     - A clean-clone ``.ci/run``, which prints its wall time and CPU time. The README's table of
       time steps by bench.
     - Built. The clean-clone CI of commit 76f68b1 took 20 min 43 s and 162 CPU-minutes (loop 70,
       ring 25, slave 23), and that of commit bff295c 27 min 30 s and 203, against 35 min 37 s and
       about 250 before. Every bound is at least four times the longest run of either.
   * - R22
     - At ss, 1.71 V and −40 °C the pump read a 446 % window error and about 6.6 µA into VCTRL at
       every code, and the loop did not lock there.
     - high
     - The low clamp's OTA is kept in saturation there, the clamp thresholds are flat in
       temperature and recentred, and the low clamp device is L 2 against leakage.
     - Edge pump bench ``pumpedge`` at the four supply and temperature extremes of each corner.
       Project rows for a window error of at most 10 % and a static phase offset of at most 25 ps.
     - Window error met at all twelve extremes (1.42 to 2.03 %, commit 4830bde). The static phase
       offset read 38 to 72 ps at the window's ends. With a two-stage dummy amplifier it reads
       17.2 to 29.3 ps (commit 7c71a20) and misses 25 ps only at the high end at 1.89 V, −40 °C
       at ff and tt (pending; the same figures in the clean-clone CI of commit bff295c). With the
       hand-over of R20 the loop bench at ss, 1.71 V, −40 °C locks: 74.5 ps and no count errors
       in the window run, 66.8 ps in the settling run (commit 8a391da). Its period jitter there
       reads 17.2 ps, from the ring's k of 0.435 (pending).
   * - R23
     - The random jitter estimate read 18.4 ps at ss against 12: the bias 13.9 ps, the ring's
       white noise 11.0, the pump 4.2. The band slices' gate switches held 77 % of a stage's
       noise, and the bias's one-finger replica most of the bias's.
     - high
     - Leg switches at the slice tails' sources in place of the gate switches, a replica of 16
       fingers with its amplifier on its own bias, the VBP amplifier's pair four times wider, and
       the pump's reference leg at four times the current with its amplifier's output damped.
     - Model bench ``rj_ps`` with its breakdown by source (row random_jitter), and
       doc/plots/phase_noise_ss.png.
     - Met. random_jitter reads 9.26, 8.66 and 9.76 ps at tt, ss and ff (clean-clone CI of commit 13fe455). At ss the
       bias gives 6.56 ps (over its 4 ps line, pending rj_bias_budget), the ring's white noise
       4.87, the filter resistor 2.22 and the pump 1.73.
   * - R24
     - On the drawn block VDD − VBP rippled 3.4 to 4.7 mV against 1.2 to 1.5 on the schematic, k
       rose to 0.44 (tt) and 1.28 (ff), and the slave ran 7 % of T/4 slow.
     - high
     - A 10 pF bypass from VBP to VDD through a 771 Ω zero resistor, which also gives the VBP
       loop 56 to 70° of margin where it had 9 to 26°. The schematic's wire loads are set from the
       extraction net by net, and the ring and slave benches print every stage's delay and wire
       load.
     - Ring bench ``stageK_delay_ps`` and ``stageK_wire_ff``, slave bench the same for XS1, XS2
       and XDN. The extracted benches are not built yet.
     - Built on the schematic and the drawing. The extraction tried at tt (signoff sim at commit 9bf9da0) still read VDD − VBP 3.44 to 3.70 mV and k 0.255 to 0.339. The cause was not VBP's wire but the VBP amplifier, whose tail MA9 took 5.7 µA from the preset's diode, so its nodes BX and VBT were high-impedance and picked up VDD through their tracks. MA9 now mirrors MPA and BX and VBT run between VSS shields, and scratch ripple runs on the mended extraction read 0.59 to 0.95 mV and k 0.168 to 0.197 at tt (doc/failures.md, vcocore top level). The measured cells' nets are drawn within 1 fF of the ring's mean of 60.5 fF, yet three slave samples on the extraction before that mend read 105.2 to 105.6 % of T/4, with bias2's VBP2 8 to 18 mV over VBP. The benches of signoff/kintrak.toml are not on the extraction yet (pending, vcocore_benches).
   * - R25
     - ``make loop CORNER=ss`` lost lock when the track/hold first tracked from far off VBP.
     - high
     - Not built yet.
     - Not built yet.
     - pending (make_loop_record)
   * - R26
     - At ff the transistors' step correction slows below 30 ps, where the model's does not
       (model_agreement 21.6 %).
     - medium
     - Not built yet.
     - Row model_agreement.
     - Met without a model change. model_agreement reads 17.4, 5.1 and 7.3 % at tt, ss and ff (clean-clone CI of commit 13fe455), against 5.4, 16.4 and 21.6 % before. The fine-grid charge run near zero error was not made.
   * - R27
     - A CI with the extraction in every bench was estimated at 140 minutes.
     - high
     - On the schematic: the kit's ngspice settings (5.4 to 1.3 s of expansion a run), the loop
       bench's runs ahead of the others for a slot, ripple runs at 100 steps a cycle, the
       ring runs whose VHOLD comes from a source without the idle slave (exact there, not on a
       flat extraction), band guesses
       that do not miss, and the filter's fault aimed at the model bench at tt alone
       (doc/failures.md, Bench run time). Then ring runs on the flat extraction without its idle
       slave (found by the nets that reach the slave's ports; within 5 ppm of the whole block), the
       loop bench's transistor runs beside its settling run, the slave's trim search in one level,
       ksupply's band pick from band 2 outward, the divider at 25 steps a period, the band-edge runs
       at 50 steps a cycle and the model's ripple point without the slave. The extraction in every
       bench is not switched on yet.
     - A clean-clone ``.ci/run`` and the README's table of time steps.
     - pending (vcocore_benches)
   * - R28
     - At ss, 1.71 V, −40 °C k read 0.435 in the band that the search picks, and the loop's period
       jitter 17.2 ps.
     - medium
     - Not mended. A larger and faster replica loop moves VBN by about a tenth of what the tails'
       drain needs there (doc/failures.md, VCO core).
     - Bench ``ksupply`` and its project row ring_ksupply_low at 1.71 V, −40 and 105 °C of each
       corner.
     - pending (kintrak:spec:ring_ksupply_low). On the mended cells it reads 0.256 and 0.284 at tt, 0.300 and 0.187 at ss, 0.443 and 0.113 at ff, at 1.71 V, −40 and 105 °C (clean-clone CI of commit 13fe455); 0.434 and 0.193 at ss on the old cells (commit 794fdd0). The loop at the crossing: crossing_period_jitter on signoff/pending.
   * - R29
     - The noise fixes could slow the replica loop that supply rejection needs.
     - high
     - VBN's load in the picked band was held within 1.07 to 1.26 times its old value, and the
       master's replica keeps VCTRL on its VBP-half load.
     - Ring bench ``ksupply_b0`` to ``ksupply_b3`` in the same run as the noise breakdown.
     - Covered. k reads 0.17 to 0.21 at tt, 0.16 to 0.19 at ss and 0.16 to 0.30 at ff over bands 0 to 3 (clean-clone CI of commit 13fe455); band 3 at ff misses 0.25 (pending, ring_ksupply), and the search picks band 2 there (0.16).
   * - R30
     - In the loop the ring was about 1.8 times as supply-sensitive as on its bench, with VDD −
       VCTRL rippling 2.02 mV in the settling run.
     - medium
     - The loop bench prints the in-loop k and VDD − VCTRL's ripple. The pump's dummy amplifier,
       whose output stood to VSS above 15 MHz, is folded with a pfet second stage, which cut the
       pump's own ripple on VCTRL from 0.58 to 0.22 mV at tt (scratch deck).
     - Loop bench ``inloop_k``, ``vctrl_ripple_mv`` and ``settle_vctrl_ripple_mv``.
     - Printed, not mended in the loop. The in-loop k reads 0.32, 0.30 and 0.31 and VDD − VCTRL 1.76, 1.62 and 1.83 mV pk-pk at tt, ss and ff (clean-clone CI of commit 13fe455), so most of the extra ripple comes from elsewhere than the pump's dummy amplifier.
   * - R31
     - On the extraction the slave read 104.5 to 105.4 % of T/4 and DQS90 − DQSREF up to 110 %.
     - high
     - Pairs' N tracks near the row, and dqs_buf drives conv.
     - signoff/extracted.toml, two rows.
     - covered
   * - R32
     - On the drawn block at ff, d lies at the threshold between codes 01 and 00; the search
       can take 00, under 3 MHz.
     - high
     - Not made; a finer ladder (L3).
     - Not run: the benches use the schematic's parameters.
     - pending (logic_pump_ladder)
   * - S1
     - DQS90 could be shifted by far more than a quarter period without the slave row seeing it.
     - medium
     - A matched reference path: DQSREF leaves conv's output through a d2s equal to DQS90's.
     - Loop bench ``dqs_shift_error_pct`` (row dqs_shift). Slave bench ``pin_shift_pct``.
     - Circuit fixed. The window runs read 0.67 / 1.27 / 1.48 % (clean-clone CI of commit 1657dbc,
       tt / ss / ff).
   * - S2
     - PHERR never flagged a feedback edge that leads REF.
     - medium
     - The pfd samples DN at FB + 0.4 ns, retimed to REF and ORed into PHERR.
     - Pump bench ``pherr_lead`` with FB 3 ns early (project row).
     - covered
   * - S3
     - A change of N restarted acquisition in the old band, where the loop could hang with no
       error bit.
     - medium
     - A write of N enters band search unless band override is set, and ACQUIRE times out.
     - The rule for the logic in ``rtl/README.md`` and its cocotb cases.
     - Covered by ``nsel_write_locked``, ``acquire_timeout_override`` and
       ``acquire_timeout_twice`` (commit aea9afb).
   * - S4
     - The band search needs two known preset voltages, but the circuit had one, defined in a
       circle.
     - medium
     - bias makes VPRE from its own load replica, which does not see VCTRL, at two levels chosen
       by PSEL.
     - Ring bench ``vpre_lo_pct`` and ``vpre_hi_pct`` (project rows, both inside the window and
       apart).
     - Circuit fixed and covered. The logic counts FB at the two presets and the model uses
       the measured levels. VPRE holds VCTRL since L1.

   * - L1
     - The band search's preset could not hold VCTRL. VPRE is a replica node of about 10 to
       20 kΩ, and C1 holds the other preset level behind R, so during a count VCTRL sits 0.6 to
       0.7 of that offset away. The search then reads about half of Kvco and takes pump code 11
       at every corner (6.3 to 8.1 MHz against 3 to 5).
     - high
     - A buffer on VPRE in cp, enabled by PRESET, that sources and sinks at least 30 µA.
     - Pump bench ``preset_error_mv`` (a preset run in the search's order and timing) and its
       project row.
     - Built and covered. The preset run reads 1.85, 1.01 and 0.33 mV at tt, ss and ff (pump
       bench, commit 0eabdf6), and every pump, edge pump and loop row held (failures, "Detector,
       pump and filter"). Raising PRESET for the first time also showed that PRESET's complement
       drove a node of the pump's current reference (752 mV of preset error, 1.25 mA in cp), and
       that the reference could lock into a start-up cycle at 1.89 V and −40 °C. Both are mended.
   * - L2
     - The presets' place in the control window moves with the corner (16.9 to 47.2 % at ss,
       1.71 V, −40 °C, 46.1 to 75.5 % at ss), so no one constant puts the window's middle in the
       band units of the search. At N = 8 the pick is right at tt, ss, ff and that crossing. At
       N = 4 and slow and cold it picks band 1 where band 2 lies nearer the middle.
     - medium
     - In the RTL the target is the presets' midpoint and a band counts only inside a range
       that every corner's window holds. The circuit fix (presets at fixed fractions of the
       window) is not made yet.
     - cocotb case ``search_corner_presets``.
     - Built in the RTL. The logic bench picks bands 2, 3, 1 and 3 at tt, ss, ff and ss,
       1.71 V, −40 °C (commit aea9afb). Its case ``search_ss_cold_n4`` fails, a listed miss, and
       the presets' circuit fix is pending.
   * - L3
     - The pump code ladder (1 to 4 units) is too coarse at ss, 1.71 V, −40 °C, where Kvco is
       1.95 GHz/V: one unit gives 2.9 MHz and two give 5.0 MHz.
     - medium
     - The code is chosen by ratio on units × the count difference. A ladder of 1.5 to 3 units
       is a circuit change that is not made yet.
     - cocotb case ``pump_code_corners``. The model's bandwidth at each corner.
     - Built in the RTL. The model's open loop gives 3.75, 3.79 and 3.51 MHz at tt, ss and ff
       with code 01, and 3.06 MHz at ss, 1.71 V, −40 °C with code 00 (logic bench, commit
       aea9afb). The ladder's circuit change is pending.
   * - L4
     - Count width and band validity were not defined. A 7-bit count wraps at ff and picks band
       3, whose 800 MHz point lies beyond the window, and a stopped or folded band had no rule.
     - high
     - 9-bit saturating window counts, and a band whose count difference is under 4 is rejected.
     - cocotb cases ``search_ff_n8``, ``search_ff_n4`` and ``search_dead_band``.
     - Built and covered (logic bench, commit aea9afb).
   * - L5
     - The FB watchdog left LOCKED before loss of lock could fire, so a lost FB never set LOL.
     - medium
     - Every exit from LOCKED other than a register write sets LOL, and the watchdog obeys
       auto-relock as LOL does.
     - cocotb case ``fb_dropout_locked``.
     - Built and covered (logic bench, commit aea9afb).
   * - L6
     - The FB-domain counter had no reset, so in Icarus the counts, and then the band, the code
       and ERR, went X after the search.
     - high
     - rst_n resets the FB counter and every sample register at once.
     - Reset test cases ``reset_fb_absent`` and ``reset_fb_late`` (row logic_reset).
     - Built and covered. The reset test reads no unknown output (logic bench, commit aea9afb).
   * - L7
     - Any write of CTRL restarted acquisition, so clearing auto-relock in lock dropped LOCK for
       about 9 µs, and a rejected N write was not said to restart nothing.
     - medium
     - Only a change of the band, override or pump-code bits restarts. A legal N write always
       restarts, a rejected one never, and writes during START are taken at once while the
       restart waits for START's end.
     - cocotb cases ``ctrl_write_locked``, ``nsel_illegal_locked`` and ``writes_in_start``.
     - Built and covered (logic bench, commit aea9afb).
