Giasr model: leakage and clock charge of the refresh sequencer

* Supply, reset and an awake-rate clock of 0.25 us pulses
Vsupply VDD 0 {vdd}
Vreset reset_source 0 pwl(0 0 5u 0 5.002u {vdd})
Rreset reset_source rst_n 1k
Vclock clock_source 0 pulse(0 {vdd} 10u 2n 2n 0.25u 10u 8)
Rclock clock_source clk 1k

* Sequencer gates, with the wire loads of giasr_top
Xseq VDD 0 clk rst_n 0 en trg fast refresh_seq
Cw_en en 0 20f
Cw_trg trg 0 10f
Cw_fast fast 0 10f
Cw_clk clk 0 10f
Cw_rst rst_n 0 5f

.option method=gear reltol=1e-4 trtol=1 gmin=1e-15
.save v(clk) v(en) v(trg) v(fast) i(vsupply)

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
foreach temperature 0 27 70
  option temp = $temperature
  tran 2n 90u 0 0.5u
  wrdata sequencer_{$temperature}.txt v(clk) v(en) v(trg) v(fast) i(vsupply)
  destroy all
end
.endc
.end
