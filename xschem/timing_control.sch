v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica bitline detector: strong pmos
and weak, long nmos, so the trip
point sits high} 60 -140 0 0 0.2 0.2 {}
T {rst and act inverters; the act one
matches the predecoder complement,
the rst pmos is long for leakage} 380 -140 0 0 0.2 0.2 {}
T {active, the same nor as the
predecoder so the delays track} 900 -140 0 0 0.2 0.2 {}
T {active_n drives
the latch clears} 1260 -140 0 0 0.2 0.2 {}
T {done latch, cleared while act is low; the series pair
sets done, MDNA clears it; running rises only at the
next cycle, and holds wl_en off once rbl is precharged} 1480 -140 0 0 0.2 0.2 {}
T {wl_en = active and (we_q or (running and rbl)); act passes an
inverter and a nor matched to the predecoder, then two more gates,
so wl_en rises after the address; MEPG ends wl_en when act falls} 2440 -200 0 0 0.2 0.2 {}
T {MEPR and MENR take rbl itself, so in
reads wl_en falls two gates after the
replica bitline, as sae rises, and the
row closes about 0.1 ns after sae; MENX
and MEPW widened for the deeper stacks} 2440 830 0 0 0.2 0.2 {}
T {17 nand3 inputs and
the wire, pmos long
for leakage} 3180 -140 0 0 0.2 0.2 {}
T {CWLE, about 35 um of
metal2 along 17 rows} 3460 560 0 0 0.2 0.2 {}
T {completion: one nand4 for each group of four output latches,
the nmos four in series, the pmos long for leakage} 160 1060 0 0 0.2 0.2 {}
T {all 16 output latches ready,
the pmos four in series} 3520 1060 0 0 0.2 0.2 {}
T {complete latch, cleared while act is low;
pending falls first (MYNA) to end sae,
MYNB holds the latch} 340 2260 0 0 0.2 0.2 {}
T {sae = rbl_low and not we_q and not complete, taken from the
detector itself two gates ahead of done; rbl stays low until
precharge restarts, after completion; MSPY ends sae at completion,
three nmos in series fire sae, the other pmos long for leakage} 1200 2260 0 0 0.2 0.2 {}
T {16 tails, 16 latches
and the wire, pmos
long for leakage} 2060 2120 0 0 0.2 0.2 {}
T {wen = wl_en and we_q,
pmos long for leakage} 2420 2260 0 0 0.2 0.2 {}
T {16 write drivers and
the wire, pmos long
for leakage} 2820 2260 0 0 0.2 0.2 {}
T {replica wordline low detector: a schmitt trigger trips lower than any
inverter of these devices (near 0.3 V at the slow corner), and its slow
rising output lets the row fall further before precharge restarts; weak,
long pull-ups and strong pull-downs push the trip point down} 180 3420 0 0 0.2 0.2 {}
T {precharge restart} 1200 3500 0 0 0.2 0.2 {}
T {pch = not ((act or rwl_high) and rst_n and restart_n); the series pair holds
precharge on in idle, reset wins, act arrives last and sits nearest the
output, the three deep stack releases precharge; long pmos for leakage} 1620 3420 0 0 0.2 0.2 {}
T {51 precharge gates and
the wire, pmos long
for leakage} 2640 3420 0 0 0.2 0.2 {}
N -280 0 3440 0 {lab=vdd}
N -160 800 3440 800 {lab=vss}
N -200 0 -200 3600 {lab=vdd}
N -160 800 -160 4400 {lab=vss}
N -200 1200 4310 1200 {lab=vdd}
N -160 2000 4310 2000 {lab=vss}
N -200 2400 2910 2400 {lab=vdd}
N -160 3200 2910 3200 {lab=vss}
N -200 3600 2710 3600 {lab=vdd}
N -280 4400 2710 4400 {lab=vss}
N 220 70 220 0 {lab=vdd}
N 220 100 230 100 {lab=vdd}
N 230 100 230 0 {lab=vdd}
N 220 130 220 670 {lab=rbl_low}
N 220 730 220 800 {lab=vss}
N 220 700 230 700 {lab=vss}
N 230 700 230 800 {lab=vss}
N 180 100 180 700 {lab=rbl}
N 80 400 180 400 {lab=rbl}
N 220 400 300 400 {lab=rbl_low}
N 500 70 500 0 {lab=vdd}
N 500 100 510 100 {lab=vdd}
N 510 100 510 0 {lab=vdd}
N 500 130 500 670 {lab=rst_n}
N 500 730 500 800 {lab=vss}
N 500 700 510 700 {lab=vss}
N 510 700 510 800 {lab=vss}
N 460 100 460 700 {lab=rst}
N 380 550 460 550 {lab=rst}
N 500 400 580 400 {lab=rst_n}
N 780 70 780 0 {lab=vdd}
N 780 100 790 100 {lab=vdd}
N 790 100 790 0 {lab=vdd}
N 780 130 780 670 {lab=act_n}
N 780 730 780 800 {lab=vss}
N 780 700 790 700 {lab=vss}
N 790 700 790 800 {lab=vss}
N 740 100 740 700 {lab=act}
N 660 550 740 550 {lab=act}
N 780 400 940 400 {lab=act_n}
N 940 700 940 100 {lab=act_n}
N 940 100 1100 100 {lab=act_n}
N 1100 220 1100 700 {lab=rst}
N 1060 460 1100 460 {lab=rst}
N 1140 70 1140 0 {lab=vdd}
N 1140 100 1150 100 {lab=vdd}
N 1140 220 1150 220 {lab=vdd}
N 1150 220 1150 0 {lab=vdd}
N 1140 130 1140 190 {lab=active_x}
N 1140 250 1140 670 {lab=active}
N 980 670 980 620 {lab=active}
N 980 620 1140 620 {lab=active}
N 980 730 980 800 {lab=vss}
N 980 700 990 700 {lab=vss}
N 990 700 990 800 {lab=vss}
N 1140 730 1140 800 {lab=vss}
N 1140 700 1150 700 {lab=vss}
N 1150 700 1150 800 {lab=vss}
N 1140 400 1300 400 {lab=active}
N 1340 70 1340 0 {lab=vdd}
N 1340 100 1350 100 {lab=vdd}
N 1350 100 1350 0 {lab=vdd}
N 1340 130 1340 670 {lab=active_n}
N 1340 730 1340 800 {lab=vss}
N 1340 700 1350 700 {lab=vss}
N 1350 700 1350 800 {lab=vss}
N 1300 100 1300 700 {lab=active}
N 1340 400 1500 400 {lab=active_n}
N 1500 700 1500 100 {lab=active_n}
N 1500 100 1660 100 {lab=active_n}
N 1660 220 1660 700 {lab=running}
N 1700 70 1700 0 {lab=vdd}
N 1700 100 1710 100 {lab=vdd}
N 1700 220 1710 220 {lab=vdd}
N 1710 220 1710 0 {lab=vdd}
N 1700 130 1700 190 {lab=done_p}
N 1700 250 1700 670 {lab=done}
N 1540 670 1540 620 {lab=done}
N 1540 620 1700 620 {lab=done}
N 1540 730 1540 800 {lab=vss}
N 1540 700 1550 700 {lab=vss}
N 1550 700 1550 800 {lab=vss}
N 1700 730 1700 800 {lab=vss}
N 1700 700 1710 700 {lab=vss}
N 1710 700 1710 800 {lab=vss}
N 2180 700 2180 100 {lab=rbl_low}
N 2180 100 2020 100 {lab=rbl_low}
N 2180 400 2240 400 {lab=rbl_low}
N 2020 220 2020 700 {lab=done}
N 1980 70 1980 0 {lab=vdd}
N 1980 100 1970 100 {lab=vdd}
N 1980 220 1970 220 {lab=vdd}
N 1970 220 1970 0 {lab=vdd}
N 1980 130 1980 190 {lab=running_p}
N 1980 250 1980 670 {lab=running}
N 2140 670 2140 620 {lab=running}
N 2140 620 1980 620 {lab=running}
N 1980 730 1980 800 {lab=vss}
N 1980 700 1970 700 {lab=vss}
N 1970 700 1970 800 {lab=vss}
N 2140 730 2140 800 {lab=vss}
N 2140 700 2130 700 {lab=vss}
N 2130 700 2130 800 {lab=vss}
N 1700 460 2020 460 {lab=done}
N 1980 520 1660 520 {lab=running}
N 2520 70 2520 0 {lab=vdd}
N 2520 100 2530 100 {lab=vdd}
N 2530 100 2530 0 {lab=vdd}
N 2780 70 2780 0 {lab=vdd}
N 2780 100 2790 100 {lab=vdd}
N 2780 220 2790 220 {lab=vdd}
N 2790 220 2790 0 {lab=vdd}
N 2780 130 2780 190 {lab=wl_en_up}
N 2780 250 2780 430 {lab=wl_en_n}
N 2520 130 2520 280 {lab=wl_en_n}
N 2520 280 2780 280 {lab=wl_en_n}
N 2780 400 3060 400 {lab=wl_en_n}
N 3060 400 3060 430 {lab=wl_en_n}
N 2780 490 2780 550 {lab=wl_en_read}
N 2780 610 2780 670 {lab=wl_en_mid}
N 2780 580 2790 580 {lab=vss}
N 2700 580 2740 580 {lab=rbl}
N 2780 160 2900 160 {lab=wl_en_up}
N 2900 160 2900 190 {lab=wl_en_up}
N 2900 250 2900 280 {lab=wl_en_n}
N 2780 280 2900 280 {lab=wl_en_n}
N 2900 220 2910 220 {lab=vdd}
N 2910 220 2910 0 {lab=vdd}
N 2820 220 2860 220 {lab=rbl}
N 3060 490 3060 640 {lab=wl_en_mid}
N 3060 640 2780 640 {lab=wl_en_mid}
N 2780 730 2780 800 {lab=vss}
N 2780 460 2790 460 {lab=vss}
N 2780 700 2790 700 {lab=vss}
N 2790 460 2790 800 {lab=vss}
N 3060 460 3070 460 {lab=vss}
N 3070 460 3070 800 {lab=vss}
N 2480 100 2480 700 {lab=active}
N 2480 700 2740 700 {lab=active}
N 2440 400 2480 400 {lab=active}
N 2700 220 2740 220 {lab=running}
N 2700 460 2740 460 {lab=running}
N 2700 100 2740 100 {lab=we_q}
N 2980 460 3020 460 {lab=we_q}
N 2780 340 3220 340 {lab=wl_en_n}
N 3260 70 3260 0 {lab=vdd}
N 3260 100 3270 100 {lab=vdd}
N 3270 100 3270 0 {lab=vdd}
N 3260 130 3260 670 {lab=wl_en}
N 3260 730 3260 800 {lab=vss}
N 3260 700 3270 700 {lab=vss}
N 3270 700 3270 800 {lab=vss}
N 3220 100 3220 700 {lab=wl_en_n}
N 3260 400 3560 400 {lab=wl_en}
N 3440 400 3440 450 {lab=wl_en}
N 3440 510 3440 800 {lab=vss}
N 220 1270 220 1200 {lab=vdd}
N 220 1300 230 1300 {lab=vdd}
N 230 1300 230 1200 {lab=vdd}
N 380 1270 380 1200 {lab=vdd}
N 380 1300 390 1300 {lab=vdd}
N 390 1300 390 1200 {lab=vdd}
N 540 1270 540 1200 {lab=vdd}
N 540 1300 550 1300 {lab=vdd}
N 550 1300 550 1200 {lab=vdd}
N 700 1270 700 1200 {lab=vdd}
N 700 1300 710 1300 {lab=vdd}
N 710 1300 710 1200 {lab=vdd}
N 220 1330 220 1380 {lab=ready_group0_n}
N 380 1330 380 1380 {lab=ready_group0_n}
N 540 1330 540 1380 {lab=ready_group0_n}
N 220 1380 700 1380 {lab=ready_group0_n}
N 700 1330 700 1510 {lab=ready_group0_n}
N 700 1440 780 1440 {lab=ready_group0_n}
N 700 1570 700 1630 {lab=ready_group0_a}
N 700 1690 700 1750 {lab=ready_group0_b}
N 700 1810 700 1870 {lab=ready_group0_c}
N 700 1930 700 2000 {lab=vss}
N 700 1540 710 1540 {lab=vss}
N 700 1660 710 1660 {lab=vss}
N 700 1780 710 1780 {lab=vss}
N 700 1900 710 1900 {lab=vss}
N 710 1540 710 2000 {lab=vss}
N 660 1300 660 1540 {lab=ready0}
N 620 1540 660 1540 {lab=ready0}
N 500 1300 500 1660 {lab=ready1}
N 460 1660 660 1660 {lab=ready1}
N 340 1300 340 1780 {lab=ready2}
N 300 1780 660 1780 {lab=ready2}
N 180 1300 180 1900 {lab=ready3}
N 140 1900 660 1900 {lab=ready3}
N 1020 1270 1020 1200 {lab=vdd}
N 1020 1300 1030 1300 {lab=vdd}
N 1030 1300 1030 1200 {lab=vdd}
N 1180 1270 1180 1200 {lab=vdd}
N 1180 1300 1190 1300 {lab=vdd}
N 1190 1300 1190 1200 {lab=vdd}
N 1340 1270 1340 1200 {lab=vdd}
N 1340 1300 1350 1300 {lab=vdd}
N 1350 1300 1350 1200 {lab=vdd}
N 1500 1270 1500 1200 {lab=vdd}
N 1500 1300 1510 1300 {lab=vdd}
N 1510 1300 1510 1200 {lab=vdd}
N 1020 1330 1020 1380 {lab=ready_group1_n}
N 1180 1330 1180 1380 {lab=ready_group1_n}
N 1340 1330 1340 1380 {lab=ready_group1_n}
N 1020 1380 1500 1380 {lab=ready_group1_n}
N 1500 1330 1500 1510 {lab=ready_group1_n}
N 1500 1440 1580 1440 {lab=ready_group1_n}
N 1500 1570 1500 1630 {lab=ready_group1_a}
N 1500 1690 1500 1750 {lab=ready_group1_b}
N 1500 1810 1500 1870 {lab=ready_group1_c}
N 1500 1930 1500 2000 {lab=vss}
N 1500 1540 1510 1540 {lab=vss}
N 1500 1660 1510 1660 {lab=vss}
N 1500 1780 1510 1780 {lab=vss}
N 1500 1900 1510 1900 {lab=vss}
N 1510 1540 1510 2000 {lab=vss}
N 1460 1300 1460 1540 {lab=ready4}
N 1420 1540 1460 1540 {lab=ready4}
N 1300 1300 1300 1660 {lab=ready5}
N 1260 1660 1460 1660 {lab=ready5}
N 1140 1300 1140 1780 {lab=ready6}
N 1100 1780 1460 1780 {lab=ready6}
N 980 1300 980 1900 {lab=ready7}
N 940 1900 1460 1900 {lab=ready7}
N 1820 1270 1820 1200 {lab=vdd}
N 1820 1300 1830 1300 {lab=vdd}
N 1830 1300 1830 1200 {lab=vdd}
N 1980 1270 1980 1200 {lab=vdd}
N 1980 1300 1990 1300 {lab=vdd}
N 1990 1300 1990 1200 {lab=vdd}
N 2140 1270 2140 1200 {lab=vdd}
N 2140 1300 2150 1300 {lab=vdd}
N 2150 1300 2150 1200 {lab=vdd}
N 2300 1270 2300 1200 {lab=vdd}
N 2300 1300 2310 1300 {lab=vdd}
N 2310 1300 2310 1200 {lab=vdd}
N 1820 1330 1820 1380 {lab=ready_group2_n}
N 1980 1330 1980 1380 {lab=ready_group2_n}
N 2140 1330 2140 1380 {lab=ready_group2_n}
N 1820 1380 2300 1380 {lab=ready_group2_n}
N 2300 1330 2300 1510 {lab=ready_group2_n}
N 2300 1440 2380 1440 {lab=ready_group2_n}
N 2300 1570 2300 1630 {lab=ready_group2_a}
N 2300 1690 2300 1750 {lab=ready_group2_b}
N 2300 1810 2300 1870 {lab=ready_group2_c}
N 2300 1930 2300 2000 {lab=vss}
N 2300 1540 2310 1540 {lab=vss}
N 2300 1660 2310 1660 {lab=vss}
N 2300 1780 2310 1780 {lab=vss}
N 2300 1900 2310 1900 {lab=vss}
N 2310 1540 2310 2000 {lab=vss}
N 2260 1300 2260 1540 {lab=ready8}
N 2220 1540 2260 1540 {lab=ready8}
N 2100 1300 2100 1660 {lab=ready9}
N 2060 1660 2260 1660 {lab=ready9}
N 1940 1300 1940 1780 {lab=ready10}
N 1900 1780 2260 1780 {lab=ready10}
N 1780 1300 1780 1900 {lab=ready11}
N 1740 1900 2260 1900 {lab=ready11}
N 2620 1270 2620 1200 {lab=vdd}
N 2620 1300 2630 1300 {lab=vdd}
N 2630 1300 2630 1200 {lab=vdd}
N 2780 1270 2780 1200 {lab=vdd}
N 2780 1300 2790 1300 {lab=vdd}
N 2790 1300 2790 1200 {lab=vdd}
N 2940 1270 2940 1200 {lab=vdd}
N 2940 1300 2950 1300 {lab=vdd}
N 2950 1300 2950 1200 {lab=vdd}
N 3100 1270 3100 1200 {lab=vdd}
N 3100 1300 3110 1300 {lab=vdd}
N 3110 1300 3110 1200 {lab=vdd}
N 2620 1330 2620 1380 {lab=ready_group3_n}
N 2780 1330 2780 1380 {lab=ready_group3_n}
N 2940 1330 2940 1380 {lab=ready_group3_n}
N 2620 1380 3100 1380 {lab=ready_group3_n}
N 3100 1330 3100 1510 {lab=ready_group3_n}
N 3100 1440 3180 1440 {lab=ready_group3_n}
N 3100 1570 3100 1630 {lab=ready_group3_a}
N 3100 1690 3100 1750 {lab=ready_group3_b}
N 3100 1810 3100 1870 {lab=ready_group3_c}
N 3100 1930 3100 2000 {lab=vss}
N 3100 1540 3110 1540 {lab=vss}
N 3100 1660 3110 1660 {lab=vss}
N 3100 1780 3110 1780 {lab=vss}
N 3100 1900 3110 1900 {lab=vss}
N 3110 1540 3110 2000 {lab=vss}
N 3060 1300 3060 1540 {lab=ready12}
N 3020 1540 3060 1540 {lab=ready12}
N 2900 1300 2900 1660 {lab=ready13}
N 2860 1660 3060 1660 {lab=ready13}
N 2740 1300 2740 1780 {lab=ready14}
N 2700 1780 3060 1780 {lab=ready14}
N 2580 1300 2580 1900 {lab=ready15}
N 2540 1900 3060 1900 {lab=ready15}
N 4300 1270 4300 1200 {lab=vdd}
N 4300 1300 4310 1300 {lab=vdd}
N 4300 1420 4310 1420 {lab=vdd}
N 4300 1540 4310 1540 {lab=vdd}
N 4300 1660 4310 1660 {lab=vdd}
N 4310 1660 4310 1200 {lab=vdd}
N 4300 1330 4300 1390 {lab=all_ready_a}
N 4300 1450 4300 1510 {lab=all_ready_b}
N 4300 1570 4300 1630 {lab=all_ready_c}
N 4300 1690 4300 1870 {lab=all_ready}
N 3580 1870 3580 1820 {lab=all_ready}
N 3820 1870 3820 1820 {lab=all_ready}
N 4060 1870 4060 1820 {lab=all_ready}
N 3580 1820 4300 1820 {lab=all_ready}
N 4300 1760 4380 1760 {lab=all_ready}
N 3580 1930 3580 2000 {lab=vss}
N 3580 1900 3590 1900 {lab=vss}
N 3590 1900 3590 2000 {lab=vss}
N 3820 1930 3820 2000 {lab=vss}
N 3820 1900 3830 1900 {lab=vss}
N 3830 1900 3830 2000 {lab=vss}
N 4060 1930 4060 2000 {lab=vss}
N 4060 1900 4070 1900 {lab=vss}
N 4070 1900 4070 2000 {lab=vss}
N 4300 1930 4300 2000 {lab=vss}
N 4300 1900 4310 1900 {lab=vss}
N 4310 1900 4310 2000 {lab=vss}
N 3540 1900 3540 1300 {lab=ready_group0_n}
N 3500 1300 4260 1300 {lab=ready_group0_n}
N 3780 1900 3780 1420 {lab=ready_group1_n}
N 3740 1420 4260 1420 {lab=ready_group1_n}
N 4020 1900 4020 1540 {lab=ready_group2_n}
N 3980 1540 4260 1540 {lab=ready_group2_n}
N 4260 1900 4260 1660 {lab=ready_group3_n}
N 4220 1660 4260 1660 {lab=ready_group3_n}
N 380 3100 380 2500 {lab=active_n}
N 380 2500 540 2500 {lab=active_n}
N 340 2800 380 2800 {lab=active_n}
N 540 2620 540 3100 {lab=pending}
N 580 2470 580 2400 {lab=vdd}
N 580 2500 590 2500 {lab=vdd}
N 580 2620 590 2620 {lab=vdd}
N 590 2620 590 2400 {lab=vdd}
N 580 2530 580 2590 {lab=complete_p}
N 580 2650 580 3070 {lab=complete}
N 420 3070 420 3020 {lab=complete}
N 420 3020 580 3020 {lab=complete}
N 420 3130 420 3200 {lab=vss}
N 420 3100 430 3100 {lab=vss}
N 430 3100 430 3200 {lab=vss}
N 580 3130 580 3200 {lab=vss}
N 580 3100 590 3100 {lab=vss}
N 590 3100 590 3200 {lab=vss}
N 1060 3100 1060 2500 {lab=all_ready}
N 1060 2500 900 2500 {lab=all_ready}
N 1060 2800 1120 2800 {lab=all_ready}
N 900 2620 900 3100 {lab=complete}
N 860 2470 860 2400 {lab=vdd}
N 860 2500 850 2500 {lab=vdd}
N 860 2620 850 2620 {lab=vdd}
N 850 2620 850 2400 {lab=vdd}
N 860 2530 860 2590 {lab=pending_p}
N 860 2650 860 3070 {lab=pending}
N 1020 3070 1020 3020 {lab=pending}
N 1020 3020 860 3020 {lab=pending}
N 860 3130 860 3200 {lab=vss}
N 860 3100 850 3100 {lab=vss}
N 850 3100 850 3200 {lab=vss}
N 1020 3130 1020 3200 {lab=vss}
N 1020 3100 1010 3100 {lab=vss}
N 1010 3100 1010 3200 {lab=vss}
N 580 2860 900 2860 {lab=complete}
N 860 2920 540 2920 {lab=pending}
N 1340 2470 1340 2400 {lab=vdd}
N 1340 2500 1350 2500 {lab=vdd}
N 1350 2500 1350 2400 {lab=vdd}
N 1340 2530 1340 3070 {lab=we_n}
N 1340 3130 1340 3200 {lab=vss}
N 1340 3100 1350 3100 {lab=vss}
N 1350 3100 1350 3200 {lab=vss}
N 1300 2500 1300 3100 {lab=we_q}
N 1220 2700 1300 2700 {lab=we_q}
N 1340 2800 1540 2800 {lab=we_n}
N 1580 2470 1580 2400 {lab=vdd}
N 1580 2500 1590 2500 {lab=vdd}
N 1590 2500 1590 2400 {lab=vdd}
N 1740 2470 1740 2400 {lab=vdd}
N 1740 2500 1750 2500 {lab=vdd}
N 1750 2500 1750 2400 {lab=vdd}
N 1900 2470 1900 2400 {lab=vdd}
N 1900 2500 1910 2500 {lab=vdd}
N 1910 2500 1910 2400 {lab=vdd}
N 1580 2530 1580 2580 {lab=sae_n}
N 1740 2530 1740 2580 {lab=sae_n}
N 1580 2580 1900 2580 {lab=sae_n}
N 1900 2530 1900 2830 {lab=sae_n}
N 1900 2890 1900 2950 {lab=sae_a}
N 1900 3010 1900 3070 {lab=sae_b}
N 1900 3130 1900 3200 {lab=vss}
N 1900 2860 1910 2860 {lab=vss}
N 1900 2980 1910 2980 {lab=vss}
N 1900 3100 1910 3100 {lab=vss}
N 1910 2860 1910 3200 {lab=vss}
N 1540 2500 1540 3100 {lab=we_n}
N 1540 3100 1860 3100 {lab=we_n}
N 1700 2500 1700 2980 {lab=pending}
N 1660 2980 1860 2980 {lab=pending}
N 1860 2500 1860 2860 {lab=rbl_low}
N 1820 2860 1860 2860 {lab=rbl_low}
N 1900 2700 2100 2700 {lab=sae_n}
N 2140 2470 2140 2400 {lab=vdd}
N 2140 2500 2150 2500 {lab=vdd}
N 2150 2500 2150 2400 {lab=vdd}
N 2140 2530 2140 3070 {lab=sae}
N 2140 3130 2140 3200 {lab=vss}
N 2140 3100 2150 3100 {lab=vss}
N 2150 3100 2150 3200 {lab=vss}
N 2100 2500 2100 3100 {lab=sae_n}
N 2140 2800 2260 2800 {lab=sae}
N 2500 2470 2500 2400 {lab=vdd}
N 2500 2500 2510 2500 {lab=vdd}
N 2510 2500 2510 2400 {lab=vdd}
N 2660 2470 2660 2400 {lab=vdd}
N 2660 2500 2670 2500 {lab=vdd}
N 2670 2500 2670 2400 {lab=vdd}
N 2500 2530 2500 2580 {lab=wen_n}
N 2500 2580 2660 2580 {lab=wen_n}
N 2660 2530 2660 2950 {lab=wen_n}
N 2660 3010 2660 3070 {lab=wen_m}
N 2660 3130 2660 3200 {lab=vss}
N 2660 2980 2670 2980 {lab=vss}
N 2660 3100 2670 3100 {lab=vss}
N 2670 2980 2670 3200 {lab=vss}
N 2460 2500 2460 3100 {lab=we_q}
N 2460 3100 2620 3100 {lab=we_q}
N 2420 2800 2460 2800 {lab=we_q}
N 2620 2500 2620 2980 {lab=wl_en}
N 2580 2980 2620 2980 {lab=wl_en}
N 2660 2740 2860 2740 {lab=wen_n}
N 2900 2470 2900 2400 {lab=vdd}
N 2900 2500 2910 2500 {lab=vdd}
N 2910 2500 2910 2400 {lab=vdd}
N 2900 2530 2900 3070 {lab=wen}
N 2900 3130 2900 3200 {lab=vss}
N 2900 3100 2910 3100 {lab=vss}
N 2910 3100 2910 3200 {lab=vss}
N 2860 2500 2860 3100 {lab=wen_n}
N 2900 2800 3000 2800 {lab=wen}
N 420 3670 420 3600 {lab=vdd}
N 420 3700 430 3700 {lab=vdd}
N 420 3820 430 3820 {lab=vdd}
N 430 3820 430 3600 {lab=vdd}
N 420 3730 420 3790 {lab=schmitt_p}
N 420 3760 580 3760 {lab=schmitt_p}
N 420 3850 420 4150 {lab=rwl_low}
N 420 4000 980 4000 {lab=rwl_low}
N 420 4210 420 4270 {lab=schmitt_n}
N 420 4240 780 4240 {lab=schmitt_n}
N 420 4330 420 4400 {lab=vss}
N 420 4180 430 4180 {lab=vss}
N 420 4300 430 4300 {lab=vss}
N 430 4180 430 4400 {lab=vss}
N 380 3700 380 3820 {lab=rwl}
N 380 3820 380 4180 {lab=rwl}
N 380 4180 380 4300 {lab=rwl}
N 280 4000 380 4000 {lab=rwl}
N 580 3820 580 4400 {lab=vss}
N 580 3790 590 3790 {lab=vdd}
N 590 3790 590 3600 {lab=vdd}
N 540 3790 540 4000 {lab=rwl_low}
N 780 4180 780 3600 {lab=vdd}
N 780 4210 790 4210 {lab=vss}
N 790 4210 790 4400 {lab=vss}
N 740 4210 740 4000 {lab=rwl_low}
N 1020 3670 1020 3600 {lab=vdd}
N 1020 3700 1030 3700 {lab=vdd}
N 1030 3700 1030 3600 {lab=vdd}
N 1020 3730 1020 4270 {lab=rwl_high}
N 1020 4330 1020 4400 {lab=vss}
N 1020 4300 1030 4300 {lab=vss}
N 1030 4300 1030 4400 {lab=vss}
N 980 3700 980 4300 {lab=rwl_low}
N 1020 3880 1080 3880 {lab=rwl_high}
N 980 4000 1220 4000 {lab=rwl_low}
N 1260 3670 1260 3600 {lab=vdd}
N 1260 3700 1270 3700 {lab=vdd}
N 1270 3700 1270 3600 {lab=vdd}
N 1420 3670 1420 3600 {lab=vdd}
N 1420 3700 1430 3700 {lab=vdd}
N 1430 3700 1430 3600 {lab=vdd}
N 1260 3730 1260 3780 {lab=restart_n}
N 1260 3780 1420 3780 {lab=restart_n}
N 1420 3730 1420 4150 {lab=restart_n}
N 1420 4210 1420 4270 {lab=restart_m}
N 1420 4330 1420 4400 {lab=vss}
N 1420 4180 1430 4180 {lab=vss}
N 1420 4300 1430 4300 {lab=vss}
N 1430 4180 1430 4400 {lab=vss}
N 1220 3700 1220 4300 {lab=rwl_low}
N 1220 4300 1380 4300 {lab=rwl_low}
N 1380 3700 1380 4180 {lab=complete}
N 1340 4060 1380 4060 {lab=complete}
N 1420 4100 1900 4100 {lab=restart_n}
N 1700 3670 1700 3600 {lab=vdd}
N 1700 3700 1710 3700 {lab=vdd}
N 1710 3700 1710 3600 {lab=vdd}
N 1940 3670 1940 3600 {lab=vdd}
N 1940 3700 1950 3700 {lab=vdd}
N 1950 3700 1950 3600 {lab=vdd}
N 2180 3670 2180 3600 {lab=vdd}
N 2180 3700 2190 3700 {lab=vdd}
N 2180 3820 2190 3820 {lab=vdd}
N 2190 3820 2190 3600 {lab=vdd}
N 2180 3730 2180 3790 {lab=pch_q}
N 2180 3850 2180 4030 {lab=pch}
N 1700 3730 1700 3940 {lab=pch}
N 1940 3730 1940 3940 {lab=pch}
N 1700 3940 2180 3940 {lab=pch}
N 2500 4030 2500 4000 {lab=pch}
N 2500 4000 2180 4000 {lab=pch}
N 2180 4090 2180 4150 {lab=pch_m}
N 2500 4090 2500 4120 {lab=pch_m}
N 2500 4120 2180 4120 {lab=pch_m}
N 2180 4210 2180 4270 {lab=pch_r}
N 2180 4330 2180 4400 {lab=vss}
N 2180 4060 2190 4060 {lab=vss}
N 2180 4180 2190 4180 {lab=vss}
N 2180 4300 2190 4300 {lab=vss}
N 2190 4060 2190 4400 {lab=vss}
N 2500 4060 2510 4060 {lab=vss}
N 2510 4060 2510 4400 {lab=vss}
N 1660 3700 1660 4300 {lab=rst_n}
N 1660 4300 2140 4300 {lab=rst_n}
N 1620 4000 1660 4000 {lab=rst_n}
N 1900 3700 1900 4180 {lab=restart_n}
N 1900 4180 2140 4180 {lab=restart_n}
N 2100 3700 2140 3700 {lab=act}
N 2100 4060 2140 4060 {lab=act}
N 2100 3820 2140 3820 {lab=rwl_high}
N 2420 4060 2460 4060 {lab=rwl_high}
N 2180 3900 2660 3900 {lab=pch}
N 2700 3670 2700 3600 {lab=vdd}
N 2700 3700 2710 3700 {lab=vdd}
N 2710 3700 2710 3600 {lab=vdd}
N 2700 3730 2700 4270 {lab=pch_n}
N 2700 4330 2700 4400 {lab=vss}
N 2700 4300 2710 4300 {lab=vss}
N 2710 4300 2710 4400 {lab=vss}
N 2660 3700 2660 4300 {lab=pch}
N 2700 4000 2800 4000 {lab=pch_n}
C {ipin.sym} 660 550 0 0 {name=p0 lab=act}
C {ipin.sym} 1220 2700 0 0 {name=p1 lab=we_q}
C {ipin.sym} 380 550 0 0 {name=p2 lab=rst}
C {ipin.sym} 80 400 0 0 {name=p3 lab=rbl}
C {ipin.sym} 280 4000 0 0 {name=p4 lab=rwl}
C {ipin.sym} 620 1540 0 0 {name=p5 lab=ready0}
C {ipin.sym} 460 1660 0 0 {name=p6 lab=ready1}
C {ipin.sym} 300 1780 0 0 {name=p7 lab=ready2}
C {ipin.sym} 140 1900 0 0 {name=p8 lab=ready3}
C {ipin.sym} 1420 1540 0 0 {name=p9 lab=ready4}
C {ipin.sym} 1260 1660 0 0 {name=p10 lab=ready5}
C {ipin.sym} 1100 1780 0 0 {name=p11 lab=ready6}
C {ipin.sym} 940 1900 0 0 {name=p12 lab=ready7}
C {ipin.sym} 2220 1540 0 0 {name=p13 lab=ready8}
C {ipin.sym} 2060 1660 0 0 {name=p14 lab=ready9}
C {ipin.sym} 1900 1780 0 0 {name=p15 lab=ready10}
C {ipin.sym} 1740 1900 0 0 {name=p16 lab=ready11}
C {ipin.sym} 3020 1540 0 0 {name=p17 lab=ready12}
C {ipin.sym} 2860 1660 0 0 {name=p18 lab=ready13}
C {ipin.sym} 2700 1780 0 0 {name=p19 lab=ready14}
C {ipin.sym} 2540 1900 0 0 {name=p20 lab=ready15}
C {opin.sym} 3560 400 0 0 {name=p21 lab=wl_en}
C {opin.sym} 2800 4000 0 0 {name=p22 lab=pch_n}
C {opin.sym} 2260 2800 0 0 {name=p23 lab=sae}
C {opin.sym} 3000 2800 0 0 {name=p24 lab=wen}
C {iopin.sym} -280 0 0 1 {name=p25 lab=vdd}
C {iopin.sym} -280 4400 0 1 {name=p26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MDETP
l=0.18u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MDETN
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 100 0 0 {name=MRSTP
l=0.18u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 700 0 0 {name=MRSTN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 100 0 0 {name=MACTP
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 700 0 0 {name=MACTN
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 100 0 0 {name=MGOPA
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 220 0 0 {name=MGOPB
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 700 0 0 {name=MGONA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 700 0 0 {name=MGONB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 100 0 0 {name=MGONP
l=0.18u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 700 0 0 {name=MGONN
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 100 0 0 {name=MDPA
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 220 0 0 {name=MDPB
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 700 0 0 {name=MDNA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 700 0 0 {name=MDNB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 100 0 1 {name=MXPA
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 220 0 1 {name=MXPB
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 1 {name=MXNB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 700 0 1 {name=MXNA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 100 0 0 {name=MEPG
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 100 0 0 {name=MEPW
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 220 0 0 {name=MEPX
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 460 0 0 {name=MENX
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 460 0 0 {name=MENW
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 700 0 0 {name=MENG
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 100 0 0 {name=MWLEP
l=0.18u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 700 0 0 {name=MWLEN
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 3440 480 0 0 {name=CWLE model=cparasitic C=7f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MR0P3
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1300 0 0 {name=MR0P2
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1300 0 0 {name=MR0P1
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1300 0 0 {name=MR0P0
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1540 0 0 {name=MR0N0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1660 0 0 {name=MR0N1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1780 0 0 {name=MR0N2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1900 0 0 {name=MR0N3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=MR1P3
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1300 0 0 {name=MR1P2
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1300 0 0 {name=MR1P1
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1300 0 0 {name=MR1P0
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1540 0 0 {name=MR1N0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1660 0 0 {name=MR1N1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1780 0 0 {name=MR1N2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1900 0 0 {name=MR1N3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=MR2P3
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1300 0 0 {name=MR2P2
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1300 0 0 {name=MR2P1
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1300 0 0 {name=MR2P0
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1540 0 0 {name=MR2N0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1660 0 0 {name=MR2N1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1780 0 0 {name=MR2N2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1900 0 0 {name=MR2N3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1300 0 0 {name=MR3P3
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 1300 0 0 {name=MR3P2
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 1300 0 0 {name=MR3P1
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1300 0 0 {name=MR3P0
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 1540 0 0 {name=MR3N0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 1660 0 0 {name=MR3N1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 1780 0 0 {name=MR3N2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 1900 0 0 {name=MR3N3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 1300 0 0 {name=MALP0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 1420 0 0 {name=MALP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 1540 0 0 {name=MALP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 1660 0 0 {name=MALP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 1900 0 0 {name=MALN0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1900 0 0 {name=MALN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 1900 0 0 {name=MALN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 1900 0 0 {name=MALN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2500 0 0 {name=MCPA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2620 0 0 {name=MCPB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3100 0 0 {name=MCNA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3100 0 0 {name=MCNB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2500 0 1 {name=MYPA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2620 0 1 {name=MYPB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 3100 0 1 {name=MYNB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3100 0 1 {name=MYNA
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2500 0 0 {name=MWEQP
l=0.18u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 3100 0 0 {name=MWEQN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2500 0 0 {name=MSPW
l=0.18u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 2500 0 0 {name=MSPY
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2500 0 0 {name=MSPD
l=0.18u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2860 0 0 {name=MSND
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2980 0 0 {name=MSNY
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3100 0 0 {name=MSNW
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 2500 0 0 {name=MSAEP
l=0.18u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 3100 0 0 {name=MSAEN
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 2500 0 0 {name=MWPB
l=0.18u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 2500 0 0 {name=MWPA
l=0.18u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 2980 0 0 {name=MWNA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 3100 0 0 {name=MWNB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 2500 0 0 {name=MWENP
l=0.25u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 3100 0 0 {name=MWENN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3700 0 0 {name=MLP1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3820 0 0 {name=MLP2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4180 0 0 {name=MLN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4300 0 0 {name=MLN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3790 2 1 {name=MLP3
l=0.18u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 4210 2 1 {name=MLN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3700 0 0 {name=MRWHP
l=0.18u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4300 0 0 {name=MRWHN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 3700 0 0 {name=MRSPB
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3700 0 0 {name=MRSPA
l=0.18u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4180 0 0 {name=MRSNA
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4300 0 0 {name=MRSNB
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3700 0 0 {name=MPPR
l=0.18u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 3700 0 0 {name=MPPS
l=0.18u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 3700 0 0 {name=MPPA
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 3820 0 0 {name=MPPH
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 4060 0 0 {name=MPNA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 4180 0 0 {name=MPNS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 4300 0 0 {name=MPNR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 4060 0 0 {name=MPNH
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 3700 0 0 {name=MPCHP
l=0.25u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 4300 0 0 {name=MPCHN
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 400 0 1 {name=l1 sig_type=std_logic lab=rbl_low}
C {lab_pin.sym} 580 400 0 1 {name=l2 sig_type=std_logic lab=rst_n}
C {lab_wire.sym} 860 400 0 0 {name=l3 sig_type=std_logic lab=act_n}
C {lab_pin.sym} 1060 460 0 0 {name=l4 sig_type=std_logic lab=rst}
C {lab_wire.sym} 1140 160 0 0 {name=l5 sig_type=std_logic lab=active_x}
C {lab_wire.sym} 1220 400 0 0 {name=l6 sig_type=std_logic lab=active}
C {lab_wire.sym} 1420 400 0 0 {name=l7 sig_type=std_logic lab=active_n}
C {lab_wire.sym} 1700 160 0 0 {name=l8 sig_type=std_logic lab=done_p}
C {lab_wire.sym} 1860 460 0 0 {name=l9 sig_type=std_logic lab=done}
C {lab_wire.sym} 1820 520 0 0 {name=l10 sig_type=std_logic lab=running}
C {lab_wire.sym} 1980 160 0 0 {name=l11 sig_type=std_logic lab=running_p}
C {lab_pin.sym} 2240 400 0 1 {name=l12 sig_type=std_logic lab=rbl_low}
C {lab_pin.sym} 2440 400 0 0 {name=l13 sig_type=std_logic lab=active}
C {lab_pin.sym} 2700 100 0 0 {name=l14 sig_type=std_logic lab=we_q}
C {lab_pin.sym} 2820 220 0 0 {name=l77 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2700 580 0 0 {name=l78 sig_type=std_logic lab=rbl}
C {lab_wire.sym} 2780 520 0 0 {name=l79 sig_type=std_logic lab=wl_en_read}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 220 0 0 {name=MEPR
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 580 0 0 {name=MENR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2700 220 0 0 {name=l15 sig_type=std_logic lab=running}
C {lab_pin.sym} 2700 460 0 0 {name=l16 sig_type=std_logic lab=running}
C {lab_pin.sym} 2980 460 0 0 {name=l17 sig_type=std_logic lab=we_q}
C {lab_wire.sym} 2780 160 0 0 {name=l18 sig_type=std_logic lab=wl_en_up}
C {lab_wire.sym} 3000 340 0 0 {name=l19 sig_type=std_logic lab=wl_en_n}
C {lab_wire.sym} 2780 655 0 0 {name=l20 sig_type=std_logic lab=wl_en_mid}
C {lab_pin.sym} 780 1440 0 1 {name=l21 sig_type=std_logic lab=ready_group0_n}
C {lab_wire.sym} 700 1600 0 0 {name=l22 sig_type=std_logic lab=ready_group0_a}
C {lab_wire.sym} 700 1720 0 0 {name=l23 sig_type=std_logic lab=ready_group0_b}
C {lab_wire.sym} 700 1840 0 0 {name=l24 sig_type=std_logic lab=ready_group0_c}
C {lab_pin.sym} 1580 1440 0 1 {name=l25 sig_type=std_logic lab=ready_group1_n}
C {lab_wire.sym} 1500 1600 0 0 {name=l26 sig_type=std_logic lab=ready_group1_a}
C {lab_wire.sym} 1500 1720 0 0 {name=l27 sig_type=std_logic lab=ready_group1_b}
C {lab_wire.sym} 1500 1840 0 0 {name=l28 sig_type=std_logic lab=ready_group1_c}
C {lab_pin.sym} 2380 1440 0 1 {name=l29 sig_type=std_logic lab=ready_group2_n}
C {lab_wire.sym} 2300 1600 0 0 {name=l30 sig_type=std_logic lab=ready_group2_a}
C {lab_wire.sym} 2300 1720 0 0 {name=l31 sig_type=std_logic lab=ready_group2_b}
C {lab_wire.sym} 2300 1840 0 0 {name=l32 sig_type=std_logic lab=ready_group2_c}
C {lab_pin.sym} 3180 1440 0 1 {name=l33 sig_type=std_logic lab=ready_group3_n}
C {lab_wire.sym} 3100 1600 0 0 {name=l34 sig_type=std_logic lab=ready_group3_a}
C {lab_wire.sym} 3100 1720 0 0 {name=l35 sig_type=std_logic lab=ready_group3_b}
C {lab_wire.sym} 3100 1840 0 0 {name=l36 sig_type=std_logic lab=ready_group3_c}
C {lab_pin.sym} 3500 1300 0 0 {name=l37 sig_type=std_logic lab=ready_group0_n}
C {lab_pin.sym} 3740 1420 0 0 {name=l38 sig_type=std_logic lab=ready_group1_n}
C {lab_pin.sym} 3980 1540 0 0 {name=l39 sig_type=std_logic lab=ready_group2_n}
C {lab_pin.sym} 4220 1660 0 0 {name=l40 sig_type=std_logic lab=ready_group3_n}
C {lab_wire.sym} 4300 1360 0 0 {name=l41 sig_type=std_logic lab=all_ready_a}
C {lab_wire.sym} 4300 1480 0 0 {name=l42 sig_type=std_logic lab=all_ready_b}
C {lab_wire.sym} 4300 1600 0 0 {name=l43 sig_type=std_logic lab=all_ready_c}
C {lab_pin.sym} 4380 1760 0 1 {name=l44 sig_type=std_logic lab=all_ready}
C {lab_pin.sym} 340 2800 0 0 {name=l45 sig_type=std_logic lab=active_n}
C {lab_wire.sym} 580 2560 0 0 {name=l46 sig_type=std_logic lab=complete_p}
C {lab_wire.sym} 740 2860 0 0 {name=l47 sig_type=std_logic lab=complete}
C {lab_wire.sym} 700 2920 0 0 {name=l48 sig_type=std_logic lab=pending}
C {lab_wire.sym} 860 2560 0 0 {name=l49 sig_type=std_logic lab=pending_p}
C {lab_pin.sym} 1120 2800 0 1 {name=l50 sig_type=std_logic lab=all_ready}
C {lab_wire.sym} 1440 2800 0 0 {name=l51 sig_type=std_logic lab=we_n}
C {lab_wire.sym} 1900 2640 0 0 {name=l52 sig_type=std_logic lab=sae_n}
C {lab_wire.sym} 1900 2920 0 0 {name=l53 sig_type=std_logic lab=sae_a}
C {lab_wire.sym} 1900 3040 0 0 {name=l54 sig_type=std_logic lab=sae_b}
C {lab_pin.sym} 1660 2980 0 0 {name=l55 sig_type=std_logic lab=pending}
C {lab_pin.sym} 1820 2860 0 0 {name=l56 sig_type=std_logic lab=rbl_low}
C {lab_pin.sym} 2420 2800 0 0 {name=l57 sig_type=std_logic lab=we_q}
C {lab_pin.sym} 2580 2980 0 0 {name=l58 sig_type=std_logic lab=wl_en}
C {lab_wire.sym} 2760 2740 0 0 {name=l59 sig_type=std_logic lab=wen_n}
C {lab_wire.sym} 2660 3040 0 0 {name=l60 sig_type=std_logic lab=wen_m}
C {lab_wire.sym} 500 3760 0 0 {name=l61 sig_type=std_logic lab=schmitt_p}
C {lab_wire.sym} 880 4000 0 0 {name=l62 sig_type=std_logic lab=rwl_low}
C {lab_wire.sym} 680 4240 0 0 {name=l63 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 1080 3880 0 1 {name=l64 sig_type=std_logic lab=rwl_high}
C {lab_wire.sym} 1600 4100 0 0 {name=l65 sig_type=std_logic lab=restart_n}
C {lab_wire.sym} 1420 4240 0 0 {name=l66 sig_type=std_logic lab=restart_m}
C {lab_pin.sym} 1340 4060 0 0 {name=l67 sig_type=std_logic lab=complete}
C {lab_pin.sym} 1620 4000 0 0 {name=l68 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 2100 3700 0 0 {name=l69 sig_type=std_logic lab=act}
C {lab_pin.sym} 2100 3820 0 0 {name=l70 sig_type=std_logic lab=rwl_high}
C {lab_pin.sym} 2100 4060 0 0 {name=l71 sig_type=std_logic lab=act}
C {lab_pin.sym} 2420 4060 0 0 {name=l72 sig_type=std_logic lab=rwl_high}
C {lab_wire.sym} 2180 3760 0 0 {name=l73 sig_type=std_logic lab=pch_q}
C {lab_wire.sym} 2400 3900 0 0 {name=l74 sig_type=std_logic lab=pch}
C {lab_wire.sym} 2180 4120 0 0 {name=l75 sig_type=std_logic lab=pch_m}
C {lab_wire.sym} 2180 4240 0 0 {name=l76 sig_type=std_logic lab=pch_r}
T {completion group lines, each from its nand4
beside its four columns to the all-ready gate
beside column 0, 5 um plus 4.98 um a column
at 0.15 fF/um} 4560 1140 0 0 0.2 0.2 {}
N 4620 1370 4620 1320 {lab=ready_group0_n}
N 4620 1430 4620 1480 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4620 1400 0 0 {name=CRG0 model=cparasitic C=2.24f spiceprefix=X}
C {lab_pin.sym} 4620 1320 0 0 {name=lrg0 sig_type=std_logic lab=ready_group0_n}
C {lab_pin.sym} 4620 1480 0 0 {name=lrgv0 sig_type=std_logic lab=vss}
N 4780 1370 4780 1320 {lab=ready_group1_n}
N 4780 1430 4780 1480 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4780 1400 0 0 {name=CRG1 model=cparasitic C=5.24f spiceprefix=X}
C {lab_pin.sym} 4780 1320 0 0 {name=lrg1 sig_type=std_logic lab=ready_group1_n}
C {lab_pin.sym} 4780 1480 0 0 {name=lrgv1 sig_type=std_logic lab=vss}
N 4940 1370 4940 1320 {lab=ready_group2_n}
N 4940 1430 4940 1480 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4940 1400 0 0 {name=CRG2 model=cparasitic C=8.22f spiceprefix=X}
C {lab_pin.sym} 4940 1320 0 0 {name=lrg2 sig_type=std_logic lab=ready_group2_n}
C {lab_pin.sym} 4940 1480 0 0 {name=lrgv2 sig_type=std_logic lab=vss}
N 5100 1370 5100 1320 {lab=ready_group3_n}
N 5100 1430 5100 1480 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5100 1400 0 0 {name=CRG3 model=cparasitic C=11.21f spiceprefix=X}
C {lab_pin.sym} 5100 1320 0 0 {name=lrg3 sig_type=std_logic lab=ready_group3_n}
C {lab_pin.sym} 5100 1480 0 0 {name=lrgv3 sig_type=std_logic lab=vss}
