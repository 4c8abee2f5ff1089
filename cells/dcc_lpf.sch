v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dcc_lpf - replica low-pass filter of the duty detector: the average of one quarter-rate clock (I or Q), differential, taken at the carve clock pins
Topology: per side a two-section RC ladder of rppd and cap_cmim, R1P C1P R2P C2P (R1N ... on the n side), the capacitors to vcc (the clock's L2 levels hang from vcc, so vcc noise is common to input and output), ending in a divider R3P R3N to vss that puts the comparator's inputs at 0.7 x the pins' level. No current source, no active device.
Operating point: the input is the carve pin, L2 about 1.46 V at tt, 1.30 V at ss_cold, 1.58 V at ff_cold; ap and an sit at 0.7 x that, 1.02 / 0.91 / 1.11 V, where the strongarm input pair stays saturated while it integrates (docs/failures/dcc-strongarm-input-headroom.md). DC current from each carve pin 1.46 V / 250 kohm = 5.8 uA at tt, 1.2 % of a clock-tree follower's 0.5 mA. No VCE or VBC (no HBT); the MIM capacitors see 1.3 to 1.5 V.
Sizes and reasons: R1 rppd w 0.5 um l 95 um (190 squares, about 50 kohm) and C1 cap_cmim 8.16 x 8.16 um (100 fF): first pole about 4 ns; R2 0.5 x 47.5 um (about 25 kohm) and C2 14.14 x 14.14 um (300 fF): second pole about 16 ns at the output's 52 kohm Thevenin resistance; the sum of the time constants is about 20 ns, so that a code step settles within the logic's 32 wclk cycles (204.8 ns) and the 2.5 GHz ripple is tens of microvolts. C2 is the largest capacitor: it takes the comparator's kickback, which moved ap - an by under 1 mV in a probe of the offset deck at tt and died out within 5 ns. R3 0.5 x 332.5 um (about 175 kohm): R3 / (R1 + R2 + R3) = 0.7, the highest level at which the comparator's input pair (drains precharged to vdd, 1.14 V at ss) still integrates in saturation at ff_cold, and the lowest that keeps its decisions fast at ss_cold (at 0.6 its mean decision time at ss_cold was 3 ns, the longest 5.4 ns, against the 6.4 ns after which the logic reads it). w 0.5 um, the narrowest rppd, keeps the resistors' area, and so the capacitance they add to the carve pin, small.
Wire estimates (wire capacitor): 1 fF on mp, mn; 3 fF on ap, an.
Bench benches/dcc_lpf_tran.py (ac and step; the cell driven from 50 ohm per side at the pins' common mode, loaded by strongarm with clk low), schematic, tt / ss_hot / ss_cold / ff_cold: DC gain 0.6992 / 0.6993 / 0.6993 / 0.6991, so 4.20 mV of ap - an per % of duty of a 600 mVppd clock with ideal edges; attenuation at 2.5 GHz 80.5 / 83.8 / 83.6 / 77.0 dB, ripple 36 / 25 / 25 / 54 uV for a 600 mVppd square clock; delay at DC (first moment of the step response) 21.5 / 26.1 / 25.6 / 17.6 ns; settling after a 1 % duty step to within 1 % 94 / 114 / 112 / 77 ns, to within 0.1 mV 76 / 93 / 91 / 63 ns (the logic waits 204.8 ns); load on the carve pin 4.57 fF at 2.5 GHz at every corner (mostly R1's own capacitance), plus 250 kohm to vss. benches/dcc.py measures the detector's gain on the clock path at the carve pins (the pins' real edges included): see its figures.} -400 -1500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=ip}
C {ipin.sym} -400 -850 0 0 {name=p2 lab=in}
C {opin.sym} -400 -800 0 0 {name=p3 lab=ap}
C {opin.sym} -400 -750 0 0 {name=p4 lab=an}
C {iopin.sym} -400 -700 0 0 {name=p5 lab=vcc}
C {iopin.sym} -400 -650 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1P w=0.5e-6 l=95e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ip}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mp}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1P model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=mp}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=vcc}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2P w=0.5e-6 l=47.5e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=mp}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2P model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=ap}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=vcc}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R3P w=0.5e-6 l=459e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=ap}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1N w=0.5e-6 l=95e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=in}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=mn}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1N model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=mn}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=vcc}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2N w=0.5e-6 l=47.5e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=mn}
C {lab_pin.sym} 1400 30 0 0 {name=l16 lab=an}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C2N model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=an}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=vcc}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R3N w=0.5e-6 l=459e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l19 lab=an}
C {lab_pin.sym} 1800 30 0 0 {name=l20 lab=vss}
C {capa.sym} 0 300 0 0 {name=CWMP value=1f m=1}
C {lab_pin.sym} 0 270 0 0 {name=l21 lab=mp}
C {lab_pin.sym} 0 330 0 0 {name=l22 lab=vss}
C {capa.sym} 200 300 0 0 {name=CWMN value=1f m=1}
C {lab_pin.sym} 200 270 0 0 {name=l23 lab=mn}
C {lab_pin.sym} 200 330 0 0 {name=l24 lab=vss}
C {capa.sym} 400 300 0 0 {name=CWAP value=3f m=1}
C {lab_pin.sym} 400 270 0 0 {name=l25 lab=ap}
C {lab_pin.sym} 400 330 0 0 {name=l26 lab=vss}
C {capa.sym} 600 300 0 0 {name=CWAN value=3f m=1}
C {lab_pin.sym} 600 270 0 0 {name=l27 lab=an}
C {lab_pin.sym} 600 330 0 0 {name=l28 lab=vss}
