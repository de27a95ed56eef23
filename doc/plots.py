import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tester import endpoint_inl  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from spectrum import read_waveform, spectrum as amplitudes  # noqa: E402

UPDATES, POINTS, CYCLES, LAST_BIN, RATE = 4096, 16, 401, 2048, 50e6


def inl(run, out):
    rows = [line.split(",") for line in (Path(run) / "curves.csv").read_text().splitlines()]
    names = rows[0][1:]
    curves = {name: [float(row[1 + index]) for row in rows[1:]] for index, name in enumerate(names)}
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    labels = {"before": "reset selection, 27 C", "after_-40": "trimmed, -40 C", "after_27": "trimmed, 27 C",
              "after_105": "trimmed, 105 C"}
    for name, curve in curves.items():
        axis.plot(range(256), endpoint_inl(curve), label=labels.get(name, name), linewidth=0.9)
    axis.set_xlabel("code")
    axis.set_ylabel("INL (LSB)")
    axis.set_xlim(0, 255)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"{Path(run).name}, extracted unary cells", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def settling(run, out):
    rows = [line.split() for line in (Path(run) / "waveform.txt").read_text().splitlines() if line.strip()]
    time = [float(row[0]) * 1e9 for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    top.plot(time, [float(row[1]) for row in rows], linewidth=0.9)
    top.set_ylabel("IOUTP (V)")
    bottom.plot(time, [float(row[3]) for row in rows], label="gp of U8", linewidth=0.9)
    bottom.plot(time, [float(row[5]) for row in rows], label="gn of U8", linewidth=0.9)
    bottom.set_ylabel("gate (V)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.set_xlim(40, 140)
    top.set_title(f"{Path(run).name}, extracted unary cells", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def spectrum(run, out):
    differential = read_waveform(Path(run) / "model" / "sine.txt", UPDATES * POINTS, 2)[0]
    amplitude = amplitudes(differential)
    bins = range(1, LAST_BIN + 1)
    levels = [20 * math.log10(max(amplitude[index], 1e-30) / amplitude[CYCLES]) for index in bins]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot([index * RATE / UPDATES / 1e6 for index in bins], levels, linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_xlim(0, 25)
    axis.set_ylim(-120, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"{Path(run).name}, model, 4.895 MHz full-scale sine at 50 MS/s", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    {"inl": inl, "settling": settling, "spectrum": spectrum}[sys.argv[1]](sys.argv[2], sys.argv[3])
