"""The wake bench: benches/wake.sp on the whole converter, with the controller's RTL in d_cosim."""

import sys

from wancal import deck
from wancal.benches import wake_gates, wake_post


def main():
    try:
        deck.run("wancal wake", wake_gates.body((deck.ROOT / "benches/wake.sp").read_text()))
        stops = deck.stops()
    except deck.SimulationError as error:
        sys.exit(f"wake: {error}")
    wake_post.main()
    print(f"stops = {stops}")


if __name__ == "__main__":
    main()
