# bectrim datasheet

bectrim is an 8-bit current-steering DAC for IHP SG13G2, built from 330 identical PMOS unit
sources of 2 uA on one gate bias. The four least significant bits drive binary cells B0 to
B3 of 1, 2, 4 and 8 units. The four most significant bits are decoded into fifteen unary
cells U1 to U15 of 16 units each. Every cell holds twice the units it needs for its binary
cells, or 4 spares beside 12 fixed units for a unary cell, and a production tester chooses
which spares are enabled. Full scale is 255 units, 510 uA and 204 mV into each 400 ohm
on-chip load.

The unary cell is drawn, and every figure below comes from simulations in which the fifteen
unary cells are its extracted netlist (capacitance only). The bias, the binary cells, the
drivers and the load are schematics with estimated wire loads, and the datapath logic is its
synthesised netlist on the kit's cell SPICE. Each table names the run that made its figures.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| update rate | | 50 | | MS/s |
| IREF, drawn out of the pin | | 20 | | uA |
| IREF pin voltage above VSSA (headroom bench, slow, tt and fast corners) | 0.33 | 0.54 | 0.77 | V |
| IOUT_TEST, held by the tester | | 0.1 | | V |

## Static and dynamic performance

From the `signoff run` of `.ci/run` on commit 8d5b46b, with the unary cells extracted and two
fixed-seed mismatch samples where the row is statistical. Worst over the corners tt (1.2 V,
27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 105 C) unless noted.

| parameter | conditions | value | limit | unit |
|---|---|---|---|---|
| unit current | full scale over 255, tt | 1.980 | 1.96 to 2.04 | uA |
| unit current | slow, fast | 1.958, 1.994 | | uA |
| code error, clocked | every carry at 50 MS/s, no mismatch | 0.017 | 0.5 | LSB |
| INL before trim | tt, 27 C, seeds 1 and 2 | 0.286, 0.319 | | LSB |
| INL after trim | -40, 27 and 105 C, every corner | 0.173 | 0.5 | LSB |
| INL drift from 27 C | -40 and 105 C, selection unchanged | 0.025 | 0.15 | LSB |
| test-mode reading error | worst spare, percent of a unit | 0.277 | 1 | % |
| disturbance rejection | two trimmed unary cells, 1 kHz to 100 MHz | 46.8 | at least 40 | dB |
| full-scale settling | to 0.5 LSB from the falling CLK edge | 7.16 | 12 | ns |
| settling tail | error 19 ns after the falling CLK edge | 0.008 | | LSB |
| gate crossing | U8, slow corner | 41 | 150 | mV |
| headroom | least Vds - Vdsat of U8 at full scale | 40.7 | at least 0 | mV |
| headroom, bias and array | every bias device and U8, -40, 27 and 105 C | 40.4 | at least 0 | mV |
| power | 4.69 MHz full-scale sine, tt | 0.902 | 1.8 | mW |

The unit current at tt sits 1 % low because the two shift units of the bias carry about 5 %
more than a unit, with a Vsd of a whole Vsg. SFDR and the model's agreement wait for the
model. The output noise is not given yet.

## Unary cell layout

The unary cell is drawn with the kit's PCells by `make layout`. Its 20 units, each in a tile
with its select pair, form a 4 x 5 common-centroid array inside a ring of 22 dummy units, so
that the 12 fixed units, the 8 spares, the 4 spares enabled at reset and the other 4 all
share one centroid. The cascode (16 fingers of 1/0.3 um) and the switch quad (four devices of
16 fingers of 0.5/0.13 um) sit below the array.

| figure | value | source |
|---|---|---|
| size | 28.5 x 46.87 um | layout |
| area (unary_cell.area_um2) | 1335.8 um2 | `signoff run signoff/unary_cell.toml` in `.ci/run`, commit 8d5b46b |
| wiring capacitance (unary_cell.wiring_fF) | 153.2 fF | the same run, extraction |
| DRC, kit's KLayout deck | no error | the same run |
| LVS against spice/unary_cell.sp | match, 65 devices and 28 ports, 22 dummies dropped | the same run |
| one cell's 16-unit step into 400 ohm and 2 pF, to half a unit | 0.751 ns tt, 1.026 ns slow, 0.607 ns fast | the same run, extracted, step bench |

![unary cell layout, from build/layout/unary_cell.gds (make picture)](unary_cell.png)

## Mismatch

`make mismatch` runs linearity, testmode and disturbance on ten fixed-seed dies at tt and at
the slow corner, on the extracted unary cells. Seed n is one die at both corners. The run
was made on commit b91cef1, whose netlists are those of the results above, and no die failed
a row. The disturbance rejection of seed 7 comes within 2.7 dB of its 40 dB limit at the
slow corner. Its two cells differ by 0.29 LSB before trim and still by 0.18 LSB after, so
the trim runs out of reach there. The tables below are written by doc/mismatch.py from that
run.

| bench | figure | corner | dies | least | median | greatest | worst die |
|---|---|---|---|---|---|---|---|
| linearity | inl_after_lsb | slow | 10 | 0.0984 | 0.1480 | 0.2273 | seed 4 |
| linearity | inl_drift_lsb | slow | 10 | 0.0134 | 0.0208 | 0.0355 | seed 7 |
| linearity | trim_worst_cell_lsb | slow | 10 | 0.0413 | 0.0985 | 0.1986 | seed 4 |
| linearity | inl_before_lsb | tt | 10 | 0.2166 | 0.3143 | 0.4416 | seed 7 |
| linearity | inl_after_lsb | tt | 10 | 0.0964 | 0.1493 | 0.2263 | seed 4 |
| linearity | inl_drift_lsb | tt | 10 | 0.0119 | 0.0223 | 0.0344 | seed 5 |
| linearity | trim_worst_cell_lsb | tt | 10 | 0.0411 | 0.1004 | 0.1997 | seed 4 |
| testmode | read_error_pct | slow | 10 | 0.0617 | 0.0712 | 0.2774 | seed 1 |
| testmode | read_error_pct | tt | 10 | 0.0202 | 0.0239 | 0.0895 | seed 1 |
| disturbance | rejection_db | slow | 10 | 42.6750 | 61.0810 | 65.8830 | seed 7 |
| disturbance | rejection_db | tt | 10 | 43.6080 | 65.7765 | 77.3960 | seed 7 |

The trim's reach is taken from the same runs' 170 readings of each die at 27 C and 1.2 V
(`python3 -m tester reach`). A unary cell's four enabled spares, chosen from eight, can move
its current over a span whose half is the largest error of the fixed group, measured from
the middle of that span, that the trim can correct. The median half span is 0.068 LSB, about
2.8 unit sigmas, while the fixed group of 12 units alone has a sigma of 3.5 unit sigmas, so
about four cells in ten sit at the edge of the reach and keep a residual after trim.

| corner | unary cells | at the edge | median half span | least half span | largest offset corrected | largest residual at the edge |
|---|---|---|---|---|---|---|
| slow | 150 | 62 | 0.0679 | 0.0192 | 0.1020 | 0.1986 |
| tt | 150 | 60 | 0.0689 | 0.0197 | 0.1039 | 0.1997 |

The largest residual is 0.20 LSB on one cell, and the worst INL after trim over the twenty
runs is 0.227 LSB (slow corner, seed 4).

## Crossed corners

The bias, cells, load and driver were run once, outside CI, at fourteen crossings of process,
resistors, supplies and temperature, on the schematic before the cell was drawn and before
the clocked benches put 2 pF on the reference pin. Every case met every limit.

| case | headroom least margin | settling | gate crossing | cascode margin in the steps | code error |
|---|---|---|---|---|---|
| ss, wcs, 1.08 V, 105 C | 41.8 mV | 7.34 ns | 55 mV | 40 mV | 0.034 LSB |
| ff, bcs, 1.08 V, -40 C | 59.5 mV | 5.90 ns | 64 mV | 176 mV | 0.039 LSB |
| sf, typ, 1.08 V, -40 C | 51.6 mV | 6.57 ns | 65 mV | 156 mV | 0.046 LSB |
| sf, typ, 1.08 V, 105 C | 52.5 mV | 6.61 ns | 84 mV | 123 mV | 0.037 LSB |
| sf, typ, 1.32 V, -40 C | 72.5 mV | 6.46 ns | 86 mV | 346 mV | 0.044 LSB |
| sf, typ, 1.32 V, 105 C | 70.9 mV | 6.52 ns | 109 mV | 313 mV | 0.037 LSB |
| fs, typ, 1.08 V, -40 C | 49.4 mV | 6.60 ns | 41 mV | 104 mV | 0.042 LSB |
| fs, typ, 1.08 V, 105 C | 51.0 mV | 6.63 ns | 56 mV | 63 mV | 0.032 LSB |
| fs, typ, 1.32 V, -40 C | 73.7 mV | 6.47 ns | 64 mV | 293 mV | 0.041 LSB |
| fs, typ, 1.32 V, 105 C | 74.0 mV | 6.53 ns | 82 mV | 251 mV | 0.034 LSB |
| ff, wcs, 1.32 V, 105 C | 76.8 mV | 7.11 ns | 113 mV | 335 mV | 0.042 LSB |
| ss, bcs, 1.08 V, -40 C | 40.7 mV | 6.08 ns | 42 mV | 85 mV | 0.039 LSB |
| ss, wcs, VDDA 1.08 V, VDDD 1.32 V, -40 C | not run, no VDDD | 7.31 ns | 42 mV | 85 mV | 0.049 LSB |
| ff, bcs, VDDA 1.32 V, VDDD 1.08 V, 105 C | not run, no VDDD | 5.87 ns | 113 mV | 336 mV | 0.033 LSB |

The commands that made each case are on the page Crossed corners, under Commands.
Linearity, testmode and disturbance were not run at the crossings.

## Operation

The input register takes D[7:0] on the rising edge of CLK. The drivers are transparent
while CLK is low, so every cell switches shortly after the falling edge and holds while CLK
is high, when the next code is launched. A driver's output falls fast and rises only once
the other output has fallen below the n threshold, so both data switches of a cell conduct
at the crossing and the cascode drain never flies up.

A unit that is not selected is steered to DUMP through its select pair, so it keeps its
operating point. Fixed units carry the same pair tied on, so every unit sees the same stack.

## Test mode and trim

In test mode (tm high) every driver holds both data switches off. The addressed cell steers
to IOUT_TEST, held at 0.1 V by the tester, and every other cell parks on DUMP. Address 31
steers every cell to IOUT_TEST.

The tester reads at 27 C and 1.2 V:

1. The full array. The mean unit is that current over 255.
2. B0 and B1 for each of their 2 and 6 subsets.
3. B2, B3 and each unary cell with the reset selection S, then with each selectable unit
   toggled. A unit reads as the cell's current with it enabled less the current without it.

For each cell it keeps the subset C, with the reset number of units enabled, whose estimate
I(S) plus the readings it adds less the readings it drops lies nearest the cell's weight
times the mean unit. The 170 readings and the search are listed in the tester's manual (bectrim tester). The
selection found at 27 C and 1.2 V is kept at every supply and temperature.

## Plots

The plots are drawn by `make plots` from the run folders of the same signoff run.

![INL before and after trim at tt, seed 1, extracted unary cells (linearity/tt_sample_1)](inl_tt.png)

![INL after trim at the slow corner, seed 1, extracted unary cells (linearity/slow_sample_1)](inl_slow.png)

![Full-scale step at the slow corner, extracted unary cells (settling/slow)](settling_slow.png)

After trim the INL of tt seed 1 steps by -0.18 LSB at 27 C where U2 turns on (code 32),
-0.20 LSB at -40 C and -0.16 LSB at 105 C. U2 is one of the cells at the edge of the trim's
reach: even its four strongest spares leave it 0.13 LSB short.
