.subckt timing_control act we_q rst rbl rwl ready0 ready1 ready2 ready3 ready4 ready5 ready6 ready7 ready8 ready9 ready10 ready11 ready12 ready13 ready14 ready15 wl_en pch_n sae wen vdd vss
* in: act we_q rst rbl rwl ready0 ready1 ready2 ready3 ready4 ready5 ready6 ready7 ready8 ready9 ready10 ready11 ready12 ready13 ready14 ready15
* out: wl_en pch_n sae wen
* inout: vdd vss

* reset and act
XMRSTP rst_n rst vdd vdd sg13_lv_pmos w=0.5u l=0.18u ; logic gate, long for leakage
XMRSTN rst_n rst vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic gate
XMACTP act_n act vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; matches the predecoder complement
XMACTN act_n act vss vss sg13_lv_nmos w=0.4u l=0.13u ; matches the predecoder complement
XMGOPA active_x act_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; same nor as the predecoder so the delays track
XMGOPB active rst active_x vdd sg13_lv_pmos w=1.2u l=0.13u ; same nor as the predecoder so the delays track
XMGONA active act_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; same nor as the predecoder so the delays track
XMGONB active rst vss vss sg13_lv_nmos w=0.3u l=0.13u ; same nor as the predecoder so the delays track

* active_n clears the latches
XMGONP active_n active vdd vdd sg13_lv_pmos w=0.6u l=0.18u ; drives the latch clears
XMGONN active_n active vss vss sg13_lv_nmos w=0.4u l=0.13u ; drives the latch clears

* replica bitline detector
XMDETP rbl_low rbl vdd vdd sg13_lv_pmos w=1.5u l=0.18u ; strong so the trip point sits high
XMDETN rbl_low rbl vss vss sg13_lv_nmos w=0.3u l=1u ; weak and long so the trip point sits high

* done latch, cleared while act is low
XMXPA running_p rbl_low vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; series pair, running rises only at the next cycle
XMXPB running done running_p vdd sg13_lv_pmos w=0.8u l=0.13u ; series pair, running rises only at the next cycle
XMXNA running rbl_low vss vss sg13_lv_nmos w=0.6u l=0.13u ; running falls first on the way to ending wl_en
XMXNB running done vss vss sg13_lv_nmos w=0.3u l=0.13u ; holds the latch
XMDPA done_p active_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; series pair sets done
XMDPB done running done_p vdd sg13_lv_pmos w=1.2u l=0.13u ; series pair sets done
XMDNA done active_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; clears done
XMDNB done running vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic gate

* wl_en = active and (not done or we_q)
* act passes an inverter and a nor matched to the predecoder, then two more gates, so wl_en rises after the address
XMEPG wl_en_n active vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; ends wl_en when act falls
XMEPX wl_en_n running wl_en_up vdd sg13_lv_pmos w=1u l=0.13u ; series pair ends wl_en at done
XMEPW wl_en_up we_q vdd vdd sg13_lv_pmos w=1u l=0.13u ; series pair ends wl_en at done
XMENX wl_en_n running wl_en_mid vss sg13_lv_nmos w=0.6u l=0.13u ; series pair raises wl_en
XMENW wl_en_n we_q wl_en_mid vss sg13_lv_nmos w=0.6u l=0.13u ; series pair raises wl_en
XMENG wl_en_mid active vss vss sg13_lv_nmos w=0.6u l=0.13u ; series pair raises wl_en
XMWLEP wl_en wl_en_n vdd vdd sg13_lv_pmos w=3u l=0.18u ; 17 nand3 inputs and the wire, long for leakage
XMWLEN wl_en wl_en_n vss vss sg13_lv_nmos w=1.5u l=0.13u ; 17 nand3 inputs and the wire

* wen = wl_en and we_q
XMWPA wen_n wl_en vdd vdd sg13_lv_pmos w=0.5u l=0.18u ; logic gate, long for leakage
XMWPB wen_n we_q vdd vdd sg13_lv_pmos w=0.5u l=0.18u ; logic gate, long for leakage
XMWNA wen_n wl_en wen_m vss sg13_lv_nmos w=0.5u l=0.13u ; series pair
XMWNB wen_m we_q vss vss sg13_lv_nmos w=0.5u l=0.13u ; series pair
XMWENP wen wen_n vdd vdd sg13_lv_pmos w=2.4u l=0.25u ; 16 write drivers and the wire, long for leakage
XMWENN wen wen_n vss vss sg13_lv_nmos w=1u l=0.13u ; 16 write drivers and the wire

* completion, all 16 output latches ready
XMR0P0 ready_group0_n ready0 vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMR0P1 ready_group0_n ready1 vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMR0P2 ready_group0_n ready2 vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMR0P3 ready_group0_n ready3 vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMR0N0 ready_group0_n ready0 ready_group0_a vss sg13_lv_nmos w=0.5u l=0.13u ; four in series
XMR0N1 ready_group0_a ready1 ready_group0_b vss sg13_lv_nmos w=0.5u l=0.13u ; four in series
XMR0N2 ready_group0_b ready2 ready_group0_c vss sg13_lv_nmos w=0.5u l=0.13u ; four in series
XMR0N3 ready_group0_c ready3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; four in series
XMR1P0 ready_group1_n ready4 vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMR1P1 ready_group1_n ready5 vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMR1P2 ready_group1_n ready6 vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMR1P3 ready_group1_n ready7 vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMR1N0 ready_group1_n ready4 ready_group1_a vss sg13_lv_nmos w=0.5u l=0.13u ; four in series
XMR1N1 ready_group1_a ready5 ready_group1_b vss sg13_lv_nmos w=0.5u l=0.13u ; four in series
XMR1N2 ready_group1_b ready6 ready_group1_c vss sg13_lv_nmos w=0.5u l=0.13u ; four in series
XMR1N3 ready_group1_c ready7 vss vss sg13_lv_nmos w=0.5u l=0.13u ; four in series
XMR2P0 ready_group2_n ready8 vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMR2P1 ready_group2_n ready9 vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMR2P2 ready_group2_n ready10 vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMR2P3 ready_group2_n ready11 vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMR2N0 ready_group2_n ready8 ready_group2_a vss sg13_lv_nmos w=0.5u l=0.13u ; four in series
XMR2N1 ready_group2_a ready9 ready_group2_b vss sg13_lv_nmos w=0.5u l=0.13u ; four in series
XMR2N2 ready_group2_b ready10 ready_group2_c vss sg13_lv_nmos w=0.5u l=0.13u ; four in series
XMR2N3 ready_group2_c ready11 vss vss sg13_lv_nmos w=0.5u l=0.13u ; four in series
XMR3P0 ready_group3_n ready12 vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMR3P1 ready_group3_n ready13 vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMR3P2 ready_group3_n ready14 vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMR3P3 ready_group3_n ready15 vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMR3N0 ready_group3_n ready12 ready_group3_a vss sg13_lv_nmos w=0.5u l=0.13u ; four in series
XMR3N1 ready_group3_a ready13 ready_group3_b vss sg13_lv_nmos w=0.5u l=0.13u ; four in series
XMR3N2 ready_group3_b ready14 ready_group3_c vss sg13_lv_nmos w=0.5u l=0.13u ; four in series
XMR3N3 ready_group3_c ready15 vss vss sg13_lv_nmos w=0.5u l=0.13u ; four in series
XMALP0 all_ready_a ready_group0_n vdd vdd sg13_lv_pmos w=1u l=0.13u ; four in series
XMALP1 all_ready_b ready_group1_n all_ready_a vdd sg13_lv_pmos w=1u l=0.13u ; four in series
XMALP2 all_ready_c ready_group2_n all_ready_b vdd sg13_lv_pmos w=1u l=0.13u ; four in series
XMALP3 all_ready ready_group3_n all_ready_c vdd sg13_lv_pmos w=1u l=0.13u ; four in series
XMALN0 all_ready ready_group0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic gate
XMALN1 all_ready ready_group1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic gate
XMALN2 all_ready ready_group2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic gate
XMALN3 all_ready ready_group3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic gate

* complete latch, cleared while act is low
XMYPA pending_p all_ready vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; series pair
XMYPB pending complete pending_p vdd sg13_lv_pmos w=0.6u l=0.13u ; series pair
XMYNA pending all_ready vss vss sg13_lv_nmos w=0.4u l=0.13u ; pending falls first to end sae
XMYNB pending complete vss vss sg13_lv_nmos w=0.3u l=0.13u ; holds the latch
XMCPA complete_p active_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; series pair sets complete
XMCPB complete pending complete_p vdd sg13_lv_pmos w=0.6u l=0.13u ; series pair sets complete
XMCNA complete active_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; clears complete
XMCNB complete pending vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic gate

* sae = rbl_low and not we_q and not complete
* taken from the detector itself, two gates ahead of done; rbl stays low until precharge restarts, after completion
XMWEQP we_n we_q vdd vdd sg13_lv_pmos w=0.5u l=0.18u ; logic gate, long for leakage
XMWEQN we_n we_q vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic gate
XMSPD sae_n rbl_low vdd vdd sg13_lv_pmos w=0.4u l=0.18u ; logic gate, long for leakage
XMSPW sae_n we_n vdd vdd sg13_lv_pmos w=0.4u l=0.18u ; logic gate, long for leakage
XMSPY sae_n pending vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; ends sae at completion
XMSND sae_n rbl_low sae_a vss sg13_lv_nmos w=1.2u l=0.13u ; three in series fire sae
XMSNY sae_a pending sae_b vss sg13_lv_nmos w=1.2u l=0.13u ; three in series fire sae
XMSNW sae_b we_n vss vss sg13_lv_nmos w=1.2u l=0.13u ; three in series fire sae
XMSAEP sae sae_n vdd vdd sg13_lv_pmos w=3u l=0.18u ; 16 tails, 16 latches and the wire, long for leakage
XMSAEN sae sae_n vss vss sg13_lv_nmos w=1.2u l=0.13u ; 16 tails, 16 latches and the wire

* replica wordline low detector
* A schmitt trigger trips lower than any inverter of these devices (near 0.3 V at
* the slow corner), and its slow rising output lets the row fall further before
* precharge restarts.
XMLP1 schmitt_p rwl vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; weak pull-up pushes the trip point down
XMLP2 rwl_low rwl schmitt_p vdd sg13_lv_pmos w=0.3u l=0.5u ; weak pull-up pushes the trip point down
XMLP3 schmitt_p rwl_low vss vdd sg13_lv_pmos w=1u l=0.18u ; feedback, long for leakage
XMLN1 rwl_low rwl schmitt_n vss sg13_lv_nmos w=1u l=0.13u ; strong pull-down pushes the trip point down
XMLN2 schmitt_n rwl vss vss sg13_lv_nmos w=1u l=0.13u ; strong pull-down pushes the trip point down
XMLN3 schmitt_n rwl_low vdd vss sg13_lv_nmos w=0.3u l=0.13u ; feedback
XMRWHP rwl_high rwl_low vdd vdd sg13_lv_pmos w=0.5u l=0.18u ; logic gate, long for leakage
XMRWHN rwl_high rwl_low vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic gate

* precharge restart
XMRSPA restart_n complete vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMRSPB restart_n rwl_low vdd vdd sg13_lv_pmos w=0.3u l=0.18u ; logic gate, long for leakage
XMRSNA restart_n complete restart_m vss sg13_lv_nmos w=0.4u l=0.13u ; series pair
XMRSNB restart_m rwl_low vss vss sg13_lv_nmos w=0.4u l=0.13u ; series pair

* pch = not ((act or rwl_high) and rst_n and restart_n)
XMPPA pch_q act vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; series pair holds precharge on in idle
XMPPH pch rwl_high pch_q vdd sg13_lv_pmos w=0.8u l=0.13u ; series pair holds precharge on in idle
XMPPR pch rst_n vdd vdd sg13_lv_pmos w=0.4u l=0.18u ; reset wins, long for leakage
XMPPS pch restart_n vdd vdd sg13_lv_pmos w=0.4u l=0.18u ; logic gate, long for leakage
XMPNA pch act pch_m vss sg13_lv_nmos w=1u l=0.13u ; act arrives last, nearest the output
XMPNH pch rwl_high pch_m vss sg13_lv_nmos w=0.5u l=0.13u ; logic gate
XMPNS pch_m restart_n pch_r vss sg13_lv_nmos w=1u l=0.13u ; three deep stack releases precharge
XMPNR pch_r rst_n vss vss sg13_lv_nmos w=1u l=0.13u ; three deep stack releases precharge
XMPCHP pch_n pch vdd vdd sg13_lv_pmos w=3u l=0.25u ; 51 precharge gates and the wire, long for leakage
XMPCHN pch_n pch vss vss sg13_lv_nmos w=1.2u l=0.13u ; 51 precharge gates and the wire

* control line wires
XCWLE wl_en vss cparasitic C=7f ; about 35 um of metal2 along 17 rows
.ends
