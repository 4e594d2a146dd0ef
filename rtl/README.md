# kintrak logic

The SystemVerilog control logic, `kintrak_ctrl`, is not built yet. Until it is, the loop bench
writes the band, N and the other register outputs as deck parameters (design review R9). Its plan
is the "Logic" section of the kintrak architecture. The rules below were added to that plan by the
design review (S3 and S4), and each stands on signoff/pending until its test exists.

## Rules added by the second review

- **A write of N searches again.** Any write of N enters BAND_SEARCH unless band override is set.
  With band override it enters ACQUIRE in the written band. For example, when the loop was locked
  at N = 4 in a band that reaches only 600 MHz, a write of N = 8 restarted acquisition in that
  band. VCTRL sat at its clamp and FB still toggled, so the watchdog stayed quiet, and because the
  loop had never reached LOCKED no loss of lock fired. The IP stayed unlocked with no error bit.
- **ACQUIRE has a timeout.** If ACQUIRE has not reached LOCKED after a bounded number of REF
  cycles, the logic searches again, and a second timeout in a row sets the error bit. Under band
  override the first timeout sets the error bit.
- **Band search measures Kvco at two defined presets.** The search presets VCTRL to VPRE at each of
  the bias cell's two levels, first with PSEL low and then high. The levels come from a load
  replica that does not see VCTRL, and the ring bench prints both (vpre_lo, vpre_hi). At each level
  the search counts FB over 64 REF cycles, and Kvco is the count difference over the measured level
  difference. The loop model uses the same measured levels rather than two ideal presets.
- **PHERR flags a leading FB too.** The detector's PHERR is the OR of UP sampled at REF + 0.4 ns
  and DN sampled at FB + 0.4 ns (retimed to REF). A loop whose FB leads REF by more than 0.4 ns
  therefore never declares lock. The lock detector counts cycles free of this combined flag.
