Giasr trim code changed in sleep
.include ../spice/giasr_top.spice

* supply ramp through the package and board resistance
vsupply vdd_source 0 pwl(0 0 100u {vdd})
rsupply vdd_source vdd 10
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 giasr_top

* trim pins from code 0, tied high to the ramped supply
.param code=0
.include benches/trim_code.inc

* retention regulator and brown-out comparator gates, 2 pF
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8

* Keep reltol at 1e-5: at 1e-4 the sequencer's flip-flops changed state
* between clock edges and skipped counts.
.option method=gear reltol=1e-5 trtol=1 gmin=1e-15 klu
.save v(vref) v(xdut.vbg) v(xdut.clk) v(xdut.en) v(xdut.trg) v(vdd) v(trim0)

.control
set wr_singlescale
set wr_vecnames
* Write 16 digits, because steps near a clk edge late in the run are shorter
* than the default digits resolve, and time would repeat in the file.
set numdgt=15

* Run in 10 us steps until en has fallen after the power-up refresh, so that
* the code changes early in the single sleep tick that follows it
stop when time > 300u
tran 0.2u 5m 0 0.2u uic
let falls = 0
let last = time[length(time) - 1]
let step = 10u
let wanted = 1
while falls < 2
  if last > 4.9m
    break
  end
  delete all
  let next = last + step
  stop when time > $&next
  resume
  let count = length(time)
  let level = 0.5 * v(vdd)[count - 1]
  let high = v(xdut.en) gt level
  let change = high[0,count-2] - high[1,count-1]
  let falls = mean(change gt 0) * length(change)
  let last = time[count - 1]
  echo "at $&last s en has fallen $&falls times"

  * Set code +31 (trim5 low, the rest high) once
  if falls = 1
    if wanted = 1
      alter etrim0 gain = 1
      alter etrim1 gain = 1
      alter etrim2 gain = 1
      alter etrim3 gain = 1
      alter etrim4 gain = 1
      echo "code +31 set at $&last s"
      let wanted = 2
      let step = 50u
    end
  end
end
delete all
let next = last + 20u
stop when time > $&next
resume
wrdata trim_change_in_sleep.txt v(vref) v(xdut.vbg) v(xdut.clk) v(xdut.en) v(xdut.trg) v(vdd) v(trim0)
.endc
.end
