"""Wake with READY placed just after a rising edge of CLK, against the worst-phase bound of the wake bench."""

import glob
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wancal import measure  # noqa: E402
from wancal.benches import wake_post  # noqa: E402

FOLDER = "build/signoff/wancal.sim.wake/spec/wake"
EDGE_NS = 400.0
AIM_NS = 8.0


def run(corner, *settings):
    command = ["signoff", "sim", "signoff/wancal.toml", "wake", "--corner", corner, "--samples", "0"]
    for setting in settings:
        command += ["--at", setting]
    subprocess.run(command, check=True, stdout=subprocess.DEVNULL)
    logs = glob.glob(f"{FOLDER}/{corner}*/run.log")
    if len(logs) != 1:
        sys.exit(f"wake-worst: expected one run log under {FOLDER}, found {len(logs)}")
    found = measure.measures(Path(logs[0]).read_text(errors="replace"))
    (vdd,) = measure.need(found, "vdd_volts")
    return wake_post.figures(found, vdd)


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    plain = run(corner)
    # enable crosses half swing 0.1 ns into its edge. READY is aimed 8 ns after the rising edge
    # of CLK, because it moved by about 4 ns with the phase of enable in a first try
    enable = EDGE_NS + AIM_NS - plain["t_ready_ns"] - 0.1
    worst = run(corner, f"ten={enable * 1e-9:.4e}", "tstop=1.3e-6")
    landed = enable + worst["t_ready_ns"] - EDGE_NS
    print(f"corner {corner}: enable at {enable:.1f} ns, READY {worst['t_ready_ns']:.1f} ns after enable, "
          f"{landed:.1f} ns after the rising edge of CLK")
    print(f"t_valid = {worst['t_valid_ns']:.1f} ns measured, bound {plain['t_valid_max_ns']:.1f} ns from the plain run")
    if not 0.0 < landed <= 20.0:
        sys.exit("wake-worst: READY did not land just after the rising edge, so the run shows no worst phase")
    if worst["t_valid_ns"] > plain["t_valid_max_ns"] + 1.0:
        sys.exit("wake-worst: the measured wake exceeds the worst-phase bound")


if __name__ == "__main__":
    main()
