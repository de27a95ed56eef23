# Crossed corners

The locked corners pair slow devices with the low supply and cold, and fast devices with the
high supply and heat. The runs below cross them: a corner's devices at the other supply or
temperature, n and p devices at opposite corners (sf, fs), resistors at the other extreme,
and the two supplies apart. Each block runs its shortest bench. Headroom serves the bias,
the cells and the load, settling serves the driver, and function serves the clocked path and
the supply split. The runs are not part of CI. Every figure is from the schematic with estimated wire loads
and no mismatch, before the unary cell was drawn and before the clocked benches put 2 pF on
the reference pin.

The sf and fs corners and the crossed resistor corners are corners of benches/crossed_corners.toml,
a configuration outside signoff/ that CI does not run. The sf and fs corners take typical
resistors. The other cases move a locked corner with `--at`. Headroom has no logic and no
VDDD, so the supply split is judged by settling and function alone.

## Limits

| bench | figure | limit |
|---|---|---|
| headroom | `margin_mv`, U8's unit, cascode and data switch | at least 0 mV (headroom row) |
| headroom | `least_margin_mv`, every bias device and U8 | at least 0 mV (bias_headroom row) |
| settling | `time_ns` | at most 12 ns (settling row) |
| settling | `cascode_margin_mv`, least during the full-scale steps | at least 0 mV |
| settling | `crossing_v` | 0.15 V at a VDDA of 1.08 V, 0.35 V otherwise (driver budget) |
| function | `code_error_lsb` | at most 0.5 LSB (function row) |

## Cases

| case | process | resistors | VDDA | VDDD | temperature |
|---|---|---|---|---|---|
| ss_105 | ss | wcs | 1.08 V | 1.08 V | 105 C |
| ff_108_m40 | ff | bcs | 1.08 V | 1.08 V | -40 C |
| sf_low_cold | sf | typ | 1.08 V | 1.08 V | -40 C |
| sf_low_hot | sf | typ | 1.08 V | 1.08 V | 105 C |
| sf_high_cold | sf | typ | 1.32 V | 1.32 V | -40 C |
| sf_high_hot | sf | typ | 1.32 V | 1.32 V | 105 C |
| fs_low_cold | fs | typ | 1.08 V | 1.08 V | -40 C |
| fs_low_hot | fs | typ | 1.08 V | 1.08 V | 105 C |
| fs_high_cold | fs | typ | 1.32 V | 1.32 V | -40 C |
| fs_high_hot | fs | typ | 1.32 V | 1.32 V | 105 C |
| ff_wcs | ff | wcs | 1.32 V | 1.32 V | 105 C |
| ss_bcs | ss | bcs | 1.08 V | 1.08 V | -40 C |
| slow_vddd132 | ss | wcs | 1.08 V | 1.32 V | -40 C |
| fast_vddd108 | ff | bcs | 1.32 V | 1.08 V | 105 C |

## Results

Every case meets every limit. The bias keeps each device saturated at every crossing, and the
least margin stays with U8's unit, 40.7 mV at ss with bcs resistors, 1.08 V and -40 C. The
cascode is closest at ss, 1.08 V and 105 C, 48.7 mV over Vdsat at rest and 39.8 mV during the
full-scale steps. At a VDDA of 1.08 V the gates cross highest at sf and 105 C (84 mV against
0.15 V), and at 1.32 V at 113 mV with ff devices. The data switch has least margin with ff
devices and wcs resistors (81.6 mV), where IOUTP is highest at 225 mV.

`unit_ua` is printed for reference. The unit current row holds at tt only, and the unit current
moves with process and temperature elsewhere (1.958 uA at the slow corner).

| case | headroom `margin_mv`, `least_margin_mv` | settling `time_ns` | `crossing_v` | `cascode_margin_mv` | `tail_lsb` | function `code_error_lsb` | `unit_ua` | result |
|---|---|---|---|---|---|---|---|---|
| ss_105 | 41.8, 41.8 mV | 7.34 ns | 55 mV | 40 mV | 0.0058 LSB | 0.034 LSB | 1.980 uA | pass |
| ff_108_m40 | 59.5, 59.5 mV | 5.90 ns | 64 mV | 176 mV | 0.0020 LSB | 0.039 LSB | 1.973 uA | pass |
| sf_low_cold | 51.6, 51.6 mV | 6.57 ns | 65 mV | 156 mV | 0.0012 LSB | 0.046 LSB | 1.968 uA | pass |
| sf_low_hot | 52.5, 52.5 mV | 6.61 ns | 84 mV | 123 mV | 0.0026 LSB | 0.037 LSB | 1.988 uA | pass |
| sf_high_cold | 73.6, 72.5 mV | 6.46 ns | 86 mV | 346 mV | 0.0037 LSB | 0.044 LSB | 1.976 uA | pass |
| sf_high_hot | 74.3, 70.9 mV | 6.52 ns | 109 mV | 313 mV | 0.0007 LSB | 0.037 LSB | 1.992 uA | pass |
| fs_low_cold | 49.4, 49.4 mV | 6.60 ns | 41 mV | 104 mV | 0.0013 LSB | 0.042 LSB | 1.963 uA | pass |
| fs_low_hot | 51.0, 51.0 mV | 6.63 ns | 56 mV | 63 mV | 0.0031 LSB | 0.032 LSB | 1.984 uA | pass |
| fs_high_cold | 73.7, 73.7 mV | 6.47 ns | 64 mV | 293 mV | 0.0040 LSB | 0.041 LSB | 1.972 uA | pass |
| fs_high_hot | 75.6, 74.0 mV | 6.53 ns | 82 mV | 251 mV | 0.0005 LSB | 0.034 LSB | 1.989 uA | pass |
| ff_wcs | 80.8, 76.8 mV | 7.11 ns | 113 mV | 335 mV | 0.0008 LSB | 0.042 LSB | 1.994 uA | pass |
| ss_bcs | 40.7, 40.7 mV | 6.08 ns | 42 mV | 85 mV | 0.0010 LSB | 0.039 LSB | 1.959 uA | pass |
| slow_vddd132 | n/a, no VDDD | 7.31 ns | 42 mV | 85 mV | 0.0004 LSB | 0.049 LSB | 1.958 uA | pass |
| fast_vddd108 | n/a, no VDDD | 5.87 ns | 113 mV | 336 mV | 0.0000 LSB | 0.033 LSB | 1.994 uA | pass |

## Commands

Each run was `signoff sim CONFIGURATION BENCH ARGUMENTS`, with BENCH one of headroom, settling
and function, and its own `--out` folder under build/.

| case | configuration | headroom arguments | settling and function arguments |
|---|---|---|---|
| ss_105 | signoff/bectrim.toml | `--corner slow --at temp=105` | `--corner slow --at temp=105` |
| ff_108_m40 | signoff/bectrim.toml | `--corner fast --at vdd=1.08 --at temp=-40` | `--corner fast --at vdd=1.08 --at vddd=1.08 --at temp=-40` |
| sf_low_cold | benches/crossed_corners.toml | `--corner sf_low_cold` | `--corner sf_low_cold` |
| sf_low_hot | benches/crossed_corners.toml | `--corner sf_low_hot` | `--corner sf_low_hot` |
| sf_high_cold | benches/crossed_corners.toml | `--corner sf_high_cold` | `--corner sf_high_cold` |
| sf_high_hot | benches/crossed_corners.toml | `--corner sf_high_hot` | `--corner sf_high_hot` |
| fs_low_cold | benches/crossed_corners.toml | `--corner fs_low_cold` | `--corner fs_low_cold` |
| fs_low_hot | benches/crossed_corners.toml | `--corner fs_low_hot` | `--corner fs_low_hot` |
| fs_high_cold | benches/crossed_corners.toml | `--corner fs_high_cold` | `--corner fs_high_cold` |
| fs_high_hot | benches/crossed_corners.toml | `--corner fs_high_hot` | `--corner fs_high_hot` |
| ff_wcs | benches/crossed_corners.toml | `--corner ff_wcs` | `--corner ff_wcs` |
| ss_bcs | benches/crossed_corners.toml | `--corner ss_bcs` | `--corner ss_bcs` |
| slow_vddd132 | signoff/bectrim.toml | not run, no VDDD | `--corner slow --at vddd=1.32` |
| fast_vddd108 | signoff/bectrim.toml | not run, no VDDD | `--corner fast --at vddd=1.08` |

The linearity, testmode and disturbance benches were not run at the crossings.

## Locked corners at three temperatures

The project's row bias_headroom runs headroom at each locked corner's process, resistors and
supplies at -40, 27 and 105 C (`signoff sim signoff/bectrim.toml headroom --corner CORNER --at
temp=TEMP`). Margins are Vds - Vdsat in mV.

| corner | temperature | U8 unit | U8 cascode | U8 switch | least bias device | reference cascode | `least_margin_mv` |
|---|---|---|---|---|---|---|---|
| slow | -40 C | 40.7 | 91.8 | 322.2 | 45.9 | 415.9 | 40.7 |
| slow | 27 C | 40.4 | 67.6 | 267.2 | 45.5 | 341.2 | 40.4 |
| slow | 105 C | 41.8 | 48.7 | 195.1 | 46.1 | 243.1 | 41.8 |
| tt | -40 C | 63.2 | 238.4 | 286.4 | 64.8 | 332.2 | 63.2 |
| tt | 27 C | 63.5 | 218.4 | 228.9 | 64.2 | 257.8 | 63.5 |
| tt | 105 C | 64.7 | 203.1 | 155.1 | 63.9 | 160.0 | 63.9 |
| fast | -40 C | 80.6 | 388.1 | 253.2 | 78.4 | 250.1 | 78.4 |
| fast | 27 C | 80.5 | 372.1 | 193.8 | 77.4 | 176.4 | 77.4 |
| fast | 105 C | 80.9 | 360.2 | 118.8 | 76.0 | 79.5 | 76.0 |
