Gate stub close to the drain stripes
====================================

On the 0.15 um inverter devices the metal1 stub that lifts the gate from its contact bar was drawn as a wire, which extends half its width below the bar. Its lower end came within 0.13 um of the drain and source stripes (met1.2).

The stub now starts at the centre of the contact bar and rises from there.
