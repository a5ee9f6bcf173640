div8 testbench: count and duty of the filter clock at the oscillator's end frequencies

* SUPPLIES
* The divider has its own source so that its power is read alone.
vsup vdd 0 {vdd}
vdiv vddiv 0 {vdd}

* CLOCK
* Stand-in for the ring's restoring stage: a sine squared up by two kit inverters, which gives
* real edges and no breakpoints to slow the run. The capacitor stands for div_fb (8 fF),
* out_buf (10 fF) and the ck_dco wire (8 fF).
vck ckin 0 sin({vdd/2} {vdd/2} 800e6)
xsq ckin 0 0 vdd vdd cksq sky130_fd_sc_hd__inv_2
xdrv cksq 0 0 vdd vdd ckdrv sky130_fd_sc_hd__inv_4
vsense ckdrv ck_dco 0
cother ckdrv 0 26f

* DIVIDER
xdut ck_dco dsp_ck vddiv 0 div8

* LOAD
* The logic's clock buffer, and pd with its reference and feedback inputs held
xlogic dsp_ck 0 0 vdd vdd dsp_logic sky130_fd_sc_hd__clkbuf_2
xpd ref ref_b fb ckdrv dsp_ck bb_d bb_t vdd 0 pd
vref ref 0 0
vrefb ref_b 0 {vdd}
vfb fb 0 0

.control
set num_threads=1
option klu
let vddv = @vsup[dc]
let half = 0.5*vddv

* CASES
* 300 MHz lies below f(0, 0) and 1550 MHz above f(255, 63) at every corner and temperature.
* Each run is written out and its periods and duty are read from the files after the run. The
* last case gives the power and the clock input capacitance at 800 MHz.
foreach fmhz 300 1550 800
  let fck = $fmhz*1e6
  let tck = 1/fck
  alter @vck[sin] = [ $&half $&half $&fck ]

  * two divider periods to start, then six whole periods
  let tstop = 10*8*tck
  let tmax = tck/40
  tran $&tmax $&tstop 0 $&tmax
  wrdata div8_f{$fmhz}.txt v(vdd) v(ck_dco) v(dsp_ck)
end

* 800 MHz
meas tran tp0 when v(dsp_ck)=$&half rise=2
meas tran tp1 when v(dsp_ck)=$&half rise=8
meas tran idiv avg i(vdiv) from=$&tp0 to=$&tp1
let power_uw = -idiv*vddv*1e6
let tq0 = tp0 + 0.25/800e6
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
