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

* KLU solves the extracted top cell with wire resistance four times faster
* than the default solver, to the same frequency (3.6 against 15.6 min at tt
* with a 50 ps step).
* The AC benches keep the default, because KLU's source stepping fails at the
* ring's balanced DC point there.
.options klu

* The ramp pushes the filtered reference VF up through the input pair, and
* VF recovers with the filter's time constant (1.6 us). The frequency is
* measured over ten periods from 1.6 us, which fit down to 110 MHz. On the
* extracted top cell VREG then lies within 0.2 mV of its value at 2.1 us at
* ss_cold, and the frequency reads 0.3 % above a window from 2.1 us at tt and
* ff_cold, and about 1 % above the settled one at tt. The 100 ps step reads
* 0.4 % low against 50 ps. An earlier window would read ss_cold low, where
* VREG at 1.1 us still lies 6 mV under its value at 2.1 us.
.tran 100p 1.7u

.control
run
meas tran t_first when v(clk)=0.5 rise=1 from=1.6u
meas tran t_last when v(clk)=0.5 rise=11 from=1.6u
meas tran i_avg avg i(vin) from=$&t_first to=$&t_last
meas tran vreg_v avg v(vreg) from=$&t_first to=$&t_last
let freq_mhz = 10 / (t_last - t_first) / 1e6
let iin_ua = -i_avg * 1e6
print freq_mhz
print iin_ua
rusage time
.endc

.end
