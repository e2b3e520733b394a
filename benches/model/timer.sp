Giasr model: sleep and awake ticks of the refresh timer

* Supply, with the shares of relax_osc and por read by 0 V sources
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source VDD 10
Vosc_supply VDD osc_vdd 0
Vpor_supply VDD por_vdd 0

* fast from the sequencer: low for at least three sleep ticks, then high for
* the awake ticks
.param sleep_end = @SLEEP_END@
Vfast fast_source 0 pwl(0 0 {sleep_end} 0 {sleep_end + 2n} {vdd})
Rfast fast_source fast 1k

* Bias reference, replica, oscillator and power-on reset
Xbias VDD 0 ib_osc ib_fast ib_core ib_por ptat_ref
Xreplica VDD 0 ileak leak_replica
Xosc osc_vdd 0 ib_osc ib_fast ileak fast clk relax_osc
Xpor por_vdd 0 ib_por rst_n por
Cw_rst rst_n 0 10f

* clk drives the sequencer's clock buffer, which drives its flip-flops
Xload clk 0 0 VDD VDD clock_tree sky130_fd_sc_hd__clkbuf_2
Ctree clock_tree 0 20f
Cwire clk 0 10f

* Core bias diode and its gate line on ib_core
XMcore ib_core ib_core VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMcore_gate VDD ib_core VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=80 nf=80 ad=11.6 as=11.6 pd=103.2 ps=103.2 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 mult=1 m=1

* Leave KLU out, because with it a run from a supply ramp stopped on a too
* small time step while por released
.option method=gear reltol=1e-4 trtol=1 gmin=1e-15
.save v(clk) v(vdd) v(fast) v(rst_n) i(vosc_supply) i(vpor_supply)

* Start the bias from its powered-up state and the timing capacitor empty.
* The replica's nodes settle over milliseconds when cold, so the run starts
* from the operating point rather than from a supply ramp.
.include @BIAS_STATE@
.ic v(xosc.ramp)=0

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
alterparam state_temp = @TEMPERATURE@
reset
option temp = @TEMPERATURE@
optran 1 1 1 0 0 0
tran 0.1u @RUN_END@ 0 2u
set tran_done = 0
if length(v(clk)) > 0
  set tran_done = 1
end
if $tran_done = 0
  echo "Error: no transient"
  quit 1
end
wrdata timer.txt v(clk) v(vdd) v(fast) v(rst_n) i(vosc_supply) i(vpor_supply)
.endc
.end
