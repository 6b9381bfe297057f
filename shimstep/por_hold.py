"""Reset hold, release margin, resets in partial VDDL dips, safe state and T-bit overlap, from the por bench."""

import sys

import numpy as np

from shimstep.spice import SimulationError, folder, read_table
from shimstep.waveform import MeasurementError

RAMPS = ("vddl_first_1us", "vddl_first_10us", "vddh_first_1us", "vddh_first_10us")
DIPS = ("dip_0v_0p2us", "dip_0v_1us", "dip_0v_5us", "dip_0p7v", "dip_0p6v")
PARTIAL_DIPS = ("dip_0p7v", "dip_0p6v")
SLOW = ("vddl_first_1ms", "vddh_first_1ms")
RECOVERY = ("dip_0p6v_slow",)
SIGNALS = ("vddl", "vddh", "rst", "det", "thru", "pad")
UP = 0.9  # a supply counts as up from this share of its final value
ABSENT = 0.1  # VDDL counts as absent below this share of its final value
SETTLE = 0.5e-6  # the detector and shifters get this long after VDDL leaves before they are judged
AFTER = 2e-6  # the gates are reported this long after a dip


def columns(cases, signals=SIGNALS):
    return [f"{signal}_{case}" for case in cases for signal in signals]


def crossings(time, signal, level, rising):
    above = signal > level
    found = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def last_rise(time, supply):
    """Last time a supply rises through 90% of its final value, or None if it starts there."""
    found = crossings(time, supply, UP * supply[-1], rising=True)
    if found.size:
        return float(found[-1])
    if supply[0] < UP * supply[-1]:
        raise MeasurementError("a supply ends below its starting value")
    return None


def supplies_up(time, vddl, vddh):
    """Last time either supply rises through 90% of its final value."""
    times = [found for found in (last_rise(time, vddl), last_rise(time, vddh)) if found is not None]
    if not times:
        raise MeasurementError("neither supply ramps in this case")
    return max(times)


def releases(time, vddl, reset):
    threshold = 0.5 * vddl[-1]
    if reset[-1] < threshold:
        raise MeasurementError("reset is never released")
    return crossings(time, reset, threshold, rising=True), threshold


def hold(time, vddl, vddh, reset):
    """Time from the later supply at 90% to the release of reset, negative when reset was already off."""
    ready = supplies_up(time, vddl, vddh)
    found, threshold = releases(time, vddl, reset)
    if np.interp(ready, time, reset) < threshold:
        later = found[found > ready]
        return float(later[0] - ready)
    earlier = found[found <= ready]
    return float((earlier[-1] if earlier.size else time[0]) - ready)


def release_level(time, vddl, vddh, reset):
    """The later supply at the last release of reset, and which supply that is."""
    found, _ = releases(time, vddl, reset)
    released = float(found[-1]) if found.size else float(time[0])
    later_vddl = (last_rise(time, vddl) or time[0]) >= (last_rise(time, vddh) or time[0])
    supply = vddl if later_vddl else vddh
    return float(np.interp(released, time, supply)), "vddl" if later_vddl else "vddh"


def working_level(path):
    """VDDL from which the probe switches, as the bench's bisection wrote it."""
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    text = path.read_text().strip()
    try:
        level = float(text)
    except ValueError:
        raise MeasurementError(f"probe level: {text or 'empty'}") from None
    if not 0 < level < 2:
        raise MeasurementError(f"probe level {level} V is not a VDDL level")
    return level


def dip(time, vddl):
    """Start and end of the stretch under 90% of the final VDDL after it was first up, and its lowest level."""
    threshold = UP * vddl[-1]
    falls = crossings(time, vddl, threshold, rising=False)
    if not falls.size:
        raise MeasurementError("VDDL never dips")
    rises = crossings(time, vddl, threshold, rising=True)
    rises = rises[rises > falls[0]]
    if not rises.size:
        raise MeasurementError("VDDL never comes back from its dip")
    inside = (time >= falls[0]) & (time <= rises[0])
    return float(falls[0]), float(rises[0]), float(np.min(vddl[inside]))


def overlap(time, vectors, case, start=None):
    """Longest stretch from start on in which both gates of the T bit are above half of the final VDDH."""
    half = 0.5 * vectors[f"vddh_{case}"][-1]
    both = (vectors[f"thru_{case}"] > half) & (vectors[f"pad_{case}"] > half)
    if start is not None:
        both &= time >= start
    edges = np.flatnonzero(np.diff(both.astype(int)))
    starts = [0] if both[0] else []
    starts += [index + 1 for index in edges if not both[index]]
    longest = 0.0
    for first in starts:
        stop = np.flatnonzero(~both[first:])
        end = time[first + stop[0]] if stop.size else time[-1]
        longest = max(longest, float(end - time[first]))
    return longest


def safe_state_errors(time, vectors, case):
    """Signals of the case off their safe level at some point while VDDH is up and VDDL absent,
    and whether the case had such a stretch at all."""
    vddl, vddh = vectors[f"vddl_{case}"], vectors[f"vddh_{case}"]
    absent = (vddh >= UP * vddh[-1]) & (vddl < ABSENT * vddl[-1])
    starts = crossings(time, absent.astype(float), 0.5, rising=True)
    if absent[0]:
        starts = np.concatenate(([time[0]], starts))
    judged = absent.copy()
    for index in np.flatnonzero(absent):
        earlier = starts[starts <= time[index]]
        judged[index] = earlier.size > 0 and time[index] - earlier[-1] >= SETTLE
    if not judged.any():
        return 0, False
    rail = vddh[judged]
    errors = int(np.any(vectors[f"det_{case}"][judged] < UP * rail))
    errors += int(np.any(vectors[f"thru_{case}"][judged] < UP * rail))
    errors += int(np.any(vectors[f"pad_{case}"][judged] > ABSENT * rail))
    return errors, True


def checked(time, vectors, names):
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("the time column is empty or does not increase")
    for name in names:
        if name not in vectors or not np.all(np.isfinite(vectors[name])):
            raise MeasurementError(f"{name} is missing or has non-finite values")
    return time


def measure(time, vectors, cases, partial=(), working=None):
    """Hold in seconds and T-bit overlap in seconds of every case, the partial dips that missed a
    needed reset, the gates around each dip, and the safe-state errors with whether any case judged them.
    A dip's overlap counts from the dip on, so that the word loaded before it, an ordinary state change,
    is left out.
    A partial dip that did not hold reset through its recovery gives no hold, and is missed when its
    lowest VDDL is under the level from which the probe works."""
    time = checked(time, vectors, columns(cases))
    holds, overlaps, missed, gates = {}, {}, [], {}
    for case in cases:
        vddl, vddh = vectors[f"vddl_{case}"], vectors[f"vddh_{case}"]
        held = hold(time, vddl, vddh, vectors[f"rst_{case}"])
        window = dip(time, vddl) if case in partial or case.startswith("dip") else None
        if case in partial:
            if working is None:
                raise MeasurementError("partial dips need the probe's working level")
            if held < 0 and window[2] < working:
                missed.append(case)
        if case not in partial or held >= 0:
            holds[case] = held
        start = None
        if case.startswith("dip"):
            start, stop, lowest = window
            late = min(stop + AFTER, time[-1])
            gates[case] = (lowest, held >= 0, *(float(np.interp(when, time, vectors[f"{gate}_{case}"]))
                                               for when in (stop, late) for gate in ("thru", "pad")))
        overlaps[case] = overlap(time, vectors, case, start)
    errors, judged = 0, False
    for case in cases:
        found, seen = safe_state_errors(time, vectors, case)
        errors, judged = errors + found, judged or seen
    return holds, overlaps, missed, gates, errors, judged


def release_levels(time, vectors, cases):
    """For each case, the later supply's name and its level at the last release of reset."""
    time = checked(time, vectors, columns(cases))
    levels = {}
    for case in cases:
        level, supply = release_level(time, vectors[f"vddl_{case}"], vectors[f"vddh_{case}"], vectors[f"rst_{case}"])
        levels[case] = (supply, level)
    return levels


def release_margin(levels, working):
    """Least VDDL at release over the working level, over the cases in which VDDL comes up later."""
    margins = [level - working for supply, level in levels.values() if supply == "vddl"]
    if not margins:
        raise MeasurementError("no slow case brings VDDL up later")
    return min(margins)


def main():
    try:
        where = folder()
        working = working_level(where / "por_probe.txt")
        time, vectors = read_table(where / "por.txt", columns(RAMPS + DIPS))
        holds, overlaps, missed, gates, errors, judged = measure(time, vectors, RAMPS + DIPS, PARTIAL_DIPS, working)
        slow_time, slow_vectors = read_table(where / "por_slow.txt", columns(SLOW))
        slow_holds, slow_overlaps, _, _, slow_errors, slow_judged = measure(slow_time, slow_vectors, SLOW)
        levels = release_levels(slow_time, slow_vectors, SLOW)
        margin = release_margin(levels, working)
        if not (judged or slow_judged):
            raise MeasurementError("no case holds VDDH up with VDDL absent")
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"por_hold: {error}", file=sys.stderr)
        return 1
    for case, (lowest, held, thru, pad, thru_after, pad_after) in gates.items():
        print(f"{case}: VDDL down to {lowest:.3f} V, {'reset held' if held else 'no reset'}, "
              f"thru {thru:.2f} V and pad {pad:.2f} V at the end of the dip, "
              f"{thru_after:.2f} V and {pad_after:.2f} V {AFTER * 1e6:g} us later")
    for case, (supply, level) in levels.items():
        print(f"{case}: released at {supply.upper()} {level:.3f} V")
    for case, value in {**holds, **slow_holds}.items():
        print(f"hold_{case}_us = {value * 1e6:.4f}")
    print(f"vddl_working_v = {working:.4f}")
    print(f"hold_us = {min(list(holds.values()) + list(slow_holds.values())) * 1e6:.4f}")
    print(f"hold_fast_ramps_and_dips_us = {min(holds.values()) * 1e6:.4f}")
    print(f"release_margin_v = {margin:.4f}")
    print(f"missed_resets = {len(missed)}")
    print(f"overlap_ns = {max(list(overlaps.values()) + list(slow_overlaps.values())) * 1e9:.3f}")
    print(f"safe_state_errors = {errors + slow_errors}")
    return 0


def recovery_main():
    """Hold after the dip that recovers at a 1 ms ramp's rate, from the recovery deck."""
    try:
        time, vectors = read_table(folder() / "por_recovery.txt", columns(RECOVERY))
        holds, overlaps, _, gates, errors, _ = measure(time, vectors, RECOVERY)
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"por_hold: {error}", file=sys.stderr)
        return 1
    for case, (lowest, held, thru, pad, thru_after, pad_after) in gates.items():
        print(f"{case}: VDDL down to {lowest:.3f} V, {'reset held' if held else 'no reset'}, "
              f"thru {thru:.2f} V and pad {pad:.2f} V at the end of the dip")
    print(f"hold_us = {min(holds.values()) * 1e6:.4f}")
    print(f"overlap_ns = {max(overlaps.values()) * 1e9:.3f}")
    print(f"safe_state_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
