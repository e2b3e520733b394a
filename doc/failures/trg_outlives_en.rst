trg held through sleep after a skipped count
============================================

The sequencer cleared trg only when the count reached its fall value. A whole-circuit run in which one count flip-flop skipped a state passed that value with trg high, so en fell while trg stayed high, and the hold node stayed on the sleeping core for 3.2 ms.

trg is now cleared on every edge on which en falls, and the trg output is gated by en. The Icarus tests of the sequencer force a skipped count during an ordinary refresh and check that trg falls on the same edge as en.
