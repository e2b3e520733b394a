Repeated time points in long waveform files
===========================================

A refresh_period run at tt was rejected by its measurement because time did not increase in its waveform file. Near 10.27 ms the file held three rows with the same time. ngspice had taken steps of a fraction of a picosecond near a clk edge, and wrdata writes 11 significant digits by default, which at 10 ms resolve only 1 ps.

The whole-circuit benches now set numdgt to 15 before they write their waveforms. The measurement still rejects a file in which time repeats, because a repeated time would make an edge's interpolation meaningless.
