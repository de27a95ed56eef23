import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from spectrum import read_waveform  # noqa: E402

POINTS = 16
WARM = 2
# the reset selection, sel[149] first
SELECTION = "".join(str(bit) for bit in reversed(
    [1, 0] + [1, 1, 0, 0] + [1] * 4 + [0] * 4 + [1] * 8 + [0] * 8 + [1, 1, 1, 1, 0, 0, 0, 0] * 15))


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    run = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "bench.vvp"), str(ROOT / "model" / "dac.sv"),
                          str(ROOT / "benches" / "model_bench.sv")], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


def play(folder, codes, parameters=None):
    (folder / "codes.txt").write_text("".join(f"{code}\n" for code in [0] * WARM + codes))
    command = ["vvp", "-n", str(folder / "bench.vvp"), f"+codes={folder / 'codes.txt'}",
               f"+output={folder / 'out.txt'}", f"+selection={SELECTION}", f"+points={POINTS}", f"+warm={WARM}"]
    if parameters is not None:
        (folder / "parameters.txt").write_text(parameters)
        command.append(f"+dac_parameters={folder / 'parameters.txt'}")
    run = subprocess.run(command, capture_output=True, text=True)
    assert run.returncode == 0 and "FATAL" not in run.stdout, run.stdout + run.stderr
    return read_waveform(folder / "out.txt", len(codes) * POINTS, 2)


def test_ideal_units_without_a_parameter_file(bench):
    differential, ioutp = play(bench, [255, 0, 128, 1])
    settled = [ioutp[update * POINTS + POINTS - 1] for update in range(4)]
    assert settled == pytest.approx([255 * 2e-6 * 400, 0.0, 128 * 2e-6 * 400, 2e-6 * 400], abs=1e-7)
    assert differential[POINTS - 1] == pytest.approx(0.204, abs=1e-6)
    assert differential[2 * POINTS - 1] == pytest.approx(-0.204, abs=1e-6)


def on_cells(code):
    """The cells that code steers to IOUTP: the binary ones by its low bits, then its high bits' count of unary ones."""
    return [index for index in range(4) if code >> index & 1] + list(range(4, 4 + (code >> 4)))


WEIGHTS = [1, 2, 4, 8] + [16] * 15


def test_every_code_settles_at_its_weight(bench):
    codes = list(range(256))
    _, ioutp = play(bench, codes)
    settled = [ioutp[update * POINTS + POINTS - 1] for update in range(256)]
    expected = [sum(WEIGHTS[index] for index in on_cells(code)) * 2e-6 * 400 for code in codes]
    assert settled == pytest.approx(expected, abs=1e-7)


def test_each_cell_conductance_loads_its_output(bench):
    # each cell its own conductance, so that a cell left out of a sum shows
    conductance = [(1 + index) * 1e-9 for index in range(19)]
    parameters = "".join(f"conductance {index} {value!r}\n" for index, value in enumerate(conductance))
    codes = [255, 0, 128, 5, 90]
    differential, ioutp = play(bench, codes, parameters)
    for update, code in enumerate(codes):
        volts = []
        for cells in (on_cells(code), [index for index in range(19) if index not in on_cells(code)]):
            current = sum(WEIGHTS[index] * 2e-6 + conductance[index] * 0.1 for index in cells)
            volts.append(current / (1 / 400 + sum(conductance[index] for index in cells)))
        last = update * POINTS + POINTS - 1
        assert ioutp[last] == pytest.approx(volts[0], abs=1e-7)
        assert ioutp[last] - differential[last] == pytest.approx(volts[1], abs=1e-7)


def test_a_unit_and_a_late_cell_move_the_output(bench):
    # U1 takes sel30..37, and sel30 is on at reset
    parameters = "unit 30 3e-06\ndelay_p 4 5e-09\ndelay_n 4 5e-09\n"
    _, ioutp = play(bench, [16], parameters)
    assert ioutp[POINTS - 1] == pytest.approx(16.5 * 2e-6 * 400, abs=1e-7)
    # the cell switches 5 ns, four points, after the falling edge
    assert ioutp[2] == pytest.approx(0.0, abs=1e-9)
    assert ioutp[5] > 0.5 * ioutp[POINTS - 1]


def test_unknown_parameter_fails(bench):
    (bench / "codes.txt").write_text("0\n" * 3)
    (bench / "parameters.txt").write_text("unti 3 1e-06\n")
    run = subprocess.run(["vvp", "-n", str(bench / "bench.vvp"), f"+codes={bench / 'codes.txt'}",
                          f"+output={bench / 'out.txt'}", f"+selection={SELECTION}", "+points=16", "+warm=1",
                          f"+dac_parameters={bench / 'parameters.txt'}"], capture_output=True, text=True)
    assert run.returncode != 0 or "FATAL" in run.stdout
