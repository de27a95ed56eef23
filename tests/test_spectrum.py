import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from spectrum import inl_agreement, read_waveform, sfdr_dbc, spurs  # noqa: E402

COUNT = 4096 * 16
CYCLES = 401
LAST_BIN = 2048


def tone(spurs_dbc=(), count=COUNT):
    """A full-scale tone in bin CYCLES with a cosine of the given dBc in each bin of spurs_dbc."""
    values = [math.sin(2 * math.pi * CYCLES * n / count) for n in range(count)]
    for index, level in spurs_dbc:
        amplitude = 10 ** (level / 20)
        values = [value + amplitude * math.cos(2 * math.pi * index * n / count) for n, value in enumerate(values)]
    return values


def test_known_spur_level():
    sfdr, index = sfdr_dbc(tone([(3 * CYCLES, -60.0)]), CYCLES, LAST_BIN)
    assert index == 3 * CYCLES
    assert sfdr == pytest.approx(60.0, abs=0.01)


def test_spur_at_half_amplitude_reads_6_db_more():
    sfdr, _ = sfdr_dbc(tone([(3 * CYCLES, -60.0 - 20 * math.log10(2))]), CYCLES, LAST_BIN)
    assert sfdr == pytest.approx(66.02, abs=0.01)


@pytest.mark.parametrize("levels", [(-58.0, -64.0), (-64.0, -58.0)])
def test_largest_of_unequal_spurs_in_either_order(levels):
    bins = (2 * CYCLES, 1500)
    sfdr, index = sfdr_dbc(tone(list(zip(bins, levels))), CYCLES, LAST_BIN)
    assert sfdr == pytest.approx(58.0, abs=0.01)
    assert index == bins[levels.index(-58.0)]
    listed = spurs(tone(list(zip(bins, levels))), CYCLES, LAST_BIN, 2)
    assert [level for _, level in listed] == pytest.approx([-58.0, -64.0], abs=0.01)


def test_spur_above_the_band_is_left_out():
    sfdr, index = sfdr_dbc(tone([(LAST_BIN + 10, -40.0), (700, -62.0)]), CYCLES, LAST_BIN)
    assert index == 700
    assert sfdr == pytest.approx(62.0, abs=0.01)


def test_waveform_without_the_tone_fails():
    with pytest.raises(ValueError):
        sfdr_dbc([math.sin(2 * math.pi * 37 * n / COUNT) for n in range(COUNT)], CYCLES, LAST_BIN)
    with pytest.raises(ValueError):
        sfdr_dbc([0.0] * COUNT, CYCLES, LAST_BIN)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(ValueError):
        read_waveform(tmp_path / "absent.txt", 4)
    short = tmp_path / "short.txt"
    short.write_text("1.0 2.0\n3.0 4.0\n")
    with pytest.raises(ValueError):
        read_waveform(short, 3, 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1.0 2.0\n3.0 x\n")
    with pytest.raises(ValueError):
        read_waveform(garbled, 2, 2)
    for text in ("1.0 nan\n3.0 4.0\n", "1.0\n3.0 4.0\n"):
        garbled.write_text(text)
        with pytest.raises(ValueError):
            read_waveform(garbled, 2, 2)
    good = tmp_path / "good.txt"
    good.write_text("1.0 2.0\n3.0 4.0\n")
    assert read_waveform(good, 2, 2) == [[1.0, 3.0], [2.0, 4.0]]


def ramp(errors=None):
    errors = errors or {}
    return [(code + errors.get(code, 0.0)) * 2e-6 for code in range(256)]


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_agreement_takes_the_largest_difference_in_either_order(first, second):
    model = ramp({40: first, 200: second})
    agreement, code = inl_agreement(model, ramp())
    assert agreement == pytest.approx(0.3, abs=1e-9)
    assert code == (40 if first > second else 200)
    assert inl_agreement(ramp(), model)[0] == pytest.approx(0.3, abs=1e-9)


def test_agreement_ignores_gain_and_offset():
    scaled = [2 * value + 1e-6 for value in ramp({100: 0.2})]
    assert inl_agreement(scaled, ramp())[0] == pytest.approx(0.2, abs=1e-9)


def test_agreement_of_a_short_curve_fails():
    with pytest.raises(ValueError):
        inl_agreement(ramp()[:255], ramp())
