v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ffe_driver: segmented CML output driver, 16 segments summing three taps, output = main - pre - post, 50 ohm rppd back-termination to vcc on txp and txn.
Topology: segment k has one always-on tail, 22 npn13G2v units on vb over 90.9 ohm of rppd, steered by two sg13_hv_nmos cascode switches either to its main pair, npn13G2 with mainp on the txn collector,
or to its alternate pair, the pre tap for k = 0 to 7 and the post tap for k = 8 to 15, whose collectors are crossed so that the tap subtracts. 32 pairs in all, summed on txp and txn.
Codes: a static 1.2 V CMOS thermometer decoder, one compound gate per bit, sends segment k of 0 to 7 to pre when ffe_pre is at least k + 1 and segment 8 + k to post when ffe_post is at least k + 1;
the others stay on main. Codes 8 to 15 saturate at 8 segments. Both codes 0: all 16 on main, 0 dB. post 6: main 10, 20 log10 16/4 = 12.0 dB. post 7: 18.1 dB. post 8: the run level cancels.
Switch drive: per segment a cross-coupled hv latch on vgh, set by the decoder's t and tb at vdd, takes one switch gate to vgh and the other to vss. vgh = vcc - 0.3 V from one bias unit, 50 uA through 6 kohm
of rppd, so that the switches stay saturated and shield the tails from the pairs' emitter dips; each gate has 150 fF of MIM.
Operating point, benches/ffe_driver_tran.py with a 50 uA bias stand-in: 1.085 mA per segment, 17.39 mA from vcc with the vgh unit, about 2 nA from vdd. Output low vcc - 0.43 V at tt.
Near-end swing, FFE off, 50 ohm and 180 fF per side plus pad_esd: 868 mVppd tt, 903 ss_cold, 828 ff_cold.
Voltages, tt / ss_cold at 2.375 V and 0 C / ff_cold at 2.625 V and 0 C, over all four bench runs: npn13G2 pairs VCE 0.45 to 1.00 / 0.47 to 1.04 / 0.47 to 1.01 V, rating 1.4 V;
forward VBC of the conducting pairs 0.44 / 0.46 / 0.42 V, above the 0.4 V that the architecture allows at ss_cold: unmet, it equals the single-ended swing, see docs/failures/driver-vbc-soft-saturation.md;
npn13G2v tails VCE 0.87 / 0.67 / 1.10 V, rating 2.2 V; hv switches VDS at most 1.38 / 1.45 / 1.30 V, hv rating 3.3 V.
Sizes:
pairs npn13G2 Nx=1: 1.085 mA on one 0.07 x 0.9 um emitter, rated 3 mA; the smallest device keeps the 16 bases on main and 8 on pre or post light, 20 fF of wire each.
tails 22 npn13G2v El=1 Nx=1 per segment, RE rppd w 10 um l 3.23 um = 90.9 ohm = 2 kohm / 22: 22 x 49 uA. 22 rather than 20 units because at ff_cold the back-termination is 45.3 ohm, rppd minus 10 percent,
and 16 mA would give 16 mA x 23.8 ohm x 2 = 761 mVppd, below the 800 of the specification. RE is 10 um wide so that its heads, 7 ohm, take the same 7 percent share as in the 2 kohm unit and the ratio holds.
switches MSM MSA sg13_hv_nmos w 40 um l 0.45 um ng 8: hv because the unused pair's floating emitter sits near 2.1 V; 40 um so that with the gate at vcc - 0.3 V the tails keep at least 0.64 V of VCE at ss_hot.
latch MLM MLA hv nmos 8 / 0.45 um driven at vdd, keepers MKM MKA hv pmos 1 / 0.45 um on vgh: static; the nmos, driven at 1.14 V at ss, still wins, and the keepers charge each switch gate (150 fF of MIM and about 100 fF of gate) within 3 ns of power-up (a first version, 0.3 / 2 um keepers on a 6 kohm vgh, took over 30 ns: docs/failures/driver-slow-power-up.md).
decoder and inverters sg13_lv, nmos 0.5 / 0.13 um, pmos 1 / 0.13 um: static, no speed needed.
RTP RTN rppd w 20 um l 3.58 um: 3.5 ohm of heads plus 46.5 ohm of body = 50.0 ohm; 20 um wide so that 17.4 mA, the worst DC case with the far end open, is 0.87 mA/um against the 1.2 mA/um rating.
RGH rppd w 2 um l 4.35 um = 600 ohm, QGH and RGE ten bias units (0.5 mA): the 0.3 V of vgh, from a source low enough (600 ohm) to charge the 32 switch gates within a few ns. CGH cap_cmim 20 x 20 um, 0.6 pF on vgh; CKM CKA 10 x 10 um, 150 fF per gate, against the gate-drain coupling.
CDV cap_cmim 30 x 30 um, 1.35 pF on vb: the 352 tails' base-collector capacitance, about 1.1 pF, couples the edges into vb.
Wire loads, wire capacitor: txp txn 30 fF, tap inputs 20 fF, em ea 5 fF, tc te 3 fF, gm ga t tb 2 fF, vb 15 fF, vgh 10 fF, code inputs 3 fF.
Load on vb: 352 tail bases and the vgh unit, always on, about 16 uA of base current at tt.} -600 -2200 0 0 0.3 0.3 {}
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
C {ipin.sym} -600 -200 0 0 {name=p11 lab=ffe_post0}
C {ipin.sym} -600 -160 0 0 {name=p12 lab=ffe_post1}
C {ipin.sym} -600 -120 0 0 {name=p13 lab=ffe_post2}
C {ipin.sym} -600 -80 0 0 {name=p14 lab=ffe_post3}
C {opin.sym} -600 -40 0 0 {name=p15 lab=txp}
C {opin.sym} -600 0 0 0 {name=p16 lab=txn}
C {ipin.sym} -600 40 0 0 {name=p17 lab=vb}
C {iopin.sym} -600 80 0 0 {name=p18 lab=vcc}
C {iopin.sym} -600 120 0 0 {name=p19 lab=vdd}
C {iopin.sym} -600 160 0 0 {name=p20 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=RTP w=20e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 1200 -170 0 1 {name=l2 lab=txp}
C {sg13g2_pr/rppd.sym} 1300 -200 0 0 {name=RTN w=20e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -230 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} 1300 -170 0 1 {name=l4 lab=txn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QMA[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=txn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=mainp}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=em15,em14,em13,em12,em11,em10,em9,em8,em7,em6,em5,em4,em3,em2,em1,em0}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QMB[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=txp}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=mainn}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=em15,em14,em13,em12,em11,em10,em9,em8,em7,em6,em5,em4,em3,em2,em1,em0}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QAA[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=txp}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=postp*8,prep*8}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=ea15,ea14,ea13,ea12,ea11,ea10,ea9,ea8,ea7,ea6,ea5,ea4,ea3,ea2,ea1,ea0}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QAB[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l17 lab=txn}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=postn*8,pren*8}
C {lab_pin.sym} 920 30 0 1 {name=l19 lab=ea15,ea14,ea13,ea12,ea11,ea10,ea9,ea8,ea7,ea6,ea5,ea4,ea3,ea2,ea1,ea0}
C {lab_pin.sym} 920 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 200 0 0 {name=MSM[15:0] l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 1 {name=l21 lab=em15,em14,em13,em12,em11,em10,em9,em8,em7,em6,em5,em4,em3,em2,em1,em0}
C {lab_pin.sym} 130 200 0 0 {name=l22 lab=gm15,gm14,gm13,gm12,gm11,gm10,gm9,gm8,gm7,gm6,gm5,gm4,gm3,gm2,gm1,gm0}
C {lab_pin.sym} 170 230 0 1 {name=l23 lab=tc15,tc14,tc13,tc12,tc11,tc10,tc9,tc8,tc7,tc6,tc5,tc4,tc3,tc2,tc1,tc0}
C {lab_pin.sym} 170 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 200 0 0 {name=MSA[15:0] l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l25 lab=ea15,ea14,ea13,ea12,ea11,ea10,ea9,ea8,ea7,ea6,ea5,ea4,ea3,ea2,ea1,ea0}
C {lab_pin.sym} 730 200 0 0 {name=l26 lab=ga15,ga14,ga13,ga12,ga11,ga10,ga9,ga8,ga7,ga6,ga5,ga4,ga3,ga2,ga1,ga0}
C {lab_pin.sym} 770 230 0 1 {name=l27 lab=tc15,tc14,tc13,tc12,tc11,tc10,tc9,tc8,tc7,tc6,tc5,tc4,tc3,tc2,tc1,tc0}
C {lab_pin.sym} 770 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 450 350 0 0 {name=QT[15:0] model=npn13G2v spiceprefix=X Nx=1 El="1 m=22"}
C {lab_pin.sym} 470 320 0 1 {name=l29 lab=tc15,tc14,tc13,tc12,tc11,tc10,tc9,tc8,tc7,tc6,tc5,tc4,tc3,tc2,tc1,tc0}
C {lab_pin.sym} 430 350 0 0 {name=l30 lab=vb}
C {lab_pin.sym} 470 380 0 1 {name=l31 lab=te15,te14,te13,te12,te11,te10,te9,te8,te7,te6,te5,te4,te3,te2,te1,te0}
C {lab_pin.sym} 470 350 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 450 500 0 0 {name=RE[15:0] w=10e-6 l=3.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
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
C {lab_pin.sym} 380 700 0 0 {name=l46 lab=t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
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
C {sg13g2_pr/npn13G2v.sym} 1000 550 0 0 {name=QGH model=npn13G2v spiceprefix=X Nx=1 El="1 m=10"}
C {lab_pin.sym} 1020 520 0 1 {name=l402 lab=vgh}
C {lab_pin.sym} 980 550 0 0 {name=l403 lab=vb}
C {lab_pin.sym} 1020 580 0 1 {name=l404 lab=ghe}
C {lab_pin.sym} 1020 550 0 1 {name=l405 lab=vss}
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
C {capa.sym} 1300 -400 0 0 {name=CWGH value=10f m=1}
C {lab_pin.sym} 1300 -430 0 1 {name=l414 lab=vgh}
C {lab_pin.sym} 1300 -370 0 1 {name=l415 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=MINN[15:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l57 lab=t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
C {lab_pin.sym} -20 950 0 0 {name=l58 lab=tb15,tb14,tb13,tb12,tb11,tb10,tb9,tb8,tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
C {lab_pin.sym} 20 980 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 950 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 950 0 0 {name=MINP[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 920 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 180 950 0 0 {name=l62 lab=tb15,tb14,tb13,tb12,tb11,tb10,tb9,tb8,tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
C {lab_pin.sym} 220 980 0 1 {name=l63 lab=t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
C {lab_pin.sym} 220 950 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP0A[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l101 lab=ffe_post3,ffe_pre3}
C {lab_pin.sym} 20 1230 0 1 {name=l102 lab=post_g0a,pre_g0a}
C {lab_pin.sym} 20 1200 0 1 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=MP0B[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l104 lab=post_g0a,pre_g0a}
C {lab_pin.sym} 80 1200 0 0 {name=l105 lab=ffe_post2,ffe_pre2}
C {lab_pin.sym} 120 1230 0 1 {name=l106 lab=post_g0b,pre_g0b}
C {lab_pin.sym} 120 1200 0 1 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MP0C[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l108 lab=post_g0b,pre_g0b}
C {lab_pin.sym} 180 1200 0 0 {name=l109 lab=ffe_post1,ffe_pre1}
C {lab_pin.sym} 220 1230 0 1 {name=l110 lab=post_g0c,pre_g0c}
C {lab_pin.sym} 220 1200 0 1 {name=l111 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MP0D[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l112 lab=post_g0c,pre_g0c}
C {lab_pin.sym} 280 1200 0 0 {name=l113 lab=ffe_post0,ffe_pre0}
C {lab_pin.sym} 320 1230 0 1 {name=l114 lab=tb8,tb0}
C {lab_pin.sym} 320 1200 0 1 {name=l115 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MN0A[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l116 lab=tb8,tb0}
C {lab_pin.sym} -20 1400 0 0 {name=l117 lab=ffe_post3,ffe_pre3}
C {lab_pin.sym} 20 1430 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l119 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1400 0 0 {name=MN0B[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l120 lab=tb8,tb0}
C {lab_pin.sym} 80 1400 0 0 {name=l121 lab=ffe_post2,ffe_pre2}
C {lab_pin.sym} 120 1430 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 120 1400 0 1 {name=l123 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MN0C[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l124 lab=tb8,tb0}
C {lab_pin.sym} 180 1400 0 0 {name=l125 lab=ffe_post1,ffe_pre1}
C {lab_pin.sym} 220 1430 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 220 1400 0 1 {name=l127 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MN0D[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l128 lab=tb8,tb0}
C {lab_pin.sym} 280 1400 0 0 {name=l129 lab=ffe_post0,ffe_pre0}
C {lab_pin.sym} 320 1430 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 320 1400 0 1 {name=l131 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MP1A[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 480 1200 0 0 {name=l133 lab=ffe_post3,ffe_pre3}
C {lab_pin.sym} 520 1230 0 1 {name=l134 lab=post_g1a,pre_g1a}
C {lab_pin.sym} 520 1200 0 1 {name=l135 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MP1B[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l136 lab=post_g1a,pre_g1a}
C {lab_pin.sym} 580 1200 0 0 {name=l137 lab=ffe_post2,ffe_pre2}
C {lab_pin.sym} 620 1230 0 1 {name=l138 lab=post_g1b,pre_g1b}
C {lab_pin.sym} 620 1200 0 1 {name=l139 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=MP1C[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l140 lab=post_g1b,pre_g1b}
C {lab_pin.sym} 680 1200 0 0 {name=l141 lab=ffe_post1,ffe_pre1}
C {lab_pin.sym} 720 1230 0 1 {name=l142 lab=tb9,tb1}
C {lab_pin.sym} 720 1200 0 1 {name=l143 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MN1A[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l144 lab=tb9,tb1}
C {lab_pin.sym} 480 1400 0 0 {name=l145 lab=ffe_post3,ffe_pre3}
C {lab_pin.sym} 520 1430 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 520 1400 0 1 {name=l147 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MN1B[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l148 lab=tb9,tb1}
C {lab_pin.sym} 580 1400 0 0 {name=l149 lab=ffe_post2,ffe_pre2}
C {lab_pin.sym} 620 1430 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 620 1400 0 1 {name=l151 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1400 0 0 {name=MN1C[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1370 0 1 {name=l152 lab=tb9,tb1}
C {lab_pin.sym} 680 1400 0 0 {name=l153 lab=ffe_post1,ffe_pre1}
C {lab_pin.sym} 720 1430 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 720 1400 0 1 {name=l155 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MP2A[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l157 lab=ffe_post3,ffe_pre3}
C {lab_pin.sym} 1020 1230 0 1 {name=l158 lab=post_g2a,pre_g2a}
C {lab_pin.sym} 1020 1200 0 1 {name=l159 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=MP2B[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l160 lab=post_g2a,pre_g2a}
C {lab_pin.sym} 1080 1200 0 0 {name=l161 lab=ffe_post2,ffe_pre2}
C {lab_pin.sym} 1120 1230 0 1 {name=l162 lab=post_g2b,pre_g2b}
C {lab_pin.sym} 1120 1200 0 1 {name=l163 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MP2C[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l164 lab=post_g2b,pre_g2b}
C {lab_pin.sym} 1180 1200 0 0 {name=l165 lab=ffe_post1,ffe_pre1}
C {lab_pin.sym} 1220 1230 0 1 {name=l166 lab=tb10,tb2}
C {lab_pin.sym} 1220 1200 0 1 {name=l167 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=MP2D[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l168 lab=post_g2b,pre_g2b}
C {lab_pin.sym} 1280 1200 0 0 {name=l169 lab=ffe_post0,ffe_pre0}
C {lab_pin.sym} 1320 1230 0 1 {name=l170 lab=tb10,tb2}
C {lab_pin.sym} 1320 1200 0 1 {name=l171 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MN2A[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l172 lab=tb10,tb2}
C {lab_pin.sym} 980 1400 0 0 {name=l173 lab=ffe_post3,ffe_pre3}
C {lab_pin.sym} 1020 1430 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1020 1400 0 1 {name=l175 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=MN2B[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 1 {name=l176 lab=tb10,tb2}
C {lab_pin.sym} 1080 1400 0 0 {name=l177 lab=ffe_post2,ffe_pre2}
C {lab_pin.sym} 1120 1430 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1120 1400 0 1 {name=l179 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MN2C[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l180 lab=tb10,tb2}
C {lab_pin.sym} 1180 1400 0 0 {name=l181 lab=ffe_post1,ffe_pre1}
C {lab_pin.sym} 1220 1430 0 1 {name=l182 lab=post_g2n,pre_g2n}
C {lab_pin.sym} 1220 1400 0 1 {name=l183 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MN2D[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l184 lab=post_g2n,pre_g2n}
C {lab_pin.sym} 1280 1400 0 0 {name=l185 lab=ffe_post0,ffe_pre0}
C {lab_pin.sym} 1320 1430 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1320 1400 0 1 {name=l187 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MP3A[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l189 lab=ffe_post3,ffe_pre3}
C {lab_pin.sym} 1520 1230 0 1 {name=l190 lab=post_g3a,pre_g3a}
C {lab_pin.sym} 1520 1200 0 1 {name=l191 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MP3B[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l192 lab=post_g3a,pre_g3a}
C {lab_pin.sym} 1580 1200 0 0 {name=l193 lab=ffe_post2,ffe_pre2}
C {lab_pin.sym} 1620 1230 0 1 {name=l194 lab=tb11,tb3}
C {lab_pin.sym} 1620 1200 0 1 {name=l195 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MN3A[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l196 lab=tb11,tb3}
C {lab_pin.sym} 1480 1400 0 0 {name=l197 lab=ffe_post3,ffe_pre3}
C {lab_pin.sym} 1520 1430 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 1520 1400 0 1 {name=l199 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MN3B[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l200 lab=tb11,tb3}
C {lab_pin.sym} 1580 1400 0 0 {name=l201 lab=ffe_post2,ffe_pre2}
C {lab_pin.sym} 1620 1430 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1620 1400 0 1 {name=l203 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MP4A[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l205 lab=ffe_post3,ffe_pre3}
C {lab_pin.sym} 2020 1230 0 1 {name=l206 lab=post_g4a,pre_g4a}
C {lab_pin.sym} 2020 1200 0 1 {name=l207 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MP4B[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l208 lab=post_g4a,pre_g4a}
C {lab_pin.sym} 2080 1200 0 0 {name=l209 lab=ffe_post2,ffe_pre2}
C {lab_pin.sym} 2120 1230 0 1 {name=l210 lab=tb12,tb4}
C {lab_pin.sym} 2120 1200 0 1 {name=l211 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1200 0 0 {name=MP4C[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 1 {name=l212 lab=post_g4a,pre_g4a}
C {lab_pin.sym} 2180 1200 0 0 {name=l213 lab=ffe_post1,ffe_pre1}
C {lab_pin.sym} 2220 1230 0 1 {name=l214 lab=post_g4b,pre_g4b}
C {lab_pin.sym} 2220 1200 0 1 {name=l215 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1200 0 0 {name=MP4D[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 1 {name=l216 lab=post_g4b,pre_g4b}
C {lab_pin.sym} 2280 1200 0 0 {name=l217 lab=ffe_post0,ffe_pre0}
C {lab_pin.sym} 2320 1230 0 1 {name=l218 lab=tb12,tb4}
C {lab_pin.sym} 2320 1200 0 1 {name=l219 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=MN4A[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l220 lab=tb12,tb4}
C {lab_pin.sym} 1980 1400 0 0 {name=l221 lab=ffe_post3,ffe_pre3}
C {lab_pin.sym} 2020 1430 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 2020 1400 0 1 {name=l223 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1400 0 0 {name=MN4B[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l224 lab=tb12,tb4}
C {lab_pin.sym} 2080 1400 0 0 {name=l225 lab=ffe_post2,ffe_pre2}
C {lab_pin.sym} 2120 1430 0 1 {name=l226 lab=post_g4n,pre_g4n}
C {lab_pin.sym} 2120 1400 0 1 {name=l227 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1400 0 0 {name=MN4C[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 1 {name=l228 lab=post_g4n,pre_g4n}
C {lab_pin.sym} 2180 1400 0 0 {name=l229 lab=ffe_post1,ffe_pre1}
C {lab_pin.sym} 2220 1430 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 2220 1400 0 1 {name=l231 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1400 0 0 {name=MN4D[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l232 lab=post_g4n,pre_g4n}
C {lab_pin.sym} 2280 1400 0 0 {name=l233 lab=ffe_post0,ffe_pre0}
C {lab_pin.sym} 2320 1430 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 2320 1400 0 1 {name=l235 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1200 0 0 {name=MP5A[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l236 lab=vdd}
C {lab_pin.sym} 2480 1200 0 0 {name=l237 lab=ffe_post3,ffe_pre3}
C {lab_pin.sym} 2520 1230 0 1 {name=l238 lab=post_g5a,pre_g5a}
C {lab_pin.sym} 2520 1200 0 1 {name=l239 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1200 0 0 {name=MP5B[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l240 lab=post_g5a,pre_g5a}
C {lab_pin.sym} 2580 1200 0 0 {name=l241 lab=ffe_post2,ffe_pre2}
C {lab_pin.sym} 2620 1230 0 1 {name=l242 lab=tb13,tb5}
C {lab_pin.sym} 2620 1200 0 1 {name=l243 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=MP5C[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 1 {name=l244 lab=post_g5a,pre_g5a}
C {lab_pin.sym} 2680 1200 0 0 {name=l245 lab=ffe_post1,ffe_pre1}
C {lab_pin.sym} 2720 1230 0 1 {name=l246 lab=tb13,tb5}
C {lab_pin.sym} 2720 1200 0 1 {name=l247 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1400 0 0 {name=MN5A[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1370 0 1 {name=l248 lab=tb13,tb5}
C {lab_pin.sym} 2480 1400 0 0 {name=l249 lab=ffe_post3,ffe_pre3}
C {lab_pin.sym} 2520 1430 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 2520 1400 0 1 {name=l251 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1400 0 0 {name=MN5B[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 1 {name=l252 lab=tb13,tb5}
C {lab_pin.sym} 2580 1400 0 0 {name=l253 lab=ffe_post2,ffe_pre2}
C {lab_pin.sym} 2620 1430 0 1 {name=l254 lab=post_g5n,pre_g5n}
C {lab_pin.sym} 2620 1400 0 1 {name=l255 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1400 0 0 {name=MN5C[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1370 0 1 {name=l256 lab=post_g5n,pre_g5n}
C {lab_pin.sym} 2680 1400 0 0 {name=l257 lab=ffe_post1,ffe_pre1}
C {lab_pin.sym} 2720 1430 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 2720 1400 0 1 {name=l259 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1200 0 0 {name=MP6A[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 2980 1200 0 0 {name=l261 lab=ffe_post3,ffe_pre3}
C {lab_pin.sym} 3020 1230 0 1 {name=l262 lab=post_g6a,pre_g6a}
C {lab_pin.sym} 3020 1200 0 1 {name=l263 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1200 0 0 {name=MP6B[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 1170 0 1 {name=l264 lab=post_g6a,pre_g6a}
C {lab_pin.sym} 3080 1200 0 0 {name=l265 lab=ffe_post2,ffe_pre2}
C {lab_pin.sym} 3120 1230 0 1 {name=l266 lab=tb14,tb6}
C {lab_pin.sym} 3120 1200 0 1 {name=l267 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1200 0 0 {name=MP6C[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l268 lab=post_g6a,pre_g6a}
C {lab_pin.sym} 3180 1200 0 0 {name=l269 lab=ffe_post1,ffe_pre1}
C {lab_pin.sym} 3220 1230 0 1 {name=l270 lab=tb14,tb6}
C {lab_pin.sym} 3220 1200 0 1 {name=l271 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1200 0 0 {name=MP6D[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 1170 0 1 {name=l272 lab=post_g6a,pre_g6a}
C {lab_pin.sym} 3280 1200 0 0 {name=l273 lab=ffe_post0,ffe_pre0}
C {lab_pin.sym} 3320 1230 0 1 {name=l274 lab=tb14,tb6}
C {lab_pin.sym} 3320 1200 0 1 {name=l275 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1400 0 0 {name=MN6A[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1370 0 1 {name=l276 lab=tb14,tb6}
C {lab_pin.sym} 2980 1400 0 0 {name=l277 lab=ffe_post3,ffe_pre3}
C {lab_pin.sym} 3020 1430 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 3020 1400 0 1 {name=l279 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1400 0 0 {name=MN6B[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1370 0 1 {name=l280 lab=tb14,tb6}
C {lab_pin.sym} 3080 1400 0 0 {name=l281 lab=ffe_post2,ffe_pre2}
C {lab_pin.sym} 3120 1430 0 1 {name=l282 lab=post_g6n,pre_g6n}
C {lab_pin.sym} 3120 1400 0 1 {name=l283 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1400 0 0 {name=MN6C[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1370 0 1 {name=l284 lab=post_g6n,pre_g6n}
C {lab_pin.sym} 3180 1400 0 0 {name=l285 lab=ffe_post1,ffe_pre1}
C {lab_pin.sym} 3220 1430 0 1 {name=l286 lab=post_g6m,pre_g6m}
C {lab_pin.sym} 3220 1400 0 1 {name=l287 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1400 0 0 {name=MN6D[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1370 0 1 {name=l288 lab=post_g6m,pre_g6m}
C {lab_pin.sym} 3280 1400 0 0 {name=l289 lab=ffe_post0,ffe_pre0}
C {lab_pin.sym} 3320 1430 0 1 {name=l290 lab=vss}
C {lab_pin.sym} 3320 1400 0 1 {name=l291 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1200 0 0 {name=MP7A[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 1 {name=l292 lab=vdd}
C {lab_pin.sym} 3480 1200 0 0 {name=l293 lab=ffe_post3,ffe_pre3}
C {lab_pin.sym} 3520 1230 0 1 {name=l294 lab=tb15,tb7}
C {lab_pin.sym} 3520 1200 0 1 {name=l295 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1400 0 0 {name=MN7A[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1370 0 1 {name=l296 lab=tb15,tb7}
C {lab_pin.sym} 3480 1400 0 0 {name=l297 lab=ffe_post3,ffe_pre3}
C {lab_pin.sym} 3520 1430 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 3520 1400 0 1 {name=l299 lab=vss}
C {capa.sym} 0 -400 0 0 {name=CTXP value=30f m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l300 lab=txp}
C {lab_pin.sym} 0 -370 0 1 {name=l301 lab=vss}
C {capa.sym} 100 -400 0 0 {name=CTXN value=30f m=1}
C {lab_pin.sym} 100 -430 0 1 {name=l302 lab=txn}
C {lab_pin.sym} 100 -370 0 1 {name=l303 lab=vss}
C {capa.sym} 200 -400 0 0 {name=CIN[5:0] value=20f m=1}
C {lab_pin.sym} 200 -430 0 1 {name=l304 lab=prep,pren,mainp,mainn,postp,postn}
C {lab_pin.sym} 200 -370 0 1 {name=l305 lab=vss}
C {capa.sym} 300 -400 0 0 {name=CEM[15:0] value=5f m=1}
C {lab_pin.sym} 300 -430 0 1 {name=l306 lab=em15,em14,em13,em12,em11,em10,em9,em8,em7,em6,em5,em4,em3,em2,em1,em0}
C {lab_pin.sym} 300 -370 0 1 {name=l307 lab=vss}
C {capa.sym} 400 -400 0 0 {name=CEA[15:0] value=5f m=1}
C {lab_pin.sym} 400 -430 0 1 {name=l308 lab=ea15,ea14,ea13,ea12,ea11,ea10,ea9,ea8,ea7,ea6,ea5,ea4,ea3,ea2,ea1,ea0}
C {lab_pin.sym} 400 -370 0 1 {name=l309 lab=vss}
C {capa.sym} 500 -400 0 0 {name=CTC[15:0] value=3f m=1}
C {lab_pin.sym} 500 -430 0 1 {name=l310 lab=tc15,tc14,tc13,tc12,tc11,tc10,tc9,tc8,tc7,tc6,tc5,tc4,tc3,tc2,tc1,tc0}
C {lab_pin.sym} 500 -370 0 1 {name=l311 lab=vss}
C {capa.sym} 600 -400 0 0 {name=CTE[15:0] value=3f m=1}
C {lab_pin.sym} 600 -430 0 1 {name=l312 lab=te15,te14,te13,te12,te11,te10,te9,te8,te7,te6,te5,te4,te3,te2,te1,te0}
C {lab_pin.sym} 600 -370 0 1 {name=l313 lab=vss}
C {capa.sym} 700 -400 0 0 {name=CGM[15:0] value=2f m=1}
C {lab_pin.sym} 700 -430 0 1 {name=l314 lab=gm15,gm14,gm13,gm12,gm11,gm10,gm9,gm8,gm7,gm6,gm5,gm4,gm3,gm2,gm1,gm0}
C {lab_pin.sym} 700 -370 0 1 {name=l315 lab=vss}
C {capa.sym} 800 -400 0 0 {name=CGA[15:0] value=2f m=1}
C {lab_pin.sym} 800 -430 0 1 {name=l316 lab=ga15,ga14,ga13,ga12,ga11,ga10,ga9,ga8,ga7,ga6,ga5,ga4,ga3,ga2,ga1,ga0}
C {lab_pin.sym} 800 -370 0 1 {name=l317 lab=vss}
C {capa.sym} 900 -400 0 0 {name=CT[15:0] value=2f m=1}
C {lab_pin.sym} 900 -430 0 1 {name=l318 lab=t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
C {lab_pin.sym} 900 -370 0 1 {name=l319 lab=vss}
C {capa.sym} 1000 -400 0 0 {name=CTB[15:0] value=2f m=1}
C {lab_pin.sym} 1000 -430 0 1 {name=l320 lab=tb15,tb14,tb13,tb12,tb11,tb10,tb9,tb8,tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
C {lab_pin.sym} 1000 -370 0 1 {name=l321 lab=vss}
C {capa.sym} 1100 -400 0 0 {name=CVB value=15f m=1}
C {lab_pin.sym} 1100 -430 0 1 {name=l322 lab=vb}
C {lab_pin.sym} 1100 -370 0 1 {name=l323 lab=vss}
C {capa.sym} 1200 -400 0 0 {name=CCD[7:0] value=3f m=1}
C {lab_pin.sym} 1200 -430 0 1 {name=l324 lab=ffe_post3,ffe_post2,ffe_post1,ffe_post0,ffe_pre3,ffe_pre2,ffe_pre1,ffe_pre0}
C {lab_pin.sym} 1200 -370 0 1 {name=l325 lab=vss}
