# LYSRO

LYSRO sizes and compiles a supply-regulated ring-oscillator clock on SKY130
(sky130A). A native NMOS follower regulates a 1.0 V rail (VREG) from a noisy pad
supply of 1.62 to 1.98 V, and a seven-stage ring of low-threshold inverters runs
from that rail. The clock is about 250 MHz and swings from VSS to VREG. The
users are a sensor-interface team.

This release contains the ring compiler and its first two cells, which are
laid out, extracted and signed off in CI. The regulator, the top cell and the
converter are not built yet, and every figure that waits for them is listed in
signoff/pending.

## 1 Cells

The ring is compiled from the design file designs/rosc7.toml, which is the only
place where a device size is written. The following cells are built.

| Cell        | Contains                                                                   | Views                         |
|-------------|----------------------------------------------------------------------------|-------------------------------|
| lysro_inv   | stage inverter, MOS load, tap-off inverter, substrate and n-well tap strips | SPICE, GDS, LEF, xschem symbol |
| lysro_ring7 | dummy stage, seven interleaved stages, output buffer, dummy stage, p+ guard ring tied to VSS | SPICE, GDS, LEF, xschem symbol |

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
| `make`      | installs the Python packages and builds every netlist, layout and view of designs/rosc7.toml into build/ |
| `make test` | builds the same chain from source, runs the guard ring check, pytest and both signoff runs, and prints signoff/pending |

Other targets are `make ring` (extracted ring at TT), `make check-guard` and
`make publish`, which copies the built SPICE, LEF and symbol views over the
committed ones in cells/, lef/ and symbols/. signoff checks that the committed
views equal the built ones.

The project needs these tools on the machine: `signoff` (the sign-off command),
Magic, Netgen, ngspice 45, KLayout, xschem and python3 (3.11) with the PyPI
packages numpy, scipy, klayout and pytest, which `make` installs. The kit is
sky130A under PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is
signed off. Until the pending list is empty, the runs end in SIGNOFF OPEN.

## 3 Results

The ring bench (benches/ring.sp) runs the extracted lysro_ring7 from an ideal
1.0 V supply with CLK loaded by 20 fF. The figures below come from
`signoff run signoff/rosc.toml` (spec rows ring_freq and ring_current, written
to build/signoff/rosc/spec/values.csv) on the tree of this release.

| Corner  | Frequency (MHz) | Current (uA) |
|---------|-----------------|--------------|
| tt      | 250.2           | 44.3         |
| ss_cold | 193.2           | 30.3         |
| ss_hot  | 193.7           | 35.8         |
| ff_cold | 325.0           | 57.1         |
| ff_hot  | 285.1           | 66.7         |
| sf_cold | 225.2           | 34.7         |
| sf_hot  | 242.3           | 44.1         |
| fs_cold | 246.8           | 44.1         |
| fs_hot  | 217.6           | 57.4         |

The load length (1.07 um) was set from the first extracted TT frequency, which
was 254.2 MHz with 1.0 um, and the change is recorded in the design file. The
current includes the tap-off inverters of every stage and the buffer into
20 fF.

## 4 Layout

All layout is drawn with klayout.db by the project's own drawers in
lysro/layout/. No kit cell or PCell is used. lysro_inv and lysro_ring7 pass the
kit's KLayout deck and Magic's full rules, LVS with Magic and Netgen, and the
LEF check, all in `signoff run signoff/rosc.toml`. The project's guard ring
check (`make check-guard`) requires a closed p+ tap ring around every device,
tied to VSS, and the fault guard_ring_removed shows it failing on a tiler
without the ring.

The design review and the runs that cover each finding are in
doc/design_review.rst.
