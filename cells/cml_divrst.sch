v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml_divrst: the reset of the CML divide-by-two (cml_div2r in spice/capture.spice): while rst is high it sinks a
fixed current from the slave latch output o (sn) that overrides the latch, so the divider loop stands still at
m = 0, s = 1; od (sp) gets the same branch with its device off, so both slave outputs carry equal loads.
Topology: o -> R1 (rppd 2 kohm) -> M1 (sg13_hv_nmos, gate rst) -> vss; od -> R2 -> M2 (gate at vss) -> vss.
Operating point, rst high (benches/power_seq_tran.py, both supplies up, div_rst high from the logic's vdd, schematic):
ss_cold (2.375 V, 1.14 V, 0 C), both sequences: force current 0.76 mA (across R1, nominal 2 kohm); the divider
output held at dvp - dvn = -0.32 V (it moves 27-58 mV with the I clock's feedthrough); sp - sn = 0.55 V.
ff_cold (2.625 V, 1.26 V, 0 C): 0.87 mA; dvp - dvn held at -0.27 V (moves 26-72 mV); sp - sn = 0.63 V.
Not run at tt or ss_hot with this bench. These runs were made before cml_latch's tail moved onto its local bias line (the
slave latch this cell overrides) and were not repeated with the present netlists; the bench biases the cells from its own
50 uA stand-in, not bias_gen.
rst low: M1 off, no current; each output sees R1 (2 kohm) in series with the drain of a 40 um hv device, on sp and
sn alike (benches/capture_tran.py runs the divider with this load).
Ratings: M1, M2 are hv devices (3.3 V rating) because their drains reach vcc when off (largest VDS
2.38 V at ss_cold, 2.67 V at ff_cold: vcc and its ramp overshoot); their gates see only 0 to vdd. No lv device, no HBT. While the divider is held, the slave's hold transistor on sn is in
saturation (forward VBC = sp - sn, 0.55 V at ss_cold, 0.63 V at ff_cold); it is not switching then. After
the release the first divider edge follows the next rising crossing of I: the first clk312 edge came 1.28 ns after
the release in both power sequences at ss_cold (4 ps apart), 0.77-0.78 ns at ff_cold.
Sizes and reasons:
M1 40/0.45 um (eight fingers of 5 um): at the lowest gate drive (vdd 1.083 V, ss with vdd 5 % low) its saturation
current is still about 1 mA (estimated from an operating point of the kit's model: VGS 1.15 V for 0.4 mA at 10 um,
ss_cold), so R1 and not M1 sets the force current.
R1 2 kohm (rppd 1 x 7.44 um): the force settles where sn = vcc - 0.75 kohm x (0.4 mA + I_f) and I_f = sn / 2.3 kohm:
0.65-0.8 mA over the corners, above the latch's 0.4 mA with 60 % or more to spare, and it isolates M1's drain
capacitance from the 2.5 GHz latch node. 0.8 mA in 1 um of width, under the 1.2 mA/um rating.
M2, R2: the same sizes with M2 off, the matching load on sp.} 0 -1500 0 0 0.3 0.3 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=rst}
C {iopin.sym} 100 -300 0 0 {name=p2 lab=o}
C {iopin.sym} 200 -300 0 0 {name=p3 lab=od}
C {iopin.sym} 300 -300 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M1 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=xo}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 340 0 0 0 {name=R1 w=1e-6 l=7.44e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=o}
C {lab_pin.sym} 340 30 0 0 {name=l6 lab=xo}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 0 0 0 {name=M2 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=xd}
C {lab_pin.sym} 560 0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 600 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 820 0 0 0 {name=R2 w=1e-6 l=7.44e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=od}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=xd}
