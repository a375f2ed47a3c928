* korvel march: checkerboard and its inverse written to every row and read back at 20 MHz
.include ../spice/korvel.spice

* supply
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* stimulus: clock edges from 100 ns, accesses from 200 ns, inputs change 15 ns before each edge
vclk clk_src 0 pulse(0 {vdd} 100n 100p 100p 24.9n 50n)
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
+ vdd 0 korvel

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
