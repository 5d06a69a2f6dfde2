"""Coupling of each side of the drawn equaliser's differential pairs to the supplies and bias lines."""

import argparse
import sys

from .design import read_lines, spice_number, subcircuit

REFERENCES = ("vdd", "vss", "tail", "pcas", "ncas", "bias", "vcm", "trim0", "trim1", "trim2", "trim3", "range")

PAIRS = (("inp", "inn"), ("outp", "outn"), ("v1p", "v1n"), ("v2p", "v2n"),
         ("ce1p_top", "ce1n_top"), ("ce2p_top", "ce2n_top"))

# the cells' own pairs, by the side-1 and side-2 names inside a transconductor or cmfb; the
# extraction names them after the instance, as xe1_fa1
INNER_PAIRS = (
    *((f"{node}1", f"{node}2") for half in "ab"
      for node in (f"f{half}", f"s{half}", f"t{half}", f"e{half}", f"c{half}", f"b{half}", f"g{half}",
                   f"u{half}", f"p{half}")),
    *((f"m{half}{bit}a", f"m{half}{bit}b") for half in "ab" for bit in range(4)),
    ("sp", "sn"), ("sq", "so"), ("tp1", "tn1"), ("tp2", "tn2"), ("ep1", "en1"), ("ep2", "en2"),
)

RELATIVE_BOUND = 0.1
ABSOLUTE_BOUND = 1e-15


def read_coupling(path):
    """Capacitance between each two nets of the equaliser's extracted netlist, keyed by the
    sorted pair of names."""
    coupling = {}
    for line in subcircuit(read_lines(path), "equaliser", path):
        if line[:1] not in ("C", "c"):
            continue
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"{path}: cannot read '{line}'")
        key = tuple(sorted(words[1:3]))
        coupling[key] = coupling.get(key, 0.0) + spice_number(words[3], line, path)
    if not coupling:
        raise ValueError(f"{path}: no capacitors in the equaliser")
    return coupling


def within(one, other):
    return abs(one - other) <= max(RELATIVE_BOUND * max(one, other), ABSOLUTE_BOUND)


def compare(coupling, positive, negative):
    """Each side's capacitance to every reference net, and the reference whose two sides differ
    most against the bound, with whether the pair is within it."""
    rows = []
    for reference in REFERENCES:
        sides = [coupling.get(tuple(sorted((net, reference))), 0.0) for net in (positive, negative)]
        rows.append((reference, *sides))
    worst = max(rows, key=lambda row: abs(row[1] - row[2]) / max(RELATIVE_BOUND * max(row[1:]), ABSOLUTE_BOUND))
    return rows, worst, all(within(one, other) for _, one, other in rows)


def pairs_of(coupling):
    """The top-level pairs, and each cell's inner pairs whose two sides the extraction names."""
    nets = {net for key in coupling for net in key}
    missing = sorted(net for pair in PAIRS for net in pair if net not in nets)
    if missing:
        raise ValueError(f"no capacitance on {', '.join(missing)}")
    cells = sorted({net.split("_")[0] for net in nets if net.startswith("x") and "_" in net})
    found, unnamed = list(PAIRS), []
    for cell in cells:
        for one, other in INNER_PAIRS:
            names = (f"{cell}_{one}", f"{cell}_{other}")
            present = [name in nets for name in names]
            if all(present):
                found.append(names)
            elif any(present):
                unnamed.append(names)
    return found, unnamed


def report(coupling, stream=None):
    """Print every pair and return the pairs outside the bound."""
    stream = stream or sys.stdout
    found, unnamed = pairs_of(coupling)
    outside = []
    print(f"capacitance of each side to {', '.join(REFERENCES)}, fF; bound {RELATIVE_BOUND:.0%} or "
          f"{ABSOLUTE_BOUND * 1e15:g} fF, whichever is larger", file=stream)
    for positive, negative in found:
        rows, worst, good = compare(coupling, positive, negative)
        if not good:
            outside.append((positive, negative))
        reference, one, other = worst
        print(f"{positive}/{negative}: {'within' if good else 'OUTSIDE'}, worst {reference} "
              f"{one * 1e15:.2f} / {other * 1e15:.2f}", file=stream)
        for reference, one, other in rows:
            if one or other:
                mark = "" if within(one, other) else "  outside"
                print(f"    {reference:6s} {one * 1e15:8.2f} {other * 1e15:8.2f}{mark}", file=stream)
    for positive, negative in unnamed:
        print(f"{positive}/{negative}: not checked, the extraction names only one side", file=stream)
    print(f"{len(found) - len(outside)} of {len(found)} pairs within the bound", file=stream)
    return outside


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="the equaliser's extracted netlist, build/extracted/equaliser.spice")
    arguments = parser.parse_args(argv)
    try:
        coupling = read_coupling(arguments.netlist)
        outside = report(coupling)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
