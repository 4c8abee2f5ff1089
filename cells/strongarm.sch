v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {strongarm - StrongARM comparator of the duty detector, with input swapping so that its offset cancels over a pair of decisions
Topology: a swap stage and a StrongARM latch. The swap stage is four hv transmission gates (MTA..MTD: NMOS gate on ls or lsb, PMOS gate on the other, PMOS wells on vcc): swap = 0 connects ap to inp and an to inn, swap = 1 ap to inn and an to inp; ls/lsb come from a cross-coupled hv level shifter on vcc (ML1..ML4, after the lv inverter MI1 MI2). The StrongARM on vdd: clocked tail M0 (lv), hv input pair M1 M2, lv cross-coupled pairs M3 M4 (NMOS) and M5 M6 (PMOS), lv reset PMOS M7..M10 on o1 o2 di1 di2 while clk is low. o1 and o2 each drive one equal lv inverter (MB1, MB2) into a NOR SR latch (MSA*, MSB*) that holds dec while clk is low. dec = 1 when inp > inn at the rising edge of clk, so dec = 1 means ap > an with swap = 0 and an > ap with swap = 1; dcc_det wires it so that dec = 1 with swap = 0 means the duty (p side high) is above 50 %.
Operating point: the inputs come from dcc_lpf's divider at 0.763 x the output level of dcc_lim (the detector's limiter), 1.02 V at tt, 0.95 V at ss_hot, 0.87 V at ss_cold, 1.13 V at ff_cold as benches/strongarm_tran.py sets them (benches/dcc.py with the present bias_gen gives 1.02 / 0.93 / 0.86 / 1.13 V; at 0.7 x the carve pins' level, before dcc_lim, they were 1.02 / 0.91 / 1.11 V at tt / ss_cold / ff_cold); the input pair's drains start at vdd, so it integrates in saturation. No static current but leakage: the level shifter is cross-coupled, the core draws only while it switches. Ratings: every terminal of an hv device is within 0 .. vcc (2.625 V at ff_cold, hv rating 3.3 V); every lv device sits on vdd nodes only (1.26 V at ff_cold, rating 1.2 V nominal + 5 %): the tail M0 drain stays below the inputs minus a threshold, the latch and reset devices between vss and vdd. The input pair is hv because its gates are reached through transmission gates whose gates swing to vcc (a probe at tt saw kicks of up to 0.25 V on inp and inn at clk edges). No HBT, so no VCE or VBC.
Sizes and reasons: M1 M2 hv 4 / 0.6 um: about 10 fF of gate beside the filter's 300 fF, and a pair offset (hv NMOS delvto 7 mV um / sqrt(W L): 4.5 mV per device) that the swap cancels; M0 lv 4 / 0.13 um, a tail well above the pair's current; M3 M4 lv NMOS and M5 M6 lv PMOS 2 / 0.5 um: the latch sets most of the offset (lv delvto 3.9 and 2.2 mV um / sqrt(W L): 3.9 and 2.2 mV per device at 2 / 0.5 um, against 10.8 mV at 1 / 0.13 um, where a mismatch sample went beyond the +-30 mV range of the bench); M7..M10 lv PMOS 0.5 / 0.13 um: reset of 2 to 5 fF nodes within 1 ns. Transmission gates hv NMOS 1 / 0.45 um and PMOS 2 / 0.45 um: small, since their junctions at inp and inn change sides with every swap and carry charge across the filter's output. Level shifter: pull-downs ML1 ML2 hv NMOS 4 / 0.45 um (only 1.14 to 1.26 V of gate drive), pull-ups ML3 ML4 hv PMOS 0.6 / 0.45 um (docs/failures/dcc-level-shifter-sizing.md). MB1 MB2 lv 0.5 / 1 um and the NOR latch (NMOS 0.5 um, PMOS 1.5 um, l 0.13 um): the latch nodes see one equal load whatever the latch holds (docs/failures/dcc-strongarm-sr-latch-load.md).
Wire estimates (wire capacitor): 2 fF on inp, inn, dec; 1 fF on di1, di2, o1, o2, tail, decb, s1, s2, ls, lsb.
Bench benches/strongarm_tran.py (dcc_det's two dcc_lpf into two strongarm, wired as spice/dcc_det.spice; both filters fed at the limiters' output level through 300 ohm, the output resistance of dcc_lim's followers, with a +-40 mV differential ramp over 40 pairs of decisions in the logic's timing; thresholds referred to the limiters' outputs, resolution 2 mV a pair, so +-1 mV; the kit's MOS mismatch only), schematic, rerun at the four corners (tt with seeds 1 to 5, the others with seeds 1 and 2); offsets (the part that the swap cancels) and residuals (the part that it leaves) in mV, I / Q:
  tt: no mismatch 0.1 / 0.1, residual -1.1 / -1.1; seed 1 0.1 / 25.1, residual 0.9 / -0.1; seed 2 -8.9 / -11.9, residual -0.1 / 2.9; seed 3 -6.9 / 1.1, residual -0.1 / 1.9; seed 4 0.1 / -13.9, residual -1.1 / 0.9; seed 5 -7.9 / -0.9, residual 0.9 / -2.1
  ss_hot: no mismatch 0.1 / 0.1, residual -1.1 / -1.1; seed 1 2.1 / 23.1, residual 0.9 / -0.1; seed 2 -8.9 / -9.9, residual -0.1 / 2.9
  ss_cold: no mismatch 0.1 / 0.1, residual -1.1 / -1.1; seed 1 3.1 / 19.1, residual -0.1 / -0.1; seed 2 -8.9 / -9.9, residual -0.1 / 0.9
  ff_cold: no mismatch 0.1 / 0.1, residual -1.1 / -1.1; seed 1 -0.9 / 28.1, residual 1.9 / 0.9; seed 2 -8.9 / -13.9, residual -0.1 / 4.9
  ss_cold and ff_cold gave the figures quoted here before to the digit; the tt and ss_hot figures quoted before came from an earlier deck (before dcc_lim: fed at 0.7 x the carve pins' level, thresholds referred to the pins) and are replaced by these. In benches/dcc.py's five samples at tt (all of the kit's mismatch, resistors and HBT included; run build/work/dcc/lim3_mm) the offsets span -16.9 to 21.1 mV and the residuals -4.1 to 1.9 mV, 0.26 % of duty at most at the 15.5 mV per % of the limiters' outputs (not rerun here).
Decision time (dcc_clk at 50 % to dec at 50 %, the decisions that changed dec, mean / longest over the runs of each corner above): tt 0.71 to 0.75 / 1.58 ns; ss_hot 1.11 to 1.18 / 3.16 ns (seed 2); ss_cold 1.52 to 1.56 / 2.46 ns; ff_cold 0.49 to 0.52 / 0.90 ns; the logic reads dec 6.4 ns after the rising edge; 40 to 47 CPU s a run. Over the 15 runs the offsets reach 28 mV and the residuals stay within 5 mV (ff_cold seed 2, Q: 4.9 mV), 0.35 % of duty at the detector gain that benches/dcc.py measures at the limiters' outputs at ff_cold (14.0 to 14.1 mV per %: signoff sim of the dcc bench at ff_cold, --samples 0, schematic); without mismatch the offset is 0.1 mV and the residual -1.1 mV. Noise: not simulated (ngspice's transient is noiseless); the estimate of strongarm_tran.noise_mv, kT/C of the filter's output capacitors plus the input pair's thermal noise on 10 fF drain nodes, is 0.67 / 0.70 / 0.78 mV rms at the comparator's input (0 C / 27 C / 100 C, as the bench prints it), 0.88 / 0.92 / 1.03 mV referred to the limiters' outputs (over dcc_lpf's DC gain of 0.762).} -400 -1500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=ap}
C {ipin.sym} -400 -850 0 0 {name=p2 lab=an}
C {ipin.sym} -400 -800 0 0 {name=p3 lab=swap}
C {ipin.sym} -400 -750 0 0 {name=p4 lab=clk}
C {opin.sym} -400 -700 0 0 {name=p5 lab=dec}
C {iopin.sym} -400 -650 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 -600 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -550 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=swb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=swap}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=swap}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=swb}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=ML1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=lsb}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=swap}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=ML2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=ls}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=swb}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=ML3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ls}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=lsb}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=ML4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=lsb}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=ls}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MTAN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=lsb}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=ap}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MTAP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=ap}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=ls}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MTBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=lsb}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=an}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MTBP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=an}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=ls}
C {lab_pin.sym} 1820 30 0 0 {name=l39 lab=inn}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MTCN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l41 lab=inn}
C {lab_pin.sym} -20 300 0 0 {name=l42 lab=ls}
C {lab_pin.sym} 20 330 0 0 {name=l43 lab=ap}
C {lab_pin.sym} 20 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=MTCP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l45 lab=ap}
C {lab_pin.sym} 180 300 0 0 {name=l46 lab=lsb}
C {lab_pin.sym} 220 330 0 0 {name=l47 lab=inn}
C {lab_pin.sym} 220 300 0 0 {name=l48 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MTDN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l49 lab=inp}
C {lab_pin.sym} 380 300 0 0 {name=l50 lab=ls}
C {lab_pin.sym} 420 330 0 0 {name=l51 lab=an}
C {lab_pin.sym} 420 300 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MTDP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l53 lab=an}
C {lab_pin.sym} 580 300 0 0 {name=l54 lab=lsb}
C {lab_pin.sym} 620 330 0 0 {name=l55 lab=inp}
C {lab_pin.sym} 620 300 0 0 {name=l56 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 780 300 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 820 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M1 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l61 lab=di1}
C {lab_pin.sym} 980 300 0 0 {name=l62 lab=inp}
C {lab_pin.sym} 1020 330 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 1020 300 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l65 lab=di2}
C {lab_pin.sym} 1180 300 0 0 {name=l66 lab=inn}
C {lab_pin.sym} 1220 330 0 0 {name=l67 lab=tail}
C {lab_pin.sym} 1220 300 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l69 lab=o1}
C {lab_pin.sym} 1380 300 0 0 {name=l70 lab=o2}
C {lab_pin.sym} 1420 330 0 0 {name=l71 lab=di1}
C {lab_pin.sym} 1420 300 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l73 lab=o2}
C {lab_pin.sym} 1580 300 0 0 {name=l74 lab=o1}
C {lab_pin.sym} 1620 330 0 0 {name=l75 lab=di2}
C {lab_pin.sym} 1620 300 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l78 lab=o2}
C {lab_pin.sym} 1820 330 0 0 {name=l79 lab=o1}
C {lab_pin.sym} 1820 300 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l82 lab=o1}
C {lab_pin.sym} 20 630 0 0 {name=l83 lab=o2}
C {lab_pin.sym} 20 600 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 220 630 0 0 {name=l87 lab=o1}
C {lab_pin.sym} 220 600 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 420 630 0 0 {name=l91 lab=o2}
C {lab_pin.sym} 420 600 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 620 630 0 0 {name=l95 lab=di1}
C {lab_pin.sym} 620 600 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 820 630 0 0 {name=l99 lab=di2}
C {lab_pin.sym} 820 600 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l101 lab=s1}
C {lab_pin.sym} 980 600 0 0 {name=l102 lab=o1}
C {lab_pin.sym} 1020 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l106 lab=o1}
C {lab_pin.sym} 1220 630 0 0 {name=l107 lab=s1}
C {lab_pin.sym} 1220 600 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l109 lab=s2}
C {lab_pin.sym} 1380 600 0 0 {name=l110 lab=o2}
C {lab_pin.sym} 1420 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l114 lab=o2}
C {lab_pin.sym} 1620 630 0 0 {name=l115 lab=s2}
C {lab_pin.sym} 1620 600 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MSA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l117 lab=dec}
C {lab_pin.sym} 1780 600 0 0 {name=l118 lab=s2}
C {lab_pin.sym} 1820 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MSA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l121 lab=dec}
C {lab_pin.sym} -20 900 0 0 {name=l122 lab=decb}
C {lab_pin.sym} 20 930 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MSA3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l125 lab=spa}
C {lab_pin.sym} 180 900 0 0 {name=l126 lab=s2}
C {lab_pin.sym} 220 930 0 0 {name=l127 lab=dec}
C {lab_pin.sym} 220 900 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MSA4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l130 lab=decb}
C {lab_pin.sym} 420 930 0 0 {name=l131 lab=spa}
C {lab_pin.sym} 420 900 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MSB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l133 lab=decb}
C {lab_pin.sym} 580 900 0 0 {name=l134 lab=s1}
C {lab_pin.sym} 620 930 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MSB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l137 lab=decb}
C {lab_pin.sym} 780 900 0 0 {name=l138 lab=dec}
C {lab_pin.sym} 820 930 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MSB3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l141 lab=spb}
C {lab_pin.sym} 980 900 0 0 {name=l142 lab=s1}
C {lab_pin.sym} 1020 930 0 0 {name=l143 lab=decb}
C {lab_pin.sym} 1020 900 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MSB4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l146 lab=dec}
C {lab_pin.sym} 1220 930 0 0 {name=l147 lab=spb}
C {lab_pin.sym} 1220 900 0 0 {name=l148 lab=vdd}
C {capa.sym} 1400 900 0 0 {name=CWINP value=2f m=1}
C {lab_pin.sym} 1400 870 0 0 {name=l149 lab=inp}
C {lab_pin.sym} 1400 930 0 0 {name=l150 lab=vss}
C {capa.sym} 1600 900 0 0 {name=CWINN value=2f m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l151 lab=inn}
C {lab_pin.sym} 1600 930 0 0 {name=l152 lab=vss}
C {capa.sym} 1800 900 0 0 {name=CWDI1 value=1f m=1}
C {lab_pin.sym} 1800 870 0 0 {name=l153 lab=di1}
C {lab_pin.sym} 1800 930 0 0 {name=l154 lab=vss}
C {capa.sym} 0 1200 0 0 {name=CWDI2 value=1f m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l155 lab=di2}
C {lab_pin.sym} 0 1230 0 0 {name=l156 lab=vss}
C {capa.sym} 200 1200 0 0 {name=CWO1 value=1f m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l157 lab=o1}
C {lab_pin.sym} 200 1230 0 0 {name=l158 lab=vss}
C {capa.sym} 400 1200 0 0 {name=CWO2 value=1f m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l159 lab=o2}
C {lab_pin.sym} 400 1230 0 0 {name=l160 lab=vss}
C {capa.sym} 600 1200 0 0 {name=CWTAIL value=1f m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l161 lab=tail}
C {lab_pin.sym} 600 1230 0 0 {name=l162 lab=vss}
C {capa.sym} 800 1200 0 0 {name=CWDEC value=2f m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l163 lab=dec}
C {lab_pin.sym} 800 1230 0 0 {name=l164 lab=vss}
C {capa.sym} 1000 1200 0 0 {name=CWDECB value=1f m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l165 lab=decb}
C {lab_pin.sym} 1000 1230 0 0 {name=l166 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=CWS1 value=1f m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l167 lab=s1}
C {lab_pin.sym} 1200 1230 0 0 {name=l168 lab=vss}
C {capa.sym} 1400 1200 0 0 {name=CWS2 value=1f m=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l169 lab=s2}
C {lab_pin.sym} 1400 1230 0 0 {name=l170 lab=vss}
C {capa.sym} 1600 1200 0 0 {name=CWLS value=1f m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l171 lab=ls}
C {lab_pin.sym} 1600 1230 0 0 {name=l172 lab=vss}
C {capa.sym} 1800 1200 0 0 {name=CWLSB value=1f m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l173 lab=lsb}
C {lab_pin.sym} 1800 1230 0 0 {name=l174 lab=vss}
