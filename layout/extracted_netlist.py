"""Writes the netlist that the benches simulate from Magic's extraction of ravik_refcore."""
import sys


def main(source, target):
    lines = open(source).read().split("\n")

    # RESISTOR BODIES
    # Magic leaves the poly body of every rppd unit as a net of its own, held only by Rfloat.
    # Its capacitance goes almost wholly to the well or substrate beneath, which the rppd model
    # already carries, and the floating nets slow a transient some thirty times.
    floating = {line.split()[1] for line in lines if line.startswith("Rfloat")}
    kept = []
    for line in lines:
        words = line.split()
        if line.startswith("Rfloat"):
            continue
        if line.startswith("Cw") and (words[1] in floating or words[2] in floating):
            continue

        # SELF-HEATING
        # Magic's npn13g2 lines lose the schematic's selft=0, and self-heating stalls the
        # operating point at zero current.
        if len(words) > 5 and words[5].lower() == "npn13g2" and "selft=0" not in words:
            words.insert(6, "selft=0")
            line = " ".join(words)
        kept.append(line)

    header = "* Written by layout/extracted_netlist.py from Magic's extraction; edit neither by hand.\n"
    open(target, "w").write(header + "\n".join(kept))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
