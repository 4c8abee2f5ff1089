v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dcc_lim - limiting replica stage at the head of the duty detector (dcc_det): takes one quarter-rate clock at the carve clock pins and gives dcc_lpf a clock whose two levels no longer depend on the pins' levels, only on its crossings
Topology: (placeholder, rewritten after the runs)} -400 -1500 0 0 0.3 0.3 {}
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
