"""Parent netlist filter"""

import re
import sys
from pathlib import Path


def own_subckt(text, name):
    """The lines of the named .subckt alone, from an xschem hierarchical netlist.

    The leaves come from their own netlists, so the copies that xschem writes
    after the parent are dropped.
    """
    if "IS MISSING" in text:
        raise ValueError(f"{name}: a child symbol is missing")
    kept = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            if inside:
                raise ValueError(f"{name}: .subckt inside .subckt")
            inside = words[1].lower() == name.lower()
            if inside:
                kept.append(line)
            continue
        if inside:
            kept.append(line)
            if words[:1] and words[0].lower() == ".ends":
                return "\n".join(kept) + "\n"
    raise ValueError(f"{name}: no complete .subckt {name}")


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m hatlo.parent_netlist NAME HIERARCHICAL OUTPUT", file=sys.stderr)
        return 2
    name, source, target = argv[1:]
    try:
        text = own_subckt(Path(source).read_text(), name)
    except (OSError, ValueError) as error:
        print(f"parent_netlist: {error}", file=sys.stderr)
        return 1
    Path(target).write_text(f"* {name}, own subcircuit only\n" + text)
    print(f"parent_netlist: {target} holds .subckt {name} alone")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
