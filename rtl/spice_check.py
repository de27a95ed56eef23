import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

CORNERS = {
    "tt": ("mos_tt", 1.20, 27),
    "ss": ("mos_ss", 1.08, -40),
    "ff": ("mos_ff", 1.32, 105),
}
PERIOD = 20e-9
EDGE = 0.2e-9
FIRST_EDGE = 10e-9
RELEASE = 3e-9
# one analog driver gate per output, until the driver is drawn
LOAD = 5e-15
STEP = 20e-12
CODES = [0x00, 0xFF, 0x00, 0x0F, 0xF0, 0x7F, 0x80, 0x55, 0xAA, 0x18, 0x01, 0xFE, 0x10, 0xEF, 0xFF]
OUTPUTS = 19


def reference(code):
    unary = (1 << (code >> 4)) - 1
    return [(code >> i) & 1 for i in range(4)] + [(unary >> k) & 1 for k in range(15)]


def edge_time(k):
    return FIRST_EDGE + k * PERIOD


def pwl(points, vdd):
    text = " ".join(f"{t * 1e9:.3f}n {v * vdd:g}" for t, v in points)
    return f"PWL({text})"


def deck(netlist, corner, stop):
    model, vdd, temp = CORNERS[corner]
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = [
        f"datapath clocked at 50 MHz, {corner}",
        f".lib cornerMOSlv.lib {model}",
        f".include {kit}",
        f".include {os.path.abspath(netlist)}",
        f".temp {temp}",
        f"Vdd VDDD 0 {vdd}",
        "Vss VSSD 0 0",
        f"Vclk clk_source 0 PULSE(0 {vdd} {FIRST_EDGE * 1e9:g}n {EDGE * 1e9:g}n {EDGE * 1e9:g}n "
        f"{(PERIOD / 2 - EDGE) * 1e9:g}n {PERIOD * 1e9:g}n)",
        "Rclk clk_source CLK 50",
    ]
    # reset is held from time zero so the state does not depend on the operating point
    reset_again = edge_time(len(CODES)) + PERIOD / 4
    rst = [(0, 0), (RELEASE, 0), (RELEASE + EDGE, 1), (reset_again, 1), (reset_again + EDGE, 0)]
    lines.append(f"Vrst RST_N 0 {pwl(rst, vdd)}")
    for bit in range(8):
        points = [(0, 1)]
        level = 1
        for k, code in enumerate(CODES):
            change = edge_time(k) - PERIOD / 4
            new = (code >> bit) & 1
            if new != level:
                points += [(change, level), (change + EDGE, new)]
                level = new
        lines.append(f"Vd{bit} D{bit} 0 {pwl(points, vdd)}")
    ports = " ".join(f"D{i}" for i in range(8)) + " " + " ".join(f"cell{i}" for i in range(OUTPUTS))
    lines.append(f"Xdut VDDD VSSD CLK RST_N {ports} datapath")
    lines += [f"Cload{i} cell{i} 0 {LOAD:g}" for i in range(OUTPUTS)]
    vectors = " ".join(["v(CLK)", "v(RST_N)"] + [f"v(cell{i})" for i in range(OUTPUTS)])
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran {STEP * 1e12:g}p {stop * 1e9:g}n",
        f"wrdata waves.txt {vectors}",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossings(t, v, level, rising):
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for i in index:
        if rising is not None and above[i + 1] != rising:
            continue
        times.append(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return np.array(times)


def run(netlist, corner, out):
    directory = os.path.join(out, corner)
    os.makedirs(directory, exist_ok=True)
    shutil.copy(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/ngspice/.spiceinit", directory)
    stop = edge_time(len(CODES)) + PERIOD
    with open(os.path.join(directory, "deck.cir"), "w") as f:
        f.write(deck(netlist, corner, stop))
    env = dict(os.environ, PDK="ihp-sg13g2", TMPDIR="/tmp")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=directory, env=env,
                            capture_output=True, text=True)
    with open(os.path.join(directory, "ngspice.log"), "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.exists(os.path.join(directory, "waves.txt")):
        return corner, None, [f"ngspice failed with code {result.returncode}"]
    log = (result.stdout + result.stderr).lower()
    notes = []
    if "transient op" in log or "gmin stepping failed" in log or "source stepping failed" in log:
        notes.append("operating point failed, transient start used")
    data = np.loadtxt(os.path.join(directory, "waves.txt"), skiprows=1)
    return corner, analyse(data, CORNERS[corner][1]), notes


def analyse(data, vdd):
    t, clk, cells = data[:, 0], data[:, 1], data[:, 3:3 + OUTPUTS]
    half = vdd / 2
    errors = []

    def logic(when):
        return [int(np.interp(when, t, cells[:, i]) > half) for i in range(OUTPUTS)]

    for when, label in ((RELEASE - 0.5e-9, "in reset"), (FIRST_EDGE - 0.5e-9, "before first edge")):
        if any(logic(when)):
            errors.append(f"{label}: {logic(when)}")
    rises = crossings(t, clk, half, True)
    delays = {"binary": [], "unary": []}
    glitches = 0
    previous = [0] * OUTPUTS
    for k, code in enumerate(CODES + [None]):
        expected = reference(code) if code is not None else [0] * OUTPUTS
        sample = edge_time(k) + PERIOD / 2 - 0.3e-9
        got = logic(sample)
        if got != expected:
            errors.append(f"edge {k} code {code}: got {got}, expected {expected}")
        if code is None:
            break
        clock = rises[np.argmin(abs(rises - edge_time(k)))]
        for i in range(OUTPUTS):
            window = (t > clock) & (t < sample)
            times = crossings(t[window], cells[window, i], half, None)
            if expected[i] != previous[i]:
                if len(times):
                    delays["binary" if i < 4 else "unary"].append(times[-1] - clock)
                glitches += max(len(times) - 1, 0)
            else:
                glitches += len(times)
        previous = expected
    return errors, delays, glitches


def span(delays):
    return f"{min(delays) * 1e9:.3f} .. {max(delays) * 1e9:.3f}" if delays else "none"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--out", default="build/rtl/spice")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    args = parser.parse_args()
    with ThreadPoolExecutor(len(args.corners)) as pool:
        results = list(pool.map(lambda c: run(args.netlist, c, args.out), args.corners))
    failed = False
    print("corner  supply  temp  codes  errors  glitches  binary clk-to-out ns  unary clk-to-out ns")
    for corner, analysis, notes in results:
        model, vdd, temp = CORNERS[corner]
        if analysis is None:
            print(f"{corner:6}  {vdd:.2f} V  {temp:4}  " + "; ".join(notes))
            failed = True
            continue
        errors, delays, glitches = analysis
        print(f"{corner:6}  {vdd:.2f} V  {temp:4}  {len(CODES):5}  {len(errors):6}  {glitches:8}  "
              f"{span(delays['binary']):>20}  {span(delays['unary']):>19}")
        for line in errors[:10] + notes:
            print(f"    {line}")
        failed |= bool(errors)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
