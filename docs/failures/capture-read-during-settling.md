# capture_tran read cap_late while the CMOS timing was still settling (ss_hot, vdd 5 % low)

## What was seen
benches/capture_tran.py at ss_hot with vdd 5 % low (1.083 V), schedule "long" (cap_late
read at 10.0 ns, div_rst released at 3.0 ns), schematic netlists, 5 ps largest step:
- the divider stood still for 1.2 ns after the release (div_rst crossed vdd/2 at
  3.1 ns, dvp - dvn first moved at 4.3 ns), the AC-coupled cml2cmos of capture gave
  their first full pulses at 5.8-6.2 ns, and the first clk312 edge came 4.05 ns after
  the release (1.6 ns at ss_cold with vdd 5 % low, 0.88 ns at ff_cold with vdd 5 % high);
- cap_late read 1 until 9.9 ns, 0 from 10.0 to 11.2 ns and 1 from 11.5 ns to the end
  (20.3 ns); the bench's sampling switch took the 0 at 10.0 ns, so cap_sel stayed 0;
- with cap_sel 0: capture_setup_ps 584.1, capture_hold_ps 103.1 (13.5-20.3 ns, 8 capture
  edges): the streams change about 100 ps after the capture edge, inside the detector's
  200 ps window, which is why cap_late reads 1 once settled. 1.9 CPU ks (load 14 on 8 cores).

## Cause
The bench's read came 3 to 4 ns after the first CMOS clock edges, while the CMOS side's
delays were still moving (cml2cmos biases its first stage through about 49 kohm onto
100 fF, 5 ns, and at ss_hot with vdd low the chain starts late). The logic's sequencer
reads cap_late after BIAS_WAIT and CAP_CFG (about 7 us at the reset values), long after
that settling: there it reads 1 and flips cap_sel. The bench, not the circuit, read too
early; the 103 ps of hold are what the wrong phase gives, not what the sequencer sets.

## Fix / status
- The bench reads later in its "short" schedule (10.5 ns, checks at 12.9 ns) and
  reports cap_late as sampled (its first figure was taken 100 ps before the sample).
- ss_hot with vdd 5 % low run again with cap_sel forced to 1 (what the sequencer sets
  once the timing has settled): figures in spice/capture.spice's header.
- The 1.2 ns start delay of the divider after the release at ss_hot (vdd low) is
  recorded, not studied: the lane's give-up times (12 ns for the first clk312 edge)
  leave room for it.
