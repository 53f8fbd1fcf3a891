import json
import re
import sys

SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}

GATES = {
    "$_AND_": ("and", ["A", "B"]),
    "$_NAND_": ("nand", ["A", "B"]),
    "$_OR_": ("or", ["A", "B"]),
    "$_NOR_": ("nor", ["A", "B"]),
    "$_XOR_": ("xor", ["A", "B"]),
    "$_XNOR_": ("xnor", ["A", "B"]),
    "$_ANDNOT_": ("and", ["A", "~B"]),
    "$_ORNOT_": ("or", ["A", "~B"]),
    "$_NOT_": ("inverter", ["A"]),
    "$_BUF_": ("buffer", ["A"]),
}

# Every XSPICE gate and flip-flop switches in 20 ps, because the default of 1 ns would
# move each digit capture by a visible fraction of the phase.
XSPICE_MODELS = """
.model logic_in adc_bridge in_low=0.7 in_high=1.0 rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
.model logic_and d_and rise_delay=20p fall_delay=20p
.model logic_nand d_nand rise_delay=20p fall_delay=20p
.model logic_or d_or rise_delay=20p fall_delay=20p
.model logic_nor d_nor rise_delay=20p fall_delay=20p
.model logic_xor d_xor rise_delay=20p fall_delay=20p
.model logic_xnor d_xnor rise_delay=20p fall_delay=20p
.model logic_inverter d_inverter rise_delay=20p fall_delay=20p
.model logic_buffer d_buffer rise_delay=20p fall_delay=20p
.model logic_flop d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=20p fall_delay=20p
.model logic_zero d_pulldown
.model logic_one d_pullup
"""


class Netlist:
    def __init__(self, path, top):
        try:
            self.module = json.load(open(path))["modules"][top]
        except (OSError, KeyError, ValueError) as error:
            raise SystemExit(f"no module {top} in {path}: {error}")
        self.top = top
        self.names = {}
        for name, net in self.module["netnames"].items():
            for index, bit in enumerate(net["bits"]):
                if isinstance(bit, int) and (bit not in self.names or not net.get("hide_name")):
                    label = name if len(net["bits"]) == 1 else f"{name}_{index}"
                    self.names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", label)

    def net(self, bit):
        if bit == "0":
            return "logic_zero"
        if bit == "1":
            return "logic_one"
        if bit not in self.names:
            raise SystemExit(f"bit {bit} of {self.top} has no net")
        return self.names[bit]

    def ports(self, direction=None):
        # most significant bit first, as the top level lists its buses
        nets = []
        for port in self.module["ports"].values():
            if direction is None or port["direction"] == direction:
                nets += [self.net(bit) for bit in reversed(port["bits"])]
        return nets

    def header(self):
        return f".subckt {self.top} " + " ".join(self.ports()) + " VDD VSS"

    def cells(self):
        return sorted(self.module["cells"].items())


def kit_ports(library):
    ports = {}
    with open(library) as text:
        for line in text:
            if line.lower().startswith(".subckt"):
                words = line.split()
                ports[words[1]] = words[2:]
    return ports


def kit_cells(netlist, library):
    ports = kit_ports(library)
    lines = [netlist.header()]
    for number, (name, cell) in enumerate(netlist.cells()):
        if cell["type"] not in ports:
            raise SystemExit(f"cell {cell['type']} is not in {library}")
        nodes = []
        for pin in ports[cell["type"]]:
            bits = cell["connections"].get(pin)
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif bits is None:
                # an output that nothing reads, such as the spare side of a tie cell
                nodes.append(f"unused_{number}_{pin}")
            elif len(bits) != 1 or bits[0] in ("0", "1"):
                raise SystemExit(f"pin {pin} of {name} is not driven by one net")
            else:
                nodes.append(netlist.net(bits[0]))
        lines.append(f"X{number} " + " ".join(nodes) + f" {cell['type']}")
    lines.append(f".ends {netlist.top}")
    return lines


def port_pins(netlist, direction):
    # pin names and bits, most significant bit first
    pins = []
    for name, port in netlist.module["ports"].items():
        if port["direction"] == direction:
            width = len(port["bits"])
            for index in reversed(range(width)):
                pins.append((name if width == 1 else f"{name}_{index}", port["bits"][index]))
    return pins


def flop(number, cell, net):
    match = re.fullmatch(r"\$_DFF_([PN])(?:([PN])([01]))?_", cell["type"])
    if not match:
        return None
    edge, reset_level, reset_value = match.groups()
    pins = cell["connections"]
    clock = ("" if edge == "P" else "~") + net(pins["C"][0])
    set_pin, reset_pin = "NULL", "NULL"
    if reset_level:
        reset = ("" if reset_level == "P" else "~") + net(pins["R"][0])
        set_pin, reset_pin = (reset, "NULL") if reset_value == "1" else ("NULL", reset)
    return f"A{number} {net(pins['D'][0])} {clock} {set_pin} {reset_pin} {net(pins['Q'][0])} NULL logic_flop"


KIT_OUTPUTS = {"Q", "Q_N", "X", "Y", "HI", "LO", "COUT", "SUM"}


def kit_loads(cells_netlist):
    # input pins of kit cells on each net of the kit-cell netlist
    loads = {}
    for _, cell in cells_netlist.cells():
        for pin, bits in cell["connections"].items():
            if pin not in KIT_OUTPUTS and pin not in SUPPLIES:
                for bit in bits:
                    if isinstance(bit, int):
                        name = cells_netlist.net(bit)
                        loads[name] = loads.get(name, 0) + 1
    return loads


def load_inverter(pin, count):
    # The analog blocks drive the logic's inputs through bridges that load nothing, so
    # each input also drives one kit inverter for every kit-cell pin that the synthesised
    # netlist hangs on it, standing for their gate load. The copies are one instance with
    # m, which ngspice evaluates once.
    return f"XLOAD_{pin} {pin} VSS VSS VDD VDD load_{pin} sky130_fd_sc_hd__inv_1 m={count}"


def xspice_cells(netlist, loads):
    inputs = port_pins(netlist, "input")
    outputs = port_pins(netlist, "output")
    digital = {bit: f"{pin}_d" for pin, bit in inputs}

    def net(bit):
        if bit in digital:
            return digital[bit]
        return netlist.net(bit) if bit in ("0", "1") else "n_" + netlist.net(bit)

    lines = [f".subckt {netlist.top} " + " ".join(pin for pin, _ in inputs + outputs) + " VDD VSS"]
    for pin, _ in inputs:
        if pin not in loads:
            raise SystemExit(f"input {pin} drives no kit cell in the kit-cell netlist")
        lines.append(load_inverter(pin, loads[pin]))
    lines.append("AIN [" + " ".join(pin for pin, _ in inputs) + "] ["
                 + " ".join(net(bit) for _, bit in inputs) + "] logic_in")
    for number, (name, cell) in enumerate(netlist.cells()):
        line = flop(number, cell, net)
        if line is None:
            if cell["type"] not in GATES:
                raise SystemExit(f"cell {name} of type {cell['type']} has no XSPICE model")
            kind, pins = GATES[cell["type"]]
            nodes = [("~" if pin.startswith("~") else "") + net(cell["connections"][pin.lstrip("~")][0])
                     for pin in pins]
            output = net(cell["connections"]["Y"][0])
            if len(nodes) == 1:
                line = f"A{number} {nodes[0]} {output} logic_{kind}"
            else:
                line = f"A{number} [" + " ".join(nodes) + f"] {output} logic_{kind}"
        lines.append(line)
    lines.append("AZERO logic_zero logic_zero")
    lines.append("AONE logic_one logic_one")
    lines.append("AOUT [" + " ".join(net(bit) for _, bit in outputs) + "] ["
                 + " ".join(pin for pin, _ in outputs) + "] logic_out")
    lines.append(XSPICE_MODELS.strip())
    lines.append(f".ends {netlist.top}")
    return lines


def main():
    usage = "usage: logic_netlist.py cells NETLIST.json KIT.spice TOP OUT.spice\n" \
            "       logic_netlist.py xspice NETLIST.json KIT.spice TOP OUT.spice CELLS.json"
    if len(sys.argv) < 6 or sys.argv[1] not in ("cells", "xspice"):
        raise SystemExit(usage)
    kind, path, library, top, out = sys.argv[1:6]
    if (kind == "xspice") != (len(sys.argv) == 7):
        raise SystemExit(usage)
    netlist = Netlist(path, top)
    if kind == "cells":
        lines = kit_cells(netlist, library)
    else:
        lines = xspice_cells(netlist, kit_loads(Netlist(sys.argv[6], top)))
    with open(out, "w") as text:
        text.write(f"* generated by scripts/logic_netlist.py from the synthesised logic\n")
        text.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
