# Writes the ramp logs in this folder that tests/test_transitions.py reads; rerun it after changing a case.
from pathlib import Path

SAMPLES = 128
CYCLES = 131
FOLDER = Path(__file__).resolve().parent


def level(n):
    return -8.5 + 0.125 * (n + 0.5)


def ramp_codes(offsets=None):
    offsets = offsets or {}
    positions = [k - 8.5 + offsets.get(k, 0.0) for k in range(1, 16)]
    return [-8 + sum(1 for p in positions if p < level(n)) for n in range(SAMPLES)]


def record(cycle, code, over, under, ready):
    return f"cycle {cycle} code {code & 0xF:04b} over {int(over)} under {int(under)} ready {int(ready)}"


def write_case(name, codes, flags=None, ready_low=(), garble=None, last_cycle=CYCLES - 1, repeat=None):
    flags = flags or {}
    lines = [
        "Circuit: ravik ramp",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "power_mw = 1.234",
        record(0, 0, False, False, False),
    ]
    for n, code in enumerate(codes):
        over, under = flags.get(n, (code == 7, code == -8))
        lines.append(record(n + 1, code, over, under, n not in ready_low))
    lines.append(record(SAMPLES + 1, codes[-1], codes[-1] == 7, codes[-1] == -8, True))
    lines.append(record(SAMPLES + 2, 0, False, False, False))

    # Records after last_cycle are dropped to make a truncated log, and a garbled
    # line is added beside a good record so that the log is complete without it.
    lines = [line for line in lines if not line.startswith("cycle") or int(line.split()[1]) <= last_cycle]
    if garble is not None:
        after = next(i for i, line in enumerate(lines) if line.startswith(f"cycle {garble[0]} "))
        lines.insert(after + 1, garble[1])
    if repeat is not None:
        first = next(i for i, line in enumerate(lines) if line.startswith(f"cycle {repeat} "))
        lines.insert(first + 1, record(repeat, 0, False, False, True))
    lines.append("Note: Simulation executed from .control section")
    (FOLDER / f"{name}.log").write_text("\n".join(lines) + "\n")


# GOOD CONVERTERS
ideal = ramp_codes()
write_case("ideal", ideal)
write_case("offsets", ramp_codes({1: -0.25, 3: 0.25, 10: -0.375, 15: 0.125}))
write_case("worst_low_first", ramp_codes({4: -0.5, 12: 0.25}))
write_case("worst_high_first", ramp_codes({4: 0.25, 12: -0.5}))

# BUBBLES
# Sample 46 reads one code high below transition 6, sample 82 one code low above transition 10.
bubbly = list(ideal)
bubbly[46] += 1
bubbly[82] -= 1
write_case("bubble", bubbly)

# MISSING TRANSITIONS
write_case("missing_code", ramp_codes({11: 1.0}))
write_case("stuck_top", ramp_codes({15: 100.0}))
write_case("stuck_bottom", ramp_codes({1: -100.0}))

# FLAGS AND READY
write_case("flags", ideal, flags={0: (False, False), 10: (False, True), 115: (True, False), 127: (False, False)})
write_case("ready_low", ideal, ready_low=(60, 61, 62))

# BROKEN LOGS
write_case("garbled", ideal, garble=(40, "cycle 40 code 0x11 over 0 under 0 ready 1"))
write_case("truncated", ideal, last_cycle=100)
write_case("duplicate", ideal, repeat=50)
