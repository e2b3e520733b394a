Sequencer without a schematic view in sign-off
==============================================

The first CI run ended in SIGNOFF FAIL. The startup bench belongs to rows that hold at every corner, and for those rows the sign-off command asks each listed cell for a `schematic`. The sequencer was listed with `netlist` alone, so startup_time and function_corners could not run, while the rows at one corner (hold, refresh_period) ran.

The sequencer's entry in `signoff/giasr.toml` now names its built gate netlist under both `netlist` and `schematic`, because that netlist is its only transistor view. The second CI run signed off as OPEN.
