annlock bias: vbp settling after en

* SUPPLIES
vdd_bias vdd_bias 0 {vdd}
vdd_arr vdd_arr 0 {vdd}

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
save vbp en vdd_bias i(vdd_bias)

* EN RISES AT 0.2 US
let pe = vector(6)
let pe[0] = 0
let pe[1] = 0
let pe[2] = 200n
let pe[3] = 0
let pe[4] = 230n
let pe[5] = vsup
alter @ven[pwl] = pe
tran 1n 2u 0 2n
meas tran ibias avg i(vdd_bias) from=1.6u to=2u
let pbias = -ibias*vsup*1e3
echo "bias_power_mw = $&pbias"
wrdata bias_en.txt v(vbp) v(en) v(vdd_bias)
.endc

.end
