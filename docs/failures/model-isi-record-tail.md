# model: the ISI record ended about 40 UI after the cursor, on a frame that wrapped its tail

**Seen.** The model's far-end per-unit responses were kept to 64 UI after the symbol's
slot, about 40 UI after the cursor (the channel delays the pulse by about 22 UI), and
computed by an FFT over a 16,384-point frame at 1 ps (164 UI). A longer record, 160 UI,
lowered the eye at 1e-12 over 14 dB by about 3 mV.

**Cause.** The channels' pulse tails fall slowly. The largest per-unit |g| of any tap
over one UI, against the main tap's per-unit peak, 14 dB at tt: 0.22 % 40 UI after the
cursor, 0.107 % at 60 UI, 0.027 % at 160 UI, 0.012 % at 300 UI; 18 dB: 0.30, 0.17,
0.044, 0.021 %. Two errors came of it: the record left out the cursors past 40 UI, and
the frame was shorter than the tail, so the circular convolution of the FFT folded
the tail beyond 164 UI back onto the record. On the same tt block runs (pre 0 / post 5,
no DJ) the 40 UI record gave 154.4 mVppd on the 16,384-point frame and 156.2 mVppd on
a 65,536-point one.

**Fix** (benches/pulse_blocks.py, record_end). The frame is 65,536 points (655 UI). The
record ends at the first whole UI after the cursor from whose start on, to half the
frame, no tap's per-unit response reaches 0.1 % of the cursor (TAIL_MAX); the bench
prints the record (isi_record_ui_14db, _18db, UI after the cursor) and its tail ratio
(isi_tail_pct_14db, _18db). At tt (signoff sim, model bench): 63 UI at 0.0998 % over
14 dB, 91 UI at 0.0992 % over 18 dB. The channels' AC run grows from 1,638 to 6,553
points, about 1.2 CPU s more; block_cpu_s 50.3 s before and 51.8 s after at tt (signoff
sim, machine shared, load average 7 and 14 on 8 cores). The rest of the bench, Python,
went from 5.5 to 11.7 CPU s, the clock path's own Python (benches/dcc.py) included.

**What the rule leaves out.** The eye at 1e-12 over 14 dB at tt (pre 0 / post 5, 1 ps
rms, 2 mV rms, no DJ) against the record's end, UI after the cursor (the same block
runs; arithmetic by hand on the model's functions):

| record | 40 | 63 | 100 | 160 | 320 |
|---|---|---|---|---|---|
| 65,536-point frame | 156.2 | 155.3 | 154.6 | 153.9 | 153.1 |
| 262,144-point frame | 156.4 | 155.6 | 154.8 | 154.2 | 153.6 |

Each doubling of the record still takes about 0.6 mV off: the tail's cursors are
small but many and all of one sign, and at 1e-12 runs of some 40 equal bits count
(2^-40 is about 1e-12), which add them up. The 0.1 % rule leaves the 14 dB eye about 1.4 mV above the 160 UI figure and
about 2 mV above the 320 UI one, 1 to 1.5 % of the eye; its limit of 40 mVppd is far
below. A rule of 0.01 % would need about 400 UI, past the frame's half: it would need
a larger frame as well.

**Status.** Fixed as stated; the residue above is open (not limited by the rule).
