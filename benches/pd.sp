pd bang-bang detector testbench

* SETTINGS
* The reference runs at 50 MHz, so fck is always ndiv times 50 MHz.
.param ndiv=16 fck={ndiv*50e6} tck={1/fck}
.param first=3 ramp=60p
.param swing=0 shift=0 align=-300p

* SUPPLIES
Vsup vdd 0 {vdd}
Vsup_pd vdd_pd 0 {vdd}
Vmode mode 0 {MC_MM_SWITCH}

* CK_DCO
* Stand-in for the restorer of osc_ring: a kit inverter drives the whole ck_dco net.
Vckn ckn 0 PULSE({vdd} 0 {tck/2-ramp/2} {ramp} {ramp} {tck/2-ramp} {tck})
Xck_drv ckn 0 0 vdd vdd ck_dco sky130_fd_sc_hd__clkinv_4
Cck_rest ck_dco 0 16f   $ div_fb past its stand-in flop (6 fF) and the first stage of out_buf (10 fF)

* FB
* Stand-in for div_fb: a kit flop on rising ck_dco, then the two inverters of the block's own
* output stage.
Vfb_d fb_d 0 PULSE(0 {vdd} {first*tck-ramp/2} {ramp} {ramp} {tck-ramp} {ndiv*tck})
Xfb_ff ck_dco fb_d 0 0 vdd vdd fb_q sky130_fd_sc_hd__dfxtp_1
Xfb_n1 fb_qb fb_q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfb_p1 fb_qb fb_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfb_n2 fb fb_qb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfb_p2 fb fb_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.04 ps=4.04
Cfb_wire fb 0 7f   $ wire estimate, with the 2 fF inside div_fb

* DSP_CK
Xdiv8 ck_dco dsp_ck vdd 0 div8
Xdsp_logic dsp_ck 0 0 vdd vdd dsp_logic sky130_fd_sc_hd__clkbuf_2
Cdsp_wire dsp_ck 0 5f   $ wire estimate

* REF AND REF_B
* Rising edge k of the reference reaches the pins at fb edge k plus shift, plus swing for even
* k and minus swing for odd k.
.include $ROOT/benches/ref_source.inc
Xref_src ref_in ref_source level={vdd} delay={(first+0.5)*tck+align+shift} swing={swing}
Xref_buf ref_in ref ref_b ref_ck vdd 0 ref_buf
Xref_ck_logic ref_ck 0 0 vdd vdd ref_ck_logic sky130_fd_sc_hd__clkbuf_2

* DETECTOR
Vi_ref ref ref_pin 0
Vi_ref_b ref_b ref_b_pin 0
Vi_fb fb fb_pin 0
Vi_ck ck_dco ck_pin 0
Vi_dsp dsp_ck dsp_pin 0
Xdut ref_pin ref_b_pin fb_pin ck_pin dsp_pin bb_d bb_t vdd_pd 0 pd

* LOGIC INPUTS
Xbb_d_buf bb_d 0 0 vdd vdd bb_d_logic sky130_fd_sc_hd__clkbuf_2
Xbb_t_buf bb_t 0 0 vdd vdd bb_t_logic sky130_fd_sc_hd__clkbuf_2
Cbb_d_wire bb_d 0 5f   $ wire estimate
Cbb_t_wire bb_t 0 5f   $ wire estimate

.control
set num_threads=1
option klu
let t_stop = 4.5/800e6 + 1.2e-9
set t_search = "$&t_stop"

* ALIGNMENT
* Move the reference so that shift is the skew of ref against fb at the pins.
tran 20p $t_search
meas tran v_sup find v(vdd) at=1n
let v_half = v_sup/2
meas tran t_fb when v(fb_pin)=$&v_half rise=1
meas tran t_ref when v(ref_pin)=$&v_half rise=1
let align_new = -300e-12 - (t_ref - t_fb)
set align = "$&align_new"
alterparam align = $align

* OFFSET SEARCH
* Bisection on the skew of one ref edge against one fb edge, read on q. Each run is written
* out, and the offset and its sign are taken from those files after the run. The step is held
* to 5 ps, because at 10 ps the offset of an ff sample moved by 1.0 ps, where 2.5 ps and 5 ps agree
* within 0.01 ps.
set lo = -64e-12
set hi = 64e-12
set run = 0
repeat 8
  let mid = ($lo + $hi)/2
  set shift = "$&mid"
  alterparam shift = $shift
  reset
  tran 5p $t_search
  meas tran v_sup find v(vdd) at=1n
  let v_half = v_sup/2
  meas tran t_fb when v(fb_pin)=$&v_half rise=1
  let t_read = t_fb + 0.5e-9
  meas tran v_q find v(xdut.q) at=$&t_read
  if v_q gt v_half
    set lo = "$shift"
  else
    set hi = "$shift"
  end
  wrdata pd_search_{$run}.txt v(vdd) v(fb_pin) v(ref_pin) v(xdut.q)
  let next = $run + 1
  set run = "$&next"
end

* Mismatch samples stop here: only the offset is judged on them.
let sample = @vmode[dc]
if sample lt 0.5

  * POWER AND INPUT CAPACITANCE
  * Typical operation, 800 MHz and N = 16, over one reference period.
  alterparam swing = 50e-12
  alterparam shift = 0
  reset
  tran 50p 26n
  meas tran v_sup find v(vdd) at=1n
  let v_half = v_sup/2
  meas tran t_fb1 when v(fb_pin)=$&v_half rise=1
  meas tran t_fb2 when v(fb_pin)=$&v_half rise=2
  let t_from = t_fb1 - 0.5e-9
  let t_to = t_fb2 - 0.5e-9
  meas tran i_pd avg i(vsup_pd) from=$&t_from to=$&t_to
  let power = -i_pd*v_sup*1e6
  echo "power_uw = $&power"

  meas tran t_ck when v(ck_pin)=$&v_half rise=1 td=$&t_fb1
  meas tran t_ref1 when v(ref_pin)=$&v_half rise=1
  meas tran t_dsp when v(dsp_pin)=$&v_half rise=1 td=$&t_fb1
  let a = t_ck - 150e-12
  let b = t_ck + 250e-12
  meas tran charge_ck integ i(vi_ck) from=$&a to=$&b
  let a = t_fb1 - 150e-12
  let b = t_fb1 + 250e-12
  meas tran charge_fb integ i(vi_fb) from=$&a to=$&b
  let a = t_ref1 - 150e-12
  let b = t_ref1 + 250e-12
  meas tran charge_ref integ i(vi_ref) from=$&a to=$&b
  meas tran charge_ref_b integ i(vi_ref_b) from=$&a to=$&b
  let a = t_dsp - 150e-12
  let b = t_dsp + 250e-12
  meas tran charge_dsp integ i(vi_dsp) from=$&a to=$&b
  let c_ck = charge_ck/v_sup*1e15
  let c_fb = charge_fb/v_sup*1e15
  let c_ref = charge_ref/v_sup*1e15
  let c_ref_b = -charge_ref_b/v_sup*1e15
  let c_dsp = charge_dsp/v_sup*1e15
  echo "cin_ck_dco_ff = $&c_ck"
  echo "cin_fb_ff = $&c_fb"
  echo "cin_ref_ff = $&c_ref"
  echo "cin_ref_b_ff = $&c_ref_b"
  echo "cin_dsp_ck_ff = $&c_dsp"

  * DECISIONS AND TOGGLE TIMING
  * An odd N puts eight fb edges in the eight slots of dsp_ck. 1550 MHz (N = 31) lies above
  * f(255, 63) at every corner. Below N = 11 a decision can reach the capturing edge of dsp_ck
  * after the next fb edge has moved q, which never happens at N = 12 to 18, so 550 MHz is the
  * lowest run. The margins of t do not shrink at low frequency, since t moves on the edges that
  * clock div8.
  * The run ends once the logic has read the decision of fb edge 8, which falls in the slot of
  * edge 0, so edges 1 to 8 give every slot its setup and hold. The step stays at 50 ps, because
  * at 100 ps the setup of t moved by 20 to 30 ps.
  foreach n_run 11 31
    alterparam ndiv = $n_run
    reset
    let t_slots = (19.5 + 8*$n_run)/($n_run*50e6)
    tran 50p $&t_slots
    wrdata pd_slots_{$n_run}.txt v(vdd) v(fb_pin) v(ref_pin) v(xdut.q) v(xdut.t) v(dsp_pin) v(bb_d) v(bb_t)
  end
end
.endc
.end
