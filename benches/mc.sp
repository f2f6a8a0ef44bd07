* mc.sp: regulated oscillator with mismatch, started by a VIN ramp, CLK into 20 fF
* ==============================================================================
* mc.sp                  Oscillation and frequency of one mismatch sample
* ==============================================================================

Vin   VIN  0 pwl(0 0 100n {vdd})
Vss   VSS  0 0
Vref  VREF 0 0.6
Xdut  VIN VSS VREF CLK VREG lysro_rosc
Cload CLK 0 20f

* Start from one stage low, away from the balanced DC point
.ic v(xdut.xring.n1)=0

.options klu

* Measuring window
* The window closes the run and holds 10 periods of a sample at half the
* typical frequency. The typical frequency is that of osc on the extracted
* top cell at ss_cold without mismatch, 207.9 MHz (signoff run at commit
* febb654, 100 ps step).
.param typical_mhz=207.9
.param periods=10
.csparam periods={periods}
.csparam window={2 * periods / (typical_mhz * 1e6)}

* Run length
* A copy of this bench run to 2.5 us (ss_cold, samples 1 to 8, 100 ps step)
* started the ring between 0.8 and 1.1 us, and each sample overshot VREG to
* 1.04 to 1.09 V before it settled. The mc rows judge the spread about the
* mean, so the run ends where each sample's departure from the mean of the
* eight lies within 1 % of frequency of its departure when ended at 2.5 us.
* At 1.7 us the largest change is 0.75 % (1.13 % at 1.6 us, 0.32 % at
* 1.9 us), and the mean reads 2.4 % high, because VF still carries the
* input pair's kick from the VIN ramp.
*
* Step
* At 1.7 us a 200 ps step read samples 1 to 4 0.56 to 1.26 % low against
* 100 ps (sigma/mean 2.39 against 2.49 %), at 46 to 49 s of one core a sample
* against 79 to 86 s. The budget of the benches and fault reruns has no room
* for 100 ps at 40 samples.
.tran 200p 1.7u

.control
run

let t_end   = time[length(time) - 1]
let t_start = t_end - window
meas tran clk_max max v(clk) from=$&t_start
meas tran clk_min min v(clk) from=$&t_start
meas tran vreg_v avg v(vreg) from=$&t_start

* Oscillation check
* CLK must fall through 0.25 V and rise through 0.75 V (a quarter and three
* quarters of the rail) the count of periods each inside the window. A
* measure that finds nothing leaves its vector as the let before it set
* it, so each time starts at 0 and a stalled sample keeps the 0. A clock that
* misses either threshold is not timed at all, and its log holds no failed
* measure.
let t_high_first = 0
let t_high_last  = 0
let t_low_last   = 0
if clk_max > 0.75 and clk_min < 0.25
  meas tran t_high_first when v(clk)=0.75 rise=1 from=$&t_start
  meas tran t_high_last when v(clk)=0.75 rise=$&periods from=$&t_start
  meas tran t_low_last when v(clk)=0.25 fall=$&periods from=$&t_start
end
let oscillates = 0
if t_high_first > 0 and t_high_last > 0 and t_low_last > 0
  let oscillates = 1
end
print oscillates

* Frequency of an oscillating sample only
if oscillates > 0
  let freq_mhz = (periods - 1) / (t_high_last - t_high_first) / 1e6
  print freq_mhz
end
rusage time
.endc

.end
