#!/usr/bin/env python3
"""Writes a configuration for runs outside CI (crossings, long mismatch records) from a sign-off
configuration: the same cells, layouts, benches and simulator settings, other corners, no rows."""
import argparse
import json
import os
import tomllib

# Crossings of the specification's ranges that the three sign-off corners leave out
CROSSINGS = [
    {"name": "ss_cold_res_low", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_hot_low_supply", "process": "ff", "vdd": 1.62, "temp": 105, "res": "low", "cap": "low"},
    {"name": "ff_cold_res_high", "process": "ff", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
    # the trim range's hot end: the largest untrimmed full scale, at both supplies
    {"name": "fs_hot_res_high", "process": "fs", "vdd": 1.98, "temp": 105, "res": "high", "cap": "high"},
    {"name": "ss_hot_res_high_low_supply", "process": "ss", "vdd": 1.62, "temp": 105, "res": "high", "cap": "high"},
    # slow NMOS and fast PMOS, cold at the low supply, where a power-on search decision once turned
    {"name": "sf_cold_low_supply", "process": "sf", "vdd": 1.62, "temp": -40},
]
TYPICAL = [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}]


def value(item):
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, str):
        return json.dumps(item)
    return repr(item)


def table_lines(name, table, array=False):
    lines = [f"[[{name}]]" if array else f"[{name}]"]
    lines += [f"{key} = {value(entry)}" for key, entry in table.items()]
    return lines + [""]


def study(source, corners, benches=()):
    with open(source, "rb") as handle:
        config = tomllib.load(handle)
    kind = config.get("kind")
    if "include" in config:
        with open(config["include"], "rb") as handle:
            kind = tomllib.load(handle).get("kind", kind)
    lines = [f"# written by scripts/study_config.py from {source}", f"kind = {value(kind)}",
             'kit = "sky130"', ""]
    if kind == "models":
        lines += table_lines("models", {"no_liberty": "a record outside CI, judged by no row"})
    for name in ("library", "spice"):
        if name in config:
            lines += table_lines(name, config[name])
    for cell in config.get("cell", []):
        lines += table_lines("cell", cell, array=True)
    for corner in corners:
        lines += table_lines("corner", corner, array=True)
    for bench in config.get("bench", []) + [dict(entry) for entry in benches]:
        lines += table_lines("bench", bench, array=True)
    return "\n".join(lines)


def signoff_corners(source):
    """The corners of a sign-off configuration, from the files it includes."""
    with open(source, "rb") as handle:
        config = tomllib.load(handle)
    corners = list(config.get("corner", []))
    if "include" in config:
        with open(config["include"], "rb") as handle:
            corners += tomllib.load(handle).get("corner", [])
    return corners


def bench_cells(source, name):
    with open(source, "rb") as handle:
        config = tomllib.load(handle)
    for bench in config.get("bench", []):
        if bench["name"] == name:
            return bench["cell"]
    raise SystemExit(f"{source} has no bench {name}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("output")
    parser.add_argument("--corners", choices=("crossings", "typical", "all"), default="crossings",
                        help="all: the source's own corners and the crossings")
    parser.add_argument("--bench", action="append", default=[], help="NAME=DECK[,POST] added to the benches")
    parser.add_argument("--command", action="append", default=[],
                        help="NAME=BENCH:COMMAND, a command bench on the cells of the configuration's bench BENCH")
    arguments = parser.parse_args()
    extra = []
    for text in arguments.bench:
        name, rest = text.split("=", 1)
        deck, _, post = rest.partition(",")
        extra.append({"name": name, "deck": deck, **({"post": post} if post else {})})
    for text in arguments.command:
        name, rest = text.split("=", 1)
        source, command = rest.split(":", 1)
        extra.append({"name": name, "command": command, "cell": bench_cells(arguments.source, source)})
    corners = {"crossings": CROSSINGS, "typical": TYPICAL,
               "all": signoff_corners(arguments.source) + CROSSINGS}[arguments.corners]
    os.makedirs(os.path.dirname(arguments.output) or ".", exist_ok=True)
    with open(arguments.output, "w") as handle:
        handle.write(study(arguments.source, corners, extra))


if __name__ == "__main__":
    main()
