v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pad_esd: one driver output pad. Pad metal as a MIM capacitor to vss plus the kit's 2 kV ESD diodes, diodevdd_2kv from pad to vcc and diodevss_2kv from vss to pad.
Operating point: the pad sits between vcc and vcc - 0.45 V, about vcc - 0.22 V on average (benches/nearend.sp). Both diodes are reverse biased there, by about 0.2 V (pad to vcc) and 2.3 V (vss to pad),
so they draw only leakage (0.00206 / 0.00214 / 0.00195 / 0.00219 nA at tt / ss_hot / ss_cold / ff_cold, benches/pad_esd_ac.py) and add their junction capacitance.
Target: 180 fF per side in all at the pad's DC level at tt, within 5 percent, the pad and ESD capacitance of the specification. benches/pad_esd_ac.py at vcc - 0.22 V, tt / ss_hot / ss_cold / ff_cold:
180.1 / 195.3 / 192.4 / 165.9 fF at 1 GHz, 180.1 / 195.3 / 192.4 / 165.9 fF at 5 GHz: the kit's MIM corners, plus or minus 10 percent, and the diode corners move it.
Sizes: D1 diodevdd_2kv and D2 diodevss_2kv, m=1 each: the 2 kV pair is the smaller one and leaves the rest for the pad metal; the 4 kV pair would take about 100 fF alone.
C1 cap_cmim 9.3 x 9.3 um: 129.7 fF of area at 1.5 fF/um2 plus its edge: the pad metal's capacitance to the substrate, sized so that pad plus diodes make 180 fF at tt.
The bondpad itself has no model in the kit; C1 stands for it.} -800 -700 0 0 0.3 0.3 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=pad}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=vcc}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 0 -200 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=pad}
C {lab_pin.sym} -30 -200 0 0 {name=l3 lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 0 0 0 0 {name=D2 model=diodevss_2kv m=1 spiceprefix=X}
C {lab_pin.sym} -30 0 0 0 {name=l4 lab=vcc}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=C1 model=cap_cmim w=9.3e-6 l=9.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l7 lab=pad}
C {lab_pin.sym} 200 -70 0 0 {name=l8 lab=vss}
