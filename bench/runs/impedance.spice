Termination and calibration replica impedance against code
* ==============================================================================
* impedance.spice        Termination and replica legs against code
* ==============================================================================

.include models.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supplies and code bits
* ------------------------------------------------------------------------------

vvdd     vdd      0  {vdd}
vvss     vss      0  0
vlow     low      0  0

vc0      c0       0  0
vc1      c1       0  0
vc2      c2       0  0
vc3      c3       0  0
vc4      c4       0  0
vc5      c5       0  0

* pull-up code of the zqmid replica, set once the zqpad sweep is done
vk0      k0       0  0
vk1      k1       0  0
vk2      k2       0  0
vk3      k3       0  0
vk4      k4       0  0
vk5      k5       0  0

* ------------------------------------------------------------------------------
* Termination at the 1 level
* ------------------------------------------------------------------------------

vpadterm padterm  0  0.71
xterm    padterm tap c0 c1 c2 c3 c4 c5 vdd vss rx_term

* ------------------------------------------------------------------------------
* Replica against the external resistor, and zqmid
* ------------------------------------------------------------------------------

* the external 200 ohm +/-0.1% is a board part
rzq      zqpad    0  200
xpad     c0 c1 c2 c3 c4 c5 low low low low low low zqpad midopen vdd vss zq_replica
xmid     k0 k1 k2 k3 k4 k5 c0 c1 c2 c3 c4 c5 padopen zqmid vdd vss zq_replica
rpadopen padopen  0  1g
rmidopen midopen  0  1g

.control
set num_threads=1

* Loop state is kept in variables and every op's plot is destroyed once read,
* because a new plot per op slows each later command.
op
let supply = v(vdd)
set supply = "$&supply"
echo "supply $supply"
echo "levels term 0.71"
destroy all

* code sweep of termination and zqpad
* The pull-up code nearest the vdd/2 crossing is kept for the zqmid sweep.
set best = 0
set besterror = 1000
set code = 0
while $code < 64
  let u0 = ($code % 2) * $supply
  let u1 = (floor($code / 2) % 2) * $supply
  let u2 = (floor($code / 4) % 2) * $supply
  let u3 = (floor($code / 8) % 2) * $supply
  let u4 = (floor($code / 16) % 2) * $supply
  let u5 = (floor($code / 32) % 2) * $supply
  alter vc0 dc = $&u0
  alter vc1 dc = $&u1
  alter vc2 dc = $&u2
  alter vc3 dc = $&u3
  alter vc4 dc = $&u4
  alter vc5 dc = $&u5
  op
  let iterm = -i(vpadterm)
  let vzq = v(zqpad)
  echo "code $code term $&iterm zqpad $&vzq"
  let error = abs(vzq - $supply / 2)
  if error < $besterror
    set besterror = "$&error"
    set best = $code
  end
  let next = $code + 1
  set code = "$&next"
  destroy all
end

* zqmid against the pull-down code, pull-up at the kept code
let u0 = ($best % 2) * $supply
let u1 = (floor($best / 2) % 2) * $supply
let u2 = (floor($best / 4) % 2) * $supply
let u3 = (floor($best / 8) % 2) * $supply
let u4 = (floor($best / 16) % 2) * $supply
let u5 = (floor($best / 32) % 2) * $supply
alter vk0 dc = $&u0
alter vk1 dc = $&u1
alter vk2 dc = $&u2
alter vk3 dc = $&u3
alter vk4 dc = $&u4
alter vk5 dc = $&u5
echo "midcode $best"
set code = 0
while $code < 64
  let u0 = ($code % 2) * $supply
  let u1 = (floor($code / 2) % 2) * $supply
  let u2 = (floor($code / 4) % 2) * $supply
  let u3 = (floor($code / 8) % 2) * $supply
  let u4 = (floor($code / 16) % 2) * $supply
  let u5 = (floor($code / 32) % 2) * $supply
  alter vc0 dc = $&u0
  alter vc1 dc = $&u1
  alter vc2 dc = $&u2
  alter vc3 dc = $&u3
  alter vc4 dc = $&u4
  alter vc5 dc = $&u5
  op
  let vmid = v(zqmid)
  echo "mid $code zqmid $&vmid"
  let next = $code + 1
  set code = "$&next"
  destroy all
end
rusage all
.endc

.end
