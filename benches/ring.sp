* ring.sp: extracted ring alone from an ideal supply, CLK into 20 fF
* ==============================================================================
* ring.sp                Ring frequency and current at 1.0 V
* ==============================================================================

Vdd VDD 0 {vdd}
Vss VSS 0 0
Xring VDD VSS CLK lysro_ring7
Cload CLK 0 20f

* Start from one stage low, away from the balanced DC point
.ic v(xring.n1)=0

* KLU, faster than the default solver on a netlist with wire resistance
.options klu

* A 10 ps step reads the frequency of a 5 ps step within 0.01 % at tt
.tran 10p 120n

.control
run
meas tran t_first when v(clk)=0.5 rise=4
meas tran t_last when v(clk)=0.5 rise=12
meas tran i_avg avg i(vdd) from=$&t_first to=$&t_last
let freq_mhz = 8 / (t_last - t_first) / 1e6
let idd_ua = -i_avg * 1e6
print freq_mhz
print idd_ua
rusage time
.endc

.end
