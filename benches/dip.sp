Giasr supply dip
.include ../spice/giasr_top.spice

* The dip is set by dip_v, dip_us and dip_start_us, which the dips run passes
* for each case, and the run ends 2.3 ms after the supply is back.
.param start_us={dip_start_us} length_us={dip_us} low_v={dip_v}
.param dip_start={start_us*1u} dip_end={dip_start + 10u + length_us*1u}
.csparam stop_time={dip_end + 10u + 2.3m}

* supply ramp and one dip with 10 us edges, through the board resistance
vsupply vsrc 0 pwl(0 0 100u {vdd} {dip_start} {vdd} {dip_start + 10u} {low_v} {dip_end} {low_v} {dip_end + 10u} {vdd})
rsupply vsrc vdd 10
xdut vdd 0 vref 0 0 0 0 0 0 giasr_top

* retention regulator and brown-out comparator gates, 2 pF
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8

* Keep reltol at 1e-5: at 1e-4 the sequencer's flip-flops changed state
* between clock edges and skipped counts. Keep gmin at 1e-15, because the
* default of 1e-12 S drains the hold node by about 1.7 pA.
.option method=gear reltol=1e-5 trtol=1 gmin=1e-15 klu
.save v(vref) v(xdut.vbg) v(xdut.en) v(xdut.trg) v(xdut.clk) v(xdut.rst_n) v(xdut.latched) v(vdd)

.control
set wr_singlescale
set wr_vecnames
* Write 16 digits, because steps near a clk edge late in the run are shorter
* than the default digits resolve, and time would repeat in the file.
set numdgt=15
tran 0.2u $&stop_time 0 0.2u uic
wrdata dip.txt v(vref) v(xdut.vbg) v(xdut.en) v(xdut.trg) v(xdut.clk) v(xdut.rst_n) v(xdut.latched) v(vdd)
.endc
.end
