* vcocore: the master ring's bias, the ring with its dummy d2s inputs, and the slave with bias2, on one
* VDD and VSS, as they are drawn together (layout/vcocore.tcl). VBN stays inside; th samples VBP at
* the level above. The benches of signoff/kintrak.toml simulate this schematic with its estimated
* wire loads; `make gds` writes it without them (build/netlists/vcocore.spice), the schematic that
* LVS matches and that signoff/vcocore.toml's extraction stands in for.
.subckt vcocore VCTRL PSEL B0 B1 SB0 SB1 DQSP DQSN VHOLD TAPP TAPN OUTP OUTN REFP REFN VBP VPRE VDD VSS
Xbias VCTRL PSEL VBN VBP VPRE VDD VSS bias
Xring VBN VBP B0 B1 TAPP TAPN VDD VSS ring
Xslave DQSP DQSN VHOLD SB0 SB1 OUTP OUTN REFP REFN VDD VSS slave
* estimated wire loads (until drawn)
* VBN from the bias to the ring's cells: about 200 um of metal at 0.1 fF/um
CWBN VBN VSS 20f
.ends vcocore

* ring: the master VCO, four dcell stages, one connection crossed (the fourth stage's outputs feed the
* first stage's inputs crossed), so the ring oscillates at 1/(8 stage delays).
* Ports: VBN VBP (from bias), B0 B1 (band bits: band = 2*B1 + B0, band 0 slowest), TAPP TAPN (the fourth
* stage's outputs, which carry the two real d2s inputs at the top level: CK's and the divider feed's),
* VDD VSS.
* Every stage sees the same load: the next cell, two d2s inputs and the same wire. Stages 1-3 carry two
* dummy input slices each (the d2s input pair as plain devices, the cell ring_d2s_dummy); stage 4 carries
* the two real d2s cells at the level above.
.subckt ring VBN VBP B0 B1 TAPP TAPN VDD VSS
X1 TAPN TAPP B0 B1 VBN VBP O1P O1N VDD VSS dcell
X2 O1P O1N B0 B1 VBN VBP O2P O2N VDD VSS dcell
X3 O2P O2N B0 B1 VBN VBP O3P O3N VDD VSS dcell
X4 O3P O3N B0 B1 VBN VBP TAPP TAPN VDD VSS dcell
* two dummy d2s input slices on each of stages 1-3
XD1A O1P O1N VBN VDD VSS ring_d2s_dummy
XD1B O1P O1N VBN VDD VSS ring_d2s_dummy
XD2A O2P O2N VBN VDD VSS ring_d2s_dummy
XD2B O2P O2N VBN VDD VSS ring_d2s_dummy
XD3A O3P O3N VBN VDD VSS ring_d2s_dummy
XD3B O3P O3N VBN VDD VSS ring_d2s_dummy
* estimated wire loads (until drawn)
* Each stage output runs about 150 um (to the next cell, around the ring's return and to two d2s
* inputs, with the slices of a cell side by side); at about 0.2 fF/um of met1/met2 with its neighbours
* that is CW = 30 fF a net. With it the schematic ring runs at 0.63 of its bare speed at 800 MHz (tt,
* band 2: 800 MHz against 1277 MHz with CW = 0 and the same control voltage), inside the 0.6-0.7 that
* an extracted ring shows.
CW1P O1P VSS 30f
CW1N O1N VSS 30f
CW2P O2P VSS 30f
CW2N O2N VSS 30f
CW3P O3P VSS 30f
CW3N O3N VSS 30f
CW4P TAPP VSS 30f
CW4N TAPN VSS 30f
.ends ring


* slave: the DQS quarter-period delay line, biased from the held master load bias VHOLD.
* Ports: DQSP DQSN (the CMOS DQS pair), VHOLD (from th), SB0 SB1 (slave band, latched with th_en),
* OUTP OUTN (the second measured cell's outputs: d2s(OUTP,OUTN) = DQS90 at the top level),
* REFP REFN (the reference tap: d2s(REFP,REFN) = DQSREF at the top level), VDD VSS.
*
* XB2 (bias2) makes VBN2 from VHOLD as the master's bias makes VBN from VCTRL (the same cell, PSEL
* low, VPRE2 unused). The slave cells' load gates take VHOLD itself, the held copy of the master's VBP:
* bias2's own VBP2 (its replica buffer) missed VBP by up to 36 mV in a mismatch sample, which moved the
* slave delay by 3.6 % of T/4 in that sample; a load gate draws no current, so the hold cap (with the
* cells' load gates in parallel, about 0.5 pF by their area) holds it. VBP2 stays inside bias2, for its replica.
* XCV (conv) turns the CMOS DQS pair into ring swing and slope.
* XS1 and XS2 are the measured delay: four ring stages make T/2, so two make T/4.
* Every stage output here carries a ring stage's load: the next cell, two d2s inputs and a wire drawn
* alike (the measured cells' outputs span as many cells of the row as a ring stage's).
*   C1 (conv out):  XS1 + one d2s dummy + the DQSREF d2s at the top level (through REFP/REFN)
*   S1 (XS1 out):   XS2 + two d2s dummies
*   OUT (XS2 out):  XDN (dummy next cell) + one d2s dummy + the DQS90 d2s at the top level
*   DN (XDN out):   two d2s dummies, so XDN switches as a ring stage does
* Reference path. conv and the output d2s add their own delay (about 156 ps + the d2s delay,
* varying with corner), so DQS90 alone shifts far more than T/4. REFP/REFN tap conv's output, the
* first measured cell's input, and drive a d2s equal to DQS90's, itself one of that net's two d2s
* loads: d2s(OUTP,OUTN) - d2s(REFP,REFN) = delay(XS1) + delay(XS2) = T/4, with the same conv in both
* paths. (A second conv with its own dummy next cell, as first planned, costs two more cells, about
* 1.4 mW, and adds the two convs' mismatch to the pin shift.)
* The dummy next cell XDN is a whole dcell on VBN2: with an unbiased dummy (tail gate on VSS) the
* slave bench measured the slave 5.5 % of T/4 faster (tt, 15 fF stage wires), since an idle input
* pair lacks an active cell's gate and Miller capacitance.
* Rate: the slave bench measures XS1 + XS2 within 1 % of T/4 with DQS toggling at the CK rate; at a
* 400 MHz DQS the cells' outputs settle to their full swing between edges, which a ring stage never
* does, and the delay is 6-9 % of T/4 longer (slave bench, DQS at 400 and 800 MHz).
* Idle keepers. A read strobe idles low between bursts, and the idle cells settle to VDD on their
* off side, 50 to 60 mV above the highest level that a ring stage reaches. Without help the burst's
* first rising edge then took about 10 % of T/4 longer than the later ones (slave bench, tt). While DQS idles, XK1 and
* XK2 pull a small, band-scaled share of the tail current out of XS1's and XS2's high outputs, so
* they wait at about a ring stage's level. Each keeper is gated by its own cell's input and lets go
* as that input switches. XID drops IDLE about 0.5 ns after DQSP's first rise, after XS2's input
* has switched and before the next edge comes round, and it stays low while DQS toggles.
.subckt slave DQSP DQSN VHOLD SB0 SB1 OUTP OUTN REFP REFN VDD VSS
XB2 VHOLD VSS VBN2 VBP2 VPRE2 VDD VSS bias
XCV DQSP DQSN SB0 SB1 VBN2 VHOLD REFP REFN VDD VSS dcell
XS1 REFP REFN SB0 SB1 VBN2 VHOLD S1P S1N VDD VSS dcell
XS2 S1P S1N SB0 SB1 VBN2 VHOLD OUTP OUTN VDD VSS dcell
XDN OUTP OUTN SB0 SB1 VBN2 VHOLD DNP DNN VDD VSS dcell
* idle keepers of the measured cells, and the idle detector
XID DQSP DQSN IDLE VDD VSS slave_idle
XDEC SB0 SB1 ONA ONC VDD VSS slave_band
XK1 S1N REFN S1P REFP IDLE KBIAS ONA SB1 ONC VSS slave_keeper
XK2 OUTN S1N OUTP S1P IDLE KBIAS ONA SB1 ONC VSS slave_keeper
* The keepers' tail gates take VBN2 through about 50 kOhm (an nfet on VDD). Their own gate
* capacitance then holds KBIAS, and their switching kicks stay off the cells' tails.
XRK VBN2 VDD KBIAS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1
* d2s input loads: the ring's own model (ring_d2s_dummy), used here by name so that a slave stage and
* a ring stage always carry the same d2s load (its weak tails sit on VBN2 here as on VBN in the ring)
XL1 REFP REFN VBN2 VDD VSS ring_d2s_dummy
XL2A S1P S1N VBN2 VDD VSS ring_d2s_dummy
XL2B S1P S1N VBN2 VDD VSS ring_d2s_dummy
XL3 OUTP OUTN VBN2 VDD VSS ring_d2s_dummy
XL4A DNP DNN VBN2 VDD VSS ring_d2s_dummy
XL4B DNP DNN VBN2 VDD VSS ring_d2s_dummy
* estimated wire loads (until drawn)
* Stage outputs: 30 fF a net, the value of the ring's CW (its estimate: about 150 um of met1/met2 at
* 0.2 fF/um to the next cell and two d2s inputs; the schematic ring then runs near an extracted one);
* it must follow the ring's, so that a slave stage is loaded as a ring stage (with 15 fF here against
* the ring's 30 fF the slave ran 10-13 % of T/4 fast at ss and ff).
CW1P REFP VSS 30f
CW1N REFN VSS 30f
CW2P S1P VSS 30f
CW2N S1N VSS 30f
CW3P OUTP VSS 30f
CW3N OUTN VSS 30f
CW4P DNP VSS 30f
CW4N DNN VSS 30f
* DQS pair from the slave's edge to conv: about 50 um at 0.2 fF/um
CWDP DQSP VSS 10f
CWDN DQSN VSS 10f
* VBN2 from bias2 to the tails of four cells and six d2s dummies: about 100 um at 0.2 fF/um
CWBN VBN2 VSS 20f
* VHOLD from the slave's edge to bias2's amplifier and the load gates of four cells: about 150 um
* (the hold cap is 1 pF to VDD)
CWH VHOLD VSS 30f
* band bits to four cells: about 100 um each (static nets)
CWS0 SB0 VSS 20f
CWS1 SB1 VSS 20f
.ends slave

* IDLE is high once DQSP has stayed low for well over a DQS low phase. MR empties A within 0.5 ns
* of DQSP's rise, and MC refills it too slowly to reach the inverter's threshold within a low phase
* (A stays below 0.25 V while DQS toggles at 800 MHz, tt).
.subckt slave_idle DQSP DQSN IDLE VDD VSS
XMR A DQSP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
XMC A VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
* A's capacitance: with MC's long-channel current it sets the time IDLE takes to rise
XCA VSS A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
* MR's gate load, repeated on DQSN
XMD VSS DQSN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
* two minimum inverters square A up; the second drives the keepers' gates only
XI1N AB A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XI1P AB A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XI2N IDLE AB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XI2P IDLE AB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
.ends slave_idle

* One keeper on a cell whose idle input holds INN high and OUTN high. Its tail slices follow
* dcell's (5, 3, 4 and 6 fingers of W 6 there, 0.9 um a finger here), so its share of the cell's
* tail current is the same in every band. XDA and XDB repeat XKA's and XKB's loads on the other side.
.subckt slave_keeper OUTN INN OUTP INP IDLE KBIAS ONA SB1 ONC VSS
* XKA and XKB are minimum switches in series with the tail; the tail slices set the current
XKA OUTN INN KA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XKB KA IDLE KN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XK0 KN KBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.5 nf=1
XK1 KN KBIAS K1 VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.5 nf=1
XS1 K1 ONA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XK2 KN KBIAS K2 VSS sky130_fd_pr__nfet_01v8 W=3.6 L=0.5 nf=1
XS2 K2 SB1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XK3 KN KBIAS K3 VSS sky130_fd_pr__nfet_01v8 W=5.4 L=0.5 nf=1
XS3 K3 ONC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XDA OUTP INP DA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XDB DA VSS DB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
.ends slave_keeper

* Slave band decode for the keepers, as in dcell: ONA = SB0 or SB1, ONC = SB0 and SB1
.subckt slave_band SB0 SB1 ONA ONC VDD VSS
XN1 NA SB0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XN2 OFFA SB1 NA VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XN3 OFFA SB0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XN4 OFFA SB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XN5 ONA OFFA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XN6 ONA OFFA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XA1 OFFC SB0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XA2 OFFC SB1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XA3 OFFC SB0 NC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XA4 NC SB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XA5 ONC OFFC VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XA6 ONC OFFC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
.ends slave_band
