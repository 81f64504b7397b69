rx_term resistance against code at the 1 level
* ==============================================================================
* rx_term.spice        Termination leg resistance against code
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
* Far driver pulling up through the channel, 50 + 26.25 ohm
* ------------------------------------------------------------------------------

vfar far 0 {vdd}
rfar far pad 76.25
cpad pad 0 150f
xterm pad tap zn0 zn1 zn2 zn3 zn4 zn5 vdd vss rx_term

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Every code at the 1 level, then code 32 near ground
* ------------------------------------------------------------------------------

op
let supply = v(vdd)
set vlogic = "$&supply"
destroy all

let rterm = vector(64)
let level = vector(6)
let code = 1
while code < 64
  let bit = 0
  while bit < 6
    let level[bit] = $vlogic * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    let bit = bit + 1
  end
  alter vz0 dc = level[0]
  alter vz1 dc = level[1]
  alter vz2 dc = level[2]
  alter vz3 dc = level[3]
  alter vz4 dc = level[4]
  alter vz5 dc = level[5]
  op
  let rterm[code] = v(pad)/(-i(vfar))
  destroy all
  let code = code + 1
end

* code 32 with the pad near ground, the driver at 0.1 V
alter vz0 dc = 0
alter vz1 dc = 0
alter vz2 dc = 0
alter vz3 dc = 0
alter vz4 dc = 0
alter vz5 dc = $vlogic
alter vfar dc = 0.1
op
let rlowv = v(pad)/(-i(vfar))
set rlow = "$&rlowv"
destroy all

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* The calibrated code is the one nearest 50 ohm. The step is the largest
* change between neighbouring codes inside 45 to 55 ohm, as a share of 50.
let best = 1
let step = 0
let code = 1
while code < 64
  if abs(rterm[code] - 50) < abs(rterm[best] - 50)
    let best = code
  end
  if code > 1
    if (rterm[code] < 55) & (rterm[code - 1] > 45)
      let step = max(step, 100*abs(rterm[code - 1] - rterm[code])/50)
    end
  end
  let code = code + 1
end
let r32 = rterm[32]
let r63 = rterm[63]
let rbest = rterm[best]
echo "rterm_ohm = $&r32"
echo "rterm_low_ohm = $rlow"
echo "rterm_code63_ohm = $&r63"
echo "code_50_ohm = $&best"
echo "rterm_best_ohm = $&rbest"
echo "step_near_50_pct = $&step"
.endc
.end
