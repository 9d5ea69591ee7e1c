"""Start-up controller in Icarus: the self-checking testbench and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = {"tb_startup_ctrl": "failures", "tb_reset": "unknown_outputs"}


def simulate(folder, bench, figure):
    binary = folder / f"{bench}.vvp"
    sources = [ROOT / "rtl/startup_ctrl.sv", ROOT / f"tests/ctrl/{bench}.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    text = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    (folder / f"{bench}.log").write_text(text)
    found = re.findall(rf"(?m)^{figure} = (\d+)$", text)
    if len(found) != 1:
        raise RuntimeError(f"{bench} printed no single line '{figure} = N'")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/ctrl"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for bench, figure in BENCHES.items():
            print(f"{figure} = {simulate(folder, bench, figure)}")
    except (subprocess.CalledProcessError, RuntimeError) as error:
        sys.exit(f"ctrl: {error}")


if __name__ == "__main__":
    main()
