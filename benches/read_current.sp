bit cell read current against the access device's width and length
.param vdd=1.2
.param width_nm=300 length_nm=130

* read: access device and the pull-down of the low node, bitline, wordline and high node at vdd
xaccess bl wl q vss sg13_lv_nmos w={width_nm*1n} l={length_nm*1n} ng=1 m=1
xpulldown q high vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
vbl bl 0 {vdd}
vwl wl 0 {vdd}
vhigh high 0 {vdd}
vvss vss 0 0

* standby: the same pair with its wordline at vss
xaccess_off bl_off vss q_off vss sg13_lv_nmos w={width_nm*1n} l={length_nm*1n} ng=1 m=1
xpulldown_off q_off high vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
vbl_off bl_off 0 {vdd}

.control
foreach width 150 200 300
  foreach length 130 180 250 300 350 400
    alterparam width_nm = $width
    alterparam length_nm = $length
    reset
    op
    let current = -1e6 * i(vbl)
    let leakage = -1e9 * i(vbl_off)
    echo "i_w{$width}_l{$length}_ua = $&current"
    echo "ioff_w{$width}_l{$length}_na = $&leakage"
  end
end
.endc
.end
