Mirror copies drawing too much current in por
=============================================

por drew 9.5 nA at tt instead of a few nA. Its half-current mirror copies were made narrower than the reference device, and narrow-width effects made them carry more than half the current.

The halving is now done by doubling the length, at equal width.
