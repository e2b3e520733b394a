Well gaps in a row of unequal pfets
===================================

The wells that the generator draws around pfets of different widths left notches between neighbours that are narrower than the 1.27 um well spacing (nwell.2a), and Magic also flagged the notches under hvi.5.

One n-well rectangle now covers every pfet row, 0.45 um beyond its tallest ring.
