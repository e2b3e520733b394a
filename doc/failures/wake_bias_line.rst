Slow wake from the bias line
============================

The first bias mirrors of bgr_core were long and put about 1000 um2 of gate on the ib_core line. Each wake kicked that line, and with 5 nA it took about 58 us to recover, so core_wake read 60 us.

Shorter mirrors with less gate area bring the wake time to 18.5 us at tt.
