tx_decap block bench, supply loop with 400 pH in each lead
* ==============================================================================
* tx_decap.spice        Supply loop Q and die impedance of tx_decap
* ==============================================================================

.include ../../spice/tx_decap.spice

* ------------------------------------------------------------------------------
* Die impedance, damped and undamped
* ------------------------------------------------------------------------------

* A 1 A AC current into the die rails reads the impedance as a voltage. The
* undamped copy is the same NMOS capacitor with no series resistor.
vsup     sup    0       {vdd}
lvdd     sup    vdd     400p
lvss     vss    0       400p
xdut     vdd    vss     tx_decap
iac      vss    vdd     dc 0 ac 1

vsup_u   sup_u  0       {vdd}
lvdd_u   sup_u  vdd_u   400p
lvss_u   vss_u  0       400p
xcap_u   vss_u  vdd_u   vss_u vss_u sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4000
iac_u    vss_u  vdd_u   dc 0 ac 1

* ------------------------------------------------------------------------------
* Series loop, for Q from the current bandwidth
* ------------------------------------------------------------------------------

vloop    sup_l  0       dc {vdd} ac 1
lvdd_l   sup_l  vdd_l   400p
lvss_l   vss_l  0       400p
xloop    vdd_l  vss_l   tx_decap

* ------------------------------------------------------------------------------
* Decap alone, for its capacitance
* ------------------------------------------------------------------------------

vcap     vdd_c  0       dc {vdd} ac 1
xcap     vdd_c  0       tx_decap

.control
set num_threads=1
ac dec 400 1meg 10g

let zdie = mag(v(vdd) - v(vss))
let zdie_u = mag(v(vdd_u) - v(vss_u))
let iloop = mag(vloop#branch)
let decap_peak_ohm = vecmax(zdie)
let decap_peak_undamped_ohm = vecmax(zdie_u)

* For a series RLC, f0 = sqrt(f1*f2) and Q = f0/(f2 - f1) at any Q.
let ipeak = vecmax(iloop)
let i3db = ipeak / sqrt(2)
let f1 = -1
let f2 = -1
meas ac f1 when iloop=$&i3db rise=1 > /dev/null
meas ac f2 when iloop=$&i3db fall=1 > /dev/null
let decap_loop_q = -1
let decap_resonance_mhz = -1
if f1 > 0
  if f2 > f1
    let decap_loop_q = sqrt(f1 * f2) / (f2 - f1)
    let decap_resonance_mhz = sqrt(f1 * f2) / 1e6
  end
end

let decap_cap_nf = real(mag(vcap#branch[0]) / (2 * pi * frequency[0])) * 1e9

print decap_cap_nf
print decap_loop_q
print decap_resonance_mhz
print decap_peak_ohm
print decap_peak_undamped_ohm
.endc

.end
