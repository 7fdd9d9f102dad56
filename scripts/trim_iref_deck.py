#!/usr/bin/env python3
"""Write a copy of the trim bench with another IREF, for the runs at the top end of the trim range.

usage: trim_iref_deck.py IREF_UA OUT.sp
"""
import sys

BENCH = "benches/trim.sp"
TOP = "benches/clocked_top.sp"
TOP_INCLUDE = f".include {TOP}\n"
IREF_LINE = "iref vdd iref 10u\n"


def fail(message):
    raise SystemExit(f"trim_iref_deck: {message}")


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip())
    try:
        iref_ua = float(argv[1])
    except ValueError:
        fail(f"IREF {argv[1]!r} is not a number of uA")
    if not 1.0 <= iref_ua <= 20.0:
        fail(f"IREF {iref_ua} uA lies outside 1 to 20 uA")

    with open(BENCH) as handle:
        bench = handle.read()
    with open(TOP) as handle:
        top = handle.read()
    if bench.count(TOP_INCLUDE) != 1 or top.count(IREF_LINE) != 1:
        fail(f"{BENCH} no longer includes {TOP} once, or {TOP} no longer sets IREF with '{IREF_LINE.strip()}'")

    # The full scale scales with IREF, so a lower IREF moves the untrimmed level down the range.
    title, rest = bench.split("\n", 1)
    top = top.replace(IREF_LINE, f"iref vdd iref {iref_ua:g}u\n")
    deck = f"{title}, IREF {iref_ua:g} uA\n" + rest.replace(TOP_INCLUDE, f"* {TOP}, IREF changed\n{top}")
    with open(argv[2], "w") as handle:
        handle.write(deck)


if __name__ == "__main__":
    main(sys.argv)
