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
xon vr g d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdump vss in d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn g in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp g in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends osc_fine_branch
