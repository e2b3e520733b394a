Leakage of the clock driver at ff 70 C
======================================

The full-strength clk driver of relax_osc used a PMOS of minimum length. At ff and 70 C it leaked 28 nA while clk was low, which dominated the oscillator's sleep current.

Its length is now 0.35 um. The sleep current of relax_osc at ff 70 C fell from 32 nA to 4.9 nA.
