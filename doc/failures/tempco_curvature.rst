Peak of VREF off centre and curvature beyond the pnp's
======================================================

The first release peaked near 24 C at tt, so its box TC on the extracted core was 32.5 ppm/C, where a peak at 35 C with the same curvature gives about 17 ppm/C. A quadratic fit of its curve gave c = -1.21 uV/C2, about twice what the pnp's own VEB gives with a PTAT current (XTI = 5, about -0.57 uV/C2).

The ratio was raised by 1.6 % with the trim ladder (Rtop of the PTAT branch 90 units and the ladder above tap 32, Rptat 8 units and the ladder below it) and the divider top set to 21 units. The tempco deck on the schematic at tt, run with ngspice and the sign-off's own header and settings on the netlist of commit 34fa650 (divider top 22 units), then peaked at 33.9 C with c = -1.169 uV/C2, a cubic term of -8.1 nV/C3 and 20.0 ppm/C.

The same deck was run again with the internal nodes saved, and with the pnp's model changed in a scratch copy of the kit's file. The curvature has three shares:

- VEB of the single pnp (va) gives -0.74 uV/C2. That is XTI = 5 with a branch current that is not quite PTAT, because the resistors' own TC of about +470 ppm/C sits in the current.
- The amplifier's systematic input offset (va less vb) gives -0.48 uV/C2. It is 1.02 mV at 0 C, 1.11 mV at 26 C and 1.40 mV at 70 C, and reaches VREF through an offset gain of about 10.
- The PTAT term itself (the pnp's NF over temperature and the ratio's TC) gives under 0.05 uV/C2.

The base current has no share. With bf at 1e6 and ise at 0 in the pnp's model, c stayed at -1.169 uV/C2 and the peak moved by 1.1 C. Removing the offset's share from the curve (VREF plus 10.25 times va less vb) left c = -0.69 uV/C2, close to VEB's own.

Note that the deck must run with the sign-off's ngspice settings (``ngbehavior=hsa`` among them). Without them the kit's model expressions evaluate differently, and the same netlist read -1.94 uV/C2 with its peak at 25 C.

Fix: the nominal ratio now centres the peak, which is what the box method rewards. The source of the offset's drift inside the amplifier has not been traced, and no curvature correction was added, because either would change the amplifier that every row has been judged on. tempco on the extracted core at tt covers the centred peak.

On the extracted core the peak did not stay centred. tempco in the clean-clone CI run at commit 600391d read 1.20256 V at 0 C, a peak of about 1.2047 V near 52 C and 1.20449 V at 70 C, so 25.6 ppm/C, against the 32.5 ppm/C of the first release. What moved the peak from 33.9 C (schematic of commit 34fa650) to about 52 C (extracted core of commit 600391d, which also carries the later changes of the mirror load and the wake path) has not been traced.
