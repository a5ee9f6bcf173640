* osc_fine: 6-bit fine current array, 15 unary branches of 4 If and two binary ones, steered into vr

.subckt osc_fine fine_t14 fine_t13 fine_t12 fine_t11 fine_t10 fine_t9 fine_t8 fine_t7 fine_t6 fine_t5 fine_t4 fine_t3 fine_t2 fine_t1 fine_t0 fine_b1 fine_b0 vbp vr vdd vss

* UNARY BRANCHES (4 If)
xt14 fine_t14 vbp vr vdd vss osc_fine_branch l_res=198 l_pmos=4
xt13 fine_t13 vbp vr vdd vss osc_fine_branch l_res=198 l_pmos=4
xt12 fine_t12 vbp vr vdd vss osc_fine_branch l_res=198 l_pmos=4
xt11 fine_t11 vbp vr vdd vss osc_fine_branch l_res=198 l_pmos=4
xt10 fine_t10 vbp vr vdd vss osc_fine_branch l_res=198 l_pmos=4
xt9 fine_t9 vbp vr vdd vss osc_fine_branch l_res=198 l_pmos=4
xt8 fine_t8 vbp vr vdd vss osc_fine_branch l_res=198 l_pmos=4
xt7 fine_t7 vbp vr vdd vss osc_fine_branch l_res=198 l_pmos=4
xt6 fine_t6 vbp vr vdd vss osc_fine_branch l_res=198 l_pmos=4
xt5 fine_t5 vbp vr vdd vss osc_fine_branch l_res=198 l_pmos=4
xt4 fine_t4 vbp vr vdd vss osc_fine_branch l_res=198 l_pmos=4
xt3 fine_t3 vbp vr vdd vss osc_fine_branch l_res=198 l_pmos=4
xt2 fine_t2 vbp vr vdd vss osc_fine_branch l_res=198 l_pmos=4
xt1 fine_t1 vbp vr vdd vss osc_fine_branch l_res=198 l_pmos=4
xt0 fine_t0 vbp vr vdd vss osc_fine_branch l_res=198 l_pmos=4

* BINARY BRANCHES (same width at twice and four times the length)
xb1 fine_b1 vbp vr vdd vss osc_fine_branch l_res=396 l_pmos=8
xb0 fine_b0 vbp vr vdd vss osc_fine_branch l_res=794 l_pmos=16

* WIRE
cwv vbp vss 20f  $ wire estimate, vbp across the array
cwr vr vss 20f  $ wire estimate, vr across the array
.ends osc_fine

.subckt osc_fine_branch in vbp vr vdd vss l_res=198 l_pmos=4
xr vdd s vss sky130_fd_pr__res_high_po w=0.35 l={l_res}
xp d vbp s vdd sky130_fd_pr__pfet_01v8 w=8.6 l={l_pmos} ad=2.49 as=2.49 pd=17.8 ps=17.8
xon vr gon d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdump vss gdump d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrv in gdump gon vdd vss osc_fine_driver
.ends osc_fine_branch

* Same stages as the coarse driver, so a fine switch moves with the coarse switches of the same code
* edge. The devices are drawn at L = 0.2 um to bring the delay into the load-free small stages to
* that of the coarse driver.
.subckt osc_fine_driver in gdump gon vdd vss

* INPUT
xn1 x in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 x in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the split stage and, through the gate, b

* SPLIT
xn2 a x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 a x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtn x vdd b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp x vss b vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xln1 a b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so the pair only trims the crossing
xlp1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln2 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
xn3 gon a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 gon a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn4 gdump b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 gdump b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends osc_fine_driver
