v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias_sw: switches one tail-bias line of bias_gen on and off for the blocks behind it (1.2 V CMOS enable en, high = on).
Topology: a lv PMOS pass MP from the line vbi to the switched line vbo (nwell on vdd); a lv NMOS MD that holds vbo at vss when off; one inverter MIP MIN makes enb = NOT en, which drives
both MP's and MD's gates; a MIM CB and 2 fF of wire (CWO) on vbo, 2 fF (CWE) on enb.
Power-on pulse: CP (cap_cmim 4 x 4 um) from vdd to por, MRP (lv NMOS 0.15 / 10 um, gate on vdd) from por to vss, and MIN2 (lv NMOS 1 / 0.13 um, gate por) in series with MIN3 (lv NMOS 1 / 0.13 um, gate en) from enb to vss. The supply ramp
couples into enb through MP's gate (its nwell on vdd, its source on the rising line), and MIN, weak on purpose, took several ns to empty it: a switch on from reset (the post tap at code 5 in the lane) kept MP off
and its line 4 to 5 ns behind vb_drv (docs/failures/bias-sw-power-up-coupling.md). The ramp lifts por near vdd and MRP empties it over some tens of ns (1.26 V at 0.5 ns, 0.96 V at 4 ns, tt, lane deck);
meanwhile MIN2 and MIN3 hold enb at vss and the switch on where en is high; a switch whose en is low (the pre carve at code 0, the detectors after their bring-up) is not touched by the pulse and stays off from the ramp (with MIN2 alone every switch was on for the pulse's first 13 ns, about 10 mA more from vcc in the lane at tt: docs/failures/bias-sw-power-up-coupling.md); after it the enable works through MIN and MIP as below. Lane deck at tt (scratch, post code 5): vb_post 0.71 V at 1.75 ns with the
bias_gen line at 0.74 V, where it had been 0.37 V; benches/power_up.py: vb_post within 2 % of its settled value at 7.29 ns (tt), with vb_drv (docs/failures/lane-driver-start-load.md).
Not rerun with the pulse: benches/bias_sw_tran.py (the figures below are the cell without it; en's steps there come at 60 and 100 ns, after the pulse). No NMOS pass: the lines sit at 0.81 to 0.91 V, where a lv NMOS with its gate at vdd has 0.3 to 0.4 V of
gate drive and added nothing to a 20 um MP (0.441 mV of drop at tt with and without a 4 um one), while at turn-on it conducts at full drive from vbo = 0 and dumps the cells' charge onto the running line.
Operating point: en high, MP in triode with VSG = vbi (its gate at 0 V) carries only the base current of the tails on vbo; en low, MP off (VGS = vdd - vbi, +0.3 to +0.4 V), MD on, every tail on vbo
off. No static current but leakage (below). Every device sees at most vdd; no HBT.
Used four times in qc_tx (spice/qc_tx.spice): the pre and post carve_mux4 on vb_drv (36 units each: four follower tails of 8 and the 4-unit reference of its local line), the capture detector
on vb_dat (58 units: cmos2cml 8, cml_buf 46, four cml_latch references 1 each) and dcc_det's two dcc_lim on vb_clk (12 units). Sized for the detector, the most units.
Figures (benches/bias_sw_tran.py, schematic netlists: bias_gen's line, loaded with every other tail unit of qc_tx on its three lines as dummies, through this cell into the real cells, copy A,
and the same cells straight on the line, copy B; inputs held through their source impedances; power-up from 0 V, en falls at 60 ns, rises at 100 ns), tt / ss_hot / ss_cold / ff_cold:
  on-state drop vbi - vbo: carve 0.074 / 0.323 / 0.109 / 0.024 mV, capture detector 0.119 / 0.520 / 0.176 / 0.038 mV, dcc_det 0.025 / 0.109 / 0.037 / 0.008 mV;
  tail-current error (A - B over A's switched current): carve -0.057 / -0.218 / -0.079 / -0.020 %, detector -0.091 / -0.351 / -0.125 / -0.031 %, dcc_det -0.005 / -0.041 / -0.004 / 0.000 %;
  off state: vbo 0.016 / 0.033 / 0.019 / 0.011 mV (carve), 0.024 / 0.048 / 0.028 / 0.016 mV (detector); what stays on in the cell from vcc: carve 0.214 / 0.199 / 0.197 / 0.235 mA (its resistor
  paths from vcc, not traced), detector 0.131 / 0.117 / 0.115 / 0.149 mA, dcc_det 0.023 / 0.020 / 0.019 / 0.027 mA;
  cut from vcc (A on less A off): carve 5.56 / 5.38 / 5.47 / 5.63 mA, detector 4.72 / 4.67 / 4.69 / 4.73 mA, dcc_det 0.601 / 0.601 / 0.602 / 0.598 mA (the cells' vdd current moves by 3 uA at most);
  turn-on, en's crossing of vdd / 2 to A's current within 1 % of its switched part from its final value: carve 15.7 / 26.2 / 18.4 / 12.0 ns, detector 19.1 / 30.0 / 19.0 / 15.7 ns,
  dcc_det 14.8 / 23.9 / 17.3 / 11.4 ns; turn-off, to within 1 % of the off value: carve 13.1 / 16.7 / 14.8 / 10.7 ns, detector 13.4 / 16.7 / 14.7 / 11.4 ns, dcc_det 6.5 / 8.7 / 8.0 / 5.0 ns;
  the cells left on the line (copy B) at A's turn-on: at most 1.69 / 0.88 / 1.47 / 2.30 % of their current (carve), 1.92 / 1.01 / 1.73 / 2.51 % (detector), 1.38 / 0.73 / 1.16 / 1.98 % (dcc_det),
  the line vbi 2.32 / 1.37 / 2.14 / 2.87 mV below its value at most (carve), 2.70 / 1.57 / 2.53 / 3.25 mV (detector); at A's turn-off at most 0.74 / 0.40 / 0.54 / 1.02 % (carve),
  0.72 / 0.35 / 0.53 / 0.98 % (detector), 0.89 / 0.63 / 0.75 / 1.13 % (dcc_det), vbi up by 1.27 mV at most;
  current from vdd (the switch alone): 0.23 / 2.9 / 0.28 / 0.09 nA on, 0.35 / 3.7 / 0.12 / 1.07 nA off (leakage);
  CPU per run: carve 10.6 / 8.0 / 10.5 / 10.2 s, detector 46 / 51 / 53 / 65 s, dcc_det 14 / 16 / 14 / 14 s.
  Not run: vdd 5 % off the corners' values; mismatch samples; the line's ripple under switching cells (the bench holds the inputs); the extracted netlist (not drawn).
Sizes and reasons:
  MP lv PMOS 120 / 0.13 um, 24 fingers of 5 um: the drop is the tails' base current (58 units x 50 uA / beta) through MP's triode resistance, which is largest at ss_hot (vbi 0.81 V, hot):
  20 um left the carve -0.34 % low at tt and -0.47 % at ss_cold; 60 um -0.11 % at tt and -0.16 % at ss_cold but -0.44 % at ss_hot, where the detector's 58 units would be near -0.7 %;
  120 um leaves the detector at -0.35 % at ss_hot, under the 0.5 % asked at every corner with the other loads lower (docs/failures/bias-sw-pass-size.md). Its gate (estimated 0.2 to 0.3 pF)
  is what the inverter drives slowly.
  MIN lv NMOS 0.15 / 2 um, the inverter's pull-down: enb falls over several ns, so MP opens gradually and the charge that vbo and the cells' tails take is drawn over
  the bias loop's own time (crossover 88 to 154 MHz) instead of at once: with a 1 / 0.13 um pull-down and a 30 x 30 um MIM on vbo the carve's turn-on took 28 % of the current of the cells left
  on the line at tt, with no MIM 9 %; with this pull-down and the 10 x 10 um MIM 1.7 % (docs/failures/bias-sw-turn-on-inrush.md). The price is 11 to 30 ns of turn-on, far inside the logic's
  steps (the enables change once after the capture step and the duty loop; the codes change only at a new setting).
  MIP lv PMOS 0.6 / 1 um, the pull-up: the same for the turn-off, where enb's rise couples through MP's gate-source capacitance into vbi (with a 60 um MP a 2 / 0.13 um pull-up raised vbi
  by 3.8 mV at tt and the cells left on by 2.1 %; this one with 120 um by 1.0 mV and 0.7 %, carve); it keeps enb at vdd with no static current (0.35 nA of leakage at tt).
  MD lv NMOS 2 / 0.13 um: holds vbo under 0.05 mV when off (the off PMOS's leakage and the tails' base junctions) and empties vbo's charge within the turn-off above.
  CB cap_cmim 10 x 10 um, 150 fF: holds vbo between the pass and the cells against the tails' base-current steps and the gate's feedthrough, with MP's 120 um in series; the bias_gen line
  keeps its own 1.35 pF. A 30 x 30 um MIM (bias_gen's size) more than doubled what the turn-on takes from the
  cells left on (6.0 % against 2.7 % with a 20 um MP and a 0.15 / 4 um pull-down, carve, tt) for no figure the bench shows.
Wire estimates (wire capacitor): 2 fF on vbo (inside the cell), 2 fF on enb and 1 fF on por; the route of vbo to its cells and of en from its pin are counted in qc_tx.} 0 -2000 0 0 0.3 0.3 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=vbi}
C {ipin.sym} 100 -300 0 0 {name=p2 lab=en}
C {opin.sym} 200 -300 0 0 {name=p3 lab=vbo}
C {iopin.sym} 300 -300 0 0 {name=p4 lab=vdd}
C {iopin.sym} 400 -300 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MIP l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MIN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l9 lab=vbo}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 720 -30 0 0 {name=l11 lab=vbi}
C {lab_pin.sym} 720 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l13 lab=vbo}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1320 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=vbo}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=vss}
C {capa.sym} 1900 0 0 0 {name=CWE value=2f m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 1900 30 0 0 {name=l20 lab=vss}
C {capa.sym} 2100 0 0 0 {name=CWO value=2f m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l21 lab=vbo}
C {lab_pin.sym} 2100 30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l23 lab=enb}
C {lab_pin.sym} 80 400 0 0 {name=l24 lab=por}
C {lab_pin.sym} 120 430 0 0 {name=l25 lab=pe}
C {lab_pin.sym} 120 400 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CP model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 400 430 0 0 {name=l28 lab=por}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MRP l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l29 lab=por}
C {lab_pin.sym} 680 400 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 720 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 400 0 0 {name=l32 lab=vss}
C {capa.sym} 1000 400 0 0 {name=CWP value=1f m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l33 lab=por}
C {lab_pin.sym} 1000 430 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=MIN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l90 lab=pe}
C {lab_pin.sym} 80 600 0 0 {name=l91 lab=en}
C {lab_pin.sym} 120 630 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 120 600 0 0 {name=l93 lab=vss}
