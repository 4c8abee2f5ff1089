# Lane: in three mismatch samples the carve windows keep up to 1 % of duty error

**Seen.** Run F (`bash .ci/run` on a clean clone of commit 671ccb6; lane through
signoff, tt samples 1 to 5, 50 % input duty, schematic netlists, driver and pads
extracted): the carve windows of samples 2, 3 and 5 implied 1.051, 0.755 and 1.037 %
of duty error (window widths 95.6 to 103.6 ps), and their far-end eyes were 156.8,
175.7 and 187.4 mVppd against 200.8 to 205.7 in the other samples and at tt. The
model's eye of the same bits was 26.4, 12.2 and 12.8 % above the lane's there. The duty
row of the same run (benches/dcc.py, the same five samples at 45 and 55 % input duty)
gave 0.13 to 0.61 %. Run E (commit 23f1506, before the tap training) gave the same
windows. Run C's samples (commit 9320e37) had 199.3 to 208.8 mVppd with codes near
34 / 35 in every sample; the codes now spread from 28 to 39.

**Likely cause (not traced).** A sample's mismatch is drawn by ngspice from the
sample's seed device by device, in the order of the deck. The duty flow's deck (clock
path, corrector, detector) and the lane's deck (the whole lane) hold different device
lists, so the same seed most likely gives the lane's clock path other offsets than the
duty flow corrected: the codes are found on other devices. Before the duty bench
started balanced (dcc-bench-thermal-start.md), its self-heating offset set nearly the
same codes in every sample, which hid the difference. The model's block runs are
clocked by ideal quadrature clocks, so the model does not see the windows' error of a
sample.

**Not done.** Comparing the two decks' drawn parameters for one device (which would
confirm the cause) and a fix: closing the duty loop on the lane's own devices (the
duty flow inside the lane deck) or a draw that follows each device's name. No row
fails: eye_height_mismatch (at least 100 mVppd) is met with 156.8, and
model_agreement is judged at the corners, where it is 1.2 to 12.3 %.
