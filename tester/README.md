# bectrim tester

The tester trims each die by choosing, for every cell, which of its selectable units are
enabled. It takes 170 test-mode readings of the IOUT_TEST pad at 27 C and 1.2 V, estimates
the current of every candidate subset from them, and keeps the subset nearest the cell's
weight in mean units. The result is the 150-bit vector sel[149:0].

## Cells

| address | cell | weight | units | fixed | selectable | enabled | sel bits |
|---|---|---|---|---|---|---|---|
| 0 | B0 | 1 | 2 | 0 | 2 | 1 | 0..1 |
| 1 | B1 | 2 | 4 | 0 | 4 | 2 | 2..5 |
| 2 | B2 | 4 | 8 | 0 | 8 | 4 | 6..13 |
| 3 | B3 | 8 | 16 | 0 | 16 | 8 | 14..29 |
| 3+k | Uk, k = 1..15 | 16 | 20 | 12 | 8 | 4 | 30+8(k-1) .. 37+8(k-1) |
| 31 | every cell | 255 | | | | | |

A unit is named by its cell and its index in the cell's selectable group, so unit `U7:3` is
sel[81]. The default selection S enables the lower half of every group.

## Readings

`reading_plan()` lists the readings in measuring order. Each has a name, an address and a
selection, a tuple of 150 bits where `selection[i]` is sel[i].

| names | address | selection | count |
|---|---|---|---|
| `full` | 31 | S | 1 |
| `B0:{0}`, `B0:{1}` | 0 | B0 set to the subset, the rest S | 2 |
| `B1:{0+1}` .. `B1:{2+3}` | 1 | B1 set to the subset, the rest S | 6 |
| `B2:S`, `B3:S`, `U1:S` .. `U15:S` | cell | S | 17 |
| `B2:toggle0` .. `U15:toggle7` | cell | S with that one unit flipped | 144 |

Subsets list their unit indices joined by `+`, so names carry no comma. The B0 and B1
subsets come in `itertools.combinations` order.

## Trim

The mean unit is `full` / 255. A toggled unit reads as the cell current with it enabled less
the current without it: `S - toggle` for a unit in S, `toggle - S` for one outside.

| cell | estimate of I(C) | target |
|---|---|---|
| B0, B1 | the direct reading of C | weight x mean unit |
| B2, B3 | I(S) + readings of units C adds - readings of units C drops | weight x mean unit |
| U1..U15 | as B2, the 12 fixed units being inside I(S) | 16 x mean unit |

I(S) stays the base because a toggle reading falls 1 to 3% short of its unit: enabling a
unit lifts the cascode source and the others lose current. A plain sum of w readings would
leave a cell w times that short.

The search tries every subset with the default number enabled (12,870 for B3) in
`itertools.combinations` order and keeps the first of equal deviations; deviations within
1e-9 of a mean unit count as equal. The default subset comes first, so it wins any tie it
is part of.

## Reach

A unary cell's 12 fixed units read as I(S) less the readings of the four spares that S
enables. The cell's estimate then spans from the fixed group plus its four weakest spares to
the fixed group plus its four strongest. `low_lsb` and `high_lsb` are the two ends against
the cell's target, and the fixed group's error is taken against 12 mean units. A cell whose
target lies outside that span sits at the edge of the trim (`at_edge`), and its residual after
trim is the nearer end of the span. Each reading falls short of its unit by the loading of
the cascode source, which moves the fixed group and the spares' sums in opposite directions,
so the reach is taken about the middle of the span: `offset_lsb` is the cell's estimate there,
and `half_span_lsb` the largest offset that a choice of spares can correct.

## Scan vectors

The tester sets each state through the scan register: 156 bits shifted in, one a rising CLK edge
while SCAN_EN is high, then loaded into the shadow register by SCAN_UPDATE. A vector is a string of
156 characters in shifting order:

| characters | bits |
|---|---|
| 1 | test mode |
| 2 to 6 | address[4] down to address[0] |
| 7 to 156 | sel[149] down to sel[0] |

After 156 edges sel[0] sits next to SCAN_IN and the test-mode bit next to SCAN_OUT. A reading of
the plan is a test-mode vector at its address and selection; the trimmed die runs on the normal-mode
vector of its selection, whose address is 0 and decodes to no test or park line.

## Figures

| figure | definition |
|---|---|
| endpoint INL | LSB = (I255 - I0)/255, INL[k] = (I[k] - I0 - k LSB)/LSB |
| worst INL | max over codes of \|INL\|, with its code |
| INL drift | max over codes of \|INL_a[k] - INL_b[k]\|, each curve on its own LSB, same selection |
| test-mode error | (test-mode reading - normal-mode contribution) / mean unit x 100 % per spare; the figure is the worst \|error\| |

Where a worst is picked, the lowest code or the first unit wins a tie.

## Interface

| call | returns |
|---|---|
| `reading_plan()` | list of `Reading(name, address, selection)`, 170 entries |
| `trim(readings)` | `Trim(selection, mean_unit_a, cells)`; `cells[name]` is `CellTrim(cell, units, estimate_a, target_a, error_lsb)`; `.worst` is the cell of largest \|error_lsb\| |
| `unit_readings(readings)` | `{"B2:0": A, ..., "U15:7": A}`, toggled cells only |
| `best_subset(spares, enabled, estimate, target, tie=0)` | (units, estimate) of the search above for any estimator |
| `endpoint_inl(curve)` | 256 INL values in LSB |
| `worst_inl(curve)` | (max \|INL\| in LSB, code) |
| `inl_drift(curve, other)` | (max \|INL difference\| in LSB, code) |
| `read_error(test_mode, normal_mode, mean_unit_a)` | `ReadError(worst_pct, unit, errors)` |
| `load_readings(path)`, `load_curve(path)` | checked readings mapping, 256-current list |
| `selection_string(selection)`, `parse_selection(text)` | 150 characters, sel149 first, and back |
| `scan_vector(test_mode, address, selection)` | the 156-character vector in shifting order |
| `reading_vector(address, selection)`, `normal_vector(selection)` | the vector of a test-mode reading, of normal mode |
| `plan_vectors()` | `(name, vector)` for each reading of the plan, in measuring order |
| `parse_vector(vector)` | `(test_mode, address, selection)` |
| `trim_reach(readings)` | `{"U1": Reach(cell, fixed_error_lsb, low_lsb, high_lsb), ...}` for the unary cells |

`readings` is a mapping of plan name to current in A, or a sequence of 170 currents in plan
order. A curve is a sequence of 256 currents for codes 0..255. Missing, unknown, duplicate or
miscounted entries, values that are not numbers and values that are not finite raise
`ValueError` naming the entry; so does a `full` reading that is not positive and a curve
whose codes 0 and 255 are equal. A test mode other than 0 or 1, an address outside 0 to 31, a
selection that is not 150 bits of 0 or 1, and a vector that is not 156 characters of 0 or 1 raise
`ValueError` too.

`tester.die.Die` is a model die for bench bring-up and the tests: unit currents per cell, a
fixed current per unary cell and a loading current that each extra enabled unit takes from
the others. `Die.readings()` answers the plan; `Die.transfer(selection)` gives a 256-code
curve assuming B0..B3 on the low nibble and U1..U15 as a thermometer on the high nibble.

## Files

Readings: CSV with header `name,current_a`, one row per plan name. Curves: CSV with header
`code,current_a`, one row per code 0..255 in any order. Blank lines and lines starting with
`#` are skipped.

## Command line

| command | prints |
|---|---|
| `python3 -m tester plan` | the plan as `name,address,selection`, selection sel149 first |
| `python3 -m tester trim READINGS.csv` | `selection sel149..sel0 <150 bits>` and `worst cell error <+x.xxxx> LSB in <cell>` |
| `python3 -m tester inl CURVE.csv` | `worst INL <x.xxxx> LSB at code <k>` |
| `python3 -m tester scan` | the plan's vectors as `name,vector` |
| `python3 -m tester scan SELECTION` | the normal-mode vector of a selection given sel149 first |
| `python3 -m tester reach READINGS.csv` | one row a unary cell: `cell,fixed_error_lsb,low_lsb,high_lsb,at_edge` |

A bad file prints `error: ...` on stderr and exits with status 1.

## Tests

`python3 -m pytest -q tests/test_tester_*.py` from the repository root. The CSV cases in
`tests/cases/` are written by `python3 tests/cases/make_tester_cases.py`.
