Hold run ended before its second ordinary refresh
=================================================

The hold run at tt stopped at its 10 ms cap with en fallen only twice, so the measurement found one ordinary refresh and gave no figure. The refresh period at tt is about 9.7 ms, and the second ordinary refresh ends near 11.3 ms. The cap had been sized for the fast corner, where the period is shorter.

The hold run is now capped at 16 ms, like refresh_period. It still ends 20 us after the third fall of en, so the cap only bounds a run in which the sequence goes wrong.
