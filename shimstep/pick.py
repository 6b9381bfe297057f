from .spice import command, environment, folder, prelude, run, values

CODES = 8


def _checked(rep_taps, ref_taps):
    """Both taps at every code; a single reference voltage stands for all codes."""
    if len(rep_taps) != CODES:
        raise ValueError(f"expected {CODES} replica taps, got {len(rep_taps)}")
    if isinstance(ref_taps, (int, float)):
        ref_taps = [ref_taps] * CODES
    if len(ref_taps) != CODES:
        raise ValueError(f"expected {CODES} reference taps, got {len(ref_taps)}")
    rep, ref = [float(tap) for tap in rep_taps], [float(tap) for tap in ref_taps]
    if any(tap != tap or tap <= 0 for tap in rep + ref):
        raise ValueError("a tap voltage is missing, zero or negative")
    if any(later >= earlier for earlier, later in zip(rep, rep[1:])):
        raise ValueError("replica taps do not fall with the code")
    return rep, ref


def pick_from_taps(rep_taps, ref_taps):
    """The code that the controller's binary search returns with an ideal comparator. Bits are tried MSB
    first, and a trial bit stays set while the replica tap at the trial code lies above the reference."""
    rep, ref = _checked(rep_taps, ref_taps)
    code = 0
    for bit in (4, 2, 1):
        if rep[code | bit] > ref[code | bit]:
            code |= bit
    return code


def crossing_code(rep_taps, ref_taps):
    """Fractional code at which the replica tap crosses the reference, linear between codes. It lies half
    a code above the pick when the reference sits midway between two codes."""
    rep, ref = _checked(rep_taps, ref_taps)
    margin = [r - f for r, f in zip(rep, ref)]
    if margin[0] <= 0:
        return margin[0] / (margin[0] - margin[1])
    for code in range(CODES - 1):
        if margin[code + 1] <= 0:
            return code + margin[code] / (margin[code] - margin[code + 1])
    return CODES - 2 + margin[-2] / (margin[-2] - margin[-1])


def replica_deck(vdd, vddh):
    from .sparam import gate_drive  # sparam imports this module for its pick

    from .sequence import CORE_AT_DC

    levels = {"replica_off": 0, "comp0": 0, "comp1": 0, "comp2": 0, "comp3": 0}
    drive, set_levels = gate_drive(levels, vdd, vddh, lines=list(levels))
    control = []
    for code in range(CODES):
        levels.update({f"comp{bit}": (code >> bit) & 1 for bit in range(3)})
        control += set_levels(levels)
        control += ["op", f'echo "rep_tap_{code} = $&v(rep_tap)"', f'echo "ref_tap_{code} = $&v(ref_tap)"']
    return "\n".join([
        prelude("replica dc pick"),
        "vsupply_l vddl vss dc {vdd}",
        "vsupply_h vddh vss dc {vddh}",
        "vground vss 0 dc 0",
        drive,
        *CORE_AT_DC,
        "* LOAD",
        "cload_rep rep_tap vss 20f ; comparator input and wire estimate",
        "cload_ref ref_tap vss 20f ; comparator input and wire estimate",
        "* The first Newton step of the replica can meet a singular matrix inside the kit's resistor",
        "* model, so the operating point starts with gmin stepping. KLU is the faster solver on this size.",
        ".options noopiter klu",
        ".control",
        *control,
        ".endc",
        ".end",
    ])


def replica_taps(where):
    vdd = float(environment("SIGNOFF_VDD"))
    vddh = float(environment("SIGNOFF_VDDH"))
    text, _ = run(replica_deck(vdd, vddh), where, "pick", minutes=5)
    found = values(text, [f"{side}_tap_{code}" for code in range(CODES) for side in ("rep", "ref")])
    return [found[f"rep_tap_{code}"] for code in range(CODES)], [found[f"ref_tap_{code}"] for code in range(CODES)]


def dc_pick(where):
    rep_taps, ref_taps = replica_taps(where)
    return pick_from_taps(rep_taps, ref_taps)


def main():
    where = folder()
    rep_taps, ref_taps = replica_taps(where)
    for code in range(CODES):
        print(f"rep_tap_{code} = {rep_taps[code]:.6g}")
        print(f"ref_tap_{code} = {ref_taps[code]:.6g}")
    print(f"pick = {pick_from_taps(rep_taps, ref_taps)}")
    print(f"crossing_lsb = {crossing_code(rep_taps, ref_taps):.4f}")


if __name__ == "__main__":
    command(main, "pick")
