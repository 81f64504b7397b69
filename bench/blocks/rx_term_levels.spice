rx_term resistance at the 0, mid and 1 levels at one code
* ==============================================================================
* rx_term_levels.spice        Termination at the wire levels, one code
* ==============================================================================

.include ../../spice/rx_term.spice

* trained termination code, set by --at code=N
.param code = 32

* ------------------------------------------------------------------------------
* Supplies and code
* ------------------------------------------------------------------------------

vvdd vdd 0 {vdd}
vvss vss 0 0

vz0 zn0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vz1 zn1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vz2 zn2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vz3 zn3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vz4 zn4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vz5 zn5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}

* ------------------------------------------------------------------------------
* Far driver through the channel, 50 + 26.25 ohm
* ------------------------------------------------------------------------------

vfar far 0 {vdd}
rfar far pad 76.25
cpad pad 0 150f
xterm pad tap zn0 zn1 zn2 zn3 zn4 zn5 vdd vss rx_term

.control
set num_threads=1

* The 1 level is the far driver at vdd, the mid level the driver in mid
* mode at vdd/2, and the 0 level a 10 mV step from ground, which gives the
* leg's incremental resistance there.
op
let supply = v(vdd)
let code_bits = v(zn0)/supply + 2*v(zn1)/supply + 4*v(zn2)/supply + 8*v(zn3)/supply + 16*v(zn4)/supply + 32*v(zn5)/supply
let one_v = v(pad)
let one_ohm = v(pad)/(-i(vfar))
set supply = "$&supply"
set code_bits = "$&code_bits"
set one_v = "$&one_v"
set one_ohm = "$&one_ohm"
destroy all

let half = $supply / 2
alter vfar dc = half
op
let mid_v = v(pad)
let mid_ohm = v(pad)/(-i(vfar))
set mid_v = "$&mid_v"
set mid_ohm = "$&mid_ohm"
destroy all

alter vfar dc = 0.01
op
let zero_v = v(pad)
let zero_ohm = v(pad)/(-i(vfar))
set zero_v = "$&zero_v"
set zero_ohm = "$&zero_ohm"
destroy all

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo "code = $code_bits"
echo "level_one_v = $one_v"
echo "level_mid_v = $mid_v"
echo "level_zero_v = $zero_v"
echo "rterm_one_ohm = $one_ohm"
echo "rterm_mid_ohm = $mid_ohm"
echo "rterm_zero_ohm = $zero_ohm"
.endc
.end
