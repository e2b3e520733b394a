Giasr relax_osc clock edge in sleep

* Supply and the sequencer's fast output, low for sleep
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source VDD 10
Vosc VDD vdd_osc 0
Vfast fast_source 0 0
Rfast fast_source fast 1k

* Bias, leakage replica and oscillator as in giasr_top
Xbias VDD 0 ib_osc ib_fast ib_core ib_por ptat_ref
Xreplica VDD 0 ileak leak_replica
Xdut vdd_osc 0 ib_osc ib_fast ileak fast clk relax_osc

* clk loaded by the sequencer's clock pin and its route, sequencer held in reset
Xseq VDD 0 clk rst_n 0 en trg fast_unused refresh_seq
Rreset rst_n 0 1k
Cwire clk 0 10f

* Core bias diode and por diode on the other bias outputs
XMcore ib_core ib_core VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor ib_por ib_por VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* Start the ramp a few hundred mV below its sleep trip, so that the first
* sleep tick takes a few hundred microseconds rather than a millisecond
.ic v(xdut.ramp)=0.8

* Keep gmin at 1e-15, because the ramp charges on a floor current of about
* 0.5 nA
.option method=gear reltol=1e-4 trtol=1 gmin=1e-15 klu
.save v(clk) v(vdd) i(vosc)

.control
tran 10n 600u 0 5u

* clk edges, 10 % to 90 %, at the trip and at the end of the pulse
let supply = mean(v(vdd))
let low = 0.1 * supply
let high = 0.9 * supply
meas tran rise_start when v(clk)=$&low rise=1
meas tran fall_start when v(clk)=$&high fall=last
meas tran rise_s trig v(clk) val=$&low rise=1 targ v(clk) val=$&high rise=1
meas tran fall_s trig v(clk) val=$&high fall=last targ v(clk) val=$&low fall=last
if fall_start < rise_start
  echo "error: clk did not complete a pulse after its trip"
  quit 1
end
let rise_ns = rise_s * 1e9
let fall_ns = fall_s * 1e9
let clk_edge_ns = max(rise_ns, fall_ns)
let trip_us = rise_start * 1e6
let pulse_us = (fall_start - rise_start) * 1e6
meas tran iosc_a avg i(vosc) from=0 to=600u
let iosc_na = iosc_a * 1e9
echo "clk_edge_ns = $&clk_edge_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "trip_us = $&trip_us"
echo "pulse_us = $&pulse_us"
echo "iosc_na = $&iosc_na"
.endc
.end
