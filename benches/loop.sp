* loop.sp: regulator loop by Tian's probe, ring load and light load
* ==============================================================================
* loop.sp                Regulator loop gain and phase margin
* ==============================================================================

* Source stepping only. Under gmin stepping the res_xhigh_po divider can
* settle on a false point with VREG below ground, and the first plain Newton
* step can meet a singular matrix at FB.
.options gminsteps=0 noopiter

* Source stepping from zero can swing a divider body far enough to overflow
* its expression (ss, -40 C, res low), so it starts from VREG at its target
.nodeset v(vreg_ring)=1 v(vreg_light)=1 v(sense_ring)=1 v(sense_light)=1

* Run 1 injects a voltage, run 2 a current
.param vac=1 iac=0

Vin  VIN  0 {vdd}
Vss  VSS  0 0
Vref VREF 0 0.6

* Ring load, probe in the SENSE line
Xldo_ring   VIN VSS VREF VREG_RING SENSE_RING lysro_ldo
Xring       VREG_RING VSS CLK lysro_ring7
Cload       CLK 0 20f
Vprobe_ring VREG_RING SENSE_RING dc 0 ac {vac}
Iprobe_ring 0 VREG_RING dc 0 ac {iac}

* Light load, the regulator alone
Xldo_light   VIN VSS VREF VREG_LIGHT SENSE_LIGHT lysro_ldo
Vprobe_light VREG_LIGHT SENSE_LIGHT dc 0 ac {vac}
Iprobe_light 0 VREG_LIGHT dc 0 ac {iac}

.control
op

* Operating point check
let vreg_ring_dc_v  = v(vreg_ring)
let vreg_light_dc_v = v(vreg_light)
let fb_error_mv = 1e3 * max(abs(v(xldo_ring.fb) - v(xldo_ring.vf)), abs(v(xldo_light.fb) - v(xldo_light.vf)))
print vreg_ring_dc_v
print vreg_light_dc_v
print fb_error_mv

* Gate driver headroom, VIN less the follower's gate
let headroom_ring_v  = v(vin) - v(xldo_ring.gate)
let headroom_light_v = v(vin) - v(xldo_light.gate)
print headroom_ring_v
print headroom_light_v
if abs(vreg_ring_dc_v - 1) > 0.05 or abs(vreg_light_dc_v - 1) > 0.05 or fb_error_mv > 5
  echo "Error: a regulator settled on a false operating point"
end

* Voltage and current injection. Start each run afresh. From the last
* solution its own operating point can fall onto the false point.
rusage time
reset
ac dec 40 10 10g
alterparam vac=0
alterparam iac=1
rusage time
reset
ac dec 40 10 10g

* Loop gain from the two runs (ac1, ac2)
let loop_ring = -1/(1-1/(2*(ac1.i(vprobe_ring)*ac2.v(vreg_ring)-ac1.v(vreg_ring)*ac2.i(vprobe_ring))+ac1.v(vreg_ring)+ac2.i(vprobe_ring)))
let loop_light = -1/(1-1/(2*(ac1.i(vprobe_light)*ac2.v(vreg_light)-ac1.v(vreg_light)*ac2.i(vprobe_light))+ac1.v(vreg_light)+ac2.i(vprobe_light)))
let gain_ring_db   = db(loop_ring)
let gain_light_db  = db(loop_light)
let phase_ring     = 180/pi*cph(loop_ring)
let phase_light    = 180/pi*cph(loop_light)

* Unity gain and phase margin
meas ac ugf_ring when gain_ring_db=0 fall=1
meas ac ugf_light when gain_light_db=0 fall=1
meas ac phase_ring_deg find phase_ring at=$&ugf_ring
meas ac phase_light_deg find phase_light at=$&ugf_light
let pm_ring_deg   = 180 + phase_ring_deg
let pm_light_deg  = 180 + phase_light_deg
let pm_deg        = min(pm_ring_deg, pm_light_deg)
let ugf_ring_mhz  = ugf_ring / 1e6
let ugf_light_mhz = ugf_light / 1e6
print pm_deg
print pm_ring_deg
print pm_light_deg
print ugf_ring_mhz
print ugf_light_mhz
rusage time
.endc

.end
