* input buffers and output loads of the whole-macro benches
* the bench's own sources drive the *_src nodes; buffers and loads run from vbench, the macro from vdd

* inputs
xbuf_clk clk clk_src vbench 0 sg13g2_buf_2
xbuf_rst_n rst_n rst_n_src vbench 0 sg13g2_buf_2
xbuf_en en en_src vbench 0 sg13g2_buf_2
xbuf_we we we_src vbench 0 sg13g2_buf_2
xbuf_addr0 addr0 addr0_src vbench 0 sg13g2_buf_2
xbuf_addr1 addr1 addr1_src vbench 0 sg13g2_buf_2
xbuf_addr2 addr2 addr2_src vbench 0 sg13g2_buf_2
xbuf_addr3 addr3 addr3_src vbench 0 sg13g2_buf_2
xbuf_din0 din0 din0_src vbench 0 sg13g2_buf_2
xbuf_din1 din1 din1_src vbench 0 sg13g2_buf_2
xbuf_din2 din2 din2_src vbench 0 sg13g2_buf_2
xbuf_din3 din3 din3_src vbench 0 sg13g2_buf_2
xbuf_din4 din4 din4_src vbench 0 sg13g2_buf_2
xbuf_din5 din5 din5_src vbench 0 sg13g2_buf_2
xbuf_din6 din6 din6_src vbench 0 sg13g2_buf_2
xbuf_din7 din7 din7_src vbench 0 sg13g2_buf_2
xbuf_din8 din8 din8_src vbench 0 sg13g2_buf_2
xbuf_din9 din9 din9_src vbench 0 sg13g2_buf_2
xbuf_din10 din10 din10_src vbench 0 sg13g2_buf_2
xbuf_din11 din11 din11_src vbench 0 sg13g2_buf_2
xbuf_din12 din12 din12_src vbench 0 sg13g2_buf_2
xbuf_din13 din13 din13_src vbench 0 sg13g2_buf_2
xbuf_din14 din14 din14_src vbench 0 sg13g2_buf_2
xbuf_din15 din15 din15_src vbench 0 sg13g2_buf_2

* outputs: a flip-flop's D input and 10 fF of wire
xcapture0 capture0 clk dout0 vbench vbench 0 sg13g2_dfrbpq_1
xwire0 dout0 0 cparasitic c=10f
xcapture1 capture1 clk dout1 vbench vbench 0 sg13g2_dfrbpq_1
xwire1 dout1 0 cparasitic c=10f
xcapture2 capture2 clk dout2 vbench vbench 0 sg13g2_dfrbpq_1
xwire2 dout2 0 cparasitic c=10f
xcapture3 capture3 clk dout3 vbench vbench 0 sg13g2_dfrbpq_1
xwire3 dout3 0 cparasitic c=10f
xcapture4 capture4 clk dout4 vbench vbench 0 sg13g2_dfrbpq_1
xwire4 dout4 0 cparasitic c=10f
xcapture5 capture5 clk dout5 vbench vbench 0 sg13g2_dfrbpq_1
xwire5 dout5 0 cparasitic c=10f
xcapture6 capture6 clk dout6 vbench vbench 0 sg13g2_dfrbpq_1
xwire6 dout6 0 cparasitic c=10f
xcapture7 capture7 clk dout7 vbench vbench 0 sg13g2_dfrbpq_1
xwire7 dout7 0 cparasitic c=10f
xcapture8 capture8 clk dout8 vbench vbench 0 sg13g2_dfrbpq_1
xwire8 dout8 0 cparasitic c=10f
xcapture9 capture9 clk dout9 vbench vbench 0 sg13g2_dfrbpq_1
xwire9 dout9 0 cparasitic c=10f
xcapture10 capture10 clk dout10 vbench vbench 0 sg13g2_dfrbpq_1
xwire10 dout10 0 cparasitic c=10f
xcapture11 capture11 clk dout11 vbench vbench 0 sg13g2_dfrbpq_1
xwire11 dout11 0 cparasitic c=10f
xcapture12 capture12 clk dout12 vbench vbench 0 sg13g2_dfrbpq_1
xwire12 dout12 0 cparasitic c=10f
xcapture13 capture13 clk dout13 vbench vbench 0 sg13g2_dfrbpq_1
xwire13 dout13 0 cparasitic c=10f
xcapture14 capture14 clk dout14 vbench vbench 0 sg13g2_dfrbpq_1
xwire14 dout14 0 cparasitic c=10f
xcapture15 capture15 clk dout15 vbench vbench 0 sg13g2_dfrbpq_1
xwire15 dout15 0 cparasitic c=10f
