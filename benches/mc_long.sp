* mc_long.sp: regulated oscillator with mismatch, run to 3 us, CLK into 20 fF
* ==============================================================================
* mc_long.sp             The mc bench's window at 1.7 and at 3 us, outside CI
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

* The run goes on to 3 us, where every sample of the 40 has settled from its
* start-up, and the frequency is also taken over the window that closes the
* mc bench at 1.7 us
.tran 200p 3u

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

* The mc bench's own window, ending at 1.7 us
let early_start = 1.7u - window
let t_early_first = 0
let t_early_last  = 0
meas tran t_early_first when v(clk)=0.75 rise=1 from=$&early_start
meas tran t_early_last when v(clk)=0.75 rise=$&periods from=$&early_start
if t_early_first > 0 and t_early_last > 0
  let freq_early_mhz = (periods - 1) / (t_early_last - t_early_first) / 1e6
  print freq_early_mhz
end
rusage time
.endc

.end
