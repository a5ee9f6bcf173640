div_fb testbench: modulus counts and align restart at the oscillator's end frequencies

* SUPPLIES
* The divider has its own source so that its power is read alone.
vsup vdd 0 {vdd}
vdiv vddiv 0 {vdd}

* CLOCK
* Stand-in for the ring's restoring stage: a sine squared up by two kit inverters, which gives
* real edges and no breakpoints to slow the run. The capacitor stands for div8 (6 fF), the
* clock input of pd (4 fF), out_buf (10 fF) and the ck_dco wire (8 fF).
vck ckin 0 sin({vdd/2} {vdd/2} 800e6)
xsq ckin 0 0 vdd vdd cksq sky130_fd_sc_hd__inv_2
xdrv cksq 0 0 vdd vdd ckdrv sky130_fd_sc_hd__inv_4
vsense ckdrv ck_dco 0
cother ckdrv 0 28f

* CONTROL INPUTS
* Each comes from the logic through a kit buffer.
vp3 p3s 0 0
vp2 p2s 0 0
vp1 p1s 0 0
vp0 p0s 0 0
vext exts 0 0
valign aligns 0 pwl(0 {vdd} 10n {vdd} 10.04n 0)
xbp3 p3s 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
xbp2 p2s 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xbp1 p1s 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xbp0 p0s 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
xbext exts 0 0 vdd vdd ext sky130_fd_sc_hd__buf_2
xbal aligns 0 0 vdd vdd align sky130_fd_sc_hd__buf_2

* DIVIDER
xdut ck_dco p3 p2 p1 p0 ext align fb vddiv 0 div_fb

* LOAD
* pd's fb input as drawn in its netlist: the first inverters of its clock path and of its toggle
* path, with the gates behind each as a capacitor. The whole pd, held with its clocks stopped,
* took half the run time at ff, -40 C.
xpd_ckn pd_fbb fb 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xpd_ckp pd_fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cpd_fbb pd_fbb 0 7.5f  $ pd: 4.2 um of gate of the second clock inverter
xpd_tn pd_fbn fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_tp pd_fbn fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cpd_fbn pd_fbn 0 2.5f  $ pd: the input of its fb retiming flop
cpd_wire fb 0 1f  $ pd: wire estimate at its fb pin

.control
set num_threads=1
option klu
let vddv = @vsup[dc]
let half = 0.5*vddv

* CASES
* 300 MHz lies below f(0, 0) at every corner and temperature. 1500 MHz lies above f(255, 63)
* at every corner but ff at -40 C, which reaches 1530 MHz and has its own bench at 1600 MHz
* (div_fb_top). At ss the restart after align comes one cycle late at 1550 MHz, far above the
* 1108 MHz that this corner reaches, so the top case here stays at 1500 MHz. N = 15 sets all
* three lower program bits, so the first cell's swallow is timed at the top frequency. The first
* case sets the clock-to-q for the later ones, whose period may be shorter than it. The last
* case, N = 16 at 800 MHz, also gives the power and the clock input capacitance. Each run is
* written out, and the counts and the restart are read from the files after the run.
compose nlist values 12 18 12 15 18 16
compose flist values 300e6 300e6 1500e6 1500e6 1500e6 800e6
compose plist values 2 2 2 2 2 1
let k = 0
while k < length(nlist)
  let nn = nlist[k]
  let tck = 1/flist[k]

  * modulus code: N = 8 + p with ext, else 16 + p
  if nn < 16
    let extv = 1
    let p = nn - 8
  else
    let extv = 0
    let p = nn - 16
  end
  let b3 = floor(p/8)
  let b2 = floor(p/4) - 2*floor(p/8)
  let b1 = floor(p/2) - 2*floor(p/4)
  let b0 = p - 2*floor(p/2)
  let v3 = b3*vddv
  let v2 = b2*vddv
  let v1 = b1*vddv
  let v0 = b0*vddv
  let ve = extv*vddv
  alter @vp3[dc] = $&v3
  alter @vp2[dc] = $&v2
  alter @vp1[dc] = $&v1
  alter @vp0[dc] = $&v0
  alter @vext[dc] = $&ve

  * clock, and align released half a period before a ck_dco rising edge
  let fck = flist[k]
  alter @vck[sin] = [ $&half $&half $&fck ]
  let trel = 5.5*tck
  let trel2 = trel + 40e-12
  alter @valign[pwl] = [ 0 $&vddv $&trel $&vddv $&trel2 0 ]

  let tstop = trel + (nn*(plist[k] + 1) + 3)*tck
  let tmax = tck/20
  tran $&tmax $&tstop 0 $&tmax
  set case = "$&k"
  wrdata div_fb_{$case}.txt v(vdd) v(ck_dco) v(align) v(fb)
  let k = k + 1
end

* 800 MHz, N = 16
meas tran tf1 when v(fb)=$&half rise=1
meas tran tf2 when v(fb)=$&half rise=2
meas tran idiv avg i(vdiv) from=$&tf1 to=$&tf2
let power_uw = -idiv*vddv*1e6
let tq0 = tf1 + 4.75/800e6
meas tran tcr when v(ck_dco)=$&half rise=1 td=$&tq0

* clock input capacitance from the charge of one rising edge
let tq0 = tcr - 0.25/800e6
let tq1 = tcr + 0.25/800e6
meas tran qin integ i(vsense) from=$&tq0 to=$&tq1
let ck_cin_ff = qin/vddv*1e15
echo "power_uw = $&power_uw"
echo "ck_cin_ff = $&ck_cin_ff"
.endc

.end
