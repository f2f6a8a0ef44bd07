* settling.sp: VREG and the filtered reference after the VIN ramp, CLK into 20 fF
* ==============================================================================
* settling.sp            Start-up and settling of VREG, outside CI
* ==============================================================================

Vin   VIN  0 pwl(0 0 100n {vdd})
Vss   VSS  0 0
Vref  VREF 0 0.6
Xdut  VIN VSS VREF CLK VREG lysro_rosc
Cload CLK 0 20f

.ic v(xdut.xring.n1)=0
.options klu
.tran 100p 4u

.control
run

* VREG and VF at fixed times from the start of the ramp
meas tran vreg_0u5_v find v(vreg) at=0.5u
meas tran vreg_0u75_v find v(vreg) at=0.75u
meas tran vreg_1u_v find v(vreg) at=1u
meas tran vreg_1u25_v find v(vreg) at=1.25u
meas tran vreg_1u5_v find v(vreg) at=1.5u
meas tran vreg_2u_v find v(vreg) at=2u
meas tran vreg_3u_v find v(vreg) at=3u
meas tran vreg_4u_v find v(vreg) at=4u
meas tran vf_0u5_v find v(xdut.xldo.vf) at=0.5u
meas tran vf_1u_v find v(xdut.xldo.vf) at=1u
meas tran vf_2u_v find v(xdut.xldo.vf) at=2u
meas tran vf_4u_v find v(xdut.xldo.vf) at=4u
meas tran vf_peak_v max v(xdut.xldo.vf) from=0 to=4u

* First time VREG comes within 10 mV of 1.0 V
meas tran t_reach when v(vreg)=0.99 rise=1
let reach_us = t_reach * 1e6
print reach_us
.endc

.end
