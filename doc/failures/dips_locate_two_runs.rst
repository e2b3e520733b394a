Two locating runs in make dips
==============================

``make dips`` on a clean clone of the sources with the row function_fast_low_supply, before this fix, stopped in its locating step with "2 files named startup.txt under build/dips/tt/locate". The row function_fast_low_supply adds a startup run at 1.7 V and 70 C, and ``signoff sim ... startup --corner tt`` runs it at the named corner as well, so each locating folder held the corner's own run and the run at 1.7 V and 70 C. The script refused to choose, as it should, and no dip was run.

Fix: the locating step reads the waveform of the run folder named after the corner alone (``waveform`` in ``scripts/dips.py``), and a pytest case shows that the corner's own run is chosen and that an ambiguous or missing run still fails. The dips were not run again in this change: ``doc/dips.rst`` still holds the run at commit 68f456a, from before the lift of d1 in the core and the supply gate's new divider.
