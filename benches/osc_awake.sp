Giasr relax_osc awake tick with leakage at zero, at the replica and forced

* Supply ramp and the sequencer's fast output, high for the awake ticks.
* Start from 0 V with uic, because the operating point is a balanced state of
* the Schmitt trigger (clk at about 0.48 V) that no transient leaves.
Vsupply vdd_source 0 pwl(0 0 100u {vdd})
Rsupply vdd_source VDD 10
Vfast fast_source 0 pwl(0 0 100u {vdd})
Rfast fast_source fast 1k

* Three oscillators, each with its own bias reference. clk drives the
* sequencer's clock buffer, which drives the clock pins of its flip-flops.
Xbias_zero VDD 0 ib_osc_zero ib_fast_zero ib_core_zero ib_por_zero ptat_ref
Xosc_zero VDD 0 ib_osc_zero ib_fast_zero ileak_zero fast clk_zero relax_osc
Xload_zero clk_zero 0 0 VDD VDD clock_tree_zero sky130_fd_sc_hd__clkbuf_2
Ctree_zero clock_tree_zero 0 20f
Cwire_zero clk_zero 0 10f

Xbias_replica VDD 0 ib_osc_replica ib_fast_replica ib_core_replica ib_por_replica ptat_ref
Xreplica VDD 0 ileak_replica leak_replica
Xosc_replica VDD 0 ib_osc_replica ib_fast_replica ileak_replica fast clk_replica relax_osc
Xload_replica clk_replica 0 0 VDD VDD clock_tree_replica sky130_fd_sc_hd__clkbuf_2
Ctree_replica clock_tree_replica 0 20f
Cwire_replica clk_replica 0 10f

Xbias_forced VDD 0 ib_osc_forced ib_fast_forced ib_core_forced ib_por_forced ptat_ref
Xosc_forced VDD 0 ib_osc_forced ib_fast_forced ileak_forced fast clk_forced relax_osc
Xload_forced clk_forced 0 0 VDD VDD clock_tree_forced sky130_fd_sc_hd__clkbuf_2
Ctree_forced clock_tree_forced 0 20f
Cwire_forced clk_forced 0 10f

* The oscillator without leakage has nothing on its ileak input. The forced case
* stands for a replica far off its value: a bench current sink of 90 nA takes
* the replica's place on the ileak input, in this case only.
Ileak_forced ileak_forced 0 90n

* Core bias diodes and por diodes on the other bias outputs
XMcore_zero ib_core_zero ib_core_zero VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor_zero ib_por_zero ib_por_zero VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMcore_replica ib_core_replica ib_core_replica VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor_replica ib_por_replica ib_por_replica VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMcore_forced ib_core_forced ib_core_forced VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor_forced ib_por_forced ib_por_forced VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.option method=gear reltol=1e-4 trtol=1 klu gmin=1e-15
.save v(clk_zero) v(clk_replica) v(clk_forced) v(vdd)

.control
tran 0.1u 500u 0 0.5u uic

* Time two ticks from 420 us on. Each bias line settles for a few hundred
* microseconds after the ramp, and the early ticks are far shorter.
let level = 0.5 * mean(v(vdd))
meas tran zero_s trig v(clk_zero) val=$&level rise=1 from=420u targ v(clk_zero) val=$&level rise=3 from=420u
meas tran replica_s trig v(clk_replica) val=$&level rise=1 from=420u targ v(clk_replica) val=$&level rise=3 from=420u
meas tran forced_s trig v(clk_forced) val=$&level rise=1 from=420u targ v(clk_forced) val=$&level rise=3 from=420u
let tick_zero_us = zero_s / 2 * 1e6
let tick_replica_us = replica_s / 2 * 1e6
let tick_forced_us = forced_s / 2 * 1e6
let tick_min_us = tick_zero_us
if tick_replica_us lt tick_min_us
  let tick_min_us = tick_replica_us
end
if tick_forced_us lt tick_min_us
  let tick_min_us = tick_forced_us
end
echo "tick_zero_us = $&tick_zero_us"
echo "tick_replica_us = $&tick_replica_us"
echo "tick_forced_us = $&tick_forced_us"
echo "tick_min_us = $&tick_min_us"
.endc
.end
