Mid-mode level against half a 1 at the receive pad, slow corner
* ==============================================================================
* tx_driver_mid.spice        Mid-mode calibration level error at ss
* ==============================================================================
* The slicer targets sit half-way between the 0 and + levels, and mid mode
* must put the wire there. The driver at code 42 (50 ohm at ss by analysis)
* drives 26.25 ohm of channel into rx_term at code 32.

.include ../../spice/tx_driver.spice
.include ../../spice/rx_term.spice

vdd  vdd 0 {vdd}
vdin din 0 {vdd}
vmid mid 0 0
vhi  hi  0 {vdd}
vlo  lo  0 0

* code 42 on the driver, 32 on the termination
xdriver din lo hi lo hi lo hi lo hi lo hi lo hi mid pad vdd 0 tx_driver
rchannel pad far 26.25
xterm far tap lo lo lo lo lo hi vdd 0 rx_term

.control
set num_threads=1
op
let one = v(far)
set one = "$&one"
alter vmid dc = 1.71
op
let half = v(far)
set half = "$&half"
alter vdin dc = 0
op
let other = v(far)
set other = "$&other"
let error = 1000 * (v(far) - $one / 2)
set error = "$&error"
echo "level_one_v = $one"
echo "level_mid_din1_v = $half"
echo "level_mid_din0_v = $other"
echo "mid_error_pad_mv = $error"
.endc
.end
