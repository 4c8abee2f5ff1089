# model: the ISI record ended about 40 UI after the cursor, on a frame that wrapped its tail

**Seen.** The far-end per-unit responses were kept to 64 UI after the slot, about 40 UI
after the cursor, and computed by an FFT over a 16,384-point frame at 1 ps (164 UI). A
160 UI record lowered the eye at 1e-12 over 14 dB by about 3 mV.

**Cause.** The channels' tails fall slowly: the largest per-unit |g| of any tap over one
UI against the main tap's per-unit peak, 14 dB at tt, 0.22 % 40 UI after the cursor,
0.107 % at 60 UI, 0.027 % at 160 UI, 0.012 % at 300 UI (18 dB: 0.30, 0.17, 0.044,
0.021 %). The record left those cursors out, and the frame, shorter than the tail,
folded it back onto the record: on the same tt block runs (codes 0 / 5, no DJ) the
40 UI record gave 154.4 mVppd on the 16,384-point frame, 156.2 on a 65,536-point one.

**Fix** (benches/pulse_blocks.py, record_end). The frame is 65,536 points (655 UI). The
record ends at the first whole UI after the cursor from whose start on, to half the
frame, no tap's per-unit response reaches 0.1 % of the cursor; the bench prints the
record (isi_record_ui_14db, _18db) and its tail ratio (isi_tail_pct_14db, _18db). At tt
(signoff sim): 63 UI at 0.0998 % (14 dB), 91 UI at 0.0992 % (18 dB). The channels' AC
run grows from 1,638 to 6,553 points; block_cpu_s at tt 50.3 s before, 51.8 s after
(machine shared).

**What the rule leaves out.** Eye at 1e-12, 14 dB, tt, codes 0 / 5, no DJ, against the
record's end in UI after the cursor (same block runs; model.eye called with each
record length from a scratch script, not committed):

| record | 40 | 63 | 100 | 160 | 320 |
|---|---|---|---|---|---|
| 65,536-point frame | 156.2 | 155.3 | 154.6 | 153.9 | 153.1 |
| 262,144-point frame | 156.4 | 155.6 | 154.8 | 154.2 | 153.6 |

Each doubling still takes about 0.6 mV off: the tail's cursors are small, many and of
one sign, and at 1e-12 runs of some 40 equal bits (2^-40, about 1e-12) add them up. The
rule leaves the eye about 1.4 mV above the 160 UI figure, 2 mV above the 320 UI one.
A 0.01 % rule would need about 400 UI, past half this frame.

**Check on transistors.** benches/pulse_check.py at tt (40 PRBS7 bits through the
transistor blocks and channel14 in one transient against the model's superposition):
mean offset -4.57 mV with the rule's records, -7.7 mV with the former ones (on an
earlier carve_mux4); 4.03 mV rms, 8.80 mV at most about it.

**Status.** Fixed as stated; the residue above is open.
