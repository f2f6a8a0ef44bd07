* ring.sp: extracted ring alone from an ideal 1.0 V supply, CLK into 20 fF
* ==============================================================================
* ring.sp                Ring frequency and current at 1.0 V
* ==============================================================================

Vdd VDD 0 1.0
Vss VSS 0 0
Xring VDD VSS CLK lysro_ring7
Cload CLK 0 20f

* Start from one stage low, away from the balanced DC point
.ic v(xring.n1)=0

.tran 5p 70n

.control
run
meas tran t_first when v(clk)=0.5 rise=5
meas tran t_last when v(clk)=0.5 rise=15
meas tran i_avg avg i(vdd) from=$&t_first to=$&t_last
let freq_mhz = 10 / (t_last - t_first) / 1e6
let idd_ua = -i_avg * 1e6
print freq_mhz
print idd_ua
.endc

.end
