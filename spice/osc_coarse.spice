* osc_coarse: 8-bit binary current array steered into the ring supply vr

.subckt osc_coarse coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 vbp vr vdd vss

* ALWAYS-ON BRANCH I0 (16 units of 4 Ic)
* The fixed-width resistor wrappers drop m, so the generic res_high_po is used with its width.
xr0 vdd s0 vss sky130_fd_pr__res_high_po w=2.85 l=53 m=16 mult=16
xp0 d0 vbp s0 vdd sky130_fd_pr__pfet_01v8 w=57 l=1 m=16 mult=16 ad=16.5 as=16.5 pd=115 ps=115
xs0 vr vss d0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BRANCHES
* Each bit steers its current either into vr or into vss, so the sources never leave saturation
* and the large gate area on vbp is not kicked when a bit switches.
* The dump switch is narrower than the on switch so that the branch node sits at nearly the same
* level whichever way the current goes. A level step there costs the branch node's charge at
* every turn-on, which shows up as a phase step at a carry.

xres0 vdd sb0 vss sky130_fd_pr__res_high_po w=2.85 l=212  $ Ic units, four times the 4 Ic resistor
xsrc0 db0 vbp sb0 vdd sky130_fd_pr__pfet_01v8 w=13.94 l=1 ad=4.04 as=4.04 pd=28.5 ps=28.5
xon0 vr gon0 db0 vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xdump0 vss gdump0 db0 vdd sky130_fd_pr__pfet_01v8 w=0.525 l=0.15 ad=0.1522 as=0.1522 pd=1.63 ps=1.63

xres1 vdd sb1 vss sky130_fd_pr__res_high_po w=2.85 l=212 m=2 mult=2
xsrc1 db1 vbp sb1 vdd sky130_fd_pr__pfet_01v8 w=13.94 l=1 m=2 mult=2 ad=4.04 as=4.04 pd=28.5 ps=28.5
xon1 vr gon1 db1 vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xdump1 vss gdump1 db1 vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68

xres2 vdd sb2 vss sky130_fd_pr__res_high_po w=2.85 l=53
xsrc2 db2 vbp sb2 vdd sky130_fd_pr__pfet_01v8 w=57 l=1 ad=16.5 as=16.5 pd=115 ps=115
xon2 vr gon2 db2 vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
xdump2 vss gdump2 db2 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

xres3 vdd sb3 vss sky130_fd_pr__res_high_po w=2.85 l=53 m=2 mult=2
xsrc3 db3 vbp sb3 vdd sky130_fd_pr__pfet_01v8 w=57 l=1 m=2 mult=2 ad=16.5 as=16.5 pd=115 ps=115
xon3 vr gon3 db3 vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 m=2 mult=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
xdump3 vss gdump3 db3 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 m=2 mult=2 ad=0.609 as=0.609 pd=4.78 ps=4.78

xres4 vdd sb4 vss sky130_fd_pr__res_high_po w=2.85 l=53 m=4 mult=4
xsrc4 db4 vbp sb4 vdd sky130_fd_pr__pfet_01v8 w=57 l=1 m=4 mult=4 ad=16.5 as=16.5 pd=115 ps=115
xon4 vr gon4 db4 vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 m=4 mult=4 ad=1.566 as=1.566 pd=11.38 ps=11.38
xdump4 vss gdump4 db4 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 m=4 mult=4 ad=0.609 as=0.609 pd=4.78 ps=4.78

xres5 vdd sb5 vss sky130_fd_pr__res_high_po w=2.85 l=53 m=8 mult=8
xsrc5 db5 vbp sb5 vdd sky130_fd_pr__pfet_01v8 w=57 l=1 m=8 mult=8 ad=16.5 as=16.5 pd=115 ps=115
xon5 vr gon5 db5 vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 m=8 mult=8 ad=1.566 as=1.566 pd=11.38 ps=11.38
xdump5 vss gdump5 db5 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 m=8 mult=8 ad=0.609 as=0.609 pd=4.78 ps=4.78

xres6 vdd sb6 vss sky130_fd_pr__res_high_po w=2.85 l=53 m=16 mult=16
xsrc6 db6 vbp sb6 vdd sky130_fd_pr__pfet_01v8 w=57 l=1 m=16 mult=16 ad=16.5 as=16.5 pd=115 ps=115
xon6 vr gon6 db6 vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 m=16 mult=16 ad=1.566 as=1.566 pd=11.38 ps=11.38
xdump6 vss gdump6 db6 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 m=16 mult=16 ad=0.609 as=0.609 pd=4.78 ps=4.78

xres7 vdd sb7 vss sky130_fd_pr__res_high_po w=2.85 l=53 m=32 mult=32
xsrc7 db7 vbp sb7 vdd sky130_fd_pr__pfet_01v8 w=57 l=1 m=32 mult=32 ad=16.5 as=16.5 pd=115 ps=115
xon7 vr gon7 db7 vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 m=32 mult=32 ad=1.566 as=1.566 pd=11.38 ps=11.38
xdump7 vss gdump7 db7 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 m=32 mult=32 ad=0.609 as=0.609 pd=4.78 ps=4.78

* DRIVERS
* Every bit has the same driver and the same gate load, 172.8 um of switch gate on each line
* (switches plus gate-only dummies on vr, biased like the switches), so the bits switch together
* whatever their weight. The gon and gdump lines of a bit move in opposite directions at the same
* instant, so the charge that their dummies couple into vr cancels within the bit.
xdrv0 coarse0 gdump0 gon0 vdd vss osc_coarse_driver
xdon0 vr gon0 vr vdd sky130_fd_pr__pfet_01v8 w=171.45 l=0.15 ad=49.7205 as=49.7205 pd=343.48 ps=343.48
xddump0 vr gdump0 vr vdd sky130_fd_pr__pfet_01v8 w=172.275 l=0.15 ad=49.9597 as=49.9597 pd=345.13 ps=345.13
xdrv1 coarse1 gdump1 gon1 vdd vss osc_coarse_driver
xdon1 vr gon1 vr vdd sky130_fd_pr__pfet_01v8 w=170.1 l=0.15 ad=49.329 as=49.329 pd=340.78 ps=340.78
xddump1 vr gdump1 vr vdd sky130_fd_pr__pfet_01v8 w=171.75 l=0.15 ad=49.8075 as=49.8075 pd=344.08 ps=344.08
xdrv2 coarse2 gdump2 gon2 vdd vss osc_coarse_driver
xdon2 vr gon2 vr vdd sky130_fd_pr__pfet_01v8 w=167.4 l=0.15 ad=48.546 as=48.546 pd=335.38 ps=335.38
xddump2 vr gdump2 vr vdd sky130_fd_pr__pfet_01v8 w=170.7 l=0.15 ad=49.503 as=49.503 pd=341.98 ps=341.98
xdrv3 coarse3 gdump3 gon3 vdd vss osc_coarse_driver
xdon3 vr gon3 vr vdd sky130_fd_pr__pfet_01v8 w=162 l=0.15 ad=46.98 as=46.98 pd=324.58 ps=324.58
xddump3 vr gdump3 vr vdd sky130_fd_pr__pfet_01v8 w=168.6 l=0.15 ad=48.894 as=48.894 pd=337.78 ps=337.78
xdrv4 coarse4 gdump4 gon4 vdd vss osc_coarse_driver
xdon4 vr gon4 vr vdd sky130_fd_pr__pfet_01v8 w=151.2 l=0.15 ad=43.848 as=43.848 pd=302.98 ps=302.98
xddump4 vr gdump4 vr vdd sky130_fd_pr__pfet_01v8 w=164.4 l=0.15 ad=47.676 as=47.676 pd=329.38 ps=329.38
xdrv5 coarse5 gdump5 gon5 vdd vss osc_coarse_driver
xdon5 vr gon5 vr vdd sky130_fd_pr__pfet_01v8 w=129.6 l=0.15 ad=37.584 as=37.584 pd=259.78 ps=259.78
xddump5 vr gdump5 vr vdd sky130_fd_pr__pfet_01v8 w=156 l=0.15 ad=45.24 as=45.24 pd=312.58 ps=312.58
xdrv6 coarse6 gdump6 gon6 vdd vss osc_coarse_driver
xdon6 vr gon6 vr vdd sky130_fd_pr__pfet_01v8 w=86.4 l=0.15 ad=25.056 as=25.056 pd=173.38 ps=173.38
xddump6 vr gdump6 vr vdd sky130_fd_pr__pfet_01v8 w=139.2 l=0.15 ad=40.368 as=40.368 pd=278.98 ps=278.98
xdrv7 coarse7 gdump7 gon7 vdd vss osc_coarse_driver
xddump7 vr gdump7 vr vdd sky130_fd_pr__pfet_01v8 w=105.6 l=0.15 ad=30.624 as=30.624 pd=211.78 ps=211.78

* WIRE
cwv vbp vss 30f  $ wire estimate, vbp across the array
cwr vr vss 40f  $ wire estimate, vr across the array
cwon0 gon0 vss 15f  $ wire estimate, gate line along the array
cwdump0 gdump0 vss 15f  $ wire estimate, gate line along the array
cwon1 gon1 vss 15f  $ wire estimate, gate line along the array
cwdump1 gdump1 vss 15f  $ wire estimate, gate line along the array
cwon2 gon2 vss 15f  $ wire estimate, gate line along the array
cwdump2 gdump2 vss 15f  $ wire estimate, gate line along the array
cwon3 gon3 vss 15f  $ wire estimate, gate line along the array
cwdump3 gdump3 vss 15f  $ wire estimate, gate line along the array
cwon4 gon4 vss 15f  $ wire estimate, gate line along the array
cwdump4 gdump4 vss 15f  $ wire estimate, gate line along the array
cwon5 gon5 vss 15f  $ wire estimate, gate line along the array
cwdump5 gdump5 vss 15f  $ wire estimate, gate line along the array
cwon6 gon6 vss 15f  $ wire estimate, gate line along the array
cwdump6 gdump6 vss 15f  $ wire estimate, gate line along the array
cwon7 gon7 vss 15f  $ wire estimate, gate line along the array
cwdump7 gdump7 vss 15f  $ wire estimate, gate line along the array
.ends osc_coarse

* The input stage splits the code bit into a true path (xn2/xp2) and a complement path through an
* always-on transmission gate (xtn/xtp) of about the same delay. The weak cross-coupled pair holds
* a and b complementary, so gon and gdump leave the output stages together for a rising and for a
* falling code bit.
.subckt osc_coarse_driver in gdump gon vdd vss

* INPUT
xn1 x in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 x in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ also drives b through the gate

* SPLIT
xn2 a x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 a x vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtn x vdd b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ delay of xn2/xp2 into the same load
xtp x vss b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln1 a b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ a quarter of the split stage
xlp1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 b a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
* Equal rise and fall into about 0.3 pF of line, so the two lines cross near mid-rail.
xn3 gon a vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp3 gon a vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
xn4 gdump b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp4 gdump b vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
cwa a vss 1f  $ wire estimate
cwb b vss 1f  $ wire estimate
.ends osc_coarse_driver
