#!/usr/bin/env python3
"""Write a variant's copy of a bench deck: its own top level, switch and deck parameters."""

import argparse
import os
import re
import sys
from pathlib import Path

TOP = "jalousie"


def rewrite(text, source, target, top, params):
    """The deck text with the top level's include, the XDUT line and the given .param values changed.

    Every change must find exactly one line to act on, except the parameters,
    which must each be set once in the deck or not at all.
    """
    lines = text.splitlines()
    if not lines:
        raise ValueError(f"{source} is empty")

    include = re.compile(rf"(?i)^\.include\s+(\S*/)?circuits/{TOP}\.spice\s*$")
    switch = re.compile(rf"(?i)^(xdut\s.*\s){TOP}\s*$")
    found = {"include": 0, "switch": 0}
    deck_dir = Path(target).resolve().parent
    circuits = Path(source).resolve().parent.parent / "circuits"
    top_file = os.path.relpath(circuits / f"{top}.spice", deck_dir)

    out = []
    for line in lines[1:]:
        if include.match(line):
            found["include"] += 1
            line = f".include {top_file}"
        elif switch.match(line):
            found["switch"] += 1
            line = switch.sub(rf"\g<1>{top}", line)
        else:
            line = set_params(line, params)
        out.append(line)
    for what, count in found.items():
        if count != 1:
            raise ValueError(f"{source}: {count} lines of the {what} of {TOP}, expected one")

    counts = {name: sum(1 for line in lines if param_value(line, name) is not None) for name in params}
    twice = [name for name, count in counts.items() if count > 1]
    if twice:
        raise ValueError(f"{source}: .param {', '.join(twice)} set more than once")
    title = f"{lines[0]} ({top})"
    note = f"* Written by scripts/variant_decks.py from {Path(source).name} for {top}. Do not edit."
    return "\n".join([title, note, *out]) + "\n"


def param_value(line, name):
    match = re.match(rf"(?i)^\.param\s+(.*\s)?{re.escape(name)}\s*=\s*(\S+)", line)
    return match[2] if match else None


def set_params(line, params):
    if not line.lower().startswith(".param"):
        return line
    for name, value in params.items():
        line = re.sub(rf"(?i)(\s){re.escape(name)}\s*=\s*\S+", rf"\g<1>{name}={value}", line)
    return line


def parse_params(pairs):
    params = {}
    for pair in pairs:
        name, _, value = pair.partition("=")
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or not value or any(c.isspace() for c in value):
            raise ValueError(f"'{pair}' is not NAME=VALUE")
        params[name] = value
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("output")
    parser.add_argument("--top", required=True, help="the variant's top level, circuits/TOP.spice")
    parser.add_argument("params", nargs="*", metavar="NAME=VALUE")
    args = parser.parse_intermixed_args(argv)
    try:
        params = parse_params(args.params)
        text = Path(args.deck).read_text()
        result = rewrite(text, args.deck, args.output, args.top, params)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
