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
xres0 vdd sb0 vss sky130_fd_pr__res_high_po w=2.85 l=212  $ Ic units, four times the 4 Ic resistor
xsrc0 db0 vbp sb0 vdd sky130_fd_pr__pfet_01v8 w=13.94 l=1 ad=4.04 as=4.04 pd=28.5 ps=28.5
xon0 vr gon0 db0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump0 vss gdump0 db0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xres1 vdd sb1 vss sky130_fd_pr__res_high_po w=2.85 l=212 m=2 mult=2  $ Ic units, four times the 4 Ic resistor
xsrc1 db1 vbp sb1 vdd sky130_fd_pr__pfet_01v8 w=13.94 l=1 m=2 mult=2 ad=4.04 as=4.04 pd=28.5 ps=28.5
xon1 vr gon1 db1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump1 vss gdump1 db1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xres2 vdd sb2 vss sky130_fd_pr__res_high_po w=2.85 l=53
xsrc2 db2 vbp sb2 vdd sky130_fd_pr__pfet_01v8 w=57 l=1 ad=16.5 as=16.5 pd=115 ps=115
xon2 vr gon2 db2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdump2 vss gdump2 db2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xres3 vdd sb3 vss sky130_fd_pr__res_high_po w=2.85 l=53 m=2 mult=2
xsrc3 db3 vbp sb3 vdd sky130_fd_pr__pfet_01v8 w=57 l=1 m=2 mult=2 ad=16.5 as=16.5 pd=115 ps=115
xon3 vr gon3 db3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdump3 vss gdump3 db3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xres4 vdd sb4 vss sky130_fd_pr__res_high_po w=2.85 l=53 m=4 mult=4
xsrc4 db4 vbp sb4 vdd sky130_fd_pr__pfet_01v8 w=57 l=1 m=4 mult=4 ad=16.5 as=16.5 pd=115 ps=115
xon4 vr gon4 db4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdump4 vss gdump4 db4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

xres5 vdd sb5 vss sky130_fd_pr__res_high_po w=2.85 l=53 m=8 mult=8
xsrc5 db5 vbp sb5 vdd sky130_fd_pr__pfet_01v8 w=57 l=1 m=8 mult=8 ad=16.5 as=16.5 pd=115 ps=115
xon5 vr gon5 db5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdump5 vss gdump5 db5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

xres6 vdd sb6 vss sky130_fd_pr__res_high_po w=2.85 l=53 m=16 mult=16
xsrc6 db6 vbp sb6 vdd sky130_fd_pr__pfet_01v8 w=57 l=1 m=16 mult=16 ad=16.5 as=16.5 pd=115 ps=115
xon6 vr gon6 db6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdump6 vss gdump6 db6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

xres7 vdd sb7 vss sky130_fd_pr__res_high_po w=2.85 l=53 m=32 mult=32
xsrc7 db7 vbp sb7 vdd sky130_fd_pr__pfet_01v8 w=57 l=1 m=32 mult=32 ad=16.5 as=16.5 pd=115 ps=115
xon7 vr gon7 db7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdump7 vss gdump7 db7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DRIVERS
* Every bit has the same driver and the same gate load (switches plus gate-only dummies on vr,
* biased like the switches), so the eight bits switch together whatever their weight.
xdrv0 coarse0 gdump0 gon0 vdd vss osc_coarse_driver
xdon0 vr gon0 vr vdd sky130_fd_pr__pfet_01v8 w=127 l=0.15 ad=36.8 as=36.8 pd=255 ps=255
xddump0 vr gdump0 vr vdd sky130_fd_pr__pfet_01v8 w=127 l=0.15 ad=36.8 as=36.8 pd=255 ps=255
xdrv1 coarse1 gdump1 gon1 vdd vss osc_coarse_driver
xdon1 vr gon1 vr vdd sky130_fd_pr__pfet_01v8 w=126 l=0.15 ad=36.5 as=36.5 pd=253 ps=253
xddump1 vr gdump1 vr vdd sky130_fd_pr__pfet_01v8 w=126 l=0.15 ad=36.5 as=36.5 pd=253 ps=253
xdrv2 coarse2 gdump2 gon2 vdd vss osc_coarse_driver
xdon2 vr gon2 vr vdd sky130_fd_pr__pfet_01v8 w=124 l=0.15 ad=36 as=36 pd=249 ps=249
xddump2 vr gdump2 vr vdd sky130_fd_pr__pfet_01v8 w=124 l=0.15 ad=36 as=36 pd=249 ps=249
xdrv3 coarse3 gdump3 gon3 vdd vss osc_coarse_driver
xdon3 vr gon3 vr vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=241 ps=241
xddump3 vr gdump3 vr vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=241 ps=241
xdrv4 coarse4 gdump4 gon4 vdd vss osc_coarse_driver
xdon4 vr gon4 vr vdd sky130_fd_pr__pfet_01v8 w=112 l=0.15 ad=32.5 as=32.5 pd=225 ps=225
xddump4 vr gdump4 vr vdd sky130_fd_pr__pfet_01v8 w=112 l=0.15 ad=32.5 as=32.5 pd=225 ps=225
xdrv5 coarse5 gdump5 gon5 vdd vss osc_coarse_driver
xdon5 vr gon5 vr vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.8 as=27.8 pd=193 ps=193
xddump5 vr gdump5 vr vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.8 as=27.8 pd=193 ps=193
xdrv6 coarse6 gdump6 gon6 vdd vss osc_coarse_driver
xdon6 vr gon6 vr vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.6 as=18.6 pd=129 ps=129
xddump6 vr gdump6 vr vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.6 as=18.6 pd=129 ps=129
xdrv7 coarse7 gdump7 gon7 vdd vss osc_coarse_driver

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

.subckt osc_coarse_driver in gdump gon vdd vss
xna gbar in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpa gbar in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb gdump gbar vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpb gdump gbar vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xnc gon gdump vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xpc gon gdump vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
cwa gbar vss 2f  $ wire estimate
.ends osc_coarse_driver
