v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias_gen: mirrors the 50 uA reference (into iref) onto the three tail-bias lines vb_clk, vb_dat, vb_drv.
Topology: the reference is one tail unit (QR, npn13G2v Nx=1 El=1 over RR, a 2 kohm rppd), diode-connected through a
beta helper QF (npn13G2v El=2.5, collector on vcc), whose emitter node vbm feeds the three lines through 22 ohm rppd
isolation resistors RC, RT, RV, each line decoupled by a 1.35 pF MIM (CDC, CDT, CDV). Any tail of N units (npn13G2v
m=N over 2 kohm / N) on a line then carries N x 50 uA: same device, same emitter resistor, same VBE.
Operating point (lane loads, about 300 units on vb_clk and vb_dat and 600 on vb_drv): vbm 0.865 V at tt, 0.904 V at
ss_cold, 0.878 V at ff_cold, 0.798 V at ss_hot; QF carries the lines' base current, 0.1 to 0.3 mA (its own base current,
about 1 uA at tt, is the mirror's error: see the start-up paragraph). A line's 22 ohm drops at most 3 mV, 2.5 % of the 0.126 V across a
unit's VBE and emitter resistor.
VCE against the ratings: QR 0.76 V (collector iref near 1.6 V, emitter 0.1 V); QF vcc - 0.87 V = 1.63 V at tt, 1.76 V at
ff_cold (2.625 V), npn13G2v rating 2.2 V.
Start-up (benches/bias_gen_op.py and a 30 ns start-up run, tt, 0.5 ns supply ramp, uic): the tails carry 55 % of their
final current at 3 ns, 158 % at 4 ns, 135 % at 5 ns, 83 % at 8 ns, 60 % at 10 ns and are within 1 % from about 17 ns
(overshoot 67 %): the loop rings. Loop (benches/bias_gen_ac.py, tt): phase margin 25.3 deg, unity gain near 396 MHz, the
lines peak by 7.1 dB at 375 MHz. Mirror error at the lane's loads about 1 % low at tt and 3.8 % low at ss_hot (QF's base
current is taken from iref). Both are open (docs/failures/bias-loop-margin.md): a 486 fF dominant pole fixes the margin
(57 deg) but slows the start-up to 26 ns, which the lane cannot afford; en low shorts iref to vss through MSI
(docs/failures/bias-enable-switch.md).
A first version with replica loops and 1 to 4 pF compensation took tens of ns to start and overshot to 1.2 V
(docs/failures/bias-slow-start.md).
Sizes and reasons: QR, RR the tail unit (50 uA, 0.1 V across 2 kohm); QF El=2.5: up to 1.25 mA within its rating for
the start-up charge and the lines' base current; R0 10 kohm rppd (0.5 x 20 um) keeps QF on with 90 uA when the lines are
light; RC, RT, RV rppd 20 x 1.4 um = 22 ohm (heads 3.5 ohm): isolation between lines with under 3 mV of drop;
CDC, CDT, CDV 30 x 30 um MIM = 1.35 pF: hold the lines against the switching tails' base-current steps.
Enable: en is a 1.2 V CMOS input; MLS (hv NMOS) with the weak hv PMOS load MPU makes enb = not en at vcc level;
en low pulls iref and vbm to vss through MSI and MSM, so every tail turns off.
Wire estimates (wire capacitor): 20 fF on iref and vbm, 100 fF on each line (it runs across the macro), 2 fF on enb.} -400 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -350 0 0 {name=p2 lab=en}
C {opin.sym} -400 -300 0 0 {name=p3 lab=vb_clk}
C {opin.sym} -400 -250 0 0 {name=p4 lab=vb_dat}
C {opin.sym} -400 -200 0 0 {name=p5 lab=vb_drv}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 -100 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 0 0 0 0 {name=QR model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbm}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=er}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RR w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=er}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 400 0 0 0 {name=QF model=npn13G2v spiceprefix=X Nx=1 El=2.5}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vcc}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=iref}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=vbm}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R0 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=vbm}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=vss}
C {capa.sym} 800 0 0 0 {name=CI value=20f m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=vss}
C {capa.sym} 900 0 0 0 {name=CM value=20f m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l15 lab=vbm}
C {lab_pin.sym} 900 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RC w=20e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=vbm}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=vb_clk}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RT w=20e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l19 lab=vbm}
C {lab_pin.sym} 200 330 0 0 {name=l20 lab=vb_dat}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RV w=20e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l21 lab=vbm}
C {lab_pin.sym} 400 330 0 0 {name=l22 lab=vb_drv}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CDC model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l23 lab=vb_clk}
C {lab_pin.sym} 0 530 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CDT model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l25 lab=vb_dat}
C {lab_pin.sym} 200 530 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=CDV model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l27 lab=vb_drv}
C {lab_pin.sym} 400 530 0 0 {name=l28 lab=vss}
C {capa.sym} 600 500 0 0 {name=CWC value=100f m=1}
C {lab_pin.sym} 600 470 0 0 {name=l29 lab=vb_clk}
C {lab_pin.sym} 600 530 0 0 {name=l30 lab=vss}
C {capa.sym} 700 500 0 0 {name=CWT value=100f m=1}
C {lab_pin.sym} 700 470 0 0 {name=l31 lab=vb_dat}
C {lab_pin.sym} 700 530 0 0 {name=l32 lab=vss}
C {capa.sym} 800 500 0 0 {name=CWV value=100f m=1}
C {lab_pin.sym} 800 470 0 0 {name=l33 lab=vb_drv}
C {lab_pin.sym} 800 530 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MLS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l35 lab=enb}
C {lab_pin.sym} -20 800 0 0 {name=l36 lab=en}
C {lab_pin.sym} 20 830 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MPU l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l39 lab=vcc}
C {lab_pin.sym} 180 800 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 220 830 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 220 800 0 0 {name=l42 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MSI l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l43 lab=iref}
C {lab_pin.sym} 380 800 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 420 830 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MSM l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l47 lab=vbm}
C {lab_pin.sym} 580 800 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 620 830 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l50 lab=vss}
C {capa.sym} 800 800 0 0 {name=CE value=2f m=1}
C {lab_pin.sym} 800 770 0 0 {name=l51 lab=enb}
C {lab_pin.sym} 800 830 0 0 {name=l52 lab=vss}
