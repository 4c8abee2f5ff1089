# Duty loop: one case 1.2 codes from the table's continuous 50 % point

Seen: tb/qc_logic_tb.sv, case dcc_offset_neg (I from 55 %, offset -20 mV, 1 mV rms
noise, seed 104): code_i = 19 against a 50 % point of 17.80 on the linear table, when
the first version of the check asked for the code within 1.0 of that continuous
point. Its duty error was 0.43 %.

Cause: quantisation. The loop's answer is the midpoint of two integer band edges
(each up to half a code from the continuous edge), rounded up to a whole code: up
to one code off without noise, and 1 mV of noise (0.35 code here) can move one edge
by a code.

Resolution: the check follows the bench's stated criterion, "within one code step of
the table's 50 % point, that is a duty error under 0.5 %": the code must lie within one
step of the code nearest 50 % (18 here), and a separate check holds the duty error
under 0.5 %. Both are checked in every dcc_* case and pass (benches/logic.py). The
continuous-point error of that case stays 1.2 codes (0.43 % duty); it is not hidden.
