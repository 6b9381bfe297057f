import numpy as np
import pytest

from shimstep import offset
from shimstep.waveform import MeasurementError

PERIOD = 200e-9
STEP = 0.2e-3
SHIFTER = 2e-9  # the shifted strobe follows the strobe on VDDL by this much


def staircase_run(threshold, gain=1.0, hold_error=0.0, start=-4.8e-3, periods=49, descending=False,
                  strays=(), settle=20e-9):
    """Strobes, a differential staircase and an ideal comparator with the given hold and threshold.

    The comparator decides on the held difference gain * input + hold_error against threshold. Both
    latch outputs rise together to 1 V over the first 20 ns of each evaluation and split settle after
    the shifted strobe rises, when the held difference moves 1 mV towards the decision. cmp reads high
    for the first 10 ns of each evaluation, shows the decision from the split on, and is cleared once
    the shifted strobe falls."""
    time = np.arange(0, periods * PERIOD + 5e-9, 0.5e-9)
    phase = np.mod(time, PERIOD)
    period = np.floor(time / PERIOD).astype(int)
    strobe = np.where(phase >= 0.5 * PERIOD, 1.2, 0.0)
    high = (phase >= 0.5 * PERIOD + SHIFTER) | (phase < SHIFTER) & (period > 0)
    g_strobe = np.where(high, 3.3, 0.0)
    evaluation = np.where(phase < SHIFTER, period - 1, period).clip(0, periods - 1)
    since = np.where(phase >= 0.5 * PERIOD + SHIFTER, phase - 0.5 * PERIOD - SHIFTER, phase + 0.5 * PERIOD - SHIFTER)
    stepped = np.where(phase >= 50e-9, period, period - 1).clip(0, periods - 1)
    levels = start + STEP * np.arange(periods)
    if descending:
        levels = levels[::-1]
    decided = gain * levels + hold_error > threshold
    for stray in strays:
        decided[stray] = not decided[stray]
    split = high & (since >= settle)
    winner = split & decided[evaluation]
    loser = split & ~decided[evaluation]
    difference = levels[stepped]
    held = gain * difference + hold_error + np.where(winner, 1e-3, 0.0) - np.where(loser, 1e-3, 0.0)
    common = np.where(high, np.minimum(since / 20e-9, 1.0), 0.0)
    outb = np.where(winner, 3.3, np.where(loser, 0.0, common))
    outa = np.where(loser, 3.3, np.where(winner, 0.0, common))
    out = np.where(high & (since < 10e-9), 1.2, 0.0)
    out = np.where(winner, 1.2, out)
    vectors = {"strobe": strobe, "g_strobe": g_strobe, "inp": 0.6 + difference / 2, "inn": 0.6 - difference / 2,
               "gp": 0.6 + held / 2, "gn": 0.6 - held / 2, "outa": outa, "outb": outb, "cmp": out,
               "vddl": np.full_like(time, 1.2), "vddh": np.full_like(time, 3.3)}
    return time, vectors


@pytest.mark.parametrize("threshold, gain, hold_error, expected", [
    (1.0e-3, 0.7, -0.6e-3, 1.6e-3 / 0.7),
    (-1.3e-3, 1.0, 0.4e-3, -1.7e-3),
])
def test_known_offset_and_hold(threshold, gain, hold_error, expected):
    for descending in (False, True):
        difference, held, decided = offset.decisions(*staircase_run(threshold, gain, hold_error, descending=descending))
        assert len(decided) == 49
        found, contradicted = offset.offset(difference, decided)
        assert found == pytest.approx(expected, abs=0.1e-3)
        assert contradicted == 0
        held_found, _ = offset.offset(held, decided)
        assert held_found == pytest.approx(threshold, abs=0.1e-3)
        measured_gain, measured_error = offset.hold(difference, held)
        assert measured_gain == pytest.approx(gain, abs=0.005)
        assert measured_error == pytest.approx(hold_error, abs=0.02e-3)


def test_decision_is_read_at_the_end_of_the_evaluation():
    # the outputs are high for the first 10 ns of every evaluation and decide only 5 ns before its end
    difference, _, decided = offset.decisions(*staircase_run(0.5e-3, settle=95e-9))
    assert decided.any() and not decided.all()
    assert offset.offset(difference, decided)[0] == pytest.approx(0.5e-3, abs=0.1e-3)


def test_swapped_hold_nodes_give_a_negative_gain():
    time, vectors = staircase_run(0.0, gain=0.9)
    vectors["gp"], vectors["gn"] = vectors["gn"], vectors["gp"]
    difference, held, _ = offset.decisions(time, vectors)
    assert offset.hold(difference, held)[0] == pytest.approx(-0.9, abs=0.005)


@pytest.mark.parametrize("stray", [10, 40])
def test_one_stray_decision_on_either_side_does_not_move_the_threshold(stray):
    difference, _, decided = offset.decisions(*staircase_run(0.75e-3, strays=(stray,)))
    found, contradicted = offset.offset(difference, decided)
    assert found == pytest.approx(0.7e-3, abs=0.05e-3)
    assert contradicted == 1


def test_wrong_decisions_beyond_3mv_are_counted():
    # levels from -4.9 to +4.7 mV, so that none lies on the 3 mV limit
    difference, _, decided = offset.decisions(*staircase_run(-3.6e-3, start=-4.9e-3))
    assert offset.wrong_beyond(difference, decided) == 3
    difference, _, decided = offset.decisions(*staircase_run(3.6e-3, start=-4.9e-3))
    assert offset.wrong_beyond(difference, decided) == 3
    difference, _, decided = offset.decisions(*staircase_run(0.5e-3, start=-4.9e-3))
    assert offset.wrong_beyond(difference, decided) == 0


def test_staircase_that_never_crosses_fails():
    with pytest.raises(MeasurementError):
        difference, _, decided = offset.decisions(*staircase_run(6e-3))
        offset.offset(difference, decided)


@pytest.mark.parametrize("spoil", ["missing", "nan", "short", "flat"])
def test_missing_or_broken_vector_fails(spoil):
    time, vectors = staircase_run(0.0)
    if spoil == "missing":
        del vectors["gn"]
    elif spoil == "nan":
        vectors["cmp"][100] = np.nan
    elif spoil == "short":
        vectors["inp"] = vectors["inp"][:-1]
    else:
        vectors["outa"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        offset.decisions(time, vectors)


def test_main_fails_on_missing_or_garbled_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() == 1
    (tmp_path / "cmpoffset.txt").write_text("0 0 0 0.6 0.6 0.6 0.6 0 0 0 1.2 3.3\n")
    assert offset.main() == 1
    (tmp_path / "cmpoffset.txt").write_text("0 0 0 0.6 0.6 0.6 0.6 0 0 0 1.2 fail\n")
    assert offset.main() == 1
    assert "offset_mv" not in capsys.readouterr().out


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    time, vectors = staircase_run(0.3e-3, gain=0.95, hold_error=-0.1e-3)
    table = np.column_stack([time] + [vectors[name] for name in offset.COLUMNS])
    np.savetxt(tmp_path / "cmpoffset.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_mv"]) == pytest.approx(0.4 / 0.95, abs=0.1)
    assert float(printed["hold_gain"]) == pytest.approx(0.95, abs=0.005)
    assert float(printed["hold_error_mv"]) == pytest.approx(-0.1, abs=0.02)
    assert set(printed) == {"offset_mv", "held_offset_mv", "hold_gain", "hold_error_mv", "decision_errors",
                            "contradicted_decisions"}
