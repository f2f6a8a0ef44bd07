* mc_standin.spice: ideal lysro_rosc for tests of the mc bench
* ==============================================================================
* mc_standin.spice       Ideal lysro_rosc for the mc bench's own checks
* ==============================================================================

* The test gives the clock's frequency, its two levels and the time at which
* it stops as .param lines. A stopped clock rests at its low level.
.param period={1 / (clk_mhz * 1e6)}

.subckt lysro_rosc VIN VSS VREF CLK VREG
Vreg  VREG VSS 1.0
Xring VSS CLK lysro_ring_standin
.ends

.subckt lysro_ring_standin VSS CLK
Rn1   N1    VSS 1k
Vrun  RUN   VSS pulse({clk_low} {clk_high} 0 10p 10p {period / 2 - 10p} {period})
Bclk  CLK   VSS v=time < clk_stop ? v(RUN, VSS) : clk_low
.ends
