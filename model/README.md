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
run at each corner:

    python3 -m model.make_params RUNDIR... -o tests/cases

Each RUNDIR is the --out folder of a `signoff sim` or `signoff run`, and a file named commit in it or
in the folder above names the commit that ran it. The generator reads the model bench's log, or,
where no model bench ran, the ring, pump and divider benches' logs. It fails on a bench missing at a
corner, a line missing or unparsed, a bench that did not print its end, or a corner mixed with
another. A band whose supply sensitivity was not measured holds nan (the model bench measures it in
the band it picks only). The tt, ss and ff files come from the model bench of the clean-clone CI of
commit 957684f. The ss_cold file comes from the ring and divider benches at commit 8854f69 and the
pump bench at commit 6bd998d, because the model bench at ss_cold stops in its random jitter runs.

| corner | VCTRL at 800 MHz, bands 0 to 3 (V) | vpre_lo, vpre_hi (V) | Icp 01 up, down (µA) | R (kΩ), C1, C2 (pF) | divider delay, reset delay (ps) |
|---|---|---|---|---|---|
| tt | -, -, 0.810, 0.984 | 0.727, 0.898 | 19.75, 19.60 | 8.50, 40.07, 2.333 | 517, 286 |
| ss | -, -, 0.536, 0.784 | 0.690, 0.838 | 16.95, 16.83 | 9.95, 44.95, 2.616 | 695, 409 |
| ff | -, 0.836, 1.038, - | 0.785, 0.977 | 23.15, 22.95 | 7.17, 35.45, 2.065 | 401, 214 |
| ss_cold | -, -, 0.465, 0.658 | 0.545, 0.696 | 17.91, 17.96 | 9.26, 44.95, 2.616 | 706, 403 |

A dash is a band that does not reach 800 MHz inside the window. The table's 800 MHz point agrees with
the ring's own (the model bench's secant step) within 0.3 mV and its slope within 1 % at tt, ss and
ff. At ss_cold the point lies 3.1 mV off and the slope is 8.5 % steeper (-2120 against -1954 MHz/V),
because the curve bends most there and the table's points are 125 mV apart.

With these files `model.transfer` gives, at code 01, N = 8 and the band that the search picks:

| corner | band | Kvco (MHz/V) | bandwidth (MHz) | phase margin (°) |
|---|---|---|---|---|
| tt | 2 | -1293 | 3.75 | 52.3 |
| ss | 3 | -1399 | 3.82 | 47.2 |
| ff | 1 | -1150 | 3.47 | 56.6 |
| ss_cold | 3 | -2120 | 5.28 | 39.1 |

The model bench prints the same figures as the bandwidth row's, at the code that the RTL's search
takes (01 at every corner in the clean-clone CI of commit 957684f). At ss_cold code 01 puts the loop
over 5 MHz and code 00 gives 3.06 MHz there, so the search's choice of code matters at that
crossing.

## Phase noise and random jitter

The specification's random jitter is an estimate, because ngspice has no periodic noise analysis and
its devices make no noise in a transient. benches/noise.py makes this corner's simulations and
`model.phase_noise` combines them with the open loop of `model.transfer`. The model bench calls it as

    import noise
    result = noise.random_jitter(params, band, code, vlock, spectrum_path)

with a `Params`, the band and pump code of the lock, the ring's VCTRL for 800 MHz in that band and a
path for the spectrum file. It returns the figures, the notes that say how each source was made,
the time steps of each transient, the ISF and the stage's noise at its bias points.

### Simulations

The ring runs free at `vlock` in the ring test of benches/ringsim.py (bias, the two d2s loads,
VCTRL from a source) for 24 ns, which gives its period and the node voltages of one cycle. A
second transient of the same deck carries 16 charge kicks of 2 fC into TAPP, one every three cycles
and each 1/16 of a cycle later in the cycle than the one before, then two kicks of 4 fC at phases
0 and 0.5 that check linearity. The kicks are 12 ps trapezoids, short against the 156 ps stage
delay. Both runs use trap and 200 time steps a CK cycle. The differential crossings between two
kicks are fitted to one straight line each, with the period shared by all, and the step between
two lines is the kick's phase shift. Phase 0 is TAPP - TAPN's rising crossing.

The stage's noise comes from stage 4 taken out of the ring. Its inputs are held by sources at the
free run's voltages at 16 points of the cycle, and its outputs are held at theirs through 1 GH
chokes, so the operating point is the cycle's and the outputs are free for .noise. It is loaded as
in the ring (stage 1 crossed, two d2s, 30 fF a side), and VBN and VBP come from sources. At each
point one .noise run refers the differential output's noise to a current source at TAPP, and a
second refers the common-mode output's noise to the stage's own VBN. Each density is fitted as
white + flicker / f over 10 kHz to 10 MHz.

The bias is taken through the ring's own sensitivity. Four short ring runs with 5 mV in series with
VBN or VBP give df/dVBN and df/dVBP by central differences. A .noise run of the bias cell with the
ring's load on its outputs then reads df/dVBN VBN + df/dVBP VBP through two E sources, which is the
ring's frequency noise in Hz/sqrt(Hz), correlation between VBN and VBP included. The pump's noise is
one .noise run of cp with UP and DN both on, the code given, its output held at `vlock` and its
current read through a CCVS. Every .noise run uses the default Sparse solver, since KLU breaks it,
and a negative density fails the bench.

### Equations

S_phi is CK's single-sided phase noise in rad^2/Hz and L(f) = S_phi / 2. With h(theta) the ISF in
rad/C, S_w + S_f / f the current at TAPP and S_cm the common mode at one stage's VBN,

    ring, free-running:  S_phi = 4 [<h^2 S_w> + <h sqrt(S_f)>^2 / f] / (2 pi f)^2 + 4 (Kvbn / 4)^2 <S_cm> / f^2
    bias, free-running:  S_phi = S_df / f^2
    closed loop:         ring and bias x |1 / (1 + L)|^2
                         pump       (d S_i - (d - d^2) S_f,i / f) x |2 pi / Icp x N L / (1 + L)|^2
                         resistor   4 k T R x |2 pi |Kvco| / s x C1 / (C1 + C2 + s R C1 C2) / (1 + L)|^2
                         reference  S_ref x |N L / (1 + L)|^2
    jitter:              sqrt(integral of S_phi from 10 kHz to 50 MHz) / (2 pi f_CK)

Here <> is the mean over a cycle, d is the reset delay over T_REF and S_f,i is the pump's flicker
coefficient, fitted below 1 MHz. The integral is exact for a spectrum that is a power law between
grid points (40 a decade). The stage's flicker gives little through <h sqrt(S_f)>, because .noise
gives its size but not its sign over the cycle and h changes sign each half cycle. The slow noise
that does move the frequency, the tail's above all, shows in the common mode, so that path carries
it. For white noise it counts only the frequency's slow part. The reference is assumed, not
simulated: -140 dBc/Hz at 10 kHz falling to a floor of -150 dBc/Hz from 100 kHz on
(`REFERENCE_PHASE_NOISE`). The divider, the d2s cells and the track/hold add nothing here.

### Figures

Made at commit c58fc88 by a trial command bench that calls `noise.random_jitter` with
tests/cases/loop_CORNER.toml, code 01 and the band and VCTRL of that file's table, in place of the
model bench. Jitter is in ps rms over 10 kHz to 50 MHz, schematic blocks.

| corner | band | total | ring thermal | ring flicker | bias | pump | R | reference |
|---|---|---|---|---|---|---|---|---|
| tt | 2 | 15.3 | 8.55 | 0.77 | 12.2 | 2.63 | 2.00 | 0.21 |
| ss | 3 | 18.5 | 11.1 | 0.65 | 13.9 | 4.24 | 2.54 | 0.22 |
| ff | 1 | 13.8 | 7.69 | 0.77 | 11.2 | 1.68 | 1.52 | 0.20 |

| corner | closed loop at 100 kHz, 1 MHz, 10 MHz (dBc/Hz) | ring and bias free-running at 1 MHz (dBc/Hz) | ISF linearity |
|---|---|---|---|
| tt | -99.9, -93.4, -102.5 | -81.6 | -5.8 %, +6.1 % |
| ss | -97.7, -92.8, -101.2 | -80.6 | -2.4 %, +3.3 % |
| ff | -102.2, -93.7, -103.3 | -82.4 | +0.2 %, +2.5 % |

The estimate misses the specification's 12 ps at every corner. The bias alone gives 11 to 14 ps, and
the ring's white noise 7.7 to 11 ps where the ring was to stay within 6 ps (kintrak design failures,
Random jitter). The white + 1/f fits
of the stage miss their densities by up to 32 %, because the stage's flicker falls more slowly than
1/f.

### A check of the ISF

`noise.diffusion_check` runs the same ring with a seeded white current into TAPP (4.5 uA rms
samples every 40 ps, joined straight, over 2 us) and compares the growth of its edges' timing
variance with the lag (3 to 20 cycles) against what the ISF predicts for that current. At ss with
the ISF of commit c58fc88 it read 1.08e-15 and 0.746e-15 s^2/s for seeds 1 and 2 against 0.915e-15
predicted, ratios of 1.18 and 0.82 (commit 2f3a40d, 503,940 time steps and 23.5 CPU-minutes a
seed, outside CI). A seed's ratio scatters by about 20 %, since 1,600 edges hold only about 80
independent windows of 20 cycles.

### Cost

| run | time steps a corner |
|---|---|
| free run, 24 ns at 200 steps a cycle | 3,940 |
| kicks, 18 kicks at 200 steps a cycle | 15,735 to 15,741 |
| sensitivity to VBN and VBP, four runs at 50 steps a cycle | 5,796 to 6,218 |
| .noise, 34 sweeps of 51 points | 1,734 points |

The counts are those of the model bench at tt, ss and ff (signoff sim on the code of commit
ebe81c4). Those 16 kicks read the white part of the ISF 2.7 to 3.5 % under the 32 kicks of the
clean-clone CI of commit f6033fd, and random jitter 0.5 to 1.0 % lower.

Suggested line for the project README's table of folders:
| model/ | the sampled loop model, its open-loop gain, CK's phase noise and random jitter, and the generator of its parameter files (tests/cases/loop_*.toml) |
