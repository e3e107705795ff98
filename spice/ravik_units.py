#!/usr/bin/env python3
import pathlib

UNIT = "rppd w=1u l=7.5u"
LENGTHS = [5, 8, 11, 19, 21, 38, 49]


def string(count):
    lines = [f".subckt ravik_res{count} p n bn"]
    nodes = ["p", *(f"n{index}" for index in range(1, count)), "n"]
    for index in range(count):
        lines.append(f"xu{index + 1} {nodes[index]} {nodes[index + 1]} bn {UNIT}")
    lines.append(f".ends ravik_res{count}")
    return "\n".join(lines)


def main():
    text = ["* Written by spice/ravik_units.py; edit that script, not this file."]
    text += [f"\n* {count} UNITS, {count * 2} KOHM NOMINAL\n" + string(count) for count in LENGTHS]
    pathlib.Path(__file__).with_name("ravik_units.spice").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
