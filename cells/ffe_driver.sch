v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ffe_driver: segmented CML output driver, 16 segments summing three taps, output = main - pre - post, 50 ohm rppd back-termination to vcc on txp and txn, tap inputs shifted down inside the driver.
Topology: segment k has one always-on tail of 22 npn13G2v units on vb, QTAk Nx=8, QTBk Nx=8 and QTCk Nx=6 (El=1) over REk, 22 unit rppd in parallel, steered by two sg13_hv_nmos cascode switches either to its main pair,
npn13G2 with the mainp side on the txn collector, or to its alternate pair, the pre tap for k = 0 to 7 and the post tap for k = 8 to 15, whose collectors are crossed so that the tap subtracts. 32 pairs in all, summed on txp and txn.
Level shift: each tap input reaches its pair bases (lprep to lpostn) through RD, 1.6 kohm of rppd bypassed by CC (MIM, 1.75 pF for main, 0.5 pF for pre and post); a sink QLS (npn13G2v Nx=4 on vb over RLE, four 2.43 kohm rppd units, about 165 uA,
a mirror of the tail units scaled by its emitter resistors) pulls each base net down through RLC (3.0 kohm): RD x 165 uA = 0.26 V below the input, plus the conducting pairs' base current through RD on the high side. The edges pass through CC.
RPU, 1.88 kohm from vcc to each input, gives back the sink's current at the input's low level (0.31 V across it).
Codes: thermometer pins from the logic (qc_logic decodes its 4-bit register codes 0 to 8): ffe_pre<k> high sends segment k (0 to 7) to pre, ffe_post<k> high sends segment 8 + k to post;
the others stay on main. Both codes 0: all 16 on main, 0 dB. post 6: main 10, 20 log10 16/4 = 12.0 dB. post 7: 18.1 dB. post 8: the run level cancels.
Switch drive: per segment a cross-coupled hv latch on vgh, set by its code pin t and its inverse tb (one lv inverter per segment) at vdd, takes one switch gate to vgh and the other to vss. vgh = vcc - 0.3 V: ten bias units (QGHA, QGHB Nx=5 over RGE, 0.5 mA) through RGH, 600 ohm,
the units' collectors behind RGC (400 ohm); each gate has 150 fF of MIM.
Figures, corners tt / ss_hot / ss_cold / ff_cold of the specification. Extracted means the drawn block (layout/ffe_driver.py, 186.0 x 419.1 um) with its wiring capacitance and its drawn wires' resistance at each corner's temperature (build/pex/ffe_driver_rc_reduced.spice, make layout;
Magic's own resistance extraction leaves the HBTs off its networks: docs/failures/driver-magic-rc-extraction.md), pad_esd's extraction, bias_gen's schematic, taps from L1 sources with 25 ps edges behind carve_mux4's output resistance (60 ohm main, 121 ohm pre and post), the pads into 50 ohm per side:
python3 benches/nearend.py --corner C (or signoff sim signoff/quadcarve.toml nearend --corner C --samples 0 --out build/sim/...), benches/ffe_driver_vbc.py likewise, signoff sim ... rl.
Near end, benches/nearend.py, extracted, settled (a balanced start, 50 bits of PRBS7, then a PRBS7 period and runs of 31): swing, FFE off, 900.1 / 945.5 / 938.6 / 853.6 mVppd (at least 800); deemph_min, taps off, -0.006 / -0.079 / -0.012 / +0.033 dB (the row: -0.1 .. 0.1 dB);
deemph_max, post 7, 18.00 / 17.63 / 18.01 / 18.10 dB (at least 12); the run level's droop over 31 symbols 0.20 / 2.14 / 0.38 / 0.21 percent (the level shift's shelf at ss_hot); slowest 20-80 percent edge 20.2 / 23.7 / 20.9 / 18.2 ps (at most 40);
AC common mode, FFE off, 10.42 / 8.65 / 10.47 / 11.84 mV rms (at most 12; 12.09 / 10.08 / 12.16 / 13.76 with 40 um switches); vcc current of the driver and its pads 18.71 / 18.83 / 18.68 / 18.67 mA.
A flatter level shift (smaller RD, larger sinks) was tried and not kept: it widens deemph_min's spread over the corners past the row (docs/failures/driver-nearend-settling.md).
Inner junctions, benches/ffe_driver_vbc.py, extracted (the VBIC instances' vbc; runs taps off, pre 1, post 1, post 7, pre 1 post 5, each over 1010, 31 ones, 31 zeros, 1001): largest forward inner VBC of the pairs 0.303 / 0.314 / 0.307 / 0.305 V
against the kit's npn13G2 limit 0.55 / 0.37 / 0.58 / 0.63 V (fT 10 percent down at the pairs' density); the worst is a one-unit code (an alternate pair of segment 0 or 8 in pre 1 or post 1: its base net carries one pair's base current through RD).
Tail units inner 0.073 / 0.274 / 0.303 / -0.130 V (limit 0.57 / 0.45 / 0.62 / 0.61 V); sinks and vgh units reverse biased. Terminal VCE at most: pairs 1.300 / 1.332 / 1.375 / 1.272 V (rating 1.4 V; the largest is the pair turning on at an edge while the emitters dip:
the shift adds to VBE across the off pair, which is why the sink stops at 165 uA); tails at least 0.77 / 0.50 / 0.57 / 0.99 V; sinks 1.27 to 1.59 / 0.96 to 1.35 / 1.05 to 1.38 / 1.49 to 1.81 V, vgh units 1.89 / 1.69 / 1.71 / 2.07 V (npn13G2v rating 2.2 V).
Return loss, benches/rl.sp (.ac, 100 ohm differential port at the pads, FFE off, biased, taps behind 60 ohm), worst from 10 MHz to 5 GHz: extracted 10.74 / 9.41 / 10.11 / 11.29 dB (at least 8).
Not rerun with this schematic: benches/ffe_driver_tran.py with three carve_mux4 (its four runs exceed its 3600 s on the extraction, docs/failures/driver-tran-bench-cost.md).
Sizes:
pairs npn13G2 Nx=1: 1.09 mA on one 0.07 x 0.9 um emitter, rated 3 mA; the smallest device keeps the 16 bases on main and 8 on pre or post light.
tails 22 units per segment: at ff_cold the back-termination is 45.3 ohm, rppd minus 10 percent, and 16 mA would give 16 mA x 23.8 ohm x 2 = 761 mVppd, below the 800 of the specification. Written as Nx=8 + 8 + 6 because the kit's
npn13G2v PCell stops at Nx=8 and its model's substrate capacitance turns negative above Nx=8.5 (docs/failures/driver-nx-over-8-tail.md); RE is the 2 kohm unit with m=22, so the ratio to the bias reference is exact in both netlists.
switches MSM MSA sg13_hv_nmos w 32 um l 0.45 um ng 8: hv because the unused pair's floating emitter sits near 2.1 V; 32 um so that with the gate at vcc - 0.3 V the tails keep their VCE at 0.50 V at ss_hot (0.56 V at 40 um; their inner VBC 0.27 V against 0.45 V),
while the emitter node carries less of the drains' capacitance: it takes charge from the tail at every crossing, the common-mode spike at the pads (ff_cold 13.76 mV rms at 40 um, 11.84 at 32; 28 um: 10.98, but deemph_min at ss_hot -0.091 dB).
RD 1.6 kohm (w 0.5 um, l 2.85 um), CCA 0.5 pF (18.3 x 18.3 um) against about 0.1 pF of 8 bases and wire; CCM 25.8 x 45.1 um, about 1.75 pF, against about 0.3 pF on each main base net (16 switching bases and 82 fF of extracted wire): past 1.75 pF the CC part outgrows the DC part at ss_hot
(docs/failures/driver-layout-deemph-min-extracted.md, history in the commit log). RD x (CC + bases) is about 3 ns for main, computed.
QLS npn13G2v Nx=4 El=1 on vb with RLE rppd w 0.5 um l 4.42 um m=4 (2.43 kohm a unit): 165 uA, 0.26 V across RD. Why 165 uA: the pairs' inner VBC at ss_hot falls with the shift (0.533 V at 50 uA, 0.305 at 165, 0.259 at 200 uA), and so does deemph_min's spread over the corners,
but the off pair's VCE grows with it (1.375 V at ss_cold at 165 uA, 1.423 V at 200 uA, over the 1.4 V rating); a resistive sink (8.8 kohm, 250 uA) divides the DC path by 1 / (1 + shift / base level) and left deemph_min at +0.22 dB at ff_cold (docs/failures/driver-vbc-inner-junction.md).
A sink of current keeps the DC division near 1. RLC rppd w 0.5 um l 5.52 um, 3.0 kohm: 0.5 V off the sink's VCE (at most 1.81 V at ff_cold against 2.2 V), and it keeps the sink's collector capacitance off the base net (15 fF there cost 15 mdB of deemph_min at ss_hot behind 1.5 kohm, 2 mdB behind 3 kohm).
RPU rppd w 0.5 um l 3.37 um, 1.88 kohm: 165 uA at vcc - 0.31 V, none at vcc; it loads the carve output with 1.88 kohm, 3 percent of its 60.5 ohm. RGC 400 ohm (w 2 um, l 2.83 um): 0.2 V at 0.5 mA off the vgh units' VCE, which would be about 2.2 V at ff_cold without it.
latch MLM MLA hv nmos 8 / 0.45 um driven at vdd, keepers MKM MKA hv pmos 1 / 0.45 um on vgh: static; the nmos, driven at 1.14 V at ss, still wins, and the keepers charge each switch gate within a few ns of power-up (docs/failures/driver-slow-power-up.md).
inverters MINN MINP sg13_lv, nmos 0.5 / 0.13 um, pmos 1 / 0.13 um: static, no speed needed.
RTP RTN rppd w 20 um l 3.58 um: 3.5 ohm of heads plus 46.5 ohm of body = 50.0 ohm; 20 um wide so that 17.5 mA, the tails' current and the worst DC case with the far end open, is 0.88 mA/um against the 1.2 mA/um rating.
RGH rppd w 2 um l 4.35 um = 600 ohm against ten units (0.5 mA): the 0.3 V of vgh, from a source low enough to charge the 32 switch gates within a few ns. CGH cap_cmim 20 x 20 um, 0.6 pF on vgh; CKM CKA 10 x 10 um, 150 fF per gate.
CDV cap_cmim 30 x 30 um, 1.35 pF on vb: the tails' base-collector capacitance couples the edges into vb.
Wire loads: the schematic carries none; the layout and its extraction bring the real ones (layout/ffe_driver.py's header): txp 89.5, txn 86.7 fF; lmainp 82.3, lmainn 82.0, lpostp 71.4, lpostn 69.4, lprep 70.8, lpren 70.2 fF; tap inputs 10.5 to 17.2 fF; vb 684 fF; all wiring 3134 fF.
Load on vb: 352 tail units, 24 sink units and 10 vgh units, always on.} -600 -2700 0 0 0.3 0.3 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=prep}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=pren}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=mainp}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=mainn}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=postp}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=postn}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=ffe_pre0}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=ffe_pre1}
C {ipin.sym} -600 -280 0 0 {name=p9 lab=ffe_pre2}
C {ipin.sym} -600 -240 0 0 {name=p10 lab=ffe_pre3}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=ffe_pre4}
C {ipin.sym} -600 -160 0 0 {name=p12 lab=ffe_pre5}
C {ipin.sym} -600 -120 0 0 {name=p13 lab=ffe_pre6}
C {ipin.sym} -600 -80 0 0 {name=p14 lab=ffe_pre7}
C {ipin.sym} -600 -40 0 0 {name=p15 lab=ffe_post0}
C {ipin.sym} -600 0 0 0 {name=p16 lab=ffe_post1}
C {ipin.sym} -600 40 0 0 {name=p17 lab=ffe_post2}
C {ipin.sym} -600 80 0 0 {name=p18 lab=ffe_post3}
C {ipin.sym} -600 120 0 0 {name=p19 lab=ffe_post4}
C {ipin.sym} -600 160 0 0 {name=p20 lab=ffe_post5}
C {ipin.sym} -600 200 0 0 {name=p21 lab=ffe_post6}
C {ipin.sym} -600 240 0 0 {name=p22 lab=ffe_post7}
C {opin.sym} -600 280 0 0 {name=p23 lab=txp}
C {opin.sym} -600 320 0 0 {name=p24 lab=txn}
C {ipin.sym} -600 360 0 0 {name=p25 lab=vb}
C {iopin.sym} -600 400 0 0 {name=p26 lab=vcc}
C {iopin.sym} -600 440 0 0 {name=p27 lab=vdd}
C {iopin.sym} -600 480 0 0 {name=p28 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=RTP w=20e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 1200 -170 0 1 {name=l2 lab=txp}
C {sg13g2_pr/rppd.sym} 1300 -200 0 0 {name=RTN w=20e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -230 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} 1300 -170 0 1 {name=l4 lab=txn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QMA[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=txn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=lmainp}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=em15,em14,em13,em12,em11,em10,em9,em8,em7,em6,em5,em4,em3,em2,em1,em0}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QMB[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=txp}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=lmainn}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=em15,em14,em13,em12,em11,em10,em9,em8,em7,em6,em5,em4,em3,em2,em1,em0}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QAA[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=txp}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=lpostp*8,lprep*8}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=ea15,ea14,ea13,ea12,ea11,ea10,ea9,ea8,ea7,ea6,ea5,ea4,ea3,ea2,ea1,ea0}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QAB[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l17 lab=txn}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=lpostn*8,lpren*8}
C {lab_pin.sym} 920 30 0 1 {name=l19 lab=ea15,ea14,ea13,ea12,ea11,ea10,ea9,ea8,ea7,ea6,ea5,ea4,ea3,ea2,ea1,ea0}
C {lab_pin.sym} 920 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 200 0 0 {name=MSM[15:0] l=0.45u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 1 {name=l21 lab=em15,em14,em13,em12,em11,em10,em9,em8,em7,em6,em5,em4,em3,em2,em1,em0}
C {lab_pin.sym} 130 200 0 0 {name=l22 lab=gm15,gm14,gm13,gm12,gm11,gm10,gm9,gm8,gm7,gm6,gm5,gm4,gm3,gm2,gm1,gm0}
C {lab_pin.sym} 170 230 0 1 {name=l23 lab=tc15,tc14,tc13,tc12,tc11,tc10,tc9,tc8,tc7,tc6,tc5,tc4,tc3,tc2,tc1,tc0}
C {lab_pin.sym} 170 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 200 0 0 {name=MSA[15:0] l=0.45u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l25 lab=ea15,ea14,ea13,ea12,ea11,ea10,ea9,ea8,ea7,ea6,ea5,ea4,ea3,ea2,ea1,ea0}
C {lab_pin.sym} 730 200 0 0 {name=l26 lab=ga15,ga14,ga13,ga12,ga11,ga10,ga9,ga8,ga7,ga6,ga5,ga4,ga3,ga2,ga1,ga0}
C {lab_pin.sym} 770 230 0 1 {name=l27 lab=tc15,tc14,tc13,tc12,tc11,tc10,tc9,tc8,tc7,tc6,tc5,tc4,tc3,tc2,tc1,tc0}
C {lab_pin.sym} 770 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 450 500 0 0 {name=RE[15:0] w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=22}
C {lab_pin.sym} 450 470 0 1 {name=l33 lab=te15,te14,te13,te12,te11,te10,te9,te8,te7,te6,te5,te4,te3,te2,te1,te0}
C {lab_pin.sym} 450 530 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 650 500 0 0 {name=CDV model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 470 0 1 {name=l35 lab=vb}
C {lab_pin.sym} 650 530 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MKM[15:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l37 lab=vgh}
C {lab_pin.sym} -20 700 0 0 {name=l38 lab=ga15,ga14,ga13,ga12,ga11,ga10,ga9,ga8,ga7,ga6,ga5,ga4,ga3,ga2,ga1,ga0}
C {lab_pin.sym} 20 730 0 1 {name=l39 lab=gm15,gm14,gm13,gm12,gm11,gm10,gm9,gm8,gm7,gm6,gm5,gm4,gm3,gm2,gm1,gm0}
C {lab_pin.sym} 20 700 0 1 {name=l40 lab=vgh}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 700 0 0 {name=MKA[15:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l41 lab=vgh}
C {lab_pin.sym} 180 700 0 0 {name=l42 lab=gm15,gm14,gm13,gm12,gm11,gm10,gm9,gm8,gm7,gm6,gm5,gm4,gm3,gm2,gm1,gm0}
C {lab_pin.sym} 220 730 0 1 {name=l43 lab=ga15,ga14,ga13,ga12,ga11,ga10,ga9,ga8,ga7,ga6,ga5,ga4,ga3,ga2,ga1,ga0}
C {lab_pin.sym} 220 700 0 1 {name=l44 lab=vgh}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=MLM[15:0] l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l45 lab=gm15,gm14,gm13,gm12,gm11,gm10,gm9,gm8,gm7,gm6,gm5,gm4,gm3,gm2,gm1,gm0}
C {lab_pin.sym} 380 700 0 0 {name=l46 lab=ffe_post7,ffe_post6,ffe_post5,ffe_post4,ffe_post3,ffe_post2,ffe_post1,ffe_post0,ffe_pre7,ffe_pre6,ffe_pre5,ffe_pre4,ffe_pre3,ffe_pre2,ffe_pre1,ffe_pre0}
C {lab_pin.sym} 420 730 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=MLA[15:0] l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l49 lab=ga15,ga14,ga13,ga12,ga11,ga10,ga9,ga8,ga7,ga6,ga5,ga4,ga3,ga2,ga1,ga0}
C {lab_pin.sym} 580 700 0 0 {name=l50 lab=tb15,tb14,tb13,tb12,tb11,tb10,tb9,tb8,tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
C {lab_pin.sym} 620 730 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 700 0 1 {name=l52 lab=vss}
C {sg13g2_pr/rppd.sym} 900 450 0 0 {name=RGH w=2e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 420 0 1 {name=l400 lab=vcc}
C {lab_pin.sym} 900 480 0 1 {name=l401 lab=vgh}
C {sg13g2_pr/rppd.sym} 1100 650 0 0 {name=RGE w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=10}
C {lab_pin.sym} 1100 620 0 1 {name=l406 lab=ghe}
C {lab_pin.sym} 1100 680 0 1 {name=l407 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 450 0 0 {name=CGH model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 420 0 1 {name=l408 lab=vgh}
C {lab_pin.sym} 1200 480 0 1 {name=l409 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=CKM[15:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l410 lab=gm15,gm14,gm13,gm12,gm11,gm10,gm9,gm8,gm7,gm6,gm5,gm4,gm3,gm2,gm1,gm0}
C {lab_pin.sym} 800 830 0 1 {name=l411 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=CKA[15:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 1 {name=l412 lab=ga15,ga14,ga13,ga12,ga11,ga10,ga9,ga8,ga7,ga6,ga5,ga4,ga3,ga2,ga1,ga0}
C {lab_pin.sym} 900 830 0 1 {name=l413 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=MINN[15:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l57 lab=tb15,tb14,tb13,tb12,tb11,tb10,tb9,tb8,tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
C {lab_pin.sym} -20 950 0 0 {name=l58 lab=ffe_post7,ffe_post6,ffe_post5,ffe_post4,ffe_post3,ffe_post2,ffe_post1,ffe_post0,ffe_pre7,ffe_pre6,ffe_pre5,ffe_pre4,ffe_pre3,ffe_pre2,ffe_pre1,ffe_pre0}
C {lab_pin.sym} 20 980 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 950 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 950 0 0 {name=MINP[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 920 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 180 950 0 0 {name=l62 lab=ffe_post7,ffe_post6,ffe_post5,ffe_post4,ffe_post3,ffe_post2,ffe_post1,ffe_post0,ffe_pre7,ffe_pre6,ffe_pre5,ffe_pre4,ffe_pre3,ffe_pre2,ffe_pre1,ffe_pre0}
C {lab_pin.sym} 220 980 0 1 {name=l63 lab=tb15,tb14,tb13,tb12,tb11,tb10,tb9,tb8,tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
C {lab_pin.sym} 220 950 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RD[5:0] w=0.5e-6 l=2.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 1 {name=l500 lab=prep,pren,mainp,mainn,postp,postn}
C {lab_pin.sym} 1600 230 0 1 {name=l501 lab=lprep,lpren,lmainp,lmainn,lpostp,lpostn}
C {sg13g2_pr/cap_cmim.sym} 1700 200 0 0 {name=CCM[1:0] model=cap_cmim w=25.8e-6 l=45.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l502 lab=mainp,mainn}
C {lab_pin.sym} 1700 230 0 1 {name=l503 lab=lmainp,lmainn}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CCA[3:0] model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l504 lab=prep,pren,postp,postn}
C {lab_pin.sym} 1800 230 0 1 {name=l505 lab=lprep,lpren,lpostp,lpostn}
C {sg13g2_pr/npn13G2v.sym} 2000 1700 0 0 {name=QTA0 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2020 1670 0 1 {name=lt0c0 lab=tc0}
C {lab_pin.sym} 1980 1700 0 0 {name=lt0b0 lab=vb}
C {lab_pin.sym} 2020 1730 0 1 {name=lt0e0 lab=te0}
C {lab_pin.sym} 2020 1700 0 1 {name=lt0s0 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2120 1700 0 0 {name=QTA1 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2140 1670 0 1 {name=lt0c1 lab=tc1}
C {lab_pin.sym} 2100 1700 0 0 {name=lt0b1 lab=vb}
C {lab_pin.sym} 2140 1730 0 1 {name=lt0e1 lab=te1}
C {lab_pin.sym} 2140 1700 0 1 {name=lt0s1 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2240 1700 0 0 {name=QTA2 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2260 1670 0 1 {name=lt0c2 lab=tc2}
C {lab_pin.sym} 2220 1700 0 0 {name=lt0b2 lab=vb}
C {lab_pin.sym} 2260 1730 0 1 {name=lt0e2 lab=te2}
C {lab_pin.sym} 2260 1700 0 1 {name=lt0s2 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2360 1700 0 0 {name=QTA3 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2380 1670 0 1 {name=lt0c3 lab=tc3}
C {lab_pin.sym} 2340 1700 0 0 {name=lt0b3 lab=vb}
C {lab_pin.sym} 2380 1730 0 1 {name=lt0e3 lab=te3}
C {lab_pin.sym} 2380 1700 0 1 {name=lt0s3 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2480 1700 0 0 {name=QTA4 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2500 1670 0 1 {name=lt0c4 lab=tc4}
C {lab_pin.sym} 2460 1700 0 0 {name=lt0b4 lab=vb}
C {lab_pin.sym} 2500 1730 0 1 {name=lt0e4 lab=te4}
C {lab_pin.sym} 2500 1700 0 1 {name=lt0s4 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2600 1700 0 0 {name=QTA5 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2620 1670 0 1 {name=lt0c5 lab=tc5}
C {lab_pin.sym} 2580 1700 0 0 {name=lt0b5 lab=vb}
C {lab_pin.sym} 2620 1730 0 1 {name=lt0e5 lab=te5}
C {lab_pin.sym} 2620 1700 0 1 {name=lt0s5 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2720 1700 0 0 {name=QTA6 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2740 1670 0 1 {name=lt0c6 lab=tc6}
C {lab_pin.sym} 2700 1700 0 0 {name=lt0b6 lab=vb}
C {lab_pin.sym} 2740 1730 0 1 {name=lt0e6 lab=te6}
C {lab_pin.sym} 2740 1700 0 1 {name=lt0s6 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2840 1700 0 0 {name=QTA7 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2860 1670 0 1 {name=lt0c7 lab=tc7}
C {lab_pin.sym} 2820 1700 0 0 {name=lt0b7 lab=vb}
C {lab_pin.sym} 2860 1730 0 1 {name=lt0e7 lab=te7}
C {lab_pin.sym} 2860 1700 0 1 {name=lt0s7 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2960 1700 0 0 {name=QTA8 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2980 1670 0 1 {name=lt0c8 lab=tc8}
C {lab_pin.sym} 2940 1700 0 0 {name=lt0b8 lab=vb}
C {lab_pin.sym} 2980 1730 0 1 {name=lt0e8 lab=te8}
C {lab_pin.sym} 2980 1700 0 1 {name=lt0s8 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3080 1700 0 0 {name=QTA9 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 3100 1670 0 1 {name=lt0c9 lab=tc9}
C {lab_pin.sym} 3060 1700 0 0 {name=lt0b9 lab=vb}
C {lab_pin.sym} 3100 1730 0 1 {name=lt0e9 lab=te9}
C {lab_pin.sym} 3100 1700 0 1 {name=lt0s9 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3200 1700 0 0 {name=QTA10 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 3220 1670 0 1 {name=lt0c10 lab=tc10}
C {lab_pin.sym} 3180 1700 0 0 {name=lt0b10 lab=vb}
C {lab_pin.sym} 3220 1730 0 1 {name=lt0e10 lab=te10}
C {lab_pin.sym} 3220 1700 0 1 {name=lt0s10 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3320 1700 0 0 {name=QTA11 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 3340 1670 0 1 {name=lt0c11 lab=tc11}
C {lab_pin.sym} 3300 1700 0 0 {name=lt0b11 lab=vb}
C {lab_pin.sym} 3340 1730 0 1 {name=lt0e11 lab=te11}
C {lab_pin.sym} 3340 1700 0 1 {name=lt0s11 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3440 1700 0 0 {name=QTA12 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 3460 1670 0 1 {name=lt0c12 lab=tc12}
C {lab_pin.sym} 3420 1700 0 0 {name=lt0b12 lab=vb}
C {lab_pin.sym} 3460 1730 0 1 {name=lt0e12 lab=te12}
C {lab_pin.sym} 3460 1700 0 1 {name=lt0s12 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3560 1700 0 0 {name=QTA13 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 3580 1670 0 1 {name=lt0c13 lab=tc13}
C {lab_pin.sym} 3540 1700 0 0 {name=lt0b13 lab=vb}
C {lab_pin.sym} 3580 1730 0 1 {name=lt0e13 lab=te13}
C {lab_pin.sym} 3580 1700 0 1 {name=lt0s13 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3680 1700 0 0 {name=QTA14 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 3700 1670 0 1 {name=lt0c14 lab=tc14}
C {lab_pin.sym} 3660 1700 0 0 {name=lt0b14 lab=vb}
C {lab_pin.sym} 3700 1730 0 1 {name=lt0e14 lab=te14}
C {lab_pin.sym} 3700 1700 0 1 {name=lt0s14 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3800 1700 0 0 {name=QTA15 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 3820 1670 0 1 {name=lt0c15 lab=tc15}
C {lab_pin.sym} 3780 1700 0 0 {name=lt0b15 lab=vb}
C {lab_pin.sym} 3820 1730 0 1 {name=lt0e15 lab=te15}
C {lab_pin.sym} 3820 1700 0 1 {name=lt0s15 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2000 1850 0 0 {name=QTB0 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2020 1820 0 1 {name=lt1c0 lab=tc0}
C {lab_pin.sym} 1980 1850 0 0 {name=lt1b0 lab=vb}
C {lab_pin.sym} 2020 1880 0 1 {name=lt1e0 lab=te0}
C {lab_pin.sym} 2020 1850 0 1 {name=lt1s0 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2120 1850 0 0 {name=QTB1 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2140 1820 0 1 {name=lt1c1 lab=tc1}
C {lab_pin.sym} 2100 1850 0 0 {name=lt1b1 lab=vb}
C {lab_pin.sym} 2140 1880 0 1 {name=lt1e1 lab=te1}
C {lab_pin.sym} 2140 1850 0 1 {name=lt1s1 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2240 1850 0 0 {name=QTB2 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2260 1820 0 1 {name=lt1c2 lab=tc2}
C {lab_pin.sym} 2220 1850 0 0 {name=lt1b2 lab=vb}
C {lab_pin.sym} 2260 1880 0 1 {name=lt1e2 lab=te2}
C {lab_pin.sym} 2260 1850 0 1 {name=lt1s2 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2360 1850 0 0 {name=QTB3 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2380 1820 0 1 {name=lt1c3 lab=tc3}
C {lab_pin.sym} 2340 1850 0 0 {name=lt1b3 lab=vb}
C {lab_pin.sym} 2380 1880 0 1 {name=lt1e3 lab=te3}
C {lab_pin.sym} 2380 1850 0 1 {name=lt1s3 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2480 1850 0 0 {name=QTB4 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2500 1820 0 1 {name=lt1c4 lab=tc4}
C {lab_pin.sym} 2460 1850 0 0 {name=lt1b4 lab=vb}
C {lab_pin.sym} 2500 1880 0 1 {name=lt1e4 lab=te4}
C {lab_pin.sym} 2500 1850 0 1 {name=lt1s4 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2600 1850 0 0 {name=QTB5 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2620 1820 0 1 {name=lt1c5 lab=tc5}
C {lab_pin.sym} 2580 1850 0 0 {name=lt1b5 lab=vb}
C {lab_pin.sym} 2620 1880 0 1 {name=lt1e5 lab=te5}
C {lab_pin.sym} 2620 1850 0 1 {name=lt1s5 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2720 1850 0 0 {name=QTB6 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2740 1820 0 1 {name=lt1c6 lab=tc6}
C {lab_pin.sym} 2700 1850 0 0 {name=lt1b6 lab=vb}
C {lab_pin.sym} 2740 1880 0 1 {name=lt1e6 lab=te6}
C {lab_pin.sym} 2740 1850 0 1 {name=lt1s6 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2840 1850 0 0 {name=QTB7 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2860 1820 0 1 {name=lt1c7 lab=tc7}
C {lab_pin.sym} 2820 1850 0 0 {name=lt1b7 lab=vb}
C {lab_pin.sym} 2860 1880 0 1 {name=lt1e7 lab=te7}
C {lab_pin.sym} 2860 1850 0 1 {name=lt1s7 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2960 1850 0 0 {name=QTB8 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2980 1820 0 1 {name=lt1c8 lab=tc8}
C {lab_pin.sym} 2940 1850 0 0 {name=lt1b8 lab=vb}
C {lab_pin.sym} 2980 1880 0 1 {name=lt1e8 lab=te8}
C {lab_pin.sym} 2980 1850 0 1 {name=lt1s8 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3080 1850 0 0 {name=QTB9 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 3100 1820 0 1 {name=lt1c9 lab=tc9}
C {lab_pin.sym} 3060 1850 0 0 {name=lt1b9 lab=vb}
C {lab_pin.sym} 3100 1880 0 1 {name=lt1e9 lab=te9}
C {lab_pin.sym} 3100 1850 0 1 {name=lt1s9 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3200 1850 0 0 {name=QTB10 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 3220 1820 0 1 {name=lt1c10 lab=tc10}
C {lab_pin.sym} 3180 1850 0 0 {name=lt1b10 lab=vb}
C {lab_pin.sym} 3220 1880 0 1 {name=lt1e10 lab=te10}
C {lab_pin.sym} 3220 1850 0 1 {name=lt1s10 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3320 1850 0 0 {name=QTB11 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 3340 1820 0 1 {name=lt1c11 lab=tc11}
C {lab_pin.sym} 3300 1850 0 0 {name=lt1b11 lab=vb}
C {lab_pin.sym} 3340 1880 0 1 {name=lt1e11 lab=te11}
C {lab_pin.sym} 3340 1850 0 1 {name=lt1s11 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3440 1850 0 0 {name=QTB12 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 3460 1820 0 1 {name=lt1c12 lab=tc12}
C {lab_pin.sym} 3420 1850 0 0 {name=lt1b12 lab=vb}
C {lab_pin.sym} 3460 1880 0 1 {name=lt1e12 lab=te12}
C {lab_pin.sym} 3460 1850 0 1 {name=lt1s12 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3560 1850 0 0 {name=QTB13 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 3580 1820 0 1 {name=lt1c13 lab=tc13}
C {lab_pin.sym} 3540 1850 0 0 {name=lt1b13 lab=vb}
C {lab_pin.sym} 3580 1880 0 1 {name=lt1e13 lab=te13}
C {lab_pin.sym} 3580 1850 0 1 {name=lt1s13 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3680 1850 0 0 {name=QTB14 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 3700 1820 0 1 {name=lt1c14 lab=tc14}
C {lab_pin.sym} 3660 1850 0 0 {name=lt1b14 lab=vb}
C {lab_pin.sym} 3700 1880 0 1 {name=lt1e14 lab=te14}
C {lab_pin.sym} 3700 1850 0 1 {name=lt1s14 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3800 1850 0 0 {name=QTB15 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 3820 1820 0 1 {name=lt1c15 lab=tc15}
C {lab_pin.sym} 3780 1850 0 0 {name=lt1b15 lab=vb}
C {lab_pin.sym} 3820 1880 0 1 {name=lt1e15 lab=te15}
C {lab_pin.sym} 3820 1850 0 1 {name=lt1s15 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2000 2000 0 0 {name=QTC0 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 2020 1970 0 1 {name=lt2c0 lab=tc0}
C {lab_pin.sym} 1980 2000 0 0 {name=lt2b0 lab=vb}
C {lab_pin.sym} 2020 2030 0 1 {name=lt2e0 lab=te0}
C {lab_pin.sym} 2020 2000 0 1 {name=lt2s0 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2120 2000 0 0 {name=QTC1 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 2140 1970 0 1 {name=lt2c1 lab=tc1}
C {lab_pin.sym} 2100 2000 0 0 {name=lt2b1 lab=vb}
C {lab_pin.sym} 2140 2030 0 1 {name=lt2e1 lab=te1}
C {lab_pin.sym} 2140 2000 0 1 {name=lt2s1 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2240 2000 0 0 {name=QTC2 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 2260 1970 0 1 {name=lt2c2 lab=tc2}
C {lab_pin.sym} 2220 2000 0 0 {name=lt2b2 lab=vb}
C {lab_pin.sym} 2260 2030 0 1 {name=lt2e2 lab=te2}
C {lab_pin.sym} 2260 2000 0 1 {name=lt2s2 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2360 2000 0 0 {name=QTC3 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 2380 1970 0 1 {name=lt2c3 lab=tc3}
C {lab_pin.sym} 2340 2000 0 0 {name=lt2b3 lab=vb}
C {lab_pin.sym} 2380 2030 0 1 {name=lt2e3 lab=te3}
C {lab_pin.sym} 2380 2000 0 1 {name=lt2s3 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2480 2000 0 0 {name=QTC4 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 2500 1970 0 1 {name=lt2c4 lab=tc4}
C {lab_pin.sym} 2460 2000 0 0 {name=lt2b4 lab=vb}
C {lab_pin.sym} 2500 2030 0 1 {name=lt2e4 lab=te4}
C {lab_pin.sym} 2500 2000 0 1 {name=lt2s4 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2600 2000 0 0 {name=QTC5 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 2620 1970 0 1 {name=lt2c5 lab=tc5}
C {lab_pin.sym} 2580 2000 0 0 {name=lt2b5 lab=vb}
C {lab_pin.sym} 2620 2030 0 1 {name=lt2e5 lab=te5}
C {lab_pin.sym} 2620 2000 0 1 {name=lt2s5 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2720 2000 0 0 {name=QTC6 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 2740 1970 0 1 {name=lt2c6 lab=tc6}
C {lab_pin.sym} 2700 2000 0 0 {name=lt2b6 lab=vb}
C {lab_pin.sym} 2740 2030 0 1 {name=lt2e6 lab=te6}
C {lab_pin.sym} 2740 2000 0 1 {name=lt2s6 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2840 2000 0 0 {name=QTC7 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 2860 1970 0 1 {name=lt2c7 lab=tc7}
C {lab_pin.sym} 2820 2000 0 0 {name=lt2b7 lab=vb}
C {lab_pin.sym} 2860 2030 0 1 {name=lt2e7 lab=te7}
C {lab_pin.sym} 2860 2000 0 1 {name=lt2s7 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2960 2000 0 0 {name=QTC8 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 2980 1970 0 1 {name=lt2c8 lab=tc8}
C {lab_pin.sym} 2940 2000 0 0 {name=lt2b8 lab=vb}
C {lab_pin.sym} 2980 2030 0 1 {name=lt2e8 lab=te8}
C {lab_pin.sym} 2980 2000 0 1 {name=lt2s8 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3080 2000 0 0 {name=QTC9 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 3100 1970 0 1 {name=lt2c9 lab=tc9}
C {lab_pin.sym} 3060 2000 0 0 {name=lt2b9 lab=vb}
C {lab_pin.sym} 3100 2030 0 1 {name=lt2e9 lab=te9}
C {lab_pin.sym} 3100 2000 0 1 {name=lt2s9 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3200 2000 0 0 {name=QTC10 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 3220 1970 0 1 {name=lt2c10 lab=tc10}
C {lab_pin.sym} 3180 2000 0 0 {name=lt2b10 lab=vb}
C {lab_pin.sym} 3220 2030 0 1 {name=lt2e10 lab=te10}
C {lab_pin.sym} 3220 2000 0 1 {name=lt2s10 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3320 2000 0 0 {name=QTC11 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 3340 1970 0 1 {name=lt2c11 lab=tc11}
C {lab_pin.sym} 3300 2000 0 0 {name=lt2b11 lab=vb}
C {lab_pin.sym} 3340 2030 0 1 {name=lt2e11 lab=te11}
C {lab_pin.sym} 3340 2000 0 1 {name=lt2s11 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3440 2000 0 0 {name=QTC12 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 3460 1970 0 1 {name=lt2c12 lab=tc12}
C {lab_pin.sym} 3420 2000 0 0 {name=lt2b12 lab=vb}
C {lab_pin.sym} 3460 2030 0 1 {name=lt2e12 lab=te12}
C {lab_pin.sym} 3460 2000 0 1 {name=lt2s12 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3560 2000 0 0 {name=QTC13 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 3580 1970 0 1 {name=lt2c13 lab=tc13}
C {lab_pin.sym} 3540 2000 0 0 {name=lt2b13 lab=vb}
C {lab_pin.sym} 3580 2030 0 1 {name=lt2e13 lab=te13}
C {lab_pin.sym} 3580 2000 0 1 {name=lt2s13 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3680 2000 0 0 {name=QTC14 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 3700 1970 0 1 {name=lt2c14 lab=tc14}
C {lab_pin.sym} 3660 2000 0 0 {name=lt2b14 lab=vb}
C {lab_pin.sym} 3700 2030 0 1 {name=lt2e14 lab=te14}
C {lab_pin.sym} 3700 2000 0 1 {name=lt2s14 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3800 2000 0 0 {name=QTC15 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 3820 1970 0 1 {name=lt2c15 lab=tc15}
C {lab_pin.sym} 3780 2000 0 0 {name=lt2b15 lab=vb}
C {lab_pin.sym} 3820 2030 0 1 {name=lt2e15 lab=te15}
C {lab_pin.sym} 3820 2000 0 1 {name=lt2s15 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1000 550 0 0 {name=QGHA model=npn13G2v spiceprefix=X Nx=5 El=1}
C {lab_pin.sym} 1020 520 0 1 {name=lg0c lab=vghc}
C {lab_pin.sym} 980 550 0 0 {name=lg0b lab=vb}
C {lab_pin.sym} 1020 580 0 1 {name=lg0e lab=ghe}
C {lab_pin.sym} 1020 550 0 1 {name=lg0s lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1150 550 0 0 {name=QGHB model=npn13G2v spiceprefix=X Nx=5 El=1}
C {lab_pin.sym} 1170 520 0 1 {name=lg1c lab=vghc}
C {lab_pin.sym} 1130 550 0 0 {name=lg1b lab=vb}
C {lab_pin.sym} 1170 580 0 1 {name=lg1e lab=ghe}
C {lab_pin.sym} 1170 550 0 1 {name=lg1s lab=vss}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RPU[5:0] w=0.5e-6 l=3.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 1 {name=l520 lab=vcc}
C {lab_pin.sym} 1600 830 0 1 {name=l521 lab=prep,pren,mainp,mainn,postp,postn}
C {sg13g2_pr/rppd.sym} 1600 1000 0 0 {name=RLC[5:0] w=0.5e-6 l=5.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 970 0 1 {name=l530 lab=lprep,lpren,lmainp,lmainn,lpostp,lpostn}
C {lab_pin.sym} 1600 1030 0 1 {name=l531 lab=sc_prep,sc_pren,sc_mainp,sc_mainn,sc_postp,sc_postn}
C {sg13g2_pr/rppd.sym} 1600 1300 0 0 {name=RLE[5:0] w=0.5e-6 l=4.42e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1600 1270 0 1 {name=l532 lab=se_prep,se_pren,se_mainp,se_mainn,se_postp,se_postn}
C {lab_pin.sym} 1600 1330 0 1 {name=l533 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1700 1150 0 0 {name=QLS0 model=npn13G2v spiceprefix=X Nx=4 El=1}
C {lab_pin.sym} 1720 1120 0 1 {name=lq0c lab=sc_prep}
C {lab_pin.sym} 1680 1150 0 0 {name=lq0b lab=vb}
C {lab_pin.sym} 1720 1180 0 1 {name=lq0e lab=se_prep}
C {lab_pin.sym} 1720 1150 0 1 {name=lq0s lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1820 1150 0 0 {name=QLS1 model=npn13G2v spiceprefix=X Nx=4 El=1}
C {lab_pin.sym} 1840 1120 0 1 {name=lq1c lab=sc_pren}
C {lab_pin.sym} 1800 1150 0 0 {name=lq1b lab=vb}
C {lab_pin.sym} 1840 1180 0 1 {name=lq1e lab=se_pren}
C {lab_pin.sym} 1840 1150 0 1 {name=lq1s lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1940 1150 0 0 {name=QLS2 model=npn13G2v spiceprefix=X Nx=4 El=1}
C {lab_pin.sym} 1960 1120 0 1 {name=lq2c lab=sc_mainp}
C {lab_pin.sym} 1920 1150 0 0 {name=lq2b lab=vb}
C {lab_pin.sym} 1960 1180 0 1 {name=lq2e lab=se_mainp}
C {lab_pin.sym} 1960 1150 0 1 {name=lq2s lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2060 1150 0 0 {name=QLS3 model=npn13G2v spiceprefix=X Nx=4 El=1}
C {lab_pin.sym} 2080 1120 0 1 {name=lq3c lab=sc_mainn}
C {lab_pin.sym} 2040 1150 0 0 {name=lq3b lab=vb}
C {lab_pin.sym} 2080 1180 0 1 {name=lq3e lab=se_mainn}
C {lab_pin.sym} 2080 1150 0 1 {name=lq3s lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2180 1150 0 0 {name=QLS4 model=npn13G2v spiceprefix=X Nx=4 El=1}
C {lab_pin.sym} 2200 1120 0 1 {name=lq4c lab=sc_postp}
C {lab_pin.sym} 2160 1150 0 0 {name=lq4b lab=vb}
C {lab_pin.sym} 2200 1180 0 1 {name=lq4e lab=se_postp}
C {lab_pin.sym} 2200 1150 0 1 {name=lq4s lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2300 1150 0 0 {name=QLS5 model=npn13G2v spiceprefix=X Nx=4 El=1}
C {lab_pin.sym} 2320 1120 0 1 {name=lq5c lab=sc_postn}
C {lab_pin.sym} 2280 1150 0 0 {name=lq5b lab=vb}
C {lab_pin.sym} 2320 1180 0 1 {name=lq5e lab=se_postn}
C {lab_pin.sym} 2320 1150 0 1 {name=lq5s lab=vss}
C {sg13g2_pr/rppd.sym} 1300 550 0 0 {name=RGC w=2e-6 l=2.83e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 520 0 1 {name=l540 lab=vgh}
C {lab_pin.sym} 1300 580 0 1 {name=l541 lab=vghc}
