v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {carve_mux4: HBT 4:1 pulse-carving multiplexer, 10 Gb/s NRZ from four 2.5 Gb/s inputs.
Topology: four emitter-coupled NOR gates make the windows wk = phi(k-1).phi(k) from the complementary phases against the clocks' common mode, four emitter followers bring them to the
bottom level of the output stage, and there four window-steering transistors QS0..QS3 on one 96-unit tail feed four data pairs QDkP/QDkN whose collectors share the loads:
the window that is high takes the tail and passes dk to op/on. w0 = NOR of Q and Ib = Qb.I, w1 = NOR of Ib and Qb = I.Q, w2 = NOR of Qb and I = Q.Ib, w3 = NOR of I and Q = Ib.Qb.
A hand-over from window k-1 to k is the crossing of two followers driven from one clock crossing, so each window is one UI wide and opens at that crossing. Two levels only.
Strap (ports vbl, vbh, opb, onb): the output tail is two halves of 48 units, QT0..QT5 on the local line vbl and QT6..QT11 on the pin vbh, and each load two halves of 121 ohm,
RLPA (RLNA) from vl to op (on) and RLPB (RLNB) from vl to the pin opb (onb). The level above ties vbh to the cell's own vbl (port vbl, an output), opb to op and onb to on for 96 units,
4.8 mA and 60.5 ohm loads, the main tap; or vbh to vss and opb, onb to vcc for 48 units, 2.4 mA and 121 ohm loads, the pre and post taps: the same 300 mV swing into half the load (their 8 alternate
driver pairs against main's 16). With the loads left at 60.5 ohm and half the tail, the swing halved and the driver's post pairs steered 87 % of their current (near end, post 7: deemph_max 14.07 dB
against 17.91; signoff sim signoff/driver.toml nearend --corner tt, tap sources at 150 mV a side). The cell is drawn once and used three times (spice/qc_tx.spice).
Level shifts: each data pin reaches its pair base dbkP/dbkN through RD bypassed by CD (RS to vss draws about 50 uA through RD, RU from vcc gives it back at the pin's low level), and each window
follower reaches its window net through RW bypassed by CWB (its 0.4 mA tail flows through RW): the data bases' high sits about 0.22 V lower (0.19 V across RD, 32 mV at the latch), the windows' high
0.19 to 0.23 V lower (1033 / 1009 / 1080 / 1028 against 828 / 780 / 858 / 842 mV below vcc, runs c_ and before_ below) than in the previous cell. They share out the
forward base-collector voltage of the stack, whose sum is fixed (data + steering + output tail = VBE(data) + VBE(steering) + vbl - output low): the data and steering pairs' limit binds at
ss_hot, the output tail's at ss_cold (docs/failures/carve-inner-vbc.md).
Local bias line vbl: the output tail and the four gate tails sit on vbl with no emitter resistor, one VBE of a unit at 50 uA, 0.1 V below vb: four reference units QR on vb (over 2 kohm / 4, 200 uA)
draw their current through the hv pmos mirror MP1 MP2 into a diode of four units QD; the follower tails, whose VBC is reverse, stay on vb over their emitter resistors.
A forward VBC of a tail is its base line less its collector node; on vb the gate tails reached about 0.47 V at ss_cold with the clock tree's levels (docs/failures/carve-gate-tail-vbc.md).
Forward VBC is judged at the inner junction (VBIC's vbc, bi to ci, behind RCX + RCI) against the kit limit of benches/hbt_vbc_limit.py, tt / ss_hot / ss_cold / ff_cold: npn13G2 (fT 10 % down)
0.55 / 0.37 / 0.58 / 0.63 V, npn13G2v El=1 switched at 0.3 mA/um 0.39 / 0.19 / 0.46 / 0.46 V, tail units (output resistance halved) 0.57 / 0.45 / 0.62 / 0.61 V (docs/failures/hbt-inner-vbc-limit.md).
Operating point, benches/carve_mux4_tran.py on this schematic's netlist (60.5 ohm loads, 96-unit tail; clocks through clk_tree's five cml_buf, data from four cml_latch on the retiming phases, bias_gen, the driver stand-in;
PRBS7 then 16 symbols of 1 and 16 of 0 on every input, 255 bits compared after an operating point; maxima over the run from the third clock period; runs c_CORNER), tt / ss_hot / ss_cold / ff_cold:
  errors 0 / 0 / 0 / 0 of 255; eye at the output 627 mV, 0.96 UI / 612 mV, 0.98 UI / 669 mV, 0.96 UI / 592 mV, 0.96 UI; output 667 / 682 / 728 / 621 mVppd, high 10.4 / 13.9 / 11.6 / 8.8 mV below vcc;
  windows 316 / 323 / 351 / 294 mV, high 1033 / 1009 / 1080 / 1028 mV below vcc; window widths 99.7 to 100.5 ps at each corner; cell supply 8.22 / 7.94 / 8.03 / 8.38 mA; vb 0.866 / 0.812 / 0.910 / 0.876 V,
  vbl 0.763 / 0.695 / 0.797 / 0.785 V. Inner VBC, worst of each group: data pairs 0.307 / 0.337 / 0.368 / 0.260 V; steering 0.308 / 0.347 / 0.325 / 0.300 V; followers 0.045 / 0.049 / 0.053 / 0.039 V;
  gate inputs 0.016 / 0.017 / 0.019 / -0.013 V; gate references -0.49 / -0.51 / -0.53 / -0.48 V; output tail 0.335 / 0.321 / 0.580 / 0.226 V; gate tails 0.185 / 0.156 / 0.423 / 0.092 V;
  follower tails -0.21 / -0.15 / 0.044 / -0.35 V; QR, QD 0.088 / 0.085 / 0.109 / 0.087 V. Smallest margin to the limit 0.235 / 0.023 (steering) / 0.040 (output tail) / 0.330 V; inner_vbc_ok at each corner.
  The 16-symbol runs are not the worst: the worst values fall in the PRBS7 part or at the runs' ends. At the terminals: data pairs npn13G2 Nx=3 VCE 0.55-1.20 / 0.46-1.17 / 0.54-1.23 / 0.62-1.20 V (rating 1.4 V),
  VBC at most 0.134 / 0.163 / 0.183 / 0.096 V; steering Nx=4 VCE 0.73-1.13 / 0.67-1.14 / 0.77-1.20 / 0.73-1.09 V, VBC 0.168 / 0.194 / 0.169 / 0.175 V; output tail VCE 0.47-0.57 / 0.42-0.51 / 0.26-0.36 / 0.60-0.69 V,
  VBC 0.283 / 0.266 / 0.530 / 0.176 V; gate tails VCE 0.67-0.85 / 0.63-0.83 / 0.46-0.66 / 0.78-0.95 V; gate inputs VCE 1.33-1.83 / 1.23-1.74 / 1.37-1.91 / 1.38-1.84 V (rating 2.2 V); followers VCE 0.84-1.17 / 0.79-1.14 / 0.87-1.24 / 0.85-1.17 V;
  follower tails VCE 0.83 to 1.51 V. Every VCE within its rating at each corner. CPU 547 / 402 / 412 / 453 s a run.
  Rerun at commit fce2edd at tt and ss_cold (python3 benches/carve_mux4_tran.py --corner tt, --corner ss_cold; one thread; runs build/runs/carve_mux4_CORNER): every figure above
  at those two corners as printed again; 301 and 247 CPU s. ss_hot and ff_cold not rerun.
  The previous cell (no level shifts, steering Nx=3, followers 0.3 mA; the cell of run C) on the same bench and pattern (runs before_CORNER): inner VBC of the data pairs 0.537 / 0.537 / 0.577 / 0.499 V,
  steering 0.350 / 0.388 / 0.382 / 0.308 V, output tail 0.153 / 0.123 / 0.385 / 0.059 V, 0 errors, cell supply 7.62 / 7.34 / 7.44 / 7.76 mA: over the limit at ss_hot (data pairs by 0.17 V, steering by 0.02 V).
  At the output against the previous cell, from the same runs' waveforms (a scratch reading, not a bench figure): settled levels of the 64-bit runs within 2.5 mV, isolated bits 301.1 / 298.9 / 327.6 / 288.8 mV
  against 300.7 / 299.3 / 325.1 / 291.5 mV, 20-80 % transitions 30.2 / 36.4 / 34.2 / 26.0 ps against 29.0 / 34.6 / 32.6 / 25.0 ps (the Nx=4 steering bases slow the falling windows).
  Cost: 0.60 mA more in the cell's supply at tt (8.22 against 7.62 mA): 0.4 mA in the followers, 0.2 mA through RU; RS draws about 0.2 mA more through the data latches' loads: about 0.8 mA per cell from vcc,
  2.4 mA in the lane's three cells, 6 mW, about 0.6 pJ/bit at 10 Gb/s.
  The lane at tt with this cell (signoff sim signoff/quadcarve.toml lane --corner tt --samples 0, build/sim/lane_tt, schematic blocks, driver and pads extracted): 0 errors in 128 bits,
  far-end eye 204.6 mVppd and 0.859 UI, 25.22 pJ/bit, model eye 209.8 mVppd (2.54 %); run C with the previous cell: 205.2 mVppd, 0.875 UI, 24.61 pJ/bit. 1457 CPU s. Other corners and samples not run.
The next four lines are of earlier cells (the first two of the 121 ohm cell: 48-unit tail, Nx=2 pairs; the last two of run C's cell, before the level shifts), not rerun on this one:
  With the real ffe_driver as load (tt only: a power-up run, figures from 10.4 ns; at ss_cold that run stops, docs/failures/carve-bench-driver-load.md): 0 errors of 127,
  eye 519 mV and 0.98 UI, 644 mVppd, data pairs' forward VBC at most 0.352 V, output and gate tails 0.104 / 0.105 V.
  In run C (the README's, bash .ci/run on a clean clone of 9320e37) the lanes with run C's cell compared 0 errors in 128 bits at the four corners and the five tt samples, 171.7 to 210.6 mVppd,
  24.61 pJ/bit at tt.
Start-up (benches/carve_mux4_tran.py --startup: supplies ramped from 0 over 0.5 ns, uic, bias_gen, the real ffe_driver as load, inputs held; this cell, runs c_CORNER_startup), tt / ss_hot / ss_cold / ff_cold:
  vbl at 60 / 49 / 34 / 91 % of its final value at 4 ns, 98 / 82 / 47 / 100 % at 6 ns, 100 / 99 / 91 / 100 % at 8 ns; cell supply 65 / 22 / 15 / 104 % of its final value at 6 ns, 108 / 83 / 30 / 97 % at 8 ns,
  98 / 108 / 105 / 100 % at 10 ns; last time outside 2 % of its final value 11.6 / 16.8 / 11.7 / 8.7 ns, the driver on the same line 8.9 / 14.0 / 11.7 / 6.7 ns (run C's cell: 11.6 / 16.9 / 11.4 / 8.7 ns):
  RD CD (3.5 ns) and RW CWB settle inside vbl's own start. The lane's first compared bit reaches the far end about 19 ns or later (div_rst at 4 ns, at least 9 ns more to the third clk312 edge, about 6 ns of latency: benches/lane.py).
Sizes:
  QT0..QT11 npn13G2v Nx=8 El=1, 96 units on vbl at QD's current density (96 x 50 uA = 4.8 mA by design): measured 4.73 mA at tt and 4.58 mA at ss_cold, the mean collector current
  of the twelve over the run from 1.2 ns (instantaneous 2.77 to 5.52 mA at tt; a 0 V meter in their collectors on a scratch copy of the reruns' decks, not a bench figure); Nx=8 per instance, the kit's limit (docs/failures/driver-nx-over-8-tail.md); twice the 48 units of the
  121 ohm cell, whose 48 rather than 50 units lowered the output low level by 13 mV at ss_cold for the data pairs' forward VBC (docs/failures/carve-data-pair-vbc.md): about the same swing into the driver.
  RLPA + RLPB, RLNA + RLNB rppd w=4u l=1.6u each, 60.5 ohm a side at tt with both halves (about 65.5 ss, 55.5 ff: half the w=4u unit's 121 / 131 / 111): settled op - on 289 mV at tt and 307 mV at ss_cold (the last ns of the 64-bit runs of the reruns); 0.6 mA per um of width.
  Output edges into the driver stand-in (not the real driver's input network): op - on 20-80 % of those settled levels in 25.4 ps at tt (24.7 to 26.6) and 28.4 ps at ss_cold (27.6 to 29.3),
  over the 73 full transitions of each rerun (a scratch reading of their waveforms).
  Why 60.5 ohm and not 121: the driver's taps-off level (the specification's deemph_min row) on the extracted driver needs faster edges at its tap inputs; with 120 ohm sources the row gave
  -0.200 / -0.326 / -0.208 / -0.144 dB, with 80 ohm -0.102 / -0.106 / -0.103 / -0.058 dB (scratch copies of that extraction), with 60 ohm and the driver's 1.75 pF CCM -0.080 / -0.081 / -0.087 / -0.040 dB (docs/failures/driver-layout-deemph-min-extracted.md).
  Cost of 60.5 ohm: 2.4 mA more per cell than the 121 ohm cell (7.62 against 5.25 mA at tt, before the level shifts), three cells in the lane: 18 mW, about 1.8 pJ/bit at 10 Gb/s; the lane in run C gave 24.61 pJ/bit at tt against 22.87 with the 121 ohm cell (the tt lane of the README of commit 7fc5c6d).
  RCM four rppd w=20u l=0.5u in parallel, 2.5 ohm: lowers the output common mode by 12.1 mV at tt and 12.7 mV at ss_cold (vcc less vl, the reruns' 64-bit runs), which lowers the driver's forward VBC; it adds the same 12 mV to the data pairs' VBC.
  QDkP, QDkN npn13G2 Nx=3: about 1.6 mA per emitter of 3 mA at the tail's 4.73 mA (Nx=2 would run at about 2.4 mA; on the 121 ohm cell Nx=1 at 2.4 mA gave more hand-over overshoot). Nx=3 kept: a larger pair adds collector capacitance on op/on.
  Data level shift, per data pin: RUkP/N rppd w=0.5u l=11.54u, 6 kohm from vcc to the pin; RDkP/N w=0.5u l=6.22u, 3.3 kohm from the pin to the base net dbkP/N; RSkP/N w=0.5u l=78.5u, 40 kohm from the base net to vss;
  CDkP/N cap_cmim 26 x 26 um, 1 pF, across RD, its bottom plate on the pin (the plate's and the pin's wiring capacitance come from the extraction). RS draws V(db) / 40 kohm, about 50 uA, through RD
  (0.16 to 0.18 V) and through the latch's load, which RU parallels: the latch's high drops 32 mV and its low stays (303 against 305 mV below vcc at ss_hot, so the latch's own pairs keep their VBC):
  the base high sits 0.191 / 0.190 / 0.184 / 0.199 V below the pin at tt / ss_hot / ss_cold / ff_cold (runs c_CORNER, 64-bit runs). CD passes the edges (1 pF against about 60 fF of base: 0.5 pF cost
  0.01 dB more of isolated-bit level); RD (CD + base) about 3.5 ns, so a 16-symbol run (6.4 ns) settles. The latch's clock kicks reach the pin 16 mV above vcc at most, 74 mV before (ss_hot).
  QSk npn13G2 Nx=4: about 1.2 mA per emitter; the inner junction sits 0.04 V less inside its terminals than at Nx=3; Nx=6 slowed the falling windows (hand-over 4.3 against 6.5 mV/ps at ss_hot, docs/failures/carve-inner-vbc.md).
  With 300 mV windows the tail moves to the next pair at one crossing (on the 121 ohm cell 230 mV windows or Nx=1 steering softened the hand-over).
  QGAk, QGBk, QGRk npn13G2v El=1 on 6 units, 0.3 mA: 0.3 mA per um of 0.5; each clock input swings 150 mV about vref, which steers the gate fully.
  QGTk npn13G2v Nx=6 El=1 on vbl, no emitter resistor: 6 x 50 uA = 0.3 mA. QFk npn13G2 Nx=1 on QFTk, npn13G2v Nx=8 El=1 on vb over RFTk (the 2 kohm unit with m=8): 0.4 mA: the falling window
  (a follower's tail pulls the window net's wire, 10 fF estimated, 23 to 25 fF drawn, the steering base and CWB's far side): hand-over slope 5.8 against 6.5 mV/ps of the previous cell at ss_hot (scratch reading of runs c_ss_hot, before_ss_hot);
  0.3 mA with the level shifts gave 4.3 mV/ps with Nx=6 steering.
  RWk rppd w=1u l=1.43u, 437 ohm at tt: 0.175 V at 0.4 mA from the follower's emitter wfk to the window net wk; CWBk cap_cmim 22 x 22 um, 0.73 pF, across RW, its bottom plate on wfk (its plate and wf's wiring
  come from the extraction); it passes the window edges (0.73 pF against about 70 fF of window net). 0.21 V (525 ohm, with Nx=3 steering) put the output tail at 0.639 V at ss_cold; 0.175 V leaves 0.04 V there and 0.023 V on the steering at ss_hot.
  RGk rppd w=1u l=3.6u, 1 kohm: 300 mV windows at 0.3 mA; gate output pole about 1 kohm x 12 fF, 12 ps, inside the 25 ps clock edges. The gates' loads stay on vcc: a lower load would put the gate
  inputs (npn13G2v, 0.46 V inside their terminals at 0.3 mA) over their 0.19 V at ss_hot.
  RR0..RR3 rppd w=0.5u l=7.5u, 3.95 kohm from cip, cin, cqp, cqn to vref: the clocks' common mode, the gates' threshold; each pin gives at most 38 uA.
  CREF cap_cmim 15u x 15u, 340 fF, to vcc: holds vref through the edges and moves it with vcc like the clocks.
  QR npn13G2v Nx=4 El=1 over RR (the 2 kohm unit with m=4): 200 uA from vb, the bias_gen unit four times. MP1 MP2 sg13_hv_pmos w 10 um l 0.5 um ng 2 (they see vcc):
  MP1's gate node is small enough to reach its working point within about 0.3 ns of vb; w 41 um l 1 um took 1.5 ns more (docs/failures/carve-vbl-startup.md).
  QD npn13G2v Nx=4 El=1 diode: vbl. Four units rather than one: the 126 units on vbl (tails and QD) take their base current from 200 uA, so no beta helper is needed:
  per-unit current on vbl against a unit on vb -0.9 / -5.3 / -2.4 / +0.8 % at tt / ss_hot / ss_cold / ff_cold with the 78 units of commit 696cb2b's cell (operating point, 0.7 V of collector; not rerun). CVBL cap_cmim 10 x 10 um, 150 fF, holds vbl.
  Cost of vbl: 0.4 mA more per cell (QR and MP2 branches), less 0.1 mA of output tail.
  Wire loads: none drawn here. The cell is drawn (layout/carve_mux4.py) and simulated as signoff's extraction (signoff/carve.toml, Magic, capacitance only), which replaces the estimated
  wire-load capacitors this schematic carried until then: op and on 20 fF each (the route to the driver, counted once here; the level above carries it now), each window net w 10 fF, gate outputs g and vref 5 fF,
  e, t and pg 3 fF, et 5 fF, vl 3 fF, follower tails tf 2 fF, follower emitters wf 6.5 fF (with CWB's plate), base nets db 2 fF, data pins d 6 fF (CD's plate). Drawn and extracted
  (signoff run signoff/carve.toml --only drc,lvs,pex): w 23.3 to 24.6, wf 13.8 to 14.3, g 11.3, t 11.8, tf 12.6 to 12.7, e 10.8 to 11.7, et 151.6, op 30.9, on 35.0 (7.3 of it between them),
  vl 50.4, vref 51.0, pg 9.3, db 17.4 to 31.8, d 12.5 to 13.2 fF; every net in the layout script's header. The figures above were simulated with the estimates, not on the extraction; on the extraction
  (a scratch run of this bench at tt, the layout script's header): 0 errors of 255, eye 639.5 mV and 0.96 UI, windows 99.62 to 100.4 ps, 1452 CPU s;
  at ss_hot / ss_cold 0 / 0 errors, 608.8 / 679.1 mV, 0.98 / 0.96 UI, inner_vbc_ok, smallest inner-VBC margin 0.037 V (data pairs) / 0.028 V (output tail).
Multipliers: every multiplied HBT is Nx on the kit's symbol, which the ngspice netlist passes as Nx and the LVS netlist as m; the output tail is twelve separate instances (a bus instance of
npn13G2v is left out of the LVS netlist: docs/failures/carve-lvs-bus-instance.md). Resistors take m= on the rppd symbol.
Load of each clock pin: two npn13G2v El=1 bases and 3.95 kohm to vref. Data pins: 6 kohm to vcc, 43 kohm to vss through RD and RS, 6 fF of MIM plate, and CD in series with one npn13G2 Nx=3 base, pair off outside its window.} 0 -2300 0 0 0.3 0.3 {}
C {ipin.sym} -1400 -1000 0 0 {name=p1 lab=d0p}
C {ipin.sym} -1400 -960 0 0 {name=p2 lab=d0n}
C {ipin.sym} -1400 -920 0 0 {name=p3 lab=d1p}
C {ipin.sym} -1400 -880 0 0 {name=p4 lab=d1n}
C {ipin.sym} -1400 -840 0 0 {name=p5 lab=d2p}
C {ipin.sym} -1400 -800 0 0 {name=p6 lab=d2n}
C {ipin.sym} -1400 -760 0 0 {name=p7 lab=d3p}
C {ipin.sym} -1400 -720 0 0 {name=p8 lab=d3n}
C {ipin.sym} -1400 -680 0 0 {name=p9 lab=cip}
C {ipin.sym} -1400 -640 0 0 {name=p10 lab=cin}
C {ipin.sym} -1400 -600 0 0 {name=p11 lab=cqp}
C {ipin.sym} -1400 -560 0 0 {name=p12 lab=cqn}
C {opin.sym} -1400 -520 0 0 {name=p13 lab=op}
C {opin.sym} -1400 -480 0 0 {name=p14 lab=on}
C {ipin.sym} -1400 -240 0 0 {name=p20 lab=opb}
C {ipin.sym} -1400 -200 0 0 {name=p21 lab=onb}
C {ipin.sym} -1400 -440 0 0 {name=p15 lab=vb}
C {opin.sym} -1400 -320 0 0 {name=p18 lab=vbl}
C {ipin.sym} -1400 -280 0 0 {name=p19 lab=vbh}
C {iopin.sym} -1400 -400 0 0 {name=p16 lab=vcc}
C {iopin.sym} -1400 -360 0 0 {name=p17 lab=vss}
T {Output stage: loads, common-mode resistor, output wire} 0 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=RCM w=20e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 0 -530 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -470 0 0 {name=l2 lab=vl}
C {sg13g2_pr/rppd.sym} -100 -400 0 0 {name=RLPA w=4e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -430 0 0 {name=l3 lab=vl}
C {lab_pin.sym} -100 -370 0 0 {name=l4 lab=op}
C {sg13g2_pr/rppd.sym} 100 -400 0 0 {name=RLNA w=4e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -430 0 0 {name=l5 lab=vl}
C {lab_pin.sym} 100 -370 0 0 {name=l6 lab=on}
C {sg13g2_pr/rppd.sym} -300 -400 0 0 {name=RLPB w=4e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -430 0 0 {name=l3b lab=vl}
C {lab_pin.sym} -300 -370 0 0 {name=l4b lab=opb}
C {sg13g2_pr/rppd.sym} 300 -400 0 0 {name=RLNB w=4e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -430 0 0 {name=l5b lab=vl}
C {lab_pin.sym} 300 -370 0 0 {name=l6b lab=onb}
T {Data pairs k = 0..3 on the window-steering transistors QS0..QS3} 1000 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1000 -100 0 0 {name=QD0P model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1020 -130 0 0 {name=l13 lab=on}
C {lab_pin.sym} 980 -100 0 0 {name=l14 lab=db0p}
C {lab_pin.sym} 1020 -70 0 0 {name=l15 lab=e0}
C {lab_pin.sym} 1020 -100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -100 0 0 {name=QD0N model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1220 -130 0 0 {name=l17 lab=op}
C {lab_pin.sym} 1180 -100 0 0 {name=l18 lab=db0n}
C {lab_pin.sym} 1220 -70 0 0 {name=l19 lab=e0}
C {lab_pin.sym} 1220 -100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 100 0 0 {name=QS0 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1120 70 0 0 {name=l21 lab=e0}
C {lab_pin.sym} 1080 100 0 0 {name=l22 lab=w0}
C {lab_pin.sym} 1120 130 0 0 {name=l23 lab=et}
C {lab_pin.sym} 1120 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 -100 0 0 {name=QD1P model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1520 -130 0 0 {name=l27 lab=on}
C {lab_pin.sym} 1480 -100 0 0 {name=l28 lab=db1p}
C {lab_pin.sym} 1520 -70 0 0 {name=l29 lab=e1}
C {lab_pin.sym} 1520 -100 0 0 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 -100 0 0 {name=QD1N model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1720 -130 0 0 {name=l31 lab=op}
C {lab_pin.sym} 1680 -100 0 0 {name=l32 lab=db1n}
C {lab_pin.sym} 1720 -70 0 0 {name=l33 lab=e1}
C {lab_pin.sym} 1720 -100 0 0 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 100 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1620 70 0 0 {name=l35 lab=e1}
C {lab_pin.sym} 1580 100 0 0 {name=l36 lab=w1}
C {lab_pin.sym} 1620 130 0 0 {name=l37 lab=et}
C {lab_pin.sym} 1620 100 0 0 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 -100 0 0 {name=QD2P model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 2020 -130 0 0 {name=l41 lab=on}
C {lab_pin.sym} 1980 -100 0 0 {name=l42 lab=db2p}
C {lab_pin.sym} 2020 -70 0 0 {name=l43 lab=e2}
C {lab_pin.sym} 2020 -100 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 -100 0 0 {name=QD2N model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 2220 -130 0 0 {name=l45 lab=op}
C {lab_pin.sym} 2180 -100 0 0 {name=l46 lab=db2n}
C {lab_pin.sym} 2220 -70 0 0 {name=l47 lab=e2}
C {lab_pin.sym} 2220 -100 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 100 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2120 70 0 0 {name=l49 lab=e2}
C {lab_pin.sym} 2080 100 0 0 {name=l50 lab=w2}
C {lab_pin.sym} 2120 130 0 0 {name=l51 lab=et}
C {lab_pin.sym} 2120 100 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 -100 0 0 {name=QD3P model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 2520 -130 0 0 {name=l55 lab=on}
C {lab_pin.sym} 2480 -100 0 0 {name=l56 lab=db3p}
C {lab_pin.sym} 2520 -70 0 0 {name=l57 lab=e3}
C {lab_pin.sym} 2520 -100 0 0 {name=l58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 -100 0 0 {name=QD3N model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 2720 -130 0 0 {name=l59 lab=op}
C {lab_pin.sym} 2680 -100 0 0 {name=l60 lab=db3n}
C {lab_pin.sym} 2720 -70 0 0 {name=l61 lab=e3}
C {lab_pin.sym} 2720 -100 0 0 {name=l62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 100 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2620 70 0 0 {name=l63 lab=e3}
C {lab_pin.sym} 2580 100 0 0 {name=l64 lab=w3}
C {lab_pin.sym} 2620 130 0 0 {name=l65 lab=et}
C {lab_pin.sym} 2620 100 0 0 {name=l66 lab=vss}
T {Output tail: 96 units of 50 uA} 1000 300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2v.sym} 600 500 0 0 {name=QT0 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 620 470 0 0 {name=lq0a lab=et}
C {lab_pin.sym} 580 500 0 0 {name=lq0b lab=vbl}
C {lab_pin.sym} 620 530 0 0 {name=lq0c lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=lq0d lab=vss}
C {sg13g2_pr/npn13G2v.sym} 800 500 0 0 {name=QT1 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 820 470 0 0 {name=lq1a lab=et}
C {lab_pin.sym} 780 500 0 0 {name=lq1b lab=vbl}
C {lab_pin.sym} 820 530 0 0 {name=lq1c lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=lq1d lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1000 500 0 0 {name=QT2 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 1020 470 0 0 {name=lq2a lab=et}
C {lab_pin.sym} 980 500 0 0 {name=lq2b lab=vbl}
C {lab_pin.sym} 1020 530 0 0 {name=lq2c lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=lq2d lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1200 500 0 0 {name=QT3 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 1220 470 0 0 {name=lq3a lab=et}
C {lab_pin.sym} 1180 500 0 0 {name=lq3b lab=vbl}
C {lab_pin.sym} 1220 530 0 0 {name=lq3c lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=lq3d lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1400 500 0 0 {name=QT4 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 1420 470 0 0 {name=lq4a lab=et}
C {lab_pin.sym} 1380 500 0 0 {name=lq4b lab=vbl}
C {lab_pin.sym} 1420 530 0 0 {name=lq4c lab=vss}
C {lab_pin.sym} 1420 500 0 0 {name=lq4d lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1600 500 0 0 {name=QT5 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 1620 470 0 0 {name=lq5a lab=et}
C {lab_pin.sym} 1580 500 0 0 {name=lq5b lab=vbl}
C {lab_pin.sym} 1620 530 0 0 {name=lq5c lab=vss}
C {lab_pin.sym} 1620 500 0 0 {name=lq5d lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1800 650 0 0 {name=QT6 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 1820 620 0 0 {name=lq6a lab=et}
C {lab_pin.sym} 1780 650 0 0 {name=lq6b lab=vbh}
C {lab_pin.sym} 1820 680 0 0 {name=lq6c lab=vss}
C {lab_pin.sym} 1820 650 0 0 {name=lq6d lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2000 650 0 0 {name=QT7 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2020 620 0 0 {name=lq7a lab=et}
C {lab_pin.sym} 1980 650 0 0 {name=lq7b lab=vbh}
C {lab_pin.sym} 2020 680 0 0 {name=lq7c lab=vss}
C {lab_pin.sym} 2020 650 0 0 {name=lq7d lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2200 650 0 0 {name=QT8 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2220 620 0 0 {name=lq8a lab=et}
C {lab_pin.sym} 2180 650 0 0 {name=lq8b lab=vbh}
C {lab_pin.sym} 2220 680 0 0 {name=lq8c lab=vss}
C {lab_pin.sym} 2220 650 0 0 {name=lq8d lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2400 650 0 0 {name=QT9 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2420 620 0 0 {name=lq9a lab=et}
C {lab_pin.sym} 2380 650 0 0 {name=lq9b lab=vbh}
C {lab_pin.sym} 2420 680 0 0 {name=lq9c lab=vss}
C {lab_pin.sym} 2420 650 0 0 {name=lq9d lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2600 650 0 0 {name=QT10 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2620 620 0 0 {name=lq10a lab=et}
C {lab_pin.sym} 2580 650 0 0 {name=lq10b lab=vbh}
C {lab_pin.sym} 2620 680 0 0 {name=lq10c lab=vss}
C {lab_pin.sym} 2620 650 0 0 {name=lq10d lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2800 650 0 0 {name=QT11 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2820 620 0 0 {name=lq11a lab=et}
C {lab_pin.sym} 2780 650 0 0 {name=lq11b lab=vbh}
C {lab_pin.sym} 2820 680 0 0 {name=lq11c lab=vss}
C {lab_pin.sym} 2820 650 0 0 {name=lq11d lab=vss}
T {Window gate 0: g0 = NOR of Q and Ib = Qb.I} 1000 700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=RG0 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l79 lab=vcc}
C {lab_pin.sym} 1000 830 0 0 {name=l80 lab=g0}
C {sg13g2_pr/npn13G2v.sym} 900 1000 0 0 {name=QGA0 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 920 970 0 0 {name=l81 lab=g0}
C {lab_pin.sym} 880 1000 0 0 {name=l82 lab=cqp}
C {lab_pin.sym} 920 1030 0 0 {name=l83 lab=t0}
C {lab_pin.sym} 920 1000 0 0 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1100 1000 0 0 {name=QGB0 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 1120 970 0 0 {name=l85 lab=g0}
C {lab_pin.sym} 1080 1000 0 0 {name=l86 lab=cin}
C {lab_pin.sym} 1120 1030 0 0 {name=l87 lab=t0}
C {lab_pin.sym} 1120 1000 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1300 1000 0 0 {name=QGR0 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 1320 970 0 0 {name=l89 lab=vcc}
C {lab_pin.sym} 1280 1000 0 0 {name=l90 lab=vref}
C {lab_pin.sym} 1320 1030 0 0 {name=l91 lab=t0}
C {lab_pin.sym} 1320 1000 0 0 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1000 1200 0 0 {name=QGT0 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 1020 1170 0 0 {name=l93 lab=t0}
C {lab_pin.sym} 980 1200 0 0 {name=l94 lab=vbl}
C {lab_pin.sym} 1020 1230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l96 lab=vss}
T {Window gate 1: g1 = NOR of Ib and Qb = I.Q} 1600 700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RG1 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l105 lab=vcc}
C {lab_pin.sym} 1600 830 0 0 {name=l106 lab=g1}
C {sg13g2_pr/npn13G2v.sym} 1500 1000 0 0 {name=QGA1 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 1520 970 0 0 {name=l107 lab=g1}
C {lab_pin.sym} 1480 1000 0 0 {name=l108 lab=cin}
C {lab_pin.sym} 1520 1030 0 0 {name=l109 lab=t1}
C {lab_pin.sym} 1520 1000 0 0 {name=l110 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1700 1000 0 0 {name=QGB1 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 1720 970 0 0 {name=l111 lab=g1}
C {lab_pin.sym} 1680 1000 0 0 {name=l112 lab=cqn}
C {lab_pin.sym} 1720 1030 0 0 {name=l113 lab=t1}
C {lab_pin.sym} 1720 1000 0 0 {name=l114 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1900 1000 0 0 {name=QGR1 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 1920 970 0 0 {name=l115 lab=vcc}
C {lab_pin.sym} 1880 1000 0 0 {name=l116 lab=vref}
C {lab_pin.sym} 1920 1030 0 0 {name=l117 lab=t1}
C {lab_pin.sym} 1920 1000 0 0 {name=l118 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1600 1200 0 0 {name=QGT1 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 1620 1170 0 0 {name=l119 lab=t1}
C {lab_pin.sym} 1580 1200 0 0 {name=l120 lab=vbl}
C {lab_pin.sym} 1620 1230 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l122 lab=vss}
T {Window gate 2: g2 = NOR of Qb and I = Q.Ib} 2200 700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2200 800 0 0 {name=RG2 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 770 0 0 {name=l131 lab=vcc}
C {lab_pin.sym} 2200 830 0 0 {name=l132 lab=g2}
C {sg13g2_pr/npn13G2v.sym} 2100 1000 0 0 {name=QGA2 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 2120 970 0 0 {name=l133 lab=g2}
C {lab_pin.sym} 2080 1000 0 0 {name=l134 lab=cqn}
C {lab_pin.sym} 2120 1030 0 0 {name=l135 lab=t2}
C {lab_pin.sym} 2120 1000 0 0 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2300 1000 0 0 {name=QGB2 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 2320 970 0 0 {name=l137 lab=g2}
C {lab_pin.sym} 2280 1000 0 0 {name=l138 lab=cip}
C {lab_pin.sym} 2320 1030 0 0 {name=l139 lab=t2}
C {lab_pin.sym} 2320 1000 0 0 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2500 1000 0 0 {name=QGR2 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 2520 970 0 0 {name=l141 lab=vcc}
C {lab_pin.sym} 2480 1000 0 0 {name=l142 lab=vref}
C {lab_pin.sym} 2520 1030 0 0 {name=l143 lab=t2}
C {lab_pin.sym} 2520 1000 0 0 {name=l144 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2200 1200 0 0 {name=QGT2 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 2220 1170 0 0 {name=l145 lab=t2}
C {lab_pin.sym} 2180 1200 0 0 {name=l146 lab=vbl}
C {lab_pin.sym} 2220 1230 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 2220 1200 0 0 {name=l148 lab=vss}
T {Window gate 3: g3 = NOR of I and Q = Ib.Qb} 2800 700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2800 800 0 0 {name=RG3 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 770 0 0 {name=l157 lab=vcc}
C {lab_pin.sym} 2800 830 0 0 {name=l158 lab=g3}
C {sg13g2_pr/npn13G2v.sym} 2700 1000 0 0 {name=QGA3 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 2720 970 0 0 {name=l159 lab=g3}
C {lab_pin.sym} 2680 1000 0 0 {name=l160 lab=cip}
C {lab_pin.sym} 2720 1030 0 0 {name=l161 lab=t3}
C {lab_pin.sym} 2720 1000 0 0 {name=l162 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2900 1000 0 0 {name=QGB3 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 2920 970 0 0 {name=l163 lab=g3}
C {lab_pin.sym} 2880 1000 0 0 {name=l164 lab=cqp}
C {lab_pin.sym} 2920 1030 0 0 {name=l165 lab=t3}
C {lab_pin.sym} 2920 1000 0 0 {name=l166 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3100 1000 0 0 {name=QGR3 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 3120 970 0 0 {name=l167 lab=vcc}
C {lab_pin.sym} 3080 1000 0 0 {name=l168 lab=vref}
C {lab_pin.sym} 3120 1030 0 0 {name=l169 lab=t3}
C {lab_pin.sym} 3120 1000 0 0 {name=l170 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2800 1200 0 0 {name=QGT3 model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 2820 1170 0 0 {name=l171 lab=t3}
C {lab_pin.sym} 2780 1200 0 0 {name=l172 lab=vbl}
C {lab_pin.sym} 2820 1230 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 2820 1200 0 0 {name=l174 lab=vss}
T {Window followers: w0..w3 = g0..g3 less one VBE} 1000 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1000 1600 0 0 {name=QF0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1570 0 0 {name=l183 lab=vcc}
C {lab_pin.sym} 980 1600 0 0 {name=l184 lab=g0}
C {lab_pin.sym} 1020 1630 0 0 {name=l185 lab=wf0}
C {lab_pin.sym} 1020 1600 0 0 {name=l186 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1000 1800 0 0 {name=QFT0 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 1020 1770 0 0 {name=l187 lab=w0}
C {lab_pin.sym} 980 1800 0 0 {name=l188 lab=vb}
C {lab_pin.sym} 1020 1830 0 0 {name=l189 lab=tf0}
C {lab_pin.sym} 1020 1800 0 0 {name=l190 lab=vss}
C {sg13g2_pr/rppd.sym} 1150 1900 0 0 {name=RFT0 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1150 1870 0 0 {name=l191 lab=tf0}
C {lab_pin.sym} 1150 1930 0 0 {name=l192 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1600 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1570 0 0 {name=l197 lab=vcc}
C {lab_pin.sym} 1580 1600 0 0 {name=l198 lab=g1}
C {lab_pin.sym} 1620 1630 0 0 {name=l199 lab=wf1}
C {lab_pin.sym} 1620 1600 0 0 {name=l200 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1600 1800 0 0 {name=QFT1 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 1620 1770 0 0 {name=l201 lab=w1}
C {lab_pin.sym} 1580 1800 0 0 {name=l202 lab=vb}
C {lab_pin.sym} 1620 1830 0 0 {name=l203 lab=tf1}
C {lab_pin.sym} 1620 1800 0 0 {name=l204 lab=vss}
C {sg13g2_pr/rppd.sym} 1750 1900 0 0 {name=RFT1 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1750 1870 0 0 {name=l205 lab=tf1}
C {lab_pin.sym} 1750 1930 0 0 {name=l206 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 1600 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 1570 0 0 {name=l211 lab=vcc}
C {lab_pin.sym} 2180 1600 0 0 {name=l212 lab=g2}
C {lab_pin.sym} 2220 1630 0 0 {name=l213 lab=wf2}
C {lab_pin.sym} 2220 1600 0 0 {name=l214 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2200 1800 0 0 {name=QFT2 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2220 1770 0 0 {name=l215 lab=w2}
C {lab_pin.sym} 2180 1800 0 0 {name=l216 lab=vb}
C {lab_pin.sym} 2220 1830 0 0 {name=l217 lab=tf2}
C {lab_pin.sym} 2220 1800 0 0 {name=l218 lab=vss}
C {sg13g2_pr/rppd.sym} 2350 1900 0 0 {name=RFT2 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 2350 1870 0 0 {name=l219 lab=tf2}
C {lab_pin.sym} 2350 1930 0 0 {name=l220 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 1600 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 1570 0 0 {name=l225 lab=vcc}
C {lab_pin.sym} 2780 1600 0 0 {name=l226 lab=g3}
C {lab_pin.sym} 2820 1630 0 0 {name=l227 lab=wf3}
C {lab_pin.sym} 2820 1600 0 0 {name=l228 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2800 1800 0 0 {name=QFT3 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 2820 1770 0 0 {name=l229 lab=w3}
C {lab_pin.sym} 2780 1800 0 0 {name=l230 lab=vb}
C {lab_pin.sym} 2820 1830 0 0 {name=l231 lab=tf3}
C {lab_pin.sym} 2820 1800 0 0 {name=l232 lab=vss}
C {sg13g2_pr/rppd.sym} 2950 1900 0 0 {name=RFT3 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 2950 1870 0 0 {name=l233 lab=tf3}
C {lab_pin.sym} 2950 1930 0 0 {name=l234 lab=vss}
T {Gate reference: the clocks' common mode, averaged over the four phases} 4000 850 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 4000 1000 0 0 {name=RR0 w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 970 0 0 {name=l239 lab=cip}
C {lab_pin.sym} 4000 1030 0 0 {name=l240 lab=vref}
C {sg13g2_pr/rppd.sym} 4100 1000 0 0 {name=RR1 w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 970 0 0 {name=l241 lab=cin}
C {lab_pin.sym} 4100 1030 0 0 {name=l242 lab=vref}
C {sg13g2_pr/rppd.sym} 4200 1000 0 0 {name=RR2 w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 970 0 0 {name=l243 lab=cqp}
C {lab_pin.sym} 4200 1030 0 0 {name=l244 lab=vref}
C {sg13g2_pr/rppd.sym} 4300 1000 0 0 {name=RR3 w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4300 970 0 0 {name=l245 lab=cqn}
C {lab_pin.sym} 4300 1030 0 0 {name=l246 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 4500 1000 0 0 {name=CREF model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4500 970 0 0 {name=l247 lab=vref}
C {lab_pin.sym} 4500 1030 0 0 {name=l248 lab=vcc}
T {Local tail bias vbl: four reference units on vb into an hv pmos mirror, a diode of four units} 4000 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2v.sym} 4000 1600 0 0 {name=QR model=npn13G2v spiceprefix=X Nx=4 El=1}
C {lab_pin.sym} 4020 1570 0 0 {name=lb1 lab=pg}
C {lab_pin.sym} 3980 1600 0 0 {name=lb2 lab=vb}
C {lab_pin.sym} 4020 1630 0 0 {name=lb3 lab=er}
C {lab_pin.sym} 4020 1600 0 0 {name=lb4 lab=vss}
C {sg13g2_pr/rppd.sym} 4020 1800 0 0 {name=RR w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 4020 1770 0 0 {name=lb5 lab=er}
C {lab_pin.sym} 4020 1830 0 0 {name=lb6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 1400 0 0 {name=MP1 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1370 0 0 {name=lb7 lab=vcc}
C {lab_pin.sym} 3980 1400 0 0 {name=lb8 lab=pg}
C {lab_pin.sym} 4020 1430 0 0 {name=lb9 lab=pg}
C {lab_pin.sym} 4020 1400 0 0 {name=lb10 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1400 0 0 {name=MP2 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1370 0 0 {name=lb11 lab=vcc}
C {lab_pin.sym} 4180 1400 0 0 {name=lb12 lab=pg}
C {lab_pin.sym} 4220 1430 0 0 {name=lb13 lab=vbl}
C {lab_pin.sym} 4220 1400 0 0 {name=lb14 lab=vcc}
C {sg13g2_pr/npn13G2v.sym} 4200 1600 0 0 {name=QD model=npn13G2v spiceprefix=X Nx=4 El=1}
C {lab_pin.sym} 4220 1570 0 0 {name=lb15 lab=vbl}
C {lab_pin.sym} 4180 1600 0 0 {name=lb16 lab=vbl}
C {lab_pin.sym} 4220 1630 0 0 {name=lb17 lab=vss}
C {lab_pin.sym} 4220 1600 0 0 {name=lb18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4400 1600 0 0 {name=CVBL model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4400 1570 0 0 {name=lb19 lab=vbl}
C {lab_pin.sym} 4400 1630 0 0 {name=lb20 lab=vss}
T {Data level shift, one per data input: RU to vcc, RD bypassed by CD into the pair base db, RS to vss} 5000 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 5000 -1100 0 0 {name=RU0P w=0.5e-6 l=11.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 -1130 0 0 {name=ls1 lab=vcc}
C {lab_pin.sym} 5000 -1070 0 0 {name=ls2 lab=d0p}
C {sg13g2_pr/rppd.sym} 5000 -900 0 0 {name=RD0P w=0.5e-6 l=6.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 -930 0 0 {name=ls3 lab=d0p}
C {lab_pin.sym} 5000 -870 0 0 {name=ls4 lab=db0p}
C {sg13g2_pr/cap_cmim.sym} 5150 -900 0 0 {name=CD0P model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5150 -930 0 0 {name=ls5 lab=db0p}
C {lab_pin.sym} 5150 -870 0 0 {name=ls6 lab=d0p}
C {sg13g2_pr/rppd.sym} 5000 -700 0 0 {name=RS0P w=0.5e-6 l=78.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 -730 0 0 {name=ls9 lab=db0p}
C {lab_pin.sym} 5000 -670 0 0 {name=ls10 lab=vss}
C {sg13g2_pr/rppd.sym} 5500 -1100 0 0 {name=RU0N w=0.5e-6 l=11.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5500 -1130 0 0 {name=ls13 lab=vcc}
C {lab_pin.sym} 5500 -1070 0 0 {name=ls14 lab=d0n}
C {sg13g2_pr/rppd.sym} 5500 -900 0 0 {name=RD0N w=0.5e-6 l=6.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5500 -930 0 0 {name=ls15 lab=d0n}
C {lab_pin.sym} 5500 -870 0 0 {name=ls16 lab=db0n}
C {sg13g2_pr/cap_cmim.sym} 5650 -900 0 0 {name=CD0N model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5650 -930 0 0 {name=ls17 lab=db0n}
C {lab_pin.sym} 5650 -870 0 0 {name=ls18 lab=d0n}
C {sg13g2_pr/rppd.sym} 5500 -700 0 0 {name=RS0N w=0.5e-6 l=78.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5500 -730 0 0 {name=ls21 lab=db0n}
C {lab_pin.sym} 5500 -670 0 0 {name=ls22 lab=vss}
C {sg13g2_pr/rppd.sym} 6000 -1100 0 0 {name=RU1P w=0.5e-6 l=11.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 -1130 0 0 {name=ls25 lab=vcc}
C {lab_pin.sym} 6000 -1070 0 0 {name=ls26 lab=d1p}
C {sg13g2_pr/rppd.sym} 6000 -900 0 0 {name=RD1P w=0.5e-6 l=6.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 -930 0 0 {name=ls27 lab=d1p}
C {lab_pin.sym} 6000 -870 0 0 {name=ls28 lab=db1p}
C {sg13g2_pr/cap_cmim.sym} 6150 -900 0 0 {name=CD1P model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6150 -930 0 0 {name=ls29 lab=db1p}
C {lab_pin.sym} 6150 -870 0 0 {name=ls30 lab=d1p}
C {sg13g2_pr/rppd.sym} 6000 -700 0 0 {name=RS1P w=0.5e-6 l=78.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 -730 0 0 {name=ls33 lab=db1p}
C {lab_pin.sym} 6000 -670 0 0 {name=ls34 lab=vss}
C {sg13g2_pr/rppd.sym} 6500 -1100 0 0 {name=RU1N w=0.5e-6 l=11.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6500 -1130 0 0 {name=ls37 lab=vcc}
C {lab_pin.sym} 6500 -1070 0 0 {name=ls38 lab=d1n}
C {sg13g2_pr/rppd.sym} 6500 -900 0 0 {name=RD1N w=0.5e-6 l=6.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6500 -930 0 0 {name=ls39 lab=d1n}
C {lab_pin.sym} 6500 -870 0 0 {name=ls40 lab=db1n}
C {sg13g2_pr/cap_cmim.sym} 6650 -900 0 0 {name=CD1N model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6650 -930 0 0 {name=ls41 lab=db1n}
C {lab_pin.sym} 6650 -870 0 0 {name=ls42 lab=d1n}
C {sg13g2_pr/rppd.sym} 6500 -700 0 0 {name=RS1N w=0.5e-6 l=78.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6500 -730 0 0 {name=ls45 lab=db1n}
C {lab_pin.sym} 6500 -670 0 0 {name=ls46 lab=vss}
C {sg13g2_pr/rppd.sym} 7000 -1100 0 0 {name=RU2P w=0.5e-6 l=11.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7000 -1130 0 0 {name=ls49 lab=vcc}
C {lab_pin.sym} 7000 -1070 0 0 {name=ls50 lab=d2p}
C {sg13g2_pr/rppd.sym} 7000 -900 0 0 {name=RD2P w=0.5e-6 l=6.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7000 -930 0 0 {name=ls51 lab=d2p}
C {lab_pin.sym} 7000 -870 0 0 {name=ls52 lab=db2p}
C {sg13g2_pr/cap_cmim.sym} 7150 -900 0 0 {name=CD2P model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7150 -930 0 0 {name=ls53 lab=db2p}
C {lab_pin.sym} 7150 -870 0 0 {name=ls54 lab=d2p}
C {sg13g2_pr/rppd.sym} 7000 -700 0 0 {name=RS2P w=0.5e-6 l=78.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7000 -730 0 0 {name=ls57 lab=db2p}
C {lab_pin.sym} 7000 -670 0 0 {name=ls58 lab=vss}
C {sg13g2_pr/rppd.sym} 7500 -1100 0 0 {name=RU2N w=0.5e-6 l=11.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 -1130 0 0 {name=ls61 lab=vcc}
C {lab_pin.sym} 7500 -1070 0 0 {name=ls62 lab=d2n}
C {sg13g2_pr/rppd.sym} 7500 -900 0 0 {name=RD2N w=0.5e-6 l=6.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 -930 0 0 {name=ls63 lab=d2n}
C {lab_pin.sym} 7500 -870 0 0 {name=ls64 lab=db2n}
C {sg13g2_pr/cap_cmim.sym} 7650 -900 0 0 {name=CD2N model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7650 -930 0 0 {name=ls65 lab=db2n}
C {lab_pin.sym} 7650 -870 0 0 {name=ls66 lab=d2n}
C {sg13g2_pr/rppd.sym} 7500 -700 0 0 {name=RS2N w=0.5e-6 l=78.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 -730 0 0 {name=ls69 lab=db2n}
C {lab_pin.sym} 7500 -670 0 0 {name=ls70 lab=vss}
C {sg13g2_pr/rppd.sym} 8000 -1100 0 0 {name=RU3P w=0.5e-6 l=11.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8000 -1130 0 0 {name=ls73 lab=vcc}
C {lab_pin.sym} 8000 -1070 0 0 {name=ls74 lab=d3p}
C {sg13g2_pr/rppd.sym} 8000 -900 0 0 {name=RD3P w=0.5e-6 l=6.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8000 -930 0 0 {name=ls75 lab=d3p}
C {lab_pin.sym} 8000 -870 0 0 {name=ls76 lab=db3p}
C {sg13g2_pr/cap_cmim.sym} 8150 -900 0 0 {name=CD3P model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8150 -930 0 0 {name=ls77 lab=db3p}
C {lab_pin.sym} 8150 -870 0 0 {name=ls78 lab=d3p}
C {sg13g2_pr/rppd.sym} 8000 -700 0 0 {name=RS3P w=0.5e-6 l=78.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8000 -730 0 0 {name=ls81 lab=db3p}
C {lab_pin.sym} 8000 -670 0 0 {name=ls82 lab=vss}
C {sg13g2_pr/rppd.sym} 8500 -1100 0 0 {name=RU3N w=0.5e-6 l=11.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8500 -1130 0 0 {name=ls85 lab=vcc}
C {lab_pin.sym} 8500 -1070 0 0 {name=ls86 lab=d3n}
C {sg13g2_pr/rppd.sym} 8500 -900 0 0 {name=RD3N w=0.5e-6 l=6.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8500 -930 0 0 {name=ls87 lab=d3n}
C {lab_pin.sym} 8500 -870 0 0 {name=ls88 lab=db3n}
C {sg13g2_pr/cap_cmim.sym} 8650 -900 0 0 {name=CD3N model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8650 -930 0 0 {name=ls89 lab=db3n}
C {lab_pin.sym} 8650 -870 0 0 {name=ls90 lab=d3n}
C {sg13g2_pr/rppd.sym} 8500 -700 0 0 {name=RS3N w=0.5e-6 l=78.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8500 -730 0 0 {name=ls93 lab=db3n}
C {lab_pin.sym} 8500 -670 0 0 {name=ls94 lab=vss}
T {Window level shift, one per window follower: RW bypassed by CWB from the follower emitter wf to the window net} 5000 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 5000 1500 0 0 {name=RW0 w=1e-6 l=1.43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 1470 0 0 {name=ls97 lab=wf0}
C {lab_pin.sym} 5000 1530 0 0 {name=ls98 lab=w0}
C {sg13g2_pr/cap_cmim.sym} 5150 1500 0 0 {name=CWB0 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5150 1470 0 0 {name=ls99 lab=w0}
C {lab_pin.sym} 5150 1530 0 0 {name=ls100 lab=wf0}
C {sg13g2_pr/rppd.sym} 5500 1500 0 0 {name=RW1 w=1e-6 l=1.43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5500 1470 0 0 {name=ls103 lab=wf1}
C {lab_pin.sym} 5500 1530 0 0 {name=ls104 lab=w1}
C {sg13g2_pr/cap_cmim.sym} 5650 1500 0 0 {name=CWB1 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5650 1470 0 0 {name=ls105 lab=w1}
C {lab_pin.sym} 5650 1530 0 0 {name=ls106 lab=wf1}
C {sg13g2_pr/rppd.sym} 6000 1500 0 0 {name=RW2 w=1e-6 l=1.43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 1470 0 0 {name=ls109 lab=wf2}
C {lab_pin.sym} 6000 1530 0 0 {name=ls110 lab=w2}
C {sg13g2_pr/cap_cmim.sym} 6150 1500 0 0 {name=CWB2 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6150 1470 0 0 {name=ls111 lab=w2}
C {lab_pin.sym} 6150 1530 0 0 {name=ls112 lab=wf2}
C {sg13g2_pr/rppd.sym} 6500 1500 0 0 {name=RW3 w=1e-6 l=1.43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6500 1470 0 0 {name=ls115 lab=wf3}
C {lab_pin.sym} 6500 1530 0 0 {name=ls116 lab=w3}
C {sg13g2_pr/cap_cmim.sym} 6650 1500 0 0 {name=CWB3 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6650 1470 0 0 {name=ls117 lab=w3}
C {lab_pin.sym} 6650 1530 0 0 {name=ls118 lab=wf3}
