v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias_gen: mirrors the 50 uA reference (into iref) onto the three tail-bias lines vb_clk, vb_dat, vb_drv.
Topology: the reference is one tail unit (QR, npn13G2v Nx=1 El=1 over RR, a 2 kohm rppd), diode-connected through a beta helper QF (npn13G2v El=5, collector on vcq, vcc through the enable switch MPS),
whose emitter node vbm feeds the three lines through 5.4 ohm rppd isolation resistors RC, RT, RV, vb_clk and vb_dat decoupled by a 15 x 15 um MIM each (CDC, CDT, 0.34 pF), vb_drv by a 45 x 45 um MIM (CDV, 4.05 pF); QR's base sits behind RB (52.5 kohm rppd).
Any tail of N units (npn13G2v m=N over 2 kohm / N) on a line then carries N x 50 uA: same device, same emitter resistor, same VBE. The loop (QR into iref, QF back to QR's base) is compensated by CC
(10 x 10 um MIM, 150 fF) behind the zero resistor RZ (3.3 kohm rppd) on iref, and by the bleed R0 (1.35 kohm rppd, 0.57 mA) that holds QF's output pole above the loop's crossover.
Figures (benches/bias_gen_ac.py and benches/bias_gen_op.py, this schematic netlist, lines loaded with the tail units of qc_tx as they are with every switched line on: 502 on vb_clk, 418 on vb_dat, 494 on vb_drv
(the latches and selectors at 8 units each, cml_divrst's 18), and the lines' capacitance outside this cell), tt / ss_hot / ss_cold / ff_cold:
  loop (AC bench, opened at the vbm end of RB): phase margin 56.1 / 65.2 / 60.6 / 53.1 deg, unity gain at 220 / 148 / 192 / 283 MHz, loop gain at 1 MHz 42.7 / 29.0 / 39.2 / 48.8 dB
  (61.5 / 69.3 / 65.8 / 58.9 deg at 239 / 162 / 209 / 306 MHz with CDV at 15 x 15 um);
  peaking of an AC current into iref on the worst line 1.23 / 0.00 / 0.66 / 1.93 dB (the former cell at these loads: 55 to 64 deg at 88 to 154 MHz);
  mirror error of a 20-unit test tail, clk / dat / drv: -0.00, +0.02, -0.00; -1.03, -0.98, -1.03; -0.02, +0.02, -0.01; -0.09, -0.08, -0.08 %;
  vbm 0.864 / 0.807 / 0.908 / 0.875 V, cell supply 0.73 / 0.80 / 0.74 / 0.76 mA (0.41 to 0.51 mA before R0's bleed was doubled); VCE of QR, QF at most 1.60 / 1.52 / 1.64 / 1.73 V;
  start-up (the bench's supplies and en from 0 over 0.5 ns): every test tail within 1 % of its final current from 6.67 / 6.41 / 6.02 / 5.74 ns after the start of the ramp (5.64 / 5.96 / 5.37 / 4.91 ns with CDV
  at 15 x 15 um, 8.7 / 10.7 / 11.4 / 7.1 ns for the former cell), the largest tail current after 2 ns 36.8 / 0.6 / 7.3 / 79.9 % above its final value (28.6 / 0.3 / 0.5 / 38.7 % with CDV at 15 x 15 um: the lines' start-up overshoot, before they settle);
  the lines under every dummy tail's collector pumping (100 mV dips every 100 ps, all in phase): ripple clk / dat / drv 43, 41, 19 mV at tt (41 to 45, 18 to 20 mV at the four corners; drv 29 mV with CDV at 15 x 15 um; 26, 17, 22 mV with 1.35 pF MIMs and the former counts), mean shift under 0.01 mV;
  en low: lines 0.027 / 0.034 / 0.027 / 0.022 V, test tails off, iref 0.80 / 0.74 / 0.83 / 0.81 V;
  inner VBC (VBIC's vbc) from 0.9 us to the end against the tail-unit limit: at most 0.49 / 0.43 / 0.44 / 0.54 V (the sense unit QS, saturated once started) against 0.57 / 0.45 / 0.62 / 0.61 V; QR, QF, QDI reverse or near 0;
  CPU per run: AC about 1 s, operating point and start-up 169 / 159 / 176 / 182 s.
  The lines' 2 % settling (a scratch start-up bench under build/work on these loads, dummy tails with fixed collectors, 5 ps step, against their value at 25 ns): 3.97 / 5.03 / 4.71 / 3.45 ns with RB at 33.5 kohm (5.2 / - / 7.4 / - ns for the former cell);
  in the lane they wait for ffe_driver's start-up load (benches/power_up.py, docs/failures/lane-driver-start-load.md, docs/failures/bias-gen-start-handover.md).
Start-up (benches/bias_gen_op.py: vcc, vdd and en ramp from 0 in 0.5 ns, all nodes at 0 V): a latch holds sg high from the ramp (MG precharges it while env is low, CK couples the supply ramp, the keeper MK holds it;
MPI MNI make sgb, MPI2 MNI2 make sgc = sg buffered). While sg is high, MIV (hv NMOS follower from vcq, 40 um) charges vbm and the lines, MPJ2 (hv PMOS, from vcc through MPJ1 on enb) injects into iref, and QDI
(an npn13G2v El=1 diode from iref to xdc, switched to vbm by MSW on sgc) holds iref one VBE above vbm, so that QF takes over at about its steady current when the start-up ends: without it iref lagged the lines
and they sagged on R0 until iref caught up (docs/failures/bias-gen-start-handover.md). QS (npn13G2v Nx=8, base on vbm) pulls sg down once its collector current passes the keeper's, about 0.15 to 0.2 V below
vbm's final value; MCS keeps QS's VCE under 1.9 V, MQS in QS's emitter opens as sg falls. sgb rising turns MPJ2 off and sgc falling opens MSW one strong inverter later, so iref is never left with QDI on and
MPJ2 off. Then sg rests near 0.4 V (QS's base-collector junction): MIV, MPJ2, MK, MQS, MSW are off, and the start-up takes 86 / 60 / 122 / 144 nA in all from iref and vbm once started
(at most 8.0 / 5.4 / 6.9 / 10.2 mA while it lasts). Highest VCE over the start-up, QR / QF / QS: 1.69, 1.64, 1.77; 1.52, 1.57, 1.61; 1.73, 1.46, 1.64; 1.77, 1.78, 1.91 V (npn13G2v rating 2.2 V).
Enable: en is a 1.2 V CMOS input; MLS (hv NMOS, 10 um, drives MPS's gate) with the weak hv PMOS load MPU makes enb = not en at vcc level, MNE MPE make env = en at vcc level. en low opens MPS (QF's collector) and MPJ1
(the iref injector's supply), and MSM pulls vbm and through the line resistors every line to vss: every tail is off, and the reference flows through QF's base-emitter and QDI into MSM, so iref sits one VBE above vss, bounded.
Sizes and reasons: QR, RR the tail unit (50 uA, 0.1 V across 2 kohm); RB rppd 0.5 x 102 um: the drop of QR's base current that cancels QF's base current (below); QF El=5: 0.7 to 0.8 mA in steady state, within the
0.5 mA per um of emitter of npn13G2v at rest; R0 rppd 1 x 5 um: the bleed for QF's pole; CC 10 x 10 um with RZ rppd 0.5 x 6 um: the crossover and the zero that gives the margin;
RC, RT, RV rppd 60 x 1 um (heads 1.1 ohm): under 1 mV of drop; CDC, CDT 15 x 15 um: against the tails' base-current steps at the cost of the ripple above (1.35 pF per line took the loop to 55 deg at half the crossover); CDV 45 x 45 um: ffe_driver's tail bases
draw a current that follows the data (43 to 74 uA, ss_hot), and with 0.34 pF vb_drv moved 3.3 mV with it and took the near end's deemph_min to -0.106 dB at ss_hot; 4.05 pF gives -0.088 dB for 5 deg of
margin (docs/failures/nearend-deemph-min-bias-line.md);
MPS hv PMOS 150 um (25 fingers): QF's collector at up to 5 mA while the lines start; MIV 40 um (8 fingers); MPJ1 MPJ2 4 um; QDI npn13G2v El=1 with MSW 10 um: QDI's VBE at MPJ2's current near QF's at its steady current;
MNI 2 um, MPI 8 um, MNI2 20 um, MPI2 4 um: sgb and sgc switch within about 0.2 ns of the trip; QS Nx=8 with MK 0.3 / 2 um: the trip point; MCS, MQS 10 um; MG 4 um: sg to vcc within the ramp.
Mirror error: what sets it. QF's base current is taken from iref (the lines' base current, 0.1 to 0.3 mA, and R0's 0.57 mA, over QF's beta); RB carries QR's base current, and its drop raises vbm by as much.
Both scale as 1/beta; RB was sized at 52.5 kohm for the doubled bleed and the new line counts (33.5 kohm left -0.9 / -3.3 / -1.3 % at tt / ss_hot / ss_cold, 40 kohm -0.6 / -2.5 / -0.9 / -0.3 %); ss_hot keeps -1.0 %.
History: a first version with replica loops and 1 to 4 pF compensation took tens of ns to start (docs/failures/bias-slow-start.md); the plain beta helper that followed settled in 7.6 to 25.4 ns with 14 to 146 %
overshoot, its loop peaking 3.4 to 8.9 dB (docs/failures/bias-loop-margin.md); the start-up with MI through QDI into iref and a 338 fF CC settled in 5.2 to 7.4 ns on these loads (docs/failures/bias-gen-start-handover.md).
Not rerun with RB at 52.5 kohm: the lane runs of benches/power_up.py and benches/lane.py quoted elsewhere, made with RB at 33.5 kohm, but two power-up runs named there.
Wire estimates (wire capacitor): 20 fF on iref and vbm, 5 fF on each line inside the cell (the line's route across the macro, 300 um, is counted once, in qc_tx: 30 fF a line), 10 fF on vcq, 2 fF on
enb, env, sg, sgb, sgc and vj, 1 fF on xdc.} -400 -2400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -350 0 0 {name=p2 lab=en}
C {opin.sym} -400 -300 0 0 {name=p3 lab=vb_clk}
C {opin.sym} -400 -250 0 0 {name=p4 lab=vb_dat}
C {opin.sym} -400 -200 0 0 {name=p5 lab=vb_drv}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 -100 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 0 0 0 0 {name=QR model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=er}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RR w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=er}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB w=0.5e-6 l=102e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=vbm}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=qb}
C {sg13g2_pr/npn13G2v.sym} 600 0 0 0 {name=QF model=npn13G2v spiceprefix=X Nx=1 El=5}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vcq}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vbm}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R0 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vbm}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 lab=izc}
C {lab_pin.sym} 1000 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RC w=60e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=vbm}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=vb_clk}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RT w=60e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l19 lab=vbm}
C {lab_pin.sym} 1400 30 0 0 {name=l20 lab=vb_dat}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RV w=60e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l21 lab=vbm}
C {lab_pin.sym} 0 330 0 0 {name=l22 lab=vb_drv}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CDC model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l23 lab=vb_clk}
C {lab_pin.sym} 200 330 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CDT model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l25 lab=vb_dat}
C {lab_pin.sym} 400 330 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CDV model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l27 lab=vb_drv}
C {lab_pin.sym} 600 330 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MLS l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=en}
C {lab_pin.sym} 820 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MPU l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1020 330 0 0 {name=l35 lab=enb}
C {lab_pin.sym} 1020 300 0 0 {name=l36 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MPS l=0.45u w=150u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=vcq}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MSM l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l41 lab=vbm}
C {lab_pin.sym} 1380 300 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 1420 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=env}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 20 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MPE l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l49 lab=vcc}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=enb}
C {lab_pin.sym} 220 630 0 0 {name=l51 lab=env}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MG l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=env}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=sg}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CK model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l57 lab=vcc}
C {lab_pin.sym} 600 630 0 0 {name=l58 lab=sg}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MNI l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l59 lab=sgb}
C {lab_pin.sym} 780 600 0 0 {name=l60 lab=sg}
C {lab_pin.sym} 820 630 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MPI l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l63 lab=vcc}
C {lab_pin.sym} 980 600 0 0 {name=l64 lab=sg}
C {lab_pin.sym} 1020 630 0 0 {name=l65 lab=sgb}
C {lab_pin.sym} 1020 600 0 0 {name=l66 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MK l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l67 lab=vcc}
C {lab_pin.sym} 1180 600 0 0 {name=l68 lab=sgb}
C {lab_pin.sym} 1220 630 0 0 {name=l69 lab=sg}
C {lab_pin.sym} 1220 600 0 0 {name=l70 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 900 0 0 {name=MIV l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l79 lab=vcq}
C {lab_pin.sym} 180 900 0 0 {name=l80 lab=sg}
C {lab_pin.sym} 220 930 0 0 {name=l81 lab=vbm}
C {lab_pin.sym} 220 900 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MCS l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l83 lab=sg}
C {lab_pin.sym} 380 900 0 0 {name=l84 lab=vcc}
C {lab_pin.sym} 420 930 0 0 {name=l85 lab=qsc}
C {lab_pin.sym} 420 900 0 0 {name=l86 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 600 900 0 0 {name=QS model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 620 870 0 0 {name=l87 lab=qsc}
C {lab_pin.sym} 580 900 0 0 {name=l88 lab=vbm}
C {lab_pin.sym} 620 930 0 0 {name=l89 lab=es}
C {lab_pin.sym} 620 900 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MQS l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l91 lab=es}
C {lab_pin.sym} 780 900 0 0 {name=l92 lab=sg}
C {lab_pin.sym} 820 930 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l94 lab=vss}
C {capa.sym} 1000 900 0 0 {name=CI value=20f m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l95 lab=iref}
C {lab_pin.sym} 1000 930 0 0 {name=l96 lab=vss}
C {capa.sym} 1200 900 0 0 {name=CM value=20f m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l97 lab=vbm}
C {lab_pin.sym} 1200 930 0 0 {name=l98 lab=vss}
C {capa.sym} 1400 900 0 0 {name=CWC value=5f m=1}
C {lab_pin.sym} 1400 870 0 0 {name=l99 lab=vb_clk}
C {lab_pin.sym} 1400 930 0 0 {name=l100 lab=vss}
C {capa.sym} 0 1200 0 0 {name=CWT value=5f m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l101 lab=vb_dat}
C {lab_pin.sym} 0 1230 0 0 {name=l102 lab=vss}
C {capa.sym} 200 1200 0 0 {name=CWV value=5f m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l103 lab=vb_drv}
C {lab_pin.sym} 200 1230 0 0 {name=l104 lab=vss}
C {capa.sym} 400 1200 0 0 {name=CVQ value=10f m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l105 lab=vcq}
C {lab_pin.sym} 400 1230 0 0 {name=l106 lab=vss}
C {capa.sym} 600 1200 0 0 {name=CE value=2f m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l107 lab=enb}
C {lab_pin.sym} 600 1230 0 0 {name=l108 lab=vss}
C {capa.sym} 800 1200 0 0 {name=CEV value=2f m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l109 lab=env}
C {lab_pin.sym} 800 1230 0 0 {name=l110 lab=vss}
C {capa.sym} 1000 1200 0 0 {name=CSG value=2f m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l111 lab=sg}
C {lab_pin.sym} 1000 1230 0 0 {name=l112 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=CSB value=2f m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l113 lab=sgb}
C {lab_pin.sym} 1200 1230 0 0 {name=l114 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RZ w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=ln1 lab=iref}
C {lab_pin.sym} 0 1530 0 0 {name=ln2 lab=izc}
C {sg13g2_pr/npn13G2v.sym} 200 1500 0 0 {name=QDI model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 220 1470 0 0 {name=ln4 lab=iref}
C {lab_pin.sym} 180 1500 0 0 {name=ln5 lab=iref}
C {lab_pin.sym} 220 1530 0 0 {name=ln6 lab=xdc}
C {lab_pin.sym} 220 1500 0 0 {name=ln7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MSW l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=ln9 lab=xdc}
C {lab_pin.sym} 380 1500 0 0 {name=ln10 lab=sgc}
C {lab_pin.sym} 420 1530 0 0 {name=ln11 lab=vbm}
C {lab_pin.sym} 420 1500 0 0 {name=ln12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=MNI2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=ln14 lab=sgc}
C {lab_pin.sym} 580 1500 0 0 {name=ln15 lab=sgb}
C {lab_pin.sym} 620 1530 0 0 {name=ln16 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=ln17 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=MPI2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=ln19 lab=vcc}
C {lab_pin.sym} 780 1500 0 0 {name=ln20 lab=sgb}
C {lab_pin.sym} 820 1530 0 0 {name=ln21 lab=sgc}
C {lab_pin.sym} 820 1500 0 0 {name=ln22 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1500 0 0 {name=MPJ1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=ln24 lab=vcc}
C {lab_pin.sym} 980 1500 0 0 {name=ln25 lab=enb}
C {lab_pin.sym} 1020 1530 0 0 {name=ln26 lab=vj}
C {lab_pin.sym} 1020 1500 0 0 {name=ln27 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=MPJ2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=ln29 lab=vj}
C {lab_pin.sym} 1180 1500 0 0 {name=ln30 lab=sgb}
C {lab_pin.sym} 1220 1530 0 0 {name=ln31 lab=iref}
C {lab_pin.sym} 1220 1500 0 0 {name=ln32 lab=vcc}
C {capa.sym} 1400 1500 0 0 {name=CSC value=2f m=1}
C {lab_pin.sym} 1400 1470 0 0 {name=ln34 lab=sgc}
C {lab_pin.sym} 1400 1530 0 0 {name=ln35 lab=vss}
C {capa.sym} 0 1800 0 0 {name=CVJ value=2f m=1}
C {lab_pin.sym} 0 1770 0 0 {name=ln37 lab=vj}
C {lab_pin.sym} 0 1830 0 0 {name=ln38 lab=vss}
C {capa.sym} 200 1800 0 0 {name=CXD value=1f m=1}
C {lab_pin.sym} 200 1770 0 0 {name=ln40 lab=xdc}
C {lab_pin.sym} 200 1830 0 0 {name=ln41 lab=vss}
