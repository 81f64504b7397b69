* ==============================================================================
* channel_twisted.spice          Pure resistor channel for the model's tests
* ==============================================================================
* Each wire is a 26 ohm resistor with no coupling, so with the pulse bench's
* pads each wire is a two-pole RC network with a closed-form response.

.subckt channel_twisted tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 txc rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rxc ref
r0 tx0 rx0 26
r1 tx1 rx1 26
r2 tx2 rx2 26
r3 tx3 rx3 26
r4 tx4 rx4 26
r5 tx5 rx5 26
r6 tx6 rx6 26
r7 tx7 rx7 26
rc txc rxc 26
.ends channel_twisted
