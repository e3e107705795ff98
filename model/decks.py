import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SPICE = ROOT / "spice"
LEVELS = ("ravik.spice", "ravik_frontend.spice")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(Exception):
    pass


class Corner:
    """The corner that signoff hands to a command bench through its environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run this under signoff") from None
        self.name = environment.get("SIGNOFF_CORNER", "unknown")
        self.temp = float(environment.get("SIGNOFF_TEMP", "27"))
        self.range = environment.get("SIGNOFF_RANGE")

    def header_lines(self):
        return self.header.read_text().splitlines()

    def parameters(self):
        return [line for line in self.header_lines() if line.lower().startswith(".param")]


def level_lines(name):
    """One of the levels above the cells, without its includes and after the levels it includes."""
    ahead = []
    own = []
    for line in (SPICE / name).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = Path(words[1].strip("'\"")).name
            if target in LEVELS:
                ahead += level_lines(target)
            continue
        own.append(line)
    return ahead + own


def deck_body(path):
    """A bench's lines below its title, with the project's cells left to signoff's netlist.

    The levels above the cells are inlined, since signoff's netlist holds the cells alone.
    """
    lines = Path(path).read_text().splitlines()[1:]
    body = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = Path(words[1].strip("'\"")).name
            if target in LEVELS:
                body += level_lines(target)
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return body


def replace_control(body, control):
    """The body with its .control block replaced by the given lines."""
    start = next(i for i, line in enumerate(body) if line.strip().lower() == ".control")
    end = next(i for i, line in enumerate(body) if line.strip().lower() == ".endc")
    return body[:start] + control + body[end + 1 :]


def drop_saves(body):
    return [line for line in body if not line.lower().startswith(".save")]


def flatten_extracted(body, netlist):
    """Probes inside the reference core's own subcircuits, renamed as in its extracted netlist.

    Magic flattens the core, so xcore.xstart.d becomes xcore.xstart_d. The schematic keeps the
    hierarchy, and the probes stay as written there.
    """
    text = Path(netlist).read_text()
    core = re.search(r"^\.subckt ravik_refcore .*?^\.ends", text, re.M | re.S | re.I)
    if core is None or re.search(r"^xstart\s", core.group(0), re.M | re.I):
        return body
    return [re.sub(r"\bxcore\.(x\w+)\.(\w+)", r"xcore.\1_\2", line) for line in body]


def compose(title, corner, body, overrides=None):
    """Title, corner header, netlist and body, with the corner's parameters repeated last.

    ngspice keeps the last .param of a name, so the corner and the overrides win over the
    defaults of the bench.
    """
    body = flatten_extracted(body, corner.netlist)
    lines = [title] + corner.header_lines() + [f".include {corner.netlist}"] + body
    lines += corner.parameters()
    for name, value in (overrides or {}).items():
        lines.append(f".param {name}={value}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name):
    """Runs one deck in batch mode, one thread, and returns its log's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as output:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {result.returncode}")
    for line in text.splitlines():
        if line.lower().startswith("error") or "simulation interrupted" in line.lower():
            raise SimulationError(f"{log}: {line.strip()}")
    return text


def figures(text):
    """Every "name = number" line of a log, the last value of a name kept."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values
