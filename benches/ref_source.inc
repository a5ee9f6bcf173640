* REFERENCE SOURCE OF EVERY BENCH
* Rising edge k lands at delay + k*20 ns, plus swing for even k and minus swing for odd k. The
* source stops low after twelve cycles. delay must be 0.84 ns or more, or the first edge would
* start before time zero.
.subckt ref_source pin level=1.8 delay=0 swing=0
.param ramp=1.6667n period=20n
vgen gen 0 pwl(0 0
+ {delay+0n+swing-ramp/2} 0 {delay+0n+swing+ramp/2} {level} {delay+0n+swing+period/2-ramp/2} {level} {delay+0n+swing+period/2+ramp/2} 0
+ {delay+20n-swing-ramp/2} 0 {delay+20n-swing+ramp/2} {level} {delay+20n-swing+period/2-ramp/2} {level} {delay+20n-swing+period/2+ramp/2} 0
+ {delay+40n+swing-ramp/2} 0 {delay+40n+swing+ramp/2} {level} {delay+40n+swing+period/2-ramp/2} {level} {delay+40n+swing+period/2+ramp/2} 0
+ {delay+60n-swing-ramp/2} 0 {delay+60n-swing+ramp/2} {level} {delay+60n-swing+period/2-ramp/2} {level} {delay+60n-swing+period/2+ramp/2} 0
+ {delay+80n+swing-ramp/2} 0 {delay+80n+swing+ramp/2} {level} {delay+80n+swing+period/2-ramp/2} {level} {delay+80n+swing+period/2+ramp/2} 0
+ {delay+100n-swing-ramp/2} 0 {delay+100n-swing+ramp/2} {level} {delay+100n-swing+period/2-ramp/2} {level} {delay+100n-swing+period/2+ramp/2} 0
+ {delay+120n+swing-ramp/2} 0 {delay+120n+swing+ramp/2} {level} {delay+120n+swing+period/2-ramp/2} {level} {delay+120n+swing+period/2+ramp/2} 0
+ {delay+140n-swing-ramp/2} 0 {delay+140n-swing+ramp/2} {level} {delay+140n-swing+period/2-ramp/2} {level} {delay+140n-swing+period/2+ramp/2} 0
+ {delay+160n+swing-ramp/2} 0 {delay+160n+swing+ramp/2} {level} {delay+160n+swing+period/2-ramp/2} {level} {delay+160n+swing+period/2+ramp/2} 0
+ {delay+180n-swing-ramp/2} 0 {delay+180n-swing+ramp/2} {level} {delay+180n-swing+period/2-ramp/2} {level} {delay+180n-swing+period/2+ramp/2} 0
+ {delay+200n+swing-ramp/2} 0 {delay+200n+swing+ramp/2} {level} {delay+200n+swing+period/2-ramp/2} {level} {delay+200n+swing+period/2+ramp/2} 0
+ {delay+220n-swing-ramp/2} 0 {delay+220n-swing+ramp/2} {level} {delay+220n-swing+period/2-ramp/2} {level} {delay+220n-swing+period/2+ramp/2} 0)
rsrc gen pin 50
cpin pin 0 10f
.ends ref_source
