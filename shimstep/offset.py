"""Comparator offset and held difference from the decisions of a slow differential staircase."""

import sys

import numpy as np

from shimstep.spice import SimulationError, folder, read_table
from shimstep.waveform import MeasurementError

COLUMNS = ("strobe", "g_strobe", "inp", "inn", "gp", "gn", "outa", "outb", "cmp", "vddl", "vddh")
CHECKED = 3e-3  # decisions at this difference and beyond must be right


def _edges(time, signal, level, rising):
    """Crossing times of level, linearly interpolated."""
    above = signal > level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decisions(time, vectors):
    """Input difference, held difference and decision of each evaluation.

    An evaluation runs from a rise of the shifted strobe to the next fall of the strobe on VDDL, the
    clock edge at which the controller reads cmp, and the decision is read at that edge. The held
    difference is read as the mean of the latch outputs passes half of VDDL on their common rise,
    where the latch starts to regenerate. Later the pair's drains swing apart and pull the held gates
    with them, so a reading at the end of the evaluation would follow the decision. The input
    difference is read as the evaluation starts."""
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("the time column is empty or does not run forwards")
    values = {}
    for name in COLUMNS:
        if name not in vectors:
            raise MeasurementError(f"{name} is missing")
        values[name] = np.asarray(vectors[name], float)
        if values[name].shape != time.shape or not np.all(np.isfinite(values[name])):
            raise MeasurementError(f"{name} has the wrong length or non-finite values")
    half = 0.5 * np.median(values["vddl"])
    starts = _edges(time, values["g_strobe"], 0.5 * np.median(values["vddh"]), rising=True)
    reads = _edges(time, values["strobe"], half, rising=False)
    rises = _edges(time, 0.5 * (values["outa"] + values["outb"]), half, rising=True)
    difference, held, decided = [], [], []
    for start in starts:
        later = reads[reads > start]
        if later.size == 0:
            break
        read = later[0]
        common = rises[(rises > start) & (rises < read)]
        if common.size == 0:
            raise MeasurementError(f"the latch outputs do not rise in the evaluation at {start:.4g} s")
        at = lambda name, when: np.interp(when, time, values[name])
        difference.append(at("inp", start) - at("inn", start))
        held.append(at("gp", common[0]) - at("gn", common[0]))
        decided.append(at("cmp", read) > 0.5 * at("vddl", read))
    if len(decided) < 4:
        raise MeasurementError(f"only {len(decided)} complete evaluations")
    return np.array(difference), np.array(held), np.array(decided)


def offset(difference, decided):
    """Difference at which the decision turns high, and the wrong decisions at that threshold.

    The threshold is the one that the fewest decisions contradict, halfway between neighbouring
    differences. A staircase whose decisions never change cannot give it."""
    order = np.argsort(difference)
    difference, decided = np.asarray(difference)[order], np.asarray(decided)[order]
    if decided.all() or not decided.any():
        raise MeasurementError("the decision does not change over the staircase")
    # errors when the threshold sits below sample k: highs before k and lows from k on
    highs_before = np.concatenate(([0], np.cumsum(decided)))
    lows_after = np.concatenate((np.cumsum((~decided)[::-1])[::-1], [0]))
    errors = highs_before + lows_after
    best = int(np.argmin(errors[1:-1])) + 1
    return 0.5 * (difference[best - 1] + difference[best]), int(errors[best])


def hold(difference, held):
    """Gain from input to held difference, and the held difference at zero input, by a straight-line fit."""
    difference, held = np.asarray(difference, float), np.asarray(held, float)
    if np.ptp(difference) <= 0:
        raise MeasurementError("the input difference does not change")
    gain, intercept = np.polyfit(difference, held, 1)
    return float(gain), float(intercept)


def wrong_beyond(difference, decided, limit=CHECKED):
    """Decisions that disagree with the sign of a difference of at least limit."""
    difference, decided = np.asarray(difference), np.asarray(decided)
    return int(np.sum((difference >= limit) & ~decided) + np.sum((difference <= -limit) & decided))


def main():
    try:
        time, vectors = read_table(folder() / "cmpoffset.txt", COLUMNS)
        difference, held, decided = decisions(time, vectors)
        threshold, contradicted = offset(difference, decided)
        held_threshold, _ = offset(held, decided)
        gain, intercept = hold(difference, held)
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {threshold * 1e3:.4f}")
    print(f"held_offset_mv = {held_threshold * 1e3:.4f}")
    print(f"hold_gain = {gain:.4f}")
    print(f"hold_error_mv = {intercept * 1e3:.4f}")
    print(f"decision_errors = {wrong_beyond(difference, decided)}")
    print(f"contradicted_decisions = {contradicted}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
