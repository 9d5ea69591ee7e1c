"""The comparator bench of the models configuration: benches/comparator.sp at a lower priority.

The deck runs on the sign-off tool's header and cells as it would alone. As a command bench its
run gives the cores to the convert and over-range runs beside it in CI (wancal/deck.py,
give_way); the comparator's own configuration runs the same deck directly.
"""

import sys

from wancal import deck


def main():
    deck.give_way()
    try:
        found = deck.echoed(deck.run_block("wancal comparator", deck.body("benches/comparator.sp"), "run"))
    except deck.SimulationError as error:
        sys.exit(f"comparator: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
