# The converter and the model on one sine (make dynamic)
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))

import dynamic  # noqa: E402

VDD = 1.8
LSB = VDD / 256


def test_deck_phase_reads_degrees(tmp_path):
    assert dynamic.deck_phase(dynamic.DECK) == pytest.approx(0.3, abs=1e-4)
    deck = tmp_path / "deck.sp"
    deck.write_text(".param fsine=1meg amplitude=0.8 phase=90\n")
    assert dynamic.deck_phase(deck) == pytest.approx(math.pi / 2)
    deck.write_text(".param fsine=1meg amplitude=0.8\n")
    with pytest.raises(ValueError, match="no phase"):
        dynamic.deck_phase(deck)


def runs(count=5):
    source = 0.9 + 0.8 * np.sin(np.arange(count))
    spice = {"codes": [100, 120, 140, 160, 180][:count], "source": source, "held": source - 1.5 * LSB,
             "instants": np.arange(count) * 500e-9}
    model = {"codes": [101, 120, 142, 160, 179][:count], "source": source + 0.01 * LSB,
             "held": source - 2.25 * LSB}
    return spice, model


def test_compare_leaves_out_the_first_conversion():
    spice, model = runs()
    result = dynamic.compare(spice, model, VDD)
    assert [row["conversion"] for row in result["rows"]] == [2, 3, 4, 5]
    # the first conversion's 1 LSB is not counted, the third's 2 LSB is
    assert result["code_difference"] == 2
    assert result["held_worst"] == pytest.approx(0.75, abs=1e-6)
    assert result["held_mean"] == pytest.approx(-0.75, abs=1e-6)
    assert result["lag_largest"] == pytest.approx(1.5)
    assert result["rows"][0]["held_spice"] == pytest.approx(-1.5)
    assert result["rows"][0]["held_model"] == pytest.approx(-2.26, abs=1e-6)


def test_compare_refuses_sines_out_of_step():
    spice, model = runs()
    model["source"] = model["source"] + 0.2 * LSB
    with pytest.raises(ValueError, match="not aligned"):
        dynamic.compare(spice, model, VDD)


def test_record_writes_each_corner_and_each_failure():
    spice, model = runs()
    results = {"tt": dynamic.compare(spice, model, VDD)}
    page = "Intro.\n\n.. begin dynamic\nstale block\n.. end dynamic\n"
    out = dynamic.record(results, {"ss_cold": "sine.txt is missing"}, "``make dynamic`` on commit abc1234", page)
    assert out.startswith("Intro.") and out.endswith(".. end dynamic\n") and "stale block" not in out
    assert "At tt (``make dynamic`` on commit abc1234" in out
    assert "conversions 2 to 5, the largest code difference is 2 LSB" in out
    assert "   * - 3\n     - " in out
    assert "At ss_cold the comparison gave no result (``make dynamic`` on commit abc1234): sine.txt is missing" in out
    with pytest.raises(ValueError, match="markers"):
        dynamic.record(results, {}, "name", "no markers\n")
