"""The datasheet's plots, each from its own signoff sim run."""

import argparse
import csv
import io
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from wancal import measure  # noqa: E402

CONFIG = "signoff/wancal.toml"
TRIM_CORNERS = ["tt", "ss_hot", "ss_cold", "ff"]
TRIM_CODES = 64
LAST_CODE = 1022
MODEL_SAMPLES = 2
DNL_LIMIT = 0.7
STEP_LIMIT_MV = 2.4
WAKE_COLUMNS = ("time", "v(en)", "v(ready)", "v(done)", "v(xdut.xcore.clkc)", "v(xdut.xcore.topp)",
                "v(xdut.xcore.topn)") + tuple(f"v(xdut.trim{bit})" for bit in range(5, -1, -1))


class PlotError(RuntimeError):
    """A plot could not be made from a real run."""


def simulate(bench, corners, samples, jobs=None):
    """Run one bench through signoff sim; the bench's folder and the command as typed."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", str(samples)]
    if jobs:
        command += ["-j", str(jobs)]
    typed = " ".join(command)
    print(f"plots: {typed}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise PlotError(f"{typed} exited with {done.returncode}\n{tail}")
    folders = re.findall(r"runs in (\S+?)\.?$", done.stdout, flags=re.MULTILINE)
    if len(folders) != 1:
        raise PlotError(f"{typed} named {len(folders)} run folders, not one")
    return ROOT / folders[0] / bench, typed


def run_folder(bench_folder, corner):
    """The one run folder of a corner: the corner's name, or its name and a sample number."""
    found = [path for path in bench_folder.glob(f"{corner}*")
             if path.name == corner or re.fullmatch(rf"{re.escape(corner)}_sample_\d+", path.name)]
    if len(found) != 1:
        raise PlotError(f"{bench_folder} holds {len(found)} run folders of {corner}, not one")
    return found[0]


def read_trips(text):
    """Trip points in volts of trim codes 0 to 63, one line of numbers."""
    try:
        trips = np.array([float(item) for item in text.split()])
    except ValueError as error:
        raise PlotError(f"the trip points hold a value that is no number ({error})") from None
    if trips.size != TRIM_CODES or not np.all(np.isfinite(trips)):
        raise PlotError(f"the trip points hold {trips.size} values, not {TRIM_CODES} finite ones")
    return trips


def read_linearity(text, last_code=LAST_CODE):
    """Codes, DNL and INL in LSB from a table with one row for each of codes 1 to last_code."""
    rows = [row for row in csv.reader(text.splitlines()) if row]
    if not rows or [item.strip() for item in rows[0]] != ["code", "dnl_lsb", "inl_lsb"]:
        raise PlotError("the linearity table has no header code,dnl_lsb,inl_lsb")
    try:
        table = np.array([[float(item) for item in row] for row in rows[1:]])
    except ValueError as error:
        raise PlotError(f"the linearity table holds a value that is no number ({error})") from None
    if table.ndim != 2 or table.shape != (last_code, 3):
        raise PlotError(f"the linearity table needs {last_code} rows of 3 values")
    if not np.all(np.isfinite(table)):
        raise PlotError("the linearity table holds a value that is not finite")
    if not np.array_equal(table[:, 0], np.arange(1, last_code + 1)):
        raise PlotError(f"the linearity table must list codes 1 to {last_code} in order")
    return table[:, 0].astype(int), table[:, 1], table[:, 2]


def code_from_bits(bits, supply):
    """Unsigned code of bit waveforms given MSB first, each read against half the supply."""
    code = np.zeros(len(bits[0]), dtype=int)
    for bit in bits:
        code = 2 * code + (np.asarray(bit) > supply / 2)
    return code


def save(figure, path, command):
    # a palette of 64 colours keeps each plot near a third of matplotlib's own PNG
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "scripts/plots.py")
    info.add_text("Description", command)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, pnginfo=info, optimize=True)
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    print(f"plots: {shown}, {path.stat().st_size / 1000:.0f} kB")


def draw_trim(trips_by_corner, path, command):
    figure, (trip_axes, step_axes) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True,
                                                  gridspec_kw={"height_ratios": [3, 2]})
    codes = np.arange(TRIM_CODES)
    for corner, trips in trips_by_corner.items():
        trip_axes.plot(codes, trips * 1e3, linewidth=1, label=corner)
        step_axes.plot(codes[1:], np.diff(trips) * 1e3, linewidth=0.8)
    step_axes.axhline(STEP_LIMIT_MV, color="black", linestyle="--", linewidth=0.8, label="trim_step limit")
    trip_axes.set_ylabel("trip point (mV)")
    step_axes.set_ylabel("step from the code below (mV)")
    step_axes.set_xlabel("trim code")
    step_axes.set_xlim(0, TRIM_CODES - 1)
    step_axes.set_ylim(0, 3)
    for axes in (trip_axes, step_axes):
        axes.grid(True, linewidth=0.3)
    trip_axes.legend(loc="upper left", fontsize=8)
    step_axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    save(figure, path, command)


def draw_wake(columns, t_en, supply, path, command):
    time, enable, ready, done, clock, top_p, top_n, *trim_bits = columns
    time_ns = (time - t_en) * 1e9
    figure, axes = plt.subplots(4, 1, figsize=(6.4, 6.4), sharex=True,
                                gridspec_kw={"height_ratios": [1.2, 1.2, 1, 1.6]})
    axes[0].plot(time_ns, enable, linewidth=1, label="EN")
    axes[0].plot(time_ns, ready, linewidth=1, label="READY")
    axes[0].plot(time_ns, done, linewidth=1, label="DONE")
    axes[0].set_ylabel("level (V)")
    axes[0].legend(loc="center left", fontsize=8)
    axes[1].step(time_ns, code_from_bits(trim_bits, supply), where="post", linewidth=1)
    axes[1].set_ylabel("TRIM code")
    axes[1].set_ylim(-2, 66)
    axes[1].set_yticks([0, 16, 32, 48, 63])
    axes[2].plot(time_ns, clock, linewidth=0.7)
    axes[2].set_ylabel("CLKC (V)")
    axes[3].plot(time_ns, (top_p - top_n) * 1e3, linewidth=0.8)
    axes[3].set_ylabel("TOPP - TOPN (mV)")
    axes[3].set_xlabel("time after EN rises (ns)")
    axes[3].set_xlim(time_ns[0], time_ns[-1] + 10)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, path, command)


def draw_linearity(samples, path, command):
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for label, (codes, dnl, inl) in samples.items():
        dnl_axes.plot(codes, dnl, linewidth=0.6, label=label)
        inl_axes.plot(codes, inl, linewidth=0.6, label=label)
    for limit in (-DNL_LIMIT, DNL_LIMIT):
        dnl_axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    inl_axes.set_xlim(0, codes[-1] + 1)
    inl_axes.legend(loc="upper right", fontsize=8)
    for axes in (dnl_axes, inl_axes):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, path, command)


def trim_plot():
    bench_folder, command = simulate("comparator", TRIM_CORNERS, 0, jobs=2)
    trips = {}
    for corner in TRIM_CORNERS:
        table = run_folder(bench_folder, corner) / "trips.txt"
        if not table.is_file():
            raise PlotError(f"{table} is missing")
        trips[corner] = read_trips(table.read_text())
    draw_trim(trips, ROOT / "doc/trim_transfer.png", command)


def wake_plot():
    bench_folder, command = simulate("wake", ["tt"], 0)
    folder = run_folder(bench_folder, "tt")
    log, table = folder / "run.log", folder / "decisions.txt"
    for path in (log, table):
        if not path.is_file():
            raise PlotError(f"{path} is missing")
    try:
        found = measure.measures(log.read_text(errors="replace"))
        t_en, supply = measure.need(found, "t_en", "vdd_volts")
        columns = measure.read_named_columns(table.read_text(errors="replace"), WAKE_COLUMNS)
    except measure.MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None
    draw_wake(columns, t_en, supply, ROOT / "doc/wake.png", command)


def model_plot():
    # signoff sim takes no single sample, so two are run and both drawn
    bench_folder, command = simulate("model", ["ss_cold"], MODEL_SAMPLES)
    samples = {}
    for sample in range(1, MODEL_SAMPLES + 1):
        table = bench_folder / f"ss_cold_sample_{sample}" / "linearity.csv"
        if not table.is_file():
            raise PlotError(f"{table} is missing")
        samples[f"sample {sample}"] = read_linearity(table.read_text())
    draw_linearity(samples, ROOT / "doc/model_linearity.png", command)


PLOTS = {"trim": trim_plot, "wake": wake_plot, "model": model_plot}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)}; all by default")
    names = parser.parse_args().plots or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {unknown[0]}")
    failed = []
    for name in names:
        try:
            PLOTS[name]()
        except PlotError as error:
            print(f"plots: no {name} plot: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        sys.exit(f"plots: {len(failed)} of {len(names)} plots failed ({', '.join(failed)})")


if __name__ == "__main__":
    main()
