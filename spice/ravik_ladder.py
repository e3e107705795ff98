#!/usr/bin/env python3
import pathlib

UNIT = "rppd w=1u l=7.5u"
PARALLEL = 8  # units in one segment, 250 ohm


def segment(name, upper, lower, count):
    # One kit device with m is the same resistance, temperature coefficient and mismatch
    # sigma as count separate units, and costs the simulator one device instead of count.
    return [f"x{name} {upper} {lower} vss {UNIT} m={count}"]


def main():
    taps = " ".join(f"t{index}" for index in range(1, 16))
    lines = ["* Written by spice/ravik_ladder.py; edit that script, not this file.",
             f".subckt ravik_ladder top bot vset {taps} vss", "", "* FULL SEGMENTS"]
    nodes = ["bot", *(f"t{index}" for index in range(1, 16)), "top"]
    for lower, upper in zip(nodes, nodes[1:]):
        if (lower, upper) != ("t8", "t9"):
            lines += segment(f"r{lower}", upper, lower, PARALLEL)
    lines += ["", "* HALF SEGMENTS AROUND VSET"]
    lines += segment("rt8", "vset", "t8", 2 * PARALLEL)
    lines += segment("rvset", "t9", "vset", 2 * PARALLEL)
    lines.append(".ends ravik_ladder")
    pathlib.Path(__file__).with_name("ravik_ladder.spice").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
