Undriven outputs after mapping
==============================

After technology mapping, Yosys's check reported en, trg and fast as undriven. The kit cells had been read without their port directions.

The synthesis script now reads the typical Liberty file with read_liberty -lib before the design, so every cell pin has its direction.
