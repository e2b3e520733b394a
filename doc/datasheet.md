# Giasr datasheet

Giasr is a sampled bandgap voltage reference for the always-on sleep domain of a SKY130 processor. It gives you VREF at 1.2 V for a gate load of about 2 pF, such as a retention regulator's error amplifier and a brown-out comparator, and draws well under 200 nA on average from a 1.7 V to 1.9 V supply between 0 C and 70 C.

A bandgap core that ran all the time would draw microamps through the whole of sleep. Giasr wakes its core for about 60 us in each refresh period, samples the core's output onto a hold capacitor, and sleeps again. Between refreshes VREF is the voltage on that capacitor. The hold node's leakage rises steeply when the die is hot, so the refresh timer runs on a PTAT floor current plus a copy of the off-current of a replica of the hold switch. The refresh period is about 10 ms at room temperature and shortens only when the die is hot.

## Where it sits

Giasr is one hard macro on the always-on supply. It needs no clock, bias or enable from the rest of the chip, because its bias, power-on reset, oscillator and refresh sequencer are inside. It takes a static six-bit trim code, which you set once for each part in production test. It starts by itself when the supply comes up, and it has no power-down input, because the sleep domain needs VREF whenever it has a supply.

```
   always-on VDD (1.7 V to 1.9 V)
        |
   +----+--------------------------+
   | ptat_ref  por   leak_replica  |
   | relax_osc  refresh_seq        |
   | bgr_core -> hold_switch ------+----> VREF (1.2 V) ----> retention regulator,
   | supply_gate                   |                         brown-out comparator
   |                               |<--- trim0 to trim5        (about 2 pF of gates)
   +----+--------------------------+     (static, from fuses)
        |
       VSS
```

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | always-on supply, 1.7 V to 1.9 V |
| VSS | supply | ground, also the substrate of the pnp array |
| VREF | analog output | held reference, 1.2 V, for gate loads only |
| trim0 to trim5 | digital input, static | trim code, two's complement with trim5 the sign bit, all low for the untrimmed VREF |

## Connecting it

Feed VDD from the always-on supply with no switch in series. The benches feed it through 10 ohm with a 100 us ramp, and start-up is specified for that ramp.

Connect VREF only to MOS gates. Giasr is specified with 2 pF of nfet gate on VREF, and its hold capacitance of 12.2 pF at tt includes that load. A larger gate load lowers the sample step and the droop slightly. A resistive load, or a load with DC leakage, discharges the hold node between refreshes: a leakage of 1 pA moves VREF by about 0.8 mV in a 10 ms period, so keep the total leakage on VREF well under the hold node's own.

VREF is a held capacitor between refreshes, not a driven output. Every charge that a client takes from it moves VREF by 1/CH, about 82 uV per femtocoulomb. A comparator that kicks back 1 fC at each decision and decides 10 times in a refresh period moves VREF by about 0.8 mV before the next refresh restores it, so keep the charge that your clients take in one period under about 12 fC for an error under 1 mV. Put the client's kickback and any switched load into your error budget, or buffer VREF.

Route VREF away from clocks and fast digital nets, and shield it with VSS where it runs far. A coupling of 1 fF from a 1.8 V edge moves VREF by about 150 uV.

## Operating sequence

| step | at tt, 1.8 V, 27 C, from the start of the supply ramp |
|---|---|
| supply ramp | 0 to 0.1 ms |
| bias running and por released, en rises | 0.42 ms |
| power-up refresh: 5 awake ticks, an 8-tick sample, en released one tick later | 0.42 ms to 0.55 ms |
| one sleep tick, then the first ordinary refresh: 5 awake ticks, a 1-tick sample, en released one tick later | 1.56 ms to 1.62 ms |
| sleep of 10 sleep ticks, then the next ordinary refresh | 9.83 ms from one en rise to the next |

These times are read from the refresh_period run of the clean-clone CI run at commit 27d109c.

The first sample is taken at power-up onto the empty hold node, and the ordinary refresh that follows corrects it. VREF is within 1 % of its final value by 0.70 ms at the slowest corner.

During a refresh the core draws about 3.6 uA. Between refreshes everything but the bias, the oscillator and the por sleeps. A supply gate keeps the hold switch open during a sample while the supply is below about 1.51 V to 1.57 V, because the core has no headroom there, so a shallow supply dip during a refresh leaves the previous VREF held. The gate compares the supply with the core's output and with VREF as both stood when the sample began, so the disturbance of the power-up sample cannot block it. A VREF held high can block one refresh, and the repeat of a blocked refresh compares with the core's output alone. The switch still follows the core until the supply crosses that threshold: in the first release, at ff, a dip to 1.45 V during a sample left VREF 9.3 mV high until the next refresh. The sequencer now repeats a refresh in which the gate latched, one sleep tick later, so that such a sample is replaced within about a millisecond; `make dips` has not yet been run on this release to measure it. A supply dip below the por trip (1.23 V to 1.38 V over the corners) resets the sequencer, and the power-up refresh runs again. These dip figures come from `make dips` at commit f3e8d9b (`doc/dips.rst`).

## Trimming

Giasr has a one-point trim of the bandgap's resistor ratio. You read VREF once at 27 C and 1.8 V, choose a code, and set it on trim0 to trim5. The code holds over temperature and supply, because it moves the ratio that sets the PTAT term rather than adding an offset to VREF.

**Pins and default.** trim0 to trim5 are static CMOS inputs to the core, read as a two's-complement offset from the untrimmed ratio, trim0 the least significant bit and trim5 the sign. All pins low is code 0, the untrimmed VREF, and every figure of this datasheet outside this section is at code 0. Code -32 is 100000 (trim5 high only) and code +31 is 011111. A higher code gives a higher VREF. The pins draw no current beyond gate leakage, and the trim costs no sleep current, because every path of the core from VDD is off while the core sleeps.

**Step and range.** The ladder has 63 segments of graded length, so that the step stays nearly the same across the range although the tap also moves the branch current. On the nominal core at 27 C and 1.8 V the step is 1.564 mV to 1.633 mV at tt, 1.570 mV to 1.639 mV at ss and 1.565 mV to 1.630 mV at ff, and the range about code 0 is -4.26 % at code -32 to +4.09 % at code +31 at tt, -4.27 % to +4.11 % at ss and -4.26 % to +4.10 % at ff (trim_steps, extracted core, in the clean-clone CI run at commit 600391d). VREF rises with the code at every corner.

Nominal VREF against code at tt, 27 C and 1.8 V, extracted core (trim_steps, in the clean-clone CI run at commit 600391d):

| codes | +0 | +1 | +2 | +3 | +4 | +5 | +6 | +7 |
|---|---|---|---|---|---|---|---|---|
| -32 to -25 | 1.1529 | 1.1545 | 1.1561 | 1.1577 | 1.1593 | 1.1609 | 1.1625 | 1.1641 |
| -24 to -17 | 1.1658 | 1.1673 | 1.1689 | 1.1705 | 1.1721 | 1.1737 | 1.1753 | 1.1769 |
| -16 to -9 | 1.1786 | 1.1801 | 1.1817 | 1.1833 | 1.1849 | 1.1865 | 1.1881 | 1.1898 |
| -8 to -1 | 1.1914 | 1.1930 | 1.1945 | 1.1961 | 1.1977 | 1.1993 | 1.2009 | 1.2025 |
| 0 to 7 | 1.2042 | 1.2057 | 1.2073 | 1.2089 | 1.2105 | 1.2121 | 1.2137 | 1.2153 |
| 8 to 15 | 1.2169 | 1.2185 | 1.2201 | 1.2217 | 1.2232 | 1.2248 | 1.2264 | 1.2280 |
| 16 to 23 | 1.2296 | 1.2312 | 1.2328 | 1.2344 | 1.2359 | 1.2375 | 1.2391 | 1.2407 |
| 24 to 31 | 1.2424 | 1.2439 | 1.2455 | 1.2471 | 1.2487 | 1.2503 | 1.2519 | 1.2535 |

![VREF against trim code](plots/vref_trim_code.png)

**Choosing the code.** Read VREF in production test with the part at 27 C and VDD at 1.8 V, after at least two refresh periods (20 ms) from power-up, at code 0. VREF is a held node for gate loads only, so read it through a unity-gain buffer on the die or a probe of gate-only input. A meter of 10 Mohm input would discharge the hold node at about 120 nA.

1. Take the first reading V0 at code 0. Find in the table the code whose nominal VREF minus the table's value at code 0 (1.2042 V at tt) lies nearest to 1.200 V - V0. That is the first estimate, c.
2. Set code c, wait for two refresh periods (a new code reaches VREF at the next refresh), and take a second reading V1. If V1 lies more than half the local step of the table above 1.200 V, take c - 1; if it lies more than half a step below, take c + 1; otherwise keep c. The step differs between parts by a few percent, so this second reading settles the choice between c and its two neighbours.
3. Write the chosen code into the part's fuses or the register that drives the pins.

The trim bench reaches the nearest code in each mismatch sample by successive approximation at 27 C and 1.8 V and then compares the found code with its two neighbours; the table method of steps 1 and 2 was not run as a bench.

**When the code must be valid.** Drive the code before por releases and hold it still from then on: the power-up refresh, which starts when por releases, samples the core at the code on the pins. por releases 0.32 ms (ff), 0.40 ms (tt) and 0.59 ms (ss) after the start of a 100 us supply ramp (por_trip, `signoff sim` at commit 68a0007), so fuses read in the first 0.3 ms are in time. A code that comes later, or one changed while Giasr runs, reaches VREF only at the next refresh, up to one refresh period later (about 10 ms at 27 C). Until then VREF holds the sample taken at the old code. A register that resets to all zeros and takes its code after boot therefore leaves VREF at the untrimmed value until the first refresh after the code arrives. The whole-circuit bench trim_change_in_sleep changes the code from 0 to +31 in the sleep tick after the power-up refresh and checks VREF after the first ordinary refresh; its run on this release has not yet ended, so the datasheet gives no figure for it.

**Trimmed accuracy.** With the code chosen at 27 C and 1.8 V, VREF stays within 3.4 mV (0.28 %) of 1.200 V from 0 C to 70 C and from 1.7 V to 1.9 V, in each of 30 mismatch samples at each of tt, ss and ff (trim, extracted core, in the clean-clone CI run at commit 600391d). The largest error in a sample was 0.66 mV to 3.33 mV at tt, 0.58 mV to 3.09 mV at ss and 0.72 mV to 3.20 mV at ff. The codes found lay between -9 and +4, far inside the range in every sample. The whole circuit from power-up at the end codes held VREF within 0.029 mV of the core's output at code -32 and 0.010 mV at +31 (function_trim_ends, tt, extracted core, in the clean-clone CI run at commit 7e52acb). The model's held VREF at codes -32 and +31 agrees with its own transistor run within 0.053 mV, 0.036 mV and 0.125 mV at tt, ss and ff (model bench, `signoff sim` at commit 68a0007).

![Trimmed VREF against temperature over the mismatch samples](plots/trimmed_vref_temperature.png)

## Electrical characteristics

The corners are tt (1.8 V, 27 C), ss (1.7 V, 0 C, high resistance and capacitance) and ff (1.9 V, 70 C, low resistance and capacitance), with the extracted bandgap core and the other blocks as schematics. Minimum and maximum are over the three corners unless the row says otherwise. "Model" means the behavioural model fitted from block simulations at that corner.

All figures in this table come from the clean-clone CI run at commit 27d109c (`.ci/run`, 1841 s), except where a row names another run. That run was of the first release, before the trim was added. This release's clean-clone CI run at commit 483878d (`.ci/run`, 5300 s) met every row; its worst figures are in the README's results, "This release so far", and this table has not yet been renewed from it. The droop row below came from ngspice's default gmin, not from the circuit (see the note under the table).

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| supply voltage | | 1.7 | 1.8 | 1.9 | V | specification |
| temperature | | 0 | 27 | 70 | C | specification |
| VREF after power-up and the first refresh | tt, ss, ff | 1.1958 | 1.2010 | 1.2016 | V | whole circuit, extracted core (startup) |
| VREF, untrimmed, mean ±3 sigma | 9 groups of 30 mismatch samples, 0, 27 and 70 C | 1.1786 | | 1.2173 | V | extracted core (core_dc) |
| temperature coefficient, box method | tt, 0 C to 70 C | | 32.5 | | ppm/C | extracted core (tempco) |
| line shift, 1.7 V to 1.9 V | tt, ss, ff | 0.066 | 0.066 | 1.132 | mV | extracted core (line) |
| start-up time to 1 % | 100 us supply ramp, tt, ss, ff | 0.390 | 0.480 | 0.698 | ms | whole circuit, extracted core (startup) |
| average supply current | one refresh period at tt | | 85.0 | | nA | whole circuit, extracted core (refresh_period) |
| average supply current | 100 refresh periods, ss 0 C, tt 27 C, ff 70 C | 70.9 | 86.5 | 128.6 | nA | model |
| refresh period | ss 0 C, tt 27 C, ff 70 C | 5.46 | 9.38 | 11.35 | ms | model |
| refresh period | tt (transistors), ff 70 C (transistors) | 5.64 | 9.83 | | ms | whole circuit (refresh_period, hold) |
| hold error, sample step plus droop | ff, 70 C | | 0.177 | | mV | whole circuit, extracted core (hold) |
| hold error, worst over 0 C to 70 C | tt, ss, ff | 0.065 | 0.065 | 0.250 | mV | model, see the note below |
| droop over one refresh period | tt, 27 C | | 1.41 | | mV | whole circuit (refresh_period waveform) |
| hold capacitance CH, with the 2 pF load | ff, tt, ss | 11.0 | 12.2 | 13.5 | pF | model fit (0.5 pC test charge) |
| VREF step per charge taken, 1/CH | tt | | 82 | | uV/fC | model fit |
| core supply current while awake | tt | | 3.64 | | uA | extracted core (core_wake) |
| core wake time to 0.5 mV | tt, ss, ff | 13.1 | 13.4 | 15.5 | us | extracted core (core_wake) |
| en to trg | ff, 70 C | 38.0 | | | us | whole circuit (hold) |
| awake tick | tt, ss, ff | 7.91 | 9.31 | 10.70 | us | schematic (osc_awake) |
| phase margin of the core's loop | tt, ss, ff | 62.3 | 65.4 | 68.0 | deg | extracted core (loop) |
| supply gate threshold, mean ±3 sigma | 30 samples, 0 C and 70 C | 1.501 | | 1.582 | V | schematic (supply_gate, clean-clone CI at commit 483878d) |
| model against transistors, held VREF 1 ms after the sample | tt, ss, ff | 0.014 | 0.020 | 0.078 | mV | model and its own transistor run (model) |

The model's hold error takes the hold node's leakage with the sleeping core's output at 0 V. The droop of 1.41 mV over a refresh period at tt in the table was the simulator's: ngspice's default gmin of 1e-12 S across the hold node's junctions drew about 1.7 pA. With gmin at 1e-15 the hold switch alone, open at tt, loses 0.003 mV/ms in place of 0.150 mV/ms (design review R4-1), and the whole circuit of this release at tt held VREF within 0.006 mV from 0.2 ms after en fell to the next en rise, with an average current of 82.8 nA and a refresh period of 10.19 ms (refresh_period, `signoff sim` at commit 68a0007). Use that figure, not the table's droop, in your error budget.

## Curves

![VREF against temperature](plots/vref_temperature.png)

![Held VREF through a refresh period](plots/held_vref_period.png)

![Refresh period against temperature, from the model](plots/refresh_period_temperature.png)

![Average supply current against temperature, from the model](plots/average_current_temperature.png)

![Start-up after the supply ramp](plots/startup.png)

## Layout

The bandgap core is drawn in Magic, 554 um by 263 um, with the 1:8 pnp array as a 3 x 3 common centroid inside a ring of dummies, the resistor units interleaved with end dummies, and the amplifier's input pair and load as common-centroid rows. The other blocks are schematics in this release.

![bgr_core as drawn](plots/bgr_core_layout.png)

## Limitations

Untrimmed, VREF spreads over about 1.1786 V to 1.2173 V (first release, mean ±3 sigma over the corners and temperatures, extracted core); trim each part as the section on trimming says. Noise is not characterised, because ngspice has no periodic noise analysis and its devices are silent in a transient.
