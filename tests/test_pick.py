import pytest

from shimstep import pick

TAPS = [0.600, 0.593, 0.586, 0.579, 0.572, 0.565, 0.558, 0.551]


def test_pick_is_the_last_code_above_the_reference():
    assert pick.pick_from_taps(TAPS, 0.5825) == 2
    assert pick.pick_from_taps(TAPS, 0.5615) == 5
    assert pick.pick_from_taps(TAPS, 0.5895) == 1


def test_pick_at_the_ends_of_the_range():
    assert pick.pick_from_taps(TAPS, 0.700) == 0
    assert pick.pick_from_taps(TAPS, 0.500) == 7


@pytest.mark.parametrize("taps", [TAPS[:7], TAPS[::-1], TAPS[:3] + [float("nan")] + TAPS[4:], [0.0] * 8])
def test_garbled_taps_fail(taps):
    with pytest.raises(ValueError):
        pick.pick_from_taps(taps, 0.58)


def test_replica_deck_steps_every_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = pick.replica_deck(1.2, 3.3)
    assert deck.count("\nop\n") == 8
    for code in range(8):
        assert f'echo "rep_tap_{code} = $&v(rep_tap)"' in deck
        assert f'echo "ref_tap_{code} = $&v(ref_tap)"' in deck
    assert "replica_off" in deck


def test_reference_taps_for_each_code():
    # the reference sags at high codes, so code 3 is kept against its own reference only
    refs = [0.5825] * 3 + [0.5785] * 5
    assert pick.pick_from_taps(TAPS, refs) == 3
    assert pick.pick_from_taps(TAPS, 0.5825) == 2
    with pytest.raises(ValueError):
        pick.pick_from_taps(TAPS, refs[:7])


@pytest.mark.parametrize("reference, expected", [(0.5825, 2.5), (0.5755, 3.5), (0.5979, 0.3), (0.6035, -0.5), (0.5475, 7.5)])
def test_crossing_code(reference, expected):
    assert pick.crossing_code(TAPS, reference) == pytest.approx(expected, abs=1e-6)


def test_crossing_is_half_a_code_above_the_pick_midway():
    for code in range(7):
        reference = 0.5 * (TAPS[code] + TAPS[code + 1])
        assert pick.crossing_code(TAPS, reference) == pytest.approx(pick.pick_from_taps(TAPS, reference) + 0.5)
