#!/usr/bin/env python3
"""Join SPICE files into one netlist, keeping the first copy of each subcircuit."""
import sys


def subcircuits(path):
    """Yield each .subckt block of a file, with its name, and the lines outside them as None."""
    block, name = [], None
    for line in open(path):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, block = words[1].lower(), [line]
        elif name is not None:
            block.append(line)
            if words and words[0].lower() == ".ends":
                yield name, block
                name, block = None, []
    if name is not None:
        sys.exit(f"{path}: .subckt {name} has no .ends")


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: join_netlist.py OUT FILE...")
    out, seen = [], set()
    for path in sys.argv[2:]:
        found = False
        for name, block in subcircuits(path):
            found = True
            if name not in seen:
                seen.add(name)
                out.extend(block)
                out.append("\n")
        if not found:
            sys.exit(f"{path}: no subcircuit")
    with open(sys.argv[1], "w") as handle:
        handle.write(f"* {', '.join(sorted(seen))}: joined by scripts/join_netlist.py (generated, do not edit)\n")
        handle.writelines(out)
    print(f"joined {len(seen)} subcircuits into {sys.argv[1]}")


if __name__ == "__main__":
    main()
