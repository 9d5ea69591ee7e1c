"""Start-up controller through the stock OpenROAD flow: slack at the slow and fast Liberty, route violations."""

import os
import subprocess
import sys
from pathlib import Path

from wancal import orfs

ROOT = Path(__file__).resolve().parents[2]
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
FLOW = ROOT / "flow/startup_ctrl"

# figure, Liberty, path delay
CHECKS = [
    ("setup_slack_ns", "sg13g2_stdcell_slow_1p08V_125C.lib", "max"),
    ("hold_slack_ns", "sg13g2_stdcell_fast_1p32V_m40C.lib", "min"),
]


def run(command, log, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode:
        raise orfs.FlowError(f"{command[0]} exited with {done.returncode}, see {log}")
    return Path(log).read_text()


def slack(work, folder, liberty, delay):
    results = orfs.stage_folder(work, "results")
    env = dict(os.environ,
               TIMING_LIB=str(LIBERTY / liberty),
               TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_SDC=str(FLOW / "startup_ctrl.sdc"),
               TIMING_DELAY=delay)
    for name in ("TIMING_LIB", "TIMING_ODB", "TIMING_SPEF", "TIMING_SDC"):
        if not Path(env[name]).is_file():
            raise orfs.FlowError(f"{env[name]} is missing")
    text = run(["openroad", "-no_init", "-exit", "-threads", "1", str(FLOW / "timing.tcl")],
               folder / f"timing_{delay}.log", env)
    if "timing done" not in text.splitlines():
        raise orfs.FlowError(f"the {delay} timing session stopped early")
    orfs.check_annotated(text)
    orfs.check_constrained(text)
    return orfs.worst_slack(text, delay)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow"))
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    try:
        run([str(ROOT / "scripts/flow_ctrl.sh"), str(work)], folder / "flow.log")
        figures = {figure: slack(work, folder, liberty, delay) for figure, liberty, delay in CHECKS}
        figures["route_violations"] = orfs.route_violations(
            orfs.read(orfs.stage_folder(work, "logs") / "5_2_route.json"),
            orfs.read(orfs.stage_folder(work, "reports") / "5_route_drc.rpt"))
    except (OSError, orfs.FlowError) as error:
        sys.exit(f"flow: {error}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}" if isinstance(value, float) else f"{figure} = {value}")


if __name__ == "__main__":
    main()
