# kintrak review table

Each fault that a review of the plan found, with the test or run that covers it and its state now.
"Covered" means that the named bench runs in `make check` (signoff run) and prints the named figure;
"planned" means that the part it needs is not built yet, and the item stands on signoff/pending.

## The design review of the plan (R1–R12)

| finding | test or run | state now |
|---|---|---|
| R1 — loop sized for a gain the ring cannot have | ring bench prints Kvco per band (ring.kvco_b0…b3, ring.kvco_800_mhz_per_v); the filter is sized from the measured Kvco (xschem/lf.sch); rows bandwidth and model_agreement | Kvco measured and the filter sized from it; rows bandwidth and model_agreement need the model (planned, pending) |
| R2 — control window not where the ring runs | row band_gain (ring bench, every corner) over the window of spice/design.spice; row pump_window over the same window; cp clamps VCTRL to the window; VPRE from the bias cell's replica; FB watchdog (cocotb case with FB absent) | band_gain and pump_window covered; the watchdog needs the logic (planned, pending) |
| R3 — lock detector sampled the FB counter on its locked edge | pfd's PHERR flag: pump bench prints pump.pherr_late, pump.pherr_lead, pump.pherr_locked (project rows); cocotb lock detection with ripple phase wander on FB; the loop run prints the lock flag | PHERR covered by the pump bench; the lock detector and its cocotb case need the logic (planned, pending) |
| R4 — band legs outside the replica | dcell switches whole slices; row band_gain; the ring bench prints low level and tail margin per band (ring.low_level_b*, ring.tail_margin_b*) and supply sensitivity per band (ring.ksupply_b*) | covered |
| R5 — N could not be 8, bad writes went through | divider bench: divider.ratio_errors for N = 4…8 and divider.midcount_errors (NSEL loaded at terminal count), project rows; cocotb cases for illegal and run-time writes | divider covered; register checks need the logic (planned, pending) |
| R6 — the track/hold hung on the filter node | th samples VBP (spice/kintrak.spice); rows lock and period_jitter run with th tracking; the loop bench prints the held pedestal VHOLD − VBP (loop.vhold_pedestal_mv, project row th_pedestal) | runs; the loop reaches no settled window yet, so th_pedestal is pending (slave bench: 0.10–0.15 mV) |
| R7 — no tuning range kept for temperature drift | row drift (ring bench, every corner); the band search's rule (nearest mid-window) in the logic | row covered; the search needs the logic (planned, pending) |
| R8 — the slave's band bits changed during a re-search | cocotb re-lock case checks SB and th_en | needs the logic (planned, pending) |
| R9 — the loop run did not fit CI | the loop bench's minutes bound (signoff/kintrak.toml); near-lock start; one settling run at 50 steps a cycle restarted into a window run at 200 steps a cycle; loop.ms_per_step and loop.wall_minutes printed; CI prints its wall time | runs; the plan's 35 min a corner is not met: about 850 transistors at 10–14 ms a step alone (32–35 ms a step with every bench of CI sharing the cores) |
| R10 — slave budget on the wrong gain, no mismatch line | rows slave_mismatch (slave bench, 30 fixed-seed samples) and slave_delay (loop bench) | slave_mismatch met (σ 0.88 %); slave_delay pending (no settled window; 400 MHz DQS in the loop bench) |
| R11 — power met only on paper | row power (loop bench, tt) with power by block (loop.power_vdd*_mw); goal total_power_mw | power pending (no settled window); slave 2.8–3.3 mW over its 2.0 mW line; the goal needs the logic's flow (planned, pending) |
| R12 — ripple leaks into the filter node through its parasitics | C2 ≥ 2 pF (xschem/lf.sch); 50 fF VCTRL-to-VSS wire load in spice/kintrak.spice; ring supply sensitivity at 20 MHz with filter and bias attached (ring.ksupply_max); row period_jitter | the filter holds VDD − VCTRL to 2.2 mV pk-pk, but ring.ksupply_max reads 0.69–0.81 (budget 0.3) through the VBP buffer; period_jitter pending |

## The second review of the plan (cases found by reading; nothing was simulated by that review)

| case | test or run | state now |
|---|---|---|
| S1 — DQS90 shifted by far more than a quarter period, unseen by the slave row | spice/slave.spice adds a matched reference path: DQSREF leaves conv's output through a d2s equal to DQS90's; the loop bench prints loop.dqs_shift_error_pct (DQS90 − DQSREF against T/4, project row dqs_shift), the slave bench slave.pin_shift_pct | circuit fixed (slave bench: 98.9–100.5 % of T/4 at an 800 MHz DQS); row dqs_shift pending until the loop reaches a settled window |
| S2 — PHERR never flags a feedback edge that leads REF | pfd samples DN at FB + 0.4 ns, retimed to REF and ORed into PHERR; the pump bench prints pump.pherr_lead with FB 3 ns early (project row) | fixed; covered |
| S3 — a change of N restarts acquisition in the old band and can hang there | rule in rtl/README.md: a write of N enters BAND_SEARCH unless band override is set; ACQUIRE has a timeout | logic not built yet (pending) |
| S4 — band search needs two known preset voltages, but the circuit had one, defined in a circle | bias makes VPRE from its own load replica, which does not see VCTRL, at two levels chosen by PSEL; the ring bench prints ring.vpre_lo_pct and ring.vpre_hi_pct (project rows: both inside the window, apart); rule in rtl/README.md for the search and the model | circuit fixed and covered; the search and the model are not built yet (pending) |
