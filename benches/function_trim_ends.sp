Giasr power-up at a trim code
.include ../spice/giasr_top.spice

* supply ramp through the package and board resistance
vsupply vdd_source 0 pwl(0 0 100u {vdd})
rsupply vdd_source vdd 10
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 giasr_top

* trim pins from the code, tied high to the ramped supply
.param code=0
.include benches/trim_code.inc

* retention regulator and brown-out comparator gates, 2 pF
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8

* Keep reltol at 1e-5: at 1e-4 the sequencer's flip-flops changed state
* between clock edges and skipped counts.
.option method=gear reltol=1e-5 trtol=1 gmin=1e-15 klu
.save v(vref) v(xdut.vbg) v(xdut.clk) v(xdut.en) v(xdut.trg) v(vdd)

.control
set wr_singlescale
set wr_vecnames
* Write 16 digits, because steps near a clk edge late in the run are shorter
* than the default digits resolve, and time would repeat in the file.
set numdgt=15

* Run until en has fallen after the power-up refresh, then 20 us more. The
* run stops at 3 ms whatever happens.
stop when time > 300u
tran 0.2u 3m 0 0.2u uic
let falls = 0
let last = time[length(time) - 1]
while falls < 1
  if last > 2.9m
    break
  end
  delete all
  let next = last + 50u
  stop when time > $&next
  resume
  let count = length(time)
  let level = 0.5 * v(vdd)[count - 1]
  let high = v(xdut.en) gt level
  let change = high[0,count-2] - high[1,count-1]
  let falls = mean(change gt 0) * length(change)
  let last = time[count - 1]
  echo "at $&last s en has fallen $&falls times"
end
delete all
let next = last + 20u
stop when time > $&next
resume
wrdata function_trim_ends.txt v(vref) v(xdut.vbg) v(xdut.clk) v(xdut.en) v(xdut.trg) v(vdd)
.endc
.end
