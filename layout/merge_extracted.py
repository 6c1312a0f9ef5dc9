"""Merge the parallel MIM units of Magic's extracted cdac_array into one instance a bit.

Magic writes each 2 x 2 um unit as its own kit MIM instance, and the kit's MIM subcircuit adds two
series resistors and two inner nodes to each, so one channel's array brings about 3,000 nodes
into every bench that simulates it. Units of one size between the same two nets are in
parallel, so this script writes them as one instance with m = N, which multiplies the capacitor
and divides the resistors by N (the same time constant, the same charge), and passes mf = N,
which the kit's MIM model uses to scale its mismatch by 1 / sqrt(N), as N separate units give.
Units with both plates on one net (the ring of dummies on vss, the trim dummies on the top
plates) carry no charge and are dropped. Magic's wire capacitors are kept, summed over each pair
of nets. The result is the same circuit as Magic's netlist, with about 600 elements in place of
about 2,000.

usage: python3 layout/merge_extracted.py build/extracted/cdac_array.spice OUTPUT
"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"


class MergeError(Exception):
    pass


def merge(text):
    header, body, units, wires, shorted = [], [], OrderedDict(), OrderedDict(), 0
    subckt = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or line.startswith("*"):
            header.append(line) if subckt is None else None
            continue
        if fields[0].lower() == ".subckt":
            subckt = line
            continue
        if fields[0].lower() == ".ends":
            break
        if subckt is None:
            raise MergeError(f"line {number}: '{line}' stands outside the subcircuit")
        kind = fields[0][0].upper()
        if kind == "X":
            params = dict(re.findall(r"(\w+)=(\S+)", line))
            if len(fields) < 4 or fields[3] != MIM or set(params) != {"w", "l"}:
                raise MergeError(f"line {number}: '{line}' is not a {MIM} instance with w and l alone")
            top, bottom = fields[1], fields[2]
            if top == bottom:
                shorted += 1
                continue
            key = (top, bottom, params["w"], params["l"])
            units[key] = units.get(key, 0) + 1
        elif kind == "C":
            if len(fields) != 4:
                raise MergeError(f"line {number}: '{line}' is not a two-node capacitor with a value")
            first, second = fields[1], fields[2]
            if first == second:
                continue
            key = tuple(sorted((first, second)))
            wires[key] = wires.get(key, 0.0) + float(fields[3])
        else:
            raise MergeError(f"line {number}: '{line}' is neither a MIM instance nor a capacitor")
    if subckt is None or not units:
        raise MergeError("no subcircuit with MIM instances was found")
    lines = ["* cdac_array: Magic's extraction with parallel MIM units merged, written by "
             "layout/merge_extracted.py",
             f"* {sum(units.values())} units in {len(units)} instances, {shorted} shorted dummy units dropped, "
             f"{len(wires)} wire capacitors",
             subckt]
    for index, ((top, bottom, w, l), count) in enumerate(units.items()):
        lines.append(f"Xm{index} {top} {bottom} {MIM} w={w} l={l} m={count} mf={count}")
    for index, ((first, second), value) in enumerate(wires.items()):
        lines.append(f"Cw{index} {first} {second} {value:.6g}")
    return "\n".join(lines + [".ends", ""]), sum(units.values()), shorted


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        text, count, shorted = merge(Path(argv[1]).read_text())
    except (OSError, MergeError) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    print(f"wrote {argv[2]}: {count} MIM units merged, {shorted} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
