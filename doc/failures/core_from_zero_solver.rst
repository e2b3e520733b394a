No operating point from the empty output at tt
==============================================

After ib_core rose to 26 nA (commit 5e03f95), ``.ci/run`` on a clean clone of commit d6e5e72 failed core_from_zero at tt: from vbg and vref at 0 V, dynamic and true gmin stepping and source stepping all failed, and the deck, which forbids ngspice's transient fallback, stopped with no value. ss and ff reached 1.2016 V and 1.1957 V by source stepping. Longer iteration limits, more source steps, a smaller gmin alone and shunt resistors to ground did not help at tt.

The deck now uses the KLU solver, as the whole-circuit decks already do. With it dynamic gmin stepping reaches 1.2009 V at tt, and the operating points at ss and ff are unchanged (``signoff sim signoff/giasr.toml core_dc_nodeset`` at tt, ss and ff, with the sources of the commit that carries this note). The transient fallback stays forbidden.
