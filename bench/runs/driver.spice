Driver impedance at the trained codes
* ==============================================================================
* driver.spice        tx_driver pull-up and pull-down at the trained codes
* ==============================================================================

.include models.spice
.include cells.spice
.include codes.spice

* ------------------------------------------------------------------------------
* Supplies and codes
* ------------------------------------------------------------------------------

vvdd     vdd      0  {vdd}
vvss     vss      0  0
vhigh    high     0  {vdd}
vlow     low      0  0

vzp0     zp0      0  {zp0*vdd}
vzp1     zp1      0  {zp1*vdd}
vzp2     zp2      0  {zp2*vdd}
vzp3     zp3      0  {zp3*vdd}
vzp4     zp4      0  {zp4*vdd}
vzp5     zp5      0  {zp5*vdd}
vzn0     zn0      0  {zn0*vdd}
vzn1     zn1      0  {zn1*vdd}
vzn2     zn2      0  {zn2*vdd}
vzn3     zn3      0  {zn3*vdd}
vzn4     zn4      0  {zn4*vdd}
vzn5     zn5      0  {zn5*vdd}

* ------------------------------------------------------------------------------
* Driver at the 1 level and near the 0 level
* ------------------------------------------------------------------------------

vpadup   padup    0  0.71
xup      high zp0 zp1 zp2 zp3 zp4 zp5 zn0 zn1 zn2 zn3 zn4 zn5 low padup vdd vss tx_driver

vpaddown paddown  0  0.05
xdown    low  zp0 zp1 zp2 zp3 zp4 zp5 zn0 zn1 zn2 zn3 zn4 zn5 low paddown vdd vss tx_driver

.control
set num_threads=1
op
let supply = v(vdd)
let pad_up = v(padup)
let pad_down = v(paddown)
let current_up = i(vpadup)
let current_down = -i(vpaddown)
echo "supply $&supply"
echo "pad_up $&pad_up"
echo "pad_down $&pad_down"
echo "current_up $&current_up"
echo "current_down $&current_down"
rusage all
.endc

.end
