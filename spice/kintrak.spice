* kintrak top level: the loop, the track/hold and the slave line, with the wire loads between blocks
* The logic (rtl/kintrak_ctrl.sv) runs in d_cosim around this level, so its outputs and FB and
* PHERR are ports. Each block group has its own supply pin, joined at the macro's supply ring, so
* that a bench can measure power by block. VDDA feeds vcocore, whose drawn cells share one rail,
* and VDDK the d2s and the strobe's drivers.
.subckt kintrak REF DQSP DQSN CK DQS90 DQSREF FB PHERR
+ B0 B1 SB0 SB1 NSEL2 NSEL1 NSEL0 PRESET PSEL ICP1 ICP0 PUMP_EN TH_EN
+ VDDP VDDA VDDK VDDD VDDT VSS

* detector, pump and filter; UP lowers VCTRL and speeds the ring
Xpfd REF FB PUMP_EN UP UPB DN DNB PHERR VDDP VSS pfd
Xcp UP UPB DN DNB PRESET VPRE ICP1 ICP0 VCTRL VDDP VSS cp
Xlf VCTRL VDDP lf
* bias, master ring and slave line; the strobe reaches conv through its own drivers, so that conv's
* edges do not follow the strobe's source
Xdqsbuf DQSP DQSN DQSPI DQSNI VDDK VSS dqs_buf
Xvco VCTRL PSEL B0 B1 SB0 SB1 DQSPI DQSNI VHOLD TAPP TAPN SOUTP SOUTN SREFP SREFN VBP VPRE VDDA VSS vcocore
* the ring's taps carry two d2s, as every ring stage carries two d2s inputs
Xd2sck TAPP TAPN CK VDDK VSS d2s
Xd2sdiv TAPP TAPN CKDIV VDDK VSS d2s
* DQS90 - DQSREF is the quarter period: both paths share conv and have equal d2s
Xd2sdqs SOUTP SOUTN DQS90 VDDK VSS d2s
Xd2sref SREFP SREFN DQSREF VDDK VSS d2s
Xdiv CKDIV NSEL2 NSEL1 NSEL0 FB VDDD VSS divider
* Track/hold of the master's load bias VBP, never the filter node (design review R6).
Xth VBP REF TH_EN VHOLD VDDT VSS th

* Wire loads of the undrawn routing: 10 fF between neighbouring blocks, 20 fF across the macro
* (about 200 um at 0.1 fF/um).
* VCTRL takes 50 fF to VSS besides its capacitors to VDD (design review R12 took 30-60 fF).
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
* th to the slave's edge of vcocore
Cw_vhold VHOLD VSS 40f
Cw_dqspi DQSPI VSS 10f
Cw_dqsni DQSNI VSS 10f
* No wire load on SOUTP/SOUTN and SREFP/SREFN, nor on TAPP/TAPN: vcocore's own loads on those nets
* hold the wire to these d2s. With 10 fF more here the slave read 105 % of T/4 in the loop against
* 100.8 % on the slave bench.
* Output pins: CK to the controller's clock tree, DQS90 and DQSREF to the strobe pads' drivers.
Cw_ck CK VSS 50f
Cw_dqs90 DQS90 VSS 50f
Cw_dqsref DQSREF VSS 50f
.ends kintrak
