import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the DAC with its datapath over a full-scale sine, and the scan controller idle on the same clock
DECKS = {
    "scan": ("benches/scan_power.sp", ["scan_mw", "cycle_change_pct", "shift_clock_v", "update_clock_v", "low_v",
                                       "high_v"]),
    "dac": ("benches/power.sp", ["total_mw", "vdda_mw", "vddd_mw"]),
}
# the idle draw repeats every cycle once settled
SETTLED_PCT = 2.0
# a gated clock that reaches this fraction of the supply has let an edge through, and an output that
# strays this far from its rail has lost its reset level
GATE_CLOSED = 0.1


def printed(text, names):
    """The values that ngspice's print wrote as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times")
        value = float(found[0])
        if not math.isfinite(value):
            raise ValueError(f"{name} = {value}")
        values[name] = value
    return values


def deck(path):
    text = (ROOT / path).read_text()
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    title, rest = text.split("\n", 1)
    includes = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return "\n".join([title] + includes + [rest])


def simulate(name, path, names):
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck(path))
    init = folder.parent / ".spiceinit"
    if not init.exists():
        init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?m)^Error|error:", log):
        sys.exit(f"ngspice failed in {folder}; see {folder / 'deck.log'}")
    # a failed operating point becomes a transient one silently, and KLU is the first to lose it
    if "Transient op started" in log:
        sys.exit(f"no operating point in {folder}; see {folder / 'deck.log'}")
    try:
        return printed(result.stdout, names)
    except ValueError as error:
        sys.exit(f"{folder}: {error}")


def main():
    vddd = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_vddd", os.environ["SIGNOFF_VDD"])))
    # make scan-power runs the scan deck alone, at any corner
    names = os.environ.get("BECTRIM_POWER_DECKS", " ".join(DECKS)).split()
    values = {name: simulate(name, *DECKS[name]) for name in names}
    scan = values["scan"]

    if scan["cycle_change_pct"] > SETTLED_PCT:
        sys.exit(f"the scan controller's draw moved {scan['cycle_change_pct']:.2f} % from one cycle to the next")
    for gate in ("shift_clock_v", "update_clock_v"):
        if scan[gate] > GATE_CLOSED * vddd:
            sys.exit(f"{gate} reached {scan[gate]:.3f} V with its gate closed")
    if scan["low_v"] > GATE_CLOSED * vddd or scan["high_v"] < (1 - GATE_CLOSED) * vddd:
        sys.exit(f"the scan controller's outputs left their reset levels: {scan['low_v']:.3f} V low, "
                 f"{scan['high_v']:.3f} V high")
    if "dac" not in values:
        print(f"scan_mw = {scan['scan_mw']:.6f}")
        return
    dac = values["dac"]

    print("total_mw is dac_mw, the DAC and datapath deck, plus scan_mw, the idle scan controller deck")
    print(f"dac_mw = {dac['total_mw']:.5f}")
    print(f"scan_mw = {scan['scan_mw']:.6f}")
    print(f"vdda_mw = {dac['vdda_mw']:.5f}")
    print(f"datapath_mw = {dac['vddd_mw']:.5f}")
    print(f"vddd_mw = {dac['vddd_mw'] + scan['scan_mw']:.5f}")
    print(f"total_mw = {dac['total_mw'] + scan['scan_mw']:.5f}")


if __name__ == "__main__":
    main()
