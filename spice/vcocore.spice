* vcocore: bias, master ring and slave, as drawn together by layout/vcocore.tcl
.subckt vcocore VCTRL PSEL B0 B1 SB0 SB1 DQSP DQSN VHOLD TAPP TAPN OUTP OUTN REFP REFN VBP VPRE VDD VSS
Xbias VCTRL PSEL VBN VBP VPRE VDD VSS bias
Xring VBN VBP B0 B1 TAPP TAPN VDD VSS ring
* VHOLD is th's copy of VBP, made at the level above
Xslave DQSP DQSN VHOLD SB0 SB1 OUTP OUTN REFP REFN VDD VSS slave
* estimated wire loads (until drawn)
* Every wire load in this file is the net's total capacitance in the extraction of the drawing that
* layout/vcocore.tcl makes (make gds), put to VSS: wire, coupling to the other nets and to the cells'
* inner nodes. They cannot show coupling in the Miller sense or within a pair, which loads a stage
* about twice, so the slave's delay is also judged on the extraction (signoff/vcocore.toml).
CWBN VBN VSS 258f
CWBP VBP VSS 188f
CWVC VCTRL VSS 62f
CWPS PSEL VSS 24f
CWPR VPRE VSS 24f
.ends vcocore

* ring: the master VCO, four dcells with the return crossed
.subckt ring VBN VBP B0 B1 TAPP TAPN VDD VSS
X1 TAPN TAPP B0 B1 VBN VBP O1P O1N VDD VSS dcell
X2 O1P O1N B0 B1 VBN VBP O2P O2N VDD VSS dcell
X3 O2P O2N B0 B1 VBN VBP O3P O3N VDD VSS dcell
* TAPP/TAPN carry the CK and divider-feed d2s at the level above
X4 O3P O3N B0 B1 VBN VBP TAPP TAPN VDD VSS dcell
* two dummy d2s input pairs on stages 1-3, so every stage drives the same gates as stage 4
XD1A O1P O1N VBN VDD VSS ring_d2s_dummy
XD1B O1P O1N VBN VDD VSS ring_d2s_dummy
XD2A O2P O2N VBN VDD VSS ring_d2s_dummy
XD2B O2P O2N VBN VDD VSS ring_d2s_dummy
XD3A O3P O3N VBN VDD VSS ring_d2s_dummy
XD3B O3P O3N VBN VDD VSS ring_d2s_dummy
* estimated wire loads (until drawn)
* stage nets: 58 to 65 fF, 61.6 fF on average
CW1P O1P VSS 62f
CW1N O1N VSS 58f
CW2P O2P VSS 61f
CW2N O2N VSS 61f
CW3P O3P VSS 65f
CW3N O3N VSS 63f
CW4P TAPP VSS 60f
CW4N TAPN VSS 62f
CWB0 B0 VSS 72f
CWB1 B1 VSS 107f
.ends ring


* slave: the DQS quarter-period line on the held master bias
.subckt slave DQSP DQSN VHOLD SB0 SB1 OUTP OUTN REFP REFN VDD VSS
* bias2 makes VBN2 from VHOLD as bias makes VBN from VCTRL. The cells' loads take VHOLD itself:
* bias2's own VBP2 missed VBP by up to 36 mV under mismatch, 3.6 % of T/4 in that sample. VBP2 and
* VPRE2 stay inside.
XB2 VHOLD VSS VBN2 VBP2 VPRE2 VDD VSS bias
* conv: CMOS DQS to ring swing and slope. Its output is also the reference tap (REFP/REFN), so
* d2s(OUT) - d2s(REF) = XS1 + XS2 with the same conv in both paths; a second conv would cost two
* cells (about 1.4 mW) and add its mismatch to the pin shift.
XCV DQSP DQSN SB0 SB1 VBN2 VHOLD REFP REFN VDD VSS dcell
* the measured pair: two ring stages make T/4
XS1 REFP REFN SB0 SB1 VBN2 VHOLD S1P S1N VDD VSS dcell
XS2 S1P S1N SB0 SB1 VBN2 VHOLD OUTP OUTN VDD VSS dcell
* A whole dcell as XS2's next cell: an unbiased dummy (tail on VSS) lacks an active cell's gate and
* Miller capacitance, and the slave read 5.5 % of T/4 fast with it.
XDN OUTP OUTN SB0 SB1 VBN2 VHOLD DNP DNN VDD VSS dcell
* Idle keepers. A read strobe idles low, and the idle cells settle to full swing, so the burst's
* first rising edge took about 10 % of T/4 longer. While IDLE is high, XK1 and XK2 hold XS1's and
* XS2's high outputs near a ring stage's level, each letting go as its own cell's input switches.
XID DQSP DQSN IDLE VDD VSS slave_idle
XDEC SB0 SB1 ONA ONC VDD VSS slave_band
XK1 S1N REFN S1P REFP IDLE KBIAS ONA SB1 ONC VSS slave_keeper
XK2 OUTN S1N OUTP S1P IDLE KBIAS ONA SB1 ONC VSS slave_keeper
XRK VBN2 KBIAS VDD VSS slave_rk
* d2s input loads, the ring's own dummy, so that every stage net here carries a ring stage's gates:
* REF and OUT have one here and a real d2s at the level above, S1 and DN two
XL1 REFP REFN VBN2 VDD VSS ring_d2s_dummy
XL2A S1P S1N VBN2 VDD VSS ring_d2s_dummy
XL2B S1P S1N VBN2 VDD VSS ring_d2s_dummy
XL3 OUTP OUTN VBN2 VDD VSS ring_d2s_dummy
XL4A DNP DNN VBN2 VDD VSS ring_d2s_dummy
XL4B DNP DNN VBN2 VDD VSS ring_d2s_dummy
* estimated wire loads (until drawn)
CW1P REFP VSS 39f
CW1N REFN VSS 40f
CW2P S1P VSS 59f
CW2N S1N VSS 61f
CW3P OUTP VSS 57f
CW3N OUTN VSS 57f
CW4P DNP VSS 28f
CW4N DNN VSS 28f
CWDP DQSP VSS 13f
CWDN DQSN VSS 14f
CWBN VBN2 VSS 255f
CWBP VBP2 VSS 78f
CWPR VPRE2 VSS 23f
CWH VHOLD VSS 149f
CWS0 SB0 VSS 112f
CWS1 SB1 VSS 169f
CWID IDLE VSS 72f
CWKB KBIAS VSS 79f
CWNA ONA VSS 72f
CWNC ONC VSS 70f
.ends slave
