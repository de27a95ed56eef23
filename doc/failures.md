# Design failures

## Select switches wired gate to drain
The first netlist of the select pairs listed the terminals as drain, source, gate, so the
unit drain drove the switch gate. It was found by reading the netlist before any run. Every
pair now reads drain (cascode source or DUMP), gate (selb, sel or a rail), source (unit drain).

## Cascode gate too low
With the vbc diode at 0.5/4 um, vbc sat at 0.11 V at tt: the unit took 0.49 V and the cascode
was left 93 mV against its 171 mV Vdsat. A sweep of the diode length at the three corners set
it to 1.2 um, where the unit and cascode margins are about equal at the slow corner.

## Static sweeps stalled on driver flips
The first testmode bench alternated normal-mode and test-mode points in one .dc sweep. Every
point flipped all 19 drivers and ngspice fell back to gmin stepping, at 1 s a point (5 min 46 s
at tt). The normal-mode and test-mode points now run as separate sweeps, 17 s in all. Transfer
curves still flip a driver at every code; the codes run in an order that flips one driver a
step and the sweep adds a 3 Tohm shunt on every node, which took a 40-code sweep from 290 to
75 iterations a point.

## Disturbance trim read through two switches
The disturbance bench first held gp low while reading the cells in test mode, so each cell's
current split between IOUTP and IOUT_TEST and the trim chose on half a cell. The trimmed pair
then differed by 0.6 to 1 LSB. The test-mode readings now hold both data switches off, as the
driver does in test mode, and the trimmed pair differs by under 0.005 LSB.

## Linearity runs over 10 minutes in CI
In the first whole CI run the linearity runs took 10 to 14 minutes each, because 18
ngspice processes shared 8 cores and the single-temperature sweeps at 27 C and -40 C
fell into gmin stepping at most codes. Each curve now runs as a nested .dc sweep with
temperature inside: every code is solved at 105 C, where the flip converges sooner, and
carried to 27 C or -40 C. A tt run went from 5 min 53 s to 4 min 43 s alone, with the
same figures within 0.0001 LSB. Both decks draw the 105 C curve and the bench stops if
the two differ by more than 0.1 nA.

## Function read 9 ns after the switching edge
The first function bench read each code 1 ns before the rising edge, only 9 ns after the
falling edge that passed it, and printed 0.11 to 0.15 LSB of code error that was settling,
not linearity. Each code is now read 1 ns before the falling edge that ends its update.

## Slow tail after a full-scale step
With the code read at the end of its update, the worst code error at the slow corner was
still 0.108 LSB, at code 255 read after 254 against code 255 read after 0. Probing the bias
showed vbc kicked by 13 mV through the cascodes' gate capacitance on the 0 to 255 step and
recovering through the 4 uA diode with a time constant near 20 ns, which left IOUTP 0.045
LSB short 19 ns after the edge. The vbc branch now runs at 16 uA with every device four
times as wide, so its voltages are unchanged and its impedance is a quarter. The tail at 19
ns fell to 0.010 LSB and the code error at slow to 0.060 LSB; settling prints the tail as
`tail_lsb`.

## Bench expressions in the control section
The first settling and power decks used {vdd} inside .control, where ngspice does not
expand parameters, so their measures found nothing and the runs gave no figure. They now
take the clock's measured high level and the measured supply voltages, and settling reads
the B3 cascode's Vdsat from the operating-point plot as op1.cascode_vdsat.

## Bias out of saturation when hot
The first bias took vbc from a 0.5/1.2 um diode, so the unit's Vsd was the difference of two
unlike Vsg and grew with temperature. With the bias devices probed, the array cascode of U8
fell to -14.4 mV over Vdsat at ss, 1.08 V and 105 C, and the reference cascode, which sat
between vbu and the reference unit's drain, to -127 mV at ff, 1.32 V and 105 C. The diode
now has the cascode's own 1/0.3 um geometry at nine times its density, the reference and
copy branches carry a select switch, and the reference cascode's drain is held 0.15 to
0.19 V below vbu by 4 uA of two unit copies through a 41 kohm rppd. The two notes above on
the cascode gate describe the first diode.

## Cascode-gate diode at eight times the density
A diode of the cascode's geometry at eight times the array's density left the unit only
25 mV over Vdsat at ss against 63 mV at ff, because the array cascode sits near its
saturation edge at ss and needs more Vsg than the diode's square law gives. At nine times
the unit keeps 41 to 78 mV at every corner from -40 to 105 C.

## Unit current low by the shift units
The two shift units are diode-connected with a Vsd of a whole Vsg, so channel-length
modulation gives them about 5 % more than a unit, and the eight reference units share the
rest of IREF. The unit current at tt fell from 1.999 to 1.980 uA. It stays inside the
function_tt row; one shift unit with twice the resistor would halve the error but double
the resistor.

## Direct sweep over its time-out when run in turn
With the linearity decks run one after another, the direct .dc sweep of the codes took
over 15 minutes a sample at the slow corner. The direct sweep is now only the reference for
`make linearity-compare`: its decks run side by side, one sample at a time, and the bench's
time-out is 20 minutes. CI draws the curves from the cell sweeps in about 4 minutes a run.

## Sweep guard off by the parked cells' leakage
The first guard compared each cell's swept current at 0.1 V with its test-mode reading and
missed by a constant -0.17 % of a unit at tt and 105 C on every cell, whatever its weight.
The test-mode reading also carries what the 18 parked cells' off test switches leak into
IOUT_TEST. The guard now subtracts a reading with every cell parked.

## Guard that could not see another die
A guard that compares a sweep with test-mode points of the same deck holds on any die, since
both come from that deck's draws. A separate deck of the same make now repeats the trim's
own readings at 27 C, 1.2 V and the reset selection, and each cell must match the reading
that the tester trimmed on within 1 % of a unit.

## First DRC of the unary cell
The first drawn cell had three kinds of error in the kit's deck. NBL.a: the taps' buried
layer stood out of the one derived from the n-well and left slivers under 1 um, so the well
edge now stays 1.8 um from every tap centre. M2.d: a tap's Metal2 was under the least area
and is now a 0.6 um square. LU.a: two rows had devices over 20 um from a tap, so every row
now has a tap at each side and more sit below the switches.

## Scan registers unknown after reset
The first benches of the scan controller held RST_N low from time zero. Its registers reset
only on a falling edge of RST_N and their clocks are gated off, so every output stayed
unknown, and the level runner stopped on an unknown tm. The benches now start RST_N unknown
or high and pull it low afterwards.

## Buffers between scan stages
Yosys passed the plain register-to-register wires of the scan chain to abc, which returned
206 sg13g2_buf_1 cells. `opt -purge` ahead of abc took the scan controller from 779 to 573
cells and left the datapath netlist unchanged.

## Model outputs stuck at NaN
The model advanced its RC outputs on a free-running step from time zero, dividing by a load
conductance that was set only at the first input event. Whether that event came first
depended on event order at time zero. The conductances now start at the loads alone.

## Model bench read a static initialiser once
A `real` declared with an initialiser inside a loop of the model's bench took its value only
once, so each update's average was wrong and the first INL agreement read 63 LSB. It is now
a plain assignment on every pass, and the agreement came to 0.04 LSB.

## Output capacitance from the second edge
The first fit of the output capacitance assumed IOUTP settled before the second edge of the
edge transient and read 2.39 pF. It is now the integral of the cell currents less the load's
current over the window, 2.25 pF.

## Binary drivers late
The dummy gates of the binary cells, there to give each driver a unary cell's load, carried
more charge than the switches they stand for, so the binary cells switched 14 to 20 ps after
the unary cells and the skew was 25 ps at tt. Cutting the dummies to two thirds of the
missing switches brought their gate crossings within 4 ps of the unary cells' at every
corner. Tying the dummies' source and drain to the cell's cascode drain instead made B0's
current 60 to 90 ps late and was dropped.

## Driver mismatch over the skew budget
With minimum-size devices the drivers' own mismatch spreads the gate crossings over 31 to
34 ps at the slow corner. Twice the width brought it to 15.9 ps (seed 1) and 21.7 ps (seed
2), and three and four times the width lowered the gate spread further but spread the cell
currents' mid points over 35 to 62 ps, because the heavier gate edges couple into the cells.
A full CI run then found the unary cell's step row at 10.09 ns at the fast corner with the
drivers at twice the width. The rising CLK edge, which closes the latch, coupled into gp and
moved the cell's current by about 0.8 uA, more than half of one of its units, for about 0.2
ns, ten nanoseconds after the step had settled. The drivers went back to their first widths
(step 0.61 ns at fast), and driver_skew stays unmet at 33.7 ps at the slow corner, seed 2.

## Model fault sized for the drivers of the day
Planted as 0.25 pF on U8's gate wires, the late cell switched only 0.5 ns late with the
drivers at twice the width, about 60 dBc, which passes the row, so the fault went to 0.5 pF.
With the drivers back at their first widths, 0.5 pF made U8 2.4 ns late at tt and more than
3.8 ns late at the slow corner, where the model bench found no switching instant inside its
window and stopped. A busy CI run then failed the fault: a bench that cannot measure is no
catch. The fault is back at 0.25 pF.

## Scan power deck too long
The scan controller idle on the cell SPICE (about 10,000 transistors) first took 10 min 19 s
over 13 clock cycles, 57 s of it in the sparse solver's reordering. It now runs on KLU for
70 ns, one cycle to settle and two that must agree within 2 %, about 2 minutes. Reltol 1e-3
read 10 % low and was not kept.

## CI over the budget of a two-core machine
A clean-clone CI run took 347 CPU-minutes, about three hours on two cores. The static decks
now run each bench's decks of one make in one ngspice session on KLU, with each cell's path
change staged over intermediate points so that Newton never sees a cell leave one path while
it takes another; the model bench takes its two reading passes in one sweep, the second at
the run's supply and temperature. The clocked decks run on KLU where it converges, change
reset and code with the falling clock edge, and drop the idle updates before the first code.
The run of record still missed the 120 CPU-minute budget and the 7-minute cap on function
at the slow corner and on power (README, Run time). On a slower machine the same benches
took about 1.4 times as long (function 10.7 minutes at the slow corner, power 13.4, the model
bench 7.5). The model bench then lost its second reading pass and most of its Icarus time,
function its lead-in edges and half its iterations, and power all but one sine cycle; the
whole run still misses the budget there (README, Run time).

## KLU without an operating point
On KLU at its default pivot threshold, ngspice found no operating point of the function and
power decks and fell back to a transient one. A pivot threshold of 0.1 (pivrel) finds it.
The settling deck stayed on the sparse solver: at its 50 ps steps KLU's Newton iterations
failed again and again and the run took twice as long, and at 0.1 it was still slower. Tried
again on the netlist of commit 442e118, whose core has its drivers after the cells, KLU at
0.1 took the same 1,367 time points and about the same iterations (3,833 against 3,840) at the
slow corner, in 202 s against 413 s alone on one thread: the sparse solver had spent 156 s
of its run factoring. Every figure of settling read the same to 0.02 ps at all three corners,
and settling now runs on KLU.

## Edge transient's step guard
The model bench's edge transient held a 20 ps maximum step over all of its 10.5 ns. A
windowed sine on 1 fF, as in the settling deck, was to hold that step only from 0.6 ns
before each falling CLK crossing to 1.5 ns after it. The first try kept 7.7 ps steps to the
end of the run, because a B source's pwl extrapolates past its last point; a flat stretch
now ends the window. A pwl voltage source for the window cost four or five short steps at
each of its breakpoints, so the window is a B source, which sets none. With two phases the
charge tolerance on 1 fF let the step vary by 12 % over a period: steps reached 20.5 ps at 5
GHz and 20.3 ps at 5.25 GHz, and one time point in five was rejected. Four phases at 5.25
GHz vary it by 3 %, and the bench now stops if a step in a window passes 20 ps. A longest
step of 0.2 ns outside the windows moved output_pf by 0.13 %, so it is 0.1 ns. The gain was
small, 150 to 129 s at the slow corner: ngspice's own error control at the rising CLK and
code edges already holds the step at 1 to 20 ps outside the windows. KLU, tried again with
rshunt, stopped on a singular matrix at gp_u14 after 27 time points. At a pivot threshold of
0.1 it runs the deck with the same 437 time points, every vector within 10 nV or 5 pA, and
took 87 s against 102 s at the slow corner, seed 2; the deck now runs on it. Clock and code
given as B sources, which set no breakpoints, saved only 14 time points and were not kept.

## Compliant reference without an operating point
With the IREF source given a compliance, 20 uA times tanh of the pin voltage over 50 mV, the
settling deck on the sparse solver found no operating point (gmin and source stepping
failed) and ran on past 10 minutes from a transient one. Initial values for IREF, vbu and
vbc did not help. The same source works in the static decks, headroom, disturbance, the step
bench and the KLU decks. The compliant sink draws nothing at 0 V, so the bias has a
zero-current state that a DC solution can reach (design review, finding 29). Settling kept
the ideal source until it moved to KLU, which finds the operating point with the compliant
one at all three corners; settling's figures moved by at most 0.05 ps and 0.6 uV.

## Looser charge tolerance
At chgtol 1e-12 the function deck read every code within 0.0003 LSB of before, but U8's gate
crossing moved from 40 to 74 mV, a wrong switching waveform, so function runs at 1e-13 with
trtol 14 (crossing 45 mV). At 1e-13 the idle scan deck read 12.5 % low (0.972 against 1.110
uW), since its draw is all switching current that coarser steps sample too thinly, so both
power decks keep the default tolerances.

## Wider cascode fingers
The unary cell's cascode and switches were redrawn in fewer, wider fingers, since Magic
extracts each finger as a device and the simulators' time follows the device count. With the
cascode in 8 fingers of 2 um, U8's unit lost 1.2 mV of margin at the slow corner and 27 C
(40.38 to 39.18 mV, the least of bias_headroom) and the reference unit's Vsd moved from 5.5
to 6.7 mV off U8's: a 2 um finger has another threshold than the 1/0.3 um diode that sets
vbc, so the unit's Vsd no longer follows the difference of like devices. The cascode keeps
its 16 fingers of 1 um; only the switches went to 4 fingers of 2 um, with which U8's unit
keeps 40.73 mV there (headroom/slow_temp_27 of `signoff sim` on the redrawn cell).
