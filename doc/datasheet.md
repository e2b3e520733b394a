# Giasr datasheet

Giasr is a sampled bandgap voltage reference for the always-on sleep domain of a SKY130 processor. It gives you VREF at 1.2 V for a gate load of about 2 pF, such as a retention regulator's error amplifier and a brown-out comparator, and draws well under 200 nA on average from a 1.7 V to 1.9 V supply between 0 C and 70 C.

A bandgap core that ran all the time would draw microamps through the whole of sleep. Giasr wakes its core for about 60 us in each refresh period, samples the core's output onto a hold capacitor, and sleeps again. Between refreshes VREF is the voltage on that capacitor. The hold node's leakage rises steeply when the die is hot, so the refresh timer runs on a PTAT floor current plus a copy of the off-current of a replica of the hold switch. The refresh period is about 10 ms at room temperature and shortens only when the die is hot.

## Where it sits

Giasr is one hard macro on the always-on supply. It needs no clock, bias, enable or trim from the rest of the chip: its bias, power-on reset, oscillator and refresh sequencer are inside. It starts by itself when the supply comes up, and it has no power-down input, because the sleep domain needs VREF whenever it has a supply.

```
   always-on VDD (1.7 V to 1.9 V)
        |
   +----+--------------------------+
   | ptat_ref  por   leak_replica  |
   | relax_osc  refresh_seq        |
   | bgr_core -> hold_switch ------+----> VREF (1.2 V) ----> retention regulator,
   | supply_gate                   |                         brown-out comparator
   +----+--------------------------+                         (about 2 pF of gates)
        |
       VSS
```

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | always-on supply, 1.7 V to 1.9 V |
| VSS | supply | ground, also the substrate of the pnp array |
| VREF | analog output | held reference, 1.2 V, for gate loads only |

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

During a refresh the core draws about 3.6 uA. Between refreshes everything but the bias, the oscillator and the por sleeps. A supply gate keeps the hold switch open during a sample while the supply is below about 1.52 V to 1.56 V, because the core has no headroom there, so a shallow supply dip during a refresh leaves the previous VREF held. The switch still follows the core until the supply crosses that threshold: at ff a dip to 1.45 V during a sample left VREF 9.3 mV high until the next refresh. A supply dip below the por trip (1.23 V to 1.38 V over the corners) resets the sequencer, and the power-up refresh runs again. These dip figures come from `make dips` at commit f3e8d9b (`doc/dips.rst`).

## Electrical characteristics

The corners are tt (1.8 V, 27 C), ss (1.7 V, 0 C, high resistance and capacitance) and ff (1.9 V, 70 C, low resistance and capacitance), with the extracted bandgap core and the other blocks as schematics. Minimum and maximum are over the three corners unless the row says otherwise. "Model" means the behavioural model fitted from block simulations at that corner.

All figures come from the clean-clone CI run at commit 27d109c (`.ci/run`, 1841 s), except where a row names another run.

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
| supply gate threshold, mean ±3 sigma | 30 samples, 0 C and 70 C | 1.501 | | 1.581 | V | schematic (supply_gate) |
| model against transistors, held VREF 1 ms after the sample | tt, ss, ff | 0.014 | 0.020 | 0.078 | mV | model and its own transistor run (model) |

The model's hold error takes the hold node's leakage with the sleeping core's output at 0 V. The whole circuit at tt loses 1.41 mV over a refresh period, about 1.7 pA out of the hold node, which the model does not show. Its cause is open (design review M1), so use the whole-circuit figure for your error budget at room temperature.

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

VREF is untrimmed. Its spread over process, temperature and mismatch is about 1.1786 V to 1.2173 V (mean ±3 sigma over the corners and temperatures, extracted core), and a one-point trim of the resistor ratio is later work. Noise is not characterised, because ngspice has no periodic noise analysis and its devices are silent in a transient.
