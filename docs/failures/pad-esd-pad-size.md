# pad_esd: the kit's default 80 um pad made 10 % more than 180 fF per side

## What was seen
The first drawing of pad_esd (layout/pad_esd.py) placed the kit's bondpad PCell at its
default size, 80 um (square, TopMetal2 plate on rings down to Metal3), with the two 2 kV
ESD diodes below it. DRC was clean and LVS matched at once (`signoff run
signoff/driver.toml --only drc,lvs`), but the extraction (layout/pad_esd_extract.py) gave
134.9 fF of pad wiring to vss and 13.9 fF to vcc, and benches/pad_esd_ac.py --netlist
build/pex/pad_esd.spice at tt measured 197.6 fF per side (ss_hot 199.8, ss_cold 197.0,
ff_cold 196.4 fF): 9.8 % over the specification's 180 fF of pad and ESD per side, outside
the 5 % that the pad was to be sized to.

## Cause
The MIM stand-in of the schematic (130 fF) had been sized for the pad alone, and the drawn
80 um pad with its Metal3 strap to the diodes holds about 149 fF. The diodes alone give
48.8 fF at tt (the schematic without the stand-in, same bench).

## Fix
The pad is 70 um (PAD_SIZE), its diodes moved up with it to keep 11.5 um from the opening
(Pad.d1R asks 11.2 um). Runs at 66, 68, 70 and 72 um gave 173.2, 176.6, 180.0 and 183.5 fF
at tt; 70 um gives 180.0 / 182.2 / 179.4 / 178.9 fF at tt / ss_hot / ss_cold / ff_cold
(0.0 % off at tt), with a 65.8 um opening. DRC 0, LVS match and pex pass on it
(`signoff run signoff/driver.toml --only drc,lvs,pex`). A first sweep placed the diodes
0.84 um lower than meant (the Activ offset counted twice: 12.3 um from the opening, 0.9 fF
more strap); it was redone with the 11.5 um, and the figures above are from the redone runs.
Status: closed.

## The planted pad fault
tests/faults/pad_layout_size.patch was first written as a 140 um pad (the pitch typed
into the size): 254 fF of plate to the substrate, and the return loss with the driver's
schematic fell only to 7.77 dB at ss_hot (9.0 to 9.7 dB elsewhere), caught at one
corner by 0.23 dB. The patch is now the decimal slip 700 um: the extraction gives
2,486 fF pad to vss. benches/rl.sp through signoff sim on a patched copy: 0.78 to
0.94 dB at the four corners with the driver's schematic (commit 7972a79); with the drawn
driver's extraction (commit fce2edd, `signoff sim signoff/quadcarve.toml rl --corner C
--samples 0`) 0.83 / 0.77 / 0.76 / 0.92 dB at tt / ss_hot / ss_cold / ff_cold.
