v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dcc_lim - limiting replica stage at the head of the duty detector (spice/dcc_det.spice), one for each of I and Q: takes the quarter-rate clock at the carve clock pins and hands dcc_lpf a clock whose two levels are set by this stage's own load resistors, so that the detector's average follows the clock's crossings and not the pins' levels. Ports ip in (the carve pins) op on (to dcc_lpf) vb (vb_clk) vcc vss; op - on > 0 while ip > in.
Why: dcc_lpf alone averaged cip - cin, so the mismatch-made asymmetry of the clock's high and low levels at the pins read as duty (a detector zero up to 3 % off, tt, 5 samples: docs/failures/dcc-detector-clock-level-offset.md). Here the pins only steer a current: the average of op - on is I x R x (2 duty - 1) with the duty of the crossings of ip - in, plus I x (R2 - R1) / 2 from the loads' mismatch; the pins' levels do not enter while the pair is fully switched (+-0.3 V at the pins against 2 VT: tanh(5.8) = 1 - 2e-5).
Topology: a differential pair Q1 Q2 (npn13G2v) with rppd loads R1 R2 from vcc on a 2-unit tail Q3 (npn13G2v Nx=2 over R3, the 2 kohm tail unit with m=2: 2 x 50 uA from vb_clk, as bias_gen's header sets a unit); emitter followers Q4A Q4B on xp (op) and Q5A Q5B on xn (on), npn13G2v, each pair on a 2-unit tail (Q6 over R4, Q7 over R5), into dcc_lpf.
Why the followers: dcc_lpf's first resistor (50 kohm) straight on an 8 kohm collector would draw a current that depends on the filter's state, and the filter settles in about 100 ns: the collector's average would then read the filter's history (16 % of the filter's difference, R1 / (R1 + 50 kohm)). Behind a follower (about 300 ohm) that share is 0.6 %. Two separate follower instances per side average their VBE mismatch, which counts at the output as 1 % of duty per 16 mV: the kit's HBT mismatch does not scale with area (16 single npn13G2v at 100 uA, hbt_typ_mismatch, seed 5: VBE 2.1 mV rms; npn13G2 3.9 mV rms), so two instances give 1.5 mV per side and 2.1 mV between the sides, 0.13 % of duty (1 sigma).
Why npn13G2v and not npn13G2: the pair's collectors sit at vcc - 0 to 0.8 V and its emitters at the pins' level minus a VBE, so its VCE reaches 1.63 V at tt (over npn13G2's 1.4 V); the followers' VCE reaches 1.43 V at tt and more at ff_cold. The pair needs no speed beyond the pins' 20 to 28 ps edges: its output's average, not its edge, is what the detector uses.
Sizes and reasons:
  R1 R2 rppd w 2 um l 61.45 um: 8.0 kohm (7.965 kohm of body, two heads of 17.5 ohm); 100 uA x 8 kohm = 0.8 V, so the average of op - on moves 16 mV per % of duty (14.0 to 17.5 mV per % measured on the clock path at the four corners, I and Q, benches/dcc.py without mismatch), against 5.2 to 5.7 mV per % of the pins' own difference: a comparator offset or residual counts 2.8 times less in duty, and the band that the loop searches for a 20 mV comparator offset is 1.3 % wide either side instead of 3.7 % (docs/failures/dcc-comparator-offset-range.md). w 2 um (123 um2) for matching: the kit's rppd mismatch does scale with area (8 single resistors each, res_typ_mismatch: 0.85 % rms at 2 x 2.62 um, 0.30 % at 0.5 x 95 um, 0.07 % at 5 x 50 um), about 0.2 % each here; a relative difference d between R1 and R2 moves the detector's zero by d / 4, so 0.28 % (1 sigma) gives 0.07 % of duty.
  Q1 Q2 npn13G2v Nx=1 El=1: the smallest emitter, so that the pins see a small load; 100 uA in 1 um, well under the rating (0.5 mA per um). Their VBE mismatch (about 3 mV) moves each crossing of ip - in by 3 mV / 16 mV per ps (the pins' differential slope at the crossing) = 0.2 ps, 0.05 % of the period.
  Q3 npn13G2v Nx=2 El=1 over R3 (2 kohm unit, m=2): 100 uA; a current source, not a resistor, so that the pair's current does not follow the pins' level (with a resistor tail a 20 mV asymmetry of the high levels would change the current by 3 % between the two halves of the period).
  Q4A Q4B Q5A Q5B npn13G2v Nx=1 El=1 (two per side), Q6 Q7 Nx=2 El=1 over R4 R5 (2 kohm unit, m=2): 100 uA a side, about 300 ohm out.
  The collector nodes do not settle within a half period (R1 x about 20 fF, 160 ps: op swings 0.54 V of the 0.8 V): the average does not depend on it, as the load is linear and the charge of every capacitor returns each period; what reaches dcc_lpf is the collector's average less a VBE.
Operating point (benches/dcc_lpf_tran.py on this schematic and bias_gen's, rerun at all four corners with the present bias_gen: a 2.5 GHz, 50 % clock at the corner's carve-pin levels from clk_tree's header, 25 ps edges, 50 ohm per side, into dcc_lim, dcc_lpf and strongarm; bias from bias_gen; figures tt / ss_hot / ss_cold / ff_cold):
  supply of one limiter 0.313 / 0.317 / 0.312 / 0.312 mA (pair 0.1 mA, followers 2 x 0.1 mA, the filter's DC current); 0.62 to 0.63 mA for both.
  op and on: high 1.618 / 1.508 / 1.426 / 1.757 V, low 1.070 / 0.955 / 0.869 / 1.223 V (the collectors do not settle within a half period, see above); duty of op - on 50.002 / 50.003 / 50.002 / 50.002 % for 50.000 % at the pins; average of op - on 0.020 / 0.026 / 0.020 / 0.018 mV, a zero at 49.998 to 49.999 %.
  load on one carve pin at 2.5 GHz: 6.3 / 6.3 / 6.9 / 6.2 fF with the pair balanced, 2.5 / 3.2 / 2.9 / 2.1 fF with this pin's transistor on, 5.1 / 5.8 / 5.8 / 4.4 fF with it off (dcc_lpf alone on the pin was 4.6 fF and 250 kohm to vss); base current about 0.15 uA.
  VCE (lowest-highest over the measured cycles) against the rating: pair Q1 Q2 0.98-1.63 / 0.82-1.48 / 1.01-1.67 / 1.06-1.69 V (npn13G2v, 2.2 V), VBC at most -0.20 / -0.10 / -0.19 / -0.25 V; tail Q3 0.65-0.75 / 0.63-0.72 / 0.45-0.55 / 0.76-0.86 V, forward VBC at most 0.11 / 0.07 / 0.35 / 0.02 V (limit 0.4 V; cml_buf's tails reach 0.39 V at ss_cold, benches/clk_tree_tran.py); followers Q4 Q5 0.88-1.43 / 0.87-1.42 / 0.95-1.51 / 0.87-1.40 V, VBC at most -0.08 V; follower tails Q6 Q7 0.97-1.52 / 0.84-1.40 / 0.76-1.32 / 1.13-1.67 V, forward VBC at most 0.04 V (ss_cold).
  On the clock path (benches/dcc.py through signoff sim of the dcc bench, --samples 0, schematic netlists, the bench clocks of benches/clocksrc.py and the balanced start of docs/failures/dcc-bench-thermal-start.md, rerun at the four corners, run build/sim/dcc_corners; at the lower of the two near sweep codes): the limiters' output level 1.334 / 1.223 / 1.136 / 1.483 V tt / ss_hot / ss_cold / ff_cold (the comparator's inputs 0.763 x that: 1.02 / 0.93 / 0.87 / 1.13 V); detector gain 15.4 to 15.6 / 17.1 to 17.3 / 16.9 to 17.1 / 13.9 to 14.1 mV per % of duty at the limiters' outputs (I and Q, duty_in 45 and 55). Duty error after correction (duty_error_pct), duty_in 45 / 55 %: tt 0.29 / 0.08, ss_hot 0.72 / 0.17, ss_cold 0.25 / 0.16, ff_cold 0.31 / 0.06; tt with 5 mismatch samples (run build/sim/dcc_mm): duty_in 45: 0.56, 0.05, 0.55, 0.29, 0.35; duty_in 55: 0.25, 0.44, 0.40, 0.39, 0.46. The detector's zero (the pins' duty that it reads as 50 %, with its comparator's residual, det_zero_*_pct), I and Q without mismatch: 50.13 to 50.32 % at duty_in 45, 49.83 to 50.01 % at 55. The former figures of this line (0.03 to 0.29 %) came from a bench that started its clocks static and read the path 0.6 to 1.4 % low.
Wire estimates (wire capacitor): 2 fF on xp, xn, op, on, ec.} -400 -1500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=ip}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=in}
C {opin.sym} -400 -440 0 0 {name=p3 lab=op}
C {opin.sym} -400 -410 0 0 {name=p4 lab=on}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=vb}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=2e-6 l=61.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=xp}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R2 w=2e-6 l=61.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=xn}
C {sg13g2_pr/npn13G2v.sym} 0 0 0 0 {name=Q1 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=xn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=ip}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=ec}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 200 0 0 0 {name=Q2 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=xp}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=ec}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 100 200 0 0 {name=Q3 model=npn13G2v spiceprefix=X Nx=2 El=1}
C {lab_pin.sym} 120 170 0 0 {name=l13 lab=ec}
C {lab_pin.sym} 80 200 0 0 {name=l14 lab=vb}
C {lab_pin.sym} 120 230 0 0 {name=l15 lab=es}
C {lab_pin.sym} 120 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 120 400 0 0 {name=R3 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 120 370 0 0 {name=l17 lab=es}
C {lab_pin.sym} 120 430 0 0 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 400 -100 0 0 {name=Q4A model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 420 -130 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 380 -100 0 0 {name=l20 lab=xp}
C {lab_pin.sym} 420 -70 0 0 {name=l21 lab=op}
C {lab_pin.sym} 420 -100 0 0 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 500 -100 0 0 {name=Q4B model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 520 -130 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 480 -100 0 0 {name=l24 lab=xp}
C {lab_pin.sym} 520 -70 0 0 {name=l25 lab=op}
C {lab_pin.sym} 520 -100 0 0 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 600 -100 0 0 {name=Q5A model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 620 -130 0 0 {name=l27 lab=vcc}
C {lab_pin.sym} 580 -100 0 0 {name=l28 lab=xn}
C {lab_pin.sym} 620 -70 0 0 {name=l29 lab=on}
C {lab_pin.sym} 620 -100 0 0 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 700 -100 0 0 {name=Q5B model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 720 -130 0 0 {name=l31 lab=vcc}
C {lab_pin.sym} 680 -100 0 0 {name=l32 lab=xn}
C {lab_pin.sym} 720 -70 0 0 {name=l33 lab=on}
C {lab_pin.sym} 720 -100 0 0 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 400 200 0 0 {name=Q6 model=npn13G2v spiceprefix=X Nx=2 El=1}
C {lab_pin.sym} 420 170 0 0 {name=l35 lab=op}
C {lab_pin.sym} 380 200 0 0 {name=l36 lab=vb}
C {lab_pin.sym} 420 230 0 0 {name=l37 lab=esp}
C {lab_pin.sym} 420 200 0 0 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=R4 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 420 370 0 0 {name=l39 lab=esp}
C {lab_pin.sym} 420 430 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 600 200 0 0 {name=Q7 model=npn13G2v spiceprefix=X Nx=2 El=1}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=on}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=vb}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=esn}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 620 400 0 0 {name=R5 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 620 370 0 0 {name=l45 lab=esn}
C {lab_pin.sym} 620 430 0 0 {name=l46 lab=vss}
C {capa.sym} 800 -200 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l47 lab=xp}
C {lab_pin.sym} 800 -170 0 0 {name=l48 lab=vss}
C {capa.sym} 900 -200 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 900 -230 0 0 {name=l49 lab=xn}
C {lab_pin.sym} 900 -170 0 0 {name=l50 lab=vss}
C {capa.sym} 1000 -200 0 0 {name=C3 value=2f m=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l51 lab=op}
C {lab_pin.sym} 1000 -170 0 0 {name=l52 lab=vss}
C {capa.sym} 1100 -200 0 0 {name=C4 value=2f m=1}
C {lab_pin.sym} 1100 -230 0 0 {name=l53 lab=on}
C {lab_pin.sym} 1100 -170 0 0 {name=l54 lab=vss}
C {capa.sym} 1200 -200 0 0 {name=C5 value=2f m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l55 lab=ec}
C {lab_pin.sym} 1200 -170 0 0 {name=l56 lab=vss}
