.. =====================================================================
.. design_review.rst    Design review findings and the runs covering them
.. =====================================================================

===================
LYSRO design review
===================

1 Review
========

The first plan of lysro_rosc, the supply-regulated ring-oscillator clock on
SKY130, was read by three reviewers who had no part in writing it. They had the
requirements, the full plan, the locked specification files and the manual of
signoff. Each reviewer was given a single kind of failure and searched the
whole design for it (normal operation, limits and mode changes, or budgets).
The work was done by reading alone, and each reviewer returned up to five
faults, every one with a case that fails.

The reports were merged into eleven findings, DR1 to DR11, and each fix was
taken into the plan. The findings are recorded in Design review of the first
plan, and the plan as amended is LYSRO architecture. Five findings are of high
severity and six of medium severity.

A later second reading of the plan was filed as an issue and raised two more
cases, R2.1 and R2.2. Nothing was simulated for them. They are given in
section 3.

2 Findings
==========

Table 1 gives each finding with its severity, the case that fails, the fix in
the plan and the test or run that covers it in this release. Each row
condenses the finding of the same number in Design review of the first plan.
DR12 and DR13 were found later by a schematic probe, and DR14 by a Monte Carlo
probe of the landed schematic, and they are given in the same table. In this
release DR1 to DR3 and DR6 to DR14 are covered, DR3 and DR14 with the
limitation of the mc bench's window (M2 in section 8), and DR4 waits for the
ripple bench, which is not built yet.

.. list-table:: Table 1  Findings of the first review
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - In the loop case without the ring only the 2 uA divider current passes
       through the follower, which limits its conductance to 52 uS at 125 C.
       Against 11.15 pF on VREG the pole lands at 0.72 to 0.83 MHz at ss_hot
       and sf_hot, leaving about 42 degrees at a unity gain of 1 MHz.
     - A standing current of 15 uA or more flows in the follower at all
       corners, supplied by the divider and a VREG sink mirrored off the bias.
       The loop bench retains the case without the ring, and pm_deg reports
       the lower of the two margins (LYSRO architecture, section 6 Budgets).
     - The sizer counts the sink units from a standing current of
       max(15 uA, 2 x 2 pi 3 f_u C U_T), with 11.23 pF of decoupling at high
       capacitance and 125 C (7.26 uA in weak inversion), and from the divider
       and unit currents at all nine corners with the resistor drift that
       ngspice leaves out. It set 9 units, which leave 16.6 uA at ss_cold
       (19.6 uA in ngspice). ``signoff sim signoff/rosc.toml loop
       --schematic`` at commit 3d10df1 gave a margin of 71.3 to 75.8 degrees
       with no ring and 76.2 to 79.4 degrees with the ring over the nine
       corners. On the extracted lysro_ldo and lysro_ring7, ``signoff run
       signoff/rosc.toml`` at commit 710a0a9 gave 70.3 to 74.3 degrees with
       no ring and 74.9 to 78.6 degrees with the ring, and ``make crossings``
       at the same commit gave 70.4 to 74.5 degrees at the eleven crossings
       (lysro_rosc regulated ring oscillator, sections 6.4 and 7).
   * - DR2
     - high
     - A bias independent of VIN is self-biased and has a second operating
       point at zero current. Every bench started with VIN already at its
       final value, and the DC solution could be the dead one, with VREG near
       0.1 V or drifting up to VIN.
     - A start-up branch is added to the bias and switches off when the bias
       current is established. The osc and mc benches raise VIN from 0 over
       100 ns with the ring's .ic kept, and a test strips the branch from a
       copy and runs osc at ss_cold (LYSRO architecture, section 9
       Verification).
     - The beta multiplier has a start-up branch of a long pull-up, a sense
       device on the bias and a kick device on the pfet mirror. The osc bench
       ramps VIN from 0 in 100 ns and found a clock at all nine corners on the
       extracted top cell in ``signoff run signoff/rosc.toml`` at commit
       710a0a9, and the mc bench, which starts from the same ramp, found one
       in all 40 mismatch samples at ss_cold. The startup bench of R2.1 gave
       0.77 mV at ss_cold and 1.25 mV at ff_hot in the same run. The fault
       startup_removed strips the branch from a copy, and the copy's build
       catches it: the sizer's operating point with no ring holds VREG at
       0.96 V at sf_hot and the sizer refuses the design, so no bench of the
       copy runs. At commit e5343c8 the copy's bias still started at ff_hot
       (1.69 mV), which stays listed as lysro:miss:startup_removed_ff_hot.
       pytest runs the same removal on the schematic.
   * - DR3
     - high
     - A set of 37 samples at f and three at 1.2 f passes both locked rows,
       although only 37 of the 40 fall inside 15 % of the mean. One stalled
       sample prints freq_mhz as 0, which fails mc_spread, and a measure that
       fails voids the whole run.
     - A count written by the project gates CI. It requires 38 or more of the
       40 samples to oscillate within 15 % of the mean taken over the
       oscillating samples. The mc bench reports freq_mhz only when the sample
       oscillates, through a measure that may fail (LYSRO architecture,
       section 9 Verification).
     - The mc bench starts lysro_rosc from the VIN ramp at ss_cold and
       prints oscillates as 1 only when CLK crosses 0.25 and 0.75 V ten times
       each in a window of ten periods at half the typical frequency, which
       closes the run. It prints freq_mhz only for such a sample, and its
       timing measures are listed in may_fail. test_mc_bench.py runs it on a
       stand-in clock at the typical frequency (freq_mhz within 0.5 %), just
       above and well under half of it, stuck low or high, short of a
       threshold and stopped inside the window. ``make check-mc`` counts the
       samples within 15 % of the mean over the oscillating ones from the run
       logs beside signoff's report and fails CI under 38 of 40.
       test_mc_count.py covers 37 and 38 of 40, samples at 14.9 and 15.1 %,
       a stalled sample, the extreme sample first and last, the DR3 set of 37
       at f and three at 1.2 f, a missing, truncated or garbled report and 39
       samples, and recounts one printed list. ``signoff run
       signoff/rosc.toml`` at commit 710a0a9 met mc_oscillate (40 of 40) and
       mc_spread (0.0426), and ``make check-mc`` counted 39 of 40. In a
       configuration of its own with stalled samples, signoff failed
       mc_spread with "N of 5 runs gave no value" rather than void the run,
       so a stalled sample fails mc_spread as well as the count. No stall was
       planted in a copy of lysro_rosc.
   * - DR4
     - high
     - A 10 kHz sine has a period of 100 us. With the 10 ps step that the ring
       requires, each corner of the extracted block needs about 75 minutes,
       well past the 30 minutes signoff allows a run. Shortened to 1 us, the
       run catches 11 mV of the 0.18 V sine and fdev_pct passes regardless of
       rejection.
     - The ripple bench works in two steps. The extracted lysro_ldo is run
       over two sine periods at 5 ns, with the ring modelled by the average
       current and capacitance of the corner's osc run, and two short runs of
       the extracted ring turn the VREG minimum and maximum into frequency.
       Outside CI a make target checks the result once at TT against a full
       transient of the block (LYSRO architecture, section 6 Budgets).
     - Not built yet: the ripple bench and its comparison target.
   * - DR5
     - high
     - When the ramp climbs one LSB per clock, the comparator's delay of about
       20 ns (five clocks) swallows codes 0 to 4. A 230 MHz ring still passes
       freq_tt but hits full scale at count 235, and no code above 240
       appears.
     - The ramp begins below the lowest input with a margin larger than the
       offset plus the slope multiplied by the worst comparator delay. The ramp
       current is chosen for the slowest clock that freq_tt admits (5 ns), the
       counter stops at 255, and the conversion bench covers every code
       (LYSRO architecture, section 10 Converter).
     - Covered on the extracted cell. ``python -m lysro size
       designs/adc8.toml`` sizes the ramp for one LSB of 2.000 mV in 5 ns
       (0.4001 V/us) with the ramp's wiring, starts the ramp at VSS 100 mV
       below the lowest input against the 40.9 mV of the slope times the
       worst delay (15.65 ns with the comparator's wiring) plus three sigma
       of offset, and starts the counter 69 clocks after the ramp's release,
       so that the lowest input trips in code 0. The counter of the
       conversion bench holds at 255. ``signoff run signoff/adc.toml`` on
       this tree converted a slow ramp from 4 codes below code 0 to 4 codes
       above code 255 on a 261 MHz clock at TT on the extracted lysro_adc
       with no missing code, a DNL of 0.179 LSB and an INL of 0.447 LSB (at
       commit bd7d31d, on the schematic of the sizes before the layout: none
       missing, 0.347 and 0.336 LSB). ``make check-ring-clock`` at commit
       baff7ba gave the same code with the schematic lysro_rosc as the clock
       as with a digital clock at its period, and ``make
       check-ring-clock-extracted`` did the same with the extracted cells on
       this tree. tests/test_adc.py holds the predicted
       slope and delay to a transient of the cell, and tests/test_conversion.py
       the missing codes, DNL and INL to small transfers worked out in the test
       (lysro_rosc regulated ring oscillator, section 11).
   * - DR6
     - medium
     - On the schematic the first cut runs at 263 MHz. Wiring, drain junctions
       and the balance gate of the buffer add about 8 fF to each stage, which
       pulls TT down to about 183 MHz, and the 25 % accuracy allowed to the
       sizer is wider than the ±20 % window.
     - The sizer counts the balance gate and an allowance for wiring in the
       stage load. Once the first extraction exists, the stage load in the
       design file is corrected from the measured TT frequency, with the change
       recorded, to place the extracted TT frequency within 5 % of 250 MHz
       (LYSRO architecture, section 6 Budgets).
     - The sizer derives the MOS load length from the frequency target with
       the tap-off (balance) gate and a wiring allowance in the stage load.
       ``make check-sizer`` holds the prediction within 25 % of the schematic
       at TT for 5, 7 and 11 stages (-3.0 to -2.8 % at commit e5343c8).
       After the top cell's first extraction the allowance was raised from
       3.3 to 4.5 fF, which its settled TT frequency implied, and the derived
       load became 0.75 um. The extracted top cell gave 261.0 MHz at TT in
       ``signoff run signoff/rosc.toml`` at commit 710a0a9, about 4 % above
       its settled frequency because VREG has not settled from the VIN ramp
       at 1.6 us, and the line bench of the same run gave 252.1 MHz at
       VIN 1.80 V (lysro_rosc regulated ring oscillator, sections 6.1 and
       8.2).
   * - DR7
     - medium
     - Every signoff row is judged on the extracted netlist, and a cell without
       a layout fails its rows. With no converter layout in the plan,
       adc_convert had no way off the pending list.
     - The project's drawers lay out the analog cell of the converter in this
       release (ramp source, reset switch, ramp capacitor, comparator). In the
       bench the counter remains an XSPICE model (LYSRO architecture,
       section 10 Converter).
     - The converter placer draws lysro_adc (lysro_rosc regulated ring
       oscillator, section 11.6). ``signoff run signoff/adc.toml`` on this
       tree passes drc, lvs, pex and the LEF check for lysro_adc, catches the
       fault ramp_plate_cut as lvs, and holds adc_convert on the extracted
       cell at TT: no missing code, a DNL of 0.179 LSB and an INL of
       0.447 LSB in 1584 conversions. ``make check-ring-clock-extracted``
       gave code 129 with the extracted ring and with a digital clock of its
       period (section 11.5).
   * - DR8
     - medium
     - When a patch changed the design file, the netlists and GDS in signoff's
       copy stayed stale, and the line bench would simulate a pass device that
       had not been cut. A fresh CI checkout starts with an empty build/, and
       each check of drawn layout fails for lack of a file.
     - The whole build chain is a dependency of ``make test``. Each fault
       carries a build command that restarts the chain at the stage its patch
       changes (LYSRO architecture, section 7 Software and section 9
       Verification).
     - ``make test`` pulls in the full chain from the design file to the
       netlists, GDS and views, and .ci/run calls it on a fresh clone. For
       guard_ring_removed a build command redraws the layout in signoff's copy
       ahead of the project's guard ring check. The sizes file carries a
       hash of the design file, and the netlister and tiler refuse one sized
       from another version, while make sizes again whenever the design file
       or the sizer changes. The faults comp_cap_short and divider_open
       patch the regulator placer, and their build command ``make layout``
       redraws lysro_ldo in the copy, where lvs catches both. The fault
       pass_w_cut cuts the pass device in the design file and its build
       command ``make build`` reruns the chain from sizing. The row
       line_dfreq_vin_low caught it at three of its four corners in
       ``signoff run signoff/rosc.toml`` at commit 710a0a9, 1.99 % at
       ss_cold, 27.38 % at ss_hot and 33.87 % at fs_hot, while sf_cold read
       0.41 %.
   * - DR9
     - medium
     - The leaf relied on the ring's guard ring as its only substrate tie.
       When lysro_inv is extracted alone its nfet body lands on a floating
       node, and netgen reports a mismatch.
     - Each leaf has substrate and well tap strips of its own, which
       neighbouring leaves share where they abut. The guard ring is kept, and
       the project's guard ring check catches a layout without it (LYSRO
       architecture, section 8 Layout).
     - lysro_inv contains a substrate tap strip under VSS and an n-well tap
       strip under VDD, both shared with the next stage by abutment. The lvs
       and drc items of lysro_inv in ``signoff run signoff/rosc.toml`` cover
       it, and CI runs that command. ``make check-guard`` checks the guard
       ring, and the fault guard_ring_removed makes that check fail on a tiler
       that leaves the ring out.
   * - DR10
     - medium
     - When freq_corners passes after extraction, its row has to leave the
       pending list. A crossing that fails afterwards can then not be listed,
       since the locked list accepts no new rows.
     - The crossings are run on the extracted netlists in the same landing
       that would remove a row. Any failing crossing becomes a project corner
       in that landing, which holds the row open until the fault is mended
       (LYSRO architecture, section 5 Corners).
     - ``make crossings`` ran osc, line, psrr and loop at commit 710a0a9
       on the extracted netlists at the eleven crossings of
       signoff/crossings.toml. freq_corners, psrr_10k and loop_pm hold at
       every crossing. There the line bench, which then started from a
       .nodeset of VREG, settled on a false operating point at ff_hot_high
       (FB -96.5 V). The bench was mended (M5 in section 8), and ``signoff
       sim signoff/crossings.toml line`` at commit e023b2c holds line_dfreq
       at every crossing (at most 0.34 %, fs_hot_high). No crossing misses a
       binding row, so none is added as a corner (lysro_rosc regulated ring
       oscillator, section 7).
   * - DR11
     - medium
     - A bench load of 35 minutes on 8 cores may amount to 280 core-minutes,
       or 140 minutes on a machine with 2 cores.
     - Benches and fault reruns may use no more than 90 core-minutes, and
       .ci/run reports how long each stage takes (LYSRO architecture,
       section 6 Budgets).
     - Stage times are printed by .ci/run. Every bench deck prints
       ngspice's total analysis time, and ``make budget`` sums it against
       the 90 core-minutes without gating, because the sum grows when other
       runs share the machine. In .ci/run at commit f58a46d on a clean clone
       limited to 2 cores, the benches and fault reruns took 75.2
       core-minutes, 34.4 of them the 40 mc samples, and the whole of .ci/run
       took 46 minutes (lysro_rosc regulated ring oscillator, section 9).
       To get there, pass_w_cut reruns line at the four corners of
       line_dfreq_vin_low only, and the mc bench ends at 1.7 us at a 200 ps
       step (M2 and M4 in section 8). The first release's osc and line
       windows were moved earlier for the same reason (T1 in section 7).
   * - DR12
     - high
     - In the kit's discrete ngspice library nfet_03v3_nvt is modelled only at
       discrete sizes. At L 0.5 um one instance must be W 0.42, 0.7, 1, 4 or
       10 um, and the plan's W 20 um in four fingers stops ngspice with
       "could not find a valid modelname". That list belongs to the discrete
       library. The combined sky130.lib.spice that this project uses bins the
       device continuously over L 0.5 to 0.908 um and W 0.42 to 101 um, and
       W 20 um at L 0.5 um simulates there (Design review of the first plan,
       DR12, correction of the second review).
     - The pass device stays a set of repeated W 10 um, L 0.5 um instances,
       one drawn finger each. The design reader refuses an nvt size outside
       the combined library's range with one error line that names the
       range, and a size off the 5 nm grid. ngspice takes a bin up to but
       not including its upper edges, so W 101 um and L 0.908 um are refused
       too, and the largest sizes on the grid are W 100.995 um and
       L 0.905 um. A longer follower, up to L 0.905 um, is open to the
       design (LYSRO architecture, section 3 First-cut sizing).
     - test_native_range_is_the_models reads the eight bins of
       ntvnative_model in the combined library and checks that their outer
       edges are the reader's range and that they leave no gap.
       test_native_range_simulates runs an operating point in ngspice at both
       lower edges, one grid step under both upper edges and at W 20 um,
       L 0.5 um, and finds no model one grid step under each lower edge and
       at each upper edge. test_native_sizes_inside_the_models accepts each
       edge or the last grid step inside it and W 20 um at L 0.5 um,
       test_native_sizes_outside_the_models refuses the sizes just outside
       each edge, and test_native_sizes_off_the_grid refuses sizes off the
       grid. The placer draws one finger per instance, and lvs of lysro_ldo
       in ``signoff run signoff/rosc.toml`` matches four W 10 um, L 0.5 um
       devices.
   * - DR13
     - high
     - At VIN 1.62 V the follower's gate sits at 1.14 to 1.28 V, which leaves
       the cascoded PMOS load of the gate driver 0.34 to 0.48 V. A load of W/L
       1 at 4 uA left saturation at fs and 125 C, and the rejection at 10 kHz
       fell to 40 dB.
     - The driver's load and cascode are sized for a saturation voltage near
       0.1 to 0.15 V at the slow corners, the pass device is wide enough to
       keep its gate low, and the sizer prints the driver's headroom at
       ss_cold and fs_hot (LYSRO architecture, section 3 First-cut sizing).
     - The driver load is W 8 um, L 1 um in two instances and its cascode
       W 8 um, L 0.5 um in two. The sizer prints a headroom (VIN - GATE, no
       ring) of 0.62 V at ss_cold and 0.82 V at fs_hot on the schematic. The
       loop bench prints it on the extracted lysro_ldo, 0.62 V at ss_cold and
       0.81 V at fs_hot with no ring (0.62 and 0.71 V with the ring), in
       ``signoff run signoff/rosc.toml`` at commit 710a0a9. The psrr bench
       on the extracted top cell gave 51.2 dB at ss_cold and 53.6 dB at
       fs_hot at 10 kHz in the same run, against the specification's
       46 dB.
   * - DR14
     - high
     - With the input pair at W 2 um, L 1 um, the mirror at W 4 um, L 0.5 um
       and divider units of W 0.35 um, L 2.75 um, the amplifier's offset
       (about 12 mV, 20 mV at VREG) and the divider's ratio (about 1.7 %)
       spread VREG from 0.947 to 1.081 V at ss_cold. The frequency spread was
       8.8 % against the 7.65 % of mc_spread, and only 34 of 39 measured
       samples lay within 15 % of their mean.
     - The sizer takes a VREG mismatch budget of 1 % with the other targets,
       shared between the amplifier's offset (times the divider's gain of
       1.67) and the divider's ratio, and sizes the pair, the mirror and the
       divider units by area from the kit's mismatch parameters (LYSRO
       architecture, section 6 Budgets).
     - The sizer reads the three Pelgrom terms from the kit's model files and
       set the pair to W 8.5 um, L 2 um, the mirror to W 28.97 um, L 0.5 um
       and the divider units to W 1.41 um, L 11.08 um, for 9.50 mV at ss_cold
       (pair 6.23, mirror 5.75, divider 4.29 mV). test_mismatch.py covers a
       budget just met and just missed, the larger part named in both orders,
       a missing, doubled, garbled or non-positive parameter and a model
       without the area law, and hand figures of the first design's parts.
       ``make check-mismatch`` at commit 710a0a9 gave 9.03 mV over 60
       samples of lysro_ldo alone (ratio 0.95). The extracted lysro_rosc gave
       mc_spread 0.0426 at 1.7 us in ``signoff run signoff/rosc.toml`` at
       commit 710a0a9, and 0.0295 with 40 of 40 within 15 % at 3 us in
       ``signoff sim signoff/mc_long.toml`` (lysro_rosc regulated ring
       oscillator, section 8). The larger pair kicks VF at the VIN ramp, and
       late samples start with an overshoot (M1 and M2 in section 8).
       ``make mc SAMPLES=300`` on the design of commit 1775d35 counted 296
       of 300 within 15 % at ss_cold (sigma/mean 4.14 %) and 300 of 300 at
       tt (2.12 %). ``make spread`` on the same design split the sigma at
       ss_cold into the amplifier's offset (2.57 %), the divider's ratio
       (1.30 %) and the ring's own mismatch (0.97 %), whose root-sum-square
       of 3.04 % is 0.73 times the Monte Carlo figure, and test_spread.py and
       test_mc_stats.py cover both (datasheet, sections 8.5 and 8.6).

3 Second reading
================

Both cases of the second reading hold for the plan as written. Table 2 gives
each case with the rule that the part must meet and its status.

.. list-table:: Table 2  Cases from the second reading
   :header-rows: 1
   :widths: 6 34 34 26

   * - No.
     - Failing case
     - Rule for the part
     - Status
   * - R2.1
     - The only start-up test uses a VIN ramp of 100 ns, and that edge can
       start a self-biased source through stray capacitance (about 0.3 uA from
       20 fF at 16 V/us, against 32 pA for a 1 ms ramp). A start-up branch
       that is weak, or that works only through a capacitor, would then pass
       every bench and the removal test.
     - The extracted lysro_ldo is started without the ring, with VIN rising
       over 1 ms, dipping close to 0 V and recovering slowly. VREG must settle
       at ss_cold and ff_hot, and the start-up removal test of DR2 is run on
       this case.
     - Built. The startup bench runs this case at ss_cold and ff_hot (row
       startup_vreg, 10 mV). pytest runs it on the schematic without the
       start-up branch at ss_cold, where the removal is caught. The fault
       startup_removed no longer reaches the bench, because the copy's
       sizer refuses the design at sf_hot (M6 in section 8), and the first
       release's miss at ff_hot stays listed as
       lysro:miss:startup_removed_ff_hot (DR2).
   * - R2.2
     - Only the osc bench is run at the crossings, and its window of 120 to
       450 MHz accepts a regulator that no longer regulates. At SS, -40 C and
       VIN 1.62 V with low resistors, a VREG 5 % low gives a frequency about
       12 % low at 2.5 % per %. That is inside the window, although line would
       be near 12 % against a limit of 1 %, and the phase margin is not
       examined at all.
     - Outside CI the line, psrr and loop benches are also run on the
       extracted netlists at each crossing before their rows leave the pending
       list. Each crossing that misses one of them is added as a corner.
     - Built. ``make crossings`` runs osc, line, psrr and loop at every
       crossing, and none misses a binding row (DR10).

4 Ring stage change
====================

The compiled ring departs from the plan's leaf, which holds one nfet and one
pfet. lysro_inv carries the stage inverter, a MOS load on OUT (an lvt nfet to
VSS and an lvt pfet to VDD) and a tap-off inverter whose output is OUTB. The
tap-off inverter of the stage at the row end is the first buffer stage, and on
every other stage it is the balance load. A reviewer with no part in the
design was given the requirements, the plan and a description of this change,
and read them. It ran a schematic probe of the ring as built. It found no fault
of high severity. Table 3 gives its findings with what was done.

.. list-table:: Table 3  Findings on the ring stage change
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - No.
     - Severity
     - Finding
     - Disposition
     - Test or run
   * - C1
     - medium
     - The ring was closed by one met2 wire of about 35 um, so stage 7 carried
       about seven times the wiring of the other stages. The probe put 3 fF
       more on that node and saw its delay rise by 11 % and the frequency fall
       by 2.6 %.
     - Fixed. The stages are placed in the order 1, 7, 2, 6, 3, 5, 4, and the
       stages that run back along the row are mirrored, so every link spans
       about one cell. Rightward links run on met2 over the n row and leftward
       links over the p row. The buffer is fed by the stage at the row end.
     - test_links_of_equal_length (met2 of each link within 25 % of the mean,
       N = 3, 7 and 11). The extracted netlist gives 3.1 to 3.5 fF of wiring
       on every ring node, against 2.0 and 4.7 fF before.
   * - C2
     - low
     - At 256.9 MHz the extracted ring left about 10 mV of VREG to the 5 %
       bound around 250 MHz.
     - Fixed. The load length was raised from 1.0 to 1.07 um after the first
       extraction, and the change is recorded in the design file.
     - Ring bench, 250.2 MHz at TT and 1.0 V.
   * - C3
     - low
     - The leaf no longer matches the plan's cell table, and a MOS load is a
       nonlinear capacitor, which a linear stage load in the sizer places
       about 5 % wrong at SS and -40 C.
     - The sizer measures the MOS load by the charge it draws over a full
       swing at the sized length and at the corner, so its nonlinearity is in
       the figure. The lengths of the stage and tap-off devices stay in the
       design file, and the load length is derived.
     - ``make sizer-corners`` (a score outside CI) predicts the ring sized
       at TT within -8.3 to +1.1 % of its schematic over the nine corners,
       +1.1 % at SS and -40 C.
   * - C4
     - low
     - The output inverter is not a lysro_inv, and the change did not say that
       it carries the tap strips and continues the n-well.
     - Already handled. The buffer is drawn on the same row template with
       both tap strips, and the rails and n-well run unbroken along the row.
     - lvs of lysro_ring7 in signoff run signoff/rosc.toml.
   * - C5
     - low
     - The guard ring was not described. Because every leaf ties the
       substrate, lvs cannot catch a missing guard ring.
     - The guard ring is a 0.41 um p+ tap ring around the whole row, tied by
       li to the VSS rail at both row ends. The project's guard ring check is
       the only check that catches its removal.
     - make check-guard, and the fault guard_ring_removed in signoff run
       signoff/rosc.toml.

5 Regulator schematic
=====================

The regulator was built as its plan describes, and its schematic raised the
findings of Table 4. None changes the plan.

.. list-table:: Table 4  Findings on the regulator schematic
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - No.
     - Severity
     - Finding
     - Disposition
     - Test or run
   * - S1
     - medium
     - ngspice drops the tc1 and tc2 of the res_xhigh_po body, whose value is
       an expression of its own voltage (skywater-pdk issue 169). One unit
       measures the same at -40, 27 and 125 C, where the model moves it by
       about +17 % and -22 %. The divider current and the beta multiplier's
       current both follow 1/R, so every corner bench misses that drift.
     - The sizer divides the simulated divider and unit currents by the
       model's drift before it counts the sink units. The loop, psrr and line
       figures at the temperature ends are not corrected, and the row
       lysro:miss:resistor_drift stays on the pending list.
     - test_resistor_drift and test_sized_regulator_meets_its_targets.
   * - S2
     - medium
     - Under gmin stepping the operating point at full VIN can settle on a
       false solution (VREG -0.15 V, FB 1e15 V at sf_cold with no ring),
       because the xhigh_po body turns negative at tens of volts. An analysis
       that starts from an earlier solution can land there too.
     - Every deck with an operating point at full VIN uses source stepping
       only, checks VREG and FB against VF, and prints an error line that
       voids the run when they are off. The AC benches reset before each
       sweep.
     - The benches at all nine corners, and the sizer's own runs, which
       refuse a VREG more than 1 % off.
   * - S3
     - low
     - While VIN ramps, the input pair's gate charge is pushed onto the
       filter capacitor. With W 4 um and 1 MOhm, 1.6 pF it held VREG 6 mV high
       1.5 us after the ramp at ss_cold, and osc had to run 6.5 us.
     - The input pair was cut to W 2 um and the filter set to 497 kOhm and
       3.2 pF. VREG is then within 1 mV of its final value from 2 us, and osc
       runs 2.2 us.
     - osc read 0.26 to 0.40 % above the same bench started from its
       operating point at tt, ss_cold and fs_cold (lysro_rosc regulated ring oscillator, section 4.1).
   * - S4
     - low
     - In the combined model library nfet_03v3_nvt is binned over W 0.42 to
       101 um at L 0.5 to 0.908 um, so the case of DR12 (W 20 um at L 0.5 um)
       runs there.
     - The plan's sizes are kept, because the extracted layout will hold one
       drawn finger an instance. The design file refuses any nvt size outside
       the combined library's range (DR12).
     - test_native_sizes_inside_the_models and
       test_native_sizes_outside_the_models.
   * - S5
     - low
     - The AC benches linearize the ring at its DC point, where the block
       draws 65.5 uA against 82.6 uA when the ring runs (tt).
     - The psrr figure is compared once with a transient sine on VIN while
       the ring runs.
     - ``make check-psrr`` (lysro_rosc regulated ring oscillator, section 5).

6 Regulator layout
==================

lysro_ldo is drawn by the regulator placer from blocks in three rows: a passive
row (the bias resistor, the divider, the filter resistor and the native
follower), an nfet row and a pfet row. The two transistor rows lie inside a
closed p+ guard ring tied to VSS. Each block's pins rise on met1 into a channel
above its row, where each net has a met2 track. Nets that leave their row run
on met3 trunks at the left edge, and each capacitor plate reaches its trunk on
a met4 strap in a gap below the capacitor. The first layout departed from the
plan's section 8 in the use of met3 and met4 for wiring, in a guard ring that
leaves the passive row out, and in dummies of the pair and mirror on their own
diffusions. A reviewer with no part in the design was given the requirements,
the plan and a description of the layout, and read them. Table 5 gives its
findings with what was done.

.. list-table:: Table 5  Findings on the regulator layout
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - No.
     - Severity
     - Finding
     - Disposition
     - Test or run
   * - L1
     - high
     - The capacitors were placed over the rows, as the plan's section 6
       asks. Their plate edges then cross diffusion, tap, poly, li1, met1
       and the n-well, which the rule capm.10 forbids, and neither the kit's
       KLayout deck nor Magic's rules check it.
     - Fixed. The capacitors are placed beside the rows, with nothing of
       those layers under them, and the project checks capm.10 itself on
       every cell. The plan's sentence on capacitors over the amplifier no
       longer holds for units of the kit's largest size.
     - ``make check-capm`` in ``make test``. On the first layout it found
       102 shapes across the plate edges, and none on this one.
   * - L2
     - medium
     - The dummies of the input pair and the mirror stood on diffusions of
       their own, so only the outer fingers of each common-centroid group saw
       a diffusion edge. Magic does not extract the edge distances, so no
       bench can see the offset that follows (estimated 1 to 5 mV).
     - Fixed. Each group carries a dummy finger at both ends of its own
       diffusion, at the same pitch. A dummy's gate, source and drain are all
       on D1, so it carries no current and lvs drops it as shorted.
     - lvs of lysro_ldo in ``signoff run signoff/rosc.toml``.
   * - L3
     - low
     - The decoupling units (35.21 um) and the filter capacitor (39.875 um)
       were larger than the 2 to 30 um a side that the kit's own MIM
       generator draws, so their capacitance rests on the model outside its
       usual range.
     - Fixed. The MIM drawer and the sizer refuse a unit outside 2 to 30 um.
       The filter capacitor is two units of 28.155 um and the decoupling six
       units of 28.72 um, sized again by the sizer.
     - test_refused_past_a_limit and test_limits_are_the_kits (MIM drawer),
       test_mim_capacitance_refuses and test_mim_side_refuses (sizer).
   * - L4
     - low
     - VREG reaches the decoupling array only through the trunk column at the
       left edge, about 100 um of met4, met3 and met2 away from the array
       (estimated 10 to 35 Ohm), so the array helps little above about
       0.5 GHz when the ring draws its edge currents.
     - Fixed in the top cell. The top assembler feeds the ring's supply rail
       from the array's met4 top plate with a strap along the ring, and a met3
       bridge joins the bottom plate to the ring's ground strap (T3).
     - lvs and pex of lysro_rosc, and its benches after extraction.
   * - L5
     - low
     - The follower, the divider and the filter resistor lie outside the
       guard ring, so substrate noise reaches VREG through the follower's body
       and VF through the filter's 10 fF or so to the substrate (estimated
       -50 dB).
     - Kept. The plan asks for a guard ring around the amplifier. The
       passive row carries p+ taps of its own at both ends of each group, and
       the follower's taps are thick-oxide.
     - No run. The estimate of the reviewer is not simulated.
   * - L6
     - low
     - Only the phase margin was reported after extraction, and the proof
       cells check drc and lvs, which lysro_ldo is also checked for.
     - The loop bench prints the unity gain and the driver headroom, and the
       line bench the follower's headroom at each level. The proof cells
       stay, because each proves one new device on its own before the
       regulator uses it.
     - lysro_rosc regulated ring oscillator, section 6.

7 Top cell
==========

The top assembler places lysro_ring7 in the corner of lysro_ldo above the
amplifier rows, feeds its supply and ground rails from met4 straps off the
decoupling array and the VSS trunk, and brings SENSE back from the middle of
the ring's supply rail. The osc, line and psrr benches then moved from the
schematic to the extracted top cell. A reviewer with no part in the design was
given the requirements, the plan and a description of the top cell, read them
and ran probes on the built layout and benches. It found the SENSE point about
1.8 mV under 1.0 V at the ring, and no fault in electromigration, coupling or
antennas. Table 6 gives its findings with what was done.

.. list-table:: Table 6  Findings on the top cell
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - No.
     - Severity
     - Finding
     - Disposition
     - Test or run
   * - T1
     - high
     - On the extracted top cell the transient benches at a 50 ps step with
       ngspice's default solver took about 15.6 minutes for one osc corner,
       and the fault pass_w_cut reruns line at all nine corners. The benches
       and fault reruns would pass the 90 core-minutes of DR11, and a
       machine with 2 cores would pass the 60 minutes of CI.
     - Fixed. The transient benches use KLU (3.6 minutes for the same osc
       corner, with the same frequency to five digits), a 100 ps step on the
       top cell and 10 ps on the ring alone, and ten periods. A run of .ci/run
       limited to 2 cores still took 75 minutes with osc measured from 2.1 us
       and line from 0.9 us, because the line runs of pass_w_cut took about
       twice as long as the design's. osc now measures from 1.6 us and line
       from 0.4 us, and both read high (lysro_rosc regulated ring oscillator,
       sections 6.1 and 6.2).
     - Table 22 of lysro_rosc regulated ring oscillator, section 9, and the
       stage times that .ci/run prints.
   * - T2
     - medium
     - The hand-over LEF declared VREG a power pin, which a router may join
       to a supply net, and left met4 and met5 open over the amplifier's
       high-impedance nodes (FB, VF).
     - Fixed. VREF and VREG are analog pins, and li1 to met5 are obstructed
       over the whole cell but for the spacing around its pins.
     - test_lef_keepout and the lef check of lysro_rosc in ``signoff run
       signoff/rosc.toml``.
   * - T3
     - low
     - The decoupling's bottom plate reached the ring's ground rail only
       through the VSS trunk at the left edge, about 26 Ohm away.
     - Fixed. A met3 bridge joins the bottom plate to the ring's met4 ground
       strap. This also closes L4 of Table 5.
     - test_rosc_layout, and lvs and pex of lysro_rosc.
   * - T4
     - low
     - The guard ring check joined a MIM top plate to the bottom plate under
       it through the via3 on the plate, so two supply nets could merge in the
       check and a ring tied to both would pass.
     - Fixed. A via3 on capm joins the plate to met4 only, and the check fails
       a ring net that carries a second supply label.
     - The guard ring check's cases top_mim, top_short_vreg and label_vss_vdd.
   * - T5
     - low
     - osc measured 20 periods from 2.1 us, which cannot fit inside the run
       below about 200 MHz, so a slow corner or fault would void the row
       rather than read a low frequency.
     - Fixed. osc and line measure ten periods, which fit down to 110 MHz.
     - osc and line at all nine corners in ``signoff run signoff/rosc.toml``.

8 Mismatch budget
=================

The sizer now sets the pair, the mirror and the divider units from the VREG
mismatch budget of DR14, and the mc bench runs 40 samples of the extracted top
cell in CI. Building them raised the findings of Table 7. They were found in
runs of the project, and no reviewer was asked.

.. list-table:: Table 7  Findings on the mismatch budget and the mc bench
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - No.
     - Severity
     - Finding
     - Disposition
     - Test or run
   * - M1
     - medium
     - The pair at W 8.5 um, L 2 um holds about 140 fF of gate on VF. While
       VIN ramps, the charge that its channel takes pushes VF up by 19 mV at
       ss_cold and 23 mV at tt, and it decays with the filter's 1.6 us. VREG
       follows at 1.67 times, and lies 18 to 28 mV above 1.0 V from 1 to
       1.5 us after the ramp and 4 to 6 mV above it at 4 us. osc, which
       measures from 1.6 us, reads about 4 % above the settled frequency.
     - Kept in this release. No row bounds the settling, and every row holds
       with it. A start-up bypass of the filter resistor, or a larger filter
       capacitor at the same corner frequency, is listed as
       lysro:miss:vref_kick.
     - ``make settling`` on the extracted top cell at ss_cold and tt
       (lysro_rosc regulated ring oscillator, section 8.2).
   * - M2
     - medium
     - Under mismatch the ring starts between 0.8 and 1.1 us after the VIN
       ramp at ss_cold, and a late sample overshoots VREG to about 1.10 V and
       settles only by 2.5 us. The mc bench, which ends at 1.7 us, read
       sample 39 at 239.1 MHz, 15.5 % above the mean, where a run to 3 us
       reads it at 204.0 MHz.
     - The run length is set by the budget, not by the settling. A run to
       2.6 us, where every sample of the 40 lies within 0.5 % of its
       departure at 3 us, costs about 50 core-minutes at 40 samples, which
       the 90 of DR11 cannot hold beside the other benches. The bench reads
       a late sample high, so its count and spread read worse than the
       settled ones here. The miss is listed as lysro:miss:mc_window with
       its figures.
     - ``signoff sim signoff/mc_long.toml mc_long --corner ss_cold
       --samples 40`` at commit 710a0a9 (section 8.4 of the datasheet). In
       ``make mc SAMPLES=300`` the four samples out of the count at ss_cold
       all lay above the mean at 1.7 us and read within 3 % of it when their
       own decks ran to 3 us (section 8.5).
   * - M3
     - low
     - The top cell's extraction with wire resistance holds 6,667 resistors,
       2,141 of them over 1 MOhm between pieces of VREG, VIN and VSS, and a
       simulated microsecond takes about five times as long as with
       capacitance only. Capacitance only reads the frequency 4.4 % (ss_cold)
       to 4.9 % (tt) high, because the ring's wires carry resistance.
     - The top cell keeps parasitics = "rc", because freq_tt and the
       calibration of the wiring allowance depend on it.
     - osc at ss_cold and tt on both extractions, and one mc sample (10.4
       against 41.8 s at a 200 ps step to 1.7 us).
   * - M4
     - low
     - A 200 ps step reads a fast ring's period with errors that differ from
       run to run. On the schematic at ff_hot, near 350 MHz, line read the
       three levels up to 2 % apart with VREG within 0.5 mV, and failed
       line_dfreq.
     - line keeps 100 ps. The mc bench takes 200 ps at ss_cold, near
       210 MHz, where it read samples 1 to 4 0.6 to 1.3 % low against
       100 ps (sigma/mean 2.39 against 2.49 %).
     - ``signoff sim signoff/rosc.toml line --schematic`` at commit 3d10df1,
       and the mc bench at both steps on samples 1 to 4.
   * - M5
     - low
     - With the larger divider units, source stepping alone in the line bench
       overflowed a divider body's expression at sf_hot, which voided the
       run. From a .nodeset of VREG at 1.0 V it settled instead on a false
       point at the crossing ff_hot_high (VREG 0.22 V, FB -96.5 V), and a
       shunt of 1 TOhm on every node stopped three transients with a time
       step too small.
     - line lets ngspice try gmin stepping before source stepping, and keeps
       its check that voids an unphysical operating point.
     - line at the nine corners and the eleven crossings by ``signoff sim``
       at commit e023b2c.
   * - M6
     - low
     - With the start-up branch removed, the sizer's operating point of the
       copy with no ring settles at VREG 0.96 V at sf_hot, so the copy no
       longer builds and startup_vreg cannot be reached in it.
     - The fault startup_removed is caught by the copy's build, whose sizer
       refuses the design with that figure. pytest still runs the startup
       bench on the patched schematic at ss_cold.
     - The fault startup_removed in ``signoff run signoff/rosc.toml``, and
       test_startup_removal_slow_ramp.

9 Pending row
=============

The row lysro:review:table is kept on the pending list until each row of
Table 1 and Table 2 has a test or run behind it.
