#!/usr/bin/env python3
import argparse
import glob
import math
import os
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import acm_fit  # noqa: E402
from measure import NUMBER, parse_figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/lumba.toml"
PAGE = "doc/op_table.rst"
CORNERS = ("tt", "ss_cold")
LOW_POWER_CORNERS = ("tt",)
ACM_CORNER = "tt"
VCM = 0.975

# instance of each leaf in lumba_amp, as the op bench places it under XDUT
BLOCKS = {"iref": "lumba_iref", "bias": "lumba_bias", "hold": "lumba_hold", "ota": "lumba_ota"}
KIT = "sky130_fd_pr__"
QUANTITIES = ("id", "gm", "gds", "vgs", "vds", "vdsat")
SATURATION_MARGIN = 0.05
CURRENT_FLOOR = 1e-12

IC_COMMENT = re.compile(rf"^\*\s*ic\s+({NUMBER})\s*(?:,|$)", re.IGNORECASE)
SWITCH_COMMENT = re.compile(r"^\*\s*switch\s*(?:,|$)", re.IGNORECASE)
DUMMY_COMMENT = re.compile(r"^\*\s*dumm(?:y|ies)\b", re.IGNORECASE)


@dataclass
class Device:
    block: str
    name: str
    type: str
    width: float
    length: float
    target: float | None

    # the BSIM4 instance inside the kit's device subcircuit, as ngspice names it
    @property
    def path(self):
        return f"m.xdut.x{self.block}.{self.name.lower()}.m{KIT}{self.type}"


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


# netlists

def parse_leaf(path, cell, block):
    """The MOSFETs placed directly in subcircuit cell, each with the ic or switch comment above it."""
    with open(path) as stream:
        lines = stream.read().splitlines()
    devices, inside, found, previous = [], False, False, ""
    for index, line in enumerate(lines, start=1):
        text = line.strip()
        while index < len(lines) and lines[index].strip().startswith("+"):
            text += " " + lines[index].strip()[1:]
            index += 1
        words = text.split()
        if text.lower().startswith(".subckt"):
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif text.lower().startswith(".ends"):
            inside = False
        elif inside and words and words[0][0] in "xX":
            model = next((word for word in words[1:] if word.startswith(KIT)), "")
            if re.fullmatch(r"[np]fet_\w+", model[len(KIT):]) and not DUMMY_COMMENT.match(previous):
                devices.append(device(words, model[len(KIT):], previous, block, f"{path}:{index}"))
        if not text.startswith("+"):
            previous = text
    if not found:
        raise ValueError(f"{path}: no subcircuit {cell}")
    if not devices:
        raise ValueError(f"{path}: no MOSFET in {cell}")
    return devices


def device(words, kind, comment, block, where):
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    for key in ("w", "l"):
        if key not in values:
            raise ValueError(f"{where}: {words[0]} has no {key.upper()}")
    match = IC_COMMENT.match(comment)
    if match:
        target = number(match.group(1), where)
    elif SWITCH_COMMENT.match(comment):
        target = None
    else:
        raise ValueError(f"{where}: {words[0]} has no '* ic N, ...' or '* switch, ...' line above it")
    return Device(block, words[0], kind, number(values["w"], where), number(values["l"], where), target)


def read_devices(folder="spice"):
    devices = []
    for block, cell in BLOCKS.items():
        devices += parse_leaf(os.path.join(ROOT, folder, cell + ".spice"), cell, block)
    return devices


# the tables that ngspice's show command prints, a row of each quantity under a row of device names

# a list of (name, quantities), since names cut short can repeat
def parse_show(text, source="log"):
    table, shown = [], []
    for line_number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            shown = []
        elif words[0] == "device":
            shown = [(name, {}) for name in words[1:]]
            table += shown
        elif shown and words[0] in QUANTITIES:
            if len(words) != len(shown) + 1:
                raise ValueError(f"{source}:{line_number}: {len(words) - 1} values of {words[0]} for {len(shown)} devices")
            for (_, values), value in zip(shown, words[1:]):
                values[words[0]] = number(value, f"{source}:{line_number}")
    if not table:
        raise ValueError(f"{source}: no device table")
    return table


# show cuts each name to its column, so a device is the one shown name that starts its path
def operating_points(devices, table, source="log"):
    points = {}
    for item in devices:
        shown = [(name, values) for name, values in table if item.path.startswith(name)]
        if len(shown) != 1:
            raise ValueError(f"{source}: {item.block} {item.name} matches {len(shown)} shown devices")
        name, values = shown[0]
        rivals = [other for other in devices if other is not item and other.path.startswith(name)]
        if rivals:
            raise ValueError(f"{source}: {name} is cut too short to tell {item.name} from {rivals[0].name}")
        missing = [quantity for quantity in QUANTITIES if quantity not in values]
        if missing:
            raise ValueError(f"{source}: {item.block} {item.name} has no {', '.join(missing)}")
        points[item.block, item.name] = values
    return points


def read_run(folder):
    with open(os.path.join(folder, "run.sp")) as stream:
        deck = stream.read()
    temp = re.search(rf"^\.temp\s+({NUMBER})", deck, re.MULTILINE | re.IGNORECASE)
    vdd = re.search(rf"^\.param\s+vdd=({NUMBER})", deck, re.MULTILINE | re.IGNORECASE)
    if not temp or not vdd:
        raise ValueError(f"{folder}/run.sp: no .temp or vdd")
    with open(os.path.join(folder, "run.log")) as stream:
        log = stream.read()
    return {"temp": float(temp.group(1)), "vdd": float(vdd.group(1))}, parse_figures(log, ["out_v", "idd_ua"]), log


# acm

def acm_parameters(figures):
    return {label: (figures[f"n_{label}"], figures[f"isq_{label}_na"] * 1e-9) for label, _, _ in acm_fit.DEVICES}


def inversion_from_gm_over_id(gm_over_id, n, phi_t):
    """Forward inversion level whose ACM gm/ID in saturation is gm_over_id; None above 1/(n phi_t)."""
    if not gm_over_id > 0:
        raise ValueError(f"gm/ID of {gm_over_id:g} has no inversion level")
    share = gm_over_id * n * phi_t
    return None if share >= 1 else (2 / share - 1) ** 2 - 1


def in_triode(vds, vdsat, margin=SATURATION_MARGIN):
    return abs(vds) < abs(vdsat) + margin


def row(item, point, parameters, phi_t):
    n, specific = parameters.get(item.type.replace("_01v8", ""), (None, None))
    sized = item.target is not None
    gm_over_id = point["gm"] / point["id"] if abs(point["id"]) >= CURRENT_FLOOR else None
    predicted = float(acm_fit.acm_gm_over_id(item.target, n, phi_t)) if sized and n else None
    gap = gm_over_id / predicted - 1 if predicted and gm_over_id is not None else None
    implied = "--"
    if predicted and gm_over_id is not None and gm_over_id > 0:
        level = inversion_from_gm_over_id(gm_over_id, n, phi_t)
        implied = "above" if level is None else format(level, ".3g")
    by_current = point["id"] / (specific * item.width / item.length) if sized and specific else None

    def cell(value, form):
        return "--" if value is None else format(value, form)

    return [item.block, item.name, item.type, f"{item.width:g}/{item.length:g}", format(point["id"] * 1e6, ".3g"),
            f"{item.target:g}" if sized else "switch", cell(predicted, ".3g"), cell(gm_over_id, ".3g"),
            cell(None if gap is None else round(100 * gap), "+d"), implied, cell(by_current, ".3g"),
            format(point["vds"], ".3f"), format(point["vdsat"], ".3f"),
            "triode" if sized and in_triode(point["vds"], point["vdsat"]) else ""]


# page

HEADER = ["block", "device", "type", "W/L (um)", "ID (uA)", "target if", "ACM gm/ID (1/V)", "gm/ID (1/V)",
          "gap (%)", "implied if", "if by ID", "VDS (V)", "VDSAT (V)", "flag"]


def simple_table(header, body):
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [" ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in [header] + body]
    return [rule, lines[0], rule] + lines[1:] + [rule]


def paragraph(text):
    return textwrap.wrap(text, width=90, break_on_hyphens=False) + [""]


def page_text(devices, runs, acm_figures, commands):
    """runs maps a corner's title to (conditions, figures, log)."""
    parameters = acm_parameters(acm_figures)
    unfitted = sorted({item.type for item in devices if item.type.replace("_01v8", "") not in parameters})
    lines = [".. generated by scripts/op_table.py (make op) from the schematic runs of the op bench",
             f"   at {', '.join(runs)} and of the acm bench at {ACM_CORNER}; do not edit by hand", "",
             "Operating points", "================", ""]
    lines += paragraph(
        "The figures below are simulated on the schematic netlists by the op bench (benches/op.sp), which places"
        f" the amplifier in unity gain at an input of {VCM:g} V with its controls in the READY state and the 200 ohm"
        " and 2 pF sampling load on its output, at full speed and, with LP high (lp = 1), at low power. The bench"
        " lists every MOSFET with ngspice's show command. They come from the runs")
    lines += [f"* ``{command}``" for command in commands] + [""]
    lines += paragraph(
        "ID, VGS, VDS and VDSAT are given as the kit's BSIM4 model reports them, positive for a conducting device"
        " of either polarity. The ACM gm/ID is 2(sqrt(1 + if) - 1)/(n phi_t if) at the target inversion level of"
        f" the netlist comment, with phi_t at the corner's temperature and n from the acm run at {ACM_CORNER}. The"
        " gap is the simulated gm/ID over the ACM one, less one. The implied if inverts the same relation for the"
        " simulated gm/ID, and reads above where gm/ID exceeds 1/(n phi_t). The if by ID is ID/(ISQ W/L), with"
        " ISQ from the same acm run at tt, so it departs from the implied if where the fitted ISQ does not hold."
        " The fitted parameters are:")
    lines += simple_table(["type", "n", "ISQ (nA)"], [[label, f"{n:.3f}", f"{specific * 1e9:.4g}"]
                                                      for label, (n, specific) in parameters.items()]) + [""]
    lines += paragraph(
        "A device that is not a switch is flagged as triode where its VDS is less than VDSAT plus"
        f" {SATURATION_MARGIN * 1000:.0f} mV. Switches are not flagged, and gm/ID is not given below"
        f" {CURRENT_FLOOR * 1e12:g} pA.")
    if unfitted:
        lines += paragraph(f"The acm bench fits no {', '.join(unfitted)}, so these devices have no ACM figures.")
    lines += paragraph("Only the MOSFETs placed directly in each leaf cell are listed. Logic gates built from"
                       " subcircuits inside a leaf cell are left out.")
    for title, (conditions, figures, log) in runs.items():
        phi_t = acm_fit.thermal_voltage(conditions["temp"])
        points = operating_points(devices, parse_show(log, title), title)
        lines += [f"Corner {title}", "-" * len(f"Corner {title}"), ""]
        lines += paragraph(f"{conditions['vdd']:g} V, {conditions['temp']:g} C, phi_t = {phi_t * 1e3:.2f} mV."
                           f" The output sits at {figures['out_v']:.4f} V and the supply draws"
                           f" {figures['idd_ua']:.1f} uA.")
        body = [row(item, points[item.block, item.name], parameters, phi_t) for item in devices]
        lines += simple_table(HEADER, body) + [""]
    return "\n".join(lines[:-1]) + "\n"


# runs

def simulate(command, log):
    with open(log, "w") as stream:
        if subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode != 0:
            raise RuntimeError(f"{' '.join(command)} failed, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="operating-point table of the amplifier")
    parser.add_argument("--out", default=PAGE)
    parser.add_argument("--build", default="build/op")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    build = os.path.join(ROOT, arguments.build)
    os.makedirs(build, exist_ok=True)
    full = ["signoff", "sim", CONFIG, "op", "--corner", ",".join(CORNERS), "--schematic"]
    low = ["signoff", "sim", CONFIG, "op", "--corner", ",".join(LOW_POWER_CORNERS), "--schematic", "--at", "lp=1"]
    acm = ["signoff", "sim", CONFIG, "acm", "--corner", ACM_CORNER]
    jobs = ["-j", str(arguments.jobs)]
    try:
        simulate(full + ["--out", os.path.join(build, "op")] + jobs, os.path.join(build, "op.log"))
        simulate(low + ["--out", os.path.join(build, "op_lp")] + jobs, os.path.join(build, "op_lp.log"))
        simulate(acm + ["--out", os.path.join(build, "acm")], os.path.join(build, "acm.log"))
        folders = [(corner, os.path.join(build, "op", "spec", "op", corner)) for corner in CORNERS]
        for corner in LOW_POWER_CORNERS:
            found = glob.glob(os.path.join(build, "op_lp", "spec", "op", f"{corner}_lp_*"))
            if len(found) != 1:
                raise ValueError(f"expected one low-power op run at {corner}, found {len(found)}")
            folders.append((f"{corner} at low power", found[0]))
        runs = {title: read_run(folder) for title, folder in folders}
        names = [f"{kind}_{label}" for label, _, _ in acm_fit.DEVICES for kind in ("n", "isq")]
        names = [name + "_na" if name.startswith("isq") else name for name in names]
        with open(os.path.join(build, "acm", "spec", "acm", ACM_CORNER, "post.log")) as stream:
            acm_figures = parse_figures(stream.read(), names)
        page = page_text(read_devices(), runs, acm_figures, [" ".join(full), " ".join(low), " ".join(acm)])
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"op_table: {error}")
    with open(os.path.join(ROOT, arguments.out), "w") as stream:
        stream.write(page)


if __name__ == "__main__":
    main()
