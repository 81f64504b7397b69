Driver leg currents of each code bit
* ==============================================================================
* driver_legs.spice        tx_driver legs of each code bit at the pad levels
* ==============================================================================

.include models.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supplies and code bits
* ------------------------------------------------------------------------------

vvdd     vdd      0  {vdd}
vvss     vss      0  0
vhigh    high     0  {vdd}
vlow     low      0  0

vc0      c0       0  0
vc1      c1       0  0
vc2      c2       0  0
vc3      c3       0  0
vc4      c4       0  0
vc5      c5       0  0

* ------------------------------------------------------------------------------
* Driver at the 1 level and near the 0 level
* ------------------------------------------------------------------------------

* With the pad held by a source every bit's legs sit between the pad and a
* rail on their own gate and code rail, so leg currents add. Code 0 and the
* six single bits give every code, and the driver's operating point, which
* needs gmin stepping at ff, is solved 7 times rather than 64.
vpadup   padup    0  0.71
xup      high c0 c1 c2 c3 c4 c5 c0 c1 c2 c3 c4 c5 low padup vdd vss tx_driver

vpaddown paddown  0  0.05
xdown    low  c0 c1 c2 c3 c4 c5 c0 c1 c2 c3 c4 c5 low paddown vdd vss tx_driver

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
echo "supply $supply"
echo "levels up 0.71 down 0.05"
let iup = i(vpadup)
let idown = -i(vpaddown)
echo "leg 0 up $&iup down $&idown"
destroy all

foreach bit 0 1 2 3 4 5
  alter vc$bit dc = $supply
  op
  let iup = i(vpadup)
  let idown = -i(vpaddown)
  let code = 2 ^ $bit
  echo "leg $&code up $&iup down $&idown"
  alter vc$bit dc = 0
  destroy all
end
rusage all
.endc

.end
