* Supply gate during a sample with the supply in range
* Its latches hold no state that Newton's method can find from the core's
* nodesets alone, so the decks that start with en and trg high name it.
.nodeset v(xgate.reference)=1.2
.nodeset v(xgate.bias_p)=0.53 v(xgate.bias_n)=0.53
.nodeset v(xgate.tail)=0.71 v(xgate.mirror)={vdd - 0.97} v(xgate.cmp)={vdd}
.nodeset v(xgate.tail_v)=0.71 v(xgate.mirror_v)={vdd - 0.97} v(xgate.cmp_v)={vdd}
.nodeset v(xgate.trg_b)=0 v(xgate.en_b)=0
.nodeset v(xgate.bad_a)=0 v(xgate.ok_a)={vdd}
.nodeset v(xgate.bad_v)=0 v(xgate.ok_v_raw)={vdd} v(xgate.ok_v_d)={vdd} v(xgate.ok_v_n)=0 v(xgate.ok_v)={vdd}
.nodeset v(xgate.retry)=0 v(xgate.retry_b)={vdd}
.nodeset v(xgate.bad)=0 v(xgate.ok)={vdd} v(xgate.set_b)={vdd}
.nodeset v(xgate.blocked)=0 v(xgate.allow)={vdd}
.nodeset v(xgate.gate_b)=0 v(trg_held)={vdd} v(latched)=0
