Mirror ratios set by unequal finger widths
==========================================

The current copies that sense the branch current for the start-up, and the bias mirrors from ib_core, used different finger widths. Narrow-width effects shifted their ratios, so the start-up missed a dead core at ss and a nominal 80 times mirror gave about 40 times.

Every copy now uses the same finger width, and ratios are set by the number of fingers.
