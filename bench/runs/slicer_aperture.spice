Slicer sampling instant after its clock edge
* ==============================================================================
* slicer_aperture.spice        rx_slicer sampling instant, code 64
* ==============================================================================

.include models.spice
.include cells.spice
.include levels.spice

* crossing of the input ramp after the second clock edge, set by the search
.param cross = 200p
.param sense = 1

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vvdd     vdd      0  {vdd}
vvss     vss      0  0
vlow     low      0  0
vhigh    high     0  {vdd}

* 400 MHz, 50 ps edges through 50 ohm, rising near 0.3 and 2.8 ns, then
* the divider's own phase buffers. The phase line carries the lane's load,
* because the sampling instant is taken from its crossing, as the clock
* path's delay is.
vclk     clks     0  pulse(0 {vdd} 0.3n 50p 50p 1.2n 2.5n)
rclk     clks     clkin 50
xbufa    clkin    clki  vdd vss rx_divider_inv wn=2 wp=4
xbufb    clki     clk   vdd vss rx_divider_inv wn=6 wp=14

* the pair's other slicer, the six of the other pairs (65 fF), the four
* retimers (28 fF) and the phase line (20 fF)
xpartner inn inp clk low low low low low low high qpartner vdd vss rx_slicer
cload_clk clk     vss 113f
cload_qp  qpartner vss 12f

* ------------------------------------------------------------------------------
* Inputs at the summer's output common mode and source resistance
* ------------------------------------------------------------------------------

* The difference sits 100 mV on one side of the code 64 threshold at the
* first edge, steps to the other side by 1.5 ns and ramps back through the
* threshold at cross after the second edge, in 120 ps (the summer output's
* swing through a threshold at ss). sense = 1 ramps down, -1 up.
vinp     inpdc    0  dc {cm+threshold/2}
vinn     inndc    0  dc {cm-threshold/2}
vstepp   inps     inpdc pwl(0 {-0.05*sense} 1.4n {-0.05*sense} 1.5n {0.05*sense}
+                           {2.74n+cross} {0.05*sense} {2.86n+cross} {-0.05*sense})
vstepn   inndc    inns  pwl(0 {-0.05*sense} 1.4n {-0.05*sense} 1.5n {0.05*sense}
+                           {2.74n+cross} {0.05*sense} {2.86n+cross} {-0.05*sense})
rinp     inps     inp 600
rinn     inns     inn 600

* ------------------------------------------------------------------------------
* Slicer at code 64 and its load
* ------------------------------------------------------------------------------

xdut     inp inn clk low low low low low low high q vdd vss rx_slicer

* wiring of the slicer's inner nets, from the drawn cell's extraction
cw_drain_p     xdut.drain_p     vss 11.5f
cw_drain_n     xdut.drain_n     vss 11.1f
cw_clkb        xdut.clkb        vss 12.4f
cw_latch_set   xdut.latch_set   vss 5.5f
cw_latch_reset xdut.latch_reset vss 5.7f

* the retimer's first latch and 10 fF of wire
cload_q  q        vss 12f

.control
set num_threads=1
let supply = @vvdd[dc]
set supply = "$&supply"
echo "supply $supply"
let half = supply / 2
set half = "$&half"

* ------------------------------------------------------------------------------
* Search of the latest crossing that still decides the second edge
* ------------------------------------------------------------------------------

* A crossing before the sampling instant decides for the level after it, a
* later one for the level before. Each sense is halved 9 times from 0 to
* 600 ps (1.2 ps); the ends are run first and must decide apart. q is read
* just before the clock falls.
foreach sense 1 -1
  set low = 0
  set high = 600e-12
  set step = -2
  while $step < 9
    if $step = -2
      let middle = $low
    else
      if $step = -1
        let middle = $high
      else
        let middle = ($low + $high) / 2
      end
    end
    alterparam cross = $&middle
    alterparam sense = $sense
    reset
    tran 5p 3.95n 0 10p
    meas tran edge when v(clk)=$half rise=2
    let qend = v(q)[length(v(q)) - 1]
    let follows = (qend gt $half) eq ($sense lt 0)
    if $step = -2
      echo "end $sense 0 follows $&follows"
    end
    if $step = -1
      echo "end $sense 1 follows $&follows"
    end
    if $step >= 0
      if follows
        set low = "$&middle"
      else
        set high = "$&middle"
      end
    end
    let instant = (($low + $high) / 2 + 2.8e-9 - edge) * 1e12
    set instant = "$&instant"
    destroy all
    let next = $step + 1
    set step = "$&next"
  end
  echo "aperture $sense $instant"
end

rusage all
.endc

.end
