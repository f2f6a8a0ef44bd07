* psrr.sp: regulated oscillator, small signal from VIN to VREG, CLK into 20 fF
* ==============================================================================
* psrr.sp                Supply rejection from VIN to VREG
* ==============================================================================

* Source stepping only. Under gmin stepping the res_xhigh_po divider can
* settle on a false point with VREG below ground, and the first plain Newton
* step can meet a singular matrix at FB.
.options gminsteps=0 noopiter

Vin   VIN  0 {vdd} ac 1
Vss   VSS  0 0
Vref  VREF 0 0.6
Xdut  VIN VSS VREF CLK VREG lysro_rosc
Cload CLK 0 20f

.control
op

* Operating point check
let vreg_dc_v = v(vreg)
let fb_error_mv = 1e3 * (v(xdut.xldo.fb) - v(xdut.xldo.vf))
print vreg_dc_v
print fb_error_mv
if abs(vreg_dc_v - 1) > 0.05 or abs(fb_error_mv) > 5
  echo "Error: the regulator settled on a false operating point"
end

* Start the small-signal run afresh. From the last solution its own operating
* point can fall onto the false point.
rusage time
reset
ac dec 40 1k 1g
let rejection_db = -db(v(vreg))
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_worst_db min rejection_db from=1k to=1g
rusage time
.endc

.end
