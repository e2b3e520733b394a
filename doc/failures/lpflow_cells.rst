Power-gating cell chosen by abc
===============================

abc mapped part of the sequencer onto an lpflow_inputiso1p isolation cell, which belongs to power-gating flows and needs supplies that Giasr does not have.

abc now runs with -dont_use *lpflow*.
