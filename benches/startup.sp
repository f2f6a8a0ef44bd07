* startup.sp: regulator alone started by a slow VIN ramp and a deep dip
* ==============================================================================
* startup.sp             Regulator start-up from slow VIN edges
* ==============================================================================

* The operating point is taken at VIN 0 by plain Newton. After source
* stepping, ngspice gave the same waveforms as with rshunt = 1e12 (1 pS from
* every node to ground), and that much current moved the start of a bias
* without its start-up branch by milliseconds.

* Ideal VREG, VREF times 5/3 (two top and three bottom divider units)
.param vref=0.6
.csparam vreg_ideal={vref * 5 / 3}

* VIN rises over 1 ms, holds for 1 ms, falls in 100 us to 50 mV, stays there
* for 100 us, returns over 1 ms and holds for 200 us. At 50 mV every lvt
* device is far below threshold and the bias current falls under 1 nA, while
* the supply stays just off ground, as in a brown-out.
Vin   VIN  0 pwl(0 0  1m {vdd}  2m {vdd}  2.1m 50m  2.2m 50m  3.2m {vdd}  3.4m {vdd})
Vss   VSS  0 0
Vref  VREF 0 {vref}
Xdut  VIN VSS VREF VREG VREG lysro_ldo

* The edges are slow against the loop, which settles in about 1 us (unity
* gain near 1 MHz) behind the reference filter's 1.6 us. A 200 ns step
* resolves both. Steps of 20 ns and 1 us gave the same figure within 1 uV.
.tran 200n 3.4m

.control
run

* VREG over 100 us from 50 us after VIN reaches its final value, each time.
* The bias without its start-up branch also turns on by itself from leakage
* and the ramp's coupling, but milliseconds later (1.998 ms at ss_cold,
* extracted), and a clock that comes up that late has failed to start. An
* average over a fixed window cannot fail, so a regulator that never starts
* still gives a figure.
meas tran vreg_plateau_v avg v(vreg) from=1.05m to=1.15m
meas tran vreg_end_v avg v(vreg) from=3.25m to=3.35m
let startup_error_mv = 1e3 * max(abs(vreg_plateau_v - vreg_ideal), abs(vreg_end_v - vreg_ideal))
print vreg_plateau_v
print vreg_end_v
print startup_error_mv
rusage time
.endc

.end
