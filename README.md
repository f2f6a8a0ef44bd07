# LYSRO

LYSRO sizes and compiles a supply-regulated ring-oscillator clock on SKY130
(sky130A). A native NMOS follower regulates a 1.0 V rail (VREG) from a noisy pad
supply of 1.62 to 1.98 V, and a seven-stage ring of low-threshold inverters runs
from that rail. The clock is about 250 MHz and swings from VSS to VREG. The
users are a sensor-interface team.

This release contains the sizer, the ring compiler with its two cells, the
regulator lysro_ldo and the top cell lysro_rosc. They are laid out and
extracted with wire resistance. The supply benches and the Monte Carlo bench
run on the extracted top cell, and `signoff run signoff/rosc.toml` at commit
710a0a9 meets every binding row and ends in SIGNOFF PASS. The neighbour that
proves the sizer, the 8-bit single-slope converter lysro_adc, is sized, laid
out and extracted too (section 7), and `signoff run signoff/adc.toml` judges
its conversion on the extracted cell. In .ci/run at commit 3ce48fd both runs
ended in SIGNOFF PASS. Every figure and known miss that is not met yet is
listed in signoff/pending, and the project cuts no release while it holds a
row.

## 1 Cells

The ring is compiled from the design file designs/rosc7.toml and the sizer's
result. Every size that the sizer does not derive is written in the design
file, and the derived ones (the MOS load length) are written to
build/rosc7/sizes.json, from which the netlister and the tiler build. The
following cells are built.

| Cell        | Contains                                                                   | Views                         |
|-------------|----------------------------------------------------------------------------|-------------------------------|
| lysro_inv   | stage inverter, MOS load, tap-off inverter, substrate and n-well tap strips | SPICE, GDS, LEF, xschem symbol |
| lysro_ring7 | dummy stage, seven interleaved stages, output buffer, dummy stage, p+ guard ring tied to VSS | SPICE, GDS, LEF, xschem symbol |
| lysro_ldo   | error amplifier, bias with start-up, native follower, divider, standing sink, filter, Miller and decoupling capacitors (section 4) | SPICE, GDS, LEF, xschem symbol |
| lysro_rosc  | lysro_ldo with lysro_ring7 in the corner above its amplifier, VREG and VSS strapped over the ring's rails, SENSE taken from the middle of the ring's supply rail (section 6) | SPICE, GDS, LEF, xschem symbol |
| lysro_adc   | bias with start-up, cascoded ramp source, ramp capacitor, reset switch and comparator of the single-slope converter in a p+ guard ring (section 7), sized from designs/adc8.toml | SPICE, GDS, LEF, xschem symbol |

Every stage drives an identical tap-off inverter. On the stage at the row end
(stage 4 of 7) it is the first buffer stage, and on the others it is the
balance load, so every stage sees the same load. The stages are placed in the
order 1, 7, 2, 6, 3, 5, 4, with the stages that run back along the row
mirrored, so every link (the closing one too) spans about one cell on met2 and
every ring node carries about the same wiring. The dummy stages at the row ends
have their inputs tied to VSS.

The ports of the ring are given in netlist order in the table below.

| Port | Direction | Description                      |
|------|-----------|----------------------------------|
| VDD  | supply    | ring supply (VREG in the block)  |
| VSS  | ground    | ground, substrate and guard ring |
| CLK  | output    | buffered clock, VSS to VDD swing |

lysro_inv has the ports IN, OUT, OUTB (tap-off output), VDD and VSS.

## 2 Use

Two commands serve a fresh machine.

| Command     | Does                                                                                    |
|-------------|-----------------------------------------------------------------------------------------|
| `make`      | installs the Python packages, sizes designs/rosc7.toml and designs/adc8.toml, builds every netlist, layout, bench deck and view into build/, and prints the predicted and simulated TT frequency of the ring schematic |
| `make test` | builds the same chain from source, starts the adc signoff run in the background, runs the guard ring check, the antenna check, the capm check, the sizer check, the mismatch check, pytest, the psrr comparison and the rosc signoff run, counts the Monte Carlo samples within 15 % of their mean, prints the extracted ring's error against the sizer, waits for the adc run and prints it, prints the core-minutes of the benches, and prints signoff/pending |

Other targets are `make size`, `make ring` (extracted ring at TT),
`make check-guard`, `make check-antenna` and `make check-capm` (section 6),
`make check-sizer` (rings of 5, 7 and 11 stages against ngspice),
`make check-sizer-extracted`, `make check-mismatch` (the sizer's VREG sigma
against 60 Monte Carlo samples of lysro_ldo alone), `make check-mc` (at least
38 of the 40 mc samples of the last rosc run within 15 % of their mean),
`make budget` (core-minutes of ngspice analysis in the last rosc and adc runs,
against the 90 of the budget), `make adc` (sizes of the converter, its cell,
layout, conversion deck, LEF and symbol), `make check-ring-clock` (one
conversion clocked by the schematic lysro_rosc, outside CI, section 7),
`make check-ring-clock-extracted` (the same with the extracted lysro_rosc and
lysro_adc, outside CI), `make adc-corners` (the conversion bench on the
extracted lysro_adc at ss_cold and ff_hot, as the sign-off sweeps it and at
each corner's own slope, outside CI), `make settling` (VREG and VF after the
VIN ramp at ss_cold and tt, outside CI), `make sizer-corners` (a score at every corner,
outside CI), `make check-psrr` (the AC rejection at 1 MHz against a transient
sine, section 5), `make crossings` (osc, line, psrr and loop on the extracted
netlists at the crossings of signoff/crossings.toml, outside CI;
`BENCHES=loop` takes one bench) and `make publish`, which
copies the built SPICE, LEF and symbol views and the conversion deck over the
committed ones in cells/, lef/, symbols/ and benches/.

Three yield studies run outside CI. `make mc SAMPLES=300` runs the mc bench
with that many samples at ss_cold and tt (`MC_CORNERS` changes the corners,
`JOBS` the cores) and prints, for each corner, the count within 15 % of the
mean, the mean, sigma and sigma/mean, a sigma from the interquartile range,
VREG's mean and sigma, the worst sample and a fit of the frequency on VREG. It
writes a histogram of each corner to build/mc/mc_CORNER.png. 300 samples at
both corners took 9.9 core-hours of analysis. `make spread`, after `make mc`, splits
the sigma at ss_cold into the amplifier's offset, the divider's ratio and the
ring's own mismatch and fails if their root-sum-square lies outside 1/1.5 to
1.5 times the Monte Carlo sigma. `make drift` runs osc, line, psrr and loop
at the eight corners at -40 and 125 C on the extracted cells, then again on
copies whose res_xhigh_po bodies carry the kit's temperature drift, and
writes build/drift/table.md. The three are described with their results in
lysro_rosc regulated ring oscillator, section 8.
signoff checks that the committed views equal the built ones. While
designing, `signoff sim signoff/rosc.toml BENCH` runs one of the benches ring,
osc, line, psrr, loop, startup and mc at every corner of its rows, on the
extracted cells (`--schematic` takes the schematics), and `signoff sim
signoff/mc_long.toml mc_long --corner ss_cold --samples 40` runs the mc bench
to 3 us, outside CI. `signoff sim signoff/adc.toml conversion` runs the
conversion bench on the extracted lysro_adc (`--schematic` on its schematic).

The project needs these tools on the machine: `signoff` (the sign-off command),
Magic, Netgen, ngspice 45, KLayout, xschem and python3 (3.11) with the PyPI
packages numpy, scipy, klayout, matplotlib and pytest, which `make` installs. The kit is
sky130A under PDK_ROOT, and the sizer runs ngspice with the kit's combined
sky130.lib.spice. ngspice runs the converter's bench with its XSPICE digital
models (d_osc, d_fdiv, flip-flops and gates), which ngspice 45 builds in. Only
a `signoff run` whose last line is SIGNOFF PASS is signed off. signoff/pending
lists every row, part and known miss that is not met yet.

## 3 Sizer

The sizer (`python -m lysro size`) sets the MOS load of every stage so that
the ring meets the frequency target at TT, 27 C and VREG. It uses the stage
delay T_D = 0.7 Rp C + 0.7 Rn C and the period 2 N T_D. The reference paper on
output frequency stabilizing of the CMOS ring oscillator (Introduction,
equation 1) writes F = 1/(N T_D), which leaves out the factor 2 of a full
period. Rn, Rp and C are taken from short ngspice runs of single devices at
the corner, with the same instance parameters (W, L and the drawn junction
areas) as the netlist.

| Quantity | ngspice run                                                                                  |
|----------|----------------------------------------------------------------------------------------------|
| Rn, Rp   | each device of the stage inverter discharges (charges) 200 fF from VREG after a step on its gate, and R = t50 / (0.7 x 200 fF) |
| C        | charge drawn by a node ramped from 0 to VREG, divided by VREG, for the next stage's gate (its drains swinging against it), the own gate-drain coupling (the same run less one with the drains held at mid-rail), the own drains, the tap-off inverter's gate (the buffer-balance load) and the MOS load |
| wiring   | allowance in the design file, not simulated                                                  |

The load length is solved from a table of ten load lengths from 0.35 to 8 um,
snapped to the 5 nm grid, and the load is then measured again at that length
for the prediction. `python -m lysro size designs/rosc7.toml` gives the
following on this tree.

| Figure                      | Value      |
|-----------------------------|------------|
| Rn, Rp                      | 11.41 kOhm, 10.78 kOhm |
| C (gate, Miller, drain, tap-off, load, wiring) | 6.03, 1.17, 1.14, 2.51, 3.04 and 4.50 fF |
| MOS load length (derived)   | 0.75 um    |
| T_D, period                 | 285.7 ps, 4.000 ns |
| Predicted frequency         | 250.0 MHz (331.0 MHz without the wiring allowance) |

Rn and Rp are measured with a step on the gate. In the ring every input is a
ramp about as slow as the output, which at VREG 1.0 V lengthens each edge to
about the sum of the two step delays, so T_D as written comes close to one
edge of the ring. The comparisons below show how well this holds.

The accuracy check (`make check-sizer`, which runs
`python -m lysro.checks.accuracy designs/rosc7.toml`) compiles rings of 5, 7
and 11 stages with the sized stage and load, simulates their schematics at TT
from an ideal 1.0 V supply with CLK into 20 fF, and compares them with the
prediction without the wiring allowance. The specification allows 25 % at each
length, and the project's goal is 5 %. The table below was made by that run on
this tree, and CI runs it in `make test`.

| N  | Load L (um) | Predicted (MHz) | ngspice (MHz) | Error (%) |
|----|-------------|-----------------|---------------|-----------|
| 5  |       0.750 |           463.4 |         477.8 |      -3.0 |
| 7  |       0.750 |           331.0 |         340.8 |      -2.9 |
| 11 |       0.750 |           210.7 |         216.7 |      -2.8 |

With the paper's period N T_D planted in a copy of the sizer
(tests/faults/period_without_factor.patch, applied by pytest), the same check
fails with errors of +92.3 to +92.4 % at every length.

`make sizer-corners` predicts the ring sized at TT from device runs at each
corner and simulates its schematic there. It is a score and gates nothing. Its
last run on this tree gave the following.

| Corner  | Predicted (MHz) | ngspice (MHz) | Error (%) |
|---------|-----------------|---------------|-----------|
| tt 27   |           331.0 |         340.8 |      -2.9 |
| ss -40  |           278.8 |         275.9 |      +1.1 |
| ss 125  |           245.6 |         261.4 |      -6.1 |
| ff -40  |           435.4 |         443.2 |      -1.7 |
| ff 125  |           346.8 |         373.1 |      -7.1 |
| sf -40  |           312.3 |         323.6 |      -3.5 |
| sf 125  |           308.9 |         327.9 |      -5.8 |
| fs -40  |           325.9 |         335.0 |      -2.7 |
| fs 125  |           261.0 |         283.8 |      -8.0 |

The prediction is low at every hot corner by 6 to 8 %, outside the project's
goal of 5 % though inside the specification's 25 %, which applies at TT only.

## 4 Regulator

lysro_ldo is a native follower (nfet_03v3_nvt, drain on VIN) driven by a
two-stage error amplifier. The first stage is a PMOS pair (VREF after its filter
on one input, FB from the divider on the other) with an NMOS mirror, and the
second is an NMOS common-source stage with a cascoded PMOS load, so the gate
node is referenced to VSS. The bias is a beta multiplier with a res_xhigh_po
resistor, whose current does not follow VIN, and a start-up branch (a long
pull-up, a sense device on the bias and a kick device on the pfet mirror) that
turns off once the bias flows. A Miller capacitor closes the second stage, a
sink mirrored from the bias keeps a standing current in the follower, and six
MIM units decouple VREG. Every size is written in the section [regulator] of
designs/rosc7.toml, except those that the sizer derives. lysro_rosc holds
lysro_ldo and lysro_ring7, with SENSE joined to VREG at the ring.

The ports of lysro_rosc are given in netlist order below. lysro_ldo has the
ports VIN, VSS, VREF, VREG and SENSE.

| Port | Direction | Description                          |
|------|-----------|--------------------------------------|
| VIN  | supply    | pad supply, 1.62 to 1.98 V           |
| VSS  | ground    | ground and substrate                 |
| VREF | input     | reference, 0.6 V                     |
| CLK  | output    | clock, VSS to VREG swing             |
| VREG | output    | regulated rail, for observation only |

The sizer derives the following regulator sizes. The gain and standing runs
use the nine corners of the locked specification file.

| Size                     | Derived from                                                              |
|--------------------------|---------------------------------------------------------------------------|
| divider unit             | the narrowest kit width of res_xhigh_po, at the design file's squares, whose unit area leaves the divider's ratio its share of the VREG mismatch budget |
| input pair and mirror widths | the least total gate area whose input offset, referred to VREG through the divider's gain of 1.67, fills the rest of the budget, with the mirror's offset taken through gm(mirror)/gm(pair) from an operating point at the budget's corner |
| amplifier load length    | the shortest of 0.5, 1, 2 and 4 um whose open-loop gain (FB to GATE, loop closed at DC through a large inductor) meets V_ref/error at every corner, with the pair and mirror sized at that length |
| filter capacitor side    | C = 1/(2 pi R fc), with R of the filter chain from ngspice, shared by the units |
| Miller and decoupling sides | the capacitance in the design file, from two MIM runs (C is quadratic in the side) |
| sink count               | standing current of max(15 uA, 2 x 2 pi 3 f_u C U_T) with the decoupling at high capacitance and 125 C, from the divider and the sink units at every corner |

Every MIM unit must lie within 2 to 30 um a side, the range of the kit's own
generator, and both the sizer and the drawer refuse one outside it. The
filter capacitor therefore takes two units and the decoupling six.

The mismatch budget of VREG is 1 % (10 mV) at ss_cold, of which the divider's
ratio takes a quarter of the variance. The sizer reads the Pelgrom terms of
pfet_01v8_lvt and nfet_01v8_lvt (threshold, V um) and res_xhigh_po (body, a
fraction um) from the kit's model files under PDK_ROOT, and refuses a model
file that lacks one, gives it twice or no longer scales it as
1/sqrt(w l mult). The areas are sized for 95 % of the budget, and the sizer
refuses a design whose parts, recomputed at the final sizes and gm ratio,
exceed the budget. `make check-mismatch` runs 60 Monte Carlo samples (seeds 1
to 60) of lysro_ldo alone at the budget's corner and fails if their VREG sigma
lies outside 1/1.4 to 1.4 times the sizer's figure.

ngspice leaves out the temperature coefficients of the res_xhigh_po body,
because the body is an expression of its own voltage (skywater-pdk issue 169).
One unit measures the same at -40, 27 and 125 C, where the kit's model moves it
by about +17 % and -22 %. The divider and the beta multiplier both carry about
V/R, so the sizer divides their simulated currents by the model's drift before
it counts the sink units. The benches cannot see that drift. The consequence is
listed on signoff/pending as lysro:miss:resistor_drift.

`python -m lysro size designs/rosc7.toml` gives the following on this tree.

| Figure                 | Value                                                        |
|------------------------|--------------------------------------------------------------|
| amplifier gain         | 62.1 dB at ff_hot, the least corner, with load L 0.5 um (60.0 dB needed for 0.6 mV) |
| regulator error        | 0.47 mV at VREF 0.6 V                                        |
| filter                 | 496.8 kOhm (5 units), 3.205 pF (two MIM units of side 28.155 um), 100.0 kHz |
| Miller capacitor       | 1.3 pF, MIM side 25.35 um                                    |
| decoupling             | six MIM units of side 28.72 um, 11.23 pF at high capacitance |
| standing current       | 15.0 uA needed (7.26 uA in weak inversion), 9 sink units     |
| least standing current | 16.6 uA at ss_cold with the resistor drift (19.6 uA in ngspice) |
| driver headroom        | 0.62 V at ss_cold and 0.82 V at fs_hot (VIN - GATE, no ring) |
| VREG mismatch          | 9.50 mV sigma at ss_cold against a budget of 10.00 mV        |
| input pair             | W 8.5 um, L 2 um, 6.23 mV at VREG                            |
| mirror                 | W 28.97 um, L 0.5 um, gm ratio 1.70 to the pair, 5.75 mV at VREG |
| divider units          | W 1.41 um, L 11.08 um, 4.29 mV at VREG                       |

The first release sized the pair at W 2 um, L 1 um, the mirror at W 4 um and
the divider units at W 0.35 um, L 2.75 um. The sizer's arithmetic puts that
design at 29.9 mV (pair 18.2, mirror 16.3 at a gm ratio of 1.79, divider
17.3 mV), and 40 operating points of that lysro_ldo alone at ss_cold (the
samples of `make check-mismatch`, seeds 1 to 40, on the netlist of commit
cacf5cc) gave 33.4 mV.

## 5 Results

The ring bench (benches/ring.sp) runs the extracted lysro_ring7 from an ideal
1.0 V supply with CLK loaded by 20 fF. The figures below come from
`signoff run signoff/rosc.toml` at commit 710a0a9 on 8 cores (spec rows
ring_freq and ring_current, written to build/signoff/rosc/spec/values.csv).

| Corner  | Frequency (MHz) | Current (uA) |
|---------|-----------------|--------------|
| tt      |           257.3 |         43.0 |
| ss_cold |           199.8 |         29.6 |
| ss_hot  |           201.6 |         35.2 |
| ff_cold |           329.3 |         54.6 |
| ff_hot  |           292.2 |         64.8 |
| sf_cold |           232.5 |         33.9 |
| sf_hot  |           251.0 |         43.1 |
| fs_cold |           252.0 |         42.6 |
| fs_hot  |           224.6 |         56.2 |

The wiring allowance of 4.5 fF in the design file stands for the wiring of
each ring node as extracted in the top cell. With 3.3 fF the extracted
lysro_rosc ran at 234.5 MHz at TT with VREG settled, which implied 4.51 fF.
The ring alone, fed from an ideal supply, runs faster, 257.3 MHz at TT
against 250.0 MHz predicted (-2.8 %). `make check-sizer-extracted` on the run
at commit e5343c8, which gave the same ring figure, implied 3.98 fF from it.
The current includes the tap-off inverters of every stage and the buffer into
20 fF.

The osc, line and psrr benches run on the extracted lysro_rosc at all nine
corners, the loop bench on the extracted lysro_ldo and lysro_ring7, and the mc
bench on the extracted lysro_rosc at ss_cold. Their tables are in the
datasheet, lysro_rosc regulated ring oscillator, sections 4 to 8. The table
below summarises `signoff run signoff/rosc.toml` at commit 710a0a9 on 8 cores
and the schematic runs of `signoff sim signoff/rosc.toml BENCH --schematic`,
osc, psrr and loop at commit 3d10df1 (the design and those benches of
710a0a9) and line at commit 710a0a9. The line figures of the extracted top
cell come from `signoff sim signoff/rosc.toml line` at commit e023b2c, after
the bench's operating point was changed to take gmin stepping first.

| Row          | Limit            | Schematic, worst corner                   | Extracted, worst corner |
|--------------|------------------|-------------------------------------------|-------------------------|
| freq_tt      | 200 to 300 MHz   | 347.0 MHz at tt, missed (no wiring on the schematic ring) | 261.0 MHz at tt, met |
| freq_corners | 120 to 450 MHz   | 266.2 MHz (ss_hot) to 449.1 MHz (ff_cold) | 204.4 MHz (ss_hot) to 332.0 MHz (ff_cold), met |
| line_dfreq   | 1 %              | 0.33 % at fs_cold | 0.47 % at fs_cold, met (reads high) |
| line_dfreq_vin_low (project) | 1 % | 0.24 % at ss_hot | 0.31 % at ss_hot, met |
| psrr_10k     | 46 dB            | 51.5 dB at ss_hot | 50.4 dB at ss_hot, met |
| loop_pm      | 45 deg           | 71.3 deg at sf_hot (no ring) | 70.3 deg at sf_hot (no ring), met |
| startup_vreg (project) | 10 mV  | run by pytest (tests/test_startup.py) | 1.25 mV at ff_hot, met |
| mc_oscillate | 0.95             | not in these runs | 40 of 40 samples at ss_cold, met |
| mc_spread    | 0.0765           | not in these runs | 0.0426 at ss_cold, met |
| supply_current (stretch) | 200 uA | 123.5 uA at ff_hot | 120.4 uA at ff_hot, met |
| area (stretch) | 20,000 um2     | no layout | 15,963.6 um2, met |
| psrr_worst (stretch) | 20 dB    | 18.4 dB at fs_hot, missed | 17.6 dB at fs_hot, missed |

Every binding row holds after extraction at all nine corners, and the Monte
Carlo rows hold at ss_cold. lock, rebuilt, lef, lvs, pex, drc, spec and faults
pass, and the run ends in SIGNOFF PASS. Every fault is caught: comp_cap_short
and divider_open by lvs, guard_ring_removed by the guard ring check,
startup_removed by the copy's build, whose sizer finds VREG at 0.9595 V at
sf_hot without the start-up branch and refuses the design, and pass_w_cut by
line_dfreq_vin_low at three of its four corners (up to 33.87 % at fs_hot, with
sf_cold at 0.41 %). The osc, line, psrr and loop benches, run outside CI at
the eleven crossings of signoff/crossings.toml (`make crossings` at commit
710a0a9, and line again at commit e023b2c), hold every binding row at every
crossing (datasheet, section 7). On a clean clone limited to 2 cores, .ci/run
at commit f58a46d passed in 46 minutes (2752 s), with SIGNOFF PASS for rosc,
39 of 40 mc samples within 15 % of their mean, and 75.2 of the project's 90
core-minutes in its benches and fault reruns (datasheet, section 9).

## 6 Layout

All layout is drawn with klayout.db by the project's own drawers in
lysro/layout/. No kit cell or PCell is used. lysro_inv, lysro_ring7, lysro_ldo
and lysro_rosc pass the kit's KLayout deck and Magic's full rules, LVS with
Magic and Netgen, extraction and the LEF check, all in `signoff run
signoff/rosc.toml`. lysro_ring7, lysro_ldo and lysro_rosc are extracted with
wire resistance (parasitics = "rc"). The project's guard ring check (`make
check-guard`) requires a closed p+ tap ring around every device of the ring,
tied to VSS, both in lysro_ring7 alone and around the placement of lysro_ring7
in lysro_rosc, where the ring's net must reach the top cell's VSS pin and no
other port. A via3 on a MIM plate joins the plate to met4 in that check, not
the bottom plate under it. The fault guard_ring_removed shows the check failing
on a tiler without the ring.

The drawers are listed below. Each refuses a size under the kit's minimums
with one error before anything is drawn, and each new device is proven in a
small cell of its own (lysro_proof_nvt, lysro_proof_res, lysro_proof_mim),
which signoff checks for DRC and LVS on every run.

| Drawer             | Draws                                                                 |
|--------------------|-----------------------------------------------------------------------|
| mos.py             | lvt nfet and pfet and nfet_03v3_nvt blocks with fingers, a gate bar or a pad per finger, and p+, n+ and thick-oxide p+ tap blocks |
| resistor.py        | res_xhigh_po bars with their contact heads, joined in li in series where neighbours share a net |
| mim.py             | cap_mim_m3_1 units and arrays with the top-plate via3, plates as met4 tabs |
| tap.py             | closed p+ guard rings                                                 |
| leaf.py, ring.py   | the ring stage, buffer and ring tiler                                 |
| ldo.py, router.py  | the regulator placer and its channel router                           |
| rosc.py            | the top assembler                                                     |

The regulator placer (lysro/layout/ldo.py) puts lysro_ldo together from the
design file in three rows. The passive row holds the bias resistor, the divider
(dummy, then bottom and top units interleaved, then dummy), the filter resistor
as a serpentine and the native follower with thick-oxide taps. The nfet row
holds the bias, start-up, cascode bias, mirror, gate driver and sink, and the
pfet row the bias, tail, driver load and cascode, cascode bias, input pair and
start-up pull-up, each with taps. The input pair and the mirror are
common-centroid (A B B A) with a dummy finger at each end of the same
diffusion, shorted to D1. A p+ guard ring tied to VSS by metal surrounds the two
transistor rows. Each block's pins rise on met1 into a channel above its row,
where each net has one met2 track. Nets that leave their row run on met3
trunks at the left edge, and each capacitor plate reaches its trunk on a met4
strap in the gap below its capacitor. The capacitors stand beside the rows,
never over them. The faults comp_cap_short and divider_open patch the placer,
redraw the layout in signoff's copy and are caught by lvs.

The top assembler (lysro/layout/rosc.py) keeps the regulator's outline, 161.96
by 98.565 um (15,963.6 um2). lysro_ring7 is placed in the empty corner above the
amplifier's guard ring and 2 um left of the decoupling array. Its supply rail
is fed by a met4 strap from the decoupling's top-plate sheet, and its ground
rail by a met4 strap from the regulator's VSS trunk, each strap running the
length of the ring with a via stack onto its rail every 4 um. A met3 bridge
joins the decoupling's bottom plate to the ground strap. SENSE rises on its
own via stack from the middle of the ring's supply rail and runs on met3 back
to the top of the regulator's SENSE trunk, so the divider sees the voltage at
the ring. CLK rises from the buffer to a met3 pin on the top edge. VIN, VSS,
VREF and VREG are the regulator's met3 pins on the bottom edge, labelled again
in the top cell. The assembler reads where the regulator's pins, trunks and
plates lie from its drawn shapes, and refuses a ring that does not fit the
corner.

The LEF of lysro_rosc is the hand-over view. It obstructs li1 to met5 over the
whole cell, except the spacing around its own pins, so nothing can be routed
across the amplifier's high-impedance nodes (FB, VF). VREF and VREG are analog
pins, because VREG is for observation only and must never be joined to a
supply.

signoff does not check antennas, so the project runs Magic's antenna check
(`make check-antenna`) with the kit's tech file on every cell in build/gds.
Magic reads the GDS, flattens and extracts the cell, and rates every gate net
plane by plane in the kit's partial model, up to metal5. Any violation fails
the cell, and so does a line of Magic's output that the check does not know, a
run that fails or lasts over 600 s, and a GDS that is missing, garbled or
without its cell. Magic's rules give no ratio to the MIM plate itself, only to
the metal on it, so a 900 um2 top plate on a 0.063 um2 gate passes. Magic's
via check can count one cut several times, and a single via4 on a 0.15 um2
gate counts four times (ratio 1138 where the cut alone gives 284). A gate net
that reaches met5 through one via4 then fails below about 0.43 um2 of gate.

Neither the kit's KLayout deck nor Magic's rules check capm.10, which forbids a
capm plate to straddle nwell, diff, tap, poly, li1 or met1. The project's capm
check (`make check-capm`) flattens every cell in build/gds and fails it where a
merged shape of one of these layers overlaps capm without lying wholly inside
it. Each such shape is printed with its layer and the middle of every stretch
of plate edge that runs inside it, in um. A shape that abuts a plate from
outside shares no area with it and passes, as does one that reaches a plate
edge from inside. A shape that covers a whole plate lies across all its edges
and fails. A cell without capm passes, and a GDS that is missing, garbled or
without its cell fails. The exemption under capm_2t.dg is not applied, because
the project never draws that layer.

The design review and the runs that cover each finding are in
doc/design_review.rst.

## 7 Converter

lysro_adc is the analog cell of an 8-bit single-slope converter whose counter
is clocked by the ring. It runs from the pad supply (VDD, 1.62 to 1.98 V),
because VREG is for observation only and carries the ring's switching
current, and a 1.0 V rail leaves no headroom for a cascoded ramp source over
an input pair. A beta multiplier with its own start-up branch (the regulator's
sizes) biases a cascoded PMOS source that charges two MIM units. An NMOS
switch holds the ramp at VSS while RST is high. The comparator is a PMOS pair
with an NMOS mirror (the ramp on the diode side), an NMOS common-source second
stage with pfet unit loads and an inverter, so OUT rises once the ramp passes
AIN. The counter is XSPICE digital in the bench. Every size that the sizer
does not derive is written in designs/adc8.toml.

The ports of lysro_adc are given in netlist order below.

| Port | Direction | Description                                           |
|------|-----------|-------------------------------------------------------|
| VDD  | supply    | pad supply, 1.62 to 1.98 V                            |
| VSS  | ground    | ground and substrate                                  |
| AIN  | input     | analog input, 0.1 V at the bottom of code 0           |
| RST  | input     | holds the ramp at VSS while high, VSS to VDD          |
| OUT  | output    | comparator, high once the ramp passes AIN, VSS to VDD |

The ramp moves one LSB of the input span (0.512 V / 256) in one clock of
5 ns, the slowest that freq_tt admits, so at a faster ring the counter reaches
255 before the ramp reaches the top of the span and no code is lost at the top
end. The counter starts a fixed number of clocks after the ramp's release, so
that the lowest input's trip falls in code 0, and the ramp starts at VSS, below
the lowest input by more than the slope times the worst comparator delay plus
three sigma of offset. The sizer derives the following.

| Size                | Derived from                                                                       |
|---------------------|------------------------------------------------------------------------------------|
| ramp capacitor side | the capacitance of the design file over its MIM units, from two MIM runs           |
| ramp source width   | the current C x slope, C being the MIM units and the ramp's wiring from the design file, from operating points of the source at the middle of the range, repeated along the line through the last two widths because the kit's models are binned in width |
| comparator tail     | the least of the design file's tail counts whose delay on an ideal ramp, with the design file's wiring on the comparator's nets, varies by under half a clock between the lowest input, the middle and the top of the codes |
| counter start       | floor(1/2 + (input_low / slope + delay at input_low) / T), with the ramp released on a falling edge |
| frame               | reset, counter start, 256 counts and 8 clocks before the code is latched            |

`python -m lysro size designs/adc8.toml` gives the following on this tree.

| Figure                | Value                                                         |
|-----------------------|---------------------------------------------------------------|
| ramp capacitor        | 2.134 pF, two MIM units of side 22.215 um and 133.1 fF of wiring |
| ramp source           | W 4.855 um, L 1 um, 0.854 uA (bias unit 1.137 uA)             |
| comparator            | 12 tail units, 6 load units, pair W 8 L 1 um, mirror W 2 L 0.5 um |
| ramp slope            | 0.4001 V/us (0.4000 V/us needed), 0.2070 V/us at ss_cold and 0.7836 V/us at ff_hot |
| LSB                   | 1.533 mV at 261 MHz, 2.000 mV at 5 ns                         |
| codes 0 to 255        | 0.100 to 0.492 V at 261 MHz                                   |
| comparator delay      | 13.76 ns at 0.100 V, 14.87 ns at 0.296 V, 15.65 ns at 0.492 V |
| delay spread          | 1.893 ns, under half a clock (1.916 ns)                       |
| offset                | 11.5 mV sigma from the kit's mismatch terms                   |
| ramp start            | 100 mV below the lowest input, 40.9 mV needed                 |
| conversion            | 349 clocks, 1.337 us, with the count started 69 clocks after the release |

The conversion bench (benches/conversion.sp) is generated with the cell by
`python -m lysro netlist designs/adc8.toml` and committed, and signoff checks
it against the built one. A digital clock at 261 MHz, the TT frequency of the
extracted lysro_rosc, drives d_fdiv frame counters for the reset and the
latch, a shift register that starts the count, an 8-bit ripple counter that
the comparator's trip stops and that holds at 255, and an output register. A
slow ramp on AIN runs from 4 codes below code 0 to 4 codes above code 255 in
1584 conversions, 6 to a code width, and the deck writes one code a
conversion. `python -m lysro.checks.conversion`, the bench's post script,
counts the codes that never occur, the DNL of codes 1 to 254 (hits over the
average, less one) and the INL against the end points (the straight line
through the first and last transitions). make test starts the adc run beside
the checks, so that on a 2-core machine it runs mostly on the core that pytest
and the psrr comparison leave free.

The converter placer (lysro/layout/adc.py) draws lysro_adc from the same
design file with the regulator's drawers: the bias and ramp rows, then the
comparator in a p+ guard ring tied to VSS, its input pair and mirror in
A B B A order with dummy fingers, the reset switch at the end of its row next
to the ramp capacitor, and the capacitor's two MIM units beside the rows. The
router keeps the comparator's quiet nets (O1, D1, TAIL, RAMP, AIN) on other
tracks and trunks than the switching ones (O2, OUT, RST). The cell measures
77.225 x 63.765 um (4924.3 um2). The design file's wiring table carries each
sensitive net's extracted wiring capacitance back into the sizer, and
tests/test_adc_layout.py holds it to a fresh extraction. `signoff run
signoff/adc.toml` on this tree passes drc, lvs, pex, the LEF check and the
rebuilt views, catches the fault ramp_plate_cut (the ramp capacitor's top
plate cut from the ramp) as lvs, and converts on the extracted cell at TT with
no missing code, a DNL of 0.179 LSB (code 3) and an INL of 0.447 LSB (code
197), in 10.3 to 12.7 core-minutes of analysis. At ss_cold and ff_hot the
converter gives every code when swept at the corner's own slope, but the TT
sweep misses 58 and 152 codes, because nothing trims the slope
(lysro:miss:adc_corner_range). `make check-ring-clock-extracted` converted
0.2962 V with the extracted lysro_rosc as the clock (258.6 MHz) and with a
digital clock at its period, and both gave code 129. The figures and checks
are described in lysro_rosc regulated ring oscillator, section 11.
