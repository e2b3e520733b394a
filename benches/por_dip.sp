Giasr por through deep supply dips

* supply ramp and one dip with 10 us edges, starting in sleep at 700 us
.param dip_v=0.5 dip_us=200 dip_at_us=700
.param low_v={dip_v} length_us={dip_us}
.param dip_start={dip_at_us*1u} dip_end={dip_start + 10u + length_us*1u}
vsupply vsrc 0 pwl(0 0 100u {vdd} {dip_start} {vdd} {dip_start + 10u} {low_v} {dip_end} {low_v} {dip_end + 10u} {vdd})
rsupply vsrc vdd 10

* bias reference and power-on reset, whose supply current is read by vpor
xbias vdd 0 ib_osc ib_fast ib_core ib_por ptat_ref
vpor vdd vdd_por 0
xpor vdd_por 0 ib_por rst_n por
cw_rst rst_n 0 10f

* other bias outputs into their consumer diodes
XMosc ib_osc ib_osc vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfast ib_fast ib_fast vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMcore ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.option method=gear gmin=1e-15
.save v(vdd) v(rst_n) i(vpor)

.control
* sleep current once the delay capacitor is full, the dip moved past the run
alterparam dip_at_us = 5000
reset
tran 0.5u 3m 0 1u uic
meas tran idle_current avg i(vpor) from=2.5m to=3m
let idle_na = idle_current * 1e9
echo "idle_na = $&idle_na"

* Each dip must pull rst_n below half the supply, hold it there as the supply
* returns, and release it a delay later. Loop values live in the const plot,
* because every tran makes a new current plot.
set names = ( dip_0v9_20us dip_0v9_200us dip_0v5_20us dip_0v5_200us )
setplot const
compose levels values 0.9 0.9 0.5 0.5
compose lengths values 20 200 20 200
let index = 0
let caught = 0
foreach name $names
  setplot const
  let level = levels[index]
  let length = lengths[index]
  alterparam dip_v = $&level
  alterparam dip_us = $&length
  alterparam dip_at_us = 700
  reset
  let back = 720u + length * 1u
  let stop = back + 1.5m
  tran 0.5u $&stop 0 1u uic

  * rst_n against half the supply at each point
  let low = v(rst_n) - v(vdd) / 2
  meas tran lowest min low from=700u to=$&back
  meas tran held find low at=$&back
  let reset_seen = 0
  if lowest < 0
    meas tran t_fall when low=0 fall=1 from=700u
    meas tran fall_v find v(vdd) at=t_fall
    echo {$name}_fall_v = $&fall_v
  end
  meas tran last find low at=$&stop
  if held < 0 and last > 0
    meas tran t_release when low=0 rise=1 from=$&back
    let release_us = (t_release - back) * 1e6
    let reset_seen = 1
    echo {$name}_release_us = $&release_us
  end
  echo {$name}_reset = $&reset_seen
  set seen = "$&reset_seen"
  setplot const
  let caught = caught + $seen
  let index = index + 1
end

* count of the four dips that gave a reset
echo "caught = $&caught"
.endc
.end
