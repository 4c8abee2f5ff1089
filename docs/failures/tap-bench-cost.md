# tappath bench: CPU a corner

Aimed at: at most 200 CPU s a corner (the bench runs at every corner and under its
fault). Measured (signoff sim ... tappath --corner C --samples 0, on a machine shared
with other runs): tt 167.5, ss_hot 170.0, ss_cold 207.8, ff_cold 209.1 CPU s. Over the
aim at ss_cold and ff_cold by 4 to 5 %.

Where it goes (ngspice's rusage, tt): three runs of 3.4 ns, each from its own operating
point; about 15,000 Newton iterations at 11 to 13 ms each (the PSP103 MOS of the
extracted driver's switches, of bias_gen and the latches' mirrors, and the VBIC HBTs);
each operating point takes 1,181 iterations (dynamic gmin stepping: KLU's first step
is singular), about a fifth of the whole. ss_cold and ff_cold take 17,100 and 17,600
iterations.

Attempts.
1. Largest step 5 ps in place of pulse_blocks' 4 ps: 11 % fewer iterations at tt, the
   same figures within 0.001 UI and 0.1 % (a copy of the deck); kept (the lane's step).
2. Cheaper operating points (docs/failures/tap-bench-operating-point.md): itl1 300 and
   1000, rshunt, no .nodeset, gminsteps=0: none fewer than 1,181 iterations.
3. Not tried: the codes changed by their pins within one transient (two operating
   points less, about 2,400 iterations); after a change the driver's level shift
   (RD with CC, about 3 ns for main) would move the quiet level over the records.
4. Not taken: dropping the 1 / 1 run. The pre and post weights of each lobe come from
   how it grows from 1 / 1 to 2 / 4; with one code a pre path one UI late in one window
   is mislabelled (docs/failures/tap-fit-two-copies.md).
