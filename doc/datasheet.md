# bectrim datasheet

bectrim is an 8-bit current-steering DAC for IHP SG13G2, built from 330 identical PMOS unit
sources of 2 uA on one gate bias. The four least significant bits drive binary cells B0 to
B3 of 1, 2, 4 and 8 units. The four most significant bits are decoded into fifteen unary
cells U1 to U15 of 16 units each. Every cell holds twice the units it needs for its binary
cells, or 4 spares beside 12 fixed units for a unary cell, and a production tester chooses
which spares are enabled through a scan register. Full scale is 255 units, 510 uA and 204 mV
into each 400 ohm on-chip load.

The unary cell is drawn, and every transistor figure below comes from simulations in which
the fifteen unary cells are its extracted netlist (capacitance only). The bias, the binary
cells, the drivers and the load are schematics with estimated wire loads, and the datapath
is its synthesised netlist on the kit's cell SPICE. The spectrum comes from the real-number
model, whose parameters are taken from transistor runs of the same die at the same corner.
Each table names the run that made its figures.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| update rate | | 50 | | MS/s |
| IREF, drawn out of the pin | | 20 | | uA |
| IREF pin voltage above VSSA (headroom bench, slow, tt and fast corners) | 0.33 | 0.54 | 0.77 | V |
| IOUT_TEST, held by the tester | | 0.1 | | V |

## Ports

| port | direction | description |
|---|---|---|
| VDDA, VSSA | supply | analog, 1.08 to 1.32 V |
| VDDD, VSSD | supply | logic, 1.08 to 1.32 V |
| IREF | input | 20 uA drawn out of the pin |
| CLK | input | 50 MHz sample and scan clock |
| D[7:0] | input | straight binary code, taken on the rising CLK edge |
| RST_N | input | asynchronous reset of the input, scan and shadow registers, active low |
| SCAN_EN | input | shifts the scan register on each rising CLK edge while high |
| SCAN_IN | input | serial data into the scan register |
| SCAN_UPDATE | input | loads the shadow register on the rising CLK edge while high |
| SCAN_OUT | output | end of the scan register |
| IOUTP, IOUTN | output | to the on-chip 400 ohm loads, 0 to 0.2 V |
| IOUT_TEST | output | test current, held at 0.1 V by the tester |
| DUMP | output | disabled units and parked cells, tied to VSSA outside |

D, SCAN_EN, SCAN_IN, SCAN_UPDATE and RST_N change on the falling CLK edge.

## Performance

From the `signoff run` of `.ci/run` on commit d7ef4e2, run on a clean clone on two cores
(the run of record in the README, Run time). Each figure is
the worst over the corners and the two fixed-seed mismatch samples that its row names. The
corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs resistors) and fast (ff, 1.32 V,
105 C, bcs resistors). The run folder is under build/signoff/bectrim/spec/.

| row | conditions | figure | limit | worst at | source |
|---|---|---|---|---|---|
| function_tt | unit current, full scale over 255, tt | 1.980 uA | 1.96 to 2.04 uA | tt | extracted unary cells |
| function | code error, every carry at 50 MS/s, no mismatch | 0.019 LSB | at most 0.5 LSB | slow | extracted unary cells |
| headroom | least Vds - Vdsat of U8 at full scale | 41.1 mV | at least 0 | slow | extracted unary cells |
| bias_headroom (project) | every bias device and U8, -40, 27 and 105 C | 40.7 mV | at least 0 | slow, 27 C | extracted unary cells |
| inl_after_trim | -40, 27 and 105 C | 0.247 LSB | at most 0.5 LSB | slow, seed 1 | extracted unary cells |
| inl_after_trim_stretch | the same | 0.247 LSB | at most 0.25 LSB (stretch) | slow, seed 1 | extracted unary cells |
| inl_drift | from 27 C to -40 and 105 C | 0.029 LSB | at most 0.15 LSB | slow, seed 1 | extracted unary cells |
| test_reading | worst spare, percent of a unit | 0.185 % | at most 1 % | slow, seed 2 | extracted unary cells |
| disturbance | two trimmed unary cells, 1 kHz to 100 MHz | 50.1 dB | at least 40 dB | slow, seed 2 | extracted unary cells |
| settling | full-scale step to 0.5 LSB from the falling CLK edge | 7.13 ns | at most 12 ns | slow | extracted unary cells |
| power | 1.2 V, 27 C, 12.5 MHz full-scale sine, scan controller idle | 0.915 mW | at most 1.8 mW | tt | extracted unary cells, logic on cell SPICE |
| sfdr | 4.895 MHz full-scale sine at 50 MS/s | 67.61 dBc | at least 56 dBc | slow, seed 1 | model |
| sfdr_stretch | the same | 67.61 dBc | at least 60 dBc (stretch) | slow, seed 1 | model |
| model_agreement | model INL against transistor INL, every code | 0.003 LSB | at most 0.1 LSB | slow, seed 2 | model and extracted unary cells |
| driver_skew (project) | spread of the 19 drivers' gate crossings | 35.1 ps, not met | at most 20 ps | slow, seed 2 | extracted unary cells |
| logic_bench | failed checks of 5,238, RTL and netlist | 0 | 0 | | RTL, synthesised netlist |
| logic_reset | outputs unknown after reset | 0 | 0 | | RTL, synthesised netlist |
| flow_route | violations after detailed routing | 0 | 0 | | OpenROAD flow |
| flow_slack_slow | worst slack, slow Liberty (1.08 V, 125 C), 5 % derate | 0.236 ns | at least 0 | hold | OpenROAD flow |
| flow_slack_fast | worst slack, fast Liberty (1.32 V, -40 C), 5 % derate | 0.097 ns | at least 0 | hold | OpenROAD flow |
| step (project, unary cell) | one cell's 16-unit step to half a unit | 0.974 ns | at most 2 ns | slow | extracted unary cell |

Other figures of the same run:

| figure | tt | slow | fast |
|---|---|---|---|
| unit current from full scale | 1.980 uA | 1.959 uA | 1.994 uA |
| gate crossing of U8 in the full-scale steps | 68 mV | 45 mV | 118 mV |
| least cascode margin of U8 in the steps | 215 mV | 99 mV | 343 mV |
| error 19 ns after the 0 to 255 step | 0.004 LSB | 0.008 LSB | 0.002 LSB |
| least margin of a bias device | 64.2 mV | 45.9 mV | 76.0 mV |
| drivers' delay from the falling CLK edge, mean | 354 to 356 ps | 533 to 536 ps | 312 to 313 ps |
| drivers' skew, seeds 1 and 2 | 17.4, 22.5 ps | 34.3, 35.1 ps | 12.8, 17.2 ps |

Power divides into 0.894 mW from VDDA, 0.019 mW for the datapath and 0.0016 mW for the idle
scan controller, from its own deck. The DAC deck plays one cycle of a full-scale sine in four
updates (128, 255, 128, 0); three cycles in sixteen updates gave a total 0.09 % lower and a
datapath part 7 % higher at the slow corner.

The unit current at tt sits 1 % low because the two shift units of the bias carry about 5 %
more than a unit, with a Vsd of a whole Vsg. The drivers' skew misses its 20 ps budget at
the slow corner from the drivers' own mismatch (Operation).

## Linearity

INL is the endpoint INL of IOUTP from the fast transfer curves of the linearity bench. The
selection is found once at 27 C and 1.2 V and kept at every temperature. Before trim is
drawn at tt only.

| corner | seed | before trim, 27 C | after, -40 C | after, 27 C | after, 105 C | drift |
|---|---|---|---|---|---|---|
| tt | 1 | 0.241 | 0.245 | 0.219 | 0.197 | 0.028 |
| tt | 2 | 0.478 | 0.173 | 0.148 | 0.127 | 0.024 |
| slow | 1 | | 0.247 | 0.221 | 0.199 | 0.029 |
| slow | 2 | | 0.174 | 0.154 | 0.136 | 0.023 |
| fast | 1 | | 0.241 | 0.217 | 0.195 | 0.028 |
| fast | 2 | | 0.149 | 0.132 | 0.116 | 0.021 |

Worst endpoint INL in LSB, from the `signoff run` of `.ci/run` on commit d7ef4e2 (linearity,
extracted unary cells). Drift is the largest change at any code from 27 C.

![INL before and after trim at tt, seed 1, extracted unary cells (linearity/tt_sample_1)](inl_tt.png)

![INL after trim at the slow corner, seed 1, extracted unary cells (linearity/slow_sample_1)](inl_slow.png)

After trim the INL of tt seed 1 steps by -0.19 LSB at 27 C where U15 turns on (code 240),
by -0.15 LSB where U11 does (code 176) and by -0.14 LSB where U2 does (code 32). All three
are cells at the edge of the trim's reach: even their four strongest spares leave U15 0.17
LSB, U11 0.13 LSB and U2 0.12 LSB short. Seed 1 leaves a cell about 0.17 LSB off at every
corner, which sets its INL after trim of 0.241 to 0.247 LSB. The fast curves agree with one .dc sweep of every code of the whole
DAC within 0.00002 LSB at every code at the slow corner, seeds 1 and 2 (`make
linearity-direct CORNER=slow` on commit 30a6c36 against the slow runs of `make mismatch` on
commit 189e8b9, both with the drivers at twice their final width, on the dies of the core's
earlier device order and the unary cell as drawn then; it was not rerun on the dies above).

## Spectrum

The model plays a coherent full-scale sine of 401 cycles in 4096 updates (4.895 MHz at 50
MS/s) into its 400 ohm loads and their capacitance. Its differential output is averaged over
16 intervals an update, and spurs are searched up to 25 MHz.

| corner | seed | SFDR | largest spur | INL agreement | edge dip, transistors | edge dip, model |
|---|---|---|---|---|---|---|
| tt | 1 | 67.61 dBc | 8.46 MHz | 0.0010 LSB | 18.7 mV | 17.2 mV |
| tt | 2 | 67.65 dBc | 8.46 MHz | 0.0013 LSB | 18.6 mV | 17.2 mV |
| slow | 1 | 67.61 dBc | 8.46 MHz | 0.0021 LSB | 16.4 mV | 16.0 mV |
| slow | 2 | 67.64 dBc | 8.46 MHz | 0.0034 LSB | 16.4 mV | 16.0 mV |
| fast | 1 | 67.66 dBc | 8.46 MHz | 0.0006 LSB | 20.4 mV | 9.1 mV |
| fast | 2 | 67.67 dBc | 8.46 MHz | 0.0006 LSB | 20.3 mV | 9.2 mV |

From the model bench of the same signoff run. The model's parameters were taken from that
run's transistor decks of the same die at the corner's own supply and temperature (Model in
the README), each cell's current its own test-mode reading with the trimmed selection there. The edge dip is IOUTP's fall below its level in the first nanosecond of the 0 to
255 step. The model lands each edge's charge at once. At the fast corner its dip is about half the
transistors', which was not traced further. On every die the largest spur, at 8.46 MHz, is
the one that ideal 8-bit codes of the same sine give (67.40 dBc on the codes alone, about 0.3
dB more after the hold of each update), so the trimmed static errors, the edge charges and
the skew leave the SFDR to quantisation.

![model spectrum at the slow corner, seed 1 (model/slow_sample_1)](spectrum_slow.png)


## Full-scale step

The whole DAC steps from code 0 to 255 and back with the datapath on transistors (settling
bench). The time runs from the falling CLK edge to the last entry of IOUTP into 0.5 LSB.

| corner | 0 to 255 | 255 to 0 | gate crossing of U8 | least cascode margin of U8 |
|---|---|---|---|---|
| tt | 6.38 ns | 6.22 ns | 68 mV | 215 mV |
| slow | 7.13 ns | 6.93 ns | 45 mV | 99 mV |
| fast | 5.77 ns | 5.63 ns | 118 mV | 343 mV |

From the settling runs of the `signoff run` of `.ci/run` on commit d7ef4e2, extracted
unary cells, and so is the plot.

![full-scale step at the slow corner, extracted unary cells (settling/slow)](settling_slow.png)

## Output noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the output
noise is an estimate from .noise at the operating point of code 128 with CLK low, which
leaves out the drivers' switching and the clock. It is the differential noise of IOUTP -
IOUTN with the loads and 2 pF on each side, from 1 kHz (`make noise`, benches/noise.sp,
extracted unary cells as drawn before commit d7ef4e2, on commit 30f13bc). The kit's rppd gives its thermal noise in
.noise (2.57 nV/sqrt(Hz) for 400 ohm at 27 C, checked with a deck of the load alone).

| corner | to 25 MHz | to 1 GHz | LSB, differential | to 25 MHz in LSB |
|---|---|---|---|---|
| tt | 30.5 uV | 94.1 uV | 1.584 mV | 0.019 |
| slow | 30.4 uV | 89.2 uV | 1.705 mV | 0.018 |
| fast | 30.3 uV | 98.6 uV | 1.459 mV | 0.021 |

## Unary cell layout

The unary cell is drawn with the kit's PCells by `make layout`. Its 20 units, each in a tile
with its select pair, form a 4 x 5 common-centroid array inside a ring of 22 dummy units, so
that the 12 fixed units, the 8 spares, the 4 spares enabled at reset and the other 4 all
share one centroid. The cascode (16 fingers of 1/0.3 um) and the switch quad (four devices of
4 fingers of 2/0.13 um, in one row) sit below the array.

| figure | value | source |
|---|---|---|
| size | 28.5 x 46.87 um | layout |
| area (unary_cell.area_um2) | 1335.8 um2 | `signoff run signoff/unary_cell.toml` in `.ci/run`, commit d7ef4e2 |
| wiring capacitance (unary_cell.wiring_fF) | 143.7 fF | the same run, extraction |
| DRC, kit's KLayout deck | no error | the same run |
| LVS against spice/unary_cell.sp | match, 65 devices and 28 ports, 22 dummies dropped | the same run |
| one cell's 16-unit step into 400 ohm and 2 pF, to half a unit | 0.712 ns tt, 0.974 ns slow, 0.571 ns fast | the same run, extracted, step bench |

![unary cell layout, from build/layout/unary_cell.gds (make picture)](unary_cell.png)

## Logic

The datapath and the scan controller form bectrim_logic, which runs through the kit's stock
OpenROAD flow on sg13g2_stdcell (`make flow`, flow/). The constraints give CLK a 20 ns
period and a 5 % derate. Every cell input must settle before the falling edge, when the
drivers open, and must hold past the drivers' clock delay after the rising edge, when they
close. That delay, 0.155 ns, is the largest of `make driver-clock` (the drivers in the whole
core on transistors at ss and ff, -40 and 105 C), and is reached at ss, 1.08 V, -40 C.

| figure | value |
|---|---|
| cells, of which flip-flops | 1,238, 320 |
| clock gates (sg13g2_lgcp_1) | 2 |
| cell area | 24,861 um2 |
| core area, die area | 47,057 um2, 64,519 um2 |
| violations after detailed routing | 0 |
| worst setup slack, slow and fast Liberty | 7.952 ns, 9.127 ns |
| worst hold slack, slow and fast Liberty | 0.236 ns, 0.097 ns (shift to shadow register) |
| hold slack of cell[3] past the drivers' clock delay, slow and fast | 1.161 ns, 0.427 ns |

From the flow bench of the `signoff run` of `.ci/run` on commit 30f13bc (its build/flow/,
slack.rpt and the final netlist).
The logic bench (`make logic`) runs bectrim_logic around the model on the RTL and on the
synthesised netlist with the kit's cell models: 5,238 checks of shifting, updating, reading
back through SCAN_OUT, every address in test mode, test mode in and out, and codes through
the datapath, with no failure, and no output unknown after reset.

The scan controller idle on the kit's cell SPICE, CLK running and both gates closed, draws
1.6 uW at tt (scan deck of the power bench), 1.1 uW at slow and 20.5 uW at ff and 105 C from
leakage (`make scan-power`, `--at temp=105` for the last).

## Mismatch

`make mismatch` runs linearity, testmode, disturbance and the model bench on ten fixed-seed
dies at tt and at the slow corner, on the extracted unary cells, with the test mode driven
through the scan controller's RTL. Seed n is one die at both corners. The run below was made
on commit 189e8b9, before the model bench was added to the target, so it has no model
figures, and it was not rerun on the current decks, whose dies differ since the static decks
draw no numbers for the drivers (commit e435ab5) and since the unary cell's switch quad was
redrawn (commit d7ef4e2). That commit's drivers were twice their
final width. The static decks of that run held every driver
still, and the CI run of commit 30f13bc repeats seeds 1 and 2 at tt and slow to every printed digit, with
transfer curves within 0.000005 LSB of that run's at every code. No die failed a row. The
disturbance rejection of seed 7 comes within 2.7 dB of its 40 dB limit at the slow corner.
Its two cells differ by 0.29 LSB before trim and still by 0.18 LSB after, so the trim runs
out of reach there. The tables below are written by doc/mismatch.py from that run.

| bench | figure | corner | dies | least | median | greatest | worst die |
|---|---|---|---|---|---|---|---|
| linearity | inl_after_lsb | slow | 10 | 0.0964 | 0.1480 | 0.2273 | seed 4 |
| linearity | inl_drift_lsb | slow | 10 | 0.0134 | 0.0208 | 0.0355 | seed 7 |
| linearity | trim_worst_cell_lsb | slow | 10 | 0.0413 | 0.0985 | 0.1986 | seed 4 |
| linearity | inl_before_lsb | tt | 10 | 0.2166 | 0.3143 | 0.4416 | seed 7 |
| linearity | inl_after_lsb | tt | 10 | 0.0964 | 0.1493 | 0.2263 | seed 4 |
| linearity | inl_drift_lsb | tt | 10 | 0.0119 | 0.0223 | 0.0344 | seed 5 |
| linearity | trim_worst_cell_lsb | tt | 10 | 0.0411 | 0.1004 | 0.1997 | seed 4 |
| testmode | read_error_pct | slow | 10 | 0.0618 | 0.0712 | 0.2774 | seed 1 |
| testmode | read_error_pct | tt | 10 | 0.0203 | 0.0239 | 0.0894 | seed 1 |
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

## Yield

`make yield` (run on commit 30a6c36, whose units and tester are those of the final netlist) draws 1,000 dies (seed 1) from the unit spread measured on 330 sg13_lv_pmos
2/0.7 um instances at tt and 1.2 V: sigma(dI/I) 2.769 % at -40 C, 2.382 % at 27 C and
2.051 % at 105 C, with each unit's error correlated at 0.9995 or more across the three
temperatures. Each die is read with 1 % of a unit of reading noise (an assumption, not a
measurement) and toggle readings 2 % of a unit short, as measured on the transistors at tt,
trimmed by tester/ at 27 C, and its static INL taken at the three temperatures with the
selection unchanged. The dies are static sums of unit currents, without output conductance or
timing.

| temperature | 99 % yield INL before trim | 99 % yield INL after trim | dies over 0.5 LSB before | after |
|---|---|---|---|---|
| -40 C | 0.681 LSB | 0.448 LSB | 167 | 4 |
| 27 C | 0.585 LSB | 0.381 LSB | 68 | 0 |
| 105 C | 0.502 LSB | 0.331 LSB | 11 | 0 |

Four of the 1,000 dies exceed 0.5 LSB after trim at one of the three temperatures, all at
-40 C, where gm/I and with it every residual is highest. The trim lowers the 99 % yield INL
by about a third, 0.6 bit. The technique's paper (Bechthum, Radulov and van Roermund, section
IV) finds the gain growing with the size of the configurable group and shows almost 3 bits
with K = X = 20 for a 6+6-bit DAC. bectrim's unary cells have K = X = 4 against a fixed
group of 12, so about four cells in ten end at the edge of the trim's reach (Mismatch).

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
at the crossing and the cascode drain never flies up. The drivers' switching instants spread
over 31 to 34 ps at the slow corner, more than the 20 ps budget, from the mismatch of their
near-minimum devices.

A unit that is not selected is steered to DUMP through its select pair, so it keeps its
operating point. Fixed units carry the same pair tied on, so every unit sees the same stack.

## Scan register

The scan register holds 156 bits, shifted in on rising CLK edges while SCAN_EN is high:
first tm, then address[4] down to address[0], then sel[149] down to sel[0]. After 156 edges
sel[0] sits next to SCAN_IN and tm next to SCAN_OUT. A rising edge with SCAN_UPDATE high
copies the register into the shadow register, which drives the cells. Both registers are
clocked through the kit's clock gate sg13g2_lgcp_1, so neither toggles while SCAN_EN and
SCAN_UPDATE are low. RST_N loads both with the reset value.

| bits | field | reset |
|---|---|---|
| 155 | tm | 0 |
| 154:150 | address[4:0] | 0 |
| 149:30 | sel of U15 down to U1, 8 bits each (U1 at 37:30) | 0x0F each |
| 29:14 | sel of B3 | 0x00FF |
| 13:6 | sel of B2 | 0x0F |
| 5:2 | sel of B1 | 0x3 |
| 1:0 | sel of B0 | 0x1 |

| address | cell |
|---|---|
| 0 to 3 | B0 to B3 |
| 4 to 18 | U1 to U15 |
| 31 | every cell |

In test mode the addressed cell steers to IOUT_TEST and every other cell parks on DUMP. Any
other address parks every cell. In normal mode no cell is parked or tested.

## Test mode and trim

In test mode every driver holds both data switches off. The tester holds IOUT_TEST at 0.1 V
and sets each state by shifting its 156-bit vector and pulsing SCAN_UPDATE
(`python3 -m tester scan` lists the vectors). At 27 C and 1.2 V it reads:

1. The full array (address 31). The mean unit is that current over 255.
2. B0 and B1 for each of their 2 and 6 subsets.
3. B2, B3 and each unary cell with the reset selection S, then with each selectable unit
   toggled. A unit reads as the cell's current with it enabled less the current without it.

For each cell it keeps the subset C, with the reset number of units enabled, whose estimate
I(S) plus the readings it adds less the readings it drops lies nearest the cell's weight
times the mean unit. It then shifts the selection with tm low and pulses SCAN_UPDATE. The
170 readings and the search are listed in the tester's manual (bectrim tester). The selection
found at 27 C and 1.2 V is kept at every supply and temperature, and must be shifted in again
after every reset.
