annlock coarse carry 127 to 128 in a running oscillator

* SUPPLIES
* Each array has its own supply and ground, so at a DC point the current it sends into vr is
* -i(vdd_x) - i(vss_x).
vdd_osc vdd_osc 0 {vdd}
vdd_aux vdd_aux 0 {vdd}
vdd_load vdd_load 0 {vdd}
vdd_coarse vdd_coarse 0 {vdd}
vss_coarse vss_coarse 0 0
vdd_fine vdd_fine 0 {vdd}
vss_fine vss_fine 0 0

* OSCILLATOR CORE AND BIAS
xbias en vbp vdd_aux 0 bias
xcoarse coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 vbp vr vdd_coarse vss_coarse osc_coarse
xfine fine_t14 fine_t13 fine_t12 fine_t11 fine_t10 fine_t9 fine_t8 fine_t7 fine_t6 fine_t5 fine_t4 fine_t3 fine_t2 fine_t1 fine_t0 fine_b1 fine_b0 vbp vr vdd_fine vss_fine osc_fine
xring vr ck_dco vdd_osc 0 osc_ring

* CK_DCO LOAD
* As in osc_range: out_buf and div8 whole, div_fb and pd cut to their clock input inverters
* with the gates and wire behind each as a capacitor.
xdiv8 ck_dco dsp_ck vdd_load 0 div8
xout_buf ck_dco clk_out vdd_load 0 out_buf
cspine clk_out 0 1p
xfb_p fb_ckb ck_dco vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb_n fb_ckb ck_dco 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cfb_ckb fb_ckb 0 20f  $ div_fb: 10 um of gate on ckb and its 2 fF wire
xpd_p pd_ckb ck_dco vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpd_n pd_ckb ck_dco 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
cpd_ckb pd_ckb 0 6f  $ pd: the 2.8 um inverter that clocks its flops and 1 fF of wire
cwire ck_dco 0 8.5f  $ wire to the four inputs, pd's 0.5 fF included

* CODE INPUTS
* Every code pin comes from the logic's code register through a kit buffer, and every bit that
* changes does so at the same instant.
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

.ic v(xring.n1)=0

.control
set num_threads=1
option klu
let vsup = @vdd_osc[dc]
let trise = 30p
set inputs = ( coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine_t14 fine_t13 fine_t12 fine_t11 fine_t10 fine_t9 fine_t8 fine_t7 fine_t6 fine_t5 fine_t4 fine_t3 fine_t2 fine_t1 fine_t0 fine_b1 fine_b0 en )
set bits = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 )
let weight = vector(9)
let weight[0] = 1
let k = 1
while k < 9
  let weight[k] = 2*weight[k-1]
  let k = k + 1
end

* CODES AND TIMES
* Drift tracking steps up once I has stayed above 55, so the step up starts from fine 56. The
* step back down follows 35 ns later, at another phase of the ring. vbp settles from the
* operating point within 25 ns. The post script fits the edges from 20 ns before each step
* and from 20 to 35 ns after it.
let coarse_from = 127
let fine_from = 56
let tup = 45n
let tdown = 80n
let tstop = 116n
let rc = 0

foreach phase 1 2

  * DC points (127, 56) and (128, 24), then the steps between (127, 56) and (128, 56 - R_c)
  let cc = vector(2)*0 + coarse_from
  let cc[1] = coarse_from + 1
  let ff = vector(2)*0 + fine_from
  if $phase = 1
    let ff[1] = fine_from - 32
  else
    let ff[1] = fine_from - rc
  end

  * LEVEL OF EVERY INPUT
  foreach b $bits
    let ib = $b
    if ib <= 8
      let lev = floor(cc/weight[8-ib]) - 2*floor(cc/weight[9-ib])
    end
    if ib > 8 and ib <= 23
      let lev = floor(ff/4) ge (24 - ib)
    end
    if ib = 24
      let lev = floor(ff/2) - 2*floor(ff/4)
    end
    if ib = 25
      let lev = ff - 2*floor(ff/2)
    end
    if ib = 26
      let lev = cc*0 + 1
    end
    let level$b = lev
  end

  if $phase = 1

    * R_C FROM THE CARRY AT DC
    * As in the carry bench, the ring is stopped at the operating point and holds vr above its
    * running level, which shifts every branch alike. R_c is the coarse step over the current of
    * one fine code, rounded to whole codes as the logic applies it.
    let icoarse = vector(2)
    let ifine = vector(2)
    let j = 0
    while j < 2
      foreach b $bits
        let lev = level$b
        let pv = vector(4)
        let pv[1] = lev[j]*vsup
        let pv[2] = 1
        let pv[3] = lev[j]*vsup
        alter @v$inputs[$b][pwl] = pv
      end
      op
      let icoarse[j] = -(i(vdd_coarse) + i(vss_coarse))
      let ifine[j] = -(i(vdd_fine) + i(vss_fine))
      set point = $curplot
      setplot const
      destroy $point
      let j = j + 1
    end
    let carry_fine = 32*(icoarse[1] - icoarse[0])/(ifine[0] - ifine[1])
    let rc = floor(carry_fine + 0.5)
    echo "carry_128_fine_codes = $&carry_fine"
    echo "rc_codes = $&rc"
    if rc < 16 or rc > 48
      echo "error: R_c of $&rc codes is outside 16 to 48"
      quit 1
    end
  end

  if $phase = 2

    * PWL FOR EVERY INPUT
    foreach b $bits
      let lev = level$b
      let pv = vector(10)
      let pv[1] = lev[0]*vsup
      let pv[2] = tup - trise/2
      let pv[3] = lev[0]*vsup
      let pv[4] = tup + trise/2
      let pv[5] = lev[1]*vsup
      let pv[6] = tdown - trise/2
      let pv[7] = lev[1]*vsup
      let pv[8] = tdown + trise/2
      let pv[9] = lev[0]*vsup
      alter @v$inputs[$b][pwl] = pv
    end

    * TRANSIENT
    * 12.5 ps steps leave the fitted edges within 0.1 ps rms of their lines. At 25 ps the
    * residual was 0.5 ps and the hit read 2 ps high at ff.
    let tmax = 12.5p
    save vdd_osc ck_dco xcoarse.gon0 xcoarse.gon7 xcoarse.gdump0 xcoarse.gdump7
    tran $&tmax $&tstop 0 $&tmax
    wrdata osc_carry_hit.dat v(vdd_osc) v(ck_dco) v(xcoarse.gon0) v(xcoarse.gon7) v(xcoarse.gdump0) v(xcoarse.gdump7)

    * TABLE FOR THE POST SCRIPT
    setplot new
    let code_time = vector(3)
    let code_time[1] = tup
    let code_time[2] = tdown
    let code_coarse = vector(3)*0 + coarse_from
    let code_coarse[1] = cc[1]
    let code_fine = vector(3)*0 + fine_from
    let code_fine[1] = ff[1]
    wrdata osc_carry_hit_codes.dat code_time code_coarse code_fine
  end
end
rusage time
.endc

.end
