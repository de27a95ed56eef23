import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tester.scan import parse_vector  # noqa: E402

# the scan controller's outputs, as Verilog buses, in the order the bench writes them
OUTPUTS = (("tm", 1), ("sel", 150), ("selb", 150), ("tstb", 19), ("prkb", 19))
SOURCES = ["rtl/scan_levels_tb.sv", "rtl/scan_controller.sv"]
CELL_MODELS = ["verilog/sg13g2_udp.v", "verilog/sg13g2_stdcell.v"]


def net_names(name, width):
    """SPICE nets of a bus, most significant bit first as Verilog prints it."""
    return [name] if width == 1 else [f"{name}{bit}" for bit in reversed(range(width))]


def parse_levels(text, vectors):
    """Levels of each output net after reset and after each vector, each a dict of net to 0 or 1; any failed,
    unknown or missing output is fatal."""
    lines = text.splitlines()
    if not lines or lines[-1] != "done":
        sys.exit("the scan controller's simulation did not finish")
    lines = lines[:-1]
    if len(lines) != 1 + len(vectors):
        sys.exit(f"the scan controller's simulation wrote {len(lines)} states, expected {1 + len(vectors)}")
    states = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) != len(OUTPUTS) + 1:
            sys.exit(f"state {index}: {len(fields)} fields, expected {len(OUTPUTS) + 1}")
        levels = {}
        for (name, width), field in zip(OUTPUTS, fields):
            if len(field) != width:
                sys.exit(f"state {index}: {name} has {len(field)} bits, expected {width}")
            if set(field) - {"0", "1"}:
                sys.exit(f"state {index}: {name} is unknown or undriven ({field})")
            levels.update(zip(net_names(name, width), (int(bit) for bit in field)))
        # a chain of another length or order shows here before it shows in a level
        if index > 1 and fields[-1] != vectors[index - 2]:
            sys.exit(f"state {index}: SCAN_OUT gave {fields[-1]} while shifting, not the vector before it")
        states.append(levels)
    return states[0], states[1:]


def scan_levels(vectors, folder=None):
    """The levels that the RTL holds after reset, and after shifting each vector and loading the shadow register:
    (reset levels, [levels a vector])."""
    for vector in vectors:
        parse_vector(vector)
    if folder is None:
        with tempfile.TemporaryDirectory() as work:
            return scan_levels(vectors, work)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vectors.txt").write_text("".join(vector + "\n" for vector in vectors))
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    compiled = folder / "scan_levels.vvp"
    commands = [["iverilog", "-g2012", "-o", str(compiled)] + [str(ROOT / source) for source in SOURCES]
                + [str(cells / model) for model in CELL_MODELS],
                ["vvp", "-n", str(compiled), f"+vectors={folder / 'vectors.txt'}", f"+levels={folder / 'levels.txt'}",
                 f"+count={len(vectors)}"]]
    with open(folder / "scan_levels.log", "w") as log:
        for command in commands:
            # the kit's cell models draw a 'sorry' from Icarus for every edge-sensitive ifnone path
            if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
                sys.exit(f"{command[0]} failed; see {folder / 'scan_levels.log'}")
    if "FATAL" in (folder / "scan_levels.log").read_text().upper():
        sys.exit(f"the scan controller's bench stopped; see {folder / 'scan_levels.log'}")
    path = folder / "levels.txt"
    if not path.exists():
        sys.exit(f"no output {path}")
    return parse_levels(path.read_text(), vectors)

