v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml_divrst: the reset of the CML divide-by-two (cml_div2r in spice/capture.spice). Ports rst cks ckh o od vb vcc vss.
While rst (div_rst, 1.2 V CMOS) is high it forces the slave latch to s = 1 only in the slave's transparent phase and lets it hold on its own in its hold phase, so nothing saturates;
the divider loop stands still at m = 0, s = 1 (docs/failures/divider-reset-overpowers-slave.md). In cml_div2r: cks = in (the slave is transparent while in > ip), ckh = ip, o = sn, od = sp, vb = vb_clk.
Topology: force pair QA (collector o, base cks) and QB (collector vcc, base ckh) on node ef, whose tail is QT1 and QT2 (npn13G2v Nx=8 each, bases on vb, no emitter resistor);
hold-phase pair QC (collector vcc, base cks) and QD (collector od, base ckh) on node eg, tail QT3 (npn13G2v Nx=2); the three tails' emitters meet at es, which M1 (hv NMOS, gate rst) switches to vss.
rst high: in the transparent phase QA sinks the force current from sn against the slave's data pair (0.4 mA into sp while it copies m = 0), sp - sn about +0.2 V; in the hold phase the force goes to vcc and QD takes about 0.1 mA from sp,
so the slave's hold pair (0.4 mA into sn) holds s = 1 at about 0.23 V instead of its 0.3 V swing, and its hold transistor (base sp, collector sn) is further from saturation than in operation.
rst low: M1 off, es floats, no current; QA and QD present their collectors' capacitance on sn and sp alike, QA-QD their bases on ip and in alike.
Figures (a scratch bench under build/work: cml_div2r with this cell, the I clock at L2 from 50 ohm with 25 ps edges, the tails on benches/cmlbench.py's 50 uA bias stand-in, 60 fF on op and on,
supplies from 0 over 0.5 ns, div_rst's 100 ps ramp through 1 kohm starting at a rising crossing of I at 8.2 ns, 2 ps step), tt / ss_hot / ss_cold / ff_cold:
  M1 current 0.93 / 0.62 / 0.73 / 1.16 mA (the tails' current against M1's resistance: 8 units carry 0.4 mA at vb, more with the resistance's drop taken from their VBE);
  held: sp - sn 0.271 / 0.185 / 0.228 / 0.312 V (mean; 0.167 / 0.057 / 0.120 / 0.156 V at the clock edges), mp - mn -0.300 / -0.315 / -0.311 / -0.270 V;
  inner VBC (VBIC's vbc) while held: the slave's hold transistor Q3 0.351 / 0.334 / 0.345 / 0.479 V against 0.55 / 0.37 / 0.58 / 0.63 V; its data pair 0.397 / 0.398 / 0.415 / 0.349 V (Q2, the one conducting: the cell's own swing, over at ss_hot by 28 mV as in operation);
  the tails QT1-QT3 at most 0.346 / 0.263 / 0.559 / 0.270 V against the tail-unit limit 0.57 / 0.45 / 0.62 / 0.61 V; QA-QD reverse;
  the first rising edge of op - on 435 / 447 / 441 / 429 ps after the ramp's start, on the next rising crossing of I (400 ps after it): the start is the same edge at four corners.
  In the lane (benches/power_up.py: the lane deck, schematic cells with the extracted driver, carve_mux4 and pads, codes 0 / 5 / 32 / 32, cap_sel 0; div_rst released at each corner's earliest slot,
  the first slot of lane.T_REL's phase against I after every bias and local line is within 2 % of its settled value; run for 4 ns after it, 5 ns at ss_cold), tt / ss_hot / ss_cold / ff_cold:
  with bias_gen as it is (RB 52.5 kohm), tt and ss_hot: lines within 2 % from 7.75 / 9.54 ns (vb_post / vblmain the latest), earliest release 7.868 / 9.868 ns; released at 7.468 / 9.868 ns
  (at tt 0.06 ns before the last line settled): held mp - mn -0.352 / -0.309 V (|mp - mn| at least 0.285 / 0.241 V at the clock edges), sp - sn 0.307 / 0.167 V, op - on -0.355 / -0.319 V;
  inner VBC of the slave's hold transistor 0.374 / 0.301 V, its conducting data transistor 0.407 / 0.375 V, the master's conducting hold transistor 0.416 / 0.379 V against 0.55 / 0.37 V;
  first clk312 edge 2.751 / 3.093 ns after the release; 304 / 341 CPU s.
  With bias_gen's RB at 33.5 kohm (before the mirror's retune; not rerun), ss_cold and ff_cold: lines within 2 % from 9.34 / 5.20 ns, released at the earliest slots 9.468 / 5.468 ns:
  held mp - mn -0.349 / -0.317 V (at least 0.279 / 0.247 V), sp - sn 0.247 / 0.373 V, op - on -0.353 / -0.318 V; slave's hold transistor 0.331 / 0.510 V against 0.58 / 0.63 V, master's 0.414 / 0.387 V;
  first clk312 edge 3.916 / 2.502 ns after the release (3.080 / 1.693 ns when released at 8.268 ns: the CMOS chain took the next ck1g edge, the CML divider's first edge the same, 0.365 / 0.33 ns after
  the release; not traced); 528 / 397 CPU s. The same ss_hot and tt with RB 33.5 kohm: lines 9.57 / 7.29 ns, held -0.301 / -0.339 V, first clk312 3.097 / 2.749 ns.
  The next rising crossing of I at the divider came 266 to 318 ps after every release (the release about 90 ps after a rising crossing, I high).
Sizes and reasons:
  QA-QD npn13G2 Nx=1: the force current (0.6 to 1.2 mA) in the device of the latch's own pairs; their bases load ip and in like one more clock pair per side.
  QT1 QT2 npn13G2v Nx=8, no emitter resistor: with M1's resistance in their emitter the current is set by vb less M1's drop, about 0.1 V: 16 units so that at 0.6 to 1.2 mA the units' density keeps the inner VBC
  under the tail limit at ss_cold (one Nx=8 carrying it read 0.65 V there); without an emitter resistor M1 can be small enough to turn off within a quarter period of I.
  QT3 Nx=2: a ninth of the tails' area, about 0.1 mA for the hold phase: 75 mV less swing on the held slave.
  M1 sg13_hv_nmos 48 / 0.45 um, eight fingers: it sees vb (about 0.9 V) on es at most, but shares the kit's hv device with the former cell; 20 um left 0.40 mA at tt (the divider kept dividing), 80 um held the force
  through the next phase of I after a release (div_rst through 1 kohm charges its gate), 64 um left the tails over their limit at ss_cold. Its gate is the only load on div_rst here.
  Wire estimates (plain capacitors): 2 fF on ef, eg and es.
Devices: 7 HBT (4 npn13G2, 3 npn13G2v) and 1 hv NMOS (the former cell: 2 hv NMOS and 2 rppd). Its current from vcc is 0.6 to 1.2 mA while rst is high and nothing after.} 0 -1500 0 0 0.3 0.3 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=rst}
C {ipin.sym} 0 -270 0 0 {name=p2 lab=cks}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=ckh}
C {iopin.sym} 100 -300 0 0 {name=p4 lab=o}
C {iopin.sym} 100 -270 0 0 {name=p5 lab=od}
C {ipin.sym} 0 -210 0 0 {name=p6 lab=vb}
C {iopin.sym} 100 -240 0 0 {name=p7 lab=vcc}
C {iopin.sym} 100 -210 0 0 {name=p8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=o}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cks}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ef}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ckh}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=ef}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vcc}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=cks}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=eg}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=od}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ckh}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=eg}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 0 300 0 0 {name=QT1 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=ef}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=vb}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=es}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 200 300 0 0 {name=QT2 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 220 270 0 0 {name=l21 lab=ef}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=vb}
C {lab_pin.sym} 220 330 0 0 {name=l23 lab=es}
C {lab_pin.sym} 220 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 400 300 0 0 {name=QT3 model=npn13G2v spiceprefix=X Nx=2 El=1}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=eg}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=vb}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=es}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 700 0 0 {name=M1 l=0.45u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=l33 lab=es}
C {lab_pin.sym} 80 700 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 120 730 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 120 700 0 0 {name=l36 lab=vss}
C {capa.sym} 800 0 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l37 lab=ef}
C {lab_pin.sym} 800 30 0 0 {name=l38 lab=vss}
C {capa.sym} 900 0 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l39 lab=eg}
C {lab_pin.sym} 900 30 0 0 {name=l40 lab=vss}
C {capa.sym} 800 300 0 0 {name=C3 value=2f m=1}
C {lab_pin.sym} 800 270 0 0 {name=l41 lab=es}
C {lab_pin.sym} 800 330 0 0 {name=l42 lab=vss}
