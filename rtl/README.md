# kintrak logic

`kintrak_ctrl` is the control logic of the loop. It runs on REF (100 MHz), brings the loop up from
reset, picks the ring's band from its own count of FB, sets the pump code from the Kvco it measures,
declares lock and loss of lock, and holds the register block. Its plan is the "Logic" section of the
kintrak architecture, with the rules below added by the design reviews.

## Ports

| port | dir | width | function |
|---|---|---|---|
| ref | in | 1 | 100 MHz reference, the logic's clock |
| fb | in | 1 | the divider's output, counted in its own clock domain |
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

Every output comes from a flop with an asynchronous reset, so reset puts each one at a known level
at once: b = 2, sb = 2, nsel = 4 (N = 8), preset = 1, psel = 0, icp = 01, pump_en, th_en, lock, lol
and err low, bus_rdata 0.

## Registers

| addr | name | bits | access |
|---|---|---|---|
| 0 | NSEL | [2:0] N - 4, 0 to 4 | read/write. A write of 5 to 255 is rejected: NSEL keeps its value, ERR and the cause bit are set, and a read returns the applied value |
| 1 | CTRL | [1:0] override band, [2] band override, [3] auto-relock (reset 1), [5:4] pump code, [6] pump code override, [7] preset level under band override | read/write |
| 2 | STATUS | [0] lock, [1] lol, [2] err, [4:3] band in use, [6:5] pump code in use, [7] searching | read; writing 1 to bit 1 or 2 clears lol or err |
| 3 | CAUSE | [0] illegal write, [1] no band, [2] ACQUIRE timed out twice, [3] FB watchdog fired, [6:4] sequencer state | read; cleared with err |

A write of NSEL, of CTRL's band or override bits, or of the pump code starts acquisition again:
band search, or ACQUIRE in the override band when band override is set. Writes during START are
held until START ends.

## Sequence

| state | preset, psel | pump_en | leaves when |
|---|---|---|---|
| START | 1, 0 | 0 | 100 REF cycles (1 us) have passed since reset, for the bias to start |
| BAND_SEARCH | 1, 0 then 1 | 0 | every band has been counted at both presets |
| ACQUIRE | 1 for 32 cycles at the level nearer lock, then 0 | 1 after the preset | LOCK rises (to LOCKED), or 500 cycles pass (timeout) |
| LOCKED | 0 | 1 | LOL fires |
| HALT | 1, 0 | 0 | a register write that starts acquisition, or reset |

Band search steps B through 0 to 3. At each band it presets VCTRL to VPRE with PSEL low, waits 16
REF cycles, and counts FB over 64 REF cycles (count c_lo), then does the same with PSEL high
(c_hi). VCTRL rises from the low level to the high one and the ring slows, so c_lo > c_hi in a
working band. At lock FB runs at the REF rate whatever N is, so the lock count is 64. In band units
x = (c_lo - 64) / (c_lo - c_hi) is where the lock point sits between the two presets, and the band
whose x lies nearest the window's middle wins (design review R7). The window's ends and middle in
band units are constants of the RTL, from where the ring bench places the two presets in the window
(vpre_lo_pct, vpre_hi_pct). A band counts only where its x lies inside the window. If none does, or
every count is zero, the search sets err and its cause bit and goes to HALT, and lock is never
claimed.

The pump code comes from the chosen band's count difference d = c_lo - c_hi. The loop's bandwidth
goes as Icp R Kvco / N, and d goes as Kvco N, so the product of the unit count and d sets the
bandwidth whatever N is. The code whose units times d lands nearest a constant set from the loop
model is taken, unless pump code override is set.

The lock detector reads the FB count on REF's falling edge, half a cycle away from the edges the
loop aligns (design review R3). It counts cycles free of PHERR and compares the FB count over each
64-cycle window with 64. LOCK rises after 64 clean cycles whose last window counted 64 +- 1. LOL
fires after 4 flagged cycles in a row or two windows in a row off by more than 1, and then the
sequencer searches again when auto-relock is set, or else goes back to ACQUIRE in its band.

The FB watchdog fires in ACQUIRE and LOCKED when the FB count has not moved for 2 REF cycles, and
the sequencer then searches again. th_en is high only in LOCKED and only in cycles after one that
PHERR left clean. SB takes B when th_en rises, and holds it through any later search (design review
R8).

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

## Co-simulation

ngspice runs the logic through d_cosim as `kintrak_cosim`, a wrapper with one input vector and one
output vector, because vlnggen (Verilator) reorders ports.

| vector | bits, high to low |
|---|---|
| in[14:0] | bus_wdata[7:0], bus_addr[1:0], bus_we, pherr, fb, ref, rst_n |
| out[15:0] | err, lol, lock, th_en, pump_en, icp[1:0], psel, preset, nsel[2:0], sb[1:0], b[1:0] |
