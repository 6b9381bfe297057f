import numpy as np
import pytest

from shimstep import cal, sequence
from shimstep.spice import ERRORS, SimulationError
from shimstep.waveform import MeasurementError

VDD, VDDH = 1.2, 3.3
PERIOD = 100e-9


def search_run(codes, held_mv, decisions, rep=0.60, step=0.007, ref=0.5825):
    """Three trials: comp lines carry each code while the strobe is low, the strobe is high for one period."""
    time = np.arange(0, 2 * PERIOD * (len(codes) + 1), 0.5e-9)
    strobe, cmp = np.zeros_like(time), np.zeros_like(time)
    lines = [np.zeros_like(time) for _ in range(3)]
    rep_tap, held_p = np.full_like(time, rep), np.full_like(time, 0.6)
    common = np.zeros_like(time)
    for index, code in enumerate(codes):
        start = 2 * PERIOD * index
        sampling = (time >= start) & (time < start + PERIOD)
        evaluating = (time >= start + PERIOD) & (time < start + 2 * PERIOD)
        strobe[evaluating] = VDDH
        cmp[evaluating] = VDD * decisions[index]
        for bit in range(3):
            lines[bit][sampling | evaluating] = VDD * ((code >> bit) & 1)
        rep_tap[sampling | evaluating] = rep - step * code
        # the held difference is right until the latch has risen halfway, then is pulled to the decision
        regenerating = (time >= start + PERIOD + 20e-9) & (time < start + 2 * PERIOD)
        held_p[evaluating] = 0.6 + held_mv[index] * 1e-3
        held_p[regenerating] += 5e-3 if decisions[index] else -5e-3
        common[evaluating] = np.clip((time[evaluating] - start - PERIOD) / 30e-9, 0, 1) * VDD
    wave = {"v(xdut.g_strobe)": strobe, "v(xdut.cmp)": cmp, "v(xdut.rep_tap)": rep_tap,
            "v(xdut.ref_tap)": np.full_like(time, ref), "v(xdut.xcmp.gp)": held_p, "v(xdut.xcmp.gn)": np.full_like(time, 0.6),
            "v(xdut.xcmp.outa)": common, "v(xdut.xcmp.outb)": common}
    wave |= {f"v(xdut.comp{bit})": lines[bit] for bit in range(3)}
    return time, wave


def test_trials_read_code_taps_held_difference_and_decision():
    found = cal.trials(*search_run([4, 2, 3], [-3.0, 8.5, 0.5], [0, 1, 1]), VDD, VDDH)
    assert [trial["code"] for trial in found] == [4, 2, 3]
    assert [trial["decision"] for trial in found] == [0, 1, 1]
    assert [trial["held"] * 1e3 for trial in found] == pytest.approx([-3.0, 8.5, 0.5], abs=1e-6)
    assert [trial["rep"] for trial in found] == pytest.approx([0.572, 0.586, 0.579])
    assert all(trial["ref"] == pytest.approx(0.5825) for trial in found)


def test_trials_fail_when_the_latch_never_regenerates():
    time, wave = search_run([4], [1.0], [1])
    wave["v(xdut.xcmp.outa)"][:] = 0
    wave["v(xdut.xcmp.outb)"][:] = 0
    with pytest.raises(MeasurementError):
        cal.trials(time, wave, VDD, VDDH)


def test_trials_need_a_strobe_and_every_node():
    time, wave = search_run([4], [1.0], [1])
    wave["v(xdut.g_strobe)"][:] = 0
    with pytest.raises(MeasurementError):
        cal.trials(time, wave, VDD, VDDH)
    time, wave = search_run([4], [1.0], [1])
    del wave["v(xdut.xcmp.gn)"]
    with pytest.raises(KeyError):
        cal.trials(time, wave, VDD, VDDH)


def test_tap_difference_is_the_worst_of_either_tap():
    found = [{"code": 4, "rep": 0.5720, "ref": 0.5825}, {"code": 2, "rep": 0.5860, "ref": 0.5835}]
    rep_taps = [0.600, 0.593, 0.586, 0.579, 0.5728, 0.565, 0.558, 0.551]
    ref_taps = [0.5825] * 8
    assert cal.tap_difference(found, rep_taps, ref_taps) == pytest.approx(1.0e-3)
    assert cal.tap_difference(found[::-1], rep_taps, ref_taps) == pytest.approx(1.0e-3)
    assert cal.tap_difference(found[:1], rep_taps, ref_taps) == pytest.approx(0.8e-3)
    with pytest.raises(MeasurementError):
        cal.tap_difference([], rep_taps, ref_taps)


def test_calibration_path_keeps_the_path_and_drops_the_line():
    path = sequence.calibration_path()
    names = [line.split()[0] for line in path.splitlines() if line and not line.startswith("*")]
    assert names[0] == ".subckt" and names[-1] == ".ends"
    for kept in ("xpor", "xdetect", "xctrl", "xcmp", "xcore", "xls_comp0", "xls_replica", "xls_strobe"):
        assert kept in names
    for dropped in ("xline", "xls_thru16", "xls_pad8", "xls_shunt05", "cw_thru16"):
        assert dropped not in names
    assert path.splitlines()[1].split()[1:3] == ["shimstep_cal", "rf1"]


def test_pick_deck_holds_the_transient_netlist_with_forcing_after_it(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(sequence, "project_files", lambda where, *names: "* cells")
    deck = cal.pick_deck(tmp_path, VDD)
    transient = "\n".join(sequence.netlist(cal.schedule(), tmp_path, 1e-6, cal.TOP))
    devices = lambda text: [line.split()[0] for line in text.splitlines() if line[:1].isalpha() and not line.startswith("vvdd")]
    assert devices(deck)[:len(devices(transient))] == devices(transient)
    assert deck.index("xdut ") < deck.index("vforce_comp0")
    assert deck.count("\ntran ") == 1
    for code in range(8):
        assert f'echo "rep_tap_{code} = $&rep_tap_{code}"' in deck


def test_forced_codes_step_up_once_each():
    for bit in range(3):
        points = cal.code_levels(bit, VDD)[4:-1].split()
        times, levels = [float(value) for value in points[::2]], [float(value) for value in points[1::2]]
        assert times == sorted(times)
        held = [np.interp(cal.CODE_START + (code + 0.9) * cal.CODE_STEP, times, levels) for code in range(8)]
        assert held == pytest.approx([VDD * ((code >> bit) & 1) for code in range(8)])


def test_missing_cosimulation_image_fails_at_once(monkeypatch, tmp_path):
    monkeypatch.setattr(sequence, "ROOT", tmp_path)
    (tmp_path / "cir").mkdir()
    (tmp_path / "cir/ctrl.sp").write_text('.model ctrl_logic d_cosim sim_args=["$ROOT/build/rtl/shimstep_ctrl.vvp"]\n')
    with pytest.raises(SimulationError, match="shimstep_ctrl.vvp"):
        sequence.project_files(tmp_path, "cir/ctrl.sp")


@pytest.mark.parametrize("line", ["Unable to open input file ./ctrl.vvp",
                                  "Error: mismatched XSPICE/co-simulator input counts: 9/8."])
def test_cosimulation_complaints_are_errors(line):
    assert ERRORS.search(f"Circuit: run\n{line}\nNote: done\n")


def test_clock_starts_a_microsecond_before_the_release_and_never_before_the_supplies_are_up():
    assert cal.clock_start(None) == pytest.approx(4e-6)
    assert cal.clock_start(11.41e-6) == pytest.approx(10.41e-6)
    assert cal.clock_start(4.5e-6) == pytest.approx(4e-6)
