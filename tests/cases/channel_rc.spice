* ==============================================================================
* channel_rc.spice        Resistor channel with known coupling for tests
* ==============================================================================
* Each wire is a plain resistor of 20 + n ohm. Wire 4 couples equally to rx0
* and rx1, which is common mode for pair (0,1). Wire 6 couples to rx2 alone.

.subckt channel_rc tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 txc rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rxc ref
r0 tx0 rx0 20
r1 tx1 rx1 21
r2 tx2 rx2 22
r3 tx3 rx3 23
r4 tx4 rx4 24
r5 tx5 rx5 25
r6 tx6 rx6 26
r7 tx7 rx7 27
rc txc rxc 28

* coupling
c04 rx0 rx4 10f
c14 rx1 rx4 10f
c26 rx2 rx6 40f
.ends channel_rc
