ref_buf testbench: 50 MHz reference through 50 ohm

.param tref=20n tedge=1.667n delay=10n

* SUPPLIES
vsrc vdd_src 0 {vdd}
vbuf vdd_buf 0 {vdd}
vthr vdd_thr 0 {vdd}

* SOURCE
* Rising edges at 10, 30 and 50 ns.
.include $ROOT/benches/ref_source.inc
xsrc ref_in ref_source level={vdd} delay={delay}

* DUT
vamm ref_in ref_in_dut 0
xdut ref_in_dut ref ref_b ref_ck vdd_buf 0 ref_buf

* LOADS
* The detector's clocks are held low. Its input inverters keep the sense amplifier
* off ref and ref_b, so its clocks do not change their load.
xpd ref ref_b 0 0 0 bb_d bb_t vdd_src 0 pd
cbb_d bb_d 0 2f
cbb_t bb_t 0 2f
xckbuf ref_ck 0 0 vdd_src vdd_src ref_ck_logic sky130_fd_sc_hd__clkbuf_2
* logic clock tree input and wire
clogic ref_ck_logic 0 10f

* THRESHOLD COPY
* A second buffer on its own supply sees a 25 ns ramp up and down through the same 50 ohm and
* pin capacitance, for the Schmitt thresholds. Its outputs carry the detector's input
* capacitance (4.6 fF each), which does not move a threshold read on a ramp this slow.
vramp ramp 0 pwl(0 0 5n 0 30n {vdd} 35n {vdd} 60n 0)
rramp ramp thr_in 50
cthr_in thr_in 0 10f
xthr thr_in thr_ref thr_ref_b thr_ck vdd_thr 0 ref_buf
cthr_ref thr_ref 0 4.6f
cthr_ref_b thr_ref_b 0 4.6f
cthr_ck thr_ck 0 4.6f

.tran 1p {3.5*tref} 0 5p

* SKEW
.meas tran t_ref_r when v(ref)={vdd/2} rise=3
.meas tran t_refb_f when v(ref_b)={vdd/2} fall=3
.meas tran t_ref_f when v(ref)={vdd/2} fall=2
.meas tran t_refb_r when v(ref_b)={vdd/2} rise=2
.meas tran skew_rise_ps param='1e12*(t_ref_r-t_refb_f)'
.meas tran skew_fall_ps param='1e12*(t_ref_f-t_refb_r)'
.meas tran skew_ps param='max(abs(skew_rise_ps),abs(skew_fall_ps))'

* EDGES
.meas tran ref_rise trig v(ref) val={0.2*vdd} rise=3 targ v(ref) val={0.8*vdd} rise=3
.meas tran ref_fall trig v(ref) val={0.8*vdd} fall=2 targ v(ref) val={0.2*vdd} fall=2
.meas tran refb_rise trig v(ref_b) val={0.2*vdd} rise=2 targ v(ref_b) val={0.8*vdd} rise=2
.meas tran refb_fall trig v(ref_b) val={0.8*vdd} fall=3 targ v(ref_b) val={0.2*vdd} fall=3
.meas tran ref_rise_ps param='1e12*ref_rise'
.meas tran ref_fall_ps param='1e12*ref_fall'
.meas tran refb_rise_ps param='1e12*refb_rise'
.meas tran refb_fall_ps param='1e12*refb_fall'
.meas tran edge_ps param='max(max(ref_rise_ps,ref_fall_ps),max(refb_rise_ps,refb_fall_ps))'

* THRESHOLDS
* Read on the slow ramp at the Schmitt output s, which is inverted.
.meas tran vth_rise find v(thr_in) when v(xthr.s)={vdd/2} fall=1
.meas tran vth_fall find v(thr_in) when v(xthr.s)={vdd/2} rise=1
.meas tran hysteresis_mv param='1e3*(vth_rise-vth_fall)'

* REF_CK DELAY
.meas tran ck_delay_rise trig v(ref_in) val={vdd/2} rise=3 targ v(ref_ck) val={vdd/2} rise=3
.meas tran ck_delay_fall trig v(ref_in) val={vdd/2} fall=2 targ v(ref_ck) val={vdd/2} fall=2
.meas tran ck_delay_ps param='0.5e12*(ck_delay_rise+ck_delay_fall)'

* INPUT CAPACITANCE
* Charge into ref_in over the third rising edge, hysteresis included.
.meas tran qin integ i(vamm) from={delay+2*tref-tedge/2-200p} to={delay+2*tref+tedge/2+500p}
.meas tran cin_ff param='1e15*qin/vdd'

* POWER
.meas tran ibuf avg i(vbuf) from={tref} to={3*tref}
.meas tran power_uw param='-1e6*ibuf*vdd'

.end
