"""Linearity and SNDR of the converter's model, from block simulations at this corner and sample."""

import os
import sys
from pathlib import Path

import numpy as np

from wancal import blocks, deck, model

TONE_CYCLES = 127
TONE_SAMPLES = 4096


def sampled(header):
    """True when the run draws mismatch, which signoff gives by the kit's mismatch libraries."""
    return "_mismatch" in Path(header).read_text()


def converter(rng=None):
    """The converter of this run, its parameters simulated here and now."""
    figures = blocks.measure_all()
    parameters = model.Parameters.from_figures(
        figures,
        temperature=float(os.environ["SIGNOFF_TEMP"]),
        vref=float(os.environ.get("SIGNOFF_VREF", 1.0)),
        vcm=float(os.environ.get("SIGNOFF_VCM", 0.5)),
    )
    return model.Converter(parameters, rng), figures


def main():
    try:
        settings = deck.environment()
        # a run without mismatch may come with no seed; its tone still draws noise from a fixed one
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        draw = np.random.default_rng([seed, 0]) if sampled(settings["header"]) else None
        adc, figures = converter(draw)
        found = model.linearity(adc.transitions())
        codes = model.tone(adc, np.random.default_rng([seed, 1]), TONE_SAMPLES, TONE_CYCLES)
        sndr = model.sndr_db(codes, TONE_CYCLES)
    except (KeyError, ValueError, deck.SimulationError, model.ParameterError) as error:
        sys.exit(f"model: {error}")

    table = Path(settings["dir"]) / "linearity.csv"
    rows = [f"{code},{dnl:.5f},{inl:.5f}" for code, dnl, inl in zip(range(1, 1023), found.dnl, found.inl)]
    table.write_text("code,dnl_lsb,inl_lsb\n" + "\n".join(rows) + "\n")

    dnl_max, dnl_min = model.worst(found.dnl)
    inl_max, inl_min = model.worst(found.inl)
    print("mismatch drawn" if draw is not None else "no mismatch drawn")
    print("sndr_db counts comparator noise estimated from .noise")
    results = {
        "dnl_max_lsb": dnl_max,
        "dnl_min_lsb": dnl_min,
        "missing_codes": found.missing,
        "inl_max_lsb": inl_max,
        "inl_min_lsb": inl_min,
        "sndr_db": sndr,
        "gain": found.gain,
        "ktc_uv": adc.ktc() * 1e6,
    }
    for name, value in (figures | results).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
