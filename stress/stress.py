import argparse
import array
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from operator import sub
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# KIT DEVICES
# Terminal order of each kit subcircuit, and the class it is reported under.
DEVICES = {
    "sg13_lv_nmos": ("lv_mos", ("d", "g", "s", "b")),
    "sg13_lv_pmos": ("lv_mos", ("d", "g", "s", "b")),
    "sg13_hv_nmos": ("hv_mos", ("d", "g", "s", "b")),
    "sg13_hv_pmos": ("hv_mos", ("d", "g", "s", "b")),
    "npn13g2": ("npn", ("c", "b", "e", "bn")),
    "cap_cmim": ("cmim", ("p", "n")),
    "rppd": ("rppd", ("p", "n", "bn")),
}

# Each quantity is the difference of two terminals, judged by its magnitude, or for the bipolar
# junctions by its value in one direction, since their forward and reverse limits differ.
MOS = (
    ("Vgs", "g", "s", abs), ("Vgd", "g", "d", abs), ("Vgb", "g", "b", abs), ("Vds", "d", "s", abs),
    ("Vbs", "b", "s", abs), ("Vbd", "b", "d", abs),
)
QUANTITIES = {
    "lv_mos": MOS,
    "hv_mos": MOS,
    "npn": (("Vbe", "b", "e", max), ("Veb", "e", "b", max), ("Vcb", "c", "b", max), ("Vce", "c", "e", max),
            ("Vcs", "c", "bn", max)),
    "cmim": (("V", "p", "n", abs),),
    "rppd": (("V", "p", "n", abs), ("Vbody", "p", "bn", abs), ("Vbody", "n", "bn", abs)),
}

# KIT FIGURES
# Minimum ratings of the SG13G2 Process Specification (Rev. 1.2), in volts, by section. The gate
# figures head the tables of sections 2.1 to 2.5 as the largest VGS (1.65 V at 125 C for the thin
# oxide, 3.3 V at 27 C for the thick oxide with L of at least 0.6 um for NMOS and 0.5 um for PMOS).
# The drain figure is BVDSS, the junction figure the well breakdown BVNPW. None means no figure.
FIGURES = {
    "lv_mos": {"Vgs": (1.65, "2.1, 2.2"), "Vgd": (1.65, "2.1, 2.2"), "Vgb": (1.65, "2.1, 2.2"), "Vds": (2.0, "2.1"), "Vbs": (12.0, "2.1, 2.2"),
               "Vbd": (12.0, "2.1, 2.2")},
    "hv_mos": {"Vgs": (3.3, "2.4, 2.5"), "Vgd": (3.3, "2.4, 2.5"), "Vgb": (3.3, "2.4, 2.5"), "Vds": (5.3, "2.4, 2.5"), "Vbs": (12.0, "2.4, 2.5"),
               "Vbd": (12.0, "2.4, 2.5")},
    "npn": {"Vbe": (None, ""), "Veb": (1.0, "3.1"), "Vcb": (3.8, "3.1"), "Vce": (1.4, "3.1"), "Vcs": (None, "")},
    "cmim": {"V": (15.0, "2.12")},
    "rppd": {"V": (None, ""), "Vbody": (None, "")},
}

TITLES = {
    "lv_mos": "sg13_lv MOS",
    "hv_mos": "sg13_hv MOS",
    "npn": "npn13G2",
    "cmim": "cap_cmim",
    "rppd": "rppd",
}

CASES = {1: "ramp", 2: "dip", 3: "step"}


# NETLIST
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(lines, subcircuits, top):
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = ([word for word in words[2:] if "=" not in word], [])
            subcircuits[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            current[1].append(words)
        elif top is not None:
            top.append(words)


def instance_parts(words):
    """Nodes and subcircuit name of an X line, with parameters dropped."""
    names = [word for word in words[1:] if "=" not in word]
    return names[:-1], names[-1].lower()


def flatten(instances, subcircuits, prefix, mapping, devices):
    for words in instances:
        if not words[0].lower().startswith("x"):
            continue
        nodes, cell = instance_parts(words)
        nodes = [mapping.get(node.lower(), prefix + node.lower()) for node in nodes]
        path = prefix + words[0].lower()
        if cell in DEVICES:
            kind, terminals = DEVICES[cell]
            devices.append((kind, path, dict(zip(terminals, nodes))))
        elif cell in subcircuits:
            ports, body = subcircuits[cell]
            inner = {port.lower(): node for port, node in zip(ports, nodes)}
            inner["0"] = "0"
            flatten(body, subcircuits, path + ".", inner, devices)


def kit_devices(deck_lines, cells_text, extra_texts=()):
    subcircuits = {}
    for text in (cells_text, *extra_texts):
        read_subcircuits(logical_lines(text), subcircuits, None)
    top = []
    read_subcircuits(deck_lines, subcircuits, top)
    devices = []
    flatten(top, subcircuits, "", {"0": "0"}, devices)
    return devices


def save_lines(devices, classes):
    nodes = sorted({node for kind, _, pins in devices if kind in classes for node in pins.values()} - {"0"})
    return [".save " + " ".join(f"v({node})" for node in nodes[start:start + 8]) for start in range(0, len(nodes), 8)]


# DECKS
def startup_deck(run_sp, devices, classes):
    """The signoff deck with its probes replaced and a rawfile written after each case."""
    out = []
    for line in run_sp.read_text().splitlines():
        if line.lower().startswith(".save"):
            out.extend(save_lines(devices, classes))
            continue
        out.append(line)
        if line.strip().startswith("tran "):
            out.append("write stress_{$case}.raw")
    return "\n".join(out) + "\n"


def ramp_deck(run_sp, cells, ravik_text, clkbuf_text, ramp_text):
    """The ramp bench on the startup run's header and cells, with the converter's levels and clock buffer added."""
    lines = run_sp.read_text().splitlines()
    split = next(index for index, line in enumerate(lines) if line.startswith(".include cells.spice"))
    header = lines[:split + 1]
    after_control = lines[next(index for index, line in enumerate(lines) if line.lower() == ".endc") + 1:]
    tail = [line for line in after_control if line.lower().startswith(".param") and not line.startswith(".param range")]

    ravik = [line for line in ravik_text.splitlines() if not line.lower().startswith(".include")]
    body = []
    control = False
    for line in ramp_text.splitlines()[1:]:
        lowered = line.lower()
        if lowered.startswith(".include"):
            continue
        if lowered.startswith(".control"):
            control = True
            continue
        if lowered.startswith(".endc"):
            control = False
            continue
        if control or lowered.startswith(".save") or lowered.startswith(".end"):
            continue
        body.append(line.replace("$ROOT", str(ROOT)))

    deck_lines = logical_lines("\n".join(ravik + [clkbuf_text] + body))
    devices = kit_devices(deck_lines, cells, (clkbuf_text,))
    text = "\n".join(
        ["Ravik ramp with every kit device terminal saved"] + header[1:] + clkbuf_text.splitlines() + ravik + body
        + save_lines(devices, set(QUANTITIES) - {"rppd"})
        + [".control", "set xtrtol=7", "run", "write stress_ramp.raw", ".endc"] + tail + [".end"]
    )
    return text + "\n", devices


# RAWFILE
def read_raw(path):
    data = path.read_bytes()
    marker = data.index(b"Binary:\n") + len(b"Binary:\n")
    header = data[:marker].decode("latin1").splitlines()
    count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
    start = header.index("Variables:") + 1
    names = [header[start + index].split()[1].lower() for index in range(count)]
    values = array.array("d")
    values.frombytes(data[marker:marker + 8 * count * points])
    columns = {}
    for index, name in enumerate(names):
        node = name[2:-1] if name.startswith("v(") else name
        columns[node] = values[index::count]
    return columns


# EXTREMES
def short(path):
    """A device or node path as it reads inside the converter."""
    return path.removeprefix("xravik.").removeprefix("xfront.")


def extremes(devices, columns, case, results, over):
    time = columns["time"]
    zero = array.array("d", bytes(8 * len(time)))
    for kind, path, pins in devices:
        if kind not in results:
            continue
        path = short(path)
        for name, plus, minus, judge in QUANTITIES[kind]:
            high = columns.get(pins[plus], zero if pins[plus] == "0" else None)
            low = columns.get(pins[minus], zero if pins[minus] == "0" else None)
            if high is None or low is None:
                continue
            difference = list(map(sub, high, low))
            top = max(difference)
            if judge is abs:
                bottom = min(difference)
                value = top if top >= -bottom else bottom
            else:
                value = top
            best = results[kind].get(name)
            size = abs if judge is abs else float
            if best is None or size(value) > size(best[0]):
                nodes = f"{short(pins[plus])}, {short(pins[minus])}"
                results[kind][name] = (value, path, nodes, case, time[difference.index(value)])
            figure = FIGURES[kind][name][0]
            if figure is not None and size(value) > figure:
                worst = over.setdefault((kind, name), {})
                if path not in worst or size(value) > size(worst[path][0]):
                    worst[path] = (value, case)


# REPORT
INTRODUCTION = """# Device stress at ff_hot

We report, for every class of kit device in the converter, the largest voltage that each terminal pair
reaches at ff_hot (ff, vdd 1.32 V, vdda 3.6 V, 125 C, bcs passives). The start-up bench is run in both
ranges with its three cases (ramp, dip and step), and the ramp bench once in range 0. Each value is the one
of largest magnitude over every device of the class, case and time point, with its sign. For the bipolar
junctions the largest value in the named direction is given instead, since a forward Vbe is normal
operation. The margin is the kit figure less the magnitude.

The kit figures are minimum ratings of the SG13G2 Process Specification (Rev. 1.2), by section. The gate
figure heads each MOS table as the largest VGS, and it is applied to Vgd and Vgb as well. It is 1.65 V at
125 C for the thin oxide, and 3.3 V at 27 C for the thick oxide (gate length of at least 0.6 um for NMOS,
0.5 um for PMOS). Drain figures are BVDSS, junction figures the well breakdown, and the bipolar figures
BVEBO, BVCBO and BVCEO. Below each table, the devices that exceed a figure are listed. The model
cards flag lower voltages (3.0 V on an hv gate or drain, 1.6 V on an lv terminal or an hv junction, 1.6 V
on Vbe and Vce of npn13G2). Those flags lie below the kit's own supplies, so they are not used here.

The runs use the deck and cells that signoff writes for the start-up bench at ff_hot, with the extracted
reference core. The ramp deck is assembled from the same header and cells with the converter's top level
and clock buffer. rppd is reported from the start-up bench only, because its internal nodes would double
the ramp's saved set. `make stress` repeats every run under build/stress. It takes about a quarter of an
hour of CPU time and is not part of CI.
"""


def margin_text(value, figure):
    if figure is None:
        return "", ""
    return f"{figure:.2f}", f"{figure - abs(value):+.2f}"


def write_report(results, over, doc):
    lines = INTRODUCTION.splitlines() + [""]
    for kind, quantities in QUANTITIES.items():
        if not results.get(kind):
            continue
        lines += [
            f"## {TITLES[kind]}",
            "",
            "| Quantity | Largest (V) | Device | Nodes | Case | Time (us) | Kit figure (V) | Section | Margin (V) |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for name in dict.fromkeys(quantity[0] for quantity in quantities):
            if name not in results[kind]:
                continue
            value, path, nodes, case, time = results[kind][name]
            figure, section = FIGURES[kind][name]
            rating, margin = margin_text(value, figure)
            lines.append(
                f"| {name} | {value:.3f} | {path} | {nodes} | {case} | {time * 1e6:.3f} | {rating} | {section} | {margin} |"
            )
        lines.append("")
        for name in dict.fromkeys(quantity[0] for quantity in quantities):
            worst = over.get((kind, name))
            if not worst:
                continue
            ranked = sorted(worst.items(), key=lambda item: -abs(item[1][0]))
            shown = ", ".join(f"{path} ({value:.2f} V, {case})" for path, (value, case) in ranked[:8])
            more = f", and {len(ranked) - 8} more" if len(ranked) > 8 else ""
            lines += [f"{name} exceeds {FIGURES[kind][name][0]:.2f} V on {len(ranked)} devices: {shown}{more}.", ""]
    doc.write_text("\n".join(lines))


# RUNS
def ngspice(folder, deck, spice_init):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init))
    with open(folder / "stress.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if status.returncode:
        sys.exit(f"ngspice failed in {folder}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/stress"))
    parser.add_argument("--doc", default=str(ROOT / "doc/stress.md"))
    parser.add_argument("--no-ramp", action="store_true", help="start-up cases only")
    parser.add_argument("--report-only", action="store_true", help="read the rawfiles of an earlier run")
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()
    signoff_out = out / "signoff"

    # A missed row of the bench makes signoff exit non-zero, and the decks are still usable.
    if not arguments.report_only:
        subprocess.run(["signoff", "sim", "signoff/ravik.toml", "startup", "--corner", "ff_hot", "-j", "2",
                        "--out", str(signoff_out)], cwd=ROOT)

    folders = sorted((signoff_out / "spec/startup").glob("ff_hot_range_*"))
    if not folders or not all((folder / "cells.spice").exists() for folder in folders):
        sys.exit(f"signoff wrote no start-up decks under {signoff_out}")
    startup_runs = []
    for folder in folders:
        run_sp = folder / "run.sp"
        deck_lines = logical_lines(run_sp.read_text())[1:]
        devices = kit_devices(deck_lines, (folder / "cells.spice").read_text())
        (folder / "stress.sp").write_text(startup_deck(run_sp, devices, set(QUANTITIES)))
        startup_runs.append((folder, devices))

    ramp_folder = out / "ramp"
    ramp_devices = []
    if not arguments.no_ramp:
        ramp_folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(folders[0] / "cells.spice", ramp_folder / "cells.spice")
        text, ramp_devices = ramp_deck(
            folders[0] / "run.sp",
            (folders[0] / "cells.spice").read_text(),
            (ROOT / "spice/ravik_frontend.spice").read_text() + (ROOT / "spice/ravik.spice").read_text(),
            (ROOT / "spice/ravik_clkbuf.spice").read_text(),
            (ROOT / "benches/ramp.sp").read_text(),
        )
        (ramp_folder / "stress.sp").write_text(text)

    if not arguments.report_only:
        jobs = [(folder, "stress.sp") for folder, _ in startup_runs]
        if not arguments.no_ramp:
            jobs.insert(0, (ramp_folder, "stress.sp"))
        with ThreadPoolExecutor(2) as pool:
            for future in [pool.submit(ngspice, folder, deck, signoff_out / "spice") for folder, deck in jobs]:
                future.result()

    results = {kind: {} for kind in QUANTITIES}
    over = {}
    for folder, devices in startup_runs:
        label = folder.name.replace("ff_hot_", "").replace("_", " ")
        for case, name in CASES.items():
            extremes(devices, read_raw(folder / f"stress_{case}.raw"), f"{name}, {label}", results, over)
    if not arguments.no_ramp:
        extremes(ramp_devices, read_raw(ramp_folder / "stress_ramp.raw"), "ramp bench, range 0", results, over)
    write_report(results, over, Path(arguments.doc))


if __name__ == "__main__":
    main()
