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
* Every stage output here carries a ring stage's load as spice/ring.spice models it: the next cell,
* two d2s inputs and the ring's stage wire capacitance.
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
.subckt slave DQSP DQSN VHOLD SB0 SB1 OUTP OUTN REFP REFN VDD VSS
XB2 VHOLD VSS VBN2 VBP2 VPRE2 VDD VSS bias
XCV DQSP DQSN SB0 SB1 VBN2 VHOLD REFP REFN VDD VSS dcell
XS1 REFP REFN SB0 SB1 VBN2 VHOLD S1P S1N VDD VSS dcell
XS2 S1P S1N SB0 SB1 VBN2 VHOLD OUTP OUTN VDD VSS dcell
XDN OUTP OUTN SB0 SB1 VBN2 VHOLD DNP DNN VDD VSS dcell
* d2s input loads: spice/ring.spice's own model (ring_d2s_dummy), used here by name so that a slave
* stage and a ring stage always carry the same d2s load (its weak tails sit on VBN2 here as on VBN in
* the ring); include ring.spice before slave.spice
XL1 REFP REFN VBN2 VDD VSS ring_d2s_dummy
XL2A S1P S1N VBN2 VDD VSS ring_d2s_dummy
XL2B S1P S1N VBN2 VDD VSS ring_d2s_dummy
XL3 OUTP OUTN VBN2 VDD VSS ring_d2s_dummy
XL4A DNP DNN VBN2 VDD VSS ring_d2s_dummy
XL4B DNP DNN VBN2 VDD VSS ring_d2s_dummy
* Wire capacitance (until the slave is drawn).
* Stage outputs: 30 fF a net, the value of spice/ring.spice's CW (its estimate: about 150 um of
* met1/met2 at 0.2 fF/um to the next cell and two d2s inputs; the schematic ring then runs near an
* extracted one); it must follow ring.spice, so that a slave stage is loaded as a ring stage (with
* 15 fF here against the ring's 30 fF the slave ran 10-13 % of T/4 fast at ss and ff).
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
