* line_standin.spice: ideal lysro_rosc for tests of the line bench
* ==============================================================================
* line_standin.spice     Ideal lysro_rosc for the line bench's own checks
* ==============================================================================

* The test gives VREG, FB and GATE at each level as .param lines
.param vreg_now={vin_level < 1.7 ? vreg_low : (vin_level < 1.9 ? vreg_mid : vreg_high)}
.param fb_now={vin_level < 1.7 ? fb_low : (vin_level < 1.9 ? fb_mid : fb_high)}
.param gate_now={vin_level < 1.7 ? gate_low : (vin_level < 1.9 ? gate_mid : gate_high)}

* 250 MHz at 1.0 V, moving 2.5 % per % of VREG as the ring does. VREG is
* clamped here so that the bound cases still give a clock.
.param vreg_clock={min(max(vreg_now, 0.95), 1.05)}
.param period={4n / (1 + 2.5 * (vreg_clock - 1))}

.subckt lysro_rosc VIN VSS VREF CLK VREG
Xldo  VIN VSS VREG lysro_ldo_standin
Xring VSS CLK lysro_ring_standin
.ends

.subckt lysro_ldo_standin VIN VSS VREG
Vreg VREG VSS {vreg_now}
Vfb  FB   VSS {fb_now}
Vvf  VF   VSS 0.6
Vgt  GATE VSS {gate_now}
.ends

.subckt lysro_ring_standin VSS CLK
Rn1  N1  VSS 1k
Vclk CLK VSS pulse(0 1 0 10p 10p {period / 2 - 10p} {period})
.ends
