"""The wake bench: benches/wake.sp on the whole converter, with the controller's RTL in d_cosim."""

import sys

from wancal import deck
from wancal.benches import wake_post


def body():
    """The stimulus and control of benches/wake.sp, without its title, includes and end."""
    return deck.body("benches/wake.sp")


def main():
    deck.give_way()
    try:
        deck.run("wancal wake", body())
        stops = deck.stops()
    except deck.SimulationError as error:
        sys.exit(f"wake: {error}")
    wake_post.main()
    print(f"stops = {stops}")


if __name__ == "__main__":
    main()
