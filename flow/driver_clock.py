import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tester.plan import SELECT_BITS, default_selection  # noqa: E402

RUNS = {
    "slow_cold": ("ss", "wcs", 1.08, -40),
    "slow_hot": ("ss", "wcs", 1.08, 105),
    "fast_cold": ("ff", "bcs", 1.32, -40),
    "fast_hot": ("ff", "bcs", 1.32, 105),
}
CELLS = 19
PERIOD = 20e-9
EDGE = 0.2e-9
DATA_EDGE = 0.1e-9
FIRST_RISE = 10e-9
# the data of driver k moves this long after a rising edge
OFFSETS = [-0.2e-9 + 0.05e-9 * k for k in range(CELLS)]
# wire load of the clock spine and the logic's first clock buffer, as in spice/bectrim.sp
CLOCK_LOAD = 65e-15
# a gate that moves this far during the high phase has taken the next code
LEAK = 0.1


def levels(vdd):
    selection = default_selection()
    lines = ["vtm tm 0 0"]
    for bit in range(SELECT_BITS):
        lines.append(f"vsel{bit} sel{bit} 0 {vdd * selection[bit]:g}")
        lines.append(f"vselb{bit} selb{bit} 0 {vdd * (1 - selection[bit]):g}")
    for cell in range(CELLS):
        lines.append(f"vtstb{cell} tstb{cell} 0 {vdd:g}")
        lines.append(f"vprkb{cell} prkb{cell} 0 {vdd:g}")
    return lines


def data_source(cell, vdd):
    # up after the first rising edge, down after the second
    points = [(0, 0)]
    for edge, (before, after) in ((FIRST_RISE, (0, 1)), (FIRST_RISE + PERIOD, (1, 0))):
        change = edge + OFFSETS[cell]
        points += [(change, before), (change + DATA_EDGE, after)]
    text = " ".join(f"{t * 1e9:.4f}n {v * vdd:g}" for t, v in points)
    return f"vcell{cell} cell{cell} 0 pwl({text})"


def deck(process, resistor, vdd, temp):
    stop = FIRST_RISE + PERIOD + PERIOD / 2 + 2e-9
    ports = (["VDDA", "VSSA", "IREF", "CLK", "tm"] + [f"cell{i}" for i in range(CELLS)]
             + [f"sel{i}" for i in range(SELECT_BITS)] + [f"selb{i}" for i in range(SELECT_BITS)]
             + [f"tstb{i}" for i in range(CELLS)] + [f"prkb{i}" for i in range(CELLS)]
             + ["IOUTP", "IOUTN", "IOUT_TEST", "DUMP"])
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [
        f"driver clock delay in the core, {process} {vdd:g} V {temp:g} C",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{resistor}",
        f".lib {models / 'cornerCAP.lib'} cap_{resistor}",
        f".temp {temp:g}",
    ]
    for block in ["bias", "unary_cell", "binary1", "binary2", "binary4", "binary8", "driver", "load", "core"]:
        lines.append(f".include {ROOT / 'spice' / (block + '.sp')}")
    lines += [
        f"vdda VDDA 0 {vdd:g}",
        "vssa VSSA 0 0",
        "iref IREF VSSA 20u",
        "rref IREF VSSA 100meg",
        "cref IREF VSSA 2p",
        f"vclock clock_source 0 pulse(0 {vdd:g} {FIRST_RISE * 1e9:g}n {EDGE * 1e9:g}n {EDGE * 1e9:g}n "
        f"{(PERIOD / 2 - EDGE) * 1e9:g}n {PERIOD * 1e9:g}n)",
        "rclock clock_source CLK 50",
        f"cclock CLK VSSA {CLOCK_LOAD * 1e15:g}f",
    ]
    lines += levels(vdd)
    lines += [data_source(cell, vdd) for cell in range(CELLS)]
    lines.append("xcore")
    lines += ["+ " + " ".join(ports[start:start + 12]) for start in range(0, len(ports), 12)]
    lines.append("+ core")
    lines += ["xload IOUTP IOUTN VSSA load", "cpad_p IOUTP VSSA 2p", "cpad_n IOUTN VSSA 2p",
              "vtest IOUT_TEST VSSA 0.1", "vdump DUMP VSSA 0"]
    names = ["B0", "B1", "B2", "B3"] + [f"U{k}" for k in range(1, 16)]
    vectors = ["v(CLK)"]
    for name in names:
        vectors += [f"v(xcore.xdriver_{name}.open)", f"v(xcore.xdriver_{name}.hold)",
                    f"v(xcore.gp_{name})", f"v(xcore.gn_{name})"]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option method=gear reltol=1e-4",
        f"save {' '.join(vectors)}",
        f"tran 2p {stop * 1e9:g}n 0 10p",
        f"wrdata waves.txt {' '.join(vectors)}",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossing(t, v, level, rising, after):
    above = v > level
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        if t[i] < after or above[i + 1] != rising:
            continue
        return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return None


def analyse(data, vdd):
    if data.ndim != 2 or data.shape[1] != 2 + 4 * CELLS:
        raise SystemExit(f"waves have shape {data.shape}, expected time, CLK and four nodes of {CELLS} drivers")
    t, clock = data[:, 0], data[:, 1]
    half = vdd / 2
    rises = [crossing(t, clock, half, True, FIRST_RISE - 1e-9), crossing(t, clock, half, True, FIRST_RISE + PERIOD - 1e-9)]
    if None in rises:
        raise SystemExit("the clock has no rising edges")
    delays = []
    leaks = []
    for cell in range(CELLS):
        open_node, hold, gp, gn = (data[:, 2 + 4 * cell + k] for k in range(4))
        for edge, rise in zip((FIRST_RISE, FIRST_RISE + PERIOD), rises):
            opened = crossing(t, open_node, half, False, rise - 1e-9)
            held = crossing(t, hold, half, True, rise - 1e-9)
            if opened is None or held is None:
                raise SystemExit(f"driver {cell} has no clock edge after {rise * 1e9:.2f} ns")
            delays.append(max(opened, held) - rise)
            high = (t > rise) & (t < rise + PERIOD / 2 - EDGE)
            moved = max(np.ptp(gp[high]), np.ptp(gn[high])) / vdd
            moment = edge + OFFSETS[cell] + DATA_EDGE / 2
            leaks.append((moment - rise, moved > LEAK))
    return max(delays), leaks


def window(leaks):
    """The latest data time that reached a driver's output, and the earliest after it that every driver held."""
    passed = [moment for moment, leaked in leaks if leaked]
    latest = max(passed) if passed else None
    held = [moment for moment, leaked in leaks if not leaked and (latest is None or moment > latest)]
    if not held:
        raise SystemExit("no data time was held")
    return latest, min(held)


def run(name, out):
    process, resistor, vdd, temp = RUNS[name]
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "deck.sp").write_text(deck(process, resistor, vdd, temp))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    waves = folder / "waves.txt"
    if result.returncode != 0 or not waves.exists():
        raise SystemExit(f"ngspice failed in {folder}")
    return analyse(np.loadtxt(waves), vdd)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/driver_clock")
    parser.add_argument("--runs", nargs="+", default=list(RUNS), choices=list(RUNS))
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()
    out = Path(args.out).resolve()
    with ThreadPoolExecutor(args.j) as pool:
        results = dict(zip(args.runs, pool.map(lambda name: run(name, out), args.runs)))

    # data times count from the clock's crossing at the drivers, each data edge at its own middle
    print("run        process  supply  temp  clock delay ns  latest data that passed ns  earliest data held ns")
    worst = 0.0
    for name, (delay, leaks) in results.items():
        process, _, vdd, temp = RUNS[name]
        latest, earliest = window(leaks)
        print(f"{name:10} {process:7}  {vdd:.2f} V  {temp:4g}  {delay * 1e9:14.3f}  "
              f"{'none' if latest is None else f'{latest * 1e9:.3f}':>26}  {earliest * 1e9:21.3f}")
        worst = max(worst, delay, earliest)
    print(f"driver_clock_delay_ns = {worst * 1e9:.3f}")


if __name__ == "__main__":
    main()
