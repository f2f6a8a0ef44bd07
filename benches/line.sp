* line.sp: regulated oscillator at VIN 1.62, 1.80 and 1.98 V, CLK into 20 fF
* ==============================================================================
* line.sp                Frequency change over the VIN range
* ==============================================================================

* The first plain Newton step can meet a singular matrix at FB, so the
* operating point starts with gmin stepping and falls back on source
* stepping. With the divider units of the mismatch budget, source stepping
* alone overflowed a divider body's expression at sf, 125 C, and from a
* .nodeset of VREG at 1.0 V it settled with FB at -96 V at ff, 125 C, VIN
* 1.62 V. The first divider's units could reach a false point under gmin
* stepping (VREG below ground), which the check below would void.
.options noopiter

* The levels are fixed. The corner's own VIN is read only to check that the
* levels cover it.
.param vin_level=1.62
.csparam vin_corner={vdd}

Vin   VIN  0 {vin_level}
Vss   VSS  0 0
Vref  VREF 0 0.6
Xdut  VIN VSS VREF CLK VREG lysro_rosc
Cload CLK 0 20f

* Start from one stage low, away from the balanced DC point
.ic v(xdut.xring.n1)=0


* KLU solves the extracted top cell about four times faster than the default
* solver (osc at tt), and source stepping succeeds with it here, where the .ic
* holds the ring away from its balanced point.
.options klu

* Each level is a run of its own from its operating point. A step of VIN in
* one run kicks the filtered reference VF, which takes several us to recover.
* When the ring starts, VREG moves by 10 to 15 mV and the loop settles with a
* time constant near 0.2 us, slowest at 1.62 V. Ten periods from 0.4 us are
* measured, which fit down to 110 MHz. The short run keeps the benches and the
* pass_w_cut reruns inside the CI budget, and on the extracted top cell it
* reads the change high against a window from 1.2 us (0.34 against 0.09 % at ss_cold,
* 0.27 against 0.05 % at tt, 0.25 against 0.03 % at fs_hot, at a 100 ps step).
* The 100 ps step reads every level low by the same 0.4 %, which cancels in
* the change. A 200 ps step does not: on the schematic ring at ff_hot, near
* 350 MHz, it read the three levels up to 2 % apart with VREG within 0.5 mV.
.tran 100p 0.5u

.control
* The levels must cover the corner's own VIN
if vin_corner < 1.619 or vin_corner > 1.981
  echo "Error: the corner's VIN lies outside 1.62 to 1.98 V"
end

* Operating point at each level. A regulator in dropout pulls VREG and FB
* away from their targets and must be measured, so only a point that no real
* state can give voids the run, such as the false one of gmin stepping (VREG
* -0.15 V, FB near 1e15 V). The test is written as "not inside" so that a NaN
* fails it too.

* The follower's headroom (VIN - GATE) and VREG are averaged over the
* measured periods. At the operating point the .ic holds n1 against the stage
* that drives it, so the ring draws more there than when it runs.

* VIN 1.62 V
run
let vin_op  = v(vin)[0]
let vreg_op = v(vreg)[0]
let fb_op   = v(xdut.xldo.fb)[0]
if not (vreg_op >= 0 and vreg_op <= vin_op and fb_op >= 0 and fb_op <= vin_op)
  echo "Error: the regulator settled on an unphysical operating point at VIN 1.62 V"
end
meas tran t_low_first when v(clk)=0.5 rise=1 from=0.4u
meas tran t_low_last when v(clk)=0.5 rise=11 from=0.4u
meas tran vreg_low_v avg v(vreg) from=$&t_low_first to=$&t_low_last
meas tran gate_low_v avg v(xdut.xldo.gate) from=$&t_low_first to=$&t_low_last
let headroom_low_v = vin_op - gate_low_v
print headroom_low_v

* VIN 1.80 V
alterparam vin_level=1.80
rusage time
reset
run
let vin_op  = v(vin)[0]
let vreg_op = v(vreg)[0]
let fb_op   = v(xdut.xldo.fb)[0]
if not (vreg_op >= 0 and vreg_op <= vin_op and fb_op >= 0 and fb_op <= vin_op)
  echo "Error: the regulator settled on an unphysical operating point at VIN 1.80 V"
end
meas tran t_mid_first when v(clk)=0.5 rise=1 from=0.4u
meas tran t_mid_last when v(clk)=0.5 rise=11 from=0.4u
meas tran vreg_mid_v avg v(vreg) from=$&t_mid_first to=$&t_mid_last
meas tran gate_mid_v avg v(xdut.xldo.gate) from=$&t_mid_first to=$&t_mid_last
let headroom_mid_v = vin_op - gate_mid_v
print headroom_mid_v

* VIN 1.98 V
alterparam vin_level=1.98
rusage time
reset
run
let vin_op  = v(vin)[0]
let vreg_op = v(vreg)[0]
let fb_op   = v(xdut.xldo.fb)[0]
if not (vreg_op >= 0 and vreg_op <= vin_op and fb_op >= 0 and fb_op <= vin_op)
  echo "Error: the regulator settled on an unphysical operating point at VIN 1.98 V"
end
meas tran t_high_first when v(clk)=0.5 rise=1 from=0.4u
meas tran t_high_last when v(clk)=0.5 rise=11 from=0.4u
meas tran vreg_high_v avg v(vreg) from=$&t_high_first to=$&t_high_last
meas tran gate_high_v avg v(xdut.xldo.gate) from=$&t_high_first to=$&t_high_last
let headroom_high_v = vin_op - gate_high_v
print headroom_high_v

* Change over the range, from the three runs (tran1 to tran3)
let freq_low_mhz  = 10 / (tran1.t_low_last - tran1.t_low_first) / 1e6
let freq_mid_mhz  = 10 / (tran2.t_mid_last - tran2.t_mid_first) / 1e6
let freq_high_mhz = 10 / (t_high_last - t_high_first) / 1e6
let freq_max = max(max(freq_low_mhz, freq_mid_mhz), freq_high_mhz)
let freq_min = min(min(freq_low_mhz, freq_mid_mhz), freq_high_mhz)
let dfreq_pct = 100 * (freq_max - freq_min) / freq_mid_mhz
print freq_low_mhz
print freq_mid_mhz
print freq_high_mhz
print dfreq_pct
rusage time
.endc

.end
