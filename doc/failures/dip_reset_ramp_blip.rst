Reset blip on the supply ramp stopped every dip at tt
=====================================================

The first ``make dips`` that reached its dip cases, on a clean clone of commit d0d7de1, judged no dip at tt: each run stopped with "clk has no edges". The dip measurement scales each logic signal by the supply at that moment, and on the 100 us supply ramp at tt rst_n rose above half of the scaled rail for 3.4 us at about 0.42 V (23.5 us to 26.9 us). The measurement took that for a release of the reset, found no clk edge before the next fall, and stopped. At that supply neither por nor the cells have a defined output. The ss and ff runs had no such blip.

Edges of rst_n now count only where the supply is at least half its nominal value. A pytest case puts the same blip on the ramp of a made-up record and must pass, and another puts it at full supply, where it must still fail. That run was stopped, and ``make dips`` was started again at commit 9c8bb66.

Judged again with the new measurement, the six tt records of the stopped run already showed real misses: both dips to 0.9 V gave 33 and 34 clk edges where the sequencer sleeps one tick after the power-up refresh, and the dip to 0.5 V for 200 us left VREF 15.7 mV low 2 ms after the supply returned, without a reset from por. Those records are superseded by the run that ``doc/dips.rst`` names.

The run at commit 9c8bb66 wrote ``doc/dips.rst``. Its table gives only the first line of each failed run's reason; the reasons, read from each run's ``post.log``, are: at tt the dips to 0.9 V for 20 us and 200 us were followed by 34 and 33 sleep ticks where one is due; at ff the dips to 0.9 V were followed by 24 sleep ticks, and in the dip to 0.5 V for 200 us en changed at 593.3 us with no clk edge in the 0.5 us before it.

The floor was first put on both edges of rst_n, which also hid every reset that fell once the supply was under half its value. In a deep dip por pulls rst_n low on the way down or at the bottom, so the dips to 0.9 V at tt and ff, whose resets fell below 0.9 V and 0.95 V, were read as one long stretch from the first release, and the sleep ticks of the power-up refresh after the dip were counted as ticks of the first one. The floor now applies to releases only, and a pytest case with a reset that falls at 0.63 V must find the reset and three refreshes. The 18 records of the run at commit 9c8bb66, judged again with this measurement, give 16 met: the four dips to 0.9 V at tt and ff are met with a reset from por (errors of -0.07, -0.05, 0.06 and 0.06 mV 2 ms after the supply returns). The dip to 0.5 V for 200 us still misses at tt (-15.7 mV, no reset) and still fails its sequence check at ff, where en changes at 593.3 us, in the dip at 0.5 V, with no clk edge before it and no reset from por.
