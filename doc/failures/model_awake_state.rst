Awake operating point away from the corner's supply
===================================================

The model's operating points at 1.7 V and 1.9 V failed at ss and 0 C with 1.9 V, and at ff and 27 C with 1.9 V, with Newton's method from the nodesets alone. The powered-up state file chooses the state of a process by the supply (ss below 1.75 V, ff above 1.85 V), so at ss and 1.9 V it started the ss core from the ff state. The supply gate, which latched the hold switch open in the operating point, left the hold node away from its nodeset too.

The deck now sets the state of the corner's process itself, and drives the hold switch from trg with the supply gate's output left on its wire load, so that the nodesets of the hold node apply. Every operating point then converged at tt, ss and ff.
