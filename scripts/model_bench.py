"""The model bench: block runs at each speed give the model's parameters, then the model and the
transistor wake run at each speed.

It runs as a signoff command bench, once a corner, in $SIGNOFF_DIR, and
includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in every deck.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_figures  # noqa: E402
from measure import read_table  # noqa: E402
import wake_figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

MODEL_SOURCES = ["rtl/lumba_seq.sv", "model/lumba_amp_model.sv", "model/lumba_amp_model_tb.sv"]
MODEL_TOP = "lumba_amp_model_tb"
WAKE_DECK = "benches/wake.sp"

# the loop and offset benches' own decks, the loop at the wake's input level
LOOP_DECK = "benches/loop.sp"
OFFSET_DECK = "benches/offset.sp"

# model parameter for each block-run figure
PARAMETERS = {
    "T_REF_NS": "t_ref_ns",
    "T_LINE_NS": "t_line_ns",
    "T_SWITCH_NS": "t_switch_ns",
    "SLEW_RISE_V_US": "slew_rise_v_us",
    "SLEW_FALL_V_US": "slew_fall_v_us",
    "F_C_MHZ": "f_c_mhz",
    "VOS_MV": "vos_mv",
    "SLEW_RELEASE_V_US": "slew_release_v_us",
    "V_KICK_MV": "v_kick_mv",
    "T_KICK_NS": "t_kick_ns",
}

INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)(.*)$", re.IGNORECASE)
NGSPICE_ERROR = re.compile(r"^\s*error\b|failed!|timestep too small|simulation interrupted|aborted",
                           re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)


def set_parameters(line, values, used):
    """A .param line with the values of the names in values put in."""
    match = PARAM.match(line)
    if not match:
        return line
    assignments = []
    for assignment in match.group(1).split():
        name, equals, _ = assignment.partition("=")
        if equals and name.lower() in values:
            assignment = f"{name}={values[name.lower()]}"
            used.add(name.lower())
        assignments.append(assignment)
    return ".param " + " ".join(assignments)


def complete_deck(text, header, netlist, root, parameters=None):
    """A deck with the run's header and cells after its title, its own includes made absolute
    and the .param values of parameters put in."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise ValueError("the deck has no title line")
    values = {name.lower(): value for name, value in (parameters or {}).items()}
    used = set()
    body = []
    for line in lines[1:]:
        line = set_parameters(line.replace("$ROOT", root), values, used)
        match = INCLUDE.match(line)
        if match:
            path = match.group(2).strip("\"'")
            if not os.path.isabs(path):
                path = os.path.join(root, path)
            line = f"{match.group(1)}{path}{match.group(3)}"
        body.append(line)
    unknown = sorted(set(values) - used)
    if unknown:
        raise ValueError("the deck sets no " + ", ".join(unknown))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def deck_parameters(text):
    """The numeric .param values of a deck, by name."""
    found = {}
    for line in text.splitlines():
        match = PARAM.match(line)
        if not match:
            continue
        for assignment in match.group(1).split():
            name, equals, value = assignment.partition("=")
            if not equals:
                raise ValueError(f"unreadable .param entry {assignment!r}")
            try:
                found[name.lower()] = float(value)
            except ValueError:
                continue
    return found


def log_errors(log):
    """The lines of an ngspice log that report an error or a failed measurement."""
    return [line.strip() for line in log.splitlines() if NGSPICE_ERROR.search(line)]


def run(command, folder, log_name):
    """Run a command in folder with its output in log_name, and return that output."""
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, check=False)
    with open(os.path.join(folder, log_name), "w") as stream:
        stream.write(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} exited with {result.returncode}, see {log_name}")
    return result.stdout


def run_deck(name, source, folder, header, netlist, parameters=None):
    """Complete and simulate one deck, and return its log."""
    with open(os.path.join(ROOT, source)) as stream:
        deck = complete_deck(stream.read(), header, netlist, ROOT, parameters)
    with open(os.path.join(folder, f"{name}.sp"), "w") as stream:
        stream.write(deck)
    log = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")
    errors = log_errors(log)
    if errors:
        raise RuntimeError(f"{name}.sp: {errors[0]}")
    return log


# wake settings of each speed, by the name of its run folder
# The low-power wake sleeps at low power too, as the wake_lp row does.
SPEEDS = {
    "full": {"lp": 0, "lphold": 0},
    "low_power": {"lp": 1, "lphold": 1},
}

UNITS = ("_v_us", "_ns", "_us", "_mhz", "_mv", "_deg", "_pct")


def low_power_name(name):
    """A figure's name at low power: _lp put in before its unit."""
    for unit in UNITS:
        if name.endswith(unit) and len(name) > len(unit):
            return name[:-len(unit)] + "_lp" + unit
    raise ValueError(f"figure {name!r} has no unit that the model bench knows")


def speed_names(figures, speed):
    """figures with their names at speed."""
    if speed == "full":
        return dict(figures)
    return {low_power_name(name): value for name, value in figures.items()}


def block_figures(folder, header, netlist, wake_level, lp):
    """The model's parameters from the block runs at one speed."""
    speed = {"lp": lp}
    figures = {}
    run_deck("delays", "benches/model/delays.sp", folder, header, netlist, speed)
    figures.update(model_figures.delay_figures(read_table(os.path.join(folder, "delays.txt"))))
    run_deck("slew", "benches/model/slew.sp", folder, header, netlist, speed)
    figures.update(model_figures.slew_figures(read_table(os.path.join(folder, "slew.txt"))))
    log = run_deck("loop", LOOP_DECK, folder, header, netlist, dict(speed, vcm=wake_level))
    figures.update(model_figures.loop_figures(log))
    run_deck("release", "benches/model/release.sp", folder, header, netlist, speed)
    figures.update(model_figures.release_figures(read_table(os.path.join(folder, "release.txt"))))
    log = run_deck("offset", OFFSET_DECK, folder, header, netlist, speed)
    figures.update(model_figures.offset_figures(log))
    return figures


def model_overrides(full, low_power):
    """The model's parameters at both speeds, from the block figures of each."""
    overrides = {}
    for speed, figures in (("full speed", full), ("low power", low_power)):
        missing = sorted(set(PARAMETERS.values()) - set(figures))
        if missing:
            raise ValueError(f"the block runs at {speed} gave no " + ", ".join(missing))
    for name, figure in PARAMETERS.items():
        overrides[name] = full[figure]
        overrides[name + "_LP"] = low_power[figure]
    return overrides


def model_wake(folder, overrides, wake_parameters, vddd, speed):
    """Settling of the model driven as the transistor wake bench drives the circuit."""
    overrides = dict(overrides, VDDD=vddd, VHOLD=wake_parameters["vhold"], VWAKE=wake_parameters["vwake"])
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", MODEL_TOP, "-o", "model.vvp"]
    command += [f"-P{MODEL_TOP}.{name}={value:.6f}" for name, value in overrides.items()]
    command += [f"-P{MODEL_TOP}.LP={speed['lp']}", f"-P{MODEL_TOP}.LP_HOLD={speed['lphold']}"]
    command += [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    run(command, folder, "model_build.log")
    log = run(["vvp", "-n", "model.vvp"], folder, "model_run.log")
    if re.search(r"^\s*(error|fatal|warning)\b", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError("the model run reported a problem, see model_run.log")
    return model_figures.model_settle(read_table(os.path.join(folder, "model.txt")))


def transistor_wake(folder, header, netlist, speed):
    """Settling of the whole circuit in the wake bench's own deck and measurement."""
    run_deck("wake", WAKE_DECK, folder, header, netlist, speed)
    figures = wake_figures.wake_figures(read_table(os.path.join(folder, "wake.txt")))
    return {"settle_transistor_us": figures["settle_us"], "ready_transistor_us": figures["ready_us"]}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"${name} is not set")
    return value


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vddd = float(environment("SIGNOFF_VDDD"))
        with open(os.path.join(ROOT, WAKE_DECK)) as stream:
            wake_parameters = deck_parameters(stream.read())
        missing = [name for name in ("vhold", "vwake") if name not in wake_parameters]
        if missing:
            raise ValueError(f"{WAKE_DECK} sets no " + ", ".join(missing))

        # block runs at each speed, in a folder each
        blocks = {}
        for speed, settings in SPEEDS.items():
            os.makedirs(os.path.join(folder, speed), exist_ok=True)
            blocks[speed] = block_figures(os.path.join(folder, speed), header, netlist,
                                          wake_parameters["vwake"], settings["lp"])
        overrides = model_overrides(blocks["full"], blocks["low_power"])

        # the model and the transistors wake at each speed
        figures = {}
        for speed, settings in SPEEDS.items():
            run_folder = os.path.join(folder, speed)
            found = dict(blocks[speed])
            found.update(model_wake(run_folder, overrides, wake_parameters, vddd, settings))
            found.update(transistor_wake(run_folder, header, netlist, settings))
            found["wake_error_pct"] = model_figures.wake_error_pct(found["settle_model_us"],
                                                                   found["settle_transistor_us"])
            figures.update(speed_names(found, speed))
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"model bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
