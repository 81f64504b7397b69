rx_term DC resistance at tt
* ==============================================================================
* rx_term.spice        Termination leg resistance at the 1 level
* ==============================================================================

.include ../../spice/rx_term.spice

* ------------------------------------------------------------------------------
* Supplies and code
* ------------------------------------------------------------------------------

vvdd vdd 0 {vdd}
vvss vss 0 0

vz0 zn0 0 0
vz1 zn1 0 0
vz2 zn2 0 0
vz3 zn3 0 0
vz4 zn4 0 0
vz5 zn5 0 {vdd}

* ------------------------------------------------------------------------------
* Pad forced at the 1 level
* ------------------------------------------------------------------------------

vpad pad 0 0.71
xterm pad tap zn0 zn1 zn2 zn3 zn4 zn5 vdd vss rx_term

.control
set num_threads=1

* code 32 at the 1 level and near ground
op
let r32 = -0.71/i(vpad)
echo "rterm_ohm = $&r32"
alter vpad dc=0.05
op
let r32low = -0.05/i(vpad)
echo "rterm_low_ohm = $&r32low"
alter vpad dc=0.71

* code 1
alter vz5 dc=0
alter vz0 dc=$&v(vdd)
op
let r1 = -0.71/i(vpad)
echo "rterm_unit_ohm = $&r1"

* code 63
alter vz1 dc=$&v(vdd)
alter vz2 dc=$&v(vdd)
alter vz3 dc=$&v(vdd)
alter vz4 dc=$&v(vdd)
alter vz5 dc=$&v(vdd)
op
let r63 = -0.71/i(vpad)
echo "rterm_code63_ohm = $&r63"
.endc
.end
