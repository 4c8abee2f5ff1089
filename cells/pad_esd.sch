v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pad_esd: one driver output pad. The kit's 2 kV ESD diodes, diodevdd_2kv from pad to vcc and diodevss_2kv from vss to pad; the pad itself is drawn (layout/pad_esd.py) and not in the schematic: the kit's bondpad has no device, and its plate comes back as the extraction's wiring capacitance.
Operating point: the pad sits between vcc and vcc - 0.45 V, about vcc - 0.22 V on average (benches/nearend.sp). Both diodes are reverse biased there, by about 0.2 V (pad to vcc) and 2.3 V (vss to pad),
so they draw only leakage (0.00206 / 0.00213 / 0.00194 / 0.00219 nA at tt / ss_hot / ss_cold / ff_cold, benches/pad_esd_ac.py) and add their junction capacitance: 48.8 / 51.1 / 48.2 / 47.7 fF (27.8 fF of it to vcc at tt).
Sizes: D1 diodevdd_2kv and D2 diodevss_2kv, m=1 each: the 2 kV pair is the smaller one and leaves the rest for the pad metal; the 4 kV pair would take about 100 fF alone.
Pad: 70 um square (kit bondpad, TopMetal2 plate on rings down to Metal3, 65.8 um opening), sized on the extraction so that pad plus diodes make the specification's 180 fF per side at tt; the 80 um pad gave 197.6 fF, 10 percent over.
Measured on the extraction (layout/pad_esd_extract.py: diodes from the kit's KLayout LVS deck, wiring capacitance from Magic, pad to vss 117.3 fF, pad to vcc 13.9 fF), benches/pad_esd_ac.py --netlist build/pex/pad_esd.spice at vcc - 0.22 V, 1 GHz,
tt / ss_hot / ss_cold / ff_cold: 180.0 / 182.2 / 179.4 / 178.9 fF per side (target 180 fF within 5 percent at tt: 0.0 percent off); 41.6 / 43.3 / 40.9 / 40.9 fF of it to vcc, the rest to vss; 5 GHz the same within 0.1 fF.
Only the diodes move with the corner: the wiring capacitance is Magic's nominal at every corner. This schematic alone simulates the diodes only (48.8 fF at tt): benches that need the pad take the extraction.}} -800 -700 0 0 0.3 0.3 {}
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
