"""The wake bench with the controller's routed gate-level netlist on VDDL in place of its RTL in d_cosim."""

import sys

from wancal import deck
from wancal.benches import wake, wake_post

LEVELS = ("wancal_cdac.spice", "wancal_core.spice", "wancal_gate_level.spice")


def parts(settings):
    return [
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        "".join((deck.ROOT / "spice" / name).read_text() for name in LEVELS),
        (deck.ROOT / "benches/board.spice").read_text(),
        deck.TOLERANCE,
        wake.body(),
    ]


def main():
    try:
        deck.simulate("wancal wake, gate-level controller", parts(deck.environment()), "run", retry=True)
    except deck.SimulationError as error:
        sys.exit(f"wake_gates: {error}")
    wake_post.main()


if __name__ == "__main__":
    main()
