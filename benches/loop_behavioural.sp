kintrak behavioural loop: 800 MHz from 100 MHz, N = 8, type-II charge-pump PLL
* The plan's loop ("Loop plan" of the architecture): Icp 20 uA, R 5.4 kOhm, C1 28 pF, C2 2.2 pF,
* both capacitors to VDD; a ring of Kvco 2 GHz/V whose frequency falls as Vctrl rises; UP lowers
* Vctrl. Detector: two reset flip-flops with a 150 ps reset delay. The ring starts 2 % slow with
* Vctrl at the plan's 800 MHz point + 10 mV, so the run shows a short acquisition and then lock.
.param fref = 100e6
.param ndiv = 8
.param icp = 20u
.param rz = 5.4k
.param c1 = 28p
.param c2 = 2.2p
.param kvco = 2e9
.param vc800 = 0.95
.param vdd = 1.8

VDD vdd 0 {vdd}
VREF ref 0 pulse(0 {vdd} 1n 20p 20p {0.5/fref-20p} {1/fref})

* Detector: REF and FB to digital, two D flip-flops with D = 1, reset by UP & DN after 150 ps.
AREFD [ref fba] [refd fbd] adc
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
AONE one_d pullup
.model pullup d_pullup
AUP one_d refd null rst upd upbd dff
ADN one_d fbd null rst dnd dnbd dff
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
AAND [upd dnd] rstn and2
.model and2 d_and(rise_delay=150p fall_delay=10p)
ARST rstn rst buf
.model buf d_buffer(rise_delay=1p fall_delay=1p)
ADA [upd dnd] [upa dna] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=5p t_fall=5p)

* Pump: UP sinks Icp from VCTRL, DN sources Icp into it.
GPUMP vctrl 0 cur={icp*(v(upa)-v(dna))}
* Filter: R + C1 in series and C2, both from VCTRL to VDD.
RZ vctrl nz {rz}
CC1 nz vdd {c1} ic={vc800+0.01-vdd}
CC2 vctrl vdd {c2} ic={vc800+0.01-vdd}

* Ring: a controlled oscillator, f = 800 MHz + Kvco (vc800 - Vctrl), and the divide-by-N.
AVCO vctrl ckd vco
.model vco d_osc(cntl_array=[0.6 1.2] freq_array=[{800e6+kvco*(vc800-0.6)} {800e6-kvco*(1.2-vc800)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
ADIV ckd fbd_n div
.model div d_fdiv(div_factor={ndiv} high_cycles={ndiv/2} i_count=0 rise_delay=1p fall_delay=1p)
ADB [fbd_n ckd] [fba cka] dacfb
.model dacfb dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)

.option method=trap
.tran 10p 3u uic

* Lock: FB to REF skew at ten REF edges over the last microsecond (REF rises at 1 ns + k x 10 ns).
.meas tran e1 TRIG v(ref) VAL={vdd/2} TD=2.0u RISE=1 TARG v(fba) VAL={vdd/2} TD=1.995u RISE=1
.meas tran e2 TRIG v(ref) VAL={vdd/2} TD=2.1u RISE=1 TARG v(fba) VAL={vdd/2} TD=2.095u RISE=1
.meas tran e3 TRIG v(ref) VAL={vdd/2} TD=2.2u RISE=1 TARG v(fba) VAL={vdd/2} TD=2.195u RISE=1
.meas tran e4 TRIG v(ref) VAL={vdd/2} TD=2.3u RISE=1 TARG v(fba) VAL={vdd/2} TD=2.295u RISE=1
.meas tran e5 TRIG v(ref) VAL={vdd/2} TD=2.4u RISE=1 TARG v(fba) VAL={vdd/2} TD=2.395u RISE=1
.meas tran e6 TRIG v(ref) VAL={vdd/2} TD=2.5u RISE=1 TARG v(fba) VAL={vdd/2} TD=2.495u RISE=1
.meas tran e7 TRIG v(ref) VAL={vdd/2} TD=2.6u RISE=1 TARG v(fba) VAL={vdd/2} TD=2.595u RISE=1
.meas tran e8 TRIG v(ref) VAL={vdd/2} TD=2.7u RISE=1 TARG v(fba) VAL={vdd/2} TD=2.695u RISE=1
.meas tran e9 TRIG v(ref) VAL={vdd/2} TD=2.8u RISE=1 TARG v(fba) VAL={vdd/2} TD=2.795u RISE=1
.meas tran e10 TRIG v(ref) VAL={vdd/2} TD=2.9u RISE=1 TARG v(fba) VAL={vdd/2} TD=2.895u RISE=1
.meas tran behav_phase_error_ps param='1e12*max(max(max(max(abs(e1),abs(e2)),max(abs(e3),abs(e4))),max(max(abs(e5),abs(e6)),max(abs(e7),abs(e8)))),max(abs(e9),abs(e10)))'
* Frequency: 800 CK periods over the last microsecond.
.meas tran tck0 WHEN v(cka)={vdd/2} RISE=1 TD=1.9u
.meas tran tck1 WHEN v(cka)={vdd/2} RISE=801 TD=1.9u
.meas tran behav_freq_error_ppm param='1e6*abs(800/(tck1-tck0)/800e6-1)'
.meas tran behav_vctrl AVG v(vctrl) FROM=2u TO=3u
.end
