import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sicapo_measure as measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the kit's own ngspice settings, which signoff's deck benches also run with
SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class Run:
    def __init__(self):
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.folder = environment("SIGNOFF_DIR")
        with open(os.path.join(self.folder, ".spiceinit"), "w") as text:
            text.write(SPICE_INIT)

    def simulate(self, name, label=None):
        # label names the deck's copy and log where one deck runs more than once
        label = label or name
        path = os.path.join(self.folder, f"{label}.sp")
        with open(path, "w") as text:
            text.write(compose(f"benches/{name}.sp", self.header, self.netlist))
        log = os.path.join(self.folder, f"{label}.log")
        with open(log, "w") as out:
            status = subprocess.run(["ngspice", "-b", path], cwd=self.folder, stdout=out,
                                    stderr=subprocess.STDOUT).returncode
        text = open(log).read()
        if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
            raise measure.MeasureError(f"the {label} deck failed, see {log}")
        return text

    def path(self, name):
        return os.path.join(self.folder, name)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set; this bench runs under signoff")
    return value


def compose(deck, header, netlist):
    # title line first, then the corner's models and the bench's cells, then the deck
    try:
        lines = open(os.path.join(ROOT, deck)).read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {deck}: {error}") from error
    if not lines:
        raise measure.MeasureError(f"{deck} is empty")
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def printed(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"the run printed {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError as error:
        raise measure.MeasureError(f"the run printed {name} = {found[0]}") from error
