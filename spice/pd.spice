.subckt pd_inv a y vdd vss wn=0.42 wp=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pd_inv

* TSPC FLIP-FLOP
* q takes d on the rising edge of ck, qb is the dynamic node ahead of the output inverter. Each
* clocked device sits next to the node it isolates.
.subckt pd_tspc d ck q qb vdd vss
xs1_pd s1_mid d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1_pc s1 ck s1_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1_n s1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_p s2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_nd s2 s1 s2_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2_nc s2_mid ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3_p qb s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3_nc qb ck s3_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_nd s3_mid s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo qb q vdd vss pd_inv wn=0.42 wp=0.84
.ends pd_tspc

* DETECTOR
.subckt pd ref ref_b fb ck_dco dsp_ck bb_d bb_t vdd vss

* CLOCK PATH
* The clock path must track the input paths over process and temperature. The first stage
* switches below mid-rail, which takes out most of the drag of a slow fb edge, and the strong
* pull-up of the second keeps the path slowing with heat as the input paths do.
xck1 fb fbb vdd vss pd_inv wn=0.8 wp=0.42     $ low threshold, only the rising edge of fb is timed
xck2 fbb clk vdd vss pd_inv wn=1.2 wp=3       $ sharp clock edge on the tail and precharge gates
cw_fb fb vss 1f                              $ wire estimate
cw_clk clk vss 2f                            $ wire estimate

* INPUT PATHS
* Each path delays its input by the clock path plus the aperture of the sense amplifier, so the
* decision flips where ref and fb cross mid-rail together at the pins. The two delays track over
* the corners because both are inverter chains.
xra1 ref ra1 vdd vss pd_inv wn=0.84 wp=2     $ twice minimum width, halves the delay mismatch
xra2 ra1 ra2 vdd vss pd_inv wn=0.84 wp=2
xra3 ra2 ra3 vdd vss pd_inv wn=0.84 wp=2
xra4 ra3 in_a vdd vss pd_inv wn=1.68 wp=4    $ drives the input pair through its kickback
xrb1 ref_b rb1 vdd vss pd_inv wn=0.84 wp=2
xrb2 rb1 rb2 vdd vss pd_inv wn=0.84 wp=2
xrb3 rb2 rb3 vdd vss pd_inv wn=0.84 wp=2
xrb4 rb3 in_b vdd vss pd_inv wn=1.68 wp=4
cw_ref ref vss 1f                            $ wire estimate
cw_ref_b ref_b vss 1f                        $ wire estimate
cw_in_a in_a vss 0.5f                        $ wire estimate
cw_in_b in_b vss 0.5f                        $ wire estimate

* SENSE AMPLIFIER
* sa_a falls when ref was high at the rising edge of fb. xshort keeps the losing output tied
* low while ref and ref_b swap later in the same fb pulse.
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ tail current for a fast integration phase
xin_a xa in_a tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58       $ input offset small against the input slope
xin_b xb in_b tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xshort xa vdd xb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, a static path only
xlatch_na sa_a sa_b xa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ regeneration gain
xlatch_nb sa_b sa_a xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pa sa_a sa_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the winning side
xlatch_pb sa_b sa_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_a sa_a clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ precharge within the fb low time
xpre_b sa_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpre_xa xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_xb xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_sa_a sa_a vss 0.5f                        $ wire estimate
cw_sa_b sa_b vss 0.5f                        $ wire estimate

* SR LATCH
* Inverters isolate the sense amplifier from the latch, whose state would otherwise load sa_a
* and sa_b unequally and give the decision a hysteresis.
xseta sa_a set vdd vss pd_inv wn=0.42 wp=0.84
xsetb sa_b reset vdd vss pd_inv wn=0.42 wp=0.84
xq_pa q_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ stacked pull-up, sized near the nmos
xq_pb q qb q_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xq_na q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_nb q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb_pa qb_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xqb_pb qb q qb_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xqb_na qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb_nb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_q q vss 1f                                $ wire estimate

* DECISION TOGGLE
* t moves on the same rising edges of ck_dco that clock div8, two periods after fb, so it
* reaches the capturing flop one div8 ripple delay less its own clock-to-output ahead of the
* falling edge of dsp_ck, whatever the DCO period. fb is inverted first (fb_n) to keep the
* kickback of fb_r off the clock path.
xckb ck_dco ckb vdd vss pd_inv wn=0.55 wp=1.3  $ the whole load on ck_dco, within its 4 fF
xckd ckb ckd vdd vss pd_inv wn=0.84 wp=2       $ clocks all three flops
xfbn fb fb_n vdd vss pd_inv wn=0.42 wp=0.84
xfb_r fb_n ckd fb_r fb_rb vdd vss pd_tspc
xfb_1 fb_r ckd fb_1 fb_1b vdd vss pd_tspc
xedge fb_r fb_1b vss vss vdd vdd edge sky130_fd_sc_hd__nor2_1
xnext t edge vss vss vdd vdd t_next sky130_fd_sc_hd__xor2_1
xt t_next ckd t t_b vdd vss pd_tspc
cw_ck ck_dco vss 0.5f                        $ wire estimate
cw_ckb ckb vss 1f                            $ wire estimate
cw_ckd ckd vss 2f                            $ wire estimate
cw_t t vss 1f                                $ wire estimate

* RETIMING ON FALLING DSP_CK
xdspb dsp_ck dspb vdd vss pd_inv wn=0.42 wp=0.84
xbb_d dspb q vss vss vdd vdd bb_d sky130_fd_sc_hd__dfxtp_1
xbb_t dspb t vss vss vdd vdd bb_t sky130_fd_sc_hd__dfxtp_1
cw_dsp dsp_ck vss 1f                         $ wire estimate
cw_dspb dspb vss 1.5f                        $ wire estimate
.ends pd
