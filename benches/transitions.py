#!/usr/bin/env python3
import os
import re
import sys

SAMPLES = 128
FIRST_LEVEL_LSB = -8.5
STEP_LSB = 0.125
MISSING_LSB = 16.0
CODES = range(-7, 8)

RECORD = re.compile(
    r"cycle\s+(\d+)\s+code\s+([01]{4})\s+over\s+([01])\s+under\s+([01])\s+ready\s+([01])"
)


class LogError(Exception):
    pass


def log_path(arguments):
    if len(arguments) > 1:
        return arguments[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogError("no log given and SIGNOFF_DIR is not set")
    return os.path.join(folder, "run.log")


def decode(bits):
    value = int(bits, 2)
    return value - 16 if value >= 8 else value


def read_records(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as log:
            lines = log.readlines()
    except OSError as error:
        raise LogError(f"cannot read {path}: {error.strerror}")

    records = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text.startswith("cycle"):
            continue
        match = RECORD.fullmatch(text)
        if not match:
            raise LogError(f"{path}:{number}: garbled record: {text!r}")
        cycle = int(match.group(1))
        if cycle in records:
            raise LogError(f"{path}:{number}: cycle {cycle} appears twice")
        records[cycle] = (
            decode(match.group(2)),
            match.group(3) == "1",
            match.group(4) == "1",
            match.group(5) == "1",
        )
    return records


def samples_from(records, path):
    # Sample n is registered at rising edge n and read back as cycle n + 1.
    missing = [n for n in range(SAMPLES) if n + 1 not in records]
    if missing:
        raise LogError(
            f"{path}: {len(missing)} of {SAMPLES} samples missing, first at cycle {missing[0] + 1}"
        )
    return [records[n + 1] for n in range(SAMPLES)]


def level(n):
    return FIRST_LEVEL_LSB + STEP_LSB * (n + 0.5)


def transition_error(codes, code):
    # Both edges are measured so that a bubble on either side shows up. A code
    # that never appears counts as missing even when the codes above it do, so
    # that a skipped code can not pass as a half-LSB error on its neighbours.
    below = [n for n, value in enumerate(codes) if value < code]
    if not below or code not in codes:
        return None
    first_above = next(n for n, value in enumerate(codes) if value >= code)
    ideal = code - 0.5
    after_below = level(below[-1]) + STEP_LSB / 2 - ideal
    before_above = level(first_above) - STEP_LSB / 2 - ideal
    return max(after_below, before_above, key=abs)


def number(value):
    return f"{value + 0.0:.4f}"


def main(arguments):
    try:
        path = log_path(arguments)
        samples = samples_from(read_records(path), path)
    except LogError as error:
        print(f"transitions: {error}", file=sys.stderr)
        return 1

    codes = [sample[0] for sample in samples]
    flag_errors = sum(
        1 for code, over, under, _ in samples if over != (code == 7) or under != (code == -8)
    )
    ready_low = sum(1 for *_, ready in samples if not ready)

    errors = {}
    missing = set()
    for code in CODES:
        k = code + 8
        errors[k] = transition_error(codes, code)
        if errors[k] is None:
            missing.add(k)
            errors[k] = MISSING_LSB

    worst = max(errors, key=lambda k: abs(errors[k]))
    largest = abs(errors[worst])
    if flag_errors or ready_low:
        largest = max(largest, MISSING_LSB)

    for k, error in errors.items():
        print(f"t{k:02d}_error_lsb = {number(error)}")
    print(f"max_error_lsb = {number(largest)}")
    print(f"worst_transition = {worst}")
    print(f"missing_transitions = {len(missing)}")
    print(f"flag_errors = {flag_errors}")
    print(f"ready_low_samples = {ready_low}")

    # Leave the LSB out rather than print a figure made from a missing end.
    if missing & {1, 15}:
        print("transitions: no lsb_measured_lsb, an end transition is missing", file=sys.stderr)
    else:
        span = len(CODES) - 1
        print(f"lsb_measured_lsb = {(span + errors[15] - errors[1]) / span:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
