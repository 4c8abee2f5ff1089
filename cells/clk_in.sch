v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clk_in - 100 ohm termination and CML receiver for the I or Q clock, 2.5 GHz, DC coupled
Topology: RTP and RTN, 50 ohm rppd each, centre tap ct decoupled by the MIM CT; npn13G2 pair Q1 Q2 on a 20-unit tail QTA-QTD (npn13G2v Nx=5 each) through RSER; rppd loads RLP RLN; npn13G2 followers QEP QEN on 6-unit sources QSP QSN; output at L2.
Input accepted: 600 mVppd at the pins, common mode vcc-0.5 to vcc-0.2 V (benched at vcc-0.5, vcc-0.3 and vcc-0.2 V).
Operating point (benches/clk_in_tran.py on this schematic and bias_gen's, rerun at the four corners with the present bias_gen: sources of 50 ohm per side with 25 ps edges; load dcc_corr at code 32 plus 3 fF per side (qc_tx's wire estimate); figures tt / ss_cold (2.375 V, 0 C) / ff_cold (2.625 V, 0 C) / ss_hot (2.375 V, 100 C)):
  tail 1.0 mA, 20 x 50 uA; followers 0.3 mA each; supply 1.60 / 1.60 / 1.61 / 1.60 mA (1.54 to 1.58 mA with the former bias_gen). L2 out high 1.679 / 1.522 / 1.788 / 1.607 V, low 1.363 / 1.178 / 1.498 / 1.266 V, swing 316 / 344 / 290 / 341 mV, CM 1.521 / 1.350 / 1.643 / 1.436 V.
  delay pins to output, rising 8.5 / 9.4 / 7.2 / 10.6 ps, falling 8.5 / 9.4 / 7.1 / 10.6 ps; 10-90 % edges of the differential output, rise 32.8 / 36.3 / 29.7 / 36.1 ps, fall 32.6 / 36.2 / 29.6 / 36.0 ps; duty error (out - in, % of the period) at 45 % in -0.012 / -0.012 / -0.012 / -0.012, at 50 % -0.004 / -0.003 / -0.003 / -0.003, at 55 % 0.000 / 0.001 / 0.002 / 0.001.
  Termination 99.6 / 108.1 / 91.1 / 108.5 ohm differential at 1 MHz; return loss 40.2 / 28.0 / 26.5 / 27.6 dB at 2.5 GHz, 30.8 / 26.4 / 25.3 / 26.2 dB at 7.5 GHz.
Highest VCE over the measured cycles against the rating (chains: CM vcc-0.3, vcc-0.5 and vcc-0.2 V; the worst of the three), tt / ss_cold / ff_cold / ss_hot:
  pair npn13G2 1.32 / 1.35 / 1.33 / 1.26 V (1.4 V); followers npn13G2 1.14 / 1.20 / 1.13 / 1.11 V (1.4 V); tail npn13G2v 1.36 / 1.18 / 1.48 / 1.26 V (2.2 V); follower sources npn13G2v 1.58 / 1.41 / 1.70 / 1.50 V (2.2 V).
  Forward VBC of the pair at most 0.33 / 0.36 / 0.29 / 0.35 V, at CM vcc-0.2 V (0.4 V limit). In the whole clock path (benches/clk_tree_tran.py, tt) the largest forward VBC of clk_in is 0.228 V.
Sizes: RTP RTN w 10 um l 1.65 um, 50 ohm with the heads, 10 um wide for the 3 mA peak. CT 36.5 um square, 2 pF: the common mode of the termination to vss, 32 ohm at 2.5 GHz.
Q1 Q2 npn13G2 Nx 1: 1 mA when on, a third of the 3 mA per-emitter rating, fast enough for a 10 ps stage. QTA-QTD, four npn13G2v Nx=5 El=1 (20 units; the kit's npn13G2V takes Nx 1 to 8) over RT, the 2 kohm unit with m=20: 1 mA, so that RLP RLN of 300 ohm, w 2 um l 2.05 um, give the 0.3 V swing.
RSER w 2 um l 0.657 um, 120 ohm: isolates the tail's junction capacitance from the common emitter, whose recharge at each crossover made the collector undershoot (docs/failures/clk-in-vbc-overshoot.md). It takes 0.12 V of the tail's VCE.
QEP QEN npn13G2 Nx 1 at 0.3 mA from QSP QSN, npn13G2v Nx=6 El=1 over the unit resistor with m=6: they drive only dcc_corr's slow first stage (its own 80 fF per side sets its edges) plus 3 fF of wire, so 0.3 mA (0.5 mA before) costs no duty error. Wire loads: 10 fF on inputs and outputs, 5 fF on internal nodes, 2 fF on emitter nodes.} -400 -1600 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ip}
C {ipin.sym} -400 -350 0 0 {name=p2 lab=in}
C {opin.sym} -400 -300 0 0 {name=p3 lab=op}
C {opin.sym} -400 -250 0 0 {name=p4 lab=on}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=vb}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 -100 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RTP w=10e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ip}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ct}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RTN w=10e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=in}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=ct}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CT model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=ct}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 0 {name=l7 lab=on1}
C {lab_pin.sym} -20 300 0 0 {name=l8 lab=ip}
C {lab_pin.sym} 20 330 0 0 {name=l9 lab=ce}
C {lab_pin.sym} 20 300 0 0 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 270 0 0 {name=l11 lab=op1}
C {lab_pin.sym} 180 300 0 0 {name=l12 lab=in}
C {lab_pin.sym} 220 330 0 0 {name=l13 lab=ce}
C {lab_pin.sym} 220 300 0 0 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 400 300 0 0 {name=QTA model=npn13G2v spiceprefix=X Nx=5 El=1}
C {lab_pin.sym} 420 270 0 0 {name=l15 lab=cet}
C {lab_pin.sym} 380 300 0 0 {name=l16 lab=vb}
C {lab_pin.sym} 420 330 0 0 {name=l17 lab=et}
C {lab_pin.sym} 420 300 0 0 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 550 300 0 0 {name=QTB model=npn13G2v spiceprefix=X Nx=5 El=1}
C {lab_pin.sym} 570 270 0 0 {name=l71 lab=cet}
C {lab_pin.sym} 530 300 0 0 {name=l72 lab=vb}
C {lab_pin.sym} 570 330 0 0 {name=l73 lab=et}
C {lab_pin.sym} 570 300 0 0 {name=l74 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 700 300 0 0 {name=QTC model=npn13G2v spiceprefix=X Nx=5 El=1}
C {lab_pin.sym} 720 270 0 0 {name=l75 lab=cet}
C {lab_pin.sym} 680 300 0 0 {name=l76 lab=vb}
C {lab_pin.sym} 720 330 0 0 {name=l77 lab=et}
C {lab_pin.sym} 720 300 0 0 {name=l78 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 850 300 0 0 {name=QTD model=npn13G2v spiceprefix=X Nx=5 El=1}
C {lab_pin.sym} 870 270 0 0 {name=l79 lab=cet}
C {lab_pin.sym} 830 300 0 0 {name=l80 lab=vb}
C {lab_pin.sym} 870 330 0 0 {name=l81 lab=et}
C {lab_pin.sym} 870 300 0 0 {name=l82 lab=vss}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RT w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=20}
C {lab_pin.sym} 600 270 0 0 {name=l19 lab=et}
C {lab_pin.sym} 600 330 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RLP w=2e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 800 330 0 0 {name=l22 lab=op1}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RLN w=2e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 1000 330 0 0 {name=l24 lab=on1}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QEP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=op1}
C {lab_pin.sym} 20 630 0 0 {name=l27 lab=op}
C {lab_pin.sym} 20 600 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=QEN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 570 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} 180 600 0 0 {name=l30 lab=on1}
C {lab_pin.sym} 220 630 0 0 {name=l31 lab=on}
C {lab_pin.sym} 220 600 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 400 600 0 0 {name=QSP model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 420 570 0 0 {name=l33 lab=op}
C {lab_pin.sym} 380 600 0 0 {name=l34 lab=vb}
C {lab_pin.sym} 420 630 0 0 {name=l35 lab=esp}
C {lab_pin.sym} 420 600 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RSP w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 600 570 0 0 {name=l37 lab=esp}
C {lab_pin.sym} 600 630 0 0 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 800 600 0 0 {name=QSN model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 820 570 0 0 {name=l39 lab=on}
C {lab_pin.sym} 780 600 0 0 {name=l40 lab=vb}
C {lab_pin.sym} 820 630 0 0 {name=l41 lab=esn}
C {lab_pin.sym} 820 600 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RSN w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 1000 570 0 0 {name=l43 lab=esn}
C {lab_pin.sym} 1000 630 0 0 {name=l44 lab=vss}
C {capa.sym} 0 900 0 0 {name=CWIP value=10f m=1}
C {lab_pin.sym} 0 870 0 0 {name=l45 lab=ip}
C {lab_pin.sym} 0 930 0 0 {name=l46 lab=vss}
C {capa.sym} 200 900 0 0 {name=CWIN value=10f m=1}
C {lab_pin.sym} 200 870 0 0 {name=l47 lab=in}
C {lab_pin.sym} 200 930 0 0 {name=l48 lab=vss}
C {capa.sym} 400 900 0 0 {name=CWCT value=5f m=1}
C {lab_pin.sym} 400 870 0 0 {name=l49 lab=ct}
C {lab_pin.sym} 400 930 0 0 {name=l50 lab=vss}
C {capa.sym} 600 900 0 0 {name=CWCE value=5f m=1}
C {lab_pin.sym} 600 870 0 0 {name=l51 lab=ce}
C {lab_pin.sym} 600 930 0 0 {name=l52 lab=vss}
C {capa.sym} 800 900 0 0 {name=CWOP1 value=5f m=1}
C {lab_pin.sym} 800 870 0 0 {name=l53 lab=op1}
C {lab_pin.sym} 800 930 0 0 {name=l54 lab=vss}
C {capa.sym} 1000 900 0 0 {name=CWON1 value=5f m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l55 lab=on1}
C {lab_pin.sym} 1000 930 0 0 {name=l56 lab=vss}
C {capa.sym} 1200 900 0 0 {name=CWOP value=10f m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l57 lab=op}
C {lab_pin.sym} 1200 930 0 0 {name=l58 lab=vss}
C {capa.sym} 1400 900 0 0 {name=CWON value=10f m=1}
C {lab_pin.sym} 1400 870 0 0 {name=l59 lab=on}
C {lab_pin.sym} 1400 930 0 0 {name=l60 lab=vss}
C {capa.sym} 1600 900 0 0 {name=CWET value=2f m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l61 lab=et}
C {lab_pin.sym} 1600 930 0 0 {name=l62 lab=vss}
C {capa.sym} 1800 900 0 0 {name=CWESP value=2f m=1}
C {lab_pin.sym} 1800 870 0 0 {name=l63 lab=esp}
C {lab_pin.sym} 1800 930 0 0 {name=l64 lab=vss}
C {capa.sym} 2000 900 0 0 {name=CWESN value=2f m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l65 lab=esn}
C {lab_pin.sym} 2000 930 0 0 {name=l66 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RSER w=2e-6 l=0.657e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l67 lab=ce}
C {lab_pin.sym} 1200 330 0 0 {name=l68 lab=cet}
C {capa.sym} 2200 900 0 0 {name=CWCET value=2f m=1}
C {lab_pin.sym} 2200 870 0 0 {name=l69 lab=cet}
C {lab_pin.sym} 2200 930 0 0 {name=l70 lab=vss}
