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
`signoff run` of `.ci/run` on commit 0910ec1, run on a clean clone on two cores (Run time). The fifteen unary cells
are the extracted layout (capacitance only) in every transistor run; the bias, binary cells,
drivers and load are schematics with estimated wire loads. The corners are tt (1.2 V, 27 C),
slow (ss, 1.08 V, -40 C, wcs resistors) and fast (ff, 1.32 V, 105 C, bcs resistors). Rows
marked project are the project's own.

| row | limit | figure | worst at | source | run |
|---|---|---|---|---|---|
| function_tt | 1.96 to 2.04 uA | 1.980 uA | tt | extracted unary cells | function/tt |
| function | at most 0.5 LSB | 0.017 LSB | slow | extracted unary cells | function/slow |
| headroom | at least 0 mV | 40.7 mV | slow | extracted unary cells | headroom/slow |
| bias_headroom (project) | at least 0 mV at -40, 27 and 105 C | 40.4 mV | slow, 27 C | extracted unary cells | headroom/slow_temp_27 |
| inl_after_trim | at most 0.5 LSB | 0.173 LSB | tt, seed 1 | extracted unary cells | linearity/tt_sample_1 |
| inl_after_trim_stretch | at most 0.25 LSB (stretch) | 0.173 LSB | tt, seed 1 | extracted unary cells | linearity/tt_sample_1 |
| inl_drift | at most 0.15 LSB | 0.025 LSB | tt, seed 2 | extracted unary cells | linearity/tt_sample_2 |
| test_reading | at most 1 % | 0.277 % | slow, seed 1 | extracted unary cells | testmode/slow_sample_1 |
| disturbance | at least 40 dB | 46.8 dB | slow, seed 2 | extracted unary cells | disturbance/slow_sample_2 |
| settling | at most 12 ns | 7.16 ns | slow | extracted unary cells | settling/slow |
| power | at most 1.8 mW | 0.915 mW | tt | extracted unary cells, logic on cell SPICE | power/tt |
| sfdr | at least 56 dBc | 67.7 dBc | tt, seed 2 | model | model/tt_sample_2 |
| sfdr_stretch | at least 60 dBc (stretch) | 67.7 dBc | tt, seed 2 | model | model/tt_sample_2 |
| model_agreement | at most 0.1 LSB | 0.070 LSB | slow, seed 2 | model, extracted unary cells | model/slow_sample_2 |
| driver_skew (project) | at most 20 ps | 33.7 ps, not met | slow, seed 2 | extracted unary cells | model/slow_sample_2 |
| logic_bench | 0 | 0 failures of 5,238 checks | | RTL and synthesised netlist | logic/tt |
| logic_reset | 0 | 0 unknown outputs | | RTL and synthesised netlist | logic/tt |
| flow_route | 0 | 0 | | OpenROAD flow | flow/tt |
| flow_slack_slow | at least 0 ns | 0.236 ns (hold) | slow Liberty | OpenROAD flow | flow/tt |
| flow_slack_fast | at least 0 ns | 0.097 ns (hold) | fast Liberty | OpenROAD flow | flow/tt |
| step (project, unary_cell.toml) | at most 2 ns | 1.026 ns | slow | extracted unary cell | step/slow |
| unary_cell.area_um2 | | 1335.8 um2 | | layout | unary_cell.toml |

driver_skew is the one row not met. It stands in signoff/pending with its best figure after
four recorded attempts (doc/failures.md, Driver mismatch over the skew budget): the drivers'
own mismatch spreads their gate crossings over 31 to 34 ps at the slow corner, and twice the
width, which brought that to 21.7 ps, moved the unary cell's current at the rising CLK edge
past its step row at the fast corner. The spectrum shows no trace of it: every corner and
sample reads 67.7 dBc, with the largest spur where ideal 8-bit codes put it.

Other figures of the same run: INL before trim at tt is 0.286 LSB (seed 1) and 0.319 LSB
(seed 2). The gates of U8 cross at 42 mV at the slow corner (70 mV at tt, 113 mV at fast),
and its cascode keeps 86 mV above Vdsat during the full-scale steps there. The power divides
into 0.893 mW from VDDA, 0.021 mW for the datapath and 0.0016 mW for the idle scan
controller. The model's output capacitance fits at 2.25 pF and its loads at 366 to 439 ohm
over the corners. Every linearity and model run's swept cell currents matched their
test-mode readings within 0.20 % of a unit. The planted faults were all caught:
short_shift_resistor by bias_headroom (-52.5 mV), unscaled_binary8_cascode by sfdr (46.1 to 50.5 dBc over its six runs),
early_thermometer by logic_bench (4,619 failures), and swapped_select_lines by the unary
cell's LVS. unscaled_binary8_cascode writes binary8's cascode as binary1's line, m=1 in place
of m=8, so one unit-wide cascode pinches B3's eight enabled units; B3 then delivers 24 to 37 %
less than its weight, beyond its spares' reach (design review, case 25).

The fast transfer curves agree with one .dc sweep of the codes within 0.00002 LSB at every
code at the slow corner, seeds 1 and 2 (`make linearity-direct CORNER=slow` on commit
30a6c36 against the slow runs of `make mismatch` on commit 189e8b9, both with the drivers at
twice their final width). This run's curves match those of the static decks before their
sessions, KLU and staged path changes (commit 4025436, `signoff sim` of linearity at each
corner, seeds 1 and 2) within 0.000014 LSB at every code. `make linearity-direct`, `make
mismatch` and `make tolerance` were not rerun on the new decks. The mismatch spread over ten dies, the
trim's reach, the yield, the output noise and the crossed corners are in the datasheet.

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
| `make mismatch` | linearity, testmode and disturbance on ten dies at tt and slow, and their spread (27 minutes on 8 cores) |
| `make linearity-direct CORNER=slow` | the transfer curves as one .dc sweep of the codes, for comparison |
| `make linearity-compare CORNER=slow` | the fast curves against those of `make linearity-direct` |
| `make tolerance` | testmode and linearity at the slow corner at reltol 1e-7 (finding 8 of the design review) |
| `make plots RUNS=...` | the datasheet's plots from a signoff run's folders (needs matplotlib) |

`signoff` is the project's sign-off tool and is needed to run the benches. Its last line is
the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
the pending list, so bectrim is not signed off while signoff/pending holds a row.

## Run time

The run of record is `.ci/run` on a clean clone of commit 0910ec1 with an empty HOME and
../shared beside it, as `taskset -c 0,1 bash .ci/run` under `/usr/bin/time` on an 8-core
machine whose other cores ran other simulations: green (SIGNOFF OPEN bectrim with
driver_skew pending, SIGNOFF PASS unary_cell, every fault caught) in 84 min 45 s of wall
time and 148 CPU-minutes. That misses both budgets, 75 minutes on two cores and 120
CPU-minutes, and three runs exceed the 7-minute cap. The bectrim rows took 59 min 12 s and
its faults 25 min 21 s, almost all of it the six model runs of unscaled_binary8_cascode, which
signoff runs one at a time while the other core waits.

Minutes of each run in that run, from the birth of its log to its last output, two runs at a
time on the two cores (so each about alone on one thread):

| bench | tt | slow | fast | runs | CPU-minutes |
|---|---|---|---|---|---|
| function | 7.5 | 8.2 | 7.1 | 3 | 22.8 |
| power | 8.5 | | | 1 | 8.5 |
| settling | 3.9 | 6.5 | 4.3 | 3 | 14.6 |
| linearity, seeds 1 and 2 | 3.4, 4.0 | 3.4, 3.4 | 3.4, 3.7 | 6 | 21.3 |
| model, seeds 1 and 2 | 4.0, 3.7 | 5.6, 5.7 | 5.1, 5.2 | 6 | 29.2 |
| testmode, seeds 1 and 2 | 1.8, 1.9 | 2.1, 2.0 | 2.2, 2.1 | 6 | 12.0 |
| disturbance, seeds 1 and 2 | 0.3, 0.3 | 0.2, 0.3 | 0.2, 0.2 | 6 | 1.5 |
| headroom at -40, 27 and 105 C | 0.3 to 0.4 | 0.3 to 0.4 | 0.3 to 0.4 | 12 | 4.5 |
| logic, flow | | | | 2 | 1.1, 2.9 |
| fault unscaled_binary8_cascode (model) | 3.4, 3.8 | 5.3, 4.7 | 3.9, 4.3 | 6 | 25.4 |
| faults short_shift_resistor, early_thermometer | | | | 10 | 4.1 |
| unary_cell.toml: step, DRC, LVS, extraction | 0.2 | 0.2 | 0.3 | 3 | under 2 |

Before, at tt and slow on one thread beside other simulations on the same machine (commit
4025436, `signoff sim` with `-j 1`): function 8.5 and 13.8 minutes of CPU, settling 5.5 and
8.7, power 9.3, linearity about 7 and 4.8 a run, model about 6 and 6.3 a run, testmode about
3.9 and 2.4 a run. The review's busy CI run of that commit took 347 CPU-minutes.

What was cut: the static decks of one command bench share one ngspice session on KLU with
staged path changes (Benches), which took linearity from about 4.8 to 3.4 minutes a run and
testmode from 2.4 to 2.0 at the slow corner; the model bench's two reading passes are one
sweep; function and power run on KLU and lose their idle updates before the first code
(function at slow 13.8 to 8.2 minutes); settling holds a fine step only around its judged
edges. The model bench takes 3.7 to 5.7 minutes against its aim of 2: at the slow corner,
seed 1, its two reading passes took 119 s, the die deck and the trimmed cell sweeps 44 s,
the 10.5 ns edge transient 91 s and the Icarus model 22 s (the static decks' own timing of
that run beside other simulations). The readings are 340 test-mode points at about 10
Newton iterations each, each iteration 19 to 24 ms, mostly the evaluation of about 3,300
devices; the edge transient is 605 time points at a 20 ps maximum step, which already moves
delay_ps by 1.25 ps against a 5 ps step, so it was kept. Those two parts alone pass 2
minutes.

Printed figures that moved by more than their printed resolution, before (commit 4025436,
`signoff sim` at each corner, seeds 1 and 2) and after (this run):

| figure | before | after | reason |
|---|---|---|---|
| test_reading, read_error_pct | 0.27736, 0.07274 % (slow); 0.08943, 0.02259 (tt); 0.04673, 0.01456 (fast) | 0.27731, 0.07279; 0.08947, 0.02253; 0.04668, 0.01471 | static solver path (KLU, staged points); 1e-12 A at reltol 1e-6 |
| inl_agreement_lsb, tt seed 2 | 0.03781 | 0.03782 | same |
| inl_drift_lsb, tt seed 2 | 0.02502 | 0.02501 | same |
| inl_before_lsb, tt seed 1 | 0.28622 | 0.28623 | same |
| conductance_ns_per_unit | 0.7327 (tt s2), 1.8756, 1.9681 (slow), 0.3968, 0.4043 (fast) | 0.7326, 1.8758, 1.9682, 0.3967, 0.4042 | same |
| function, code_error_lsb | 0.014696 (tt), 0.017363 (slow) | 0.014544, 0.017210 | KLU and the codes' new timing; each code is still read 1 ns before the falling edge that ends its update |
| settling, crossing_v | 67.57 mV (tt), 115 mV (fast, commit 30f13bc) | 69.73, 112.87 mV | the crossing is interpolated between time points, which the step guard places otherwise; at slow 41.58 to 41.56 mV |
| settling, tail_lsb at tt | 0.00366 | 0.00379 | same |
| power, total_mw | 0.91482 | 0.91490 | KLU, 2 ns maximum step, reset and codes with the falling edge; datapath 0.02046 to 0.02055 mW |

Every other printed figure of linearity, testmode, disturbance and model is the same to its
last digit, and every transfer curve moved by at most 0.000014 LSB.

## Blocks

| block | file | function |
|---|---|---|
| bias | spice/bias.sp | cascode bias from IREF: vbu for the units, vbc for the cascodes from a diode of the cascode's geometry |
| unary_cell | spice/unary_cell.sp, layout/unary_cell.py | 12 fixed and 8 selectable units, select pairs, shared cascode, switch quad; drawn and extracted |
| binary1, 2, 4, 8 | spice/binaryN.sp | 2w selectable units, cascode and quad scaled with weight, dummy gates on gp and gn |
| driver | spice/driver.sp | latched low-crossing driver of one data pair, both switches off in test mode |
| load | spice/load.sp | two 400 ohm rppd resistors to VSSA |
| core | spice/core.sp | bias, 19 drivers and 19 cells with a 0 V sense source at each cell output and estimated wire loads outside the cells (made by spice/core.py) |
| bectrim | spice/bectrim.sp | core and datapath, in that order, with the scan controller's outputs as ports (made by spice/core.py) |
| bectrim_analog | spice/bectrim_analog.sp | the core alone with bectrim's own wiring from the scan controller's outputs, for the static benches (made by spice/core.py) |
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
their centroid at the array's centre. The cascode is 16 fingers of 1 um and each switch 16
fingers of 0.5 um below the array. Metal2 runs along the rows, Metal3 trunks down the sides,
and one n-well with 14 taps of 1 um covers the cell. Every port is labelled, and so are the
probed nets drain1, cascode_source and cascode_drain. The cell is 28.5 x 46.87 um. Its
DRC, LVS and extraction (capacitance only) run in signoff/unary_cell.toml, and every bench
of signoff/bectrim.toml simulates the extracted cell; bias, binary cells, drivers and load
stay schematics.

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
Icarus (benches/scan_levels.py, rtl/scan_levels_tb.sv) and drive bectrim_analog with the
levels the shadow register then holds. A swap of the tst and prk buses in the wiring, or a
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
| u_j, F_k | the same 170 readings again at the run's supply and temperature |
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
| power | command | `total_mw` = `dac_mw` + `scan_mw`: the DAC deck over 16 updates of a full-scale sine of three cycles with the datapath on transistors (`vdda_mw`, `datapath_mw`), then the scan controller idle on its own deck |
| testmode | command | `read_error_pct`, worst spare's test-mode reading against its normal-mode contribution |
| linearity | command | `inl_after_lsb` (worst of -40, 27 and 105 C), `inl_drift_lsb`, `inl_before_lsb` (tt only), `binary_sawtooth_lsb`, `trim_edge_cells`, the two guard figures |
| step | deck, unary_cell.toml | `time_ns`, one unary cell through its driver into 400 ohm and 2 pF, from the clock edge to within half a unit |
| disturbance | command | `rejection_db`, two trimmed unary cells, 10 fF from a source onto vbu, 1 kHz to 100 MHz |
| model | command | `sfdr_dbc`, `inl_agreement_lsb`, `skew_ps` and the model's parameters (Model) |
| logic | command, no corners | `failures` of the logic bench around the model, on the RTL and on the synthesised netlist, and `reset_unknowns` |
| flow | command, no corners | `route_violations`, `slack_slow_ns`, `slack_fast_ns` from the OpenROAD flow (flow/run.sh) |
| noise | deck, make noise | differential output noise at code 128 from .noise, to 25 MHz and to 1 GHz |

Static benches (headroom, testmode, linearity, disturbance, noise) hold CLK low, drive the
core's cell inputs directly and run at reltol 1e-6. Currents are read by 0 V sources between core
and load. Clocked benches run the datapath as its synthesised netlist on the kit's cell
SPICE, from a 50 ohm clock with 0.2 ns edges, at reltol 1e-4 with method gear, with 2 pF on
the reference pin. Function and power run on KLU with a pivot threshold of 0.1, and change
reset and code with a falling clock edge, 10 ns ahead of the rising edge that registers
them. Settling stays on the sparse solver and holds its step near 50 ps only from 0.6 ns
before each judged clock edge until its tail is read, through two 1 fF capacitors on a 2 GHz
sine and cosine that connect to nothing else; elsewhere its step may grow to 2 ns.

The static decks of one command bench that hold the outputs alike run as one ngspice
session on KLU, one sweep a deck, so that the kit's models and the netlist are read once.
Where a point moves a cell from one path to another (IOUTP or IOUTN, IOUT_TEST, DUMP), the
sweep passes through two staged points first: the cell's unit selects move, then its path
gates go half way, so that Newton never sees a cell leave one path while it takes another.
The staged points are not read. The model bench takes its two reading passes in one sweep,
the second pass at the run's supply and temperature, with every input level a fraction of
VDDA.

The linearity bench trims every die from 170 test-mode readings at 27 C and 1.2 V and keeps
the selection at the corner's supply and at -40, 27 and 105 C. In DC the cells meet only at
IOUTP, IOUTN and the bias nodes, whose gate current is the same at every code, so each curve
comes from one deck that sweeps IOUTP from 0 to 0.25 V in 10 mV steps with every cell steered
to IOUTP, then with every cell steered to IOUTN (IOUTN held at full scale less IOUTP), and
reads each cell's sense source and the load's. benches/transfer.py then solves every code
where the summed cell currents, the off switches' leakage included, meet the load's own I-V.
Each sweep runs with every cell steered away first, rising, then steered to IOUTP, falling,
so the drivers flip once, at one held voltage. Mismatch is drawn per instance in netlist order, so every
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
