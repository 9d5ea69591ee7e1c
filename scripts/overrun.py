"""CLK stepped by 0.1 ns through the end of the tenth decision, on transistors: a pilot run, then four sweep runs."""

import re
import subprocess
import sys
from pathlib import Path

CONFIG = "benches/overrun.toml"


def sim(corner, out, *settings):
    command = ["signoff", "sim", CONFIG, "overrun", "--corner", corner, "--out", out, "-j", "4"]
    for setting in settings:
        command += ["--at", setting]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"overrun: {' '.join(command)} failed\n{done.stdout}{done.stderr}")
    return done.stdout


def figure(text, name):
    found = re.findall(rf"\b{name}=([-+.\deE]+)", text)
    if len(found) != 1:
        sys.exit(f"overrun: the pilot printed {len(found)} values of {name}")
    return found[0]


def main():
    corners = sys.argv[1:] or ["tt", "ss_cold"]
    for corner in corners:
        pilot = sim(corner, f"build/overrun/{corner}/pilot")
        values = {name: figure(pilot, name) for name in ("code_a", "code_b", "grant_a_ns", "grant_b_ns")}
        print(f"{corner}: pilot codes {values['code_a']} and {values['code_b']}, "
              f"grants {values['grant_a_ns']} and {values['grant_b_ns']} ns after the sample edge")
        settings = ["part=0,1,2,3"] + [f"{name}={value}" for name, value in values.items()]
        sim(corner, f"build/overrun/{corner}/sweep", *settings)
        rows = []
        for table in Path(f"build/overrun/{corner}/sweep").rglob("steps.txt"):
            rows += [line.split() for line in table.read_text().splitlines() if line.strip()]
        if len(rows) != 11:
            sys.exit(f"overrun: {corner} gave {len(rows)} steps, not 11")
        for step, outcome, code, verdict in sorted(rows, key=lambda row: float(row[0])):
            print(f"{corner} {step} ns  {outcome:4s}  code {code:>4s}  {verdict}")
        wrong = sum(row[3] != "right" for row in rows)
        print(f"{corner}: {len(rows)} steps, {sum(row[1] == 'done' for row in rows)} with DONE, {wrong} wrong")


if __name__ == "__main__":
    main()
