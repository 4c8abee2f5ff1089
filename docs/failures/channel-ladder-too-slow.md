# Channel: the RLGC ladder is too slow for the lane

**Seen.** The first export of the 14 dB channel was the RLGC ladder (channel/build.py,
`spice_form = "ladder"`): 408 pi sections per line (10 per wavelength at 20 GHz over
the 2.0 ns trace and the connector), each with R_dc, L, five skin R-L branches, C and
five Debye R-C branches; 18 800 elements in all. A 25 ns transient with a 1 ps maximum
step (250 bits of PRBS7 from a PWL source with 25 ps edges, 50 ohm in front, 50 ohm to
ground behind; `python3 -m channel.check --form ladder --timing`) took 362 CPU seconds
in ngspice 45 (157 s loading the matrix, 43 s truncation error, 72 s factor and solve),
against the budget of about 60 s that the channel may add to a lane. Its 100 ps pulse
also agreed less well with the FFT of the S-parameters than the fitted form does:
0.51 % rms, peak 5 ps late, 13.85 dB at 5 GHz against the model's 14.00 dB (the
branches follow sqrt(f) within 3.4 %, and the lumped sections disperse a little).

**Cause.** The cost is per element and per time step, and the section count is fixed
by the line's delay at 20 GHz; fewer branches would only make it about 1.5 times
faster and less accurate.

**Fix.** The default export is now the fitted form: per line, four lossless 50 ohm
T lines (rel=10) carrying the trace's delay, between scikit-rf vector fits of the
rest. The same transient takes about 10.5 CPU s (0.2 s without the channel), and the
pulse agrees within 0.02 % rms. The ladder stays available for cross-checks.
