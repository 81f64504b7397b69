Delay line against code, one sweep of ten codes
* ==============================================================================
* clock_line.spice        rx_clock_delay delay at ten codes in one run
* ==============================================================================

.include models.spice
.include cells.spice
.include rate.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvdd     vdd      0  {vdd}
vvss     vss      0  0

* ------------------------------------------------------------------------------
* Clock at half the line rate with 50 ps edges behind 50 ohm
* ------------------------------------------------------------------------------

* vmark fills the low phase after the third pulse, so one high phase lasts
* three half periods (1.9 ns at 1.6 GBd) and marks the edges that follow it. The reader counts edges from
* there, so a pulse lost while the line starts from rest does no harm.
vck      cksrc    mark   pulse(0 {vdd} 0.5n 50p 50p {ui-50p} {2*ui})
vmark    mark     0      pwl(0 0 {5*ui+0.5n} 0 {5*ui+0.55n} {vdd} {6*ui+0.5n} {vdd} {6*ui+0.55n} 0)
vckb     ckbsrc   0      pulse({vdd} 0 0.5n 50p 50p {ui-50p} {2*ui})
rck      cksrc    ck     50
rckb     ckbsrc   ckb    50

* ------------------------------------------------------------------------------
* Codes 0, 16, 32, 48, 63, 64, 80, 96, 112 and 127, through 1 kohm
* ------------------------------------------------------------------------------

* Each code is held for 10 ns (eight periods at 1.6 GBd, ten at 2.0 GBd)
* and changes in a low phase of ck. The
* reader takes the code from dl6..dl0 themselves and interpolates between the
* ten codes, which stays within 12 ps of the block bench's sweep of all 128
* codes at tt, ss and ff.
.param tfirst = 11.4n
.param hold   = 10n
vdl0     dls0     0  pwl(0 0 {tfirst+3*hold} 0 {tfirst+3*hold+50p} {vdd} {tfirst+4*hold} {vdd} {tfirst+4*hold+50p} 0
+                           {tfirst+8*hold} 0 {tfirst+8*hold+50p} {vdd})
vdl1     dls1     0  pwl(0 0 {tfirst+3*hold} 0 {tfirst+3*hold+50p} {vdd} {tfirst+4*hold} {vdd} {tfirst+4*hold+50p} 0
+                           {tfirst+8*hold} 0 {tfirst+8*hold+50p} {vdd})
vdl2     dls2     0  pwl(0 0 {tfirst+3*hold} 0 {tfirst+3*hold+50p} {vdd} {tfirst+4*hold} {vdd} {tfirst+4*hold+50p} 0
+                           {tfirst+8*hold} 0 {tfirst+8*hold+50p} {vdd})
vdl3     dls3     0  pwl(0 0 {tfirst+3*hold} 0 {tfirst+3*hold+50p} {vdd} {tfirst+4*hold} {vdd} {tfirst+4*hold+50p} 0
+                           {tfirst+8*hold} 0 {tfirst+8*hold+50p} {vdd})
vdl4     dls4     0  pwl(0 0 {tfirst} 0 {tfirst+50p} {vdd} {tfirst+hold} {vdd} {tfirst+hold+50p} 0
+                           {tfirst+2*hold} 0 {tfirst+2*hold+50p} {vdd} {tfirst+4*hold} {vdd} {tfirst+4*hold+50p} 0
+                           {tfirst+5*hold} 0 {tfirst+5*hold+50p} {vdd} {tfirst+6*hold} {vdd} {tfirst+6*hold+50p} 0
+                           {tfirst+7*hold} 0 {tfirst+7*hold+50p} {vdd})
vdl5     dls5     0  pwl(0 0 {tfirst+hold} 0 {tfirst+hold+50p} {vdd} {tfirst+4*hold} {vdd} {tfirst+4*hold+50p} 0
+                           {tfirst+6*hold} 0 {tfirst+6*hold+50p} {vdd})
vdl6     dls6     0  pwl(0 0 {tfirst+4*hold} 0 {tfirst+4*hold+50p} {vdd})
rdl0     dls0     dl0  1k
rdl1     dls1     dl1  1k
rdl2     dls2     dl2  1k
rdl3     dls3     dl3  1k
rdl4     dls4     dl4  1k
rdl5     dls5     dl5  1k
rdl6     dls6     dl6  1k

* ------------------------------------------------------------------------------
* Line, divider and phase loads
* ------------------------------------------------------------------------------

xdl      ck ckb dl0 dl1 dl2 dl3 dl4 dl5 dl6 cko ckob vdd vss rx_clock_delay
xdiv     cko ckob p0 p1 p2 p3 clk200 clk100 vdd vss rx_divider

* as in clock.spice
cl0      p0       0  71f
cl1      p1       0  71f
cl2      p2       0  71f
cl3      p3       0  71f
cl200    clk200   0  33f
cl100    clk100   0  30f

.control
set num_threads=1
let supply = @vvdd[dc]
set supply = "$&supply"
echo "supply $supply"
tran 5p 101n 0 10p
let clock = v(ck)
let line = v(cko)
let bit0 = v(dl0)
let bit1 = v(dl1)
let bit2 = v(dl2)
let bit3 = v(dl3)
let bit4 = v(dl4)
let bit5 = v(dl5)
let bit6 = v(dl6)
wrdata clock_line.dat clock line bit0 bit1 bit2 bit3 bit4 bit5 bit6
rusage all
.endc

.end
