import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/core.gds"
WORK = ROOT / "build/layout/extract"
NETLIST = ROOT / "build/layout/core.spice"
SCHEMATIC = ROOT / "cir/core.sp"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
NBULAY, METAL1_TEXT = (32, 0), (8, 25)
PORT_METALS = (8, 10, 30, 50, 67, 126, 134)
RING_VOLTS = 3.3  # typical VDDH, the start the kit's isolbox needs to avoid its false operating point
FARADS = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}  # Magic's capacitance suffixes


def wells(layout, top):
    """Every isolated well by its nBuLay, which the isolbox draws 0.4 um inside its outer edge."""
    region = db.Region(top.begin_shapes_rec(layout.layer(*NBULAY))).merged()
    found = []
    for polygon in region.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if not polygon.is_box():
            raise SystemExit(f"extract: nBuLay at {box} is not one rectangle")
        found.append(box)
    return sorted(found, key=lambda box: (box.left, box.bottom))


def labelled_copy(source, target):
    """Flat copy of the layout with every port text on its pin purpose, so that Magic makes it a port,
    and a Metal1 text on each well's body tap and ring, so that those nets carry known names. Texts that
    name no port of the schematic stay plain labels and name inner nets."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    if top.name != "core":
        raise SystemExit(f"extract: top cell is {top.name}, not core")
    top.flatten(-1, True)
    ports = []
    wanted = set(schematic_ports())
    for metal in PORT_METALS:
        text_layer = layout.find_layer(metal, 25)
        if text_layer is None:
            continue
        for shape in top.shapes(text_layer).each():
            if shape.is_text() and shape.text.string in wanted:
                top.shapes(layout.layer(metal, 2)).insert(shape.text)
                ports.append(shape.text.string)
    found = wells(layout, top)
    text = layout.layer(*METAL1_TEXT)
    for index, box in enumerate(found):
        # inner corner of the well, then the left body tap column and the left side of the ring
        x, y = box.left + 0.65, box.bottom + 0.65
        top.shapes(text).insert(db.DText(f"well{index}_body", x + 0.775, y + 1.0))
        top.shapes(text).insert(db.DText(f"well{index}_ring", x - 0.54, y + 1.0))
    layout.write(str(target))
    return found, ports


def magic(flat, where):
    script = where / "extract.tcl"
    script.write_text("\n".join([
        "crashbackups stop",
        "drc off",
        f"gds read {flat}",
        "load core",
        "select top cell",
        "expand",
        "extract do local",
        "extract no resistance",
        "extract do aliases",
        "extract all",
        "ext2spice lvs",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
        "ext2spice -o core_magic.spice",
        "quit -noprompt",
    ]) + "\n")
    log = where / "magic.log"
    with log.open("w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                                cwd=where, stdout=handle, stderr=subprocess.STDOUT, timeout=1800)
    netlist = where / "core_magic.spice"
    if result.returncode or not netlist.exists():
        raise SystemExit(f"extract: Magic failed ({result.returncode}), see {log}")
    return netlist.read_text()


def schematic_ports():
    text = SCHEMATIC.read_text().replace("\n+", " ")
    match = re.search(r"(?im)^\.subckt\s+core\s+(.*)$", text)
    if not match:
        raise SystemExit(f"extract: no .subckt core in {SCHEMATIC}")
    return match.group(1).split()


def resistor_bodies(ext_text):
    """Body node of each resistor in Magic's .ext, with the resistor's two terminals."""
    bodies = {}
    for line in ext_text.splitlines():
        if line.startswith("device rsubckt"):
            names = re.findall(r'"([^"]+)"', line)
            if len(names) != 4:
                raise SystemExit(f"extract: unexpected resistor record: {line[:120]}")
            bodies[names[1]] = (names[2], names[3], names[0])
    return bodies


def spread(lines, bodies):
    """Magic gives each resistor's body a node of its own, which has capacitance and no DC path. The
    kit's rppd and rhigh models already hold the body's capacitance to the substrate, so that part is
    dropped, and half of the rest (to metal over the body) goes to each end of the resistor."""
    out = []
    for line in lines:
        match = re.match(r"^(C\S+)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([afp]?)\s*(?:\$.*)?$", line)
        if not match or not ({match.group(2), match.group(3)} & set(bodies)):
            out.append(line)
            continue
        name, first, second = match.group(1), match.group(2), match.group(3)
        value = float(match.group(4)) * FARADS[match.group(5)]
        if first in bodies and second == bodies[first][2] or second in bodies and first == bodies[second][2]:
            continue
        ends = [bodies[first][:2] if first in bodies else (first,), bodies[second][:2] if second in bodies else (second,)]
        share = value / (len(ends[0]) * len(ends[1]))
        for index, (a, b) in enumerate((a, b) for a in ends[0] for b in ends[1]):
            if a != b:
                out.append(f"{name}_{index} {a} {b} {share:.6g}")
    return out


MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
UNITS = {"u": 1e-6, "p": 1e-12, "n": 1e-9, "": 1.0}


def _number(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([upn]?)", text)
    if not match:
        raise SystemExit(f"extract: unreadable device value {text}")
    return float(match.group(1)) * UNITS[match.group(2)]


def merge_fingers(lines):
    """Magic gives each gate finger as a device of its own. Fingers with the same gate, body, length and
    the same two diffusion nets are merged into one device of ng fingers, as the schematic draws them,
    the way an LVS compare merges them: widths add, and each net's drawn area and perimeter add on its
    side. The kit's model takes the given areas as they are, so the junctions stay the drawn ones, and
    its mismatch scales with the total width as for the fingers together. The core then needs a
    seventeenth of the model evaluations."""
    groups, out = {}, []
    for line in lines:
        fields = line.split()
        if line[:1] not in "Xx" or len(fields) < 6 or fields[5] not in MOS:
            out.append(line)
            continue
        drain, gate, source, body, model = fields[1:6]
        values = dict(field.split("=", 1) for field in fields[6:])
        if set(values) != {"ad", "pd", "as", "ps", "w", "l"} or drain == source:
            out.append(line)
            continue
        key = (model, gate, body, values["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": fields[0], "drain": drain, "source": source, "w": 0.0, "ng": 0,
                           "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
            out.append(key)
        group = groups[key]
        same = drain == group["drain"]
        group["w"] += _number(values["w"])
        group["ng"] += 1
        group["ad"] += _number(values["ad" if same else "as"])
        group["pd"] += _number(values["pd" if same else "ps"])
        group["as"] += _number(values["as" if same else "ad"])
        group["ps"] += _number(values["ps" if same else "pd"])
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, body, length, _ = item
        group = groups[item]
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                      f"w={group['w'] * 1e6:.6g}u l={length} ng={group['ng']} "
                      f"ad={group['ad'] * 1e12:.6g}p pd={group['pd'] * 1e6:.6g}u "
                      f"as={group['as'] * 1e12:.6g}p ps={group['ps'] * 1e6:.6g}u")
    return merged


def sort_capacitors(lines):
    """Magic writes the same capacitances in an order that changes from one run to the next, and a
    different order of the matrix moves where ngspice's step control gives up. Each capacitor is
    written with its two nets in name order, all are sorted and then renumbered, so one layout
    always gives the same netlist."""
    others, capacitors = [], []
    for line in lines:
        fields = line.split("$")[0].split()
        if line[:1] != "C":
            others.append(line)
            continue
        if len(fields) != 4:
            raise SystemExit(f"extract: unexpected capacitor record: {line[:120]}")
        first, second = sorted(fields[1:3])
        capacitors.append((first, second, _farads(fields[3]), fields[3]))
    capacitors.sort()
    return others + [f"C{index} {first} {second} {value}"
                     for index, (first, second, _, value) in enumerate(capacitors)]


def _farads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([afp]?)", text)
    if not match:
        raise SystemExit(f"extract: unreadable capacitance {text}")
    return float(match.group(1)) * FARADS[match.group(2)]


def assemble(magic_text, found, ports, bodies):
    """Magic's devices and capacitances, in the schematic's port order, with one isolbox for each well."""
    body = magic_text.replace("\n+", " ")
    header = re.search(r"(?im)^\.subckt\s+core\s+(.*)$", body)
    if not header:
        raise SystemExit("extract: Magic wrote no .subckt core")
    order = schematic_ports()
    extracted = set(header.group(1).split())
    missing = [port for port in order if port not in extracted]
    if missing:
        raise SystemExit(f"extract: ports without a label in the layout: {' '.join(missing)}")
    lines = body[header.end():].split("\n")
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    devices = sort_capacitors(merge_fingers(spread([line for line in lines[:end]
                                                    if line.strip() and not line.startswith("*")], bodies)))
    used = {net for line in devices if line[:1] in "Xx" for net in line.split()[1:] if "=" not in net}
    floating = {net for line in devices if line[:1] == "C" for net in line.split()[1:3]} - used - set(order)
    if floating:
        raise SystemExit(f"extract: nets with capacitance and no device: {' '.join(sorted(floating)[:8])}")
    text = [f"* core, extracted from {GDS.relative_to(ROOT)} by layout/{Path(__file__).name}: Magic's devices, with",
            "* parallel fingers merged, and capacitances, and one kit isolbox for each nBuLay, sized from it, on",
            "* the nets that Magic found at the well's body tap and ring.",
            ".subckt core " + " ".join(order), *devices, "", "* ISOLATED WELLS"]
    names = " ".join(devices)
    for index, box in enumerate(found):
        well_body, ring = f"well{index}_body", f"well{index}_ring"
        for net in (well_body, ring):
            if not re.search(rf"(?<![\w$]){net}(?![\w$])", names):
                raise SystemExit(f"extract: no device on {net}")
        length, width = box.width() + 0.8, box.height() + 0.8
        text.append(f"xwell{index} {well_body} {ring} vss isolbox l={length:.3f}u w={width:.3f}u")
        text.append(f".nodeset v({well_body})=0 v({ring})={RING_VOLTS}")
    text.append(".ends core")
    return "\n".join(text) + "\n"


def main():
    if not GDS.exists():
        raise SystemExit(f"extract: {GDS.relative_to(ROOT)} is missing; run layout/core.py first")
    WORK.mkdir(parents=True, exist_ok=True)
    flat = WORK / "core_flat.gds"
    found, ports = labelled_copy(GDS, flat)
    magic_text = magic(flat, WORK)
    bodies = resistor_bodies((WORK / "core.ext").read_text())
    netlist = assemble(magic_text, found, ports, bodies)
    NETLIST.write_text(netlist)
    capacitors = re.findall(r"(?m)^C\S*\s+\S+\s+\S+\s+([0-9.eE+-]+)([afp]?)\s*(?:\$.*)?$", netlist)
    total = sum(float(value) * FARADS[unit] for value, unit in capacitors)
    print(f"{NETLIST.relative_to(ROOT)}: {len(found)} isolated wells, {len(capacitors)} capacitors, "
          f"{total * 1e15:.1f} fF of wiring")


if __name__ == "__main__":
    sys.exit(main())
