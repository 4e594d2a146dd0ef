* kintrak top level: the loop, the track/hold and the slave line, with the wire loads of every
* undrawn block (architecture, "Blocks" and "Wire loads").
*
* Until the logic exists, its outputs are ports of this level: the band B1:B0 and slave band SB1:SB0,
* NSEL = N - 4, PRESET and PSEL (band-search preset and its level), the pump code ICP1:ICP0, PUMP_EN
* (the detector's enable) and TH_EN; FB and PHERR go out to it.
*
* Supplies: one pin a block group, joined at the macro's supply ring, so that a bench can measure
* power by block: VDDP detector and pump (pfd, cp; the filter's capacitors sit on it too), VDDA the
* analog core (vcocore: bias, ring and slave, whose drawn cells share one rail), VDDK the four d2s
* buffers (CK, divider feed, DQS90 and DQSREF), VDDD divider, VDDT track/hold. One ground, VSS.
*
* Wire loads (estimates until drawn; an extracted block runs at 0.45-0.8 of its bare schematic):
* a net between neighbouring cells 10 fF; a net across the macro (about 200 um of metal at
* 0.1 fF/um) 20 fF; VCTRL carries 50 fF to VSS (design review R12 took 30-60 fF) besides its
* capacitors to VDD; VHOLD runs to the slave, 40 fF.
.subckt kintrak REF DQSP DQSN CK DQS90 DQSREF FB PHERR
+ B0 B1 SB0 SB1 NSEL2 NSEL1 NSEL0 PRESET PSEL ICP1 ICP0 PUMP_EN TH_EN
+ VDDP VDDA VDDK VDDD VDDT VSS

* Detector, pump and filter. UP lowers VCTRL (speeds the ring); the filter's capacitors go to VDDP.
Xpfd REF FB PUMP_EN UP UPB DN DNB PHERR VDDP VSS pfd
Xcp UP UPB DN DNB PRESET VPRE ICP1 ICP0 VCTRL VDDP VSS cp
Xlf VCTRL VDDP lf
* The analog core: the replica bias (VBP, buffered VCTRL, for the loads; VPRE for the preset), the
* master ring and the slave line. The ring's taps feed the CK buffer and the divider-feed buffer (stage
* 4's two d2s loads). The slave takes DQS through conv and two measured cells (OUT) and through the
* matched reference path (REF), each to its own d2s, so DQS90 - DQSREF is the quarter period.
Xvco VCTRL PSEL B0 B1 SB0 SB1 DQSP DQSN VHOLD TAPP TAPN SOUTP SOUTN SREFP SREFN VBP VPRE VDDA VSS vcocore
Xd2sck TAPP TAPN CK VDDK VSS d2s
Xd2sdiv TAPP TAPN CKDIV VDDK VSS d2s
Xd2sdqs SOUTP SOUTN DQS90 VDDK VSS d2s
Xd2sref SREFP SREFN DQSREF VDDK VSS d2s
Xdiv CKDIV NSEL2 NSEL1 NSEL0 FB VDDD VSS divider
* Track/hold of the master's load bias VBP, never the filter node (design review R6).
Xth VBP REF TH_EN VHOLD VDDT VSS th

* Wire loads.
Cw_vctrl VCTRL VSS 50f
Cw_vbp VBP VSS 20f
Cw_vpre VPRE VSS 10f
Cw_up UP VSS 10f
Cw_upb UPB VSS 10f
Cw_dn DN VSS 10f
Cw_dnb DNB VSS 10f
Cw_ckdiv CKDIV VSS 10f
Cw_fb FB VSS 20f
Cw_ref REF VSS 20f
Cw_vhold VHOLD VSS 40f
* SOUTP/SOUTN and SREFP/SREFN carry no wire load here: the slave level's 30 fF on each of its stage
* nets already holds the wire to these d2s, as the ring's does for TAPP/TAPN and the CK d2s. With
* 10 fF more here the slave read 105 % of T/4 in the loop against 100.8 % on the slave bench.
* Output pins: CK to the controller's clock tree, DQS90 and DQSREF to the strobe pads' drivers.
Cw_ck CK VSS 50f
Cw_dqs90 DQS90 VSS 50f
Cw_dqsref DQSREF VSS 50f
.ends kintrak
