"""Power-on reset bench: the fast cases, the 1 ms ramps and the shifter probe, each in a deck of its own so
that a case is simulated only beside the circuits that it needs, then the figures of shimstep.por_hold.
With the argument recovery it runs the dip that recovers at a 1 ms ramp's rate alone, as a bench of its own."""

import sys

from . import por_hold
from .spice import command, folder, include, prelude, run

PARTS = {"por_fast": 20, "por_slow": 15, "por_probe": 10}  # deck and its time limit in minutes


def deck(part):
    return "\n".join([prelude(f"power-on reset, {part}"), include("benches/por_cells.sp", f"benches/{part}.sp")])


def main():
    where = folder()
    for part, minutes in PARTS.items():
        run(deck(part), where, part, minutes=minutes)
    if por_hold.main():
        sys.exit("por: the reset figures could not be read")


def recovery():
    run(deck("por_recovery"), folder(), "por_recovery", minutes=15)
    if por_hold.recovery_main():
        sys.exit("por_recovery: the reset figures could not be read")


if __name__ == "__main__":
    if sys.argv[1:] == ["recovery"]:
        command(recovery, "por_recovery")
    elif sys.argv[1:]:
        sys.exit(f"por: unknown argument {' '.join(sys.argv[1:])}")
    else:
        command(main, "por")
