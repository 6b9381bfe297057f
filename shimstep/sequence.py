"""Stimulus of the whole-circuit runs: supply ramps, bench clock, attenuation words and RF bursts."""

import re
from dataclasses import dataclass, field

from .spice import ROOT, SimulationError, prelude

PERIOD = 100e-9
EDGE = 2e-9
SOURCE_OHMS = 50
TONE = 5.8e9


@dataclass
class Schedule:
    vddh_start: float = 1e-6        # VDDH rises first, so the safe state is exercised
    vddh_ramp: float = 3e-6
    vddl_start: float = 6e-6
    vddl_ramp: float = 3e-6
    clock_start: float = 10e-6
    states_start: float = 32e-6     # after the latest ready the corners allow
    state_length: float = 2 * PERIOD
    words: list = field(default_factory=lambda: [0, 1, 2, 4, 8, 16, 32, 48, 63, 21])
    burst_delay: float = 100e-9     # after the loading edge, once every gate has settled
    burst_length: float = 4e-9
    burst_ramp: float = 0.5e-9
    burst_volts: float = 0.2        # open-circuit peak, -10 dBm into a matched port
    idle_gap: float = 2e-6
    idle_length: float = 1e-6

    def later_supply_at(self, share):
        return max(self.vddh_start + share * self.vddh_ramp, self.vddl_start + share * self.vddl_ramp)

    def load_edge(self, index):
        return self.states_start + index * self.state_length

    def burst_window(self, index):
        """The part of a burst that the amplitude fit reads, clear of its ramps and the line's delay."""
        start = self.load_edge(index) + self.burst_delay
        return start + self.burst_ramp + 1e-9, start + self.burst_length - self.burst_ramp

    @property
    def clock_stop(self):
        return self.load_edge(len(self.words)) + PERIOD / 2

    @property
    def idle_window(self):
        start = self.clock_stop + self.idle_gap
        return start, start + self.idle_length

    @property
    def stop(self):
        return self.idle_window[1] + 50e-9


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def clock_points(schedule, stop):
    points, time = [(0, 0), (schedule.clock_start, 0)], schedule.clock_start
    while time + PERIOD <= stop:
        points += [(time + EDGE, "{vdd}"), (time + PERIOD / 2, "{vdd}"), (time + PERIOD / 2 + EDGE, 0), (time + PERIOD, 0)]
        time += PERIOD
    return points


def word_points(schedule, bit):
    """Each word is applied half a period before the edge that loads it."""
    points, level = [(0, 0), (EDGE, 0)], 0
    for index, word in enumerate(schedule.words):
        new = (word >> bit) & 1
        if new != level:
            change = schedule.load_edge(index) - PERIOD / 2
            points += [(change, level and "{vdd}" or 0), (change + EDGE, new and "{vdd}" or 0)]
            level = new
    return points


def envelope_points(schedule):
    points = [(0, 0), (EDGE, 0)]
    for index in range(len(schedule.words)):
        start = schedule.load_edge(index) + schedule.burst_delay
        points += [(start, 0), (start + schedule.burst_ramp, 1),
                   (start + schedule.burst_length - schedule.burst_ramp, 1), (start + schedule.burst_length, 0)]
    return points


def project_files(where, *names):
    """Project netlists above the leaf cells, with $ROOT filled in. The co-simulation image is linked
    into the run folder under a lower-case name, because ngspice lowers the case of sim_args."""
    text = []
    for name in names:
        body = (ROOT / name).read_text().replace("$ROOT", str(ROOT))
        image = ROOT / "build/rtl/shimstep_ctrl.vvp"
        if str(image) in body:
            if not image.exists():
                raise SimulationError(f"the co-simulation image {image} is missing: run make first")
            link = where / "ctrl.vvp"
            link.unlink(missing_ok=True)
            link.symlink_to(image)
            body = body.replace(str(image), f"./{link.name}")
        text.append(f"* {name}\n{body}")
    return "\n".join(text)


def supplies(schedule, steady=False):
    """Both supplies through 0.5 ohm, ramped, or held at their final values for an operating point."""
    vddh = "dc {vddh}" if steady else _pwl([(0, 0), (schedule.vddh_start, 0), (schedule.vddh_start + schedule.vddh_ramp, "{vddh}")])
    vddl = "dc {vdd}" if steady else _pwl([(0, 0), (schedule.vddl_start, 0), (schedule.vddl_start + schedule.vddl_ramp, "{vdd}")])
    return ["* SUPPLIES", f"vvddh_source vddh_source 0 {vddh}", "rvddh vddh_source vddh 0.5",
            f"vvddl_source vddl_source 0 {vddl}", "rvddl vddl_source vddl 0.5"]


def clock_and_word(schedule, stop):
    lines = ["* CLOCK AND WORD",
             f"vclk clk_source 0 {_pwl(clock_points(schedule, min(stop, schedule.clock_stop)))}",
             f"rclk clk_source clk {SOURCE_OHMS}"]
    for bit in range(6):
        lines += [f"vatt{bit} att{bit}_source 0 {_pwl(word_points(schedule, bit))}",
                  f"ratt{bit} att{bit}_source att{bit} {SOURCE_OHMS}"]
    return lines


# CORE AT DC
# The core with its line nodes joined and held by both 50 ohm ports, its through paths on and its pads and
# shunt legs off, as during calibration. The replica and comp lines stay free.
CORE_AT_DC = [
    "xcore line line line line line line line line line line line vddh vss vddh vss vddh vss vddh vss vss vss",
    "+ g_comp0 g_comp1 g_comp2 g_comp3 g_replica_off rep_tap ref_tap vddh vss core",
    "rline line vss 25 ; both 50 ohm ports, as the line shows them at DC",
]

# CALIBRATION PATH
# The top less the line's inductors and the shifters of the line's own switches.
OFF_PATH = re.compile(r"(xline|xls_(thru|pad|shunt)\w*|cw_(thru|pad|shunt)\w*)$")
PATH_PARTS = ["* CORE", *CORE_AT_DC]


def statements(text):
    """SPICE lines with their continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def calibration_path():
    """cir/shimstep.sp as the subcircuit shimstep_cal, with the same ports."""
    kept = []
    for line in statements((ROOT / "cir/shimstep.sp").read_text()):
        words = line.split()
        if words and words[0] == ".subckt":
            line = line.replace(".subckt shimstep ", ".subckt shimstep_cal ", 1)
        elif words and words[0] == ".ends":
            kept += PATH_PARTS
            line = ".ends shimstep_cal"
        elif words and OFF_PATH.match(words[0].lower()):
            continue
        kept.append(line)
    if not any(line.startswith(".subckt shimstep_cal ") for line in kept):
        raise SimulationError("cir/shimstep.sp has no subcircuit shimstep")
    return "* calibration path of cir/shimstep.sp\n" + "\n".join(kept)


def control(saves, stop, stop_when=None, data="waves.txt", most_step=10e-9):
    lines = [".control", "save " + " ".join(saves)]
    if stop_when:
        lines.append(f"stop when {stop_when}")
    return lines + [f"tran 0.5n {stop:.6g} 0 {most_step:.3g}", "set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(saves), ".endc", ".end"]


def netlist(schedule, where, stop, top="shimstep", options="", steady=False):
    """The circuit between a 50 ohm source and load, its supplies ramped through 0.5 ohm, or held for an
    operating point. The whole top, or its calibration path (top shimstep_cal), which is the same netlist
    in the same order whatever the analysis, so that a mismatch sample draws the same devices."""
    # Direct Newton on the wells and shifters stops on singular matrices, so the operating point
    # starts from gmin stepping. The KLU solver is not used here: with it the transient stopped on an isolbox
    # diode at ff_cold ("Timestep too small").
    if top == "shimstep":
        cells = project_files(where, "cir/rf_line.sp", "cir/ctrl.sp", "cir/shimstep.sp")
    elif top == "shimstep_cal":
        cells = project_files(where, "cir/ctrl.sp") + "\n" + calibration_path()
    else:
        raise ValueError(f"no top {top}")
    return [prelude(f"{top} run"), cells,
            ".options noopiter", options, "", *supplies(schedule, steady), "", *clock_and_word(schedule, stop), "",
            "* RF PORTS",
            f"venvelope envelope 0 {_pwl(envelope_points(schedule))}",
            f"brf rf_source 0 v = {schedule.burst_volts} * v(envelope) * sin(2 * pi * {TONE:g} * time)",
            f"rsource rf_source rf1 {SOURCE_OHMS}", f"rload rf2 0 {SOURCE_OHMS}", "",
            "* DEVICE",
            f"xdut rf1 rf2 vddl vddh 0 clk att5 att4 att3 att2 att1 att0 ready code2 code1 code0 {top}",
            "cready ready 0 5f", "ccode2 code2 0 5f", "ccode1 code1 0 5f", "ccode0 code0 0 5f", ""]


def deck(schedule, where, stop, saves, options="", stop_when=None, top="shimstep"):
    return "\n".join(netlist(schedule, where, stop, top, options) + control(saves, stop, stop_when))
