Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. The table
keeps each finding with its failing case, its severity, the fix and the run or test that
covers it. Cases 9 and 10 came from a second reading of the plan and the specification,
cases 11 to 17 from a review of the first cut with short runs and its waveforms, cases 23,
25, 26 and 28 from a review of the whole specification as built, with a clean-clone CI run
and a reading of the measurement code, and cases 32 to 36 from a review of the cut of CI's
cost, with single-line mutations of the measurement code and dies that CI does not draw.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - covering run or test
   * - 1
     - CLK is also the scan clock, so about 320 flip-flops would toggle at 50 MHz and draw
       about 0.5 mW. Logic simulated as RTL draws no supply current, so the power bench
       would not see it.
     - high
     - Scan and shadow clocks go through the kit's clock gate. The power bench runs the
       logic as its synthesised netlist on the kit's cell SPICE and prints the VDDD part.
     - ``power`` at tt runs the DAC deck with the datapath netlist on transistors, then the
       scan controller's own deck (case 17), and prints ``total_mw`` as their sum with
       ``vddd_mw`` and ``scan_mw``. The scan deck shows both gated clocks still (at most 43
       uV) while CLK runs.
   * - 2
     - Each test-mode reading falls 1 to 3 % short of its unit, because adding a unit lifts
       the cascode source. A plain sum of w readings leaves each binary cell w times that
       high, a sawtooth of 0.15 to 0.4 LSB every 16 codes.
     - high
     - Every subset is estimated as I(S) plus the readings it adds less those it drops, and
       B0 and B1 are read directly for each subset.
     - ``tests/test_tester_trim.py``: a synthetic B3 with 2 % loading, where the plain sum
       picks a wrong subset and the procedure the right one. ``linearity`` at tt, seeds 1
       and 2.
   * - 3
     - A driver crossing near VDDA/2 lets both data switches turn off on every transition,
       so the cell node flies up and the cascode and units leave saturation.
     - high
     - A latched low-crossing driver: an output rises only once the other has fallen below
       the n threshold. Budget: both gates below 0.15 V at the crossing at the slow corner.
     - ``settling`` prints ``crossing_v`` and ``cascode_margin_mv`` of U8 during the 0 to
       255 and 255 to 0 steps at every corner.
   * - 4
     - The drivers close on the rising edge that launches the next code, so B0, with no
       decoder gate, races the driver latch. RTL in d_cosim has no clock-to-output.
     - medium
     - The clocked benches run the datapath as its synthesised netlist on transistors, so
       the race is simulated with real clock-to-output. The flow's constraints hold
       cell[18:0] past the drivers' clock delay, 0.155 ns at ss, 1.08 V, -40 C, measured on
       transistors by ``make driver-clock``, with setup to the falling edge.
     - ``function`` at every corner with the datapath on transistors. The ``flow`` bench's
       slack rows at the slow and fast Liberty corners with a 5 % derate, whose hold paths
       include q[3] to cell[3].
   * - 5
     - Trimmed INL grows at -40 C, where the unit's gm/I is about 24 % higher and the
       residual is mostly threshold mismatch.
     - medium
     - The unit is sg13_lv_pmos 2/0.7 um (1.4 um2), 2.45 % sigma(dI/I) at 27 C and 2.85 %
       at -40 C from the kit's mismatch parameters and the simulated gm/I.
     - ``linearity`` at the slow corner, seeds 1 and 2, reports INL after trim at -40 C.
       ``make yield`` draws 1,000 dies from the unit sigma measured at -40, 27 and 105 C
       and trims each (datasheet, Yield).
   * - 6
     - Once the unary cell is drawn, its devices are renumbered, so the headroom bench
       could not probe their Vdsat without ``--schematic``.
     - high
     - Vds comes from nets of unary cell U8, Vdsat from the same device at the same
       current density in B3, which stays schematic.
     - ``headroom`` at every corner reads ``v(xcore.xU8.*)`` nets and ``xb3`` device
       parameters. U8 is the extracted unary cell, whose nets drain1, cascode_source and
       cascode_drain are labelled in its layout.
   * - 7
     - A 256-code curve of separate operating points takes about 3 minutes, and the
       linearity run 12 to 16 minutes.
     - medium
     - The first cut drew each curve as one .dc sweep of the codes, flipping one driver a
       step. That was not enough (case 12); the curves now come from each cell's swept
       current against its output voltage.
     - The wall time of CI and of its longest run are recorded in the README.
   * - 8
     - At reltol 1e-4 a reading at code 255 is good to 51 nA, 2.6 % of a unit.
     - medium
     - Every static bench that differences currents or draws a curve runs at reltol 1e-6.
     - ``testmode`` and ``linearity`` run at reltol 1e-6. ``make tolerance`` runs both at
       the slow corner, seeds 1 and 2, at 1e-7: the test-mode figure did not move in its
       fifth digit and INL drift moved by 0.00001 LSB.
   * - 9
     - Test mode is never driven from the tester's scan bits through the logic. Swapped
       tst and prk buses, or a scan bit order that the tester and RTL read differently,
       would pass every row and leave no die trimmable.
     - high
     - The tester writes each state as a 156-bit scan vector. The static benches shift the
       vectors through the scan controller's RTL in Icarus and drive the logic-free top,
       which spice/core.py writes with bectrim's own wiring from the scan controller to the
       core, with the levels that the RTL then holds.
     - ``testmode`` and ``linearity`` at every corner. Three copies were run once at tt,
       seeds 1 and 2, and each failed ``test_reading``: tst and prk buses swapped in the
       wiring (105.8 %), the tester shifting sel[0] first (103.7 %), and the RTL shifting
       the other way (1.6e11 %, test mode never left).
   * - 10
     - An SFDR taken from one settled sample per update holds no trace of switch skew, so
       a skew that rises 0.5 ns across the unary cells would still pass.
     - high
     - The model's spectrum comes from its output waveform over the same 4096 updates, at
       least 16 points an update, each averaged over its interval, with spurs searched up
       to 25 MHz.
     - ``model`` at every corner, seeds 1 and 2. On the model at tt, seed 2, U8 delayed by
       hand by 1 ns read 53.5 dBc and by 2 ns 47.4 dBc; B3 delayed by 1.5 ns 53.3 dBc.
   * - 11
     - vbc came from a 0.5/1.2 um diode unlike the 1/0.3 um array cascode, so the unit's Vsd
       was the difference of two unlike Vsg. The array cascode of U8 fell to -14.4 mV over
       Vdsat at ss, 1.08 V and 105 C, and the reference cascode, whose Vsd was a unit's Vsg
       less the unit's Vsd, to -70 mV at tt, 105 C and -127 mV at ff, 1.32 V, 105 C. The
       headroom row saw only U8, at each corner's own temperature.
     - medium
     - vbc comes from a diode of the cascode's own geometry at nine times the array's
       density, so the unit's Vsd follows its Vdsat. The reference and copy branches carry
       the select pair's drop. Two diode-connected unit copies push 4 uA through a 41 kohm
       rppd, which holds the reference cascode's drain 0.15 to 0.19 V below vbu.
     - ``headroom`` prints every bias device. The project's row ``bias_headroom`` holds the
       least margin of bias and array at -40, 27 and 105 C at every corner, and the planted
       fault ``short_shift_resistor`` fails it. The crossed corners (fourteen cases, outside
       CI) are in the crossed-corner table of the datasheet.
   * - 12
     - A clean-clone CI run with two other simulation threads busy hit the 15-minute time-out
       in 5 of its 6 linearity runs and failed after 47 minutes (134 CPU-minutes). Each
       transfer curve was a .dc sweep of the codes that flipped a driver at every step.
     - high
     - Each cell's current against its output voltage is swept with every cell steered to
       IOUTP, then to IOUTN, with no driver flipping, and every code is solved against the
       load's own swept I-V. Command benches run their decks one after another. The logic
       fault is caught by the logic bench instead of the function deck at every corner.
     - CI's wall time and CPU time on a busy machine, in the README. ``make
       linearity-direct`` at the slow corner against the fast curves of the same die, after
       the last netlist change: within 0.00001 LSB at every code for seed 1 (README,
       Results). Seed 2 of the direct sweep timed out and was not compared.
   * - 13
     - Mismatch is drawn per instance in netlist order, so a deck with fewer instances, or
       the same ones in another order, is another die. At seed 1 a unit gave 4.518 uA alone
       and 4.678 uA with one unit ahead of it. A per-cell sweep would not see the die that
       the tester trimmed.
     - high
     - Every deck of a linearity run comes from one core in one order, with 0 V sense
       sources at each cell's outputs, which draw no numbers. spice/core.py writes xcore
       ahead of the logic in bectrim.sp. Seed-dependent figures are recorded after the last
       netlist change.
     - Every ``linearity`` run checks each cell's swept current at 0.1 V against its
       test-mode reading in the same deck, and repeats the trim's own readings in a deck of
       the same make, each within 1 % of a unit, and stops otherwise. ``make mismatch``
       after the last netlist change (datasheet, Mismatch).
   * - 14
     - IOUTP dips by about 10 mV (about 11 LSB) for under 0.5 ns at each full-scale edge,
       from the gate edges coupling through the data switches. No row covers it.
     - medium
     - The real-number model carries each driver's edge charge, taken from a short
       transient of the drivers and cells at the run's corner.
     - ``model`` at every corner prints the transistors' dip (``edge_dip_mv``) beside the
       model's (``model_edge_dip_mv``): 18.8 and 18.7 mV at tt, 16.5 and 17.3 mV at slow,
       20.6 and 10.7 mV at fast, seed 1. The spectrum includes the charge and reads 67.7 dBc
       at every corner.
   * - 15
     - Model parameters taken from readings at 27 C and 1.2 V make the agreement row measure
       drift, and understate the spurs at -40 C, where gm/I is about 24 % higher.
     - high
     - The selection comes from the tester's readings at 27 C and 1.2 V. A second pass of
       the same readings at the run's supply and temperature gives the unit currents and
       fixed-group sums, and the cell sweeps and the edge transient run there too, on the
       same top and instance order.
     - ``model`` at every corner, seeds 1 and 2 (``model_agreement`` and ``sfdr``).
   * - 16
     - Every driver is one subcircuit, so a planted slip in spice/driver.sp delays every
       cell alike and leaves the spectrum clean. One unary cell needed about 0.7 ns of skew
       to fall below 56 dBc.
     - medium
     - The slip is planted on one instance. The model was tried first with a delay added by
       hand to U8 (0.4 ns gave 61.5 dBc, 0.7 ns 56.6 dBc and 1 ns 53.4 dBc).
     - The model runs of case 10. The fault of a late cell planted for it was code that
       nobody writes by accident and was replaced (case 25).
   * - 17
     - The scan controller on the kit's cell SPICE is about 10,000 transistors, six times
       the DAC, so a power transient of the whole circuit would take about 18 minutes.
     - high
     - The scan controller's idle VDDD draw comes from a short deck of its own (CLK at
       50 MHz, SCAN_EN and SCAN_UPDATE low), added to the DAC's deck in one command bench.
     - ``power`` at tt (``scan_mw`` 0.0016 mW).
   * - 23
     - Three rows' arithmetic had no tests: ``read_error_pct`` was computed inline in the
       testmode bench beside an unused tested function, and neither the disturbance ratio
       nor the model bench's crossing, edge charge, driver edges, unit currents and skew
       spread had a test.
     - medium
     - Each figure is a small function (tester.read_error with benches/testmode_figures.py,
       benches/disturbance_figures.py, benches/model_figures.py) that the bench calls.
     - tests/test_testmode_figures.py, tests/test_disturbance_figures.py and
       tests/test_model_figures.py: signals with known answers, the worst picked in either
       order, and missing or garbled inputs that must raise. testmode and disturbance at tt,
       seeds 1 and 2, printed the same figures to the last digit before and after.
   * - 25
     - The model fault wrote ``0.25p if name == "U8"`` into spice/core.py's loop, code that
       nobody writes by accident, and its best run read 55.5 dBc against the 56 dBc limit.
     - low
     - The fault ``unscaled_binary8_cascode`` is a slip confined to one block: binary8's
       cascode written as binary1's line, m=1 in place of m=8, so one unit-wide cascode
       pinches B3's eight enabled units and B3 falls 24 to 37 % short, beyond its spares'
       reach. Tried on the model first: B3 at 0.85 of its current gave 54.1 dBc and at 0.71
       48.5 dBc (tt, seed 2). A binary8 switch quad at ten times its width, also tried,
       missed the 2 dB margin at the slow corner (54.0 dBc).
     - The fault fails ``sfdr`` at every corner and seed: 48.7 and 48.5 dBc at tt, 46.7 and
       46.5 at slow, 50.4 and 50.3 at fast (seeds 1 and 2), on a copy with the patch
       applied, in the run of record of commit e435ab5 (46.0 to 50.4 dBc on the dies of
       commit 6d33a67, where ``model_agreement`` still passed under it, 0.0003 to 0.0036
       LSB, since model and transistors see the same short cell).
   * - 26
     - CI does not fit a two-core machine: a clean-clone run beside two other simulations
       took 1 h 26 min and 347 CPU-minutes, and signoff runs as many simulations as there
       are cores. The model bench with its fault was about 30 % of it, linearity 22 %,
       function 19 % and settling 10 %.
     - high
     - The static decks of one bench share one ngspice session on KLU, with each cell's
       path change staged over two unread points; the model bench reads its two passes in
       one sweep. Function and power run on KLU and drop their idle updates; settling holds
       a fine step only around its judged edges and runs on KLU too. The unary cell draws
       each switch in 4 fingers of 2 um, so that its extracted netlist has 114 devices in
       place of 162. The model fault is a static slip.
     - The run of record (README, Run time): a clean clone as ``taskset -c 0,1 bash
       .ci/run``, green in 84 min 45 s and 148 CPU-minutes, down from 347 (commit 0910ec1).
       On commit 6d33a67, on a slower machine, green in 1 h 31 min 24 s and 158 CPU-minutes.
       On commit e435ab5, whose static decks hold the switch gates at their drivers' levels
       in place of the drivers, green in 1 h 5 min 46 s and 114.4 CPU-minutes, within the
       budget of finding 28; on commit 66d5da2, the same netlists at a slower hour, green in
       1 h 13 min 47 s but 130.5 CPU-minutes; on commit 955feea, with settling, the edge
       transient, headroom and disturbance on KLU, 1 h 11 min 58 s and 123.5 CPU-minutes at
       that slower speed. On commit d7ef4e2, whose unary cell draws each switch in 4 fingers
       of 2 um so that the extracted cell has 114 devices in place of 162, green in 50 min 3 s
       and 86.7 CPU-minutes, run right after 955feea at the same hour; on 346c9f9, the same
       netlists an hour later, in 54 min 37 s and 93.2 CPU-minutes.
   * - 28
     - A budget of 90 CPU-minutes cannot be reached: the first 100 ns of the function deck
       took 89 s on KLU, so its 460 ns cost 6 to 7 minutes a corner, and the benches of the
       day had a floor of about 76 CPU-minutes before testmode, disturbance, headroom, the
       flow and the drawn blocks.
     - high
     - The budget is 120 CPU-minutes for the whole run, under 75 minutes on two cores, and
       no run over 7 minutes alone.
     - Met with room on commit d7ef4e2: 86.7 CPU-minutes and 50 min 3 s on two cores with
       nothing else running, 28 % under the budget where the machine's speed swung by about
       30 % over a day; its longest run, power, took 4.4 minutes beside another (README, Run
       time). Before it, commits e435ab5 and 624bdce met it only at the machine's faster
       hours (114.4 and 111.6 CPU-minutes), and 66d5da2 and 955feea missed it at a slower
       one (130.5 and 123.5). The model bench takes 2.4 to 3.3 minutes, still over its aim
       of 2. Commit 6d33a67 missed it, 158 CPU-minutes and 1 h 31 min 24 s.
   * - 32
     - The shared-session code had no test, and a written file was not tied to its deck.
       Swapping the two reading passes' supplies, making the passes an inner temperature
       sweep, or dropping a deck's ``alter vdda`` left every test passing, and a
       one-temperature deck's sweep column was never read, so a sweep that wrote nothing
       could hand over the previous one's values.
     - medium
     - The passes are gone: every deck has one supply, and each deck of a session sets its
       own temperature and ``alter vdda`` before its own sweep. Each file carries
       ``v(index)``, and a file whose indices are not its deck's own, first to last in
       order at each temperature, stops the run.
     - tests/test_static_deck.py: session() on two decks at 1.08 V and -40 C and at 1.32 V
       and 105 and 27 C; read() refusing another deck's indices, a shifted index, indices
       or temperatures out of order, and short, garbled, non-finite or missing files.
   * - 33
     - The driver-edge test's waves were flat before the clock crossing, so an edge window
       taken from the crossing instead of 0.5 ns before it passed every test, although the
       transistors move before CLK reaches mid-swing.
     - low
     - Each cell's currents in the test carry a known charge 0.3 ns before each clock
       crossing, and the test takes the window from the model bench itself.
     - tests/test_model_figures.py. On copies, the window started at the crossing in
       benches/model_figures.py, or WINDOW's start set to 0 in benches/model.py, fails
       ``test_driver_edges_known_timing_and_charges`` (B0's rising charge 1.010 fC
       against 1.410); the old test passed both.
   * - 34
     - The README said three runs exceeded the 7-minute cap where its own table showed
       four, and that every move between paths was staged where only moves onto or off
       IOUT_TEST and DUMP are.
     - low
     - The text follows the table and the code.
     - README, Benches and Run time, written from the run of record.
   * - 35
     - signoff gives each fault the cores over the number of faults and runs the faults
       after the rows, so the model fault's six model runs set the fault phase, one at a
       time on two cores (25 minutes).
     - medium
     - The model bench reads the die once: the second pass of the 170 readings is gone,
       and each cell's units at the run's corner are scaled to that cell's own test-mode
       reading with its trimmed selection, taken in the sweep deck's guard points. The
       edge transient holds its fine step only around the two edges, and the model runs
       in Icarus with each cell's current cached, a tenth of the instructions. Its static
       decks hold the switch gates at their drivers' levels, a quarter less time; its edge
       transient runs on KLU; and the unary cell's switch quad is drawn in fewer, wider
       fingers, which leaves a third fewer devices in every extracted cell.
     - The run of record of commit d7ef4e2 (README, Run time): the model bench at 2.4 to
       3.3 minutes a run, the fault phase 14 min 4 s on two cores (20 min 8 s on commit
       e435ab5, 29 min 53 s on commit 6d33a67). Missed: the model bench's aim of 2 minutes;
       nearly all of its time is the kit's device evaluation over its three ngspice runs.
   * - 36
     - On one die in eight that CI does not draw, at ss, 1.08 V, -40 C, the model bench's
       reading deck found no operating point where its second pass jumps from 27 C and
       1.2 V to -40 C and 1.08 V, with the ideal 20 uA source free to push IREF to
       kilovolts between iterations.
     - high
     - No deck changes supply and temperature within a sweep any more, and every deck's
       first point is an operating point of its own. The static decks', function's,
       power's, headroom's, disturbance's, settling's and the step bench's IREF source has
       a compliance, 20 uA times tanh of the pin voltage over 50 mV (within 4 ppm of 20 uA
       from the pin's 0.33 V up); settling took it when it moved to KLU, on which it finds
       its operating point. Noise keeps the ideal source as .noise's input. ``make
       mismatch`` runs the model bench too.
     - The model bench at the slow corner on dies 1 to 3 of seed 11 and at the fast corner
       on dies 1 and 2 of seed 11, which CI does not draw: every deck found its operating
       point. The die of the finding was not named, so it was not rerun.
