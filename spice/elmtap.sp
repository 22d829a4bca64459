* elmtap: the Elmtap converter, top level (design notes: docs/elmtap.md). Not a cell: benches
* include it. Ports: vinp vinn vref vrefh clk rst_n trim3..trim0 data9..data0 valid vdd vss.
.subckt elmtap vinp vinn vref vrefh clk rst_n trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd vss
* the SAR logic on the kit's cells (build/logic/sar_logic.sp, from rtl/sar_logic.sv)
xlogic clk rst_n comp_p comp_n trim3 trim2 trim1 trim0 l_sample l_sample_b l_comp_clk l_shift_p l_shift_n
+ l_dn_p7 l_dn_p6 l_dn_p5 l_dn_p4 l_dn_p3 l_dn_p2 l_dn_p1 l_dn_p0 l_dn_n7 l_dn_n6 l_dn_n5 l_dn_n4 l_dn_n3 l_dn_n2 l_dn_n1 l_dn_n0
+ l_tr3 l_tr2 l_tr1 l_tr0 l_trb3 l_trb2 l_trb1 l_trb0 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd vss sar_logic
* one sg13g2_buf_2 a logic line into the analog: sharp edges into up to 60 fF, the load kept
* off the logic's storage cells
xbuf_sample sample l_sample vdd vss sg13g2_buf_2
xbuf_sample_b sample_b l_sample_b vdd vss sg13g2_buf_2
xbuf_comp_clk comp_clk l_comp_clk vdd vss sg13g2_buf_2
xbuf_shift_p shift_p l_shift_p vdd vss sg13g2_buf_2
xbuf_shift_n shift_n l_shift_n vdd vss sg13g2_buf_2
xbuf_dn_p7 dn_p7 l_dn_p7 vdd vss sg13g2_buf_2
xbuf_dn_p6 dn_p6 l_dn_p6 vdd vss sg13g2_buf_2
xbuf_dn_p5 dn_p5 l_dn_p5 vdd vss sg13g2_buf_2
xbuf_dn_p4 dn_p4 l_dn_p4 vdd vss sg13g2_buf_2
xbuf_dn_p3 dn_p3 l_dn_p3 vdd vss sg13g2_buf_2
xbuf_dn_p2 dn_p2 l_dn_p2 vdd vss sg13g2_buf_2
xbuf_dn_p1 dn_p1 l_dn_p1 vdd vss sg13g2_buf_2
xbuf_dn_p0 dn_p0 l_dn_p0 vdd vss sg13g2_buf_2
xbuf_dn_n7 dn_n7 l_dn_n7 vdd vss sg13g2_buf_2
xbuf_dn_n6 dn_n6 l_dn_n6 vdd vss sg13g2_buf_2
xbuf_dn_n5 dn_n5 l_dn_n5 vdd vss sg13g2_buf_2
xbuf_dn_n4 dn_n4 l_dn_n4 vdd vss sg13g2_buf_2
xbuf_dn_n3 dn_n3 l_dn_n3 vdd vss sg13g2_buf_2
xbuf_dn_n2 dn_n2 l_dn_n2 vdd vss sg13g2_buf_2
xbuf_dn_n1 dn_n1 l_dn_n1 vdd vss sg13g2_buf_2
xbuf_dn_n0 dn_n0 l_dn_n0 vdd vss sg13g2_buf_2
xbuf_tr3 tr3 l_tr3 vdd vss sg13g2_buf_2
xbuf_tr2 tr2 l_tr2 vdd vss sg13g2_buf_2
xbuf_tr1 tr1 l_tr1 vdd vss sg13g2_buf_2
xbuf_tr0 tr0 l_tr0 vdd vss sg13g2_buf_2
xbuf_trb3 trb3 l_trb3 vdd vss sg13g2_buf_2
xbuf_trb2 trb2 l_trb2 vdd vss sg13g2_buf_2
xbuf_trb1 trb1 l_trb1 vdd vss sg13g2_buf_2
xbuf_trb0 trb0 l_trb0 vdd vss sg13g2_buf_2
* the analog core
xcore vinp vinn vref vrefh sample sample_b comp_clk shift_p shift_n
+ dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0
+ tr3 tr2 tr1 tr0 trb3 trb2 trb1 trb0 comp_p comp_n vdd vss elmtap_core
.ends elmtap
