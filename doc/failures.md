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
