# ffe_driver: the pairs' inner base-collector junction over the kit's limit at ss_hot

## What was seen
benches/ffe_driver_vbc.py (the VBIC instances' `vbc`, near-end setting, one-unit codes
and sixteen-bit runs included) on the resistance extraction of the driver with 45 kohm
level-shift resistors (50 uA, 80 mV): largest forward inner VBC of the pairs 0.489 /
0.533 / 0.453 V at tt / ss_hot / ff_cold (ss_cold not run), 0.38 / 0.41 / 0.36 V at the
terminals. The limit held for npn13G2 (the inner VBC at which fT, |h21| at 20 GHz, falls
10 % below its value at -0.3 V, at the pairs' current density) is 0.55 / 0.37 / 0.58 /
0.63 V at tt / ss_hot / ss_cold / ff_cold: ss_hot over by 0.16 V. The worst is an
alternate pair in a one-unit code: its base net carries one base current through RD.

## Cause
RCX + RCI put the inner junction 0.11 to 0.14 V forward of the terminals at 1.1 mA, and the
80 mV shift left the terminals at 0.4 V; at 100 C the limit is 0.2 V lower than at 0 C.

## Attempts (RD kept; copies of the extraction, then the drawn block)
1. Resistive sinks, 12.6 kohm (175 uA): 0.376 V at ss_hot, still over.
2. 8.8 kohm (250 uA): 0.299 V, but deemph_min +0.105 / -0.091 / +0.044 / +0.222 dB:
   a resistor divides the DC path by 1 / (1 + shift / base level), 0.85 here, and runs
   sink below isolated bits at the fast corners.
3. Ideal 200 uA sinks (a copy, to tell the effects apart): -0.008 / -0.098 / +0.064 dB
   at tt / ss_hot / ff_cold: the division, not the shift, had moved the fast corners.
4. npn13G2v sinks on vb behind RLC: 150 uA gave -0.147 dB at ss_hot; 200 uA, with the kept
   bus layout, -0.038 dB and 0.259 V at ss_hot, but the pairs' VCE reached 1.423 V at
   ss_cold, over the 1.4 V rating: the shift adds to VBE across the pair that is off.
5. Kept: 165 uA (RLE 2.43 kohm units), RLC 3.0 kohm, RPU 1.88 kohm; the drawn block,
   `signoff sim signoff/driver.toml vbc --corner C --samples 0`: inner VBC at most 0.296 /
   0.305 / 0.300 / 0.296 V; pairs' VCE at most 1.301 / 1.332 / 1.375 / 1.273 V; tails'
   inner VBC at most 0.038 / 0.223 / 0.270 / -0.159 V (their limit 0.57 / 0.45 / 0.62 /
   0.61 V); sinks' VCE at most 1.81 V (rating 2.2 V); deemph_min -0.017 / -0.066 / -0.008 /
   -0.024 dB.

## Status
Met at every corner, 65 mV to spare at ss_hot; the pairs' VCE keeps 25 mV at ss_cold. The
off pair's VCE and the on pair's VBC add up to about VBE plus the single-ended swing, so
the window is narrow. Not run: the lane with these sinks; npn13G2v units behind resistors
once stopped it with "Timestep too small" (docs/failures/lane-cost.md).
