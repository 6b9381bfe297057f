import numpy as np
import pytest

from shimstep import por_hold
from shimstep.waveform import MeasurementError

TIME = np.linspace(0, 60e-6, 6001)
SLOW = np.linspace(0, 1.2e-3, 12001)


def ramp(start, length, final, time=TIME):
    return np.interp(time, [start, start + length], [0.0, final])


def step(when, level=1.2, time=TIME):
    return np.where(time >= when, level, 0.0)


def case(vddl, vddh, reset, wrong=(), thru=None, pad=None):
    """A case whose detector and forced shifters follow VDDH while VDDL is absent."""
    absent = vddl < 0.12
    vectors = {"vddl": vddl, "vddh": vddh, "rst": reset, "det": np.where(absent, vddh, 0.0),
               "thru": vddh.copy() if thru is None else thru, "pad": np.zeros_like(vddh) if pad is None else pad}
    for name in wrong:
        vectors[name] = vddh - vectors[name]
    return vectors


def bench(cases):
    return {f"{signal}_{name}": values for name, signals in cases.items() for signal, values in signals.items()}


def dipped(level, start=40e-6, length=5e-6):
    vddl = ramp(1e-6, 1e-6, 1.2)
    vddl[(TIME > start) & (TIME < start + length)] = level
    return vddl


# HOLD

def test_hold_after_the_later_supply_in_either_order():
    vddl, vddh = ramp(1e-6, 1e-6, 1.2), ramp(7e-6, 10e-6, 3.3)
    # VDDH reaches 90% at 16 us, reset releases at 20 us
    assert por_hold.hold(TIME, vddl, vddh, step(20e-6)) == pytest.approx(4e-6, abs=0.02e-6)
    assert por_hold.hold(TIME, ramp(7e-6, 10e-6, 1.2), ramp(1e-6, 1e-6, 3.3), step(20e-6)) == \
        pytest.approx(4e-6, abs=0.02e-6)


def test_early_release_is_negative():
    vddl, vddh = ramp(1e-6, 1e-6, 1.2), ramp(7e-6, 10e-6, 3.3)
    assert por_hold.hold(TIME, vddl, vddh, step(12e-6)) == pytest.approx(-4e-6, abs=0.02e-6)


def test_dip_counts_from_recovery():
    vddl = dipped(0.0, length=1e-6)
    vddh = ramp(1e-6, 1e-6, 3.3)
    reset = step(10e-6) * (vddl > 0.6)
    held = reset * ((TIME < 40e-6) | (TIME > 43e-6))
    assert por_hold.hold(TIME, vddl, vddh, held) == pytest.approx(2e-6, abs=0.02e-6)
    # reset that only follows VDDL down and up is not a reset
    assert por_hold.hold(TIME, vddl, vddh, reset) < 0


def test_least_hold_is_taken_in_both_orders():
    cases = {
        "first": case(ramp(1e-6, 1e-6, 1.2), ramp(7e-6, 1e-6, 3.3), step(12e-6)),
        "second": case(ramp(7e-6, 1e-6, 1.2), ramp(1e-6, 1e-6, 3.3), step(9e-6)),
    }
    for order in (("first", "second"), ("second", "first")):
        holds, overlaps, missed, gates, errors, judged = por_hold.measure(TIME, bench(cases), order)
        assert min(holds.values()) == pytest.approx(1.1e-6, abs=0.02e-6)
        assert holds["first"] == pytest.approx(4.1e-6, abs=0.02e-6)
        assert errors == 0 and judged and missed == []


def test_reset_never_released_fails():
    with pytest.raises(MeasurementError):
        por_hold.hold(TIME, ramp(1e-6, 1e-6, 1.2), ramp(7e-6, 1e-6, 3.3), np.zeros_like(TIME))


# SAFE STATE

def test_wrong_safe_state_is_counted():
    vddl, vddh = ramp(7e-6, 1e-6, 1.2), ramp(1e-6, 1e-6, 3.3)
    cases = {"vddh_first": case(vddl, vddh, step(12e-6), wrong=("thru", "pad"))}
    assert por_hold.measure(TIME, bench(cases), ("vddh_first",))[4] == 2


def test_a_case_without_vddl_absent_judges_no_safe_state():
    cases = {"vddl_first": case(ramp(1e-6, 1e-6, 1.2), ramp(7e-6, 1e-6, 3.3), step(12e-6))}
    assert por_hold.measure(TIME, bench(cases), ("vddl_first",))[4:] == (0, False)


# PROBE

def test_probe_level_is_read_from_its_file(tmp_path):
    path = tmp_path / "por_probe.txt"
    path.write_text("0.7425\n")
    assert por_hold.working_level(path) == pytest.approx(0.7425)


def test_probe_that_never_switches_or_a_garbled_level_fails(tmp_path):
    path = tmp_path / "por_probe.txt"
    for text in ("the probe does not switch at full VDDL\n", "", "-0.2\n", "nan\n"):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            por_hold.working_level(path)


# SLOW RAMPS

def slow_case(vddl_start, vddh_start, released):
    vddl, vddh = ramp(vddl_start, 1e-3, 1.2, SLOW), ramp(vddh_start, 1e-3, 3.3, SLOW)
    return case(vddl, vddh, step(released, time=SLOW))


def test_release_level_is_taken_on_the_later_supply():
    cases = {"vddh_first": slow_case(0.0, -0.2e-3, 0.8e-3), "vddl_first": slow_case(-0.2e-3, 0.0, 0.8e-3)}
    levels = por_hold.release_levels(SLOW, bench(cases), ("vddh_first", "vddl_first"))
    # VDDL later: 0.96 V at release at 0.8 ms; VDDH later: 2.64 V
    assert levels["vddh_first"][0] == "vddl" and levels["vddh_first"][1] == pytest.approx(0.96, abs=0.002)
    assert levels["vddl_first"][0] == "vddh" and levels["vddl_first"][1] == pytest.approx(2.64, abs=0.005)
    assert por_hold.release_margin(levels, 0.72) == pytest.approx(0.24, abs=0.002)


def test_release_under_the_working_level_is_negative_in_both_orders():
    cases = {"early": slow_case(0.0, -0.2e-3, 0.5e-3), "late": slow_case(0.0, -0.2e-3, 0.7e-3)}
    for order in (("early", "late"), ("late", "early")):
        levels = por_hold.release_levels(SLOW, bench(cases), order)
        assert por_hold.release_margin(levels, 0.72) == pytest.approx(-0.12, abs=0.002)


def test_no_case_with_vddl_later_fails():
    levels = por_hold.release_levels(SLOW, bench({"vddl_first": slow_case(-0.2e-3, 0.0, 0.8e-3)}), ("vddl_first",))
    with pytest.raises(MeasurementError):
        por_hold.release_margin(levels, 0.72)


# PARTIAL DIPS

def test_partial_dip_needs_a_reset_only_under_the_working_level():
    vddh = ramp(1e-6, 1e-6, 3.3)
    released = step(10e-6)
    held = released * ((TIME < 40.5e-6) | (TIME > 55e-6))
    cases = {"missed": case(dipped(0.6), vddh, released), "reset": case(dipped(0.6), vddh, held),
             "working": case(dipped(0.7), vddh, released)}
    names = ("missed", "reset", "working")
    holds, _, missed, gates, _, _ = por_hold.measure(TIME, bench(cases), names, names, working=0.65)
    assert missed == ["missed"]
    assert set(holds) == {"reset"}
    assert holds["reset"] == pytest.approx(10e-6, abs=0.05e-6)


def test_partial_dips_without_a_working_level_fail():
    cases = {"dip": case(dipped(0.6), ramp(1e-6, 1e-6, 3.3), step(10e-6))}
    with pytest.raises(MeasurementError):
        por_hold.measure(TIME, bench(cases), ("dip",), ("dip",))


def test_dip_that_never_recovers_fails():
    vddl = np.where(TIME > 40e-6, 0.6, ramp(1e-6, 1e-6, 1.2))
    with pytest.raises(MeasurementError):
        por_hold.dip(TIME, vddl)


def test_dip_gates_are_reported_at_the_end_of_the_dip_and_after():
    vddh = ramp(1e-6, 1e-6, 3.3)
    thru = np.where((TIME > 40.1e-6) & (TIME < 46e-6), 3.3, 0.0)
    pad = 3.3 - thru
    reset = step(10e-6) * ((TIME < 40.5e-6) | (TIME > 55e-6))
    cases = {"dip_partial": case(dipped(0.6), vddh, reset, thru=thru, pad=pad)}
    gates = por_hold.measure(TIME, bench(cases), ("dip_partial",), ("dip_partial",), working=0.65)[3]
    lowest, held, thru_end, pad_end, thru_after, pad_after = gates["dip_partial"]
    assert lowest == pytest.approx(0.6) and held
    assert (thru_end, pad_end, thru_after, pad_after) == pytest.approx((3.3, 0.0, 0.0, 3.3), abs=0.01)


# OVERLAP

def test_overlap_is_the_longest_stretch_with_both_gates_up():
    vddl, vddh = ramp(1e-6, 1e-6, 1.2), ramp(1e-6, 1e-6, 3.3)
    thru = np.where(TIME >= 30e-6, 3.3, 0.0)
    long = np.where(TIME < 30.2e-6, 3.3, 0.0) * (TIME > 2e-6)
    short = np.where(TIME < 30.1e-6, 3.3, 0.0) * (TIME > 2e-6)
    for pad, expected in ((long, 0.2e-6), (short, 0.1e-6), (3.3 - thru, 0.0)):
        vectors = bench({"bit": case(vddl, vddh, step(10e-6), thru=thru, pad=pad)})
        assert por_hold.overlap(TIME, vectors, "bit") == pytest.approx(expected, abs=0.011e-6)
    # two stretches in either order give the longer one
    twice = long * (TIME < 30.05e-6) + np.where((TIME > 50e-6) & (TIME < 50.3e-6), 3.3, 0.0)
    twice_reversed = np.where((TIME > 30e-6) & (TIME < 30.3e-6), 3.3, 0.0) + np.where((TIME > 50e-6) & (TIME < 50.05e-6), 3.3, 0.0)
    both = np.where(TIME >= 30e-6, 3.3, 0.0)
    for pad in (twice, twice_reversed):
        assert por_hold.overlap(TIME, bench({"bit": case(vddl, vddh, step(10e-6), thru=both, pad=pad)}), "bit") == \
            pytest.approx(0.3e-6, abs=0.011e-6)


def test_overlap_before_a_dip_is_left_out():
    vddh = ramp(1e-6, 1e-6, 3.3)
    thru = np.where(TIME < 30.2e-6, 3.3, 0.0) + np.where(TIME > 40.1e-6, 3.3, 0.0)
    pad = np.where((TIME > 30e-6) & (TIME < 40.2e-6), 3.3, 0.0)
    reset = step(10e-6) * ((TIME < 40.5e-6) | (TIME > 55e-6))
    vectors = bench({"dip_bit": case(dipped(0.6), vddh, reset, thru=thru, pad=pad)})
    assert por_hold.overlap(TIME, vectors, "dip_bit") == pytest.approx(0.2e-6, abs=0.011e-6)
    overlaps = por_hold.measure(TIME, vectors, ("dip_bit",), ("dip_bit",), working=0.65)[1]
    assert overlaps["dip_bit"] == pytest.approx(0.1e-6, abs=0.011e-6)


# FILES

def test_main_fails_on_missing_or_garbled_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert por_hold.main() == 1
    (tmp_path / "por_probe.txt").write_text("0.75\n")
    (tmp_path / "por.txt").write_text("0 1 2\n1e-9 1 x\n")
    assert por_hold.main() == 1
    assert "hold_us" not in capsys.readouterr().out
