Menip lane kick: lift of the clock average by the supply ramp
* ==============================================================================
* lane_kick.spice        Clock average lifted by the supply ramp
* ==============================================================================
* The supply ramp lifts the clock front end's average through the replica's
* input gate, and the average's time constant is longer than the lane's
* start-up window. A copy of the front end with its own bias, started from
* zero on the lane's ramp with its pad held at 0 V, gives the lift, which
* lane.tcl takes off the average's initial value. lane.tcl writes the
* included files as for lane.spice.

.include models.spice
.include cells.spice
.include ramp.spice

vsupply   vdd   0  exp(0 {vdd} 0 {ramp_tau} 1 1)
xbias     bias  vdd 0 rx_bias

* the clock pad behind its termination, at rest
rpad      pad   0  50

* duty trim at its nominal code 8
xfe       pad 0 0 0 vdd bias ck ckb vdd 0 rx_clock_fe

* the delay line's input inverters
cload_ck  ck    0  10f
cload_ckb ckb   0  10f

.tran 10p {ramp + 1n} uic
* the lift at its peak, a few ns into the supply's rise
.meas tran clock_kick_v max v(xfe.avg)

.control
set num_threads=1
run
rusage all
.endc

.end
