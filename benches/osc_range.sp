annlock oscillator range and fine span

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
vforce vforce_n 0 dc 0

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
save ck_dco vr i(vdd_osc) i(vdd_coarse) i(vss_coarse) i(vdd_fine) i(vss_fine) xcoarse.sb7 xcoarse.db7 xcoarse.gon0 xcoarse.gon1 xcoarse.gon2 xcoarse.gon3 xcoarse.gon4 xcoarse.gon5 xcoarse.gon6 xcoarse.gon7

* RESULTS KEPT ACROSS RUNS
* grid of frequency and vr at fine 0 with both ends, fine 63 counted as two coarse codes
let gc = vector(9)
let gf = vector(9)
let gv = vector(9)
let cstart = 0
let cend = 0
let cband = 0
let keep_coarse = vector(3)
let keep_fine = vector(3)
let keep_mhz = vector(3)

foreach run 1 2 3

  * CODE SEQUENCE
  if $run = 1
    * both ends of the range, then a coarse grid at fine 0 from the top down
    let nstep = 9
    let cc = 288 - 32*vector(9)
    let cc[0] = 0
    let cc[1] = 255
    let ff = cc*0
    let ff[1] = 63
  end
  if $run = 2
    * band nearest 800 MHz at fine 0 on the grid: (c, 0), (c + 1, 0), then (c, 63)
    let nstep = 3
    let cc = vector(3)*0 + cband
    let cc[1] = cband + 1
    let ff = vector(3)*0
    let ff[2] = 63
    let xq = cc + ff*2/63
  end
  if $run = 3
    * DC points (c, 63) and (c + 1, 0) of every band from cstart to cend, and the grid's
    * estimate at the band's ends (c, 0) and (c, 63)
    let nband = cend - cstart + 1
    let nstep = 2*nband
    let half = floor(vector(nstep)/2)
    let odd = vector(nstep) - 2*half
    let cc = cstart + half + odd
    let ff = 63*(1 - odd)
    let xq = cstart + half + 2*odd
  end

  * ESTIMATE FROM THE GRID
  if $run >= 2
    let fq = xq*0
    let vq = xq*0
    let s = 0
    while s < 8
      let inside = (xq ge gc[s])*(xq lt gc[s+1])
      let fq = fq + inside*(gf[s] + (xq - gc[s])/(gc[s+1] - gc[s])*(gf[s+1] - gf[s]))
      let vq = vq + inside*(gv[s] + (xq - gc[s])/(gc[s+1] - gc[s])*(gv[s+1] - gv[s]))
      let s = s + 1
    end
  end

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

  if $run < 3

    * HOLD TIMES
    * The range run counts every whole period in the last part of each hold, which lasts 2.8
    * periods of a low bound of the tuning curve after 2.5 ns to settle. (0, 0) is held 30 ns,
    * because vbp settles from the operating point, which is solved with the ring stopped. The
    * band run counts 16 periods after 40 ns, because the kick of a code change on vbp decays
    * with a time constant near 20 ns. Read 20 ns after the whole fine array changed, the next
    * code was 0.06 MHz fast at ss, 125 C. (c + 1, 0) is one coarse code from (c, 0) and came
    * within 0.02 MHz in 6 ns there, so it waits 20 ns. The run is at reltol 2e-4, because at 1e-3
    * its fine span scattered by up to 0.04 coarse steps about the DC one.
    if $run = 1
      let fbound = 250 + 2.5*cc
      let twin = 2.8/(fbound*1e6)
      let tdur = twin + 2.5n
      let tdur[0] = 30n
      let twin[0] = 12n
      let tdur[1] = 12n
      let twin[1] = 9n
    else
      let fexp = 0.98*fq
      let tdur = 40n + 17.5/(fexp*1e6)
      let tdur[0] = 30n + 17.5/(fexp[0]*1e6)
      let tdur[1] = 20n + 17.5/(fexp[1]*1e6)
      let twin = 17.5/(fexp*1e6)
      option reltol=2e-4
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
    let tmax = 1/(50*1.6e9)
    if $run = 2
      let tmax = 1/(50*vecmax(fexp)*1e6)
    end
    tran $&tmax $&tstop 0 $&tmax

    * FREQUENCY AND VR OF EVERY STEP
    * Every whole period from the first rising edge of the window to the end of the hold is
    * counted. Counting starts from a falling edge, so no rising edge shares a time step with td
    * (meas misplaces a crossing in that step), and the span is one interval, which keeps its
    * digits.
    let fstep = vector(nstep)*0
    let vstep = vector(nstep)*0
    let tcount = vector(nstep)*0
    let tcount_end = vector(nstep)*0
    let j = 0
    while j < nstep
      let tw = tstart[j] + tdur[j] - twin[j]
      let thold = tstart[j] + tdur[j]
      meas tran tfall when v(ck_dco)=$&vth fall=1 td=$&tw
      meas tran tfirst when v(ck_dco)=$&vth rise=1 td=$&tfall
      meas tran tsecond when v(ck_dco)=$&vth rise=2 td=$&tfall
      let nper = floor((thold - tfirst)/(tsecond - tfirst) - 0.1)
      if $run = 2
        let nper = 16
      end
      if nper < 1
        echo "error: no whole period counted in step $&j of run $run"
        quit 1
      end
      let nrise = nper + 1
      meas tran tspan trig v(ck_dco) val=$&vth rise=1 td=$&tfall targ v(ck_dco) val=$&vth rise=$&nrise td=$&tfall
      if tfirst + tspan > thold
        echo "error: fewer than $&nper periods measured in step $&j of run $run"
        quit 1
      end
      let fstep[j] = nper/tspan/1e6
      let tcount[j] = tfirst
      let tend = tfirst + tspan
      let tcount_end[j] = tend
      meas tran vcount avg v(vr) from=$&tfirst to=$&tend
      let vstep[j] = vcount
      let j = j + 1
    end
    echo "run $run coarse" $&cc
    echo "run $run fine" $&ff
    echo "run $run mhz" $&fstep
    echo "run $run vr" $&vstep
  end

  if $run = 3

    * DC POINTS
    * vr is held at the grid's vr for the middle of the band. The loads draw nothing from vr and
    * are switched off, which makes each point about four times faster.
    alter rforce = 1m
    alter vdd_load dc = 0
    let vforced = vector(nband)
    let k = 0
    while k < nband
      let vforced[k] = (vq[2*k] + vq[2*k+1])/2
      let k = k + 1
    end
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
      let vf = vforced[floor(j/2)]
      alter vforce dc = $&vf
      op
      let coarse_current[j] = -(i(vdd_coarse) + i(vss_coarse))
      let fine_current[j] = -(i(vdd_fine) + i(vss_fine))
      set point = $curplot
      setplot const
      destroy $point
      let j = j + 1
    end

    * TABLE FOR THE POST SCRIPT
    * one row a band: the grid's estimate at (c, 0) and (c, 63), then the currents at (c, 63)
    * and (c + 1, 0)
    setplot new
    let band_code = vector(nband) + cstart
    let band_low_mhz = vector(nband)
    let band_high_mhz = vector(nband)
    let coarse_top_ua = vector(nband)
    let coarse_next_ua = vector(nband)
    let fine_top_ua = vector(nband)
    let fine_next_ua = vector(nband)
    let k = 0
    while k < nband
      let band_low_mhz[k] = fq[2*k]
      let band_high_mhz[k] = fq[2*k+1]
      let coarse_top_ua[k] = coarse_current[2*k]*1e6
      let coarse_next_ua[k] = coarse_current[2*k+1]*1e6
      let fine_top_ua[k] = fine_current[2*k]*1e6
      let fine_next_ua[k] = fine_current[2*k+1]*1e6
      let k = k + 1
    end
    wrdata osc_range_bands.dat band_code band_low_mhz band_high_mhz coarse_top_ua coarse_next_ua fine_top_ua fine_next_ua
    echo "dc band coarse" $&band_code
    echo "dc band vr" $&vforced
  end

  * RESULTS
  if $run = 1
    let fl = fstep[0]
    let fh = fstep[1]
    echo "f_low_mhz = $&fl"
    echo "f_high_mhz = $&fh"
    let gc[8] = 257
    let gf[0] = fl
    let gf[8] = fh
    let gv[0] = vstep[0]
    let gv[8] = vstep[1]
    let j = 1
    while j < 8
      let gc[j] = cc[9-j]
      let gf[j] = fstep[9-j]
      let gv[j] = vstep[9-j]
      let j = j + 1
    end
    let tw = tstart[1] + tdur[1]/2
    let tstop1 = tstart[1] + tdur[1]
    meas tran vrtop avg v(vr) from=$&tw to=$&tstop1
    meas tran vs7 avg v(xcoarse.sb7) from=$&tw to=$&tstop1
    meas tran vd7 avg v(xcoarse.db7) from=$&tw to=$&tstop1
    let vdeg = vsup - vs7
    let vpmos = vs7 - vd7
    let vswitch = vd7 - vrtop
    let headroom = vsup - vrtop
    echo "vr_top_v = $&vrtop"
    echo "branch_headroom_v = $&headroom"
    echo "branch_degeneration_v = $&vdeg"
    echo "branch_pmos_v = $&vpmos"
    echo "branch_switch_v = $&vswitch"

    * switch-gate skew when every coarse bit turns on at once
    let tsw = vector(8)
    let tw = tstart[1] - 100p
    foreach k 0 1 2 3 4 5 6 7
      meas tran tg when v(xcoarse.gon$k)=$&vth fall=1 td=$&tw
      let tsw[$k] = tg
    end
    let skew = (vecmax(tsw) - vecmin(tsw))*1e12
    echo "coarse_skew_ps = $&skew"

    * bands to sweep at DC and the band nearest 800 MHz, from the grid
    let c600 = -1
    let c800 = -1
    let c900 = 257
    let j = 0
    while j < 8
      if gf[j] <= 600 and gf[j+1] > 600
        let c600 = gc[j] + (600 - gf[j])/(gf[j+1] - gf[j])*(gc[j+1] - gc[j])
      end
      if gf[j] <= 800 and gf[j+1] > 800
        let c800 = gc[j] + (800 - gf[j])/(gf[j+1] - gf[j])*(gc[j+1] - gc[j])
      end
      if gf[j] <= 900 and gf[j+1] > 900
        let c900 = gc[j] + (900 - gf[j])/(gf[j+1] - gf[j])*(gc[j+1] - gc[j])
      end
      let j = j + 1
    end
    if c800 < 0 or c800 > 254.5
      echo "error: no band at 800 MHz on the grid"
      quit 1
    end
    let cband = floor(c800 + 0.5)
    let cstart = floor(c600 - 2) - 1
    let cend = floor(c900) + 2
    if cstart < 0
      let cstart = 0
    end
    if cend > 254
      let cend = 254
    end
    echo "bands from $&cstart to $&cend"
  end
  if $run = 2
    * coarse step, fine range, power and duty at the band nearest 800 MHz
    let fband = fstep[0]
    let cstep = fstep[1] - fstep[0]
    let frange = fstep[2] - fstep[0]
    let tpa = tcount[0]
    let tpb = tcount_end[0]
    meas tran iosc avg i(vdd_osc) from=$&tpa to=$&tpb
    meas tran icoarse avg i(vdd_coarse) from=$&tpa to=$&tpb
    meas tran ifine avg i(vdd_fine) from=$&tpa to=$&tpb
    let posc = -(iosc + icoarse + ifine)*vsup*1e3
    meas tran tfa when v(ck_dco)=$&vth fall=1 td=$&tpa
    meas tran tra when v(ck_dco)=$&vth rise=1 td=$&tfa
    meas tran thigh trig v(ck_dco) val=$&vth rise=1 td=$&tfa targ v(ck_dco) val=$&vth fall=1 td=$&tra
    meas tran tper trig v(ck_dco) val=$&vth rise=1 td=$&tfa targ v(ck_dco) val=$&vth rise=2 td=$&tfa
    let duty = 100*thigh/tper
    echo "band_coarse = $&cband"
    echo "band_mhz = $&fband"
    echo "coarse_step_mhz = $&cstep"
    echo "fine_range_mhz = $&frange"
    echo "osc_power_mw = $&posc"
    echo "duty_pct = $&duty"
    foreach k 0 1 2
      let keep_coarse[$k] = cc[$k]
      let keep_fine[$k] = ff[$k]
      let keep_mhz[$k] = fstep[$k]
    end
    setplot new
    let band_step = vector(3)
    let band_coarse_code = vector(3)
    let band_fine_code = vector(3)
    let band_frequency_mhz = vector(3)
    foreach k 0 1 2
      let band_coarse_code[$k] = keep_coarse[$k]
      let band_fine_code[$k] = keep_fine[$k]
      let band_frequency_mhz[$k] = keep_mhz[$k]
    end
    wrdata osc_range_band.dat band_step band_coarse_code band_fine_code band_frequency_mhz
  end
  destroy all
end
rusage time
.endc

.end
