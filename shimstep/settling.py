"""Settling of the switch gates after the control edges of the levelshift bench."""

import sys

import numpy as np

from shimstep.spice import SimulationError, folder, read_named
from shimstep.waveform import MeasurementError

# The drawn core labels each switch gate behind its rhigh, and the extraction names the net after the
# schematic's instance and node (x16.gt_in becomes x16_gt_in).
CORE = "xline.xcore."
GATES = {f"thru{bit}": [f"{CORE}x{bit}_gt_in", f"{CORE}x{bit}_gt_out"] for bit in (16, 8, 4, 2)}
GATES |= {f"pad{bit}": [f"{CORE}x{bit}_gp_sh", f"{CORE}x{bit}_gp_in", f"{CORE}x{bit}_gp_out"] for bit in (16, 8, 4, 2)}
GATES |= {"shunt1": [f"{CORE}x1_g_int"], "shunt05": [f"{CORE}x05_g_int"]}
GATES |= {f"comp{leg}": [f"{CORE}xcomp_g{leg}", f"{CORE}xreplica_g{leg}"] for leg in range(3)}
GATES |= {"comp3": [f"{CORE}xcomp_g3"], "replica_off": ["g_replica_off"], "strobe": ["g_strobe"]}
DEADLINE = 50e-9  # the specification's settling limit
BAND = 0.1


def probes(gates=GATES):
    """Vectors that the deck must write: the supplies, each logic line and every gate it drives."""
    names = ["vddl", "vddh"]
    for line, nodes in gates.items():
        names += [line, *nodes]
    return names


def edges(time, signal, level):
    """Times and directions of every crossing of level, linearly interpolated."""
    above = signal > level
    found = np.flatnonzero(above[1:] != above[:-1])
    result = []
    for index in found:
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        result.append((time[index] + fraction * (time[index + 1] - time[index]), bool(above[index + 1])))
    return result


def settle(time, gate, start, stop, target, tolerance):
    """Time after start at which the gate enters the band around target for good before stop,
    or None when it is outside the band at stop."""
    inside = (time >= start) & (time <= stop)
    window, values = time[inside], gate[inside]
    if window.size < 2:
        raise MeasurementError("the edge window holds under two samples")
    outside = np.abs(values - target) > tolerance
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    edge = target + tolerance * np.sign(values[last] - target)
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return window[last] + fraction * (window[last + 1] - window[last]) - start


def measure(time, vectors, gates=GATES, deadline=DEADLINE):
    """Failed gates and the slowest settling time in seconds.

    A gate fails when it is outside the band at the next edge or the end of the run, or settles
    later than the deadline. A gate that never settles counts with the whole window it had."""
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("the time column is empty or runs backwards")
    for name in probes(gates):
        if name not in vectors:
            raise MeasurementError(f"no vector for {name}")
        if not np.all(np.isfinite(vectors[name])):
            raise MeasurementError(f"{name} has non-finite values")
    threshold = 0.5 * np.median(vectors["vddl"])
    failures, slowest = 0, 0.0
    for line, nodes in gates.items():
        found = edges(time, np.asarray(vectors[line], float), threshold)
        if not any(rising for _, rising in found) or all(rising for _, rising in found):
            raise MeasurementError(f"{line} does not switch both ways")
        for node in nodes:
            gate, failed = np.asarray(vectors[node], float), False
            for number, (start, rising) in enumerate(found):
                stop = found[number + 1][0] if number + 1 < len(found) else time[-1]
                rail = float(np.interp(stop, time, vectors["vddh"]))
                taken = settle(time, gate, start, stop, rail if rising else 0.0, BAND * rail)
                if taken is None:
                    taken, failed = stop - start, True
                failed = failed or taken > deadline
                slowest = max(slowest, taken)
            failures += failed
    return failures, slowest


def bare(name):
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def main():
    try:
        time, named = read_named(folder() / "levelshift.txt")
        vectors = {bare(name): values for name, values in named.items()}
        failures, slowest = measure(time, vectors)
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"settling_ns = {slowest * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
