* bias: threshold-difference beta multiplier and the vbp reference for the arrays

.subckt bias en vbp vdd vss

* ENABLE
xien enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* CORE
* The resistor carries the threshold difference of the two flavours plus an overdrive term that
* rises with temperature, so the array current rises 14 % from -40 C to 125 C. The core is 32
* copies of an 8 uA cell, so nb is stiff enough to charge the filter capacitor within the
* settling time.
xm1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 m=32 mult=32 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2 np nb ns vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 m=256 mult=256 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrb ns vss vss sky130_fd_pr__res_high_po w=1.41 l=125 m=32 mult=32  $ 29 kOhm a copy
xm3 nb np vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=32 mult=32 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 np np vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=32 mult=32 ad=2.32 as=2.32 pd=16.58 ps=16.58

* START-UP
xsp su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, about 1 uA once running
xsn su nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsk np su vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sized for the 32-copy mirror

* POWER-DOWN
xpd1 nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd2 np en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd3 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE FILTER
* The flicker and resistor noise of the core reach every array branch through xm5, so its gate
* is filtered at about 200 Hz (16 MOhm, 48 pF with the gate of xm5 at tt).
xrf nb ng vss sky130_fd_pr__res_high_po w=0.35 l=16000
xcf vss ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=16 mult=16 ad=5.8 as=5.8 pd=40.58 ps=40.58

* FILTER BYPASS
* xbp shorts the filter resistor from en low until dl has charged, 1.0 to 2.7 us after en, so
* ng follows nb at start-up. Its channel charge lowers ng by about 0.1 mV when it opens, which
* moves vbp by 0.06 % at most. xbp sits in a p-well isolated by deep n-well and tied to nb,
* because its junction leakage in the substrate moved ng by over 1 mV through xrf at ss, 125 C.
xdp dl enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 1 uA into 1.7 pF
xdn dl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdc vss dl vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin sw dl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip sw dl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbp nb sw ng nb sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VBP REFERENCE (sixteen array units of 4 Ic)
* vbp carries about 40 pF of array gates. Sixteen units bring its source resistance to about
* 0.5 kOhm, so vbp recovers from a code step with a time constant near 25 ns, not 100 ns.
* xm5 matches the core diode, so vbp keeps its value and temperature slope. Its own flicker noise
* is not filtered and is the largest part left at 10 kHz.
xm5 vbp ng vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 m=60 mult=60 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 60 times one core diode
xrd vdd sd vss sky130_fd_pr__res_high_po w=2.85 l=53 m=16 mult=16
xdio vbp vbp sd vdd sky130_fd_pr__pfet_01v8 w=57 l=1 m=16 mult=16 ad=16.5 as=16.5 pd=114.6 ps=114.6  $ sixteen array units, so each unit mirrors a sixteenth
cwv vbp vss 20f  $ wire estimate
.ends bias
