v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dcc_lpf - replica low-pass filter of the duty detector: the average of one quarter-rate clock (I or Q), differential, taken behind its limiter dcc_lim (cells/dcc_lim.sch), which the carve clock pins switch
Topology: per side a two-section RC ladder of rppd and cap_cmim, R1P C1P R2P C2P (R1N ... on the n side), the capacitors to vcc (dcc_lim's levels hang from vcc, so vcc noise is common to input and output), ending in a divider R3P R3N to vss that puts the comparator's inputs at 0.763 x the limiter's output level. No current source, no active device.
Operating point: the input is dcc_lim's follower output (about 300 ohm), its level 1.333 V at tt, 1.224 V at ss_hot, 1.135 V at ss_cold, 1.481 V at ff_cold (benches/dcc.py on the clock path, code 32, rerun with the present bias_gen; 1.338 / 1.241 / 1.143 / 1.482 V before, the levels that benches/dcc_lpf_tran.py and benches/strongarm_tran.py still use); ap and an sit at 0.762 x that, 1.02 / 0.93 / 0.86 / 1.13 V, where the strongarm input pair stays saturated while it integrates (docs/failures/dcc-strongarm-input-headroom.md; at ff_cold 20 mV above the 1.11 V of the former 0.7 x the pins' level: benches/strongarm_tran.py at ff_cold, no mismatch and MOS-mismatch seeds 1 and 2, gave residuals -1.1, 1.9 / 0.9 and -0.1 / 4.9 mV, I / Q, as before; at ss_cold decisions took 1.5 to 1.6 ns on average and 2.5 ns at the longest, against the 6.4 ns after which the logic reads them). DC current from each limiter output 1.34 V / 316 kohm = 4.2 uA at tt. No VCE or VBC (no HBT); the MIM capacitors see 1.1 to 1.5 V.
Sizes and reasons: R1 rppd w 0.5 um l 95 um (190 squares, about 50 kohm) and C1 cap_cmim 8.16 x 8.16 um (100 fF): first pole R1 x C1 about 5 ns; R2 0.5 x 47.5 um (about 25 kohm) and C2 14.14 x 14.14 um (300 fF): second pole about 17 ns at the output's 57 kohm Thevenin resistance; so that a code step settles within the logic's 32 wclk cycles (204.8 ns) and the 2.5 GHz ripple is under 0.15 mV. C2 is the largest capacitor: it takes the comparator's kickback, which moved ap - an by under 1 mV in a probe of the offset deck at tt and died out within 5 ns. R3 0.5 x 459 um (about 241 kohm): R3 / (R1 + R2 + R3) = 0.763 puts the comparator's inputs at 1.02 V at tt, where the former 0.7 x the pins' level put them (dcc_lim's output sits 0.16 V below the pins' common mode); the limiter's level follows vcc, so the corners spread from 0.87 to 1.13 V. R1 is 170 times the follower's output resistance, so the current the filter draws while it settles moves the limiter's average by about 0.6 % of the filter's own difference (docs/failures/dcc-lim-filter-start.md). w 0.5 um: the divider's ratio matches to about 0.35 % rms between the two sides (the kit's rppd mismatch scales with area; 8 single resistors each: 0.30 % rms at 0.5 x 95 um, 0.14 % at 0.5 x 332.5 um), which at (1 - 0.763) x 1.34 V of level is about 1 mV at the comparator, 0.1 % of duty at 12 mV per %; it is part of the residual that benches/dcc.py measures in each sample.
Wire estimates (wire capacitor): 1 fF on mp, mn; 3 fF on ap, an.
Bench benches/dcc_lpf_tran.py (ac and step; the cell driven through 300 ohm per side at dcc_lim's output level, loaded by strongarm with clk low), schematic, tt / ss_hot / ss_cold / ff_cold (rerun at all four with the present bias_gen: the same figures to the digits given): DC gain 0.7618 / 0.7619 / 0.7619 / 0.7616, so 12.19 mV of ap - an per % of duty of the limiter's +-0.8 V clock; attenuation at 2.5 GHz 80.7 / 84.0 / 83.8 / 77.3 dB, ripple 94 / 64 / 66 / 140 uV for the limiter's +-0.8 V square clock; delay at DC (first moment of the step response) 23.6 / 28.7 / 28.1 / 19.5 ns; settling after a 1 % duty step to within 1 % 104 / 126 / 123 / 86 ns, to within 0.1 mV 108 / 131 / 129 / 89 ns (the logic waits 204.8 ns). The same bench gives dcc_lim's figures (its header). benches/dcc.py measures the detector's gain on the clock path at the limiters' outputs (the pins' real edges included): 14.0 to 17.5 mV per % over the corners (I and Q, no mismatch), see cells/dcc_lim.sch.} -400 -1500 0 0 0.3 0.3 {}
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
