# bectrim

bectrim is an 8-bit segmented current-steering DAC, hard IP for the analog output of a
microcontroller on IHP SG13G2. It uses sg13_lv devices only, runs from 1.08 to 1.32 V at
50 MS/s, and takes its clock and a 20 uA reference current from outside. Its INL is trimmed
in production by redundant-unit selection. Every cell is built from identical PMOS unit
sources on one gate bias, and a tester enables the spare units whose mismatch cancels that
of the cell's fixed units. No separately biased calibration DAC exists, so a trimmed cell
keeps the temperature and disturbance response of every other cell (Bechthum, Radulov and
van Roermund, "A temperature and disturbance insensitive calibration method for high speed
digital to analog converters", section III).

```
 CLK ────────────────────────┬────────────────────────────┐
 D[7:0] ─► input register ─► thermometer ── cell[18:0] ──► driver x19
 SCAN_* ─► scan register ── sel, selb[149:0]  tstb, prkb[18:0]  tm
 IREF ──► bias ── vbu, vbc ──► cells B0..B3, U1..U15
          each cell: units ─ select pairs ─ cascode ─ switch quad ─┬─► IOUTP ─ load, 400 ohm rppd
                                                                    ├─► IOUTN ─ load, 400 ohm rppd
                                                                    ├─► IOUT_TEST
                                                                    └─► DUMP
```

The logic (rtl/) holds the input register and thermometer decoder, and a scan controller
whose 156-bit register carries the test-mode bit, the cell address and the 150 select bits.
A real-number SystemVerilog model (model/) with parameters taken from transistor runs gives
the spectrum. The tester procedure (tester/) trims each die through the scan register.

## Results

Each figure is the worst over the corners and mismatch samples that the row names, from the
`signoff run` of `.ci/run` on commit d7ef4e2, on a clean clone on two cores (Run time). The
fifteen unary cells are the extracted layout (capacitance only) in every transistor run; the
bias, binary cells, drivers and load are schematics with estimated wire loads. The corners
are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs resistors) and fast (ff, 1.32 V, 105 C, bcs
resistors). Rows marked project are the project's own.

| row | limit | figure | worst at | source | run |
|---|---|---|---|---|---|
| function_tt | 1.96 to 2.04 uA | 1.980 uA | tt | extracted unary cells | function/tt |
| function | at most 0.5 LSB | 0.019 LSB | slow | extracted unary cells | function/slow |
| headroom | at least 0 mV | 41.1 mV | slow | extracted unary cells | headroom/slow |
| bias_headroom (project) | at least 0 mV at -40, 27 and 105 C | 40.7 mV | slow, 27 C | extracted unary cells | headroom/slow_temp_27 |
| inl_after_trim | at most 0.5 LSB | 0.247 LSB | slow, seed 1 | extracted unary cells | linearity/slow_sample_1 |
| inl_after_trim_stretch | at most 0.25 LSB (stretch) | 0.247 LSB | slow, seed 1 | extracted unary cells | linearity/slow_sample_1 |
| inl_drift | at most 0.15 LSB | 0.029 LSB | slow, seed 1 | extracted unary cells | linearity/slow_sample_1 |
| test_reading | at most 1 % | 0.185 % | slow, seed 2 | extracted unary cells | testmode/slow_sample_2 |
| disturbance | at least 40 dB | 50.1 dB | slow, seed 2 | extracted unary cells | disturbance/slow_sample_2 |
| settling | at most 12 ns | 7.13 ns | slow | extracted unary cells | settling/slow |
| power | at most 1.8 mW | 0.915 mW | tt | extracted unary cells, logic on cell SPICE | power/tt |
| sfdr | at least 56 dBc | 67.61 dBc | slow, seed 1 | model | model/slow_sample_1 |
| sfdr_stretch | at least 60 dBc (stretch) | 67.61 dBc | slow, seed 1 | model | model/slow_sample_1 |
| model_agreement | at most 0.1 LSB | 0.003 LSB | slow, seed 2 | model, extracted unary cells | model/slow_sample_2 |
| driver_skew (project) | at most 20 ps | 35.1 ps, not met | slow, seed 2 | extracted unary cells | model/slow_sample_2 |
| logic_bench | 0 | 0 failures of 5,238 checks | | RTL and synthesised netlist | logic/tt |
| logic_reset | 0 | 0 unknown outputs | | RTL and synthesised netlist | logic/tt |
| flow_route | 0 | 0 | | OpenROAD flow | flow/tt |
| flow_slack_slow | at least 0 ns | 0.236 ns (hold) | slow Liberty | OpenROAD flow | flow/tt |
| flow_slack_fast | at least 0 ns | 0.097 ns (hold) | fast Liberty | OpenROAD flow | flow/tt |
| step (project, unary_cell.toml) | at most 2 ns | 0.974 ns | slow | extracted unary cell | step/slow |
| unary_cell.area_um2 | | 1335.8 um2 | | layout | unary_cell.toml |

driver_skew is the one row not met. It stands in signoff/pending with its best figure after
four recorded attempts (Design failures, Driver mismatch over the skew budget): the drivers'
own mismatch spreads their gate crossings over 34 and 35 ps at the slow corner on CI's two
dies, and twice the width, which brought that to 21.7 ps, moved the unary cell's current at
the rising CLK edge past its step row at the fast corner. The spectrum shows no trace of it:
every corner and sample reads 67.61 to 67.67 dBc, with the largest spur where ideal 8-bit
codes put it (8.46 MHz).

model_agreement reads 0.0006 to 0.0034 LSB, where it read up to 0.070 LSB before the run of
record of commit 6d33a67, because the model's cells carry each trimmed cell's own test-mode
reading at the run's corner, taken in the cell sweep deck (Model). The sums of per-unit
readings that it used before fall 1 to 3 % of a unit short each (design review, case 2), and
that shortfall was most of the old difference. The row still compares the model's equations
(each cell's conductance, the fitted load and capacitance, the thermometer decoding and
steering) with the transistors' own transfer curve, but it no longer tests the sharing of a
cell's current among its units at the corner.

inl_after_trim reads 0.149 to 0.247 LSB. Seed 1 draws dies whose trim leaves a cell 0.17 LSB
off its weight at every corner (trim_worst_cell_lsb 0.167 to 0.172, eight cells at the edge of the
trim's reach), so its INL after trim sits at 0.241 to 0.247 LSB, within the stretch row's
0.25 LSB by 0.003 LSB at the slow corner; seed 2 reads 0.149 to 0.174 LSB. These are other
dies than those of the runs before commit d7ef4e2 (0.126 to 0.157 LSB), since the redrawn
unary cell has other devices and so draws other mismatch numbers.

Other figures of the same run: INL before trim at tt is 0.241 LSB (seed 1) and 0.478 LSB
(seed 2). The gates of U8 cross at 45 mV at the slow corner (68 mV at tt, 118 mV at fast),
and its cascode keeps 99 mV above Vdsat during the full-scale steps there. The power divides
into 0.894 mW from VDDA, 0.019 mW for the datapath and 0.0016 mW for the idle scan
controller. The model's output capacitance fits at 2.25 pF and its loads at 367 to 437 ohm
over the corners. Every linearity and model run's swept cell currents matched their
test-mode readings within 0.20 % of a unit. The planted faults were all caught:
short_shift_resistor by bias_headroom (-52.5 mV), unscaled_binary8_cascode by sfdr (46.6 to
50.5 dBc over its six runs), early_thermometer by logic_bench (4,619 failures), and
swapped_select_lines by the unary cell's LVS. unscaled_binary8_cascode writes binary8's
cascode as binary1's line, m=1 in place of m=8, so one unit-wide cascode pinches B3's eight
enabled units; B3 then delivers far less than its weight, beyond its spares' reach (design
review, case 25).

Dies that CI does not draw, on the redrawn unary cell (`signoff sim --seed 11`, dies 1 and 2
at the slow and fast corners): the model bench found every operating point (design review,
case 36), with SFDR of 66.98 to 67.68 dBc, agreement within 0.0042 LSB and driver skew of
50.8 and 30.8 ps at slow and 14.7 and 12.6 ps at fast. Linearity, testmode and disturbance
met every row: INL after trim 0.065 to 0.226 LSB (die 2 at fast the largest, within the
stretch row's 0.25 LSB), drift at most 0.024 LSB, test readings within 0.130 %, and
disturbance 55.6 to 72.0 dB.

The edge transient of model/slow_sample_1 of this run was read: its steps stay at 18.7 ps or
less inside both fine windows, and U8's gates cross at 37 mV after both edges. At each fine
window's end every cell's old output still carries 1.5 to 2.0 % of its current, which points
to the switches' drain capacitance following the output's RC tail; it was not traced
further. The settling run at slow was read too: IOUTP falls 15.9 mV below its code-0 level
in the first nanosecond of the rising step, does not pass its full-scale level, and
undershoots code 0 by 0.015 LSB after the falling one; at the clock edges U8's gp swings 55
mV below VSSA and gn 19 mV above VDDA.

The fast transfer curves agree with one .dc sweep of the codes within 0.00002 LSB at every
code at the slow corner, seeds 1 and 2 (`make linearity-direct CORNER=slow` on commit
30a6c36 against the slow runs of `make mismatch` on commit 189e8b9, both with the drivers at
twice their final width). `make linearity-direct`, `make mismatch`, `make tolerance` and
`make noise` were not rerun on the current decks or on the redrawn unary cell. The mismatch
spread over ten dies, the trim's reach, the yield, the output noise and the crossed corners
are in the datasheet, each from a run on the cell as it was drawn before commit d7ef4e2.

## Use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, Icarus,
Yosys, KLayout, Magic, Netgen, the IHP kit under PDK_ROOT and `signoff` on the PATH):

| command | does |
|---|---|
| `make function` | the main job: builds the netlists and the unary cell's layout and runs the function bench at tt |
| `make test` | builds everything, runs the logic bench, the Python tests and `signoff run` on every configuration in signoff/, then prints signoff/pending |

`.ci/run` installs what it needs and calls `make test`. Any other bench runs at one corner
with `make BENCH CORNER=slow` (BENCH is headroom, function, settling, power, testmode,
linearity, disturbance or model).

| command | does |
|---|---|
| `make layout` | the unary cell's GDS in build/layout/ |
| `make logic` | the logic bench and reset test on the RTL and on the synthesised netlist |
| `make flow` | the OpenROAD flow of the logic (build/flow/) and its slack and violations |
| `make driver-clock` | the drivers' clock delay on transistors at ss and ff, -40 and 105 C, for the flow's hold constraint |
| `make scan-power CORNER=tt` | the scan controller idle on the kit's cell SPICE |
| `make model CORNER=slow` | the model bench at one corner |
| `make yield` | 1,000 model dies trimmed at -40, 27 and 105 C (build/yield/) |
| `make noise` | output noise at mid-scale from .noise at tt, slow and fast, an estimate |
| `make picture` | doc/unary_cell.png from that GDS |
| `make mismatch` | linearity, testmode, disturbance and model on ten dies at tt and slow, and their spread |
| `make linearity-direct CORNER=slow` | the transfer curves as one .dc sweep of the codes, for comparison |
| `make linearity-compare CORNER=slow` | the fast curves against those of `make linearity-direct` |
| `make tolerance` | testmode and linearity at the slow corner at reltol 1e-7 (finding 8 of the design review) |
| `make plots RUNS=...` | the datasheet's plots from a signoff run's folders (needs matplotlib) |

`signoff` is the project's sign-off tool and is needed to run the benches. Its last line is
the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
the pending list, so bectrim is not signed off while signoff/pending holds a row.

## Run time

Runs of `.ci/run`, each on a clean clone with an empty HOME and ../shared beside it, as
`taskset -c 0,1 bash .ci/run` under `/usr/bin/time`, on an 8-core machine with nothing else
running. The run of record is that of commit d7ef4e2, whose figures this README and the
datasheet give:

| commit | change | result | wall time | CPU-minutes | fault phase | longest run |
|---|---|---|---|---|---|---|
| e435ab5 | static decks without the drivers | green | 1 h 5 min 46 s | 114.4 | 20.1 min | settling, slow, 6.4 min |
| 624bdce | edge transient without its first Newton attempt | green | 1 h 4 min 51 s | 111.6 | 21.1 min | settling, slow, 4.9 min |
| 66d5da2 | patience 2, each bench's time-out unchanged | green, budget missed | 1 h 13 min 47 s | 130.5 | 20.1 min | settling, slow, 7.0 min |
| 955feea | settling, edge transient, headroom and disturbance on KLU | green, budget missed | 1 h 11 min 58 s | 123.5 | 21.3 min | function, slow, 6.4 min |
| d7ef4e2 | unary cell's switch quad in 4 fingers of 2 um | green | 50 min 3 s | 86.7 | 14.1 min | power, 4.4 min |
| 346c9f9 | documents only, the netlists of d7ef4e2 | green | 54 min 37 s | 93.2 | 16.6 min | power, 5.2 min |

Each was green with SIGNOFF OPEN bectrim (driver_skew pending), SIGNOFF PASS unary_cell and
every fault caught. The first three simulate the same netlists and print the same figures;
955feea prints them too, but for settling's (its reference source changed, below) and two of
linearity's at fast, which moved by their last digit. The machine's speed swung by about 30
% over a day: the third run, at a slower hour, took 130.5 CPU-minutes where the first two
took 111.6 and 114.4. The runs of 955feea and d7ef4e2 went one after the other at the same
hour, and the edge transient of model/slow_sample_2 alone on one thread took 80.4 s between
them, 86.6 s earlier that day beside one other run, so their difference is the design's: the
redrawn switch quad took 30 % off the run. The run of 346c9f9, on the same netlists an hour
later, printed every figure the same and took 93.2 CPU-minutes. Commit d7ef4e2 meets both
budgets, 75 minutes on two cores and 120 CPU-minutes, with 28 % to spare on the second, more
than the machine's swing. signoff gives a fault's own run a fixed 60 minutes times patience
(2 since commit 66d5da2); the fault phase, the model fault's six model runs one at a time on
two cores, took 14.1 minutes of it. The commit after 346c9f9 gives the unary cell's
schematic its switches as the 4 fingers of 2 um that are drawn, and adds a comment to the
headroom deck and a test; the whole of CI was not run on it. signoff/unary_cell.toml passes
on it (DRC, LVS, extraction, the step row and its fault), and the extracted cell that the
benches simulate is the same, line for line, as in the run of record.

Minutes of each run, from the birth of its log to its last output, two runs at a time on the
two cores:

| bench | tt | slow | fast | runs | CPU-minutes | 955feea | e435ab5 |
|---|---|---|---|---|---|---|---|
| function | 3.8 | 4.3 | 3.5 | 3 | 11.7 | 17.7 | 11.6 |
| power | 4.4 | | | 1 | 4.4 | 5.6 | 5.1 |
| settling | 2.2 | 2.3 | 2.2 | 3 | 6.8 | 9.6 | 13.8 |
| linearity, seeds 1 and 2 | 2.2, 2.0 | 1.9, 1.9 | 1.8, 2.2 | 6 | 12.0 | 20.1 | 16.3 |
| model, seeds 1 and 2 | 2.4, 3.1 | 3.3, 2.9 | 2.6, 2.5 | 6 | 16.8 | 21.7 | 22.4 |
| testmode, seeds 1 and 2 | 1.3, 1.3 | 1.6, 1.8 | 1.8, 1.5 | 6 | 9.3 | 12.0 | 10.6 |
| disturbance, seeds 1 and 2 | 0.3, 0.2 | 0.2, 0.2 | 0.2, 0.2 | 6 | 1.4 | 2.1 | 2.0 |
| headroom at -40, 27 and 105 C | 0.1 to 0.2 | 0.1 to 0.2 | 0.1 to 0.2 | 12 | 2.0 | 3.0 | 3.0 |
| logic, flow | | | | 2 | 1.5, 3.9 | 1.6, 4.9 | 1.3, 4.3 |
| fault unscaled_binary8_cascode (model), six runs in turn | | | | 6 | 14.1 | 21.3 | 20.0 |

What was cut. The unary cell's switch quad is drawn as four devices of 4 fingers of 2 um, in
place of 16 fingers of 0.5 um (Layout). Magic extracts each finger as a device, so each of the
fifteen extracted cells went from 162 devices to 114, and every transistor run evaluates and
reads about a third fewer devices: the kit's sg13_lv_pmos subcircuit includes its parameter
library, so each instance gets model cards of its own, and reading and expanding the netlist
takes about 3.3 ms an instance (0.82 s for 250 instances, 6.7 s for 2,000). Before that,
settling, the model's edge transient, headroom and disturbance went from the sparse solver
to KLU: settling at the slow corner took 202 s against 413 s alone on one thread, with the
same time points and every figure the same to 0.02 ps (Design failures, KLU without an
operating point), and settling took the compliant reference of the other benches. Linearity
sweeps its 105 C and 27 C cell curves as one sweep with temperature inside. Before those, the
static decks came to hold each cell's switch gates at its driver's levels in place of the
drivers, testmode to sweep both modes in one deck, the model bench to read the die once and
to hold its edge transient's 20 ps step only around the edges, and function and power to drop
their lead-in edges.

Alone on one thread during the design work, beside other simulations on other cores:

| run | before | after |
|---|---|---|
| settling, slow | 413 s, sparse solver | 202 s, KLU |
| settling, tt and fast, KLU | | 207 s, 204 s |
| model edge transient, slow, seed 2 | 102 s, sparse solver | 87 s, KLU |
| headroom, slow, 27 C | 23.3 s, sparse solver | 18.8 s, KLU |
| function, slow | 340 s, cell of 162 devices | 231 s beside seven other runs, cell of 114 |
| model, slow, seeds 1 and 2 | 212 s, 212 s beside three other runs, cell of 162 devices | 152 s, 147 s beside six other runs, cell of 114 |

The model bench takes 2.4 to 3.3 minutes in CI against its aim of 2. In the run of record
its readings took 48 to 61 s, the die deck and the trimmed cell sweeps 31 to 56 s, the edge
transient 58 to 82 s and the Icarus model 2 to 4 s. Nearly all of it is the kit's device
evaluation: in the edge transient at slow, on the cell of 162 devices, 57 of the transient's
63 s went to loading the matrix over 1,526 Newton iterations; a static point takes about 9
of them, and a normal-mode point that toggles one spare about 15. Each of the bench's three
ngspice runs also spends 7 to 10 s reading and expanding the netlist. A nodeset of every
node from a converged solution takes the edge transient's operating point from 211
iterations to 5, but a run has no earlier solution of the drivers' nodes; halfway levels of
the gates between points, tried on the testmode deck, doubled its iterations.

Printed figures that moved by more than their printed resolution. Against the run of commit
e435ab5, commit 955feea moved none but settling's, by at most 0.05 ps and 0.6 uV; two of
linearity's, inl_after_105c_lsb at fast, seed 1, and inl_drift_lsb at fast, seed 2, and on a
die that CI does not draw (seed 11, die 1 at slow) its inl_drift_lsb, moved by their last
digit, from the sweep that carries 105 C to 27 C. Commit d7ef4e2 moved every figure that
mismatch or the unary cell's devices touch, since the redrawn cell has other devices and so
other dies (Results): inl_after_lsb 0.126 to 0.157 LSB before and 0.149 to 0.247 after,
model skew_ps at slow 39.0 and 40.6 ps before and 34.3 and 35.1 after, sfdr_dbc 67.53 to
67.65 dBc before and 67.61 to 67.67 after, disturbance 46.8 dB before and 50.1 after at its
worst, the step row 1.026 ns before and 0.974 after at slow, and the cell's wiring
capacitance 153.2 fF before and 143.7 after.

## Blocks

| block | file | function |
|---|---|---|
| bias | spice/bias.sp | cascode bias from IREF: vbu for the units, vbc for the cascodes from a diode of the cascode's geometry |
| unary_cell | spice/unary_cell.sp, layout/unary_cell.py | 12 fixed and 8 selectable units, select pairs, shared cascode, switch quad; drawn and extracted |
| binary1, 2, 4, 8 | spice/binaryN.sp | 2w selectable units, cascode and quad scaled with weight, dummy gates on gp and gn |
| driver | spice/driver.sp | latched low-crossing driver of one data pair, both switches off in test mode |
| load | spice/load.sp | two 400 ohm rppd resistors to VSSA |
| core | spice/core.sp | bias and 19 cells with a 0 V sense source at each cell output, then 19 drivers, and estimated wire loads outside the cells (made by spice/core.py) |
| array | spice/array.sp | the core without its drivers, each cell's gp and gn a port, for the static benches and headroom (made by spice/core.py) |
| bectrim | spice/bectrim.sp | core and datapath, in that order, with the scan controller's outputs as ports (made by spice/core.py) |
| bectrim_analog | spice/bectrim_analog.sp | the core alone with bectrim's own wiring from the scan controller's outputs, for the noise bench (made by spice/core.py) |
| datapath | rtl/datapath.sv | input register and thermometer decoder, synthesised to sg13g2_stdcell |
| scan_controller | rtl/scan_controller.sv | scan and shadow registers behind two sg13g2_lgcp_1 clock gates, address decoder |
| bectrim_logic | rtl/logic.sv | datapath and scan controller, the design of the OpenROAD flow |
| dac_model | model/dac.sv | real-number model of the DAC |
| tester | tester/ | reading plan, scan vectors, trim search, trim reach and INL arithmetic of the production test |

spice/bectrim.sp leaves the scan controller out because the select, address and mode bits
hold still in every analog run; the clocked decks hold them at the levels the RTL takes at
reset, and the scan controller's own supply current comes from its deck in the power bench.

The unit is sg13_lv_pmos 2/0.7 um. At 2 uA its gm/I is 13.1 /V at 27 C and 15.3 /V at
-40 C, so the kit's mismatch (2.2 mV um threshold, 0.33 % um beta) gives sigma(dI/I) of
2.45 % at 27 C and 2.85 % at -40 C. Each unit is its own instance. A unit's drain goes
through a select pair (1/0.13 um) to its cell's cascode or to DUMP; fixed units carry the
same pair tied on. The cascode is 1/0.3 um and the switches 0.5/0.13 um per enabled unit, so
every device of a binary cell runs at the unary cell's current density.

The bias takes vbc from a diode of the array cascode's own 1/0.3 um geometry at nine times
the array's current density, so the unit's Vsd is the difference of the Vsg of like devices
and follows the unit's Vdsat over process and temperature (40 to 81 mV over it from -40 to
105 C at every corner). The reference and copy branches carry a select switch like the
array's, so the reference unit sees an array unit's Vsd. Two diode-connected unit copies
push 4 uA through a 41 kohm rppd and hold the reference cascode's drain 0.15 to 0.19 V below
vbu, which keeps that cascode saturated at ff, 1.32 V and 105 C. The bias draws 57 uA at tt.

## Layout

The unary cell is drawn by layout/unary_cell.py with the kit's PCells and straight wires of
its own (`make layout` writes build/layout/unary_cell.gds). Each unit shares a 2.70 x 6.40
um tile with its select pair. The 20 tiles form a 4 x 5 array inside a ring of 22 dummy
units whose drain, gate, source and bulk are VDDA. Rows run from the bottom and F is a fixed
unit, Sk spare k:

| row | columns 1 to 5 |
|---|---|
| 4 | F S5 F S1 F |
| 3 | S7 F F F S3 |
| 2 | S2 F F F S6 |
| 1 | F S0 F S4 F |

The fixed units, the spares, spares 0 to 3 (enabled at reset) and spares 4 to 7 all have
their centroid at the array's centre. Below the array sit the cascode, 16 fingers of 1 um,
the geometry of the bias's vbc diode, and the switch quad in one row, each switch 4 fingers
of 2 um. Magic extracts each finger as a device of its own, so the extracted cell holds 114
devices, 22 of them the dummies; with each switch in 16 fingers of 0.5 um it held 162. The
schematic gives each switch as the 4 fingers of 2 um that are drawn: at 32 uA a 2 um finger
needs up to 13 mV less Vsg (ss, -40 C) and 3 to 6 mV less Vdsat than a 0.5 um one, from ss
at -40 C to ff at 105 C. The headroom bench still takes the switch's Vdsat from B3, whose
switches keep 0.5 um fingers, so U8's switch margin reads that much low. Metal2 runs along
the rows, Metal3 trunks down the sides, and one n-well with 14 taps of 1 um covers the cell.
Every port is labelled, and so are the probed nets drain1, cascode_source and cascode_drain.
The cell is 28.5 x 46.87 um. Its DRC, LVS and extraction (capacitance only) run in
signoff/unary_cell.toml, and every bench of signoff/bectrim.toml simulates the extracted
cell; bias, binary cells, drivers and load stay schematics.

![unary cell, drawn by make picture from build/layout/unary_cell.gds](doc/unary_cell.png)

## Ports

| port | direction | description |
|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V, analog |
| VDDD, VSSD | supply | same range, logic |
| IREF | input | 20 uA drawn out of the pin, which sits 0.33 V (slow corner) to 0.77 V (fast corner) above VSSA, 0.54 V at tt |
| CLK | input | 50 MHz sample clock, drivers transparent while low |
| D[7:0] | input | straight binary code, taken on the rising CLK edge |
| RST_N | input | asynchronous reset of the input, scan and shadow registers, active low |
| SCAN_EN | input | shifts the scan register on each rising CLK edge while high |
| SCAN_IN | input | serial data into the scan register |
| SCAN_UPDATE | input | loads the shadow register on the rising CLK edge while high |
| SCAN_OUT | output | end of the scan register (bit 155) |
| IOUTP, IOUTN | output | to the on-chip loads, 0 to 0.2 V |
| IOUT_TEST | output | test current, held at 0.1 V by the tester |
| DUMP | output | disabled units and parked cells, tied to VSSA outside |

SCAN_EN, SCAN_IN and SCAN_UPDATE change on the falling CLK edge. The inputs must hold the
selection still while the DAC runs, and the register draws no clock power then.

## Scan register

The scan register is 156 bits long. The tester shifts the test-mode bit first, then
address[4] down to address[0], then sel[149] down to sel[0], one bit on each rising CLK edge
while SCAN_EN is high, so that sel[0] sits next to SCAN_IN and tm next to SCAN_OUT after 156
edges. A rising edge with SCAN_UPDATE high copies the register into the shadow register,
which drives the core. Shift and shadow registers each have their own clock through the
kit's clock gate sg13g2_lgcp_1, enabled by SCAN_EN and by SCAN_UPDATE, so no flip-flop of
the scan controller toggles while the DAC runs. RST_N loads both registers with the reset
value.

| bits | field | reset |
|---|---|---|
| 155 | tm, test mode | 0 |
| 154:150 | address[4:0] | 0 |
| 149:30 | sel of U15 down to U1, 8 bits each (U1 at 37:30) | 0x0F each |
| 29:14 | sel of B3 | 0x00FF |
| 13:6 | sel of B2 | 0x0F |
| 5:2 | sel of B1 | 0x3 |
| 1:0 | sel of B0 | 0x1 |

selb is the inverse of sel. In normal mode every tstb and prkb is high. In test mode the
addressed cell (0 to 3 for B0 to B3, 4 to 18 for U1 to U15, 31 for every cell) has tstb low
and every other cell has prkb low; any other address parks every cell. Bits within a cell's
group follow the tester's manual (bectrim tester, Cells).

The static benches take each state as the tester writes it, shift it through the RTL in
Icarus (benches/scan_levels.py, rtl/scan_levels_tb.sv) and drive the array with the
levels the shadow register then holds, and each cell's gp and gn with the levels that its
driver holds while CLK is low: gp low and gn high for a code bit of 1 in normal mode, the
reverse for 0, both high in test mode. The drivers are the last devices of the core, so the
array draws the same mismatch numbers as the core for every other device; the model's edge
transient adds them to the static decks' netlist after the load, and the clocked decks
simulate them in the core. Held by sources, the gates took a quarter off a reading deck's time
(slow, seed 1: 66.7 s with the drivers, 49.9 s without, on one thread). A swap of the tst and prk buses in the wiring, or a
scan order read differently by the tester and the RTL, fails the test_reading row (design
review, case 9).

## Model

model/dac.sv is a real-number DAC of 330 unit currents. A cell at output voltage V carries

    I_k(V) = F_k + sum of u_j over its enabled units + g_k (0.1 V - V)

where F_k is the fixed group's measured sum (each of its 12 units F_k/12) and g_k its output
conductance. Each driver is transparent while CLK is low and steers its cell after its own
delay toward IOUTP or IOUTN. Each output is one node of 400 ohm (as fitted) and its
capacitance, C dV/dt = sum of the currents steered there - V/R, solved exactly between
events, and at a switching instant each output steps by the cell's measured edge charge over
C. In test mode IOUT_TEST carries the addressed cells' current at 0.1 V. With no parameter
file it is an ideal DAC of 2 uA units, which the logic bench uses.

The model bench (benches/model.py) takes every parameter from simulations of one die at the
run's corner and sample, all written by the static decks' own code so that they share one top
and instance order:

| parameter | from |
|---|---|
| selection | the tester's trim of the 170 readings at 27 C and 1.2 V |
| u_j, F_k | the trim's readings shared out to units and fixed groups, each cell's scaled by one ratio to its own test-mode reading with the trimmed selection at the run's supply and temperature, taken in the cell sweep deck |
| g_k, R | straight-line fits of the cell sweeps from 0 to 0.22 V |
| transistors' INL | the fast transfer curve of the same sweeps |
| delay, edge charge, C | a 10.5 ns transient of the drivers and cells through both full-scale edges |

It then runs the model in Icarus. `sfdr_dbc` comes from IOUTP - IOUTN over 4096 updates of a
full-scale sine of 401 cycles (4.895 MHz) at 50 MS/s, 16 points an update, each point the
average over its interval, with spurs searched up to 25 MHz. `inl_agreement_lsb` is the
largest difference between the model's INL (the last sixteenth of each code's update of a
ramp) and the transistors' at any code. `skew_ps` is the spread of the 19 drivers' gate
crossings (gp = gn) after the falling CLK edge, worse of the two full-scale edges, and
`current_skew_ps` the spread of the cell currents' mid points.

## Benches

| bench | kind | prints |
|---|---|---|
| headroom | deck | `margin_mv`, least Vds - Vdsat of unit, cascode and data switch of U8 at code 255 (Vdsat from B3); the margin of every bias device, `bias_margin_mv` and `least_margin_mv` |
| function | clocked deck | `code_error_lsb` over a sequence with every carry, `unit_ua` from full scale |
| settling | clocked deck | `time_ns` from the falling CLK edge to the last entry into 0.5 LSB, `crossing_v`, `cascode_margin_mv`, `tail_lsb` 19 ns after the edge |
| power | command | `total_mw` = `dac_mw` + `scan_mw`: the DAC deck over one cycle of a full-scale sine in four updates (12.5 MHz) with the datapath on transistors (`vdda_mw`, `datapath_mw`), then the scan controller idle on its own deck |
| testmode | command | `read_error_pct`, worst spare's test-mode reading against its normal-mode contribution |
| linearity | command | `inl_after_lsb` (worst of -40, 27 and 105 C), `inl_drift_lsb`, `inl_before_lsb` (tt only), `binary_sawtooth_lsb`, `trim_edge_cells`, the two guard figures |
| step | deck, unary_cell.toml | `time_ns`, one unary cell through its driver into 400 ohm and 2 pF, from the clock edge to within half a unit |
| disturbance | command | `rejection_db`, two trimmed unary cells, 10 fF from a source onto vbu, 1 kHz to 100 MHz |
| model | command | `sfdr_dbc`, `inl_agreement_lsb`, `skew_ps` and the model's parameters (Model) |
| logic | command, no corners | `failures` of the logic bench around the model, on the RTL and on the synthesised netlist, and `reset_unknowns` |
| flow | command, no corners | `route_violations`, `slack_slow_ns`, `slack_fast_ns` from the OpenROAD flow (flow/run.sh) |
| noise | deck, make noise | differential output noise at code 128 from .noise, to 25 MHz and to 1 GHz |

Static benches (headroom, testmode, linearity, disturbance, noise) hold CLK low and run at
reltol 1e-6. Headroom, testmode and linearity drive the array's switch gates at the levels
that each driver holds (Scan register); noise drives the core's cell inputs, so that the
drivers' noise stays in. Currents are read by 0 V sources between core
and load. Clocked benches run the datapath as its synthesised netlist on the kit's cell
SPICE, from a 50 ohm clock with 0.2 ns edges, at reltol 1e-4 with method gear, with 2 pF on
the reference pin. The clock starts low, so that the operating point holds code 0 through
open drivers, with reset released and the first code set at the start; later codes change
with a falling clock edge, 10 ns ahead of the rising edge that registers them. Function and
power run on KLU with a pivot threshold of 0.1, function at chgtol 1e-13 and trtol 14, since
each code is read settled. Settling runs on KLU at the same threshold and chgtol 1e-13, and holds its
step near 50 ps only from 0.6 ns before each judged clock edge until its tail is read,
through two 10 fF capacitors on a 2 GHz sine and cosine that connect to nothing else;
elsewhere its step may grow to 2 ns.

The benches' IREF source has a compliance, as a real reference has: 20 uA times tanh of the
pin voltage over 50 mV, within 4 ppm of 20 uA from the pin's 0.33 V up. Noise keeps an ideal
source, as the input of its .noise analysis. Settling kept one while it ran on the sparse
solver, which found no operating point with the compliant source (Design failures, Compliant
reference without an operating point); on KLU it finds one, and every figure of settling
read the same to 0.1 ps and 1 uV at all three corners with either source.

The static decks of one command bench that hold the outputs alike run as one ngspice
session on KLU, one sweep a deck, so that the kit's models and the netlist are read once.
Where a point moves a cell onto or off IOUT_TEST or DUMP, the sweep passes through two staged
points first: the cell's unit selects move, then its path gates go half way, so that Newton
never sees a cell leave one path while it takes another. A move between IOUTP and IOUTN, a
flip of a cell's gates, is not staged. The staged points are not read. Every deck has one supply and
sets its own temperature and VDDA before its own sweep, whose first point is an operating
point of its own, and writes `v(index)` beside its currents; a file whose indices are not its
deck's own stops the run.

The linearity bench trims every die from 170 test-mode readings at 27 C and 1.2 V and keeps
the selection at the corner's supply and at -40, 27 and 105 C. In DC the cells meet only at
IOUTP, IOUTN and the bias nodes, whose gate current is the same at every code, so each curve
comes from one deck that sweeps IOUTP from 0 to 0.25 V in 10 mV steps with every cell steered
to IOUTP, then with every cell steered to IOUTN (IOUTN held at full scale less IOUTP), and
reads each cell's sense source and the load's. benches/transfer.py then solves every code
where the summed cell currents, the off switches' leakage included, meet the load's own I-V.
Each sweep runs with every cell steered away first, rising, then steered to IOUTP, falling,
so the gates flip once, at one held voltage. Mismatch is drawn per instance in netlist order, so every
deck of a run is written from one core in one order. Each run stops unless every cell's
swept current at 0.1 V lies within 1 % of a unit of its test-mode reading in the same deck,
and a deck of the same make repeats the trim's own readings to within 1 % of a unit, which
shows that the sweeps ran on the die that was trimmed. `make linearity-direct` draws the
curves as the first cut did, as one .dc sweep of the codes, and `make linearity-compare`
sets the two against each other. Static sweeps add `rshunt=3e12`, 0.4 pA at most on any
node. A static run stops if ngspice falls back to a transient operating point.

## Files

| folder | holds |
|---|---|
| spice/ | one block a file |
| layout/ | the KLayout script of the unary cell and its picture |
| benches/ | decks and command benches, and the configuration of the crossed corners |
| rtl/ | datapath and scan controller, their Icarus benches and the Yosys script |
| model/ | the real-number DAC and the yield study |
| flow/ | the OpenROAD configuration, constraints, script and report reader |
| tester/ | the tester's procedure |
| signoff/ | configurations, the locked limits, pending |
| tests/ | Python tests, cases and planted faults |
| doc/ | datasheet, crossed corners, design review, failure notes, plots |
