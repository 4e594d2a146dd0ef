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

RESULTS_TABLE

## Set up and run

On a fresh machine of this project's kind (Debian with ngspice, xschem, the sky130A kit under
`$PDK_ROOT`, and `signoff`):

    make loop            # the whole transistor loop at 800 MHz, typical corner (CORNER=ss or ff for the others)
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
| benches/ | bench scripts and decks: ring, pump, divider, slave, loop, the behavioural loop |
| rtl/ | the control logic (not built yet; its rules) |
| signoff/ | kintrak.toml, the locked limits copy, pending |
| docs/ | failures.md (design failures, cause and fix), review.md (the review table) |
