annlock oscillator fine step near 800 MHz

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
* out_buf and div8 are placed whole. div_fb and pd are cut to their clock input inverters, as in
* their netlists, with the gates and wire behind each as a capacitor, because the whole blocks
* triple the run time. The restoring stage isolates the ring from ck_dco, so that cut moves no
* frequency here (codes 48, 112 and 176 at fine 32 agree within 0.001 %, tt).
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

* VR FORCING
* 1 TOhm leaves vr free in the transients. The DC points alter it to 1 mOhm.
rforce vr vforce_n 1e12
vforce vforce_n 0 dc 1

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

.ic v(xring.n1)=0

.control
set num_threads=1
option klu
let vsup = @vdd_osc[dc]
let vth = vsup/2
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
save ck_dco vr i(vdd_osc) i(vdd_coarse) i(vss_coarse) i(vdd_fine) i(vss_fine)

* RESULTS KEPT ACROSS RUNS
let ccentre = 0
let placed = 0
let cband = 0
let fband = 0
let vrband = 0
let band_codes = vector(4)
let band_mhz = vector(4)

foreach run 1 2 3 4 5

  * CODE SEQUENCE AND EXPECTED FREQUENCIES
  let active = 1
  if $run = 1
    * three codes at fine 32 across the range
    let nstep = 3
    let cc = vector(3)*64 + 48
    let ff = cc*0 + 32
    let fexp = 250 + 2.5*cc
  end
  if $run > 1 and $run < 5
    * four codes around the estimate at fine 32
    let active = 1 - placed
    let nstep = 4
    let cc = vector(4) + ccentre - 2
    let ff = cc*0 + 32
    let fexp = cc*0 + 0.97*800
  end
  if $run = 5
    * DC points: the four codes of the band run at fine 32, then every fine code at the band
    let nstep = 68
    let cc = vector(68)*0 + cband
    let ff = vector(68) - 4
    foreach k 0 1 2 3
      let cc[$k] = band_codes[$k]
      let ff[$k] = 32
    end
  end

  if active = 1

    * LEVEL OF EVERY INPUT AT EVERY STEP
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
  end

  if active = 1 and $run < 5

    * HOLD TIMES
    * The placement run counts 3 periods after 0.5, which places 800 MHz within a code. The band
    * run counts 8 after 8. Its readings move by up to 0.06 MHz against 16 periods, under 1 % of
    * the gain that the four codes give. The first code of each run also waits for vbp to settle
    * from the operating point, which is solved with the ring stopped.
    if $run = 1
      set nmeas = 3
      let tdur = 5/(fexp*1e6)
      let tdur[0] = tdur[0] + 10n
    else
      set nmeas = 8
      let tdur = 17.5/(fexp*1e6)
      let tdur[0] = tdur[0] + 30n
    end
    let tstart = vector(nstep)*0
    let j = 1
    while j < nstep
      let tstart[j] = tstart[j-1] + tdur[j-1]
      let j = j + 1
    end
    let tstop = tstart[nstep-1] + tdur[nstep-1]

    * PWL FOR EVERY INPUT
    let npt = 4*nstep - 2
    foreach b $bits
      let lev = level$b
      let pv = vector(npt)
      let pv[0] = 0
      let pv[1] = lev[0]*vsup
      let j = 1
      while j < nstep
        let pv[4*j-2] = tstart[j] - trise/2
        let pv[4*j-1] = lev[j-1]*vsup
        let pv[4*j] = tstart[j] + trise/2
        let pv[4*j+1] = lev[j]*vsup
        let j = j + 1
      end
      alter @v$inputs[$b][pwl] = pv
    end

    * TRANSIENT
    let tmax = 1/(50*1.25e9)
    if $run > 1
      let tmax = 1/(50*850e6)
    end
    tran $&tmax $&tstop 0 $&tmax

    * FREQUENCY AND VR OF EVERY STEP (nmeas periods at the end of each hold)
    let fstep = vector(nstep)*0
    let vstep = vector(nstep)*0
    let tcount = vector(nstep)*0
    let tcount_end = vector(nstep)*0
    let nrise = $nmeas + 1
    let j = 0
    while j < nstep
      let tw = tstart[j] + tdur[j] - ($nmeas + 1.5)/(fexp[j]*1e6)
      * Counting starts from a falling edge, so no rising edge shares a time step with td (meas
      * misplaces a crossing in that step), and the span is one interval, which keeps its digits.
      meas tran tfall when v(ck_dco)=$&vth fall=1 td=$&tw
      meas tran tspan trig v(ck_dco) val=$&vth rise=1 td=$&tfall targ v(ck_dco) val=$&vth rise=$&nrise td=$&tfall
      meas tran tedge when v(ck_dco)=$&vth rise=1 td=$&tfall
      if tedge + tspan > tstart[j] + tdur[j]
        echo "error: fewer than $nmeas periods measured in step $&j of run $run"
        quit 1
      end
      let fstep[j] = $nmeas/tspan/1e6
      let tend = tedge + tspan
      meas tran vcount avg v(vr) from=$&tedge to=$&tend
      let vstep[j] = vcount
      let tcount[j] = tedge
      let tcount_end[j] = tend
      let j = j + 1
    end
    echo "run $run coarse" $&cc
    echo "run $run mhz" $&fstep
    echo "run $run vr" $&vstep
  end

  * PLACEMENT
  * 800 MHz on the parabola through the three codes, searched upward from code 0. The band run
  * reaches two codes below the estimate and one above, because the short counts here read a
  * little low after each jump of 64 codes, which puts the estimate up to two codes high.
  if $run = 1
    let x0 = cc[0]
    let x1 = cc[1]
    let x2 = cc[2]
    let code = vector(256)
    let fcurve = fstep[0]*(code - x1)*(code - x2)/((x0 - x1)*(x0 - x2))
    let fcurve = fcurve + fstep[1]*(code - x0)*(code - x2)/((x1 - x0)*(x1 - x2))
    let fcurve = fcurve + fstep[2]*(code - x0)*(code - x1)/((x2 - x0)*(x2 - x1))
    let cest = -1
    let j = 0
    while j < 255
      if cest < 0 and fcurve[j] <= 800 and fcurve[j+1] > 800
        let cest = j + (800 - fcurve[j])/(fcurve[j+1] - fcurve[j])
      end
      let j = j + 1
    end
    if cest < 0
      echo "error: 800 MHz lies outside the placement curve at fine 32"
      quit 1
    end
    let ccentre = floor(cest)
    let ccentre = ccentre + 2*(ccentre lt 2) - 2*(ccentre gt 253)
    echo "placement_code = $&cest"
  end

  * BAND
  * Another run, placed by the local slope, follows when 800 MHz lies outside the four codes.
  if active = 1 and $run > 1 and $run < 5
    if fstep[0] <= 800 and fstep[3] >= 800
      let placed = 1
    else
      if $run = 4
        echo "error: 800 MHz lies outside three band runs at fine 32"
        quit 1
      end
      let slope = (fstep[3] - fstep[0])/3
      let cross = cc[0] + (800 - fstep[0])/slope
      let ccentre = floor(cross) + 1
      let ccentre = ccentre + 2*(ccentre lt 2) - 2*(ccentre gt 253)
    end
  end
  if active = 1 and placed = 1 and $run > 1 and $run < 5
    let best = 0
    let j = 1
    while j < 4
      if abs(fstep[j] - 800) < abs(fstep[best] - 800)
        let best = j
      end
      let j = j + 1
    end
    let cband = cc[best]
    let fband = fstep[best]
    let vrband = vstep[best]
    foreach k 0 1 2 3
      let band_codes[$k] = cc[$k]
      let band_mhz[$k] = fstep[$k]
    end
    let tpa = tcount[best]
    let tpb = tcount_end[best]
    meas tran iosc avg i(vdd_osc) from=$&tpa to=$&tpb
    meas tran icoarse avg i(vdd_coarse) from=$&tpa to=$&tpb
    meas tran iarray avg i(vdd_fine) from=$&tpa to=$&tpb
    let posc = -(iosc + icoarse + iarray)*vsup*1e3
    echo "band_coarse = $&cband"
    echo "band_mhz = $&fband"
    echo "band_vr_v = $&vrband"
    echo "osc_power_mw = $&posc"
  end

  if $run = 5

    * DC POINTS
    * vr is forced to its average at the band. It moves by millivolts across these codes in
    * the ring, and the long-channel degenerated branches make that an error common to all. The
    * loads draw nothing from vr and are switched off, which makes each point about four times
    * faster.
    alter rforce = 1m
    alter vdd_load dc = 0
    alter vforce dc = $&vrband
    let coarse_current = vector(nstep)
    let fine_current = vector(nstep)
    let j = 0
    while j < nstep
      foreach b $bits
        let lev = level$b
        let pv = vector(4)
        let pv[1] = lev[j]*vsup
        let pv[2] = 1
        let pv[3] = lev[j]*vsup
        alter @v$inputs[$b][pwl] = pv
      end
      op
      let coarse_current[j] = -(i(vdd_coarse) + i(vss_coarse))
      let fine_current[j] = -(i(vdd_fine) + i(vss_fine))
      set point = $curplot
      setplot const
      destroy $point
      let j = j + 1
    end

    * TABLES FOR THE POST SCRIPT
    setplot new
    let band_code = vector(4)
    let band_frequency_mhz = vector(4)
    let band_total_ua = vector(4)
    foreach k 0 1 2 3
      let band_code[$k] = band_codes[$k]
      let band_frequency_mhz[$k] = band_mhz[$k]
      let band_total_ua[$k] = (coarse_current[$k] + fine_current[$k])*1e6
    end
    wrdata osc_fine_band.dat band_code band_frequency_mhz band_total_ua
    setplot new
    let sweep_fine_code = vector(64)
    let sweep_fine_ua = vector(64)
    let j = 0
    while j < 64
      let sweep_fine_ua[j] = fine_current[j+4]*1e6
      let j = j + 1
    end
    wrdata osc_fine_sweep.dat sweep_fine_code sweep_fine_ua
  end
  if $run < 5
    destroy all
  end
end
rusage time
.endc

.end
