annlock coarse carry steps with mismatch

* SUPPLIES
* The coarse array has its own supply and ground, so at a DC point the current it sends into vr
* is -i(vdd_coarse) - i(vss_coarse).
vdd_osc vdd_osc 0 {vdd}
vdd_aux vdd_aux 0 {vdd}
vdd_coarse vdd_coarse 0 {vdd}
vss_coarse vss_coarse 0 0

* OSCILLATOR CORE AND BIAS
* vr is left to the stopped ring, which holds it at 1.0 to 1.2 V, above its running level. The
* branches are long-channel degenerated sources, so that shifts every branch alike.
xbias en vbp vdd_aux 0 bias
xcoarse coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 vbp vr vdd_coarse vss_coarse osc_coarse
xfine fine_t14 fine_t13 fine_t12 fine_t11 fine_t10 fine_t9 fine_t8 fine_t7 fine_t6 fine_t5 fine_t4 fine_t3 fine_t2 fine_t1 fine_t0 fine_b1 fine_b0 vbp vr vdd_osc 0 osc_fine
xring vr ck_dco vdd_osc 0 osc_ring

* CODE INPUTS
vcoarse7 p_coarse7 0 pwl(0 0 1 0)
xb_coarse7 p_coarse7 0 0 vdd_aux vdd_aux coarse7 sky130_fd_sc_hd__buf_2
vcoarse6 p_coarse6 0 pwl(0 0 1 0)
xb_coarse6 p_coarse6 0 0 vdd_aux vdd_aux coarse6 sky130_fd_sc_hd__buf_2
vcoarse5 p_coarse5 0 pwl(0 0 1 0)
xb_coarse5 p_coarse5 0 0 vdd_aux vdd_aux coarse5 sky130_fd_sc_hd__buf_2
vcoarse4 p_coarse4 0 pwl(0 0 1 0)
xb_coarse4 p_coarse4 0 0 vdd_aux vdd_aux coarse4 sky130_fd_sc_hd__buf_2
vcoarse3 p_coarse3 0 pwl(0 0 1 0)
xb_coarse3 p_coarse3 0 0 vdd_aux vdd_aux coarse3 sky130_fd_sc_hd__buf_2
vcoarse2 p_coarse2 0 pwl(0 0 1 0)
xb_coarse2 p_coarse2 0 0 vdd_aux vdd_aux coarse2 sky130_fd_sc_hd__buf_2
vcoarse1 p_coarse1 0 pwl(0 0 1 0)
xb_coarse1 p_coarse1 0 0 vdd_aux vdd_aux coarse1 sky130_fd_sc_hd__buf_2
vcoarse0 p_coarse0 0 pwl(0 0 1 0)
xb_coarse0 p_coarse0 0 0 vdd_aux vdd_aux coarse0 sky130_fd_sc_hd__buf_2
vfine_t14 p_fine_t14 0 pwl(0 0 1 0)
xb_fine_t14 p_fine_t14 0 0 vdd_aux vdd_aux fine_t14 sky130_fd_sc_hd__buf_2
vfine_t13 p_fine_t13 0 pwl(0 0 1 0)
xb_fine_t13 p_fine_t13 0 0 vdd_aux vdd_aux fine_t13 sky130_fd_sc_hd__buf_2
vfine_t12 p_fine_t12 0 pwl(0 0 1 0)
xb_fine_t12 p_fine_t12 0 0 vdd_aux vdd_aux fine_t12 sky130_fd_sc_hd__buf_2
vfine_t11 p_fine_t11 0 pwl(0 0 1 0)
xb_fine_t11 p_fine_t11 0 0 vdd_aux vdd_aux fine_t11 sky130_fd_sc_hd__buf_2
vfine_t10 p_fine_t10 0 pwl(0 0 1 0)
xb_fine_t10 p_fine_t10 0 0 vdd_aux vdd_aux fine_t10 sky130_fd_sc_hd__buf_2
vfine_t9 p_fine_t9 0 pwl(0 0 1 0)
xb_fine_t9 p_fine_t9 0 0 vdd_aux vdd_aux fine_t9 sky130_fd_sc_hd__buf_2
vfine_t8 p_fine_t8 0 pwl(0 0 1 0)
xb_fine_t8 p_fine_t8 0 0 vdd_aux vdd_aux fine_t8 sky130_fd_sc_hd__buf_2
vfine_t7 p_fine_t7 0 pwl(0 0 1 0)
xb_fine_t7 p_fine_t7 0 0 vdd_aux vdd_aux fine_t7 sky130_fd_sc_hd__buf_2
vfine_t6 p_fine_t6 0 pwl(0 0 1 0)
xb_fine_t6 p_fine_t6 0 0 vdd_aux vdd_aux fine_t6 sky130_fd_sc_hd__buf_2
vfine_t5 p_fine_t5 0 pwl(0 0 1 0)
xb_fine_t5 p_fine_t5 0 0 vdd_aux vdd_aux fine_t5 sky130_fd_sc_hd__buf_2
vfine_t4 p_fine_t4 0 pwl(0 0 1 0)
xb_fine_t4 p_fine_t4 0 0 vdd_aux vdd_aux fine_t4 sky130_fd_sc_hd__buf_2
vfine_t3 p_fine_t3 0 pwl(0 0 1 0)
xb_fine_t3 p_fine_t3 0 0 vdd_aux vdd_aux fine_t3 sky130_fd_sc_hd__buf_2
vfine_t2 p_fine_t2 0 pwl(0 0 1 0)
xb_fine_t2 p_fine_t2 0 0 vdd_aux vdd_aux fine_t2 sky130_fd_sc_hd__buf_2
vfine_t1 p_fine_t1 0 pwl(0 0 1 0)
xb_fine_t1 p_fine_t1 0 0 vdd_aux vdd_aux fine_t1 sky130_fd_sc_hd__buf_2
vfine_t0 p_fine_t0 0 pwl(0 0 1 0)
xb_fine_t0 p_fine_t0 0 0 vdd_aux vdd_aux fine_t0 sky130_fd_sc_hd__buf_2
vfine_b1 p_fine_b1 0 pwl(0 0 1 0)
xb_fine_b1 p_fine_b1 0 0 vdd_aux vdd_aux fine_b1 sky130_fd_sc_hd__buf_2
vfine_b0 p_fine_b0 0 pwl(0 0 1 0)
xb_fine_b0 p_fine_b0 0 0 vdd_aux vdd_aux fine_b0 sky130_fd_sc_hd__buf_2
ven p_en 0 pwl(0 0 1 0)
xb_en p_en 0 0 vdd_aux vdd_aux en sky130_fd_sc_hd__buf_2

.control
set num_threads=1
option klu
let vsup = @vdd_osc[dc]
set inputs = ( coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine_t14 fine_t13 fine_t12 fine_t11 fine_t10 fine_t9 fine_t8 fine_t7 fine_t6 fine_t5 fine_t4 fine_t3 fine_t2 fine_t1 fine_t0 fine_b1 fine_b0 en )
set bits = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 )
save vr i(vdd_coarse) i(vss_coarse)
let weight = vector(9)
let weight[0] = 1
let k = 1
while k < 9
  let weight[k] = 2*weight[k-1]
  let k = k + 1
end

* CODES
* both sides of the 63/64 and 127/128 carries and both ends, at fine 32
compose codes values 0 63 64 127 128 255
let ncode = length(codes)
let coarse_current = vector(ncode)
let vr_point = vector(ncode)

* DC POINTS
let j = 0
while j < ncode
  let cc = codes[j]
  foreach b $bits
    let ib = $b
    if ib <= 8
      let lev = floor(cc/weight[8-ib]) - 2*floor(cc/weight[9-ib])
    end
    if ib > 8
      let lev = (ib ge 16)*(ib le 23)
    end
    if ib = 26
      let lev = 1
    end
    let pv = vector(4)
    let pv[1] = lev*vsup
    let pv[2] = 1
    let pv[3] = lev*vsup
    alter @v$inputs[$b][pwl] = pv
  end
  op
  let coarse_current[j] = -(i(vdd_coarse) + i(vss_coarse))
  let vr_point[j] = v(vr)
  set point = $curplot
  setplot const
  destroy $point
  let j = j + 1
end

* TABLE FOR THE POST SCRIPT
setplot new
let carry_code = vector(ncode)
let carry_current_ua = vector(ncode)
let carry_vr_v = vector(ncode)
let j = 0
while j < ncode
  let carry_code[j] = codes[j]
  let carry_current_ua[j] = coarse_current[j]*1e6
  let carry_vr_v[j] = vr_point[j]
  let j = j + 1
end
wrdata osc_carry.dat carry_code carry_current_ua carry_vr_v
echo "carry codes" $&carry_code
echo "carry currents, uA" $&carry_current_ua
rusage time
.endc

.end
