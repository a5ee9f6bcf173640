* div8: filter clock, ck_dco divided by 8 in three TSPC toggle stages

* TSPC TOGGLE STAGE
* q inverts on every rising edge of ck. Each clocked device sits next to the dynamic node it
* gates, so that no stack node can share charge with x, y or q while they hold.
.subckt div8_toggle ck q vdd vss
xstage ck q vdd vss x y div8_toggle_nodes
.ends

.subckt div8_toggle_nodes ck q vdd vss x y
* stage 1
xp1d s1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1c x ck s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1d x q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 2
xp2 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn2x y x s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2c s2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3
xp3 q y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn3c q ck s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3y s3 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt div8_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt div8_inv2 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.04 ps=4.04
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* TSPC TOGGLE STAGE WITH KEEPERS
* The same stage for the slower clocks. x and y float for a whole high phase and q for a whole
* low phase. Each keeper is fed back through a long device (L = 1 um) that the stage overdrives.
* The pull-downs on x and y are clocked, so that neither fights the pmos that charges its node
* in the low phase: at ss and -40 C an unclocked keeper on x held it near 0.66 V.
.subckt div8_toggle_kept ck q vdd vss
xstage ck q vdd vss x y div8_toggle_nodes

* x, held low in the high phase
xkx x x_k vdd vss div8_inv_min
xkxn x x_k kx_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkxc kx_mid ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* y, held either way in the high phase
xky y y_k vdd vss div8_inv_min
xkyp y y_k vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkyn y y_k ky_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkyc ky_mid ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* q, held either way in the low phase
xkq q q_k vdd vss div8_inv_min
xkqp q q_k vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqn q q_k vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt div8_inv_min a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* DIVIDER
.subckt div8 ck_dco dsp_ck vdd vss

* clock input
* A small first inverter keeps the load on ck_dco low.
xib0 ck_dco ckb vdd vss div8_inv
xib1 ckb cki vdd vss div8_inv2

* divide by 8
xt1 cki q1 vdd vss div8_toggle
xt2 q1 q2 vdd vss div8_toggle_kept
xt3 q2 q3 vdd vss div8_toggle_kept

* output
xo1 q3 q3b vdd vss div8_inv
xo2 q3b dsp_ck vdd vss div8_inv2

* wire estimates
cwck cki vss 1f
cwq1 q1 vss 1f
cwq2 q2 vss 1f
cwo dsp_ck vss 2f
.ends
