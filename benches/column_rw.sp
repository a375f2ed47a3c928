column read and write: checkerboard and its inverse through the drawn column's own periphery
.param t_open=0.1n
.csparam supply={vdd}
.csparam open={t_open}

xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen din sae vdd sa_q sa_qb vdd vdd vdd 0 column
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* restoring stage of the output latch on both amplifier outputs, and their wire; with no latch
* here to cut it, the tail stays enabled until sae falls
xsaen sae_n sae vbench 0 sg13g2_inv_1
xrtop restore_top sae_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xrset set sa_qb restore_top vdd sg13_lv_pmos w=3u l=0.13u
xrclr clear sa_q restore_top vdd sg13_lv_pmos w=3u l=0.13u
xrset_n set clear 0 0 sg13_lv_nmos w=0.3u l=0.13u
xrclr_n clear set 0 0 sg13_lv_nmos w=0.3u l=0.13u
xrset_r set sae_n 0 0 sg13_lv_nmos w=0.3u l=0.13u
xrclr_r clear sae_n 0 0 sg13_lv_nmos w=0.3u l=0.13u
cq sa_q 0 2f
cqb sa_qb 0 2f

* 10 ns cycles in four blocks of 16: write, read, write the inverse, read.
* Precharge is off from 0.5 ns. A write holds the wordline from 1 to 5 ns under wen,
* and a read opens it at 1 ns and closes it as sae rises t_open later.
vpch pch_n_src 0 pulse(0 {vdd} 0.5n 100p 100p 6.4n 10n)
vwen0 wen_mid 0 pulse(0 {vdd} 0.5n 100p 100p 5n 10n 16)
vwen1 wen_src wen_mid pulse(0 {vdd} 320.5n 100p 100p 5n 10n 16)
vdin0 din_mid 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 8)
vdin1 din_src din_mid pulse(0 {vdd} 320n 100p 100p 9.9n 20n 8)
vsae0 sae_mid 0 pulse(0 {vdd} {161e-9 + t_open} 100p 100p 2.5n 10n 16)
vsae1 sae_src sae_mid pulse(0 {vdd} {481e-9 + t_open} 100p 100p 2.5n 10n 16)
vwlw0 wl0_mid 0 pulse(0 {vdd} 1n 100p 100p 4n 320n 2)
vwlr0 wl0_src wl0_mid pulse(0 {vdd} 161n 100p 100p {t_open} 320n 2)
vwlw1 wl1_mid 0 pulse(0 {vdd} 11n 100p 100p 4n 320n 2)
vwlr1 wl1_src wl1_mid pulse(0 {vdd} 171n 100p 100p {t_open} 320n 2)
vwlw2 wl2_mid 0 pulse(0 {vdd} 21n 100p 100p 4n 320n 2)
vwlr2 wl2_src wl2_mid pulse(0 {vdd} 181n 100p 100p {t_open} 320n 2)
vwlw3 wl3_mid 0 pulse(0 {vdd} 31n 100p 100p 4n 320n 2)
vwlr3 wl3_src wl3_mid pulse(0 {vdd} 191n 100p 100p {t_open} 320n 2)
vwlw4 wl4_mid 0 pulse(0 {vdd} 41n 100p 100p 4n 320n 2)
vwlr4 wl4_src wl4_mid pulse(0 {vdd} 201n 100p 100p {t_open} 320n 2)
vwlw5 wl5_mid 0 pulse(0 {vdd} 51n 100p 100p 4n 320n 2)
vwlr5 wl5_src wl5_mid pulse(0 {vdd} 211n 100p 100p {t_open} 320n 2)
vwlw6 wl6_mid 0 pulse(0 {vdd} 61n 100p 100p 4n 320n 2)
vwlr6 wl6_src wl6_mid pulse(0 {vdd} 221n 100p 100p {t_open} 320n 2)
vwlw7 wl7_mid 0 pulse(0 {vdd} 71n 100p 100p 4n 320n 2)
vwlr7 wl7_src wl7_mid pulse(0 {vdd} 231n 100p 100p {t_open} 320n 2)
vwlw8 wl8_mid 0 pulse(0 {vdd} 81n 100p 100p 4n 320n 2)
vwlr8 wl8_src wl8_mid pulse(0 {vdd} 241n 100p 100p {t_open} 320n 2)
vwlw9 wl9_mid 0 pulse(0 {vdd} 91n 100p 100p 4n 320n 2)
vwlr9 wl9_src wl9_mid pulse(0 {vdd} 251n 100p 100p {t_open} 320n 2)
vwlw10 wl10_mid 0 pulse(0 {vdd} 101n 100p 100p 4n 320n 2)
vwlr10 wl10_src wl10_mid pulse(0 {vdd} 261n 100p 100p {t_open} 320n 2)
vwlw11 wl11_mid 0 pulse(0 {vdd} 111n 100p 100p 4n 320n 2)
vwlr11 wl11_src wl11_mid pulse(0 {vdd} 271n 100p 100p {t_open} 320n 2)
vwlw12 wl12_mid 0 pulse(0 {vdd} 121n 100p 100p 4n 320n 2)
vwlr12 wl12_src wl12_mid pulse(0 {vdd} 281n 100p 100p {t_open} 320n 2)
vwlw13 wl13_mid 0 pulse(0 {vdd} 131n 100p 100p 4n 320n 2)
vwlr13 wl13_src wl13_mid pulse(0 {vdd} 291n 100p 100p {t_open} 320n 2)
vwlw14 wl14_mid 0 pulse(0 {vdd} 141n 100p 100p 4n 320n 2)
vwlr14 wl14_src wl14_mid pulse(0 {vdd} 301n 100p 100p {t_open} 320n 2)
vwlw15 wl15_mid 0 pulse(0 {vdd} 151n 100p 100p 4n 320n 2)
vwlr15 wl15_src wl15_mid pulse(0 {vdd} 311n 100p 100p {t_open} 320n 2)

xbpch pch_n pch_n_src vbench 0 sg13g2_buf_2
xbwen wen wen_src vbench 0 sg13g2_buf_2
xbdin din din_src vbench 0 sg13g2_buf_2
xbsae sae sae_src vbench 0 sg13g2_buf_2
xbwl0 wl0 wl0_src vbench 0 sg13g2_buf_2
xbwl1 wl1 wl1_src vbench 0 sg13g2_buf_2
xbwl2 wl2 wl2_src vbench 0 sg13g2_buf_2
xbwl3 wl3 wl3_src vbench 0 sg13g2_buf_2
xbwl4 wl4 wl4_src vbench 0 sg13g2_buf_2
xbwl5 wl5 wl5_src vbench 0 sg13g2_buf_2
xbwl6 wl6 wl6_src vbench 0 sg13g2_buf_2
xbwl7 wl7 wl7_src vbench 0 sg13g2_buf_2
xbwl8 wl8 wl8_src vbench 0 sg13g2_buf_2
xbwl9 wl9 wl9_src vbench 0 sg13g2_buf_2
xbwl10 wl10 wl10_src vbench 0 sg13g2_buf_2
xbwl11 wl11 wl11_src vbench 0 sg13g2_buf_2
xbwl12 wl12 wl12_src vbench 0 sg13g2_buf_2
xbwl13 wl13 wl13_src vbench 0 sg13g2_buf_2
xbwl14 wl14 wl14_src vbench 0 sg13g2_buf_2
xbwl15 wl15 wl15_src vbench 0 sg13g2_buf_2

* every cell starts from the inverse of its first write
.ic v(xcol.xcell0_q)={vdd} v(xcol.xcell0_qb)=0
+ v(xcol.xcell1_q)=0 v(xcol.xcell1_qb)={vdd}
+ v(xcol.xcell2_q)={vdd} v(xcol.xcell2_qb)=0
+ v(xcol.xcell3_q)=0 v(xcol.xcell3_qb)={vdd}
+ v(xcol.xcell4_q)={vdd} v(xcol.xcell4_qb)=0
+ v(xcol.xcell5_q)=0 v(xcol.xcell5_qb)={vdd}
+ v(xcol.xcell6_q)={vdd} v(xcol.xcell6_qb)=0
+ v(xcol.xcell7_q)=0 v(xcol.xcell7_qb)={vdd}
+ v(xcol.xcell8_q)={vdd} v(xcol.xcell8_qb)=0
+ v(xcol.xcell9_q)=0 v(xcol.xcell9_qb)={vdd}
+ v(xcol.xcell10_q)={vdd} v(xcol.xcell10_qb)=0
+ v(xcol.xcell11_q)=0 v(xcol.xcell11_qb)={vdd}
+ v(xcol.xcell12_q)={vdd} v(xcol.xcell12_qb)=0
+ v(xcol.xcell13_q)=0 v(xcol.xcell13_qb)={vdd}
+ v(xcol.xcell14_q)={vdd} v(xcol.xcell14_qb)=0
+ v(xcol.xcell15_q)=0 v(xcol.xcell15_qb)={vdd}

.control
save v(sa_q) v(sa_qb) v(xcol.bl) v(xcol.blb)
tran 20p 640n
let errors = 0
let reads = 0
let split_min = 10
let row = 0
while row lt 16
  let pass = 0
  while pass lt 2
    * cell r holds r mod 2 in the first read pass and its inverse in the second
    let expect = row % 2
    if pass = 1
      let expect = 1 - expect
    end
    let start = (16 + 32 * pass + row) * 10e-9 + 1e-9
    * split at the sae edge, outputs just before sae falls
    let t_sae = start + open + 0.15e-9
    let t_end = t_sae + 2.4e-9
    let near_sae = (time gt t_sae - 50e-12) * (time lt t_sae + 50e-12)
    let near_end = (time gt t_end - 50e-12) * (time lt t_end + 50e-12)
    let bl_at = mean(near_sae * v(xcol.bl)) / mean(near_sae)
    let blb_at = mean(near_sae * v(xcol.blb)) / mean(near_sae)
    let q_at = mean(near_end * v(sa_q)) / mean(near_end)
    let qb_at = mean(near_end * v(sa_qb)) / mean(near_end)
    let split = abs(bl_at - blb_at)
    if split lt split_min
      let split_min = split
    end
    * a read counts when the expected high output leads by a quarter of the supply
    let margin = q_at - qb_at
    if expect = 0
      let margin = qb_at - q_at
    end
    if margin lt supply / 4
      let errors = errors + 1
    end
    let reads = reads + 1
    let pass = pass + 1
  end
  let row = row + 1
end
let split_mv = 1000 * split_min
echo "bit_errors = $&errors"
echo "bits_read = $&reads"
echo "split_min_mv = $&split_mv"
.endc
.end
