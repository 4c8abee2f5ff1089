# Measurement: a supply with no current gave an energy figure

**Seen.** `lanemeas.energy_pj_per_bit` summed the power of all supplies and refused
only a negative mean. A lane whose current probes read zero gave 0.0 pJ/bit, which
meets the specification's "at most 28 pJ/bit" row; a supply read with the wrong sign
(i(vsrc) instead of -i(vsrc)) passed whenever the other supply's power outweighed it.

**Fix.** Each supply's mean current over the window (trapezoidal, ends interpolated)
must be at least `min_current` (MIN_SUPPLY_CURRENT_A, 1 uA; the IP draws milliamperes),
and its mean voltage positive; otherwise ValueError names the supply. Tests in
tests/test_lanemeas.py: zero, -1 mA and 0.5 uA on either supply raise, a current that
swings through zero but delivers on average is measured.
