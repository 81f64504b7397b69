* ==============================================================================
* rx_clock_fe.spice        Forwarded-clock replica, limiter and duty trim
* ==============================================================================

* ------------------------------------------------------------------------------
* Replica of rx_summer
* ------------------------------------------------------------------------------

* Sizes copy rx_summer device for device, so the replica delay tracks the
* data summer over corners. Keep the two files in step. The replica is not
* drawn, so it keeps its estimated wire loads.
.subckt rx_clock_fe_replica inp inn outp outn bias vdd vss
xmtp sp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=10 m=10
xmtn sn bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=10 m=10
xmip dn inp sp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.45 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmin dp inn sn vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.45 ad=34.8 as=34.8 pd=240.58 ps=240.58
xrdeg sp sn vss sky130_fd_pr__res_high_po_0p69 l=3.66
xrlpa dp vss vss sky130_fd_pr__res_high_po_2p85 l=6.41
xrlpb dp vss vss sky130_fd_pr__res_high_po_2p85 l=6.41
xrlna dn vss vss sky130_fd_pr__res_high_po_2p85 l=6.41
xrlnb dn vss vss sky130_fd_pr__res_high_po_2p85 l=6.41

* output lift
xrsp dp outp vss sky130_fd_pr__res_high_po_2p85 l=2.26
xrsn dn outn vss sky130_fd_pr__res_high_po_2p85 l=2.26
xrup outp vdd vss sky130_fd_pr__res_high_po_0p69 l=24.8
xrun outn vdd vss sky130_fd_pr__res_high_po_0p69 l=24.8

* estimated wire load
cw_outp outp vss 20f
cw_outn outn vss 20f
.ends rx_clock_fe_replica

* ------------------------------------------------------------------------------
* Mirror amplifier, differential to single-ended
* ------------------------------------------------------------------------------

* out is high when inp is above inn
.subckt rx_clock_fe_ota inp inn out bias vdd vss

* 4 units, 0.2 mA: slews about 10 mV/ps into the next inverter
xmt  tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4

* small pair, fully switched by the 0.28 V first-stage swing
xmp1 mir  inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2 out  inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* mirror sized for a low-capacitance diode node
xmn1 mir  mir vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2 out  mir vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends rx_clock_fe_ota

* ------------------------------------------------------------------------------
* Steered trim current
* ------------------------------------------------------------------------------

* mult units of about 1.7 uA, to posa when on is high, else to posb
.subckt rx_clock_fe_trim on onb posa posb bias vdd vss mult=1

* Long unit, sized for the cold corners, where a unit moves the high time
* least (about 3.3 ps at ss and -40 C).
xmsrc node bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=1.4 ad=0.319 as=0.319 pd=2.78 ps=2.78 mult={mult} m={mult}

* switches carry a few uA, minimum width
xmsa  posa onb node vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={mult} m={mult}
xmsb  posb on  node vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={mult} m={mult}
.ends rx_clock_fe_trim

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------

.subckt rx_clock_fe_inv in out vdd vss wp=2 wn=1
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rx_clock_fe_inv

* ==============================================================================
* Block
* ==============================================================================

.subckt rx_clock_fe pad dc0 dc1 dc2 dc3 bias ck ckb vdd vss

* ------------------------------------------------------------------------------
* Clock average
* ------------------------------------------------------------------------------

* 79 kohm into 0.4 pF, tau about 32 ns, ripple about 3 mV at 800 MHz.
* A run is far shorter than tau, so avg must start where it lands on the pad
* mean. A supply ramp lifts avg by k*vdd through the replica's input gate, so
* a run from the ramp with every other node at zero starts it at
*   avg = V1/2 - k*vdd,   V1 = vdd*Rt/(Rpu + 26.25 + Rt)
* with V1 the pad's 1 level, Rpu the far clock driver's pull-up impedance,
* 26.25 ohm the channel and Rt the termination. k is 0.220 at tt, 0.206 at ss
* and 0.233 at ff, so the start value can be below zero at ff.
xravg pad avg vss sky130_fd_pr__res_xhigh_po w=0.69 l=25
xcavg avg vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ------------------------------------------------------------------------------
* Replica summer
* ------------------------------------------------------------------------------

xrep pad avg rp rn bias vdd vss rx_clock_fe_replica

* gate capacitance that, with the limiter pair, matches eight slicer inputs
xmdp vdd rp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn vdd rn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Limiter first stage
* ------------------------------------------------------------------------------

* 12 units, 0.6 mA
xmlt  lt  bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=12 m=12

* Standard-Vt pair on purpose: with the gates near 0.3 V an lvt pair sits in
* triode at a 0.6 V drain and its gain falls to about 1.5.
xmlp  l1n rp lt vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmln  l1p rn lt vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* 2 kohm, common mode near 0.6 V, gain about 5
xrl1p l1p vss vss sky130_fd_pr__res_high_po w=0.69 l=3.13
xrl1n l1n vss vss sky130_fd_pr__res_high_po w=0.69 l=3.13

* ------------------------------------------------------------------------------
* Duty trim
* ------------------------------------------------------------------------------

* Code k puts k units on rp and 16-k on rn (one unit is fixed on rn), so
* code 8 is balanced. A higher code lengthens the high time of ck.

* The units steer into the replica outputs, so a unit is an offset against
* the pad's own edge. Steered into the limiter they lost the clock at ff,
* 1.71 V and 105 C, where the limiter no longer reaches the rails.

* minimum inverters, static inputs
xdi0 dc0 dcb0 vdd vss rx_clock_fe_inv
xdi1 dc1 dcb1 vdd vss rx_clock_fe_inv
xdi2 dc2 dcb2 vdd vss rx_clock_fe_inv
xdi3 dc3 dcb3 vdd vss rx_clock_fe_inv

xtr0 dc0 dcb0 rp rn bias vdd vss rx_clock_fe_trim mult=1
xtr1 dc1 dcb1 rp rn bias vdd vss rx_clock_fe_trim mult=2
xtr2 dc2 dcb2 rp rn bias vdd vss rx_clock_fe_trim mult=4
xtr3 dc3 dcb3 rp rn bias vdd vss rx_clock_fe_trim mult=8
xtrf vss vdd  rp rn bias vdd vss rx_clock_fe_trim mult=1

* ------------------------------------------------------------------------------
* To CMOS levels
* ------------------------------------------------------------------------------

xotap l1p l1n sep bias vdd vss rx_clock_fe_ota
xotan l1n l1p sen bias vdd vss rx_clock_fe_ota

* threshold set near the 0.72 V middle of the amplifier swing
xbp1 sep ckm  vdd vss rx_clock_fe_inv wp=1.75 wn=1
xbn1 sen ckbm vdd vss rx_clock_fe_inv wp=1.75 wn=1

* Weak cross-coupled pair: each clock edge is then the mean of a rising and a
* falling amplifier edge, which cancels most of the amplifier's duty error.
xcc1 ckm ckbm vdd vss rx_clock_fe_inv wp=1 wn=0.5
xcc2 ckbm ckm vdd vss rx_clock_fe_inv wp=1 wn=0.5

* 3x stage, drives 20 fF of delay-line input in about 30 ps
xbp2 ckm ck   vdd vss rx_clock_fe_inv wp=9 wn=3
xbn2 ckbm ckb vdd vss rx_clock_fe_inv wp=9 wn=3

.ends rx_clock_fe
