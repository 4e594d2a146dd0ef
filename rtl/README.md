# kintrak logic

`kintrak_ctrl` is the control logic of the loop. It runs on REF (100 MHz), brings the loop up from
reset, picks the ring's band from its own count of FB, sets the pump code from the Kvco it measures,
declares lock and loss of lock, and holds the register block. It is synthesisable SystemVerilog, one
module a file:

| file | module | function |
|---|---|---|
| kintrak_ctrl.sv | kintrak_ctrl | top level, wiring only |
| seq.sv | seq | the sequencer, and every output except nsel, lol, err and bus_rdata |
| band_search.sv | band_search | counts at the two presets of each band, the band and pump code |
| lock_detect.sv | lock_detect | lock, loss of lock and the FB watchdog |
| regs.sv | regs | the four registers, lol, err and the cause bits |
| fb_count.sv | fb_count | FB's Gray counter and its read into the REF domain |

## Ports

| port | dir | width | function |
|---|---|---|---|
| ref_clk | in | 1 | REF, 100 MHz, the logic's clock (`ref` is a SystemVerilog keyword) |
| fb | in | 1 | the divider's output, counted on its rising edge in its own clock domain |
| pherr | in | 1 | the detector's phase-error flag, already retimed to REF |
| rst_n | in | 1 | reset, asserted low at once, released on REF |
| bus_we | in | 1 | register write strobe, sampled on REF's rising edge |
| bus_addr | in | 2 | register address |
| bus_wdata | in | 8 | write data |
| bus_rdata | out | 8 | read data of bus_addr, registered on REF's rising edge |
| b | out | 2 | ring band B1:B0 |
| sb | out | 2 | slave band SB1:SB0 |
| nsel | out | 3 | divider select, N - 4 |
| preset, psel | out | 1, 1 | tie VCTRL to VPRE, and VPRE's level (0 low, 1 high) |
| icp | out | 2 | pump code ICP1:ICP0, 1 to 4 units of 10 uA |
| pump_en | out | 1 | the detector's enable |
| th_en | out | 1 | the track/hold's enable |
| lock, lol, err | out | 1 each | lock, sticky loss of lock, sticky error |

Every output comes from a flop with an asynchronous reset, and so do FB's counter and both of its
samples, so reset puts each output at a known level at once: b = 2, sb = 2, nsel = 4 (N = 8),
preset = 1, psel = 0, icp = 01, pump_en, th_en, lock, lol and err low, bus_rdata 0.

## Registers

| addr | name | bits | access |
|---|---|---|---|
| 0 | NSEL | [2:0] N - 4, 0 to 4 (reset 4) | read/write. A write of 5 to 255 is rejected: NSEL keeps its value, ERR and CAUSE[0] are set, and a read returns the applied value |
| 1 | CTRL | [1:0] override band (reset 2), [2] band override, [3] auto-relock (reset 1), [5:4] pump code (reset 01), [6] pump code override, [7] preset level under band override | read/write (reset 0x1A) |
| 2 | STATUS | [0] lock, [1] lol, [2] err, [4:3] band in use, [6:5] pump code in use, [7] searching | read; writing 1 to bit 1 or 2 clears lol or err |
| 3 | CAUSE | [0] illegal NSEL write, [1] no band, [2] ACQUIRE timed out (twice, or once under band override), [3] FB watchdog fired, [6:4] sequencer state | read; cleared with err |

Read data appears on bus_rdata one REF cycle after bus_addr. Writes take effect at once in every
state. A write restarts acquisition when it is a legal NSEL write, even of the value NSEL already
holds, or a CTRL write that changes bits [2:0] or [6:4]. A rejected NSEL write and a CTRL write that
changes only auto-relock or the preset level restart nothing, so the loop stays locked. A restart
goes to BAND_SEARCH, or with band override to ACQUIRE in the override band at the preset level of
CTRL[7]. In START the restart is dropped, because START ends in the same choice with the registers
as they are then. Any event that sets a cause bit also sets err.

## Sequence

| state | CAUSE[6:4] | b | preset, psel | pump_en | leaves when |
|---|---|---|---|---|---|
| START | 0 | 2 | 1, 0 | 0 | 100 REF cycles (1 us) have passed since reset, for the bias to start |
| BAND_SEARCH | 1 | 0 to 3 in turn | 1, 0 then 1 | 0 | every band has been counted at both presets |
| ACQUIRE | 2 | chosen | 1 for 32 cycles at the level nearer lock, then 0 | 1 after the preset | lock is found (to LOCKED), FB stalls, or 500 cycles pass |
| LOCKED | 3 | chosen | 0 | 1 | loss of lock or FB stalls |
| HALT | 4 | 0 | 1, 0 | 0 | a register write that restarts acquisition, or reset |

HALT parks the ring in the slowest band, so a failed loop never runs fast. th_en is high only in
LOCKED, and only in cycles after one that PHERR left clean. SB takes B in those cycles, so it holds
its band through any later search (design review R8). Without pump code override, icp is the code
of the last successful search, or 01 before any.

### Band search

The search steps B through 0 to 3. At each band it presets VCTRL to VPRE with PSEL low, waits 16 REF
cycles, and counts FB over the next 64 (c_lo), then does the same with PSEL high (c_hi). Counts are
saturated at 511. VCTRL rises from the low level to the high one and the ring slows, so c_lo > c_hi
in a working band. At lock FB runs at the REF rate whatever N is, so the lock count is 64, and in
band units

    x = (c_lo - 64) / (c_lo - c_hi)

is where the lock point sits between the two presets (0 at the low one, 1 at the high one). A band
counts only if d = c_lo - c_hi is at least 4 (a stopped, folded or flat band is rejected) and
-1/2 <= x <= 9/5. Of those, the band whose x lies nearest 1/2 wins (design review R7), and ACQUIRE
presets at the low level when x < 1/2 and at the high one otherwise. Every comparison is made with
integers by cross-multiplying, with no division. If no band counts, err and CAUSE[1] are set, the
sequencer goes to HALT, and lock is never claimed.

The middle of the two presets stands for mid-window because the presets sit at different places in
the window at each corner: in band units mid-window is 0.43 at tt, 0.13 at ss, 0.55 at ff and 1.09
at ss_cold (ring bench, commit 8854f69). The window's ends lie outside [-1/2, 9/5] at all four. At
N = 8 the rule picks the loop bench's band at every corner. At ss_cold with N = 4 it picks band 1,
whose 400 MHz point sits further from mid-window than band 2's. That case stays in the cocotb bench
as a known miss until the presets are made fixed fractions of the window.

For example, at tt with N = 8 band 2 reads about c_lo = 72 and c_hi = 54, so d = 18 and x = 0.44.
Band 3 reads about 102 and 77, so x = 1.52, and band 2 wins.

### Pump code

d goes as Kvco dVpre / N, where dVpre is the step between the presets, and the loop's bandwidth goes
as Icp R Kvco / N, so units x d follows the bandwidth over R dVpre whatever N is. The code whose
units x d lies nearest 33 in log terms is taken, unless pump code override is set. The rule comes
out as code 11 for d up to 9, 10 up to 13, 01 up to 23 and 00 above. At N = 8 the search reads d =
18, 16 and 18 at tt, ss and ff and takes code 01, which gives 3.75, 3.82 and 3.47 MHz in the model's
open loop (model/transfer.py; logic bench at commit 965e1ca). On the drawn block d at ff lies at the
threshold between codes 01 and 00 (23 and 24), so the search can take code 00 there, which puts the
bandwidth under 3 MHz. At ss_cold it reads 24 and takes code 00, 3.06 MHz, because code 01
would give 5.28 MHz. The ladder of 1 to 4 units has no code near 4 MHz there (design review of the
logic, L3).

### Lock, loss of lock and the watchdog

FB's Gray counter is read on REF's falling edge, half a cycle away from the edges that the loop
aligns (design review R3), and read again on REF's rising edge before it is decoded. While the pump
runs the detector counts cycles free of PHERR and counts FB over fixed 64-cycle windows. Lock is
found at the end of a window that was free of PHERR throughout and counted 64 +- 1. In LOCKED, loss
of lock is 4 flagged cycles in a row, or two windows in a row off by more than 1.

The watchdog fires in ACQUIRE and LOCKED when the FB count has not moved for 2 REF cycles, and sets
CAUSE[3]. Any exit from LOCKED other than a register write sets lol. After a loss of lock or a
watchdog, the sequencer searches again when auto-relock is set (and band override is not), or else
goes back to ACQUIRE in its band.

A first ACQUIRE timeout searches again, and a second in a row sets err and CAUSE[2] and goes to
HALT. Under band override the first one does. Reaching LOCKED or a restarting write clears the count of timeouts.

## Constants

| constant | value | where | reason |
|---|---|---|---|
| START_CYCLES | 100 | seq | 1 us for the bias to start |
| PRESET_CYCLES | 32 | seq | ACQUIRE's preset before the pump runs |
| ACQUIRE_CYCLES | 500 | seq | 5 us to LOCKED, about twice the slowest acquisition found in the design review of the logic |
| WAIT_CYCLES, COUNT_CYCLES | 16, 64 | band_search | VCTRL and the divider settle, then one lock count |
| D_MIN | 4 | band_search | a smaller d is a stopped, folded or flat band |
| x range | -1/2 to 9/5 | band_search | the window's ends lie outside it at tt, ss, ff and ss_cold |
| x target | 1/2 | band_search | the presets' middle stands for mid-window at every corner |
| PUMP_TARGET | 33 | band_search | units x d that keeps every corner's code within 3 to 5 MHz (above) |
| WINDOW_CYCLES, COUNT_SLACK | 64, 1 | lock_detect | a count off by one is a sampling, not a frequency, error |
| CLEAN_CYCLES, FLAGGED_LIMIT | 64, 4 | lock_detect | lock and loss of lock on PHERR |
| STALL_CYCLES | 2 | lock_detect | FB above 50 MHz never stalls 2 cycles, and near lock FB runs at 100 MHz |

## Rules added by the second review

- **A write of N searches again.** Any legal write of N enters BAND_SEARCH unless band override is
  set. With band override it enters ACQUIRE in the written band. For example, when the loop was
  locked at N = 4 in a band that reaches only 600 MHz, a write of N = 8 restarted acquisition in that
  band. VCTRL sat at its clamp and FB still toggled, so the watchdog stayed quiet, and because the
  loop had never reached LOCKED no loss of lock fired. The IP stayed unlocked with no error bit.
- **ACQUIRE has a timeout,** above.
- **Band search measures Kvco at two defined presets.** The levels come from a load replica that
  does not see VCTRL, and the ring bench prints both (vpre_lo, vpre_hi). The loop model uses the same
  measured levels rather than two ideal presets.
- **PHERR flags a leading FB too.** The detector's PHERR is the OR of UP sampled at REF + 0.4 ns
  and DN sampled at FB + 0.4 ns (retimed to REF). A loop whose FB leads REF by more than 0.4 ns
  therefore never declares lock.

## Verification

`make lint` runs Verilator 5.046 with -Wall on the six files, and `make synth` runs Yosys 0.69 with
read_slang (`synth -top kintrak_ctrl`, then `stat`), writing the cell count to
build/synth/cells.txt. Both run in `make check` before any bench. At commit aea9afb lint gave no
warning and synthesis 2,249 generic cells (204 flops, 10 of them on REF's falling edge) and no
warning, so nothing is waived. ABC prints one note that a network is combinational, which is not a
Yosys warning. The two products of the band comparison are most of the cells. Their inputs are
registered counts, so they switch once a band.

The logic bench (`signoff sim signoff/kintrak.toml logic`, benches/logic.py) runs two things in
Icarus 13. The reset test (tests/logic/reset_tb.sv) asserts reset from time 0 with every other input
unknown, makes FB known halfway through reset, and runs 1,500 REF cycles after release. It samples
every output bit on each REF edge and each output change, and prints each bit that is ever X or Z
(logic.reset_unknowns counts them over its three runs). The cocotb cases (tests/logic/cases.py)
drive REF at 100 MHz. Where a case needs the loop they call the sampled loop model once a REF cycle
with the logic's outputs, drive FB's edges at the times it returns, and show its PHERR one cycle
later, as the detector's retiming flop does. The bench prints logic.failures (failing cases, each
named in a note) and logic.relock_errors (the project's row logic_relock, which holds the logic's
fault).

Results at commit aea9afb (logic bench, tt), 16 s and 0.23 CPU-minutes alone on one core:

| case | checks | result |
|---|---|---|
| reset_fb_toggling | no X or Z with FB toggling from halfway through reset | pass |
| reset_fb_absent | no X or Z with FB low, and err = 1, lock = 0 at the end | pass |
| reset_fb_late | no X or Z with FB starting 2 us after release | pass |
| illegal_nsel_writes | 5, 7 and 255 rejected, the applied value reads back, err and CAUSE[0] set | pass |
| nsel_illegal_locked | a rejected write in LOCKED sets err and keeps lock | pass |
| ctrl_write_locked | CTRL writes of auto-relock or the preset level keep lock | pass |
| writes_in_start | CTRL and NSEL in consecutive cycles during START are taken, then ACQUIRE in the override band | pass |
| nsel_write_locked | a write of N in LOCKED (the same N, then N = 4) searches again and locks | pass |
| nsel_write_searching | a write of N during the search starts it again from band 0 | pass |
| nsel_write_override | with band override a write of N restarts ACQUIRE in the band, with no search | pass |
| fb_absent_locked | FB stops in LOCKED: lol, CAUSE[3], no band, err, lock never again | pass |
| fb_absent_search | FB absent from reset: err, CAUSE[1], HALT with b = 0 | pass |
| fb_dropout_locked | FB low 3 cycles in LOCKED, auto-relock 1 and 0: lol, search or same band, lock again | pass |
| reset_mid_search | every output at its reset level before the next REF edge, then lock | pass |
| acquire_timeout_override | band 0 under override at tt: first timeout sets err and CAUSE[2] | pass |
| acquire_timeout_twice | PHERR stuck high: two searches, then err and CAUSE[2] | pass |
| search_corner_presets | N = 8 at tt, ss, ff, ss_cold: the nearest-mid band (2, 3, 1, 3) | pass |
| search_ss_cold_n4 | N = 4 at ss_cold: the nearest-mid band (2) | fail: band 1, the known miss above |
| search_ff_n8, search_ff_n4 | bands 1 and 0 at ff | pass |
| search_dead_band | a stopped and a folded band rejected, in both orders of the two working ones; code 01 | pass |
| pump_code_corners | N = 8: the chosen code's bandwidth in the model's open loop within 3 to 5 MHz | pass (3.75, 3.82, 3.47, 3.06 MHz at commit 965e1ca) |
| calibration_impossible | tt tables scaled by 1/2: err, CAUSE[1], HALT, lock never | pass |
| cold_start_tt, _ss, _ff, _ss_cold | lock in the nearest-mid band within 20 us, holds, th_en up and sb = b | pass (9.7, 9.7, 9.06, 9.7 us) |
| lock_under_wander | lock rises and holds under +-60 ps of 20 MHz wander on FB | pass |
| relock_sb_held | 4 flagged cycles: lol, search with th_en low and SB held, lock again, SB = B | pass (relock_errors 0) |

The fault tests/faults/sb_follows_band.patch lets SB follow B in every cycle. Applied to a copy at
commit aea9afb, the bench read relock_errors = 487 and failed relock_sb_held.

The FB counter is not checked for metastability: Icarus has none, so no case shows what the
falling-edge read buys under the ripple's wander. The lock_under_wander case checks only that the
windows read 64 +- 1 there.

## Co-simulation

ngspice runs the logic through d_cosim as `kintrak_cosim`, a wrapper with one input vector and one
output vector, because vlnggen (Verilator) reorders ports.

| vector | bits, high to low |
|---|---|
| in[14:0] | bus_wdata[7:0], bus_addr[1:0], bus_we, pherr, fb, ref_clk, rst_n |
| out[15:0] | err, lol, lock, th_en, pump_en, icp[1:0], psel, preset, nsel[2:0], sb[1:0], b[1:0] |
