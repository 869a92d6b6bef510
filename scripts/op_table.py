"""Operating-point table of the amplifier's sized devices, and the op bench that feeds it."""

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
PARENT = "spice/lumba_amp.spice"
CONFIG = "signoff/lumba.toml"
DECK = "benches/op.sp"
PAGE = "doc/op_table.rst"
CORNERS = ("tt", "ss_cold")
LOW_POWER_CORNERS = ("tt",)
ACM_CORNER = "tt"
VCM = 0.975

# kit devices whose subcircuit holds one BSIM4 device named msky130_fd_pr__TYPE
KIT_PREFIX = "sky130_fd_pr__"
DEVICE_TYPES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")

QUANTITIES = ("id", "gm", "gds", "vgs", "vds", "vdsat")

# a device meant to be saturated is flagged with less headroom than this over VDSAT
SATURATION_MARGIN = 0.05

# gm/ID is not read below this drain current
CURRENT_FLOOR = 1e-12

IC_COMMENT = re.compile(rf"^\*\s*ic\s+({NUMBER})\s*(?:,|$)", re.IGNORECASE)
SWITCH_COMMENT = re.compile(r"^\*\s*switch\s*(?:,|$)", re.IGNORECASE)
DUMMY_COMMENT = re.compile(r"\*\s*dummy\b", re.IGNORECASE)


@dataclass
class Device:
    block: str
    name: str
    type: str
    width: float
    length: float
    fingers: int
    target: float | None

    @property
    def label(self):
        return f"{self.block}_{self.name.lower()}"

    def probe(self, quantity):
        return f"@m.xdut.x{self.block}.{self.name.lower()}.m{KIT_PREFIX}{self.type}[{quantity}]"


# netlists

def _logical_lines(path):
    """(line number, text) of each card with its + continuations joined, comments kept."""
    with open(path) as stream:
        raw = stream.read().splitlines()
    cards = []
    for number, line in enumerate(raw, start=1):
        text = line.strip()
        if text.startswith("+") and cards and not cards[-1][1].startswith("*"):
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + text[1:].strip())
        else:
            cards.append((number, text))
    return cards


def _parameters(tokens, where):
    values = {}
    for token in tokens:
        if "=" not in token:
            raise ValueError(f"{where}: expected NAME=VALUE, found {token!r}")
        key, value = token.split("=", 1)
        values[key.lower()] = value
    return values


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


def parse_leaf(path, cell, block):
    """The MOSFETs placed directly in subcircuit cell of path, with their target inversion level.

    Devices inside other subcircuits of the file (logic gates) are left out.
    """
    cards = _logical_lines(path)
    devices = []
    inside = False
    found = False
    previous = ""
    for number, text in cards:
        where = f"{path}:{number}"
        words = text.split()
        lowered = text.lower()
        if lowered.startswith(".subckt"):
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif lowered.startswith(".ends"):
            inside = False
        elif inside and words and words[0][0] in "xX":
            model = next((word for word in words if "=" not in word and word.startswith(KIT_PREFIX)), None)
            kind = model[len(KIT_PREFIX):] if model else ""
            # dummies carry no current and have no operating point to tabulate
            if re.fullmatch(r"[np]fet_\w+", kind) and not DUMMY_COMMENT.match(previous):
                devices.append(_device(words, kind, previous, block, where))
        previous = text
    if not found:
        raise ValueError(f"{path}: no subcircuit {cell}")
    if not devices:
        raise ValueError(f"{path}: no MOSFET in {cell}")
    names = [device.name.lower() for device in devices]
    for name in names:
        if names.count(name) > 1:
            raise ValueError(f"{path}: device {name} placed twice in {cell}")
    return devices


def _device(words, kind, comment, block, where):
    name = words[0]
    if kind not in DEVICE_TYPES:
        raise ValueError(f"{where}: {name} is a {kind}, which the table does not handle")
    position = words.index(KIT_PREFIX + kind)
    if position != 5:
        raise ValueError(f"{where}: {name} needs four terminals before its model")
    values = _parameters(words[6:], where)
    for key in ("w", "l"):
        if key not in values:
            raise ValueError(f"{where}: {name} has no {key.upper()}")
    for key in ("m", "mult"):
        if key in values and _number(values[key], where) != 1:
            raise ValueError(f"{where}: {name} has {key}={values[key]}, which the table does not handle")

    match = IC_COMMENT.match(comment)
    if match:
        target = _number(match.group(1), where)
        if not target > 0:
            raise ValueError(f"{where}: {name} has a target ic of {target:g}")
    elif SWITCH_COMMENT.match(comment):
        target = None
    else:
        raise ValueError(f"{where}: {name} has no '* ic N, ...' or '* switch, ...' line above it")

    return Device(block=block, name=name, type=kind,
                  width=_number(values["w"], where), length=_number(values["l"], where),
                  fingers=int(_number(values.get("nf", "1"), where)), target=target)


def parse_parent(path):
    """(block, cell) of each leaf instance of the amplifier; block is the instance name without X."""
    folder = os.path.dirname(path)
    instances = []
    inside = False
    for number, text in _logical_lines(path):
        words = text.split()
        lowered = text.lower()
        if lowered.startswith(".subckt"):
            inside = True
        elif lowered.startswith(".ends"):
            inside = False
        elif inside and words and words[0][0] in "xX":
            cell = [word for word in words if "=" not in word][-1]
            if cell.startswith(KIT_PREFIX):
                continue
            if not os.path.isfile(os.path.join(folder, cell + ".spice")):
                raise ValueError(f"{path}:{number}: no netlist {cell}.spice beside it")
            instances.append((words[0][1:].lower(), cell))
    if not instances:
        raise ValueError(f"{path}: no leaf instances")
    return instances


def read_devices(parent=PARENT):
    folder = os.path.dirname(parent)
    devices = []
    for block, cell in parse_parent(parent):
        devices += parse_leaf(os.path.join(folder, cell + ".spice"), cell, block)
    return devices


# deck

def deck_text(devices):
    lines = [
        "lumba operating point of every sized device in unity gain",
        "* generated by scripts/op_table.py from the leaf netlists; regenerate with make op, never edit by hand",
        f".include {PARENT}",
        "",
        f".param vcm={VCM:g}",
        ".param lp=0",
        "",
        "* supply and controls in the ready state",
        "VDD VDDA 0 {vdd}",
        "VPD PD_S 0 0",
        "RPD PD_S PD 1k",
        "VBE BE_S 0 {vdd}",
        "RBE BE_S BIAS_EN 1k",
        "VREL REL_S 0 {vdd}",
        "RREL REL_S RELEASE 1k",
        "VCON CON_S 0 {vdd}",
        "RCON CON_S CONNECT 1k",
        "VFULL FULL_S 0 {vdd*(1-lp)}",
        "RFULL FULL_S FULL 1k",
        "",
        "* unity gain at vcm from 1 kohm",
        "VIN IN_S 0 {vcm}",
        "RIN IN_S INP 1k",
        "XDUT VDDA 0 INP OUT OUT VOUT PD BIAS_EN CONNECT RELEASE FULL lumba_amp",
        "",
        "* adc sampling load",
        "RL VOUT OL 200",
        "CL OL 0 2p",
        "",
        ".control",
        "set num_threads=1",
        "save v(out) i(vdd)",
        "op",
        "let out_v = v(out)",
        "print out_v",
        "let idd_ua = -1e6*i(vdd)",
        "print idd_ua",
    ]
    for device in devices:
        lines.append("")
        for quantity in QUANTITIES:
            figure = f"{device.label}_{quantity}"
            lines.append(f"let {figure} = {device.probe(quantity)}")
            lines.append(f"print {figure}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def figure_names(devices):
    names = ["out_v", "idd_ua"]
    for device in devices:
        names += [f"{device.label}_{quantity}" for quantity in QUANTITIES]
    return names


# logs

def read_figures(path, names):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such log")
    with open(path) as stream:
        return parse_figures(stream.read(), names, path)


def read_conditions(path):
    """Supply and temperature of a run from its deck."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such deck")
    conditions = {}
    with open(path) as stream:
        for line in stream:
            words = line.strip().lower().split()
            if len(words) == 2 and words[0] == ".temp":
                conditions["temp"] = _number(words[1], path)
            elif len(words) == 2 and words[0] == ".param" and words[1].startswith("vdd="):
                conditions["vdd"] = _number(words[1][4:], path)
    for key in ("temp", "vdd"):
        if key not in conditions:
            raise ValueError(f"{path}: no {key}")
    return conditions


# acm

def acm_label(kind):
    return kind.replace("_01v8", "")


def fitted_labels():
    return [label for label, _, _ in acm_fit.DEVICES]


def acm_names():
    return [name for label in fitted_labels() for name in (f"n_{label}", f"isq_{label}_na")]


def acm_parameters(figures):
    """n and ISQ (A) of each fitted device type from the acm post script's figures."""
    return {label: (figures[f"n_{label}"], figures[f"isq_{label}_na"] * 1e-9) for label in fitted_labels()}


def acm_gm_over_id(level, n, phi_t):
    return float(acm_fit.acm_gm_over_id(level, n, phi_t))


def inversion_from_gm_over_id(gm_over_id, n, phi_t):
    """Forward inversion level whose ACM gm/ID in saturation is gm_over_id; None above 1/(n phi_t)."""
    if not gm_over_id > 0:
        raise ValueError(f"gm/ID of {gm_over_id:g} has no inversion level")
    share = gm_over_id * n * phi_t
    if share >= 1:
        return None
    return (2 / share - 1) ** 2 - 1


def in_triode(vds, vdsat, margin=SATURATION_MARGIN):
    return abs(vds) < abs(vdsat) + margin


# table

@dataclass
class Row:
    device: Device
    current: float
    gm_over_id: float | None
    predicted: float | None
    implied: float | None
    by_current: float | None
    vds: float
    vdsat: float
    triode: bool

    @property
    def gap(self):
        if self.predicted is None or self.gm_over_id is None:
            return None
        return self.gm_over_id / self.predicted - 1


def rows(devices, figures, parameters, phi_t):
    result = []
    for device in devices:
        value = {quantity: figures[f"{device.label}_{quantity}"] for quantity in QUANTITIES}
        n, specific = parameters.get(acm_label(device.type), (None, None))
        gm_over_id = value["gm"] / value["id"] if abs(value["id"]) >= CURRENT_FLOOR else None
        switch = device.target is None
        predicted = None if switch or n is None else acm_gm_over_id(device.target, n, phi_t)
        implied = None
        if not switch and n is not None and gm_over_id is not None and gm_over_id > 0:
            implied = inversion_from_gm_over_id(gm_over_id, n, phi_t)
        by_current = None
        if not switch and specific is not None:
            by_current = value["id"] / (specific * device.width / device.length)
        result.append(Row(device=device, current=value["id"], gm_over_id=gm_over_id,
                          predicted=predicted, implied=implied, by_current=by_current, vds=value["vds"],
                          vdsat=value["vdsat"], triode=not switch and in_triode(value["vds"], value["vdsat"])))
    return result


def _cell(value, form):
    return "--" if value is None else format(value, form)


def _implied(row):
    if row.device.target is None or row.predicted is None or row.gm_over_id is None:
        return "--"
    if row.implied is None:
        return "above"
    return format(row.implied, ".3g")


def simple_table(header, body):
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    out = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    out += [" ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in body]
    out.append(rule)
    return out


def table_lines(table_rows):
    header = ["block", "device", "type", "W/L (um)", "ID (uA)", "target if", "ACM gm/ID (1/V)",
              "gm/ID (1/V)", "gap (%)", "implied if", "if by ID", "VDS (V)", "VDSAT (V)", "flag"]
    body = []
    for row in table_rows:
        device = row.device
        body.append([
            device.block, device.name, device.type, f"{device.width:g}/{device.length:g}",
            format(row.current * 1e6, ".3g"),
            "switch" if device.target is None else f"{device.target:g}",
            _cell(row.predicted, ".3g"), _cell(row.gm_over_id, ".3g"),
            _cell(None if row.gap is None else round(100 * row.gap), "+d"),
            _implied(row), _cell(row.by_current, ".3g"), format(row.vds, ".3f"), format(row.vdsat, ".3f"),
            "triode" if row.triode else "",
        ])
    return simple_table(header, body)


def _paragraph(text):
    return textwrap.wrap(text, width=90, break_on_hyphens=False) + [""]


def page_text(devices, runs, acm_figures, commands):
    """runs maps a corner to (conditions, figures)."""
    parameters = acm_parameters(acm_figures)
    unfitted = sorted({device.type for device in devices if acm_label(device.type) not in parameters})
    lines = [
        ".. generated by scripts/op_table.py (make op) from the schematic runs of the op bench",
        f"   at {', '.join(runs)} and of the acm bench at {ACM_CORNER}; do not edit by hand",
        "",
        "Operating points",
        "================",
        "",
    ]
    lines += _paragraph(
        "The figures below are simulated on the schematic netlists by the op bench"
        f" (benches/op.sp), which places the amplifier in unity gain at an input of {VCM:g} V"
        " with its controls in the READY state and the 200 ohm and 2 pF sampling load on"
        " its output, at full speed and, with LP high (lp = 1), at low power. They come from the runs")
    lines += [f"* ``{command}``" for command in commands] + [""]
    lines += _paragraph(
        "ID, VGS, VDS and VDSAT are given as the kit's BSIM4 model reports them, positive for a"
        " conducting device of either polarity. The ACM gm/ID is"
        " 2(sqrt(1 + if) - 1)/(n phi_t if) at the target inversion level of the netlist comment,"
        f" with phi_t at the corner's temperature and n from the acm run at {ACM_CORNER}."
        " The gap is the simulated gm/ID over the ACM one, less one. The implied if"
        " inverts the same relation for the simulated gm/ID, and reads above where gm/ID exceeds"
        " 1/(n phi_t). The if by ID is ID/(ISQ W/L), with ISQ from the same acm run at tt, so it departs"
        " from the implied if where the fitted ISQ does not hold. The fitted parameters are:")
    lines += simple_table(
        ["type", "n", "ISQ (nA)"],
        [[label, f"{parameters[label][0]:.3f}", f"{parameters[label][1] * 1e9:.4g}"] for label in fitted_labels()])
    lines += [""]
    lines += _paragraph(
        "A device that is not a switch is flagged as triode where its VDS is less than VDSAT plus"
        f" {SATURATION_MARGIN * 1000:.0f} mV. Switches are not flagged, and gm/ID is not given"
        f" below {CURRENT_FLOOR * 1e12:g} pA.")
    if unfitted:
        lines += _paragraph(f"The acm bench fits no {', '.join(unfitted)}, so these devices have no ACM figures.")
    lines += _paragraph(
        "Only the MOSFETs placed directly in each leaf cell are listed. Logic gates built from"
        " subcircuits inside a leaf cell are left out.")
    for corner, (conditions, figures) in runs.items():
        phi_t = acm_fit.thermal_voltage(conditions["temp"])
        title = f"Corner {corner}"
        lines += [title, "-" * len(title), ""]
        lines += _paragraph(
            f"{conditions['vdd']:g} V, {conditions['temp']:g} C, phi_t = {phi_t * 1e3:.2f} mV."
            f" The output sits at {figures['out_v']:.4f} V and the supply draws"
            f" {figures['idd_ua']:.1f} uA.")
        lines += table_lines(rows(devices, figures, parameters, phi_t)) + [""]
    return "\n".join(lines[:-1]) + "\n"


# runs

def simulate(arguments, log):
    os.makedirs(os.path.dirname(log), exist_ok=True)
    with open(log, "w") as stream:
        status = subprocess.run(arguments, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        with open(log) as stream:
            tail = stream.read().splitlines()[-15:]
        raise RuntimeError(f"{' '.join(arguments)} exited with {status}:\n" + "\n".join(tail))


def write_atomic(path, text):
    temporary = path + ".tmp"
    with open(temporary, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)


def make_deck(arguments):
    write_atomic(os.path.join(ROOT, arguments.out), deck_text(read_devices(os.path.join(ROOT, PARENT))))


def make_table(arguments):
    devices = read_devices(os.path.join(ROOT, PARENT))
    with open(os.path.join(ROOT, DECK)) as stream:
        if stream.read() != deck_text(devices):
            raise ValueError(f"{DECK} does not match the netlists; run python3 scripts/op_table.py deck")

    build = os.path.join(ROOT, arguments.build)
    op_out = os.path.join(arguments.build, "op")
    acm_out = os.path.join(arguments.build, "acm")
    op_command = ["signoff", "sim", CONFIG, "op", "--corner", ",".join(CORNERS), "--schematic",
                  "--out", op_out, "-j", str(arguments.jobs)]
    low_power_out = os.path.join(arguments.build, "op_lp")
    low_power_command = ["signoff", "sim", CONFIG, "op", "--corner", ",".join(LOW_POWER_CORNERS), "--schematic",
                         "--at", "lp=1", "--out", low_power_out, "-j", str(arguments.jobs)]
    acm_command = ["signoff", "sim", CONFIG, "acm", "--corner", ACM_CORNER, "--out", acm_out]
    simulate(op_command, os.path.join(build, "op.log"))
    simulate(low_power_command, os.path.join(build, "op_lp.log"))
    simulate(acm_command, os.path.join(build, "acm.log"))

    names = figure_names(devices)
    runs = {}
    folders = [(corner, os.path.join(ROOT, op_out, "spec", "op", corner)) for corner in CORNERS]
    for corner in LOW_POWER_CORNERS:
        found = glob.glob(os.path.join(ROOT, low_power_out, "spec", "op", f"{corner}_lp_*"))
        if len(found) != 1:
            raise ValueError(f"expected one low-power op run at {corner}, found {len(found)}")
        folders.append((f"{corner} at low power", found[0]))
    for label, folder in folders:
        runs[label] = (read_conditions(os.path.join(folder, "run.sp")),
                       read_figures(os.path.join(folder, "run.log"), names))
    acm_figures = read_figures(os.path.join(ROOT, acm_out, "spec", "acm", ACM_CORNER, "post.log"), acm_names())

    shown = [" ".join(op_command[:-2]), " ".join(low_power_command[:-2]), " ".join(acm_command)]
    shown = [re.sub(r" --out \S+", "", command) for command in shown]
    write_atomic(os.path.join(ROOT, arguments.out), page_text(devices, runs, acm_figures, shown))


def main(argv=None):
    parser = argparse.ArgumentParser(description="operating-point table of the amplifier")
    modes = parser.add_subparsers(dest="mode", required=True)
    deck = modes.add_parser("deck", help="write the op bench from the netlists")
    deck.add_argument("--out", default=DECK)
    table = modes.add_parser("table", help="run the op and acm benches and write the table")
    table.add_argument("--out", default=PAGE)
    table.add_argument("--build", default="build/op")
    table.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        if arguments.mode == "deck":
            make_deck(arguments)
        else:
            make_table(arguments)
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"op_table: {error}")


if __name__ == "__main__":
    main()
