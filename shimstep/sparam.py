import numpy as np

from . import decoder, rf_metrics
from .pick import dc_pick
from .spice import ROOT, SimulationError, command, environment, folder, include, prelude, run

POINTS = 21
START, STOP = 5e9, 6e9
NOMINAL_CODE = 2  # code that the replica picks at tt, loaded when no calibration has run
REPORTED = {16: 32, 8: 16, 24: 48}
REPORT_FREQUENCIES = {"5g": 5e9, "5p5g": 5.5e9, "6g": 6e9}
GATES = ("g_thru16 g_pad16 g_thru8 g_pad8 g_thru4 g_pad4 g_thru2 g_pad2 g_shunt1 g_shunt05 "
         "g_comp0 g_comp1 g_comp2 g_comp3 g_replica_off")

# GATE DRIVE
LINES = ["thru16", "pad16", "thru8", "pad8", "thru4", "pad4", "thru2", "pad2", "shunt1", "shunt05",
         "comp0", "comp1", "comp2", "comp3", "replica_off", "strobe"]
SAFE_HIGH = {"thru16", "thru8", "thru4", "thru2", "replica_off"}


def have_level_shifters():
    return (ROOT / "cir/level_shifter.sp").exists() and (ROOT / "cir/vddl_detect.sp").exists()


def gate_drive(levels, vdd, vddh, lines=LINES):
    """Deck lines that drive each gate line g_NAME from a DC logic level through the chip's level shifters.

    levels maps each line name to 0 or 1. Returns the deck text and a function that gives the control
    lines setting new levels, so that one run can step through many states."""
    missing = [name for name in lines if name not in levels]
    if missing:
        raise ValueError(f"no level for {', '.join(missing)}")
    shifters = have_level_shifters()
    deck = ["* GATE DRIVE"]
    if shifters:
        deck.append("xdetect detect vddl vddh vss vddl_detect")
    for name in lines:
        if shifters:
            force_lo, force_hi = ("vss", "detect") if name in SAFE_HIGH else ("detect", "vss")
            deck.append(f"vlogic_{name} logic_{name} vss dc {vdd * levels[name]}")
            deck.append(f"xshift_{name} logic_{name} g_{name} {force_lo} {force_hi} vddl vddh vss level_shifter")
        else:
            # Used only while the level shifters are not in the project yet.
            deck.append(f"vlogic_{name} logic_{name} vss dc {vddh * levels[name]}")
            deck.append(f"rdrive_{name} logic_{name} g_{name} 1k")
    high = vdd if shifters else vddh

    def set_levels(new):
        return [f"alter vlogic_{name} dc = {high * new[name]}" for name in lines]

    return "\n".join(deck), set_levels


def runs_needed():
    """(state, code) pairs: states without the comp once, the others at every code."""
    runs = [(state, 0) for state in range(rf_metrics.STATES) if not rf_metrics.uses_comp(state)]
    runs += [(state, code) for code in range(rf_metrics.CODES)
             for state in range(rf_metrics.STATES) if rf_metrics.uses_comp(state)]
    return runs


def line_levels(state, code):
    levels = decoder.lines(state, code)
    return {name: levels[name] for name in LINES}


def line_deck(vdd, vddh, runs, table):
    header = open(environment("SIGNOFF_HEADER")).read()
    drive, set_levels = gate_drive(line_levels(0, 0), vdd, vddh)
    control = ["set wr_singlescale", "set appendwrite"]
    for state, code in runs:
        control += set_levels(line_levels(state, code))
        control += [f"sp lin {POINTS} {START:g} {STOP:g}", f"wrdata {table} s_1_1 s_2_1 s_2_2", "destroy all"]
    parts = [prelude("line s-parameters")]
    if "inductor2.lib" not in header:
        parts.append(include("cir/inductor2.lib"))
    parts += [
        include("cir/rf_line.sp"),
        "vsupply_l vddl vss dc {vdd}",
        "vsupply_h vddh vss dc {vddh}",
        "vground vss 0 dc 0",
        drive,
        "* LINE AND PORTS",
        f"xline rf1 rf2 {GATES} rep_tap ref_tap vddh vss rf_line",
        "vport1 rf1 vss dc 0 ac 1 portnum 1 z0 50",
        "vport2 rf2 vss dc 0 ac 0 portnum 2 z0 50",
        "cload_strobe g_strobe vss 30f ; comparator clock input and wire estimate",
        "cload_rep rep_tap vss 20f ; comparator input and wire estimate",
        "cload_ref ref_tap vss 20f ; comparator input and wire estimate",
        "* Direct Newton fails on every state with the level shifters and the isolated wells in the deck,",
        "* so each operating point starts with gmin stepping, which gives the same result in a third of the time.",
        "* The KLU solver gives the same S-parameters to 1e-11 in two thirds of the time of the default one.",
        ".options noopiter klu",
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(parts)


def read_table(path, count):
    """Rows of frequency and the real and imaginary parts of S11, S21 and S22, POINTS rows a run."""
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (count * POINTS, 7):
        raise SimulationError(f"{path.name} holds {data.shape}, expected {(count * POINTS, 7)}")
    data = data.reshape(count, POINTS, 7)
    frequency = data[0, :, 0]
    if not np.allclose(frequency, np.linspace(START, STOP, POINTS), rtol=1e-6):
        raise SimulationError(f"{path.name} has an unexpected frequency grid")
    s11 = data[:, :, 1] + 1j * data[:, :, 2]
    s21 = data[:, :, 3] + 1j * data[:, :, 4]
    s22 = data[:, :, 5] + 1j * data[:, :, 6]
    return frequency, s11, s21, s22


def by_code(runs, s11, s21, s22):
    """Arrays of 64 states by frequency for each code."""
    index = {run: row for row, run in enumerate(runs)}
    result = {}
    for code in range(rf_metrics.CODES):
        rows = [index[(state, code if rf_metrics.uses_comp(state) else 0)] for state in range(rf_metrics.STATES)]
        result[code] = (s11[rows], s21[rows], s22[rows])
    return result


def main():
    where = folder()
    vdd = float(environment("SIGNOFF_VDD"))
    vddh = float(environment("SIGNOFF_VDDH"))
    pick = dc_pick(where)

    runs = runs_needed()
    table = where / "line_sp.txt"
    if table.exists():
        table.unlink()
    run(line_deck(vdd, vddh, runs, table.name), where, "line", minutes=25)
    frequency, s11, s21, s22 = read_table(table, len(runs))
    codes = by_code(runs, s11, s21, s22)

    # FIGURES
    near = rf_metrics.codes_around(pick)
    amplitude = max(rf_metrics.rms_amplitude_error_db(codes[code][1]) for code in near)
    phase = max(rf_metrics.rms_phase_error_deg(codes[code][1]) for code in near)
    return_loss = min(rf_metrics.return_loss_db(codes[code][0], codes[code][2]) for code in near)
    reference_loss = float(rf_metrics.insertion_loss_db(codes[pick][1][0])[-1])
    precal = rf_metrics.rms_amplitude_error_db(codes[NOMINAL_CODE][1])
    best, scores = rf_metrics.best_code({code: codes[code][1] for code in codes})

    print(f"pick = {pick}")
    print(f"best_code = {best}")
    print(f"best_code_rms_db = {scores[best]:.4f}")
    print(f"best_code_all_states_rms_db = {rf_metrics.rms_amplitude_error_db(codes[best][1]):.4f}")
    for code in range(rf_metrics.CODES):
        print(f"code{code}_rms_db = {scores[code]:.4f}")
    print(f"rms_amplitude_error_db = {amplitude:.4f}")
    print(f"rms_phase_error_deg = {phase:.4f}")
    print(f"return_loss_db = {return_loss:.4f}")
    print(f"reference_loss_db = {reference_loss:.4f}")
    print(f"precal_rms_amplitude_error_db = {precal:.4f}")
    print(f"pick_offset_lsb = {abs(pick - best)}")
    error = rf_metrics.attenuation_error_db(codes[pick][1])
    for step, state in REPORTED.items():
        for label, value in REPORT_FREQUENCIES.items():
            column = int(np.argmin(np.abs(frequency - value)))
            print(f"state{step}_error_{label}_db = {error[state, column]:.4f}")

    # STATE TABLE
    rows = ["code,state,error_5g_db,error_5p5g_db,error_6g_db,phase_5g_deg,phase_6g_deg,return_loss_db"]
    for code in range(rf_metrics.CODES):
        reflection_in, transmission, reflection_out = codes[code]
        error = rf_metrics.attenuation_error_db(transmission)
        phases = rf_metrics.phase_error_deg(transmission)
        for state in range(rf_metrics.STATES):
            match = rf_metrics.return_loss_db(reflection_in[state], reflection_out[state])
            rows.append(f"{code},{state},{error[state, 0]:.4f},{error[state, POINTS // 2]:.4f},{error[state, -1]:.4f},"
                        f"{phases[state, 0]:.3f},{phases[state, -1]:.3f},{match:.2f}")
    (where / "sparam_states.csv").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    command(main, "sparam")
