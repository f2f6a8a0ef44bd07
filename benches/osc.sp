* osc.sp: regulated oscillator started by a VIN ramp, CLK into 20 fF
* ==============================================================================
* osc.sp                 Output frequency and VIN current
* ==============================================================================

Vin   VIN  0 pwl(0 0 100n {vdd})
Vss   VSS  0 0
Vref  VREF 0 0.6
Xdut  VIN VSS VREF CLK VREG lysro_rosc
Cload CLK 0 20f

* Start from one stage low, away from the balanced DC point
.ic v(xdut.xring.n1)=0

* The ramp kicks the filtered reference VF up by about 4 mV, and VF recovers
* over several us, so the frequency is within 0.5 % of its settled value only
* from 6.4 us at ss_cold. The 50 ps step reads 0.2 % low against 5 ps and
* takes half the time of 20 ps.
.tran 50p 6.5u

.control
run
meas tran t_first when v(clk)=0.5 rise=1 from=6.4u
meas tran t_last when v(clk)=0.5 rise=21 from=6.4u
meas tran i_avg avg i(vin) from=$&t_first to=$&t_last
meas tran vreg_v avg v(vreg) from=$&t_first to=$&t_last
let freq_mhz = 20 / (t_last - t_first) / 1e6
let iin_ua = -i_avg * 1e6
print freq_mhz
print iin_ua
.endc

.end
