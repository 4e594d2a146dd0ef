* divider: the feedback divider of kintrak, CK -> FB (N = NSEL + 4 = 4..8).
* tspc (divide-by-2/3 TSPC prescaler) + divn (program and swallow counters of kit cells).
* Ports: CKIN  CMOS CK from the divider-feed d2s buffer (rail to rail)
*        NSEL2 NSEL1 NSEL0  N - 4 from the logic, read by divn only at its terminal count (R5)
*        FB    divided clock to the pfd (one rising edge every N CKIN periods)
* Until the block is drawn, each inter-cell net carries its estimated wire capacitance (plain C).
.subckt divider CKIN NSEL2 NSEL1 NSEL0 FB VDD VSS
xpre CKIN MC CKP VDD VSS tspc
xcnt CKP NSEL2 NSEL1 NSEL0 MC FB VDD VSS divn
* CKP, tspc OUT to the five flip-flop clocks of divn: about 60 um of met1/met2 at about 0.15 fF/um
cwckp CKP VSS 10f
* MC, divn swallow flop to the tspc MC inverter: about 30 um at about 0.15 fF/um
cwmc MC VSS 5f
.ends divider
