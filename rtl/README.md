# kintrak logic (not built yet)

The SystemVerilog control logic, `kintrak_ctrl`, is the next piece of work; until it exists, the loop
bench writes the band, N and the other register outputs as deck parameters (design review R9). Its
plan is the architecture's "Logic" section. This file holds the rules that reviews added to that plan,
so that the logic is built with them; each stands on signoff/pending until its test exists.

## Rules added by the second review of the plan

- **A write of N searches again.** Any write of N enters BAND_SEARCH, unless band override is set;
  with band override it enters ACQUIRE in the written band. (Case: locked at N = 4 in a band that
  reaches only 600 MHz, a write of N = 8 restarted acquisition in that band; Vctrl sat at its clamp, FB
  still toggled so the watchdog stayed quiet, the loop had never reached LOCKED so no loss of lock
  fired, and the IP stayed unlocked with no error bit.)
- **ACQUIRE has a timeout.** ACQUIRE that has not reached LOCKED after a bounded number of REF cycles
  searches again (a second timeout in a row sets the error bit); under band override it sets the error
  bit at once.
- **Band search measures Kvco at two defined presets.** The search presets VCTRL to VPRE at each of the
  bias cell's two levels (PSEL low, then high; the levels come from a load replica that does not see
  VCTRL, and the ring bench prints both as vpre_lo and vpre_hi), counts FB over 64 REF cycles at each,
  and takes Kvco from the count difference over the measured level difference. The loop model uses the
  same measured levels, never two ideal presets.
- **PHERR flags a leading FB too.** The detector's PHERR is the OR of UP sampled at REF + 0.4 ns and DN
  sampled at FB + 0.4 ns (retimed to REF), so a loop whose FB leads REF by more than 0.4 ns never
  declares lock; the lock detector counts PHERR-free cycles of that combined flag.
