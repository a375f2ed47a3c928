Korvel sense amplifier input offset, one mismatch sample

.param bl_final = {vdd} blb_final = {vdd}

vdd vdd 0 {vdd}

* bitlines, each driven through about 10 kohm into 20 ff
vbl bl_source 0 pwl(0 {vdd} 0.3n {vdd} 0.4n {bl_final})
vblb blb_source 0 pwl(0 {vdd} 0.3n {vdd} 0.4n {blb_final})
xrbl bl_source bl 0 rhigh w=0.5u l=3.7u
xrblb blb_source blb 0 rhigh w=0.5u l=3.7u
xcbl bl 0 cparasitic c=20f
xcblb blb 0 cparasitic c=20f

* sae and rst through kit buffers
vsae sae_source 0 pwl(0 0 1.5n 0 1.6n {vdd})
xsaebuf sae sae_source vdd 0 sg13g2_buf_2
vrst rst_source 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
xrstbuf rst rst_source vdd 0 sg13g2_buf_2

xdut bl blb sae tail_en sa_q sa_qb vdd 0 sense_amp
xlatch sa_q sa_qb sae rst dout ready tail_en vdd 0 output_latch
xflop flop_q flop_qn 0 dout vdd vdd 0 sg13g2_dfrbp_1
xcdout dout 0 cparasitic c=10f

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* bisection on bl minus blb, the higher input held at vdd; 11 halvings of 128 mV resolve 0.0625 mV
let low = -0.064
let high = 0.064
repeat 11
  let middle = (low + high) / 2
  let bl_value = $supply - (abs(middle) - middle) / 2
  let blb_value = $supply - (abs(middle) + middle) / 2
  set bl_value = "$&bl_value"
  set blb_value = "$&blb_value"
  set low_value = "$&low"
  set high_value = "$&high"
  set middle_value = "$&middle"
  alterparam bl_final = $bl_value
  alterparam blb_final = $blb_value
  reset
  save v(sa_q) v(sa_qb)
  tran 5p 6n
  let difference = v(sa_q) - v(sa_qb)
  meas tran decided find difference at=5.9n
  if decided gt 0
    let high = $middle_value
    let low = $low_value
  else
    let low = $middle_value
    let high = $high_value
  end
end

let offset_mv = 1e3 * (low + high) / 2
print offset_mv
.endc
.end
