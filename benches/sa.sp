Korvel sense amplifier: headroom, steering and common-mode rejection

.param vcm = {vdd}
.param bl1 = {vdd} blb1 = {vdd} bl2 = {vdd} blb2 = {vdd}
.param sae_width = 5n

* pair gm mismatch, one sigma at tt: threshold sqrt(2) x 3.9 mV um / sqrt(0.6 um2) = 7.1 mV
* over 2 I_D/gm = 101 mV, with current factor sqrt(2) x 0.5% um / sqrt(0.6 um2) = 0.9% in quadrature
.param gm_mismatch = 0.071
.csparam gm_mismatch = {gm_mismatch}

vdd vdd 0 {vdd}
vsa vdd_sa 0 {vdd}
vlatch vdd_latch 0 {vdd}

* bitlines, each driven through about 10 kohm into 20 ff
vbl bl_source 0 dc {vcm} pwl(0 {vdd} 0.5n {vdd} 0.6n {bl1} 7.5n {bl1} 7.6n {vdd} 8n {vdd} 8.1n {bl2})
vblb blb_source 0 dc {vcm} pwl(0 {vdd} 0.5n {vdd} 0.6n {blb1} 7.5n {blb1} 7.6n {vdd} 8n {vdd} 8.1n {blb2})
xrbl bl_source bl 0 rhigh w=0.5u l=3.7u
xrblb blb_source blb 0 rhigh w=0.5u l=3.7u
xcbl bl 0 cparasitic c=20f
xcblb blb 0 cparasitic c=20f

* sae and rst through kit buffers
vsae sae_source 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd} '2.1n+sae_width' {vdd} '2.2n+sae_width' 0 9.5n 0 9.6n {vdd} '9.6n+sae_width' {vdd} '9.7n+sae_width' 0)
xsaebuf sae sae_source vdd 0 sg13g2_buf_2
vrst rst_source 0 dc 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
xrstbuf rst rst_source vdd 0 sg13g2_buf_2

* sense amplifier and latch, each on its own supply for the read energy
xdut bl blb sae tail_en sa_q sa_qb vdd_sa 0 sense_amp
xlatch sa_q sa_qb sae rst dout ready tail_en vdd_latch 0 output_latch

* balance point on a copy with its tail held on, because a latch at balance leaves tail_en undefined;
* it sits on the bitline sources, so it neither loads nor kicks back on the dut's bitlines
xbalance bl_source blb_source vdd vdd balance_q balance_qb vdd 0 sense_amp

* dout load: flip-flop d input and 10 ff of wire
xflop flop_q flop_qn 0 dout vdd vdd 0 sg13g2_dfrbp_1
xcdout dout 0 cparasitic c=10f

.control
set num_threads=1
save v(vdd) v(balance_q) v(balance_qb)

* balance with sae high and both inputs at vdd, the least headroom of any read
op
let supply = v(vdd)
set supply = "$&supply"
let i_ss = @n.xbalance.xm5.nsg13_lv_nmos[ids]
let i_pair = @n.xbalance.xm1.nsg13_lv_nmos[ids]
let gm_n = @n.xbalance.xm1.nsg13_lv_nmos[gm]
let kwl = gm_n^2 / (2 * i_pair)
let split = 1.5 * sqrt(2 * i_ss / kwl)
set split = "$&split"
let i_ss_ua = 1e6 * i_ss
let vov_pair_mv = 2e3 * i_pair / gm_n
let gm_ratio = @n.xbalance.xm4.nsg13_lv_pmos[gm] / gm_n
let r_ss_kohm = 1e-3 / @n.xbalance.xm5.nsg13_lv_nmos[gds]
let vgs_p = $supply - v(balance_q)
let vth_n_mv = 1e3 * @n.xbalance.xm1.nsg13_lv_nmos[vth]
let vgs_p_mv = 1e3 * vgs_p
let headroom_mv = 1e3 * ($supply - vgs_p + @n.xbalance.xm1.nsg13_lv_nmos[vth] - $supply)
let loop_gain = @n.xbalance.xm4.nsg13_lv_pmos[gm] / (@n.xbalance.xm4.nsg13_lv_pmos[gds] + @n.xbalance.xm1.nsg13_lv_nmos[gds])
let split_mv = 1e3 * $split
let input_high_v = $supply
let input_low_v = $supply - $split
let inputs_in_rails = (input_low_v gt 0) and (input_high_v le $supply)
let cmrr_hand_db = 20 * log10((2 * gm_n * 1e3 * r_ss_kohm + 1) / gm_mismatch)
print i_ss_ua vov_pair_mv gm_ratio r_ss_kohm vth_n_mv vgs_p_mv headroom_mv loop_gain split_mv input_high_v input_low_v inputs_in_rails cmrr_hand_db

* pair mismatch through the kit's current factor, split evenly and scaled once so that
* gm2 - gm1 at the mismatched balance point is gm_mismatch of their mean
let factor_1 = @n.xbalance.xm1.nsg13_lv_nmos[factuo]
let factor_2 = @n.xbalance.xm2.nsg13_lv_nmos[factuo]
set factor_1 = "$&factor_1"
set factor_2 = "$&factor_2"
alter @n.xbalance.xm1.nsg13_lv_nmos[factuo] = $factor_1 * (1 - gm_mismatch / 2)
alter @n.xbalance.xm2.nsg13_lv_nmos[factuo] = $factor_2 * (1 + gm_mismatch / 2)
op
let gm_1 = @n.xbalance.xm1.nsg13_lv_nmos[gm]
let gm_2 = @n.xbalance.xm2.nsg13_lv_nmos[gm]
let factor_split = gm_mismatch^2 * (gm_1 + gm_2) / (2 * (gm_2 - gm_1))
let weak_factor = $factor_1 * (1 - factor_split / 2)
let strong_factor = $factor_2 * (1 + factor_split / 2)
set weak_factor = "$&weak_factor"
set strong_factor = "$&strong_factor"

* small-signal at the same balance point, common mode then differential; the point is unstable,
* so each gain alone only says how it moves, but both share the load and their ratio is the pair's
alter @n.xbalance.xm1.nsg13_lv_nmos[factuo] = $weak_factor
alter @n.xbalance.xm2.nsg13_lv_nmos[factuo] = $strong_factor
alter @vbl[acmag] = 1
alter @vblb[acmag] = 1
ac lin 1 1k 1k
let a_cm_dm = mag(v(balance_q) - v(balance_qb))
set a_cm_dm = "$&a_cm_dm"
alter @vblb[acphase] = 180
ac lin 1 1k 1k
let a_dm_ss = real(v(balance_q) - v(balance_qb)) / 2
let cmrr_ss_db = 20 * log10(abs(a_dm_ss) / $a_cm_dm)
print a_dm_ss cmrr_ss_db

* steering: read with bl high, then with blb high
let low = $supply - $split
set low = "$&low"
alterparam bl1 = $supply
alterparam blb1 = $low
alterparam bl2 = $low
alterparam blb2 = $supply
reset
save v(sa_q) v(sa_qb) v(dout) v(ready) v(sae) v(tail_en) v(xlatch.state) v(xlatch.state_n) @n.xdut.xm1.nsg13_lv_nmos[ids] @n.xdut.xm2.nsg13_lv_nmos[ids]
tran 5p 15.5n
let i1 = "@n.xdut.xm1.nsg13_lv_nmos[ids]"
let i2 = "@n.xdut.xm2.nsg13_lv_nmos[ids]"
let threshold = 0.9 * $supply
let half = 0.5 * $supply
meas tran sae_first when v(sae) = half rise=1
meas tran t_first when v(sa_qb) = threshold fall=1
meas tran i1_first find i1 at=$&t_first
meas tran i2_first find i2 at=$&t_first
meas tran t_second when v(sa_q) = threshold fall=1 td=9n
meas tran i1_second find i1 at=$&t_second
meas tran i2_second find i2 at=$&t_second
let steer_pct = 100 * min(i1_first / (i1_first + i2_first), i2_second / (i1_second + i2_second))
let window = t_first - sae_first
set window = "$&window"

* decisions, held after sae falls, and ready only once the latch state has switched
meas tran dout_first find v(dout) at=9.5n
meas tran dout_second find v(dout) at=15.5n
let decision_errors = (dout_first lt half) + (dout_second gt half)
meas tran dout_rise when v(dout) = half rise=1
meas tran state_rise when v(xlatch.state) = half rise=1
meas tran ready_first when v(ready) = half rise=1
meas tran state_fall when v(xlatch.state_n) = half rise=1 td=9n
meas tran ready_second when v(ready) = half rise=1 td=9n
let split_sae_to_dout_ns = 1e9 * (dout_rise - sae_first)
let ready_margin_ps = 1e12 * min(ready_first - state_rise, ready_second - state_fall)
print steer_pct decision_errors split_sae_to_dout_ns ready_margin_ps

* fall of the falling output when its own latch cuts the tail
meas tran cut_first when v(tail_en) = half fall=1
meas tran cut_second when v(tail_en) = half fall=1 td=9n
meas tran qb_at_cut find v(sa_qb) at=$&cut_first
meas tran q_at_cut find v(sa_q) at=$&cut_second
let fall_at_cut_mv = 1e3 * ($supply - min(qb_at_cut, q_at_cut))
meas tran sae_again when v(sae) = half rise=2
let sae_to_cut_ns = 1e9 * max(cut_first - sae_first, cut_second - sae_again)
print fall_at_cut_mv sae_to_cut_ns

* common-mode rejection in the transient, the same imbalance at two common-mode levels with the
* pair mismatched; each level is the first read after the reset, because a read that follows
* another starts with the common source lower and so decides sooner
set imbalance = 0.012
set step = 0.05
let a = $supply - $imbalance
let b = $supply - $step
let c = $supply - $imbalance - $step
set a = "$&a"
set b = "$&b"
set c = "$&c"
alterparam bl1 = $supply
alterparam blb1 = $a
alterparam bl2 = $b
alterparam blb2 = $c
reset
alter @n.xdut.xm1.nsg13_lv_nmos[factuo] = $weak_factor
alter @n.xdut.xm2.nsg13_lv_nmos[factuo] = $strong_factor
save v(sa_q) v(sa_qb) v(sae) v(dout) v(xlatch.clear)
tran 2p 15.5n
let half = 0.5 * $supply
let difference = v(sa_q) - v(sa_qb)
meas tran sae_first when v(sae) = half rise=1
let sense_first = sae_first + $window
meas tran diff_first find difference at=$&sense_first
set diff_first = "$&diff_first"

* small-input read: the losing side of the restoring stage must stay low through the common dip
meas tran high_side_min_v min v(sa_q) from=2n to=7n
meas tran losing_side_max_v max v(xlatch.clear) from=2n to=7n
meas tran dout_small find v(dout) at=14.5n
let small_errors = dout_small lt half
print small_errors

alterparam bl1 = $b
alterparam blb1 = $c
reset
alter @n.xdut.xm1.nsg13_lv_nmos[factuo] = $weak_factor
alter @n.xdut.xm2.nsg13_lv_nmos[factuo] = $strong_factor
save v(sa_q) v(sa_qb) v(sae)
tran 2p 4n
let half = 0.5 * $supply
let difference = v(sa_q) - v(sa_qb)
meas tran sae_low when v(sae) = half rise=1
let sense_low = sae_low + $window
meas tran diff_low find difference at=$&sense_low
let a_dm = $diff_first / $imbalance
let a_cm_dm = (diff_low - $diff_first) / $step
let cmrr_db = 20 * log10(abs(a_dm / a_cm_dm))
print cmrr_db

* full-swing reads as in the macro, bl at vdd and blb near 0.1 v, then the reverse
set bottom = 0.1
alterparam bl1 = $supply
alterparam blb1 = $bottom
alterparam bl2 = $bottom
alterparam blb2 = $supply
alterparam sae_width = 3n
reset
save v(sae) v(dout) v(ready) v(xlatch.state) v(xlatch.state_n)
tran 5p 14n
let half = 0.5 * $supply
meas tran sae_first when v(sae) = half rise=1
meas tran sae_second when v(sae) = half rise=2
meas tran ready_first when v(ready) = half rise=1
meas tran ready_second when v(ready) = half rise=2
meas tran dout_rise when v(dout) = half rise=1
meas tran dout_fall when v(dout) = half fall=1
meas tran state_rise when v(xlatch.state) = half rise=1
meas tran state_fall when v(xlatch.state_n) = half rise=1 td=9n
let ready_rise_ns = 1e9 * (ready_first - sae_first)
let ready_fall_ns = 1e9 * (ready_second - sae_second)
let dout_rise_ns = 1e9 * (dout_rise - sae_first)
let dout_fall_ns = 1e9 * (dout_fall - sae_second)
let sae_to_ready_ns = ready_rise_ns
if ready_fall_ns gt ready_rise_ns
  let sae_to_ready_ns = ready_fall_ns
end
let sae_to_dout_ns = dout_rise_ns
if dout_fall_ns gt dout_rise_ns
  let sae_to_dout_ns = dout_fall_ns
end
let full_ready_margin_ps = 1e12 * min(ready_first - state_rise, ready_second - state_fall)
meas tran full_dout_first find v(dout) at=9.5n
meas tran full_dout_second find v(dout) at=14n
let full_errors = (full_dout_first lt half) + (full_dout_second gt half)
print sae_to_ready_ns sae_to_dout_ns ready_rise_ns ready_fall_ns dout_rise_ns dout_fall_ns full_ready_margin_ps full_errors

* read energy of the amplifier and latch, sae held 0.5 ns past the slower ready as the timing control would,
* with the kickback on the bitline that stays high and the fall at the cut in the same reads
let width = 1e-9 * sae_to_ready_ns + 0.5e-9
set width = "$&width"
alterparam sae_width = $width
reset
save i(vsa) i(vlatch) v(sae) v(tail_en) v(bl) v(blb) v(sa_q) v(sa_qb)
tran 5p 16n
let half = 0.5 * $supply
let stop = 9.7e-9 + $width + 1.5e-9
let idle_start = 9.6e-9 - 1e-9
meas tran sa_charge integ i(vsa) from=9.5e-9 to=$&stop
meas tran sa_idle_charge integ i(vsa) from=$&idle_start to=9.5e-9
meas tran latch_charge integ i(vlatch) from=9.5e-9 to=$&stop
meas tran latch_idle_charge integ i(vlatch) from=$&idle_start to=9.5e-9
let sa_fj = -1e15 * $supply * (sa_charge - sa_idle_charge * (stop - 9.5e-9) / 0.9e-9)
let latch_fj = -1e15 * $supply * (latch_charge - latch_idle_charge * (stop - 9.5e-9) / 0.9e-9)
let decision_fj = sa_fj + latch_fj
let sae_width_ns = 1e9 * $width
print sae_width_ns decision_fj sa_fj latch_fj

meas tran sae_rise_first when v(sae) = half rise=1
meas tran sae_fall_first when v(sae) = half fall=1
meas tran sae_rise_second when v(sae) = half rise=2
meas tran sae_fall_second when v(sae) = half fall=2
meas tran full_cut_first when v(tail_en) = half fall=1
meas tran full_cut_second when v(tail_en) = half fall=2
meas tran full_qb_at_cut find v(sa_qb) at=$&full_cut_first
meas tran full_q_at_cut find v(sa_q) at=$&full_cut_second
let fall_at_cut_full_mv = 1e3 * ($supply - min(full_qb_at_cut, full_q_at_cut))
meas tran bl_at_sae find v(bl) at=$&sae_rise_first
meas tran bl_at_decision find v(bl) at=$&full_cut_first
meas tran bl_at_end find v(bl) at=$&sae_fall_first
meas tran blb_at_sae find v(blb) at=$&sae_rise_second
meas tran blb_at_decision find v(blb) at=$&full_cut_second
meas tran blb_at_end find v(blb) at=$&sae_fall_second
let kickback_bl_decision_mv = 1e3 * (bl_at_sae - bl_at_decision)
let kickback_bl_end_mv = 1e3 * (bl_at_sae - bl_at_end)
let kickback_blb_decision_mv = 1e3 * (blb_at_sae - blb_at_decision)
let kickback_blb_end_mv = 1e3 * (blb_at_sae - blb_at_end)
print fall_at_cut_full_mv kickback_bl_decision_mv kickback_bl_end_mv kickback_blb_decision_mv kickback_blb_end_mv
.endc
.end
