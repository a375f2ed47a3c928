* korvel march: checkerboard and its inverse written to every row and read back at 20 MHz
.include ../spice/korvel.spice

* Convergence aid for this long deck alone: without it the transient stopped with 'Timestep too small'
* at 1.3 us at sf and fs (failure note "Time step failures at clock edges in the march").
* A 10 GOhm shunt on every node and a gmin of 1e-11 S add at most 0.1 nA a node, against uA of cell and
* driver currents, and no figure of this bench is a current.
.option gmin=1e-11 rshunt=1e10

* supply
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* stimulus: clock edges from 100 ns, accesses from 200 ns, inputs change 15 ns before each edge
* The clock is a list of its edges (rise at 100 ns + 50 ns k, fall 25 ns later, 100 ps each) rather than a
* periodic pulse: with a pulse source the transient stopped at a rising edge at the typical corner
* (failure note "Time step failures at clock edges in the march").
vclk clk_src 0 pwl(0 0
+ 100n 0 100.1n {vdd} 125n {vdd} 125.1n 0 150n 0 150.1n {vdd} 175n {vdd} 175.1n 0 200n 0 200.1n {vdd} 225n {vdd} 225.1n 0 250n 0 250.1n {vdd} 275n {vdd} 275.1n 0
+ 300n 0 300.1n {vdd} 325n {vdd} 325.1n 0 350n 0 350.1n {vdd} 375n {vdd} 375.1n 0 400n 0 400.1n {vdd} 425n {vdd} 425.1n 0 450n 0 450.1n {vdd} 475n {vdd} 475.1n 0
+ 500n 0 500.1n {vdd} 525n {vdd} 525.1n 0 550n 0 550.1n {vdd} 575n {vdd} 575.1n 0 600n 0 600.1n {vdd} 625n {vdd} 625.1n 0 650n 0 650.1n {vdd} 675n {vdd} 675.1n 0
+ 700n 0 700.1n {vdd} 725n {vdd} 725.1n 0 750n 0 750.1n {vdd} 775n {vdd} 775.1n 0 800n 0 800.1n {vdd} 825n {vdd} 825.1n 0 850n 0 850.1n {vdd} 875n {vdd} 875.1n 0
+ 900n 0 900.1n {vdd} 925n {vdd} 925.1n 0 950n 0 950.1n {vdd} 975n {vdd} 975.1n 0 1000n 0 1000.1n {vdd} 1025n {vdd} 1025.1n 0 1050n 0 1050.1n {vdd} 1075n {vdd} 1075.1n 0
+ 1100n 0 1100.1n {vdd} 1125n {vdd} 1125.1n 0 1150n 0 1150.1n {vdd} 1175n {vdd} 1175.1n 0 1200n 0 1200.1n {vdd} 1225n {vdd} 1225.1n 0 1250n 0 1250.1n {vdd} 1275n {vdd} 1275.1n 0
+ 1300n 0 1300.1n {vdd} 1325n {vdd} 1325.1n 0 1350n 0 1350.1n {vdd} 1375n {vdd} 1375.1n 0 1400n 0 1400.1n {vdd} 1425n {vdd} 1425.1n 0 1450n 0 1450.1n {vdd} 1475n {vdd} 1475.1n 0
+ 1500n 0 1500.1n {vdd} 1525n {vdd} 1525.1n 0 1550n 0 1550.1n {vdd} 1575n {vdd} 1575.1n 0 1600n 0 1600.1n {vdd} 1625n {vdd} 1625.1n 0 1650n 0 1650.1n {vdd} 1675n {vdd} 1675.1n 0
+ 1700n 0 1700.1n {vdd} 1725n {vdd} 1725.1n 0 1750n 0 1750.1n {vdd} 1775n {vdd} 1775.1n 0 1800n 0 1800.1n {vdd} 1825n {vdd} 1825.1n 0 1850n 0 1850.1n {vdd} 1875n {vdd} 1875.1n 0
+ 1900n 0 1900.1n {vdd} 1925n {vdd} 1925.1n 0 1950n 0 1950.1n {vdd} 1975n {vdd} 1975.1n 0 2000n 0 2000.1n {vdd} 2025n {vdd} 2025.1n 0 2050n 0 2050.1n {vdd} 2075n {vdd} 2075.1n 0
+ 2100n 0 2100.1n {vdd} 2125n {vdd} 2125.1n 0 2150n 0 2150.1n {vdd} 2175n {vdd} 2175.1n 0 2200n 0 2200.1n {vdd} 2225n {vdd} 2225.1n 0 2250n 0 2250.1n {vdd} 2275n {vdd} 2275.1n 0
+ 2300n 0 2300.1n {vdd} 2325n {vdd} 2325.1n 0 2350n 0 2350.1n {vdd} 2375n {vdd} 2375.1n 0 2400n 0 2400.1n {vdd} 2425n {vdd} 2425.1n 0 2450n 0 2450.1n {vdd} 2475n {vdd} 2475.1n 0
+ 2500n 0 2500.1n {vdd} 2525n {vdd} 2525.1n 0 2550n 0 2550.1n {vdd} 2575n {vdd} 2575.1n 0 2600n 0 2600.1n {vdd} 2625n {vdd} 2625.1n 0 2650n 0 2650.1n {vdd} 2675n {vdd} 2675.1n 0
+ 2700n 0 2700.1n {vdd} 2725n {vdd} 2725.1n 0 2750n 0 2750.1n {vdd} 2775n {vdd} 2775.1n 0 2800n 0 2800.1n {vdd} 2825n {vdd} 2825.1n 0 2850n 0 2850.1n {vdd} 2875n {vdd} 2875.1n 0
+ 2900n 0 2900.1n {vdd} 2925n {vdd} 2925.1n 0 2950n 0 2950.1n {vdd} 2975n {vdd} 2975.1n 0 3000n 0 3000.1n {vdd} 3025n {vdd} 3025.1n 0 3050n 0 3050.1n {vdd} 3075n {vdd} 3075.1n 0
+ 3100n 0 3100.1n {vdd} 3125n {vdd} 3125.1n 0 3150n 0 3150.1n {vdd} 3175n {vdd} 3175.1n 0 3200n 0 3200.1n {vdd} 3225n {vdd} 3225.1n 0 3250n 0 3250.1n {vdd} 3275n {vdd} 3275.1n 0
+ 3300n 0 3300.1n {vdd} 3325n {vdd} 3325.1n 0 3350n 0 3350.1n {vdd} 3375n {vdd} 3375.1n 0)
vrst rst_n_src 0 pwl(0 0 60n 0 60.1n {vdd})
ven en_src 0 pwl(0 0 185n 0 185.1n {vdd})
vwe we_src 0 pulse(0 {vdd} 185n 100p 100p 799.9n 1600n)
vaddr0 addr0_src 0 pulse(0 {vdd} 235n 100p 100p 49.9n 100n)
vaddr1 addr1_src 0 pulse(0 {vdd} 285n 100p 100p 99.9n 200n)
vaddr2 addr2_src 0 pulse(0 {vdd} 385n 100p 100p 199.9n 400n)
vaddr3 addr3_src 0 pulse(0 {vdd} 585n 100p 100p 399.9n 800n)

* checkerboard data: bit c of row r is r0 xor c0, inverted in the second half (from 1785 ns).
* data_even follows addr0 for 16 cycles of it, then its inverse; data_odd is vdd minus data_even.
vdata_first data_even data_second pulse(0 {vdd} 235n 100p 100p 49.9n 100n 16)
vdata_second data_second 0 pulse(0 {vdd} 1785n 100p 100p 49.9n 100n)
vodd_ref odd_ref 0 {vdd}
vodd_first odd_ref odd_second pulse(0 {vdd} 235n 100p 100p 49.9n 100n 16)
vodd_second odd_second data_odd pulse(0 {vdd} 1785n 100p 100p 49.9n 100n)
vdin0 din0_src data_even 0
vdin1 din1_src data_odd 0
vdin2 din2_src data_even 0
vdin3 din3_src data_odd 0
vdin4 din4_src data_even 0
vdin5 din5_src data_odd 0
vdin6 din6_src data_even 0
vdin7 din7_src data_odd 0
vdin8 din8_src data_even 0
vdin9 din9_src data_odd 0
vdin10 din10_src data_even 0
vdin11 din11_src data_odd 0
vdin12 din12_src data_even 0
vdin13 din13_src data_odd 0
vdin14 din14_src data_even 0
vdin15 din15_src data_odd 0

.include harness.spice

xmacro clk rst_n en we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 
+ vdd vdd vdd vdd vdd vdd vdd 0 korvel

* cells start from the inverse of what is written first, so a lost write shows
.include checkerboard_inverse.spice

.control
save v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xmacro.xarray.pch_n) v(xmacro.xarray.rwl) v(xmacro.xarray.wl0) v(xmacro.xarray.wl1) v(xmacro.xarray.wl2) v(xmacro.xarray.wl3) v(xmacro.xarray.wl4) v(xmacro.xarray.wl5) v(xmacro.xarray.wl6) v(xmacro.xarray.wl7) v(xmacro.xarray.wl8) v(xmacro.xarray.wl9) v(xmacro.xarray.wl10) v(xmacro.xarray.wl11) v(xmacro.xarray.wl12) v(xmacro.xarray.wl13) v(xmacro.xarray.wl14) v(xmacro.xarray.wl15)
tran 2n 3390n

* pch_n low while any wordline is above 10% of vdd
let vsup = v(vdd)[0]
let high = v(xmacro.xarray.rwl) gt 0.1*vsup
let high = high + (v(xmacro.xarray.wl0) gt 0.1*vsup)
let high = high + (v(xmacro.xarray.wl1) gt 0.1*vsup)
let high = high + (v(xmacro.xarray.wl2) gt 0.1*vsup)
let high = high + (v(xmacro.xarray.wl3) gt 0.1*vsup)
let high = high + (v(xmacro.xarray.wl4) gt 0.1*vsup)
let high = high + (v(xmacro.xarray.wl5) gt 0.1*vsup)
let high = high + (v(xmacro.xarray.wl6) gt 0.1*vsup)
let high = high + (v(xmacro.xarray.wl7) gt 0.1*vsup)
let high = high + (v(xmacro.xarray.wl8) gt 0.1*vsup)
let high = high + (v(xmacro.xarray.wl9) gt 0.1*vsup)
let high = high + (v(xmacro.xarray.wl10) gt 0.1*vsup)
let high = high + (v(xmacro.xarray.wl11) gt 0.1*vsup)
let high = high + (v(xmacro.xarray.wl12) gt 0.1*vsup)
let high = high + (v(xmacro.xarray.wl13) gt 0.1*vsup)
let high = high + (v(xmacro.xarray.wl14) gt 0.1*vsup)
let high = high + (v(xmacro.xarray.wl15) gt 0.1*vsup)
let overlap = (high gt 0) * (v(xmacro.xarray.pch_n) lt 0.5*vsup)
let overlap_time = integ(overlap)
let write_overlap_ps = 1e12*overlap_time[length(overlap_time) - 1]

* compare each read with the pattern, 20 ns after its clock edge
* linearize makes a new plot, so carry the scalars over in variables
set vsup_value = "$&vsup"
set overlap_value = "$&write_overlap_ps"
linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
let vsup = $vsup_value
let write_overlap_ps = $overlap_value
let bit_errors = 0
let bits_read = 0
let cycle = 16
while cycle lt 64
  let row = cycle - 16*floor(cycle/16)
  let half = cycle ge 32
  let index = floor((200n + cycle*50n + 20n)/2n + 0.5)
  let expected = (row + 0 + half) - 2*floor((row + 0 + half)/2)
  let bit_errors = bit_errors + ((v(dout0)[index] gt 0.5*vsup) ne expected)
  let expected = (row + 1 + half) - 2*floor((row + 1 + half)/2)
  let bit_errors = bit_errors + ((v(dout1)[index] gt 0.5*vsup) ne expected)
  let expected = (row + 2 + half) - 2*floor((row + 2 + half)/2)
  let bit_errors = bit_errors + ((v(dout2)[index] gt 0.5*vsup) ne expected)
  let expected = (row + 3 + half) - 2*floor((row + 3 + half)/2)
  let bit_errors = bit_errors + ((v(dout3)[index] gt 0.5*vsup) ne expected)
  let expected = (row + 4 + half) - 2*floor((row + 4 + half)/2)
  let bit_errors = bit_errors + ((v(dout4)[index] gt 0.5*vsup) ne expected)
  let expected = (row + 5 + half) - 2*floor((row + 5 + half)/2)
  let bit_errors = bit_errors + ((v(dout5)[index] gt 0.5*vsup) ne expected)
  let expected = (row + 6 + half) - 2*floor((row + 6 + half)/2)
  let bit_errors = bit_errors + ((v(dout6)[index] gt 0.5*vsup) ne expected)
  let expected = (row + 7 + half) - 2*floor((row + 7 + half)/2)
  let bit_errors = bit_errors + ((v(dout7)[index] gt 0.5*vsup) ne expected)
  let expected = (row + 8 + half) - 2*floor((row + 8 + half)/2)
  let bit_errors = bit_errors + ((v(dout8)[index] gt 0.5*vsup) ne expected)
  let expected = (row + 9 + half) - 2*floor((row + 9 + half)/2)
  let bit_errors = bit_errors + ((v(dout9)[index] gt 0.5*vsup) ne expected)
  let expected = (row + 10 + half) - 2*floor((row + 10 + half)/2)
  let bit_errors = bit_errors + ((v(dout10)[index] gt 0.5*vsup) ne expected)
  let expected = (row + 11 + half) - 2*floor((row + 11 + half)/2)
  let bit_errors = bit_errors + ((v(dout11)[index] gt 0.5*vsup) ne expected)
  let expected = (row + 12 + half) - 2*floor((row + 12 + half)/2)
  let bit_errors = bit_errors + ((v(dout12)[index] gt 0.5*vsup) ne expected)
  let expected = (row + 13 + half) - 2*floor((row + 13 + half)/2)
  let bit_errors = bit_errors + ((v(dout13)[index] gt 0.5*vsup) ne expected)
  let expected = (row + 14 + half) - 2*floor((row + 14 + half)/2)
  let bit_errors = bit_errors + ((v(dout14)[index] gt 0.5*vsup) ne expected)
  let expected = (row + 15 + half) - 2*floor((row + 15 + half)/2)
  let bit_errors = bit_errors + ((v(dout15)[index] gt 0.5*vsup) ne expected)
  let bits_read = bits_read + 16
  let cycle = cycle + 1
  if cycle eq 32
    let cycle = 48
  end
end
print bit_errors bits_read write_overlap_ps
.endc
.end
