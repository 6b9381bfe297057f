"""Calibration bench: the calibration path of the top through reset and calibration at a 10 MHz clock, with
the controller co-simulated, and the DC pick of the replica on the same netlist and mismatch draw."""

import numpy as np

from .chip import read_code
from .pick import CODES, crossing_code, pick_from_taps
from .sequence import PERIOD, Schedule, control, netlist
from .spice import command, environment, folder, read_named, run, values
from .waveform import MeasurementError, crossing, value_at

TOP = "shimstep_cal"
HELD = ("v(xdut.xcmp.gp)", "v(xdut.xcmp.gn)")
LATCH = ("v(xdut.xcmp.outa)", "v(xdut.xcmp.outb)")
TAPS = ("v(xdut.rep_tap)", "v(xdut.ref_tap)")
COMP = tuple(f"v(xdut.comp{bit})" for bit in range(3))
NODES = ["v(xdut.rst_n)", "v(ready)", "v(code2)", "v(code1)", "v(code0)", *TAPS, *HELD, *LATCH, "v(xdut.g_strobe)",
         "v(xdut.cmp)", *COMP]
READ_BEFORE = 2e-9  # taps and decisions are read this long before the strobe edge that ends the phase


# The clock starts a microsecond before reset is released, at the time that the pick deck, the same netlist
# with the clock stopped, shows the release; or at 4 us, once the supplies are up, where the pick deck shows
# none. Clock edges while reset holds cost time steps and test nothing here; the chip bench runs the clock
# through the ramps. The bench fails if reset is released within a clock period of the clock's start.
CLOCK_START = 4e-6
CLOCK_LEAD = 1e-6
# Both decks integrate with Gear. With trapezoidal integration the comparator's nodes rang from step to
# step through the search, and ngspice lost its step on the p-well diode of an isolated well ("Timestep too
# small", sample 29 at tt at 12.76 us, with the well's nodes still); the pick deck of sample 21 stopped the
# same way as reset released. The pick decks of tt and of sample 6 stopped again as the reset's trigger
# flipped at release, and with the trigger's present wiring they run to their end. A voltage tolerance of
# 0.1 uV, which the reset's own decks use, made the transient of sample 10 stop in the search, so these decks
# keep ngspice's 1 uV (Design failures, "Steps lost as the reset's trigger flipped").
MOST_STEP = 4e-9
METHOD = ".options method=gear"


def schedule(clock_start=CLOCK_START):
    return Schedule(vddh_start=0.5e-6, vddh_ramp=1e-6, vddl_start=0.5e-6, vddl_ramp=1e-6, clock_start=clock_start,
                    states_start=40e-6, words=[])


# DC PICK ON THE SAME DRAW
# The pick deck is the transient's netlist, so ngspice draws the same mismatch for the same devices. Sources
# placed after every device force the controller's replica and comp lines, and the level shifters carry them
# to the gates as in the transient. A co-simulation runs once a session, so the codes are stepped in one
# transient rather than in repeated operating points. The clock stays low, and the run goes on after the
# sweep until PICK_STOP so that it shows when reset is released.
CODE_START = 2e-6   # the supplies are up and the shifters settled
CODE_STEP = 400e-9
PICK_STOP = 30e-6


def code_levels(bit, vdd):
    points = [(0, 0)]
    for code in range(CODES):
        level = vdd * ((code >> bit) & 1)
        start = CODE_START + code * CODE_STEP
        points += [(start, points[-1][1]), (start + 1e-9, level)]
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def pick_deck(where, vdd):
    lines = netlist(schedule(clock_start=2 * PICK_STOP), where, PICK_STOP, TOP, options=METHOD)
    lines += ["* FORCING", "vforce_replica_off xdut.replica_off 0 dc 0"]
    lines += [f"vforce_comp{bit} xdut.comp{bit} 0 {code_levels(bit, vdd)}" for bit in range(3)]
    lines += [".control", "save v(xdut.rep_tap) v(xdut.ref_tap) v(xdut.rst_n)", f"tran 1n {PICK_STOP:.6g} 0 20n"]
    for code in range(CODES):
        read = CODE_START + (code + 1) * CODE_STEP - 5e-9
        for side in ("rep", "ref"):
            lines += [f"meas tran {side}_tap_{code} find v(xdut.{side}_tap) at={read:.6g}",
                      f'echo "{side}_tap_{code} = $&{side}_tap_{code}"']
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata pick_reset.txt v(xdut.rst_n)"]
    return "\n".join(lines + [".endc", ".end"])


def same_draw_taps(where, vdd):
    """Both taps at every code, and the time at which reset is released, or None where it is not."""
    text, _ = run(pick_deck(where, vdd), where, "pick", minutes=15)
    found = values(text, [f"{side}_tap_{code}" for code in range(CODES) for side in ("rep", "ref")])
    time, wave = read_named(where / "pick_reset.txt")
    try:
        release = crossing(time, wave["v(xdut.rst_n)"], vdd / 2)
    except MeasurementError:
        release = None
    return [found[f"rep_tap_{code}"] for code in range(CODES)], [found[f"ref_tap_{code}"] for code in range(CODES)], release


def clock_start(release):
    return CLOCK_START if release is None else max(CLOCK_START, release - CLOCK_LEAD)


# TRIALS OF THE SEARCH
def strobe_edges(time, strobe, vddh):
    """Rising and falling edges of the comparator clock, each falling edge after its rising one."""
    rises, falls, after = [], [], None
    while True:
        try:
            rise = crossing(time, strobe, vddh / 2, rising=True, after=after)
            fall = crossing(time, strobe, vddh / 2, rising=False, after=rise)
        except MeasurementError:
            break
        rises.append(rise)
        falls.append(fall)
        after = fall
    return rises, falls


def trials(time, wave, vdd, vddh):
    """Each comparison: the trial code on the comp lines and both taps at the end of sampling, the held
    difference where the latch starts to regenerate, and the decision at the end of the evaluation."""
    rises, falls = strobe_edges(time, wave["v(xdut.g_strobe)"], vddh)
    if not rises:
        raise MeasurementError("the comparator clock never rises")
    # Both latch outputs rise together before they split, and the pair's drains later pull the held gates
    # towards the decision, so the held difference is read where their mean first crosses VDDL/2.
    common = 0.5 * (wave[LATCH[0]] + wave[LATCH[1]])
    found = []
    for rise, fall in zip(rises, falls):
        sample, decide = rise - READ_BEFORE, fall - READ_BEFORE
        code = sum(int(value_at(time, wave[line], sample) > vdd / 2) << bit for bit, line in enumerate(COMP))
        rep, ref = (value_at(time, wave[name], sample) for name in TAPS)
        regenerate = crossing(time, common, vdd / 2, rising=True, after=rise)
        if regenerate >= fall:
            raise MeasurementError("the latch does not start to regenerate within the evaluation")
        held = value_at(time, wave[HELD[0]], regenerate) - value_at(time, wave[HELD[1]], regenerate)
        found.append({"code": code, "rep": rep, "ref": ref, "held": held,
                      "decision": int(value_at(time, wave["v(xdut.cmp)"], decide) > vdd / 2)})
    return found


def tap_difference(found, rep_taps, ref_taps):
    """Largest distance between the transient's taps at its trial codes and the pick deck's taps."""
    if not found:
        raise MeasurementError("no trial to compare")
    return max(max(abs(trial["rep"] - rep_taps[trial["code"]]), abs(trial["ref"] - ref_taps[trial["code"]]))
               for trial in found)


def main():
    where = folder()
    vdd, vddh = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VDDH"))
    rep_taps, ref_taps, early_release = same_draw_taps(where, vdd)
    pick = pick_from_taps(rep_taps, ref_taps)

    # The run ends once ready is fully high, where the code pins have settled too.
    plan = schedule(clock_start(early_release))
    lines = netlist(plan, where, 40e-6, TOP, options=METHOD)
    lines += control(NODES, 40e-6, stop_when=f"v(ready) > {0.95 * vdd:.4g}", most_step=MOST_STEP)
    run("\n".join(lines), where, "cal", minutes=30)
    time, wave = read_named(where / "waves.txt")
    release = crossing(time, wave["v(xdut.rst_n)"], vdd / 2)
    if release < plan.clock_start + PERIOD:
        raise MeasurementError(f"reset released at {release * 1e6:.3g} us, before the clock had run a period")
    ready = crossing(time, wave["v(ready)"], vdd / 2, after=release)
    code = read_code(time, wave, time[-1], vdd)
    found = trials(time, wave, vdd, vddh)

    for index, trial in enumerate(found):
        print(f"trial{index}_code = {trial['code']}")
        print(f"trial{index}_input_mv = {(trial['rep'] - trial['ref']) * 1e3:.4f}")
        print(f"trial{index}_held_mv = {trial['held'] * 1e3:.4f}")
        print(f"trial{index}_decision = {trial['decision']}")
    print(f"release_us = {release * 1e6:.4g}")
    print(f"clock_start_us = {plan.clock_start * 1e6:.4g}")
    print(f"code = {code}")
    print(f"dc_pick = {pick}")
    print(f"crossing_lsb = {crossing_code(rep_taps, ref_taps):.4f}")
    print(f"tap_difference_mv = {tap_difference(found, rep_taps, ref_taps) * 1e3:.4f}")
    print(f"time_us = {(ready - release) * 1e6:.4g}")
    print(f"code_error_lsb = {abs(code - pick)}")


if __name__ == "__main__":
    command(main, "cal")
