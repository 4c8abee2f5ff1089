v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml_latch - HBT CML D-latch, transparent while ckp > ckn, holds otherwise. Ports dp dn ckp ckn qp qn vb vcc vss.
Topology: data pair Q1 Q2 (dp dn, L1) and cross-coupled hold pair Q3 Q4 on top, clock pair Q5 Q6 (ckp ckn, L2) below, tail Q7 (npn13G2v Nx=8) on a local bias line vbl, rppd loads R1 R2 to vcc;
vbl comes from the reference unit QR on vb through an hv pmos mirror MP1 MP2 into the diode unit QD, one VBE of a unit (0.76 V tt, 0.80 V ss_cold), 0.1 V below vb, which gives the tail that much more room.
Operating point (benches/cml_latch_tran.py, schematic netlists, rerun at the four corners with the present cml_buf: master-slave flip-flop at 2.5 GHz, 2.5 Gb/s, clocked through a real cml_buf that drives ten latch clock pairs and 30 fF a side; next latch and 5 fF on each output; the tails on the bench's 50 uA bias stand-in, benches/cmlbench.py), tt / ss_hot / ss_cold / ff_cold:
  cell supply 501 / 491 / 490 / 508 uA, of which 0.1 mA in the bias branches: tail by difference 0.40 / 0.39 / 0.39 / 0.41 mA. Output L1: high vcc (within 3 mV), low vcc - 0.30 V: swing 301 / 325 / 321 / 278 mV (rppd spread).
  clock-to-q 18.1 / 22.8 / 20.7 / 14.8 ps, d-to-q 13.2 / 16.2 / 15.2 / 11.0 ps, from the clock crossing at the latch pins; clock at the pins from the buffer, high 1.646 / 1.564 / 1.488 / 1.761 V, low 1.336 / 1.229 / 1.153 / 1.477 V; 0 errors over 21 bits at each.
  Clock edges kick the outputs: peaks 35 / 39 / 39 / 31 mV above vcc and 27 / 30 / 28 / 24 mV below the low level.
  VCE over the run against the rating, forward VBC against the 0.4 V limit of docs/architecture.md:
  data and hold pairs, npn13G2: 0.35-0.91 / 0.25-0.86 / 0.37-0.94 / 0.40-0.91 V, rating 1.4 V; forward VBC at most 0.33 / 0.35 / 0.34 / 0.30 V.
  clock pair, npn13G2: 0.81-1.11 / 0.76-1.10 / 0.84-1.15 / 0.83-1.11 V, rating 1.4 V; VBC at most 0.03 V (forward, at every corner).
  tail Q7, npn13G2v: 0.74-0.81 / 0.71-0.78 / 0.55-0.62 / 0.85-0.91 V, rating 2.2 V; forward VBC at most 0.02 / -0.02 / 0.25 / -0.07 V (0.44 V at ss_cold with the tail on vb: docs/failures/cml-latch-tail-vbc.md).
  reference QR, npn13G2v: VCE 0.66 / 0.58 / 0.69 / 0.70 V, VBC 0.11 / 0.12 / 0.12 / 0.10 V.
Sizes:
  Q1-Q6 npn13G2 Nx=1: 0.4 mA in one 0.07 x 0.9 um emitter, 3 mA rating; the smallest device keeps the load small: 18 ps clock-to-q at tt, 23 ps at ss_hot, against 100 ps between phases.
  Q7 npn13G2v Nx=8 El=1, no emitter resistor: 8 units of QD's size at QD's current density, 8 x 50 uA = 0.4 mA less the base currents of nine units (beta 285 at ss_hot); 50 uA per 1 um emitter, 0.5 mA/um rating.
  Nx=8 carries the current of eight Nx=1 units within 0.13 % at the four corners (ngspice operating point, same base and emitter drive); Nx is what the symbol's LVS line writes as m.
  QR npn13G2v Nx=1 El=1 over RR, the 2 kohm rppd unit (w 0.5 um, l 3.62 um): the bias_gen unit, 50 uA at every corner from vb.
  MP1 MP2 sg13_hv_pmos w 10 um l 1 um ng 2: they see vcc; VSG 1.22 V tt, 1.29 V ss_cold (operating point); MP2's drain sits at vbl, 1.58 V below vcc at ss_cold, in saturation; l 1 um keeps the two currents close although their drains differ by 0.3 to 0.5 V.
  QD npn13G2v Nx=1 El=1 diode: sets vbl; CVL cap_cmim 10 x 10 um (about 150 fF) holds vbl against the tail's collector-base coupling at the clock crossings.
  R1 R2 rppd w 1 um l 2.63 um, 750 ohm with heads, 746 ohm tt: 0.4 mA x 750 ohm = 300 mV, the L1 swing; 0.4 mA in 1 um width, 1.2 mA/um rating.
  Wire estimates, plain capacitors: 2 fF on qp qn and ec, 1 fF on the pair emitters et eh. The wires between cells are counted by the level above (spice/retime_taps.spice, spice/cml_ser2.spice).} -400 -1500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=ckp}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=ckn}
C {opin.sym} -300 -500 0 0 {name=p5 lab=qp}
C {opin.sym} -300 -470 0 0 {name=p6 lab=qn}
C {ipin.sym} -400 -380 0 0 {name=p7 lab=vb}
C {iopin.sym} -300 -440 0 0 {name=p8 lab=vcc}
C {iopin.sym} -300 -410 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=1e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=qp}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R2 w=1e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=qn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=qn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=dp}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=et}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=qp}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=et}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=qn}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=qp}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=eh}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=qp}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=qn}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=eh}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 170 0 0 {name=l21 lab=et}
C {lab_pin.sym} 80 200 0 0 {name=l22 lab=ckp}
C {lab_pin.sym} 120 230 0 0 {name=l23 lab=ec}
C {lab_pin.sym} 120 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 170 0 0 {name=l25 lab=eh}
C {lab_pin.sym} 480 200 0 0 {name=l26 lab=ckn}
C {lab_pin.sym} 520 230 0 0 {name=l27 lab=ec}
C {lab_pin.sym} 520 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 300 400 0 0 {name=Q7 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 320 370 0 0 {name=l29 lab=ec}
C {lab_pin.sym} 280 400 0 0 {name=l30 lab=vbl}
C {lab_pin.sym} 320 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l32 lab=vss}
C {capa.sym} 800 -200 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l35 lab=qp}
C {lab_pin.sym} 800 -170 0 0 {name=l36 lab=vss}
C {capa.sym} 900 -200 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 900 -230 0 0 {name=l37 lab=qn}
C {lab_pin.sym} 900 -170 0 0 {name=l38 lab=vss}
C {capa.sym} 800 0 0 0 {name=C3 value=1f m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l39 lab=et}
C {lab_pin.sym} 800 30 0 0 {name=l40 lab=vss}
C {capa.sym} 900 0 0 0 {name=C4 value=1f m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l41 lab=eh}
C {lab_pin.sym} 900 30 0 0 {name=l42 lab=vss}
C {capa.sym} 800 200 0 0 {name=C5 value=2f m=1}
C {lab_pin.sym} 800 170 0 0 {name=l43 lab=ec}
C {lab_pin.sym} 800 230 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 300 900 0 0 {name=QR model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 320 870 0 0 {name=lm1 lab=pg}
C {lab_pin.sym} 280 900 0 0 {name=lm2 lab=vb}
C {lab_pin.sym} 320 930 0 0 {name=lm3 lab=er}
C {lab_pin.sym} 320 900 0 0 {name=lm4 lab=vss}
C {sg13g2_pr/rppd.sym} 320 1100 0 0 {name=RR w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1070 0 0 {name=lm6 lab=er}
C {lab_pin.sym} 320 1130 0 0 {name=lm7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MP1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=lm9 lab=vcc}
C {lab_pin.sym} 280 600 0 0 {name=lm10 lab=pg}
C {lab_pin.sym} 320 630 0 0 {name=lm11 lab=pg}
C {lab_pin.sym} 320 600 0 0 {name=lm12 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 600 0 0 {name=MP2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=lm14 lab=vcc}
C {lab_pin.sym} 480 600 0 0 {name=lm15 lab=pg}
C {lab_pin.sym} 520 630 0 0 {name=lm16 lab=vbl}
C {lab_pin.sym} 520 600 0 0 {name=lm17 lab=vcc}
C {sg13g2_pr/npn13G2v.sym} 500 900 0 0 {name=QD model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 520 870 0 0 {name=lm19 lab=vbl}
C {lab_pin.sym} 480 900 0 0 {name=lm20 lab=vbl}
C {lab_pin.sym} 520 930 0 0 {name=lm21 lab=vss}
C {lab_pin.sym} 520 900 0 0 {name=lm22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 900 0 0 {name=CVL model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=lm24 lab=vbl}
C {lab_pin.sym} 700 930 0 0 {name=lm25 lab=vss}
