# kintrak loop model

The model is the loop sampled once a REF cycle, for the logic's cocotb bench and for the figures
that the specification takes from the model (bandwidth, lock time). Inside a cycle it runs from
event to event: REF's edge, FB's edges, the end of the detector's reset pulse and PHERR's samples.
Between two events the pump current is constant, so the filter has an exact solution, and the ring's
phase is that solution's VCTRL put through the band's measured tuning curve and integrated.

## Equations

The detector is a tri-state PFD. REF raises UP, FB raises DN, and once both are high they stay high
for the measured reset delay and then clear together. An edge that arrives during the reset is lost,
as in the kit flip-flops. A frequency error therefore gives pulses of one sign, and a cycle slip
looks as it does on the circuit. PHERR samples UP a fixed time after REF and DN the same time after
FB. We set that time to the measured threshold plus the reset delay, so a pair of edges further apart
than the pump bench's threshold (FB late or early, each its own) is flagged. A flag from a leading FB
goes to the cycle of the REF edge it leads, as the circuit retimes it to REF.

UP sinks the code's measured up current from VCTRL and DN sources its down current, so the reset
pulse with unequal currents leaves the static phase offset of the circuit. For the 01 code at tt
that is 285.8 ps x (19.62 - 19.75) / 19.75 = -1.9 ps, and the model settles there.

The filter is R in series with C1, and C2, all to VDD. With Q = C1 V1 + C2 VCTRL and d = VCTRL - V1,
a constant current I gives

    Q(t) = Q(0) + I t
    d(t) = I R C1 / (C1 + C2) + (d(0) - I R C1 / (C1 + C2)) exp(-t / tau),   tau = R C1 C2 / (C1 + C2)

With C2 = 0 VCTRL is V1 + I R. While PRESET is high VCTRL is tied to VPRE at the level PSEL picks
(vpre_lo or vpre_hi, as measured), C1's node relaxes towards it with R C1, and the pump is off. The
pump is off with PUMP_EN low as well, and the detector is then held clear. The cp clamps are taken as
ideal at the window's ends, where the tuning tables end too (the circuit's thresholds lie 18 to
76 mV further out). A clamp holds VCTRL while the pump pushes outwards harder than R pulls C1's node
back in.

The ring runs at f(VCTRL) of the band in use, a monotone cubic (PCHIP) through the ring bench's
five points over the window. Its phase over each interval is an 8-point Gauss-Legendre integral of
f(VCTRL(t)). The divider counts N = NSEL + 4 CK cycles and its FB edge follows the terminal count by
the measured CK-to-FB delay. A new NSEL takes effect at the next terminal count. The optional phase
wander adds A sin(2 pi f t) to every FB edge (20 MHz by default, A in ps), which is the ripple's
effect on a ring far above the loop's bandwidth.

## Interface

    from model.params import load_params
    from model.loop import Loop, Controls

    params = load_params("tests/cases/loop_tt.toml")
    loop = Loop(params, wander_ps=0.0, wander_hz=20e6, start_phase_s=0.0, vctrl0=None, inner0=None)
    cycle = loop.cycle(Controls(band=2, preset=True, psel=0, icp=1, pump_en=False, nsel=4))

| argument or field | meaning |
|---|---|
| start_phase_s | time of the first FB edge from the first REF edge, within ±5 ns; negative is FB early, and with the pump on the model then starts at that FB edge, so its DN pulse acts |
| vctrl0 | VCTRL at the start (and C1's node, unless inner0 is given); None starts both at the first cycle's preset level |
| inner0 | C1's node at the start, with vctrl0 |
| Controls | band 0 to 3, preset, psel 0 or 1, icp 0 to 3 (1 to 4 units), pump_en, nsel 0 to 4 |
| cycle.fb_edges | FB's rising edges in this cycle, seconds after its REF edge, in [0, 10 ns) |
| cycle.pherr | PHERR raised in this cycle |
| cycle.phase_error_s | t(FB) - t(REF) of the FB edge nearest this REF edge (within ±5 ns, else NaN) |
| cycle.vctrl, cycle.f_ck | VCTRL at the cycle's end, mean CK frequency over it |
| cycle.charge_c | the pump's net charge into VCTRL in this cycle |

An illegal control, a start outside the window and a parameter file that is missing, garbled or
short of a key raise ModelError.

`model.transfer` holds the continuous-time open loop of the same loop,
L(s) = Icp |Kvco| Z(s) exp(-s T/2) / (N s), where the half REF period stands for the detector's
sample and the pump's hold. Its `bandwidth_hz(params, band, code)` and `phase_margin_deg(...)` take
Kvco from the band's table at 800 MHz and Icp as the mean of the code's up and down currents.

## Parameter files

tests/cases/loop_tt.toml, loop_ss.toml, loop_ff.toml and loop_ss_cold.toml (ss at 1.71 V and
-40 °C, R and C high) are written by the generator from the printed figures and notes of one named
run of the ring, pump and divider benches at each corner:

    python3 -m model.make_params RUNDIR... -o tests/cases

Each RUNDIR is the --out folder of one `signoff sim`, and a file named commit in it or in the folder
above names the commit that ran it. The generator fails on a bench missing at a corner, a line
missing or unparsed, a bench that did not print its end, or a corner mixed with another. The ring
bench prints no supply sensitivity for a band whose ripple fit did not settle, and the file holds
nan there (band 3 at ss_cold). The present files come from the ring and divider benches at commit
8854f69 and the pump bench at commit 6bd998d, whose filter figures (R, C1 and C2 fitted to the lf
cell's impedance from one .ac run) the earlier commit did not print.

| corner | VCTRL at 800 MHz, bands 0 to 3 (V) | vpre_lo, vpre_hi (V) | Icp 01 up, down (µA) | R (kΩ), C1, C2 (pF) | divider delay, reset delay (ps) |
|---|---|---|---|---|---|
| tt | -, -, 0.810, 0.984 | 0.727, 0.898 | 19.75, 19.62 | 8.50, 40.07, 2.333 | 509, 286 |
| ss | -, -, 0.536, 0.784 | 0.690, 0.838 | 16.74, 16.72 | 9.95, 44.95, 2.616 | 689, 409 |
| ff | -, 0.836, 1.038, - | 0.785, 0.977 | 23.42, 23.12 | 7.17, 35.45, 2.065 | 392, 214 |
| ss_cold | -, -, 0.465, 0.658 | 0.545, 0.696 | 17.91, 17.96 | 9.26, 44.95, 2.616 | 706, 403 |

A dash is a band that does not reach 800 MHz inside the window. The table's 800 MHz point agrees with
the ring bench's own lock search within 0.1 mV and its slope within 1 % at tt, ss and ff. At ss_cold
the point lies 3.1 mV off and the slope is 8.5 % steeper (-2120 against -1954 MHz/V), because the
curve bends most there and the table's points are 125 mV apart.

With these files `model.transfer` gives, at code 01, N = 8 and the band that the search picks:

| corner | band | Kvco (MHz/V) | bandwidth (MHz) | phase margin (°) |
|---|---|---|---|---|
| tt | 2 | -1293 | 3.75 | 52.3 |
| ss | 3 | -1400 | 3.79 | 47.4 |
| ff | 1 | -1152 | 3.51 | 56.4 |
| ss_cold | 3 | -2120 | 5.29 | 39.1 |

These are the model's figures from the schematic blocks, not the bandwidth row's figure, which the
model bench is to print. At ss_cold code 01 puts the loop over 5 MHz (4.98 MHz with the ring's own
slope), and code 00 gives 3.06 MHz there, so the search's choice of code matters at that crossing.

Suggested line for the project README's table of folders:
| model/ | the sampled loop model, its open-loop gain, and the generator of its parameter files (tests/cases/loop_*.toml) |
