import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_netlist


def test_load_inverter_takes_the_pin_count():
    line = logic_netlist.load_inverter("clk", 69)
    words = line.split()
    assert words[1] == "clk" and words[6] == "load_clk"
    assert words[-1] == "m=69"


def test_kit_loads_count_input_pins_only(tmp_path):
    module = {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [4]}},
        "netnames": {"a": {"bits": [2]}, "n": {"bits": [3]}, "y": {"bits": [4]}},
        "cells": {
            "u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [3]}},
            "u2": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "B": [3], "Y": [4]}},
        },
    }
    path = tmp_path / "cells.json"
    path.write_text(json.dumps({"modules": {"top": module}}))
    loads = logic_netlist.kit_loads(logic_netlist.Netlist(str(path), "top"))
    assert loads == {"a": 2, "n": 1}


def test_missing_module_fails(tmp_path):
    path = tmp_path / "cells.json"
    path.write_text(json.dumps({"modules": {}}))
    with pytest.raises(SystemExit):
        logic_netlist.Netlist(str(path), "top")
