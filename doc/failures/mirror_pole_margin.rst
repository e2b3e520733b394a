Phase margin lost to the mirror pole
====================================

Over 30 mismatch samples at ff and 0 C, the phase margin of the bandgap loop ranged from 52.9 to 61.8 degrees, and 6 samples were below 55. The six 4/20 devices of the first stage's mirror load put about 3 pF on its mirror node (d1), and that pole sat near the unity-gain frequency.

The load is now built from 1/20 units, four in series, with two such stacks on each side. The narrow units cut the gate capacitance on d1, and the deeper stack keeps the gate area, and so the offset, in bounds. Over 30 samples at tt, ss and ff, at 0 C and at 70 C, the worst sample is at ff and 0 C (loop_mismatch), and the offset sigma at tt is within amp_offset_sigma.
