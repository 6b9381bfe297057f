"""Whole-circuit bench: supply ramp with VDDH first, reset, calibration, state changes, 5.8 GHz bursts
and the stopped clock, all on transistors with the controller co-simulated."""

from . import decoder, settling
from .burst import attenuation_errors, worst_error
from .pick import dc_pick
from .sequence import TONE, Schedule, deck
from .spice import command, environment, folder, read_named, run
from .waveform import average, crossing, tone_amplitude, value_at

RAIL_SHARE = 0.1
TAP_LIMIT = 1e-3          # 1 mV on a 1 kohm replica load is 1 uA
EARLY_CURRENT_LIMIT = 20e-6
SOA_VDDH = 3.6            # the corners with the widest VDDH, where the kit's 3.3 V gate rating is exceeded

GATES = {line: [f"v(xdut.{node})" for node in nodes] for line, nodes in settling.GATES.items()}
NODES = ["v(vddl)", "v(vddh)", "v(xdut.rst_n)", "v(ready)", "v(code2)", "v(code1)", "v(code0)", "v(rf2)",
         "v(xdut.rep_tap)", "v(xdut.ref_tap)", "v(xdut.g_strobe)", "i(vvddl_source)", "i(vvddh_source)"]
NODES += [node for nodes in GATES.values() for node in nodes if node not in NODES]


def read_code(time, wave, when, vdd):
    return sum(int(value_at(time, wave[f"v(code{bit})"], when) > vdd / 2) << bit for bit in range(3))


def gate_errors(time, wave, schedule, code, vddh):
    """Switch gates away from their rail by more than 10% of VDDH just before each burst."""
    failed = []
    for index, word in enumerate(schedule.words):
        when = schedule.load_edge(index) + schedule.burst_delay - 5e-9
        for line, level in decoder.lines(word, code).items():
            for node in GATES[line]:
                volts = value_at(time, wave[node], when)
                if abs(volts - level * vddh) > RAIL_SHARE * vddh:
                    failed.append(f"{node} in word {word} at {volts:.3f} V")
    return failed


def measure(time, wave, schedule, pick, vdd, vddh):
    checks, figures = {}, {}

    later = schedule.later_supply_at(0.9)
    checks["reset during the ramp"] = (value_at(time, wave["v(xdut.rst_n)"], later) < vdd / 2
                                       and value_at(time, wave["v(ready)"], later) < vdd / 2)

    early = schedule.vddh_start + schedule.vddh_ramp + 0.5e-6, schedule.vddl_start
    figures["vddh_first_current_ua"] = -average(time, wave["i(vvddh_source)"], *early) * 1e6
    checks["replica off before VDDL"] = figures["vddh_first_current_ua"] < EARLY_CURRENT_LIMIT * 1e6

    release = crossing(time, wave["v(xdut.rst_n)"], vdd / 2, after=schedule.vddl_start)
    ready = crossing(time, wave["v(ready)"], vdd / 2, after=release)
    figures["ready_us"] = ready * 1e6
    figures["calibration_us"] = (ready - release) * 1e6
    checks["ready within 15 us"] = ready - release <= 15e-6 and ready < schedule.states_start - 1e-7

    code = read_code(time, wave, schedule.states_start - 10e-9, vdd)
    figures["code"], figures["dc_pick"] = code, pick
    checks["code within 1 LSB"] = abs(code - pick) <= 1

    idle = schedule.idle_window
    taps = max(average(time, wave[name], *idle) for name in ("v(xdut.rep_tap)", "v(xdut.ref_tap)"))
    checks["replica and comparator off"] = taps < TAP_LIMIT and value_at(time, wave["v(xdut.g_strobe)"], idle[0]) < RAIL_SHARE * vddh
    figures["idle_current_ua"] = -(average(time, wave["i(vvddl_source)"], *idle) + average(time, wave["i(vvddh_source)"], *idle)) * 1e6

    misses = gate_errors(time, wave, schedule, code, vddh)
    checks["gates at their rails"] = not misses
    for miss in misses[:8]:
        print("gate off its rail:", miss)

    amplitudes = {word: tone_amplitude(time, wave["v(rf2)"], TONE, *schedule.burst_window(index))
                  for index, word in enumerate(schedule.words)}
    errors = attenuation_errors(amplitudes)
    for word, error in errors.items():
        print(f"burst word {word}: error {error:+.3f} dB")
    figures["burst_error_db"] = worst_error(errors)

    for name, passed in checks.items():
        print(("passed" if passed else "FAILED") + ":", name)
    figures["sequence_errors"] = sum(not passed for passed in checks.values())
    return figures


def main():
    where = folder()
    vdd, vddh = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VDDH"))
    pick = dc_pick(where)
    schedule = Schedule()
    # The models report SOA excesses only with SWSOA set, and then print a line on every evaluation of an
    # exceeding device: ngspice's memory grew to 3.6 GB in the run at tt, and an 8 us start ran 20% slower.
    # The check is on at the 3.6 V corners, as "shimstep architecture", section "Device stress", asks, and
    # the excesses are counted, one for each device and quantity. At the other corners it is off and no
    # count is printed.
    soa = vddh >= SOA_VDDH
    options = ".param SWSOA=1" if soa else ""
    text, excesses = run(deck(schedule, where, schedule.stop, NODES, options=options), where, "chip", minutes=40)
    time, wave = read_named(where / "waves.txt")
    figures = measure(time, wave, schedule, pick, vdd, vddh)
    if soa:
        figures["soa_warnings"] = len(excesses)
        for device, quantity in sorted(excesses)[:20]:
            print("soa:", device, quantity)
    else:
        print(f"soa: check off at VDDH {vddh:g} V, below {SOA_VDDH:g} V")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    command(main, "chip")
