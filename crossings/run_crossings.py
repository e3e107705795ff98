#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings and write doc/crossings.md from signoff's tables."""
import argparse
import pathlib
import subprocess
import sys
import tomllib

CONFIG = pathlib.Path("crossings/ravik_crossings.toml")
BENCHES = [("offset", ["--samples", "30"]), ("lsb", ["--samples", "0"]), ("startup", ["--samples", "0"]),
           ("stability", ["--samples", "0"])]
SIGNOFF_CORNERS = {"tt", "ss_cold", "ff_hot"}


def crossing_corners():
    corners = tomllib.loads(CONFIG.read_text())["corner"]
    return [corner for corner in corners if corner["name"] not in SIGNOFF_CORNERS]


def describe(corner):
    passives = corner.get("res", "typical")
    return (f"{corner['process']}, {corner['vdd']} V, vdda {corner['params']['vdda']} V, "
            f"{corner['temp']} C, passives {passives}")


def run(corner, bench, extra, out, jobs, collect):
    folder = out / corner / bench
    if not collect:
        command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "-j", str(jobs),
                   "--out", str(folder)] + extra
        result = subprocess.run(command, capture_output=True, text=True)
        (out / f"{corner}_{bench}.log").write_text(result.stdout + result.stderr)
        (folder / "commit.txt").write_text(commit() + "\n")
    table = folder / "spec" / "table.md"
    stamp = folder / "commit.txt"
    if not table.exists() or not stamp.exists():
        return None
    rows = [line for line in table.read_text().splitlines()[2:] if line.startswith("|")]
    if not rows:
        return None
    return [f"{stamp.read_text().strip()} {row}" for row in rows]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    return head.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--only", nargs="*", help="corner names, for a partial run")
    parser.add_argument("--benches", nargs="*", help="bench names, for a partial run")
    parser.add_argument("--collect", action="store_true", help="write the table from earlier runs in --out")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    corners = [c for c in crossing_corners() if not args.only or c["name"] in args.only]
    lines = ["# Crossings", "",
             "Each block's shortest bench was run once on the schematic at the crossings below by",
             "`make crossings`, which calls `signoff sim` on crossings/ravik_crossings.toml. The rows",
             "and their verdicts are signoff's own table for that run, copied unchanged. The offset",
             "bench ran 30 mismatch samples at each crossing, the other benches ran without mismatch.",
             "Each row names the commit that its run simulated. The runs were made in parts with the",
             "script's --benches and --only options and collected with --collect. A bench marked not run",
             "was not run to its end at that crossing.",
             "", "| Crossing | Conditions |", "|---|---|"]
    lines += [f"| {c['name']} | {describe(c)} |" for c in corners]
    lines += ["", "| Crossing | Bench | Commit | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    failed = []
    for corner in corners:
        for bench, extra in BENCHES:
            if args.benches and bench not in args.benches:
                continue
            rows = run(corner["name"], bench, extra, out, args.jobs, args.collect)
            if rows is None and args.collect and not (out / corner["name"] / bench).exists():
                lines.append(f"| {corner['name']} | {bench} | not run | | | | | | | | not run |")
                continue
            if rows is None:
                failed.append(f"{corner['name']} {bench}")
                lines.append(f"| {corner['name']} | {bench} | run failed, see {out}/{corner['name']}_{bench}.log "
                             "| | | | | | | | failed |")
                continue
            lines += [f"| {corner['name']} | {bench} | {row}" for row in rows]
            print(f"{corner['name']} {bench}: {len(rows)} rows", flush=True)

    if failed:
        lines += ["", "Runs that failed: " + ", ".join(failed) + "."]
    pathlib.Path(args.doc).write_text("\n".join(lines) + "\n")
    if failed:
        print("failed runs: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
