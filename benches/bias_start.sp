annlock bias: start-up from a supply ramp

* SUPPLIES
* Both supplies are PWL sources, so that the transient can ramp them from zero.
vdd_bias vdd_bias 0 pwl(0 {vdd} 1 {vdd})
vdd_arr vdd_arr 0 pwl(0 {vdd} 1 {vdd})

* BIAS WITH THE ARRAYS AS ITS LOAD
xbias en vbp vdd_bias 0 bias
xcoarse code_hi code_lo code_lo code_lo code_lo code_lo code_lo code_lo vbp vr vdd_arr 0 osc_coarse
xfine code_hi code_hi code_hi code_hi code_hi code_hi code_hi code_hi code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_lo vbp vr vdd_arr 0 osc_fine
* held code (128, 32) from rail-level logic outputs
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0

* RING
* The ring sets vr from the array current and couples its swing back onto vbp through the
* array devices. ck_dco carries the measured clock input capacitance of pd, div8, div_fb and
* out_buf (2.9, 1.6, 2.9 and 4.2 fF) and 8 fF of wire, since those blocks do not reach vbp.
xring vr ck_dco vdd_arr 0 osc_ring
cck ck_dco 0 20f

* ENABLE
ven p_en 0 pwl(0 0 1 0)
xb_en p_en 0 0 vdd_bias vdd_bias en sky130_fd_sc_hd__buf_2

.control
set num_threads=1
option klu
let vsup = @vcode_hi[dc]
save vbp vdd_bias

* SUPPLY RAMPS FROM ZERO IN 0.1 US WITH EN HIGH
let ps = vector(6)
let ps[0] = 0
let ps[1] = 0
let ps[2] = 100n
let ps[3] = 0
let ps[4] = 200n
let ps[5] = vsup
alter @vdd_bias[pwl] = ps
alter @vdd_arr[pwl] = ps
alter @ven[pwl] = ps
tran 1n 1.2u 0 2n uic
wrdata bias_supply.txt v(vbp) v(vdd_bias)
.endc

.end
