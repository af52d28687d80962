"""Wake-up bench: the powered-down state of the running chain, its floating nodes moved to a rail."""

import os
import re
import sys
from pathlib import Path

from . import post
from .modelbench import run_spice, write_deck
from .spicedata import SpiceDataError

# The tails of the generator's two amplifiers connect only to devices that
# are off in power-down, and a long power-down can leave them anywhere. Every
# other node that sets a current is held by a switch.
FLOATING = re.compile(r"^xdut\.xcore\.xgen[._](tail1|tail2)$")


def read_ascii_raw(path):
    """The last point of every voltage in an ngspice ASCII rawfile, as name -> volts."""
    text = path.read_text()
    try:
        head, values = text.split("\nValues:\n", 1)
        names_part = head.split("\nVariables:\n", 1)[1]
    except (IndexError, ValueError) as error:
        raise SpiceDataError(f"{path.name} is not an ASCII rawfile") from error
    variables = [line.split() for line in names_part.strip().splitlines()]
    if not variables or any(len(words) != 3 for words in variables):
        raise SpiceDataError(f"{path.name}: unreadable variable list")
    numbers = values.split()
    width = len(variables) + 1
    if len(numbers) < width or len(numbers) % width:
        raise SpiceDataError(f"{path.name}: {len(numbers)} values for {len(variables)} variables")
    last = numbers[-width:]
    state = {}
    for (_, name, kind), value in zip(variables, last[1:]):
        if kind != "voltage":
            continue
        found = re.fullmatch(r"v\((.+)\)", name)
        node = found.group(1) if found else name
        if "#" in node:
            continue
        state[node] = float(value)
    if not state:
        raise SpiceDataError(f"{path.name}: no voltages")
    return state


def initial_conditions(state, level):
    """.ic lines for every node, with the floating ones at level."""
    moved = [node for node in state if FLOATING.match(node)]
    if not moved:
        raise SpiceDataError("none of the floating nodes is in the powered-down state")
    lines = [f".ic v({node}) = {level if node in moved else value:.9g}" for node, value in sorted(state.items())]
    return lines, moved


def main():
    try:
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_WAKE_END"):
            if key not in os.environ:
                raise SpiceDataError(f"{key} is not set")
        work = Path(os.environ["SIGNOFF_DIR"])
        root = Path.cwd()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        level = float(os.environ["SIGNOFF_WAKE_END"]) * float(os.environ["SIGNOFF_VDD"])

        hold = write_deck(root / "benches" / "wakeup_hold.spice", work / "hold", header, netlist, root, {})
        run_spice(hold)
        lines, moved = initial_conditions(read_ascii_raw(hold.parent / "state.raw"), level)

        wake = write_deck(root / "benches" / "wakeup.spice", work / "wake", header, netlist, root, {})
        (wake.parent / "state.ic").write_text("\n".join(lines) + "\n")
        run_spice(wake)
        print(f"# {len(lines)} nodes from the powered-down run, {', '.join(sorted(moved))} at {level:.3g} V")
        post.wakeup(wake.parent)
    except SpiceDataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
