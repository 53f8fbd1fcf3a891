import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter_post
import sampling_post
import sicapo_measure as measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the kit's own ngspice settings, which signoff's deck benches also run with
SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set; this bench runs under signoff")
    return value


def compose(deck, header, netlist):
    # title line first, then the corner's models and the listed cells, then the deck
    try:
        lines = open(os.path.join(ROOT, deck)).read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {deck}: {error}") from error
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def simulate(name, folder, header, netlist):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as text:
        text.write(compose(f"benches/{name}.sp", header, netlist))
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise measure.MeasureError(f"the {name} deck failed, see {log}")
    return text


def printed(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"the run printed {name} {len(found)} times")
    return float(found[0])


def run_converter():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    with open(os.path.join(folder, ".spiceinit"), "w") as text:
        text.write(SPICE_INIT)

    # The code error reads the input where the MDAC isolates its sample at this corner,
    # which the sampling deck finds first.
    simulate("sampling", folder, header, netlist)
    delays = sampling_post.figures(os.path.join(folder, "sampling.dat"))
    measure.print_figure("mdac_delay_ns", delays["mdac_delay_ns"])

    log = simulate("converter", folder, header, netlist)
    measure.print_figure("power_mw", printed(log, "power_mw"))
    converter_post.report(os.path.join(folder, "converter.dat"), delays["mdac_delay_ns"] * 1e-9)


if __name__ == "__main__":
    measure.main(run_converter)
