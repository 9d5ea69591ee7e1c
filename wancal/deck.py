"""Whole-converter and block decks for command benches, run in ngspice with the sign-off tool's models and cells."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|measure .* failed|could not find", re.I | re.M)


# A whole-converter transient that stops with "timestep too small" is run again with the next of
# these settings. Newton sometimes fails for good at one point of a fast edge in the SAR loop,
# whatever the step, and which point depends on every earlier step (design notes, "Whole
# converter: runs that stop at one point").
INTEGRATION = (
    ("gear", ()),
    ("trap", (".option method=trap",)),
    ("gear at reltol 1e-4", (".option reltol=1e-4",)),
)
STALL = re.compile(r"timestep too small", re.I)

# Newton's absolute current tolerance of the whole-converter decks: 100 pA in place of ngspice's
# 1 pA, a ten-thousandth of the 1 uA bias. With it and xtrtol 10 (signoff/wancal.toml) the
# wake run at tt took 16% fewer Newton iterations, and at ff 13% fewer, with the same code and trim
# code (design notes, "Cost of the whole-converter runs")
TOLERANCE = ".option abstol=1e-10"

# A wake or comparator run is short beside a convert or over-range run. It yields the processor to
# them, so that sign-off's longest runs, which set the length of CI, are not slowed by the twelve
# wake and sixteen comparator runs beside them (README, "Cost of CI"). Only the run's own priority
# is lowered.
YIELD = 10


class SimulationError(RuntimeError):
    pass


def environment():
    """SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST, which the sign-off tool sets for a command bench."""
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "vdd")}
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through the sign-off tool") from None


def top_level(folder):
    """The array pair, the core and the wrapper, with the controller's compiled model linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the model is linked under a short lower-case name.
    """
    model = ROOT / "build/rtl/startup_ctrl.vvp"
    if not model.is_file():
        raise SimulationError(f"{model} is missing: run make first")
    link = Path(folder) / "ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(model)
    text = "".join((ROOT / "spice" / name).read_text() for name in ("wancal_cdac.spice", "wancal_core.spice", "wancal.spice"))
    return text.replace("$ROOT/build/rtl/startup_ctrl.vvp", "./ctrl.vvp")


def expected_failure(line, names):
    """A line of ngspice's report of a failed measure whose name is in names."""
    match = re.match(r"\s*(?:error: measure\s+(\w+)\s|\.meas\w*\s+\w+\s+(\w+)\s.*failed!)", line, re.I)
    return bool(match) and (match[1] or match[2]).lower() in {name.lower() for name in names}


def simulate(title, parts, name, may_fail=(), retry=False):
    """Write the deck of title and parts in SIGNOFF_DIR, run it and return the log's text.

    Measures named in may_fail may fail; any other error of ngspice raises SimulationError. With
    retry, a run that stops with "timestep too small" is run again with the next setting of
    INTEGRATION, and the log of the stopped run is kept as NAME.stop1.log, NAME.stop2.log.
    """
    folder = Path(environment()["dir"])
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    settings = INTEGRATION if retry else INTEGRATION[:1]
    for stale in folder.glob(f"{name}.stop*.log"):
        stale.unlink()
    for attempt, (label, options) in enumerate(settings):
        deck.write_text("\n".join([f"* {title}", *parts, *options, ".end", ""]))
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
        text = log.read_text(errors="replace")
        checked = "\n".join(line for line in text.splitlines() if not expected_failure(line, may_fail))
        found = ERRORS.search(checked)
        if not (done.returncode or found):
            return text
        if attempt + 1 < len(settings) and STALL.search(text):
            log.rename(folder / f"{name}.stop{attempt + 1}.log")
            print(f"{name}: {label} stopped with timestep too small, run again with {settings[attempt + 1][0]}",
                  file=sys.stderr)
            continue
        raise SimulationError(f"ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); see {log}")


def stops(name="run"):
    """How many runs of the deck NAME stopped before the one whose log is NAME.log."""
    return len(list(Path(environment()["dir"]).glob(f"{name}.stop*.log")))


def body(path):
    """The deck at path, relative to the project, without its title line, its includes and its end."""
    lines = (ROOT / path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines
                     if not line.lower().startswith(".include") and line.strip().lower() != ".end")


def echoed(text):
    """The figures that a deck's echo lines printed as "name = number", in order.

    ngspice prints its own measures as the name padded to a column, then "=" and two spaces, so a
    single space after "=" marks an echo line.
    """
    found = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", text, re.M):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise SimulationError(f"the figure {match[1]} reads {match[2]!r}, not a number") from None
    if not found:
        raise SimulationError("the deck printed no figure")
    return found


def give_way():
    """Lower this process's priority by YIELD steps of nice; the ngspice runs it starts inherit it."""
    os.nice(YIELD)


def run(title, body, name="run", may_fail=(), retry=True):
    """Run the whole-converter deck in SIGNOFF_DIR and return the log's text; measures named in may_fail may fail."""
    settings = environment()
    parts = [
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        top_level(Path(settings["dir"])),
        (ROOT / "benches/board.spice").read_text(),
        TOLERANCE,
        body,
    ]
    return simulate(title, parts, name, may_fail, retry)


def run_block(title, body, name, netlist=None):
    """Run a block deck in SIGNOFF_DIR on the sign-off tool's header and cells and return the log's text.

    netlist replaces SIGNOFF_NETLIST with a copy derived from it, written in the run folder.
    """
    settings = environment()
    return simulate(title, [f".include {settings['header']}", f".include {netlist or settings['netlist']}", body], name)
