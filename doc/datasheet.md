# bectrim datasheet

bectrim is an 8-bit current-steering DAC for IHP SG13G2, built from 330 identical PMOS unit
sources of 2 uA on one gate bias. The four least significant bits drive binary cells B0 to
B3 of 1, 2, 4 and 8 units. The four most significant bits are decoded into fifteen unary
cells U1 to U15 of 16 units each. Every cell holds twice the units it needs for its binary
cells, or 4 spares beside 12 fixed units for a unary cell, and a production tester chooses
which spares are enabled. Full scale is 255 units, 510 uA and 204 mV into each 400 ohm
on-chip load.

Figures are from the schematic with estimated wire loads; no block is drawn yet. Each table
names the run that made its figures.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| update rate | | 50 | | MS/s |
| IREF, drawn out of the pin | | 20 | | uA |
| IOUT_TEST, held by the tester | | 0.1 | | V |

## Static and dynamic performance

From the `signoff run` of CI (`make test`) on commit 8db0c9d, on the schematic with estimated wire loads,
with two fixed-seed mismatch samples where the row is statistical. Worst over the corners
tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 105 C) unless noted.

| parameter | conditions | value | limit | unit |
|---|---|---|---|---|
| unit current | full scale over 255, tt | 1.999 | 1.96 to 2.04 | uA |
| code error, clocked | every carry at 50 MS/s, no mismatch | 0.060 | 0.5 | LSB |
| INL before trim | tt, 27 C, seeds 1 and 2 | 0.448, 0.227 | | LSB |
| INL after trim | -40, 27 and 105 C, every corner | 0.236 | 0.5 | LSB |
| INL drift from 27 C | -40 and 105 C, selection unchanged | 0.041 | 0.15 | LSB |
| test-mode reading error | worst spare, percent of a unit | 0.091 | 1 | % |
| disturbance rejection | two trimmed unary cells, 1 kHz to 100 MHz | 58.2 | at least 40 | dB |
| full-scale settling | to 0.5 LSB from the falling CLK edge | 7.30 | 12 | ns |
| settling tail | error 19 ns after the falling CLK edge | 0.010 | | LSB |
| gate crossing | U8, slow corner | 41 | 150 | mV |
| headroom | least Vds - Vdsat at full scale | 59.5 | at least 0 | mV |
| power | 4.69 MHz full-scale sine, tt | 0.902 | 1.8 | mW |

The rows asking for the extracted unary array (disturbance, settling) are judged on its
schematic until the cell is drawn. SFDR and the model's agreement wait for the model.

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
times the mean unit. The 170 readings and the search are in tester/README.md. The
selection found at 27 C and 1.2 V is kept at every supply and temperature.

## Plots

The plots are drawn by `make plots` from the run folders of the same signoff run.

![INL before and after trim at tt, seed 1, schematic (linearity/tt_sample_1)](inl_tt.png)

![INL after trim at the slow corner, seed 1, schematic (linearity/slow_sample_1)](inl_slow.png)

![Full-scale step at the slow corner, schematic (settling/slow)](settling_slow.png)

After trim the INL of seed 1 steps by -0.31 LSB where U7 turns on (code 112) and by
+0.11 LSB at U14 (code 224). Those cells' fixed units lie further from the mean than any
choice of 4 of their 8 spares can correct, and the step is the same at every temperature.
