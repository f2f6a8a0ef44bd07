.. =====================================================================
.. datasheet.rst        Datasheet of the regulated ring oscillator
.. =====================================================================

====================================
lysro_rosc regulated ring oscillator
====================================

1 Design
========

lysro_rosc is a clock of about 250 MHz on SKY130 (sky130A) whose frequency
holds while its pad supply is noisy and low. A native NMOS follower
(nfet_03v3_nvt, drain on VIN) regulates a 1.0 V rail VREG from VIN, and a ring
of seven low-threshold inverters runs from that rail. The follower's gate is
driven by a two-stage error amplifier, which compares VREF after an RC filter
with VREG divided by a res_xhigh_po divider. The divider is fed from SENSE,
which joins VREG at the middle of the ring's supply rail. The output buffer
also runs from VREG, so CLK swings from VSS to VREG.

All supply figures in this datasheet are taken with an ideal 0.6 V source on
VREF. lysro_rosc is laid out and extracted with wire resistance in this
release. ``signoff run signoff/rosc.toml`` at commit 710a0a9 passes drc, lvs,
pex, the LEF check and every binding row of the specification, catches every
fault and ends in SIGNOFF PASS. Section 4 gives the schematic figures and
section 6 the figures of the extracted top cell at every corner, which are the
ones the specification judges. Section 11 gives the converter lysro_adc, laid
out and judged on its extracted cell by ``signoff run signoff/adc.toml``, which
ended in SIGNOFF PASS in .ci/run at commit 3ce48fd, as the rosc run did.

2 Ports
=======

The ports of lysro_rosc are listed in netlist order.

.. list-table:: Table 1  Ports of lysro_rosc
   :header-rows: 1
   :widths: 12 14 50

   * - Port
     - Direction
     - Description
   * - VIN
     - supply
     - pad supply, 1.62 to 1.98 V
   * - VSS
     - ground
     - ground and substrate
   * - VREF
     - input
     - reference, 0.6 V
   * - CLK
     - output
     - clock, VSS to VREG swing
   * - VREG
     - output
     - regulated rail, for observation only

3 Conditions
============

Every bench drives VREF from an ideal 0.6 V source and loads CLK with 20 fF.
The corners are those of the locked specification file, given in Table 2.

.. list-table:: Table 2  Corners
   :header-rows: 1
   :widths: 12 10 10 12 20

   * - Corner
     - Process
     - VIN (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - nominal
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ss_hot
     - ss
     - 1.62
     - 125
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - ff_hot
     - ff
     - 1.98
     - 125
     - low
   * - sf_cold
     - sf
     - 1.62
     - -40
     - low
   * - sf_hot
     - sf
     - 1.98
     - 125
     - high
   * - fs_cold
     - fs
     - 1.98
     - -40
     - high
   * - fs_hot
     - fs
     - 1.62
     - 125
     - low

The benches are listed in Table 3. The transient benches of the top cell use
ngspice's KLU solver and a 100 ps step, which reads every frequency about
0.4 % low against 50 ps. The mc bench steps at 200 ps (section 8.4). Every
deck prints ngspice's total analysis time, which ``make budget`` sums.

.. list-table:: Table 3  Benches
   :header-rows: 1
   :widths: 10 60

   * - Bench
     - Method
   * - osc
     - VIN ramps from 0 to the corner's VIN in 100 ns and the ring is started
       by .ic. The frequency, the mean VIN current and the mean VREG are
       taken over ten periods from 1.6 us.
   * - line
     - Three transients from their operating points at VIN 1.62, 1.80 and
       1.98 V, each measured over ten periods from 0.4 us, and
       dfreq_pct = 100 (fmax - fmin) / f(1.80). The follower's headroom
       (VIN - GATE) is averaged over the same periods. The operating
       points take gmin stepping first.
   * - psrr
     - AC from VIN to VREG from 1 kHz to 1 GHz at the DC point, where every
       ring stage sits near mid-rail.
   * - loop
     - Tian probe in the SENSE line of lysro_ldo, with lysro_ring7 as the
       heavy load and with no ring as the light load, in the same two AC
       runs. pm_deg is the smaller margin. The driver's headroom is VIN less
       the follower's gate at the operating point.
   * - startup
     - lysro_ldo alone, VREG on SENSE. VIN rises over 1 ms, holds 1 ms, falls
       in 100 us to 50 mV, stays there 100 us and returns over 1 ms. VREG is
       averaged from 50 to 150 us after VIN reaches its value, on the ramp
       and after the dip, and startup_error_mv is the larger distance from
       1.0 V. Run at ss_cold and ff_hot, with a 200 ns step.
   * - ring
     - lysro_ring7 alone from an ideal 1.0 V supply, eight periods from the
       fourth rising edge of CLK, with a 10 ps step.
   * - mc
     - As osc at ss_cold with the kit's mismatch, 40 samples, over a window
       of ten periods at half the typical frequency that closes the run at
       1.7 us (section 8.3).

4 Schematic results
===================

4.1 Frequency and current
-------------------------

Table 4 was made by ``signoff sim signoff/rosc.toml osc --schematic`` at
commit 3d10df1, whose design and osc, psrr and loop benches are those of
commit 710a0a9. The specification's freq_tt window is 200 to 300 MHz at tt,
and freq_corners is 120 to 450 MHz. The stretch row supply_current allows
200 uA.

.. list-table:: Table 4  osc on the schematic
   :header-rows: 1
   :widths: 12 14 14 14

   * - Corner
     - freq_mhz
     - iin_ua
     - VREG (V)
   * - tt
     - 347.0
     - 84.6
     - 1.0132
   * - ss_cold
     - 285.7
     - 59.9
     - 1.0152
   * - ss_hot
     - 266.2
     - 72.7
     - 1.0133
   * - ff_cold
     - 449.1
     - 104.4
     - 1.0114
   * - ff_hot
     - 373.6
     - 123.5
     - 1.0103
   * - sf_cold
     - 332.3
     - 72.9
     - 1.0125
   * - sf_hot
     - 332.4
     - 85.5
     - 1.0154
   * - fs_cold
     - 347.5
     - 81.5
     - 1.0151
   * - fs_hot
     - 286.6
     - 109.3
     - 1.0089

freq_tt is missed on the schematic (347.0 MHz against 300 MHz), because
the ring's schematic has none of the 4.5 fF of wiring on each node that the
sizer allows for. On the extracted top cell it is met (section 6.1).
freq_corners holds, with 449.1 MHz at ff_cold just under its upper limit.
VREG lies 9 to 15 mV above 1.0 V in the window from 1.6 us, because the input
pair's gate charge lifts the filtered reference at the VIN ramp (section 8.2),
and the frequencies read high with it.

4.2 Line regulation
-------------------

Table 5 was made by ``signoff sim signoff/rosc.toml line --schematic`` at
commit 710a0a9. The specification allows 1 %, and the project's row
line_dfreq_vin_low applies the same limit at the four corners whose own VIN
is 1.62 V (ss_cold, ss_hot, sf_cold and fs_hot).

.. list-table:: Table 5  line on the schematic
   :header-rows: 1
   :widths: 12 14 14 14 14

   * - Corner
     - f at 1.62 V (MHz)
     - f at 1.80 V (MHz)
     - f at 1.98 V (MHz)
     - dfreq_pct
   * - tt
     - 338.19
     - 337.88
     - 337.66
     - 0.159
   * - ss_cold
     - 274.89
     - 274.56
     - 274.29
     - 0.218
   * - ss_hot
     - 260.71
     - 260.36
     - 260.09
     - 0.240
   * - ff_cold
     - 437.92
     - 437.74
     - 437.61
     - 0.070
   * - ff_hot
     - 367.59
     - 367.46
     - 367.30
     - 0.079
   * - sf_cold
     - 320.29
     - 320.16
     - 320.15
     - 0.043
   * - sf_hot
     - 324.72
     - 324.48
     - 324.26
     - 0.142
   * - fs_cold
     - 335.53
     - 334.84
     - 334.41
     - 0.334
   * - fs_hot
     - 281.84
     - 281.69
     - 281.58
     - 0.092

The largest change is 0.33 % at fs_cold, and 0.24 % (ss_hot) at the corners
of line_dfreq_vin_low. The window from 0.4 us reads it high, as on the
extracted top cell (section 6.2).

4.3 Supply rejection and loop
-----------------------------

Table 6 was made by ``signoff sim signoff/rosc.toml psrr --schematic`` and
``signoff sim signoff/rosc.toml loop --schematic`` at commit 3d10df1. The
specification requires 46 dB at 10 kHz and 45 degrees of phase margin. The
stretch row psrr_worst asks for 20 dB from 1 kHz to 1 GHz.

.. list-table:: Table 6  psrr and loop on the schematic
   :header-rows: 1
   :widths: 12 10 10 10 10 10 10 10

   * - Corner
     - psrr_10k_db
     - psrr_worst_db
     - at (MHz)
     - pm, ring (deg)
     - pm, no ring (deg)
     - ugf, ring (MHz)
     - ugf, no ring (MHz)
   * - tt
     - 54.7
     - 21.8
     - 21.1
     - 77.9
     - 73.6
     - 0.90
     - 1.02
   * - ss_cold
     - 52.4
     - 23.5
     - 8.4
     - 76.2
     - 75.6
     - 0.64
     - 0.65
   * - ss_hot
     - 51.5
     - 19.97
     - 7.9
     - 78.2
     - 72.4
     - 0.65
     - 0.76
   * - ff_cold
     - 57.8
     - 22.0
     - 35.5
     - 77.2
     - 73.6
     - 1.39
     - 1.54
   * - ff_hot
     - 56.6
     - 19.4
     - 37.6
     - 78.6
     - 71.8
     - 1.27
     - 1.50
   * - sf_cold
     - 54.4
     - 22.4
     - 18.8
     - 76.5
     - 75.8
     - 1.01
     - 1.04
   * - sf_hot
     - 53.6
     - 21.5
     - 20.0
     - 77.6
     - 71.3
     - 0.76
     - 0.89
   * - fs_cold
     - 55.2
     - 22.9
     - 22.4
     - 77.2
     - 73.5
     - 0.87
     - 0.97
   * - fs_hot
     - 54.7
     - 18.4
     - 25.1
     - 79.4
     - 73.1
     - 1.11
     - 1.31

The rejection at 10 kHz is at least 51.5 dB (ss_hot), and the least margin is
71.3 degrees (sf_hot, no ring). The least rejection over the band lies between
8 and 38 MHz, above the loop's unity gain, where only the follower and the
decoupling act. psrr_worst misses its stretch limit at ss_hot (19.97 dB),
ff_hot (19.4 dB) and fs_hot (18.4 dB).

5 Checks of the AC figures
==========================

The AC benches linearize the ring at its DC point, where the block draws less
current than when the ring runs (at tt on the schematic of commit e5343c8,
65.5 uA at the operating point of the psrr deck against 83.4 uA from osc). The
psrr figure is therefore compared with a transient of the schematic lysro_rosc
at tt, in which a 50 mV sine of 1 MHz on VIN rides on 1.8 V while the ring
oscillates. The amplitude on VREG is fitted over two periods after 0.6 us,
with an offset, slope and curvature fitted alongside. ``make check-psrr`` (in
``make test``) requires the two to agree within 3 dB, against 6 dB for a
factor of 2. Table 7 was made by ``make check-psrr`` on the sizes of this
release at commit f58a46d. The transient's operating point takes gmin
stepping first, because source stepping from the ring's .ic met a singular
matrix inside a divider unit.

.. list-table:: Table 7  Rejection at 1 MHz, tt
   :header-rows: 1
   :widths: 40 16

   * - Run
     - Rejection (dB)
   * - AC at the DC point
     - 27.54
   * - transient, ring running
     - 26.86
   * - difference
     - -0.67

6 Top cell after extraction
===========================

lysro_rosc keeps the outline of lysro_ldo, 161.96 by 98.565 um (15,963.6 um2,
against 20,000 um2 for the stretch row area). The amplifier and bias lie in an
nfet row and a pfet row inside a p+ guard ring tied to VSS, and the divider,
the filter resistor and the native follower lie in a row below them. The
capacitors stand beside the rows, as two rows of MIM units, so that no plate
edge crosses a device (capm.10). lysro_ring7 sits in the corner above the
amplifier's guard ring, left of the decoupling array. Its supply rail is fed by
a met4 strap from the decoupling's top plate and its ground rail by a met4
strap from the VSS trunk, each with a via stack every 4 um, and a met3 bridge
joins the decoupling's bottom plate to the ground strap. SENSE rises from the
middle of the ring's supply rail. VIN, VSS, VREF and VREG are met3 pins on the
bottom edge and CLK a met3 pin on the top edge.

Every table of this section was made by ``signoff run signoff/rosc.toml`` at
commit 710a0a9 on 8 cores, except Table 9, which ``signoff sim
signoff/rosc.toml line`` made at commit e023b2c after the line bench's
operating point changed (section 6.2). In that run the top cell passes the kit's KLayout
deck, Magic's full rules, lvs with device sizes, extraction with wire
resistance (parasitics = "rc") and the LEF check. The project's antenna, capm
and guard ring checks are run by ``make test`` and are not part of that run.

6.1 Frequency and current
-------------------------

Table 8 gives the osc bench on the extracted top cell.

.. list-table:: Table 8  osc on the extracted lysro_rosc
   :header-rows: 1
   :widths: 12 14 14 14

   * - Corner
     - freq_mhz
     - iin_ua
     - VREG (V)
   * - tt
     - 261.0
     - 81.8
     - 1.0177
   * - ss_cold
     - 207.9
     - 57.9
     - 1.0209
   * - ss_hot
     - 204.4
     - 70.9
     - 1.0177
   * - ff_cold
     - 332.0
     - 100.1
     - 1.0157
   * - ff_hot
     - 291.6
     - 120.4
     - 1.0143
   * - sf_cold
     - 238.1
     - 70.3
     - 1.0167
   * - sf_hot
     - 253.3
     - 83.0
     - 1.0194
   * - fs_cold
     - 260.6
     - 78.4
     - 1.0204
   * - fs_hot
     - 225.9
     - 107.5
     - 1.0132

The frequency at tt is 261.0 MHz, inside the freq_tt window, and the corners
span 204.4 MHz (ss_hot) to 332.0 MHz (ff_cold). The largest VIN current is
120.4 uA at ff_hot, against 200 uA for the stretch row supply_current. VREG
lies 13 to 21 mV above 1.0 V at 1.6 us, because the input pair's gate charge
lifts the filtered reference at the VIN ramp and it recovers with the filter's
time constant of 1.6 us (section 8.2). The frequencies of Table 8 read high
with it. The line bench, whose transients start from their operating points,
holds VREG within 1 mV of 1.0 V at VIN 1.80 V and gives 252.1 MHz at tt
(Table 9), 3.4 % under osc.

6.2 Line regulation
-------------------

Table 9 gives the line bench on the extracted top cell at commit e023b2c, with the follower's
headroom at VIN 1.62 V. Its operating points take gmin stepping before
source stepping, because source stepping alone let the larger divider units
swing a divider body past the range of its expression at sf_hot.

.. list-table:: Table 9  line on the extracted lysro_rosc
   :header-rows: 1
   :widths: 12 12 12 12 10 12

   * - Corner
     - f at 1.62 V (MHz)
     - f at 1.80 V (MHz)
     - f at 1.98 V (MHz)
     - dfreq_pct
     - headroom at 1.62 V (V)
   * - tt
     - 252.43
     - 252.13
     - 251.91
     - 0.207
     - 0.701
   * - ss_cold
     - 196.22
     - 195.90
     - 195.63
     - 0.302
     - 0.585
   * - ss_hot
     - 198.88
     - 198.54
     - 198.28
     - 0.305
     - 0.779
   * - ff_cold
     - 321.54
     - 321.30
     - 321.18
     - 0.111
     - 0.656
   * - ff_hot
     - 285.66
     - 285.65
     - 285.64
     - 0.008
     - 0.865
   * - sf_cold
     - 227.02
     - 226.86
     - 226.81
     - 0.091
     - 0.685
   * - sf_hot
     - 246.17
     - 245.91
     - 245.71
     - 0.185
     - 0.897
   * - fs_cold
     - 249.19
     - 248.51
     - 248.03
     - 0.466
     - 0.557
   * - fs_hot
     - 220.67
     - 220.50
     - 220.37
     - 0.139
     - 0.743

The largest change is 0.47 % at fs_cold, against the specification's 1 %.
At the four corners of the project's row line_dfreq_vin_low it is at most
0.31 % (ss_hot). The window from 0.4 us lies inside the loop's settling after
the ring starts, so the figures read high. On the first release's regulator,
``signoff run signoff/rosc.toml`` in .ci/run at commit 67178fb, whose line
bench measured from 0.9 us, gave at most 0.19 % (fs_cold), and the decks of
that run, extended to 1.3 us and measured from 1.2 us, gave 0.09 % at ss_cold,
0.05 % at tt and 0.03 % at fs_hot. Those comparisons precede the sizes of this
release. The follower keeps at least 0.56 V of headroom at VIN 1.62 V
(fs_cold), and 0.58 V at ss_cold.

6.3 Supply rejection
--------------------

Table 10 gives the rejection from VIN to VREG of the extracted top cell.

.. list-table:: Table 10  psrr on the extracted lysro_rosc
   :header-rows: 1
   :widths: 12 14 14 14

   * - Corner
     - psrr_10k_db
     - psrr_worst_db
     - at (MHz)
   * - tt
     - 53.6
     - 21.1
     - 15.0
   * - ss_cold
     - 51.2
     - 21.9
     - 2.5
   * - ss_hot
     - 50.4
     - 18.8
     - 4.5
   * - ff_cold
     - 56.6
     - 21.5
     - 28.2
   * - ff_hot
     - 55.4
     - 18.9
     - 22.4
   * - sf_cold
     - 53.5
     - 21.4
     - 3.8
   * - sf_hot
     - 52.6
     - 20.4
     - 13.3
   * - fs_cold
     - 53.4
     - 22.0
     - 15.0
   * - fs_hot
     - 53.6
     - 17.6
     - 9.4

The rejection at 10 kHz is at least 50.4 dB (ss_hot) against the
specification's 46 dB. The least rejection over the band lies between 2.5 and
28 MHz, above the loop's unity gain. It falls under the stretch limit of 20 dB
at ss_hot (18.8 dB), ff_hot (18.9 dB) and fs_hot (17.6 dB near 9.4 MHz), the
same corners as on the schematic. psrr_worst is listed as
lysro:stretch:psrr_worst on the pending list.

6.4 Loop
--------

Table 11 gives the loop bench on the extracted lysro_ldo and lysro_ring7.
The operating point starts from VREG at 1.0 V, because source stepping from
zero at ss, -40 C and low resistors swung a divider body past the range of
its expression.

.. list-table:: Table 11  loop on the extracted lysro_ldo and lysro_ring7
   :header-rows: 1
   :widths: 12 12 12 12 12 12 12

   * - Corner
     - pm, ring (deg)
     - pm, no ring (deg)
     - ugf, ring (MHz)
     - ugf, no ring (MHz)
     - headroom, ring (V)
     - headroom, no ring (V)
   * - tt
     - 76.9
     - 72.4
     - 0.82
     - 0.94
     - 0.91
     - 0.94
   * - ss_cold
     - 74.9
     - 74.3
     - 0.60
     - 0.62
     - 0.62
     - 0.62
   * - ss_hot
     - 77.4
     - 71.6
     - 0.59
     - 0.70
     - 0.78
     - 0.84
   * - ff_cold
     - 76.0
     - 72.2
     - 1.26
     - 1.41
     - 1.05
     - 1.08
   * - ff_hot
     - 77.8
     - 70.9
     - 1.12
     - 1.35
     - 1.22
     - 1.33
   * - sf_cold
     - 74.9
     - 74.1
     - 0.94
     - 0.97
     - 0.71
     - 0.72
   * - sf_hot
     - 76.7
     - 70.3
     - 0.70
     - 0.82
     - 1.28
     - 1.35
   * - fs_cold
     - 76.3
     - 72.5
     - 0.80
     - 0.89
     - 0.96
     - 0.98
   * - fs_hot
     - 78.6
     - 72.3
     - 0.97
     - 1.16
     - 0.71
     - 0.81

The least margin is 70.3 degrees (sf_hot, no ring), against the
specification's 45 degrees, and the driver keeps at least 0.62 V of headroom
at the operating point (ss_cold).

6.5 Start-up
------------

Table 12 gives the startup bench on the extracted lysro_ldo without the ring.

.. list-table:: Table 12  startup on the extracted lysro_ldo
   :header-rows: 1
   :widths: 12 16 16 16

   * - Corner
     - VREG on the ramp (V)
     - VREG after the dip (V)
     - startup_error_mv
   * - ss_cold
     - 0.9992
     - 0.9992
     - 0.77
   * - ff_hot
     - 0.9988
     - 0.9988
     - 1.25

VREG settles on the ramp and after the dip at both corners, well inside the
10 mV of the project's row startup_vreg. The osc bench at every corner also
starts from a VIN ramp of 100 ns.

The fault startup_removed strips the start-up branch from the netlister and
the placer of a copy. The copy's build then stops in the sizer, whose
operating point of lysro_ldo with no ring holds VREG at 0.9595 V at sf_hot,
and the sizer refuses the design. signoff counts the fault as caught by that
refusal, so no bench of the copy runs and startup_vreg is not reached. The
earlier miss at ff_hot, where the first release's copy still settled
(1.69 mV at commit e5343c8) because there the bias leaves zero current by
itself as VIN rises, has not been run again, and it stays listed as
lysro:miss:startup_removed_ff_hot on the pending list. pytest runs the
removal on the schematic with the osc and startup benches at ss_cold.

6.6 Pass device cut
-------------------

The fault pass_w_cut cuts the native follower from four W 10 um instances to
two W 0.42 um ones in the design file of a copy, and the whole chain from
sizing to extraction runs again. The copy's line bench runs at the four
corners of the row line_dfreq_vin_low, whose own VIN is 1.62 V, where a narrow
follower drops out first. Table 13 gives its figures from the same run. As
built, the follower keeps 0.58 V of headroom at ss_cold and VIN 1.62 V
(Table 9).

.. list-table:: Table 13  line with pass_w_cut, extracted
   :header-rows: 1
   :widths: 12 12 12 12 10 12

   * - Corner
     - f at 1.62 V (MHz)
     - f at 1.80 V (MHz)
     - f at 1.98 V (MHz)
     - dfreq_pct
     - headroom at 1.62 V (V)
   * - ss_cold
     - 209.90
     - 207.31
     - 205.77
     - 1.99
     - -0.008
   * - ss_hot
     - 174.10
     - 202.96
     - 229.67
     - 27.38
     - 0.000
   * - sf_cold
     - 228.76
     - 228.21
     - 227.82
     - 0.41
     - 0.192
   * - fs_hot
     - 153.17
     - 185.44
     - 215.98
     - 33.87
     - 0.001

line_dfreq_vin_low fails at three of the four corners, 1.99 % at ss_cold,
27.38 % at ss_hot and 33.87 % at fs_hot, where the follower has no headroom
left at VIN 1.62 V, so signoff counts the fault as caught. At sf_cold
(0.41 %, with 0.19 V of headroom) the cut follower still carries the ring in
this window.

7 Crossings
===========

The crossings of Tables 14 and 15 lie beyond the corners of the
specification. The first is fast and hot at the lowest VIN, and the others set
each process against the passives of its opposite corner. They are run
outside CI by ``make crossings`` (``signoff sim signoff/crossings.toml`` for
each of osc, line, psrr and loop), at commit 710a0a9 and for line again at
commit e023b2c.

.. list-table:: Table 14  osc and line at the crossings, extracted
   :header-rows: 1
   :widths: 14 7 7 9 9 10 10 10 10

   * - Crossing
     - Process
     - VIN (V)
     - Temperature (C)
     - Resistors and capacitors
     - freq_mhz
     - iin_ua
     - dfreq_pct
     - headroom at 1.62 V (V)
   * - ff_hot_vin_low
     - ff
     - 1.62
     - 125
     - low
     - 291.2
     - 115.5
     - 0.008
     - 0.865
   * - tt_high
     - tt
     - 1.80
     - 27
     - high
     - 261.8
     - 77.7
     - 0.298
     - 0.702
   * - tt_low
     - tt
     - 1.80
     - 27
     - low
     - 259.5
     - 87.2
     - 0.125
     - 0.698
   * - ss_cold_low
     - ss
     - 1.62
     - -40
     - low
     - 205.1
     - 65.7
     - 0.142
     - 0.581
   * - ss_hot_low
     - ss
     - 1.62
     - 125
     - low
     - 202.9
     - 81.4
     - 0.121
     - 0.773
   * - ff_cold_high
     - ff
     - 1.98
     - -40
     - high
     - 335.3
     - 91.0
     - 0.269
     - 0.658
   * - ff_hot_high
     - ff
     - 1.98
     - 125
     - high
     - 293.4
     - 108.6
     - 0.277
     - 0.869
   * - sf_cold_high
     - sf
     - 1.62
     - -40
     - high
     - 241.0
     - 62.5
     - 0.074
     - 0.689
   * - sf_hot_low
     - sf
     - 1.98
     - 125
     - low
     - 251.5
     - 94.4
     - 0.084
     - 0.891
   * - fs_cold_low
     - fs
     - 1.98
     - -40
     - low
     - 257.4
     - 87.5
     - 0.182
     - 0.556
   * - fs_hot_high
     - fs
     - 1.62
     - 125
     - high
     - 227.4
     - 96.3
     - 0.339
     - 0.747

.. list-table:: Table 15  psrr and loop at the crossings, extracted
   :header-rows: 1
   :widths: 14 9 9 9 10 10 10

   * - Crossing
     - psrr_10k_db
     - psrr_worst_db
     - at (MHz)
     - pm, ring (deg)
     - pm, no ring (deg)
     - ugf, no ring (MHz)
   * - ff_hot_vin_low
     - 53.2
     - 17.1
     - 10.6
     - 78.8
     - 72.1
     - 1.15
   * - tt_high
     - 52.3
     - 21.1
     - 12.6
     - 77.2
     - 72.5
     - 0.76
   * - tt_low
     - 55.1
     - 21.1
     - 16.8
     - 76.5
     - 72.4
     - 1.19
   * - ss_cold_low
     - 54.0
     - 21.4
     - 3.8
     - 74.4
     - 73.9
     - 1.00
   * - ss_hot_low
     - 53.4
     - 18.6
     - 5.3
     - 76.8
     - 71.7
     - 1.08
   * - ff_cold_high
     - 53.5
     - 21.4
     - 17.8
     - 76.6
     - 72.3
     - 0.90
   * - ff_hot_high
     - 52.6
     - 18.6
     - 17.8
     - 78.1
     - 70.6
     - 0.88
   * - sf_cold_high
     - 50.9
     - 21.9
     - 2.5
     - 75.4
     - 74.5
     - 0.60
   * - sf_hot_low
     - 55.4
     - 20.6
     - 16.8
     - 76.2
     - 70.4
     - 1.28
   * - fs_cold_low
     - 56.7
     - 22.0
     - 25.1
     - 75.8
     - 72.5
     - 1.39
   * - fs_hot_high
     - 50.6
     - 17.6
     - 10.0
     - 79.0
     - 72.1
     - 0.77

Every crossing holds freq_corners, psrr_10k and loop_pm. The frequency spans
202.9 MHz (ss_hot_low) to 335.3 MHz (ff_cold_high), the rejection at 10 kHz is
at least 50.6 dB (fs_hot_high) and the least margin is 70.4 degrees
(sf_hot_low, no ring). The two TT crossings hold the freq_tt window.
``make crossings`` judges freq_tt at every crossing, although the
specification gives that window at tt only, so osc reports it missed at
ff_cold_high (335.3 MHz).

line_dfreq holds at every crossing, the largest change being 0.34 % at
fs_hot_high. Its columns in Table 14 come from ``signoff sim
signoff/crossings.toml line`` at commit e023b2c. At commit 710a0a9 the line
bench, which then started from a .nodeset of VREG, settled on a false
operating point at ff_hot_high (VREG 0.22 V, FB -96.5 V) and voided that
crossing, and the bench was changed (section 6.2). psrr_worst misses its
stretch limit at four crossings, the least being 17.1 dB at ff_hot_vin_low
near 10.6 MHz, and that row stays on the pending list. No crossing is added
as a corner.

8 Yield
=======

8.1 Mismatch budget of VREG
---------------------------

The sizer holds the VREG sigma from mismatch to 1 % at ss_cold. A quarter of
its variance goes to the divider's ratio and the rest to the amplifier's
input offset, which reaches VREG through the divider's gain of 1.67. The
Pelgrom terms are read from the kit's model files: 10.89 mV um for the
threshold of pfet_01v8_lvt, 5.456 mV um for nfet_01v8_lvt and 4.64 % um for
the body of res_xhigh_po. The mirror's offset reaches the input through
gm(mirror)/gm(pair), which the sizer takes from an operating point at ss_cold.
Table 16 gives the parts at the sizes of this release and of the first one.

.. list-table:: Table 16  Parts of the VREG sigma at ss_cold, sizer
   :header-rows: 1
   :widths: 16 30 12 30 12

   * - Part
     - This release
     - mV
     - First release
     - mV
   * - input pair
     - W 8.5 um, L 2 um
     - 6.23
     - W 2 um, L 1 um
     - 18.2
   * - mirror
     - W 28.97 um, L 0.5 um, gm ratio 1.70
     - 5.75
     - W 4 um, L 0.5 um, gm ratio 1.79
     - 16.3
   * - divider ratio
     - units W 1.41 um, L 11.08 um
     - 4.29
     - units W 0.35 um, L 2.75 um
     - 17.3
   * - total
     -
     - 9.50
     -
     - 29.9

``make check-mismatch`` runs 60 operating points of lysro_ldo alone at
ss_cold, VIN 1.62 V, with the kit's mismatch (seeds 1 to 60). At commit
710a0a9 it gave a VREG sigma of 9.03 mV, 0.95 times the sizer's 9.50 mV, with
a mean of 1.0001 V and an input offset sigma of 5.04 mV. The first release's
lysro_ldo, run the same way at seeds 1 to 40 on the netlist of commit
cacf5cc, gave 33.4 mV, 1.12 times the sizer's arithmetic for it.

8.2 Start-up and settling
-------------------------

The larger pair puts about 140 fF of gate on the filtered reference VF. While
VIN ramps, its channel takes charge from VF's 3.2 pF, and VF then recovers
with the filter's 1.6 us. Table 17 gives ``make settling`` on the extracted
top cell, without mismatch, at the design of commit febb654, which this
release keeps.

.. list-table:: Table 17  VREG and VF after the 100 ns VIN ramp, extracted
   :header-rows: 1
   :widths: 14 14 14 14 14

   * - Time (us)
     - VREG ss_cold (V)
     - VF ss_cold (V)
     - VREG tt (V)
     - VF tt (V)
   * - 0.5
     - 0.6021
     - 0.6163
     - 1.0282
     - 0.6186
   * - 1.0
     - 1.0216
     - 0.6150
     - 1.0259
     - 0.6138
   * - 1.5
     - 1.0224
     -
     - 1.0183
     -
   * - 2.0
     - 1.0177
     - 0.6094
     - 1.0139
     - 0.6076
   * - 4.0
     - 1.0064
     - 0.6038
     - 1.0038
     - 0.6023

VF peaks at 0.6191 V at ss_cold and 0.6228 V at tt. VREG first reaches
0.99 V at 0.80 us at ss_cold and 0.38 us at tt, and then follows VF at 1.67
times, so it stays 18 to 28 mV high from 1 to 1.5 us and 4 to 6 mV high at
4 us. The osc bench, which measures from 1.6 us, reads about 4 % above the
settled frequency. The first release's pair held VREG within 6 mV of 1.0 V at
1.6 us (osc at commit e5343c8). The kick is listed as lysro:miss:vref_kick.
The slow start-up bench of the regulator alone, with its 1 ms ramp, is not
affected (section 6.5).

8.3 Monte Carlo of the top cell
-------------------------------

The mc bench starts the extracted lysro_rosc from the VIN ramp at ss_cold with
the kit's mismatch, 40 samples with signoff's fixed seeds. Its window holds
ten periods of a sample at half the typical frequency (207.9 MHz, osc at
ss_cold), 96 ns, and closes the run at 1.7 us. A sample oscillates when CLK
crosses 0.25 and 0.75 V ten times each in the window, and only then prints
freq_mhz. Table 18 gives the 40 samples of ``signoff run signoff/rosc.toml``
at commit 710a0a9, and the same samples run to 3 us by ``signoff sim
signoff/mc_long.toml mc_long --corner ss_cold --samples 40`` at the same
commit, which takes the mc bench's window at its end.

.. list-table:: Table 18  40 mismatch samples at ss_cold, extracted lysro_rosc
   :header-rows: 1
   :widths: 34 20 20

   * - Figure
     - mc, to 1.7 us
     - mc_long, to 3 us
   * - oscillate
     - 40 of 40
     - 40 of 40
   * - within 15 % of the mean
     - 39 of 40
     - 40 of 40
   * - mean frequency (MHz)
     - 206.9
     - 200.0
   * - sigma (MHz)
     - 8.82
     - 5.89
   * - sigma/mean (%)
     - 4.26
     - 2.95
   * - lowest and highest (MHz)
     - 194.4 and 239.1
     - 189.6 and 214.7
   * - VREG mean and sigma in the window
     - 1.0212 V, 13.7 mV
     - 1.0099 V, 9.8 mV

mc_oscillate (at least 0.95 of the samples) and mc_spread (sigma/mean at most
0.0765) both hold, and ``make check-mc`` counts 39 of 40 within 15 % of the
mean, against the 38 that the specification's 95 % asks. The plan aims at
half of 7.65 %, which the settled samples meet at 2.95 % and the bench's own
window misses at 4.26 % (section 8.4). The VREG sigma of the settled samples,
9.8 mV, lies 3 % above the sizer's 9.50 mV.

The first release's regulator, run with the first form of this bench (20
periods closing a run of 2.3 us at a 100 ps step, ``signoff sim
signoff/rosc.toml mc --corner ss_cold --samples 40`` on the design of commit
cacf5cc), oscillated in all 40 samples but missed mc_spread at 0.1009, with
32 of 40 within 15 % and VREG from 0.910 to 1.050 V (sigma 32.8 mV).

8.4 Run length and step of the mc bench
---------------------------------------

Under mismatch the ring starts between 0.8 and 1.1 us after the ramp, and a
late sample overshoots VREG to about 1.10 V before it settles. mc_long also
takes the mc bench's own window at 1.7 us, which gives the left column of
Table 18 again sample for sample. Between the two windows the departure of a
sample from its mean changes by more than 1 % in 12 of the 40 samples and by
more than 3 % in 3 of them. Sample 39 reads 239.1 MHz at 1.7 us, 15.5 %
above the mean and out of the count, and 204.0 MHz at 3 us. A run of the
same 40 samples on a copy of the top cell extracted with capacitance only, at
a 100 ps step and with the waveforms kept, placed every sample's departure
within 0.5 % of its departure at 3 us from 2.6 us on. A run to 2.6 us at 40
samples costs about 50 core-minutes, which the budget of section 9 cannot hold
beside the other benches, so the bench ends at 1.7 us and reads a late sample
high. In this run that puts sample 39 out of the count and widens the spread,
but a sample that is truly slow and starts late would read nearer the mean.
That miss is listed as lysro:miss:mc_window.

The bench steps at 200 ps. On samples 1 to 4 at 1.7 us, 200 ps read the
frequency 0.6 to 1.3 % low against 100 ps (sigma/mean 2.39 against 2.49 %)
and took 46 to 49 s of one core a sample against 79 to 86 s. The line bench
keeps 100 ps, because 200 ps read the three levels of a fast ring up to 2 %
apart (LYSRO design review, section 8, M4).

8.5 Monte Carlo with 300 samples
--------------------------------

``make mc SAMPLES=300`` runs the mc bench of CI with 300 samples at ss_cold
and at tt, with signoff's seeds 1 to 300, and gives the figures of Table 19
and a histogram of each corner (build/mc/mc_ss_cold.png and mc_tt.png). Its
first 40 samples at ss_cold are the 40 of CI and repeat the left column of
Table 18 exactly. The first column gives the 40 samples of ``signoff run
signoff/rosc.toml`` in .ci/run at commit 1775d35. The 300-sample run was made
on the design of the same commit, which this release keeps, and took 9.9
core-hours of analysis on 8 cores shared with other runs.

.. list-table:: Table 19  Mismatch samples of the extracted lysro_rosc, mc bench to 1.7 us
   :header-rows: 1
   :widths: 34 18 18 18

   * - Figure
     - ss_cold, 40 of CI
     - ss_cold, 300
     - tt, 300
   * - oscillate
     - 40 of 40
     - 300 of 300
     - 300 of 300
   * - within 15 % of the mean
     - 39 of 40 (38 needed)
     - 296 of 300 (285 needed)
     - 300 of 300 (285 needed)
   * - mean frequency (MHz)
     - 206.9
     - 207.5
     - 255.9
   * - sigma/mean (%)
     - 4.26
     - 4.14
     - 2.12
   * - sigma from the interquartile range (%)
     - 3.92
     - 3.48
     - 2.30
   * - lowest and highest (MHz)
     - 194.4 and 239.1
     - 191.3 and 256.8
     - 243.0 and 275.1
   * - VREG mean and sigma in the window
     - 1.0212 V, 13.7 mV
     - 1.0227 V, 13.5 mV
     - 1.0177 V, 9.4 mV

Both corners hold the specification's count. At ss_cold the distribution
has a tail above the mean (Figure: build/mc/mc_ss_cold.png): the four samples
outside 15 %, samples 39, 203, 238 and 256 at 239.1 to 256.8 MHz, all lie
above it, with VREG at 1.066 to 1.102 V in the window. Run again to 3 us from
their own decks, they read 204.0, 212.7, 210.0 and 201.9 MHz with VREG at
1.017 to 1.031 V, which lie within 3 % of the mean of the 300. They are late
starters that the bench's window catches in their overshoot, so the count at
1.7 us reads low, as section 8.4 found for sample 39. No sample reads below
the mean by more than 7.9 %.

At tt the ring starts earlier and every sample has settled in the window.
The spread is 2.12 % with no tail (Figure: build/mc/mc_tt.png), the farthest
sample lies 7.5 % above the mean, and VREG's sigma is 9.4 mV against 13.5 mV
in the window at ss_cold. A fit of the frequency on VREG
gives 0.212 % per mV at tt and 0.298 % per mV at ss_cold, where the ring runs
nearer its threshold.

8.6 Parts of the spread
-----------------------

The frequency spread at ss_cold comes from three groups of devices. The
amplifier's input offset (pair and mirror) and the divider's ratio move VREG,
which moves the ring through its supply sensitivity, and the ring's own
devices move its delay at a fixed supply. ``make spread`` takes each part
from a run in which only that part moves the figure:

- the supply sensitivity from the extracted ring alone at 0.98, 1.0 and
  1.02 V (ring bench, no mismatch),
- the offset and ratio parts of VREG from 60 mismatch samples of lysro_ldo
  alone (the runs of ``make check-mismatch``), as the sigma of FB - VF divided
  by the divider's ratio and as VREG times the relative sigma of the ratio
  FB/VREG,
- the ring's own part from 60 mismatch samples of the extracted ring alone
  from an ideal 1.0 V supply (signoff/spread.toml).

The same VREG parts follow from the sizer's arithmetic on the kit's Pelgrom
terms at the sizes of Table 16 (the column of kit terms), and the ring's part
is taken from its run in both columns. Table 20 gives ``make spread`` on the design of commit 1775d35,
against the 300 samples at ss_cold of Table 19.

.. list-table:: Table 20  Parts of the frequency sigma at ss_cold
   :header-rows: 1
   :widths: 26 16 16 16 16

   * - Part
     - VREG, run (mV)
     - VREG, kit terms (mV)
     - Frequency, run (%)
     - Frequency, kit terms (%)
   * - amplifier offset
     - 8.40
     - 8.48
     - 2.57
     - 2.59
   * - divider ratio
     - 4.27
     - 4.29
     - 1.30
     - 1.31
   * - ring's own
     -
     -
     - 0.97
     - 0.97 (run)
   * - root-sum-square
     -
     -
     - 3.04
     - 3.06
   * - Monte Carlo, 300 samples
     - 13.54
     -
     - 4.14
     -

The ring moves 0.306 % of its frequency per mV of supply at ss_cold (187.6,
199.8 and 212.0 MHz at the three supplies), which is 3.06 times the relative
change of the supply, against the 2.2 of the plan. The Monte Carlo run gives
the same split by itself. A least-squares fit of its frequencies on VREG has a
slope of 0.298 % per mV, and the residual about the fit, which no VREG
explains, is 0.95 % against the ring's own 0.97 %. The parts add to 3.04 %,
0.73 times the Monte Carlo sigma/mean of 4.14 %, and ``make spread`` passes
when the two lie within a factor of 1.5 of each other. The difference lies in
VREG, whose sigma in the mc window is 13.54 mV against 9.4 mV at the settled
operating point: the late samples of section 8.4 still carry their start-up
overshoot at 1.7 us. Against the robust sigma of 3.48 % the parts give
0.87 times.

8.7 Drift of the res_xhigh_po bodies
------------------------------------

ngspice drops the tc1 and tc2 of the res_xhigh_po body, so no corner bench
sees the bias, divider and filter resistors move with temperature. ``make
drift`` runs osc, line, psrr and loop at the eight corners at -40 and 125 C on
the extracted cells (``signoff sim``), and then runs each of those decks again
on a copy of its extracted netlist in which every res_xhigh_po body length
(l - 0.0592 um) is scaled by the model's own drift at the corner's
temperature and resistor corner. The drift is 1 + tc1 dT + tc2 dT^2 about
25 C, with tc1 = -1.47e-3 - 5e-7 Rs and tc2 = 2.7e-6, which gives 1.1817 at
-40 C and 0.7650 at 125 C for res high (Rs 2300 ohm/sq), and 1.1622 and
0.7950 for res low (1700 ohm/sq). Before the runs, one 1.41 um by 20 um bar is
simulated at both ends and must read within 0.1 % of itself, so that the drift
cannot be counted twice. It read 34,021.8 and 33,999.4 ohm at res high. The
unscaled copy of the first deck must repeat signoff's figure to 1 ppm. Table
21 gives the result of ``make drift`` on the design of commit 1775d35, which
this release keeps. The nominal columns equal the extracted figures of
section 6.

.. list-table:: Table 21  Supply benches with and without the body drift, extracted
   :header-rows: 1
   :widths: 10 8 13 13 13 13 13

   * - Corner
     - Drift
     - Frequency (MHz)
     - line_dfreq (%)
     - psrr_10k (dB)
     - loop_pm (deg)
     - Current (uA)
   * - ss_cold
     - 1.1817
     - 207.9 / 209.2
     - 0.30 / 0.36
     - 51.2 / 50.0
     - 74.3 / 74.0
     - 57.9 / 54.5
   * - fs_cold
     - 1.1817
     - 260.6 / 262.3
     - 0.47 / 0.63
     - 53.4 / 52.1
     - 72.5 / 72.0
     - 78.4 / 75.5
   * - ff_cold
     - 1.1622
     - 332.0 / 333.8
     - 0.11 / 0.14
     - 56.6 / 55.4
     - 72.2 / 71.8
     - 100.1 / 95.3
   * - sf_cold
     - 1.1622
     - 238.1 / 240.1
     - 0.09 / 0.13
     - 53.5 / 52.5
     - 74.1 / 73.8
     - 70.3 / 66.3
   * - ss_hot
     - 0.7650
     - 204.4 / 203.2
     - 0.31 / 0.21
     - 50.4 / 52.3
     - 71.6 / 72.5
     - 70.9 / 80.0
   * - sf_hot
     - 0.7650
     - 253.3 / 251.8
     - 0.18 / 0.13
     - 52.6 / 54.5
     - 70.3 / 71.2
     - 83.0 / 92.9
   * - ff_hot
     - 0.7950
     - 291.6 / 290.0
     - 0.01 / 0.15
     - 55.4 / 57.0
     - 70.9 / 71.8
     - 120.4 / 132.1
   * - fs_hot
     - 0.7950
     - 225.9 / 224.5
     - 0.14 / 0.09
     - 53.6 / 55.1
     - 72.3 / 73.2
     - 107.5 / 118.5

Each cell gives the nominal figure and then the figure with the drift. Every
binding row holds with the drift. The worst figures with it are a line change
of 0.63 % at fs_cold (0.47 % nominal) against 1 %, 50.0 dB at 10 kHz at
ss_cold against 46 dB, a phase margin of 71.2 degrees at sf_hot against 45,
and 203.2 to 333.8 MHz against 120 to 450 MHz. At -40 C the bias current falls
and the supply current with it, by 3 to 5 uA, and the rejection at 10 kHz
loses 1.0 to 1.3 dB. At 125 C the current rises by 9 to 12 uA and the
rejection gains 1.6 to 1.9 dB. The frequency moves by less than 1 %, because the divider's
ratio does not change with a drift that all its units share. The stretch row
psrr_worst misses at ss_hot (18.9 dB), ff_hot (19.5 dB) and fs_hot (17.8 dB)
with the drift, as it does without it (18.8, 18.9 and 17.6 dB), and fs_cold
falls from 22.0 to 20.1 dB. The supply current peaks at 132.1 uA at ff_hot
against the 200 uA of the stretch row supply_current.

A longer body also carries more of the kit's parasitic poly capacitance,
which scales with l + 2.08 um, so the copies add about 15 % to that
capacitance at -40 C and remove about 20 % at 125 C. The study took 29.9
core-minutes of analysis for the nominal runs and 30.8 for the copies. The row
lysro:miss:resistor_drift stays on the pending list, because the corner
benches of ``signoff run`` still leave the drift out.

9 Budget
========

Table 22 gives the core-minutes of the benches and fault reruns in ``signoff
run signoff/rosc.toml`` in .ci/run at commit f58a46d, on a clean clone limited
to 2 cores (taskset). Every bench deck prints ngspice's total analysis time,
and ``make budget`` sums it over the runs of the bench or fault. The figure
leaves out the loading of the netlist and the models, about 1 s of a run on
the extracted top cell (one mc sample took 42.7 s of wall time against 41.8 s
of analysis). The faults that lvs, the guard ring check or the copy's build
catch run no bench. The project's budget is 90 core-minutes.

.. list-table:: Table 22  Core-minutes of the benches and faults
   :header-rows: 1
   :widths: 30 12 16

   * - Bench or fault
     - Runs
     - Core-minutes
   * - ring
     - 9
     - 2.7
   * - osc
     - 9
     - 14.9
   * - line
     - 9
     - 15.3
   * - psrr
     - 9
     - 0.6
   * - loop
     - 9
     - 0.6
   * - startup
     - 2
     - 1.0
   * - mc
     - 40
     - 34.4
   * - fault pass_w_cut
     - 4
     - 5.8
   * - total
     -
     - 75.2

The benches and fault reruns took 75.2 core-minutes, of which the 40 mc
samples took 34.4, and the whole of .ci/run took 46 minutes (2752 s), the
signoff run 42 minutes of it. The analysis time grows when other runs share
the machine: the same sum read 130.0 core-minutes in the run at commit
710a0a9 on 8 busy cores, so ``make budget`` prints the sum against the budget
and gates nothing. The first release's run at commit e5343c8, without the mc
bench and with pass_w_cut rerun at nine corners, took 76.4 core-minutes by the
wall times of its steps and 44 minutes in all.

The converter's conversion bench runs once, at TT, in ``signoff run
signoff/adc.toml``, on the extracted lysro_adc since its layout, and took
10.3 core-minutes with few other runs on the machine and 12.7 beside three
other conversion runs (both on this tree, section 11.4), against 6.5 on the
schematic at commit bd7d31d. Its fault ramp_plate_cut is caught by lvs and
runs no bench. With the 75.2 core-minutes of Table 22 the benches and fault
reruns of both runs come to 85.5 of the 90. ``make budget`` sums both runs.
``make test`` starts the adc run beside the checks before the rosc run, which
are single-threaded and leave a core free on a 2-core machine, and waits for
it at the end. At 8 conversions to a code width (8.8 core-minutes), .ci/run on
a clean clone limited to 2 cores took 3567 s with the adc run after the rosc
run (commit f9c2b4c, while an ngspice run of section 11.5 used a third core)
and 3425 s with it beside the checks (commit 6665002). The analysis times of
runs that share the cores read high, as above.

With the conversion on the extracted lysro_adc, .ci/run on a clean clone
limited to 2 cores took 3729 s at commit b3b405b, over the 60 minutes that CI
is allowed. The rosc run took 3260 s of it, and the adc run ended 4.6 minutes
after the rosc run had started. The same conversion deck ran 19 % longer on
the extracted cell than on the schematic (34.7 against 29.2 s of analysis for
80 frames, one core each), and the schematic deck of commit 913d97c took as
long as the schematic deck of this tree, so the machine of this run was
slower than that of the earlier runs, about 0.37 s of analysis a frame on the
schematic against 0.25 s at commit bd7d31d. On this machine the rosc run alone
takes about 52 minutes on 2 cores, so CI has no room for the converter's run
there. This is listed as lysro:miss:ci_two_cores. On 8 cores .ci/run at
commit 3ce48fd took 1629 s, and its benches read 117.7 core-minutes, the
conversion 11.0 of them, because the runs that share the machine slow each
other.

10 Caveats
==========

ngspice leaves out the temperature coefficients of the res_xhigh_po body. The
sizer applies the model's drift itself when it counts the sink units, and
the least standing current with the drift is 16.6 uA at ss_cold (19.6 uA in
ngspice). The corner benches of ``signoff run`` cannot see the drift, so at
-40 C the bias and divider currents of silicon would lie about 15 % under the
simulated ones and at 125 C about 28 % over them. ``make drift`` runs the
supply benches again with the drift, and every binding row holds there
(section 8.7). The benches of the sign-off still leave it out, which is listed
as lysro:miss:resistor_drift on the pending list.

The AC benches linearize the ring at its DC point (section 5). The osc
frequency reads about 4 % high, because VREG has not settled from the VIN ramp
at 1.6 us (sections 6.1 and 8.2), and the line change reads high against
longer runs (section 6.2). Both windows are set by the budget of section 9, as
is the mc bench's, which reads a late sample high (section 8.4).

The fault startup_removed is caught by the copy's build, so no bench shows
whether lysro_ldo without its start-up branch still settles at ff_hot on the
slow ramp (section 6.5).

11 Single-slope converter
=========================

11.1 Design
-----------

lysro_adc is the analog cell of an 8-bit single-slope converter, the
neighbour block that proves the sizer. A cascoded PMOS source charges a ramp
capacitor of two MIM units from VSS, and a comparator trips once the ramp
passes the input AIN. The counter, clocked by the ring, counts from a fixed
number of clocks after the ramp's release until the trip and holds at 255. A
beta multiplier with its own start-up branch, of the regulator's sizes, biases
the ramp source and the comparator. The comparator is a PMOS pair with an
NMOS mirror, the ramp on the diode side, followed by an NMOS common-source
stage with pfet unit loads and an inverter, so OUT rises once the ramp passes
AIN. The NMOS reset switch holds the ramp at VSS while RST is high. The cell
holds kit devices only and is laid out by the project's drawers (section
11.6). The counter is an XSPICE model in the bench.

The converter runs from the pad supply (VIN of lysro_rosc, 1.62 to 1.98 V).
VREG is for observation only and carries the ring's switching current, and on
a 1.0 V rail the cascoded ramp source and the comparator's input pair would
leave the input range almost no room. The comparator's output swings from VSS
to the pad supply, so a counter on the ring's VREG needs a level shifter. In
the bench an ideal slicer at half the supply stands in for it.

The ramp moves one LSB of the input span (0.512 V / 256) in one clock of
5 ns, the slowest that freq_tt admits. At a faster ring the counter reaches
255 before the ramp reaches the top of the span, so no code is lost at the top
end. The ramp starts at VSS, 100 mV below the lowest input, which is more than
the slope times the worst comparator delay plus three sigma of the
comparator's offset (40.9 mV), and the counter starts when the lowest input's
trip falls in code 0, so no code is lost at the bottom end.

11.2 Ports
----------

The ports of lysro_adc are listed in netlist order.

.. list-table:: Table 23  Ports of lysro_adc
   :header-rows: 1
   :widths: 12 14 50

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - pad supply, 1.62 to 1.98 V
   * - VSS
     - ground
     - ground and substrate
   * - AIN
     - input
     - analog input, 0.1 V at the bottom of code 0
   * - RST
     - input
     - holds the ramp at VSS while high, VSS to VDD
   * - OUT
     - output
     - high once the ramp passes AIN, VSS to VDD

11.3 Sizes
----------

``python -m lysro size designs/adc8.toml`` sizes the converter at TT, 27 C and
1.8 V from the design file's targets, and gives Table 24 on this tree. The
slope is the ramp source's current at the middle of the range over the
measured capacitance of the MIM units and the ramp's wiring, which the design
file's wiring table gives from the extraction (section 11.6). The delays are
those of the comparator alone on an ideal ramp of that slope, from VSS, to the
time OUT passes half the supply, with the design file's wiring on O1, O2, D1,
TAIL and OUT, each as a capacitor to VSS. The tail count is the least of 2, 4,
6, 8, 10, 12 and 16 units whose delay varies by less than half a clock from
the lowest input to the top of the codes. Without the wiring, 6 units met
that rule (1.753 ns at commit bd7d31d); with it the spread was 2.37 ns at 6
units, 2.19 ns at 8, 2.04 ns at 10 and 1.89 ns at 12, so the sizer takes 12.
The offset is taken from the kit's mismatch terms of the pair and the mirror,
the mirror's referred to the input through its gm ratio.

.. list-table:: Table 24  Sizes and predicted figures of lysro_adc at TT
   :header-rows: 1
   :widths: 24 50

   * - Figure
     - Value
   * - ramp capacitor
     - 2.134 pF, two MIM units of side 22.215 um (2.001 pF) and 133.1 fF of
       wiring
   * - ramp source
     - W 4.855 um, L 1 um, cascode W 2 um L 1 um, 0.854 uA (bias unit
       1.137 uA)
   * - comparator
     - 12 tail units, 6 load units, pair W 8 um L 1 um, mirror W 2 um
       L 0.5 um
   * - ramp slope
     - 0.4001 V/us (0.4000 V/us for one LSB in 5 ns), 0.2070 V/us at
       ss_cold and 0.7836 V/us at ff_hot, each with its own supply and
       capacitor corner
   * - LSB
     - 1.533 mV at 261 MHz, 2.000 mV at 5 ns
   * - codes 0 to 255
     - 0.100 to 0.492 V at 261 MHz
   * - comparator delay
     - 13.76 ns at 0.100 V, 14.87 ns at 0.296 V, 15.65 ns at 0.492 V
   * - delay spread
     - 1.893 ns, under half a clock (1.916 ns)
   * - offset
     - 11.5 mV sigma
   * - ramp start
     - 100 mV below the lowest input, 40.9 mV needed
   * - conversion
     - 349 clocks (1.337 us), counter started 69 clocks after the release

The delay grows by 1.89 ns from the bottom to the top of the codes, nearly in
proportion to the input, so it acts as a gain error of about 0.5 % and
leaves the code widths alone. The offset shifts the whole transfer and is
held by the ramp's start.

tests/test_adc.py compares the sizer with a transient of the cell itself at
TT, with its own ramp source, reset switch and bias, and the design file's
wiring added to the cell as capacitors to VSS. On the sizes of Table 24 the
cell's ramp rose 0.9 % slower than predicted (0.3966 against 0.4001 V/us),
and its delays were 13.62 ns at the lowest input and 15.49 ns at the top of
the codes, 1.0 % under the predicted ones (a run of the test's transient on
this tree). The test allows 3 % on the slope and 10 % on the delays.
tests/test_adc_layout.py runs the same transient on the extracted cell and
holds its slope to the same 3 %; section 11.8 gives its figures.

11.4 Conversion bench
---------------------

The conversion bench (benches/conversion.sp) is generated with the cell by
``python -m lysro netlist designs/adc8.toml`` and committed, and signoff's
rebuilt check holds the committed deck to the built one. An XSPICE clock at
261 MHz, the TT frequency of the extracted lysro_rosc (freq_tt in ``signoff
run signoff/rosc.toml`` at commit 710a0a9), drives every part of it. Each
conversion is one frame of 349 clocks, counted on the clock's falling edges.

.. list-table:: Table 25  One conversion of the bench
   :header-rows: 1
   :widths: 24 50

   * - Clocks of the frame
     - Action
   * - 0 to 15
     - RST high, the ramp held at VSS and the counter cleared
   * - 16
     - RST falls on a falling edge and the ramp is released
   * - 85
     - the last stage of a 69-stage shift register rises, and the counter
       counts each rising edge from then on until the comparator's trip,
       holding at 255
   * - 348
     - the code is latched into the output register, a clock before the
       next frame

AIN is a slow linear ramp from 4 codes below code 0 to 4 codes above code
255 at the predicted code width, over 1584 conversions (6 to a code width),
after 2 conversions at its start level. The deck writes one code a conversion,
and its post script (``python -m lysro.checks.conversion``) reads them. A
missing code is a code from 0 to 255 that no conversion gives. The DNL of
codes 1 to 254 is the code's count over the average count of those codes,
less one. The INL is taken against the end points, the straight line through
the first and last transitions, and is the running sum of the DNL. The end
codes collect every input beyond the range, so they count for missing codes
only. The analog step is at most 1 ns.

Table 26 gives the conversion at TT on the extracted lysro_adc, which the
specification judges, from ``signoff run signoff/adc.toml`` on this tree,
beside the schematic of the same sizes (``signoff sim signoff/adc.toml
conversion --schematic --corner tt`` on this tree) and the schematic of the
sizes before the layout (``signoff run`` at commit bd7d31d, 6 tail units, no
wiring in the sizer). The sizes of Table 24 are those of the drawn cell: the
source is sized for the capacitor and 133 fF of wiring that the schematic
lacks, so the schematic's ramp rises 5.7 % faster than the sizer's (0.4228
against 0.4001 V/us, a transient of the schematic cell at TT), the sweep ends
at code 242 on it, and codes 243 to 255 are missed there. The DNL and INL of
that column take the missed codes in.

.. list-table:: Table 26  Conversion of lysro_adc at TT
   :header-rows: 1
   :widths: 18 10 18 18 18 14

   * - Figure
     - Limit
     - Extracted
     - Schematic, same sizes
     - Schematic, bd7d31d
     - Row
   * - missing codes
     - 0
     - 0
     - 13 (243 to 255)
     - 0
     - adc_convert
   * - DNL
     - 0.5 LSB
     - 0.179 LSB (code 3)
     - 1 LSB (code 243)
     - 0.347 LSB (code 138)
     - adc_dnl, stretch
   * - INL, end points
     - none
     - 0.447 LSB (code 197)
     - 12.7 LSB (code 241)
     - 0.336 LSB (code 238)
     - adc_inl, stretch
   * - conversions
     -
     - 1584
     - 1584
     - 1584
     -
   * - analysis
     -
     - 12.7 core-minutes
     - 10.4 core-minutes
     - 6.5 core-minutes
     -

adc_convert is met on the extracted cell at TT, so its row has left the
pending list. The extracted cell's run shared 8 cores with other runs, and an
earlier run of the same bench on an earlier drawing, with the reset row 1.4 um
further from the capacitor, took 10.3 core-minutes and gave no missing code, a
DNL of 0.180 LSB and an INL of 0.488 LSB.

With 6 conversions to a code width, a code of exact width gets 5 to 7 of
them, so the DNL of a perfect converter would read up to 0.167 LSB. The
figures are a resolution of 1/6 LSB, not a measurement finer than that. The
same deck at 8 conversions to a code width (commit baff7ba) gave no missing
code, a DNL of 0.262 LSB and an INL of 0.260 LSB in 8.8 core-minutes, and the
count was lowered to keep a 2-core CI under 60 minutes (section 9).

11.5 Checks of the bench
------------------------

Every counted frame of the bench reads a settled converter.
tests/test_adc.py runs the deck on the schematic with AIN held near the bottom
of the range for five conversions at TT and at ss_cold, where the ramp is
slowest, and measures the time from each release to the comparator's trip. On
the sizes of Table 24 the second to fifth conversions tripped within 0.2 ns
(0.05 clock) of each other at both corners, and the first 0.34 clock
(1.31 ns) earlier than the fifth at TT and 0.40 clock (1.54 ns) earlier at
ss_cold. From the operating point the comparator starts as if it had never
tripped, while in the later frames it recovers from the last frame's trip
during the 16 clocks of reset. The first frame is one of the bench's two lead
frames, whose codes are not counted, so the counted frames read the converter
with a residual error of 0.05 clock. The test holds every frame after the
first within 0.1 clock of the last, and holds the first to the same bound,
which it misses, so lysro:miss:adc_first_frame is listed.

The analog step of 1 ns was compared with shorter ones. The deck of commit
baff7ba, with 8 conversions to a code width and only its step changed, run by
ngspice at TT, gave Table 27.

.. list-table:: Table 27  Conversion bench at three analog steps, tt
   :header-rows: 1
   :widths: 14 14 20 20 22

   * - Step
     - Missing codes
     - DNL (LSB)
     - INL (LSB)
     - Codes apart from the next shorter step
   * - 1 ns
     - 0
     - 0.262 (code 21)
     - 0.260 (code 51)
     - 192 of 2112
   * - 0.5 ns
     - 0
     - 0.136 (code 1)
     - 0.192 (code 101)
     - 86 of 2112
   * - 0.25 ns
     - 0
     - 0.136 (code 43)
     - 0.134 (code 67)
     -

The 0.5 and 0.25 ns runs took 14.9 and 34.6 core-minutes of analysis. The
trip is placed on the analog time points, so the 1 ns step reads the DNL
about 0.13 LSB and the INL about 0.13 LSB higher than the 0.25 ns step, and
the bench's DNL and INL are bounds from above. At 0.25 ns the DNL lies at the
resolution of 1/8 LSB of that deck. A step of 0.5 ns would take the benches and
fault reruns over the budget of section 9.

``make check-ring-clock`` compares one conversion clocked by the ring with one
on a digital clock. The schematic lysro_rosc runs from its own VIN ramp, its
CLK is sliced at 0.5 V and clocks the bench's counter, frames and shift
register, and one conversion of 0.297 V (the middle of the codes) is read
after the first frame. The ring's mean period over that conversion's count is
then given to the digital clock, and the same input is converted again. At
commit baff7ba the ring ran at 347.9 MHz (the schematic ring has no wiring),
and both conversions gave code 196, and on this tree, with the sizes of
Table 24, both gave code 179. The check allows one code, because the ring's
phase at the ramp's release is not the digital clock's.

``make check-ring-clock-extracted`` runs the same comparison with the
extracted lysro_rosc and the extracted lysro_adc, outside CI. The extracted
ring starts later than the digital clock and runs about 1 % slower, so its
second frame begins about 0.3 us later, and the check reads the ring's second
code where RST rises for its third frame and runs on for half a frame past the
digital deck's end. A first run, on an earlier drawing of lysro_adc, read
the code at the digital deck's frame time, which with the slower extracted
ring still held the first frame's code, and reported 133 against 129; the
read at the ring's own frame replaced it. On
this tree the extracted ring ran at 258.6 MHz (3.8675 ns) over the count, and
one conversion of 0.2962 V gave code 129 clocked by the ring and code 129 on
a digital clock of the same period (RING CLOCK PASS, 8.0 minutes of wall time
on one core).

11.6 Layout
-----------

The converter placer (``python -m lysro layout designs/adc8.toml``, run by
``make adc``) draws lysro_adc from the design file and the sizes with the
regulator's drawers: lvt MOS rows with their taps, the res_xhigh_po unit, MIM
units and the channel router. make writes build/gds/lysro_adc.gds, and its
SPICE, LEF and symbol views are committed in cells/, lef/ and symbols/ with
their generator. From the bottom the rows are

* the beta multiplier's resistor between p+ taps,
* the bias nfets: the beta multiplier's pair, the start-up's sense and kick
  devices and the ramp's reset switch, which ends the row on the capacitor's
  side, 4.4 um from the capacitor's edge,
* the bias pfets: the beta multiplier's, the cascode bias, the start-up's
  pull-up (L 20 um), the ramp source and its cascode,
* inside a p+ guard ring tied to VSS, the comparator's nfets: the mirror in
  halves in A B B A order with a dummy finger at each end, the second stage
  in halves and the output inverter's nfet,
* and its pfets: the input pair in halves in A B B A order with a dummy finger
  at each end, the ramp on the outer fingers, then the tail units, the second
  stage's load units and the output inverter's pfet.

The ramp capacitor's two MIM units stand in one column right of the rows,
beside them and never over them (capm.10), with their met4 straps below.
Every net that leaves its row runs on a met3 trunk at the left, and the ports
VDD, VSS, AIN, RST and OUT are met3 pins on their trunks at the bottom edge.
The cell measures 77.225 x 63.765 um, 4924.3 um2 (lysro_adc.area_um2 in
``signoff run signoff/adc.toml`` on this tree).

The comparator's first stage output O1 drives the second stage, so a
capacitance from O1 to O2 is multiplied by the second stage's gain. In the
first drawing the router put the nets of a row on its tracks in the order of
their first pins, so O1 and O2 lay on neighbouring met2 tracks (4.9 fF), and
RST lay beside the ramp along the bias row (4.6 fF). The extracted comparator
took 28.3 ns to trip at the lowest input against 10.3 ns on the schematic, and
the fall of RST pulled the released ramp 2.9 mV below VSS (a transient of
both cells at TT). The placer now puts the quiet nets (O1, D1, TAIL, RAMP,
AIN) on the lowest tracks of a channel and the switching nets (O2, OUT, RST)
on the highest, with the supplies and bias nets between them, and orders the
trunks so that no switching net lies beside a quiet one. That brought O1 to O2
down to 0.2 fF and RST to the ramp to 0.6 fF.

The wiring that remains is back-annotated into the sizer. The design file's
wiring table gives each net's sum of the extracted wiring capacitors, taken as
to VSS, and the sizer sizes the ramp source for the capacitor and the ramp's
wiring and loads the comparator's nets with the rest in its delay benches.
Table 28 gives the entries and ``signoff extract signoff/adc.toml lysro_adc``
on this tree. The entries for O2, TAIL and OUT were extracted from the layout
with 16 tail units, which the sizer took before they were entered, and the
layout with 12 units carries less, so the sizer's delays bound the drawn
cell's from above on those nets. tests/test_adc_layout.py extracts the drawn
cell and holds the ramp's entry within 3 % of the extraction and each
comparator entry between the extraction and 1/0.6 times it.

.. list-table:: Table 28  Wiring of lysro_adc, design file and extraction
   :header-rows: 1
   :widths: 12 18 18

   * - Net
     - Design file (fF)
     - Extracted (fF)
   * - RAMP
     - 133.1
     - 131.2
   * - O1
     - 9.5
     - 9.5
   * - O2
     - 24.7
     - 21.5
   * - D1
     - 15.4
     - 15.4
   * - TAIL
     - 17.1
     - 13.9
   * - OUT
     - 22.3
     - 21.2

Of the ramp's 131.2 fF, 107.9 fF lies between the ramp and VSS, and most of
it is Magic's overlap capacitance of the met4 sheet over the met3 bottom
plate: 84.03 aF/um2 in the kit's Magic tech file over the 1020 um2 of the
sheet gives 85.7 fF, which tests/test_adc_layout.py holds as a lower bound of
the extracted figure. The capm top plate lies between the two sheets, so that
part is likely counted twice, and on silicon the ramp would rise about 4 %
faster than in the extracted cell, a gain error that the sizer's figure, taken
from the extraction, leaves in.

``signoff run signoff/adc.toml`` on this tree passes drc with both decks, lvs,
pex, the LEF check and the rebuilt views. ``make check-antenna`` finds no
antenna violation in the 50 transistors of lysro_adc, and ``make check-capm``
finds no nwell, diffusion, tap, poly, li or met1 shape across an edge of its 2
capm plates (both on this tree). The fault ramp_plate_cut, a patch that leaves
out the met4 strap from the top plates' tab to the RAMP trunk, must fail lvs,
and the run catches it (faults passed). tests/test_adc_layout.py checks that
the patched placer leaves the top plates off the RAMP trunk.

11.7 Corners
------------

The specification judges the conversion at TT only. ``make adc-corners``
runs the conversion bench on the extracted lysro_adc at ss_cold and ff_hot,
the other corners of the converter's specification file, outside CI, in two
ways: with the sign-off's deck, whose sweep is placed from the TT slope, and
with a deck swept at the slope that the sizer predicts for the corner (Table
24), from 16 codes below code 0 to 16 above code 255 there, with code 0 placed
where the ramp stands at the counter's first counted edge (``python -m lysro
corners`` writes it, signoff/adc_corners.toml runs it). Table 29 gives both on
this tree.

.. list-table:: Table 29  Conversion of the extracted lysro_adc at ss_cold and ff_hot
   :header-rows: 1
   :widths: 14 22 12 18 18 12

   * - Corner
     - Sweep
     - Missing codes
     - DNL (LSB)
     - INL (LSB)
     - Core-minutes
   * - ss_cold
     - TT, 0.094 to 0.498 V
     - 58
     - 1 (code 1)
     - 57.2 (code 59)
     - 12.1
   * - ss_cold
     - own, 0.042 to 0.270 V
     - 0
     - 0.176 (code 2)
     - 0.427 (code 180)
     - 13.5
   * - ff_hot
     - TT, 0.094 to 0.498 V
     - 152
     - 1.80 (code 7)
     - 151.4 (code 103)
     - 12.9
   * - ff_hot
     - own, 0.158 to 1.022 V
     - 0
     - 0.184 (code 2)
     - 0.563 (code 78)
     - 13.6

Neither corner stops converting: swept at its own slope each gives every code,
with a DNL and INL near those of TT. With the TT sweep the ramp at ss_cold
rises at 0.52 times the TT slope, so code 0 moves down to about 0.055 V and
the codes below the sweep's start at 0.094 V are missed (58), and at ff_hot
the ramp rises at 1.96 times the TT slope, so code 0 moves up to about 0.21 V
and the sweep ends near code 100 (152 missed). The converter's input range
follows the ramp's current and the MIM capacitance, which nothing trims in
this release; it is listed as lysro:miss:adc_corner_range. The corner runs
shared 8 cores with each other and with a sign-off run, so their analysis
times read high.

11.8 Caveats
------------

The ramp current follows the beta multiplier, whose current falls at ss_cold
and rises at ff_hot, and the MIM capacitance moves against it, so the slope is
0.52 times the TT slope at ss_cold and 1.96 times at ff_hot (Table 24). The
clock follows the ring, so the converter's LSB changes with the corner. The
bench's sweep is placed from the TT prediction, so it judges TT only, which is
the corner the specification names, and at the other corners the input range
moves (section 11.7). A bandgap reference in the next release could set the
ramp current instead. The comparator's offset of 11.5 mV sigma is larger than
one LSB, and shifts the transfer of each die by that much. The counter's level
shifter from the pad supply to VREG is not drawn.

The sizer takes the comparator's wiring as capacitance to VSS, and the
extraction couples those nets to each other and to the supplies. The
extracted comparator's delay rose from 13.42 ns at the lowest input to
16.44 ns at the top of the codes, a spread of 3.02 ns against the sizer's
1.89 ns and its rule of half a clock (1.92 ns), in a transient of the
extracted cell at TT (tests/test_adc_layout.py on this tree). The spread is
nearly in proportion to the input, so it acts as a gain error and the INL on
the extracted cell stays at 0.45 LSB, but the sizer's rule is not met after
extraction, which is listed as lysro:miss:adc_delay_spread.

About 108 fF of the ramp's wiring is Magic's overlap of the met4 sheet over
the met3 bottom plate, through the capm top plate that lies between them
(section 11.6). The sizer takes the extracted figure, so if that part is
counted twice, the ramp on silicon rises about 4 % faster than in the
extracted cell, which moves the top codes as a gain error.
