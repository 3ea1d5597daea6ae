"""Run one deck that needs the pad library, and pass on its figures"""

import sys

import measure
import spice_run
from spice_run import log


def main():
    if len(sys.argv) != 2:
        log("usage: deck.py DECK")
        return 2
    environment = spice_run.signoff_environment()
    spice_run.prepare(environment["directory"])
    output = spice_run.run_deck(environment["directory"], sys.argv[1], "deck", environment, {})
    figures = measure.parse_figures(output)
    if not figures:
        raise spice_run.RunError(f"{sys.argv[1]} printed no figure")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    spice_run.run_command(main)
