# ==============================================================================
# pex.py    Extracted netlist with each device's fingers merged
# ==============================================================================
"""Merge the parallel fingers of an extracted cell into one instance each.

Magic writes every finger of a multi-finger MOS as a device of its own, which
makes the receiver's benches five to six times slower than the schematic. The
fingers of one device share gate, bulk, length and the pair of diffusion nets,
so they are written back as one instance with ng fingers, the summed width and
the summed drawn areas and perimeters on each side. Every capacitor, resistor
and MIM of the extraction is kept as extracted.

The kit's models divide the outer fringe capacitance (cfrw) by ng, so a merged
instance would carry 1/ng of the fringe that Magic's finger-by-finger netlist
simulates. The difference goes back in as two fixed capacitors per merged
device, gate to drain and gate to source, each cfrw times the width in um times
(1 - 1/ng) for single-finger input lines, with cfrw read from the kit's
parameter file. A merged device whose nets and
width equal exactly one schematic device takes that device's name, so that the
benches' probes reach it; the others (dummies) are numbered.

    python3 tools/pex.py EXTRACTED SCHEMATIC OUTPUT [PARAMETER_FILE]
"""

import os
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
PARAMETERS = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
FRINGE = re.compile(r"cfrw\s*=\s*'\s*([-+0-9.eE]+)\s*/\s*ng\s*'")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    return lines


def parameters(fields):
    return {key.lower(): val for key, val in (field.split("=", 1) for field in fields if "=" in field)}


def schematic_devices(path):
    """Schematic MOS devices of the cell: name, model, nets and width."""
    devices = []
    for line in logical_lines(Path(path).read_text()):
        fields = line.split()
        if fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS:
            params = parameters(fields[6:])
            devices.append({"name": fields[0], "model": fields[5], "nets": fields[1:5],
                            "w": value(params["w"]), "l": value(params["l"])})
    return devices


def fringe_per_um(model, parameter_file):
    """Outer fringe capacitance per um of finger width, for one finger, from the kit."""
    text = Path(parameter_file).read_text()
    start = text.find(f".model sg13g2_{model[5:]}_psp ")
    if start < 0:
        raise NetlistError(f"no model for {model} in {parameter_file}")
    following = text.find(".model", start + 1)
    match = FRINGE.search(text[start:following if following > 0 else len(text)])
    if not match:
        raise NetlistError(f"no cfrw of the form 'value / ng' for {model} in {parameter_file}")
    return float(match.group(1))


def key(model, drain, gate, source, bulk, length):
    return (model, gate, bulk, frozenset((drain, source)), round(length * 1e9))


def merge(extracted, schematic, parameter_file):
    header, footer, kept, groups = [], [], [], OrderedDict()
    inside = False
    for line in logical_lines(Path(extracted).read_text()):
        fields = line.split()
        lower = fields[0].lower()
        if lower == ".subckt":
            inside = True
            header.append(line)
        elif lower == ".ends":
            inside = False
            footer.append(line)
        elif not inside:
            header.append(line) if not footer else footer.append(line)
        elif fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS:
            drain, gate, source, bulk = fields[1:5]
            params = parameters(fields[6:])
            group = groups.setdefault(key(fields[5], drain, gate, source, bulk, value(params["l"])),
                                      {"model": fields[5], "drain": drain, "gate": gate,
                                       "source": source, "bulk": bulk, "l": params["l"],
                                       "fingers": 0, "w": 0.0, "fringe_width": 0.0,
                                       "area": {}, "perimeter": {},
                                       "extra": [f for f in fields[6:] if f.split("=")[0].lower()
                                                 not in ("w", "l", "as", "ad", "ps", "pd", "ng")]})
            fingers = int(value(params.get("ng", "1")))
            group["fingers"] += fingers
            group["w"] += value(params["w"])
            group["fringe_width"] += value(params["w"]) / fingers
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                group["area"][net] = group["area"].get(net, 0.0) + value(params.get(area, "0"))
                group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(params.get(perimeter, "0"))
        else:
            kept.append(line)

    by_key = {}
    for device in schematic_devices(schematic):
        by_key.setdefault(key(device["model"], *device["nets"], device["l"]), []).append(device)

    fringe = {model: fringe_per_um(model, parameter_file) for model in MOS}
    devices, spare = [], 0
    for group_key, group in groups.items():
        matches = by_key.get(group_key, [])
        drain, source = group["drain"], group["source"]
        if len(matches) == 1 and abs(matches[0]["w"] / group["w"] - 1) < 0.01:
            name = matches[0]["name"]
            drain, source = matches[0]["nets"][0], matches[0]["nets"][2]
        else:
            spare += 1
            name = f"XMx{spare}"
        area, perimeter = group["area"], group["perimeter"]
        if drain == source:
            ad = as_ = area[drain] / 2
            pd = ps = perimeter[drain] / 2
        else:
            ad, as_ = area.get(drain, 0.0), area.get(source, 0.0)
            pd, ps = perimeter.get(drain, 0.0), perimeter.get(source, 0.0)
        devices.append(f"{name} {drain} {group['gate']} {source} {group['bulk']} {group['model']} "
                       f"w={group['w'] * 1e6:.6g}u l={group['l']} ng={group['fingers']} "
                       f"as={as_ * 1e12:.6g}p ad={ad * 1e12:.6g}p ps={ps * 1e6:.6g}u pd={pd * 1e6:.6g}u "
                       + " ".join(group["extra"]))
        missing = fringe[group["model"]] * 1e6 * (group["fringe_width"] - group["w"] / group["fingers"])
        for side, net in (("d", drain), ("s", source)):
            if missing > 0 and net != group["gate"]:
                devices.append(f"Cf{side}{name[1:]} {group['gate']} {net} {missing:.6g}")
    names = [line.split()[0] for line in devices]
    names += [line.split()[0] for line in kept]
    if len(set(names)) != len(names):
        raise NetlistError("two instances of the merged netlist share a name")
    return header + devices + kept + footer


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit(__doc__.strip().splitlines()[-1].strip())
    parameter_file = argv[4] if len(argv) == 5 else Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PARAMETERS
    try:
        lines = merge(argv[1], argv[2], parameter_file)
    except (NetlistError, KeyError, OSError) as error:
        sys.exit(f"pex: {error}")
    output = Path(argv[3])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("* written by tools/pex.py from " + argv[1] + "\n" + "\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
