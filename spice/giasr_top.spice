* Giasr top level

.subckt giasr_top VDD VSS VREF trim0 trim1 trim2 trim3 trim4 trim5

* bias and timing
xbias VDD VSS ib_osc ib_fast ib_core ib_por ptat_ref
xpor VDD VSS ib_por rst_n por
xreplica VDD VSS ileak leak_replica
xosc VDD VSS ib_osc ib_fast ileak fast clk relax_osc
xseq VDD VSS clk rst_n latched en trg fast refresh_seq

* core and sample, with trg held off while the supply is too low for the core
xcore VDD VSS en ib_core vout vout vbg trim0 trim1 trim2 trim3 trim4 trim5 bgr_core
xgate VDD VSS ib_core en trg vbg VREF trg_held latched supply_gate
xhold VDD VSS trg_held vbg VREF hold_switch

* estimated wire loads of the routes between blocks
cw_clk clk VSS 10f
cw_en en VSS 20f
cw_trg trg VSS 10f
cw_held trg_held VSS 20f
cw_latched latched VSS 10f
cw_fast fast VSS 10f
cw_rst rst_n VSS 5f
cw_vbg vbg VSS 15f

.ends
