* slave: the DQS quarter-period delay line, biased from the held master load bias VHOLD.
* Ports: DQSP DQSN (the CMOS DQS pair), VHOLD (from th), SB0 SB1 (slave band, latched with th_en),
* OUTP OUTN (the second measured cell's outputs: d2s(OUTP,OUTN) = DQS90 at the top level),
* REFP REFN (the reference tap: d2s(REFP,REFN) = DQSREF at the top level), VDD VSS.
*
* XB2 (bias2) makes VBN2/VBP2 from VHOLD as the master's bias makes VBN/VBP from VCTRL (the same
* cell, PSEL low, VPRE2 unused). XCV (conv) turns the CMOS DQS pair into ring swing and slope.
* XS1 and XS2 are the measured delay: four ring stages make T/2, so two make T/4.
* Every stage output here carries a ring stage's load as spice/ring.spice models it: the next cell,
* two d2s inputs and 15 fF of wire.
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
* The dummy next cell XDN is a whole dcell on VBN2: the slave bench measured XS2 3 % of T/4 too fast
* with an unbiased dummy (tail gate on VSS), whose input pairs lack an active cell's gate and Miller
* capacitance.
.subckt slave DQSP DQSN VHOLD SB0 SB1 OUTP OUTN REFP REFN VDD VSS
XB2 VHOLD VSS VBN2 VBP2 VPRE2 VDD VSS bias
XCV DQSP DQSN SB0 SB1 VBN2 VBP2 REFP REFN VDD VSS dcell
XS1 REFP REFN SB0 SB1 VBN2 VBP2 S1P S1N VDD VSS dcell
XS2 S1P S1N SB0 SB1 VBN2 VBP2 OUTP OUTN VDD VSS dcell
XDN OUTP OUTN SB0 SB1 VBN2 VBP2 DNP DNN VDD VSS dcell
* d2s input loads (spice/ring.spice's model, copied below as slave_d2s_dummy)
XL1 REFP REFN VDD VSS slave_d2s_dummy
XL2A S1P S1N VDD VSS slave_d2s_dummy
XL2B S1P S1N VDD VSS slave_d2s_dummy
XL3 OUTP OUTN VDD VSS slave_d2s_dummy
XL4A DNP DNN VDD VSS slave_d2s_dummy
XL4B DNP DNN VDD VSS slave_d2s_dummy
* Wire capacitance (until the slave is drawn).
* Stage outputs: as spice/ring.spice, 15 fF a net (about 60 um of met1/met2 at 0.2 fF/um to the
* next cell and two d2s inputs, rounded up), so a slave stage is loaded as a ring stage.
CW1P REFP VSS 15f
CW1N REFN VSS 15f
CW2P S1P VSS 15f
CW2N S1N VSS 15f
CW3P OUTP VSS 15f
CW3N OUTN VSS 15f
CW4P DNP VSS 15f
CW4N DNN VSS 15f
* DQS pair from the slave's edge to conv: about 50 um at 0.2 fF/um
CWDP DQSP VSS 10f
CWDN DQSN VSS 10f
* bias2 outputs to the gates of four cells: about 100 um each at 0.2 fF/um
CWBN VBN2 VSS 20f
CWBP VBP2 VSS 20f
* VHOLD from the slave's edge to bias2's amplifier gate: about 50 um (the hold cap is 1 pF to VDD)
CWH VHOLD VSS 10f
* band bits to four cells: about 100 um each (static nets)
CWS0 SB0 VSS 20f
CWS1 SB1 VSS 20f
.ends slave

* A d2s input as plain devices, copied from spice/ring.spice (ring_d2s_dummy) so that a slave stage and
* a ring stage carry the same d2s load. Each d2s input drives two nfet_01v8 W=1 L=0.15 gates
* (xschem/d2s.sch): here one W=2 device an input, sources joined through an off tail.
.subckt slave_d2s_dummy INP INN VDD VSS
XMD1 VDD INP DCS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XMD2 VDD INN DCS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XMDT DCS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.ends slave_d2s_dummy
