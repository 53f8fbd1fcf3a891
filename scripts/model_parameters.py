import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import command_bench
import sampling_post
import sicapo_measure as measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

REFERENCE = 0.8
COMMON_MODE = 0.9
PERIOD = 100e-9
BOLTZMANN = 1.380649e-23

# The runs start from an operating point, which leaves the bootstrap capacitors empty and
# the op-amps' common modes some tens of mV from where the clocked circuit keeps them, so
# the first two samples only warm the circuit up. With one, the ramps that follow give a
# sampling lag 8% short.
WARMUP = 2

FRONT_THRESHOLDS = [-0.5, -0.3, -0.1, 0.1, 0.3, 0.5]

# Stage-1 input levels, each followed by its mirror. Two lie in each digit's band, and
# their residues lie at least 50 mV from the thresholds of the two stage cells that follow,
# so those stages take them with digits of every value.
LEVELS = [0.0375, 0.115, 0.2675, 0.3325, 0.485, 0.5325, 0.7875]

# Two samples ramp through zero at the slope of a full-scale sine at half the clock rate,
# rising and then falling, and give the sampling lags.
RAMP_SLOPE = 2 * math.pi * 5e6 * REFERENCE
RAMP_HALF_SPAN = 8e-9
RAMPS = [1, -1]

# The flash's plates are calibrated at two levels at which every comparator decides as it
# does on the ramps, so that their kicks are alike.
FLASH_CALIBRATION = [0.05, -0.05]

INPUT_DELAY = 10e-9
INPUT_EDGE = 2e-9
DIGIT_DELAY = 2.8e-9
DIGIT_EDGE = 0.2e-9
DIGIT_END = 50e-9
DIGIT_SOURCE_OHMS = 200

# The next stage takes a residue as its early phase falls, and its top-plate switch kicks
# the outputs then, so each residue is read this long before that edge.
READ_AHEAD = 1e-9

# bounds of a working block, far outside which a result is rejected
GAIN_RANGE = (0.95, 1.05)
CUBIC_LIMIT = 0.1
OFFSET_LIMIT = {"front": 0.2, "stage": 0.1, "half": 0.1}
MISFIT_LIMIT = 2e-3
TAU_RANGE = (0.0, 5e-9)
NOISE_RANGE = (1e-7, 1e-2)
BIAS_RANGE = (5e-6, 60e-6)
SIGMA_RANGE = (0.0, 0.01)
POLY_PROBE_CAP = 1e-12

# The bisections end on brackets this wide or narrower. A trip point 5 mV off moves a
# stage-1 digit within 100 mV of redundancy, and a code of the last flash by 1/80 LSB.
TRIP_RESOLUTION = 10e-3

# Each stage's summing nodes sp and sn, in the subcircuit that holds them, with the instance
# that the residue deck simulates and the time from the first ramp's sampling edge at which
# its devices are read, 2 ns before its top-plate switch opens: stage 1 and XS3 sample as
# PH1E falls, XS2 as PH2E falls half a period later.
SUMMING_NODES = {
    "front": ("front_core", "xfront.xcore", -2e-9),
    "stage": ("stage_cell", "xs2", PERIOD / 2 - 3e-9),
    "half": ("stage_cell", "xs3", -2e-9),
}
SAMPLING_CAPACITORS = {"front": 4, "stage": 2, "half": 2}
DEVICE_CAPACITANCE = {"gate": "cgg", "drain": "capbd", "source": "capbs"}

DIGIT_NAMES = {-3: "m3", -2: "m2", -1: "m1", 0: "0", 1: "p1", 2: "p2", 3: "p3"}

TRIP_NAMES = {
    "flash": [f"flash_trip_{k}" for k in range(1, 7)],
    "stage": ["stage_trip_high", "stage_trip_low"],
    "last": [f"last_trip_{k}" for k in range(1, 4)],
}

RESIDUE_COLUMNS = ["inp", "inn", "ph1e", "ph2e", "o1p", "o1n", "o2p", "o2n", "o3p", "o3n",
                   "q2h", "q2l", "q3h", "q3l"]
FLASH_COLUMNS = ["inp", "inn", "ph1e", "ph2e"] + [f"{side}{k}" for k in range(1, 7) for side in ("tn", "tp")]


def front_digit(level):
    return sum(level > threshold for threshold in FRONT_THRESHOLDS) - 3


def sequence():
    levels = []
    for level in LEVELS:
        levels += [level, -level]
    return levels


def sampling_edge(index):
    # sample 0 is the first ramp, and the warm-up samples come before it
    return (WARMUP + index + 1) * PERIOD


def residue_samples():
    return [("ramp", direction) for direction in RAMPS] + [("level", level) for level in sequence()]


def flash_samples():
    return [("ramp", direction) for direction in RAMPS] + [("level", level) for level in FLASH_CALIBRATION + [0.0]]


def sample_indices(kind):
    return [index for index, (each, _) in enumerate(residue_samples()) if each == kind]


def input_points(sign, samples):
    """Corners of one side's input: zero while warming up, then each sample, a level or a
    ramp through zero, set 10 ns after the sampling edge before it."""
    span = RAMP_SLOPE * RAMP_HALF_SPAN
    points = [(0.0, COMMON_MODE)]
    previous = 0.0
    for index, (kind, value) in enumerate(samples):
        start = sampling_edge(index - 1) + INPUT_DELAY
        edge = sampling_edge(index)
        points.append((start, COMMON_MODE + sign * previous / 2))
        if kind == "ramp":
            points += [(start + INPUT_EDGE, COMMON_MODE - sign * value * span / 2),
                       (edge - RAMP_HALF_SPAN, COMMON_MODE - sign * value * span / 2),
                       (edge + RAMP_HALF_SPAN, COMMON_MODE + sign * value * span / 2)]
            previous = value * span
        else:
            points.append((start + INPUT_EDGE, COMMON_MODE + sign * value / 2))
            previous = value
    return points


def digit_points(comparator, kind):
    # p and n are high in the amplify phase when the input is above (p) or below (n) the
    # comparator's threshold, and pb and nb are their complements. The warm-up and the
    # ramps take digit 0.
    idle = "{vdd}" if kind in ("pb", "nb") else "0"
    active = "0" if kind in ("pb", "nb") else "{vdd}"
    threshold = FRONT_THRESHOLDS[comparator]
    points = [(0.0, idle)]
    levels = [value if each == "level" else 0.0 for each, value in residue_samples()]
    for index, level in enumerate([0.0] * WARMUP + levels, -WARMUP):
        above = level > threshold
        if above == (kind in ("p", "pb")):
            start = sampling_edge(index) + DIGIT_DELAY
            end = sampling_edge(index) + DIGIT_END
            points += [(start, idle), (start + DIGIT_EDGE, active), (end, active), (end + DIGIT_EDGE, idle)]
    return points


def pwl_lines(name, nodes, points):
    words = [f"{time:.6g} {value}" for time, value in points]
    lines = [f"{name} {nodes} pwl("]
    for i in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[i:i + 6]))
    lines[-1] += ")"
    return lines


def residue_input():
    lines = ["* generated by scripts/model_parameters.py: levels and stage-1 digits of model_residue"]
    for name, node, sign in (("VINP", "inp_source", 1), ("VINN", "inn_source", -1)):
        points = [(time, f"{value:.6g}") for time, value in input_points(sign, residue_samples())]
        lines += pwl_lines(name, f"{node} 0", points)
    for comparator in range(len(FRONT_THRESHOLDS)):
        for kind in ("p", "n", "pb", "nb"):
            node = f"c{comparator + 1}{kind}"
            lines += pwl_lines(f"V{node.upper()}", f"{node}_source 0", digit_points(comparator, kind))
            lines.append(f"R{node.upper()} {node}_source {node} {DIGIT_SOURCE_OHMS}")

    # A level reaches XS3's residue one and a half periods after it is sampled, and a ramp
    # the stage-1 residue half a period after it is.
    stop = max([sampling_edge(index) + 1.5 * PERIOD for index in sample_indices("level")]
               + [sampling_edge(index) + 0.5 * PERIOD for index in sample_indices("ramp")])
    lines.append(f".param stop_time={stop + 5e-9:.6g}")
    return "\n".join(lines) + "\n"


def flash_input():
    # the flash's ramps and calibration levels, in series with the probe levels, which
    # start at zero
    lines = ["* generated by scripts/model_parameters.py: ramps and levels of the input of model_flash"]
    for name, nodes, sign in (("VINPR", "inp_step inp_level", 1), ("VINNR", "inn_step inn_level", -1)):
        points = [(time, f"{value - COMMON_MODE:.6g}") for time, value in input_points(sign, flash_samples())]
        lines += pwl_lines(name, nodes, points)
    lines.append(f".param first_probe={len(RAMPS) + len(FLASH_CALIBRATION)}")
    return "\n".join(lines) + "\n"


def timing(stage_side, half_side):
    return (f"* generated by scripts/model_parameters.py\n"
            f".param period={PERIOD:.6g} first_sample={sampling_edge(0):.6g}\n"
            f".param stage_side={stage_side:.6g} half_side={half_side:.6g}\n")


def unit_sides(path=os.path.join(ROOT, "spice", "sicapo.spice")):
    # the unit capacitor side of stage 2, at full bias, and of stage 4, at half bias
    try:
        text = open(path).read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    sides = []
    for stage in ("XS2", "XS4"):
        found = re.findall(rf"^{stage}\s.*\bstage_cell\s+side=([0-9.]+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise measure.MeasureError(f"{path} gives {stage} no single unit side")
        sides.append(float(found[0]))
    return sides


def read_residues(path):
    time, data = measure.read_columns(path, RESIDUE_COLUMNS)
    count = len(residue_samples())
    after = np.array(sample_indices("level")) + 1
    edges = measure.falling_edges(time, data["ph1e"])
    edges = edges[edges > sampling_edge(0) - PERIOD / 2]
    ends = measure.falling_edges(time, data["ph2e"])
    if len(edges) < max(count, after[-1] + 1) or len(ends) == 0:
        raise measure.MeasureError(f"only {len(edges)} sampling edges in the record")
    if ends[-1] <= max(edges[count - 1], edges[after[-1]]):
        raise measure.MeasureError("the record ends before XS3 has amplified the last level")

    # stage 1 amplifies after each edge and XS2 takes its residue as PH2E falls, then XS2
    # amplifies until the next PH1E falls and XS3 until the PH2E after that
    front_read = np.array([ends[np.searchsorted(ends, edge)] for edge in edges[:count]]) - READ_AHEAD
    stage_read = edges[after] - READ_AHEAD
    half_read = np.array([ends[np.searchsorted(ends, edge)] for edge in edges[after]]) - READ_AHEAD
    edges = edges[:count]

    def residue(instants, name):
        return np.interp(instants, time, data[f"{name}p"] - data[f"{name}n"])

    def digits(instants, name):
        high = np.interp(instants, time, data[f"{name}h"]) > measure.LOGIC_THRESHOLD
        low = np.interp(instants, time, data[f"{name}l"]) > measure.LOGIC_THRESHOLD
        if np.any(high & ~low):
            raise measure.MeasureError(f"comparators {name}h and {name}l decided against their order")
        return high.astype(int) + low.astype(int) - 1

    return {
        "time": time, "data": data, "edges": edges,
        "inputs": np.interp(edges, time, data["inp"] - data["inn"]),
        "front": residue(front_read, "o1"),
        "stage": residue(stage_read, "o2"), "stage_digits": digits(stage_read, "q2"),
        "half": residue(half_read, "o3"), "half_digits": digits(half_read, "q3"),
    }


def fit_residue(inputs, digits, residues, stage_gain, allowed_digits):
    """Gain, cubic and offset of each digit of r = gain u + cubic u^3 + offset, with
    u = stage_gain v - digit x 0.8 V, and the rms misfit."""
    inputs = np.asarray(inputs, dtype=float)
    digits = np.asarray(digits, dtype=int)
    residues = np.asarray(residues, dtype=float)
    allowed_digits = list(allowed_digits)
    if not len(inputs) == len(digits) == len(residues):
        raise measure.MeasureError("a residue fit needs one digit and one residue for each input")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(residues)):
        raise measure.MeasureError("a residue fit was given a value that is not finite")
    if not set(digits.tolist()) <= set(allowed_digits):
        raise measure.MeasureError(f"a digit outside {min(allowed_digits)} to {max(allowed_digits)}")
    for digit in allowed_digits:
        if np.sum(digits == digit) < 2:
            raise measure.MeasureError(f"digit {digit:+d} has fewer than two residues to fit")
    if len(residues) <= 2 + len(allowed_digits):
        raise measure.MeasureError("a residue fit needs more residues than unknowns")

    ideal = stage_gain * inputs - digits * REFERENCE
    design = np.column_stack([ideal, ideal ** 3] + [(digits == digit).astype(float) for digit in allowed_digits])
    solution, *_ = np.linalg.lstsq(design, residues, rcond=None)
    misfit = residues - design @ solution
    offsets = {digit: float(value) for digit, value in zip(allowed_digits, solution[2:])}
    return float(solution[0]), float(solution[1]), offsets, float(np.sqrt(np.mean(misfit ** 2)))


def check_fit(name, gain, cubic, offsets, misfit):
    if not GAIN_RANGE[0] < gain < GAIN_RANGE[1]:
        raise measure.MeasureError(f"{name}_gain = {gain:.6g} lies outside {GAIN_RANGE}")
    if abs(cubic) > CUBIC_LIMIT:
        raise measure.MeasureError(f"{name}_cubic = {cubic:.6g} exceeds {CUBIC_LIMIT} 1/V^2")
    for digit, offset in offsets.items():
        if abs(offset) > OFFSET_LIMIT[name]:
            raise measure.MeasureError(f"the {name} offset of digit {digit:+d} is {offset:.6g} V")
    if misfit > MISFIT_LIMIT:
        raise measure.MeasureError(f"the {name} residues miss their fit by {misfit * 1e3:.3g} mV rms")


def residue_parameters(residues):
    levels = sample_indices("level")
    inputs = residues["inputs"][levels]
    if np.any(np.abs(inputs - np.array(sequence())) > 5e-3):
        raise measure.MeasureError("a sampled input lies more than 5 mV from its level")

    # each stage cell takes the residue before it, with the digit that its comparators chose
    digits = [front_digit(level) for level in sequence()]
    front = residues["front"][levels]
    fits = {
        "front": fit_residue(inputs, digits, front, 4, range(-3, 4)),
        "stage": fit_residue(front, residues["stage_digits"], residues["stage"], 2, range(-1, 2)),
        "half": fit_residue(residues["stage"], residues["half_digits"], residues["half"], 2, range(-1, 2)),
    }
    result = {}
    for name, (gain, cubic, offsets, misfit) in fits.items():
        check_fit(name, gain, cubic, offsets, misfit)
        print(f"{name} residue fit: {misfit * 1e6:.1f} uV rms over {len(inputs)} levels")
        result[f"{name}_gain"] = gain
        result[f"{name}_cubic"] = cubic
        for digit, offset in offsets.items():
            result[f"{name}_offset_{DIGIT_NAMES[digit]}"] = offset
    return result


def held_input(residue, gain, cubic, offset, stage_gain=4):
    # the input that a digit-0 residue stands for, by Newton steps from the linear answer
    held = (residue - offset) / (stage_gain * gain)
    for _ in range(4):
        ideal = stage_gain * held
        error = gain * ideal + cubic * ideal ** 3 + offset - residue
        held -= error / (stage_gain * (gain + 3 * cubic * ideal ** 2))
    return held


def sampling_lag(time, vin, clock, edges, held):
    """Time by which the held values lag the input at the clock's falling edge, over rising
    and falling ramps in equal numbers, which cancels an offset of the held values."""
    clock_edges = measure.falling_edges(time, clock)
    if len(clock_edges) == 0:
        raise measure.MeasureError("no falling clock edge in the record")
    references = np.array([clock_edges[np.argmin(np.abs(clock_edges - edge))] for edge in edges])
    if np.any(np.abs(references - np.asarray(edges)) > 1e-9):
        raise measure.MeasureError("a ramp's sampling edge has no clock edge beside it")
    crossings = np.array([sampling_post.zero_crossing(time, vin, edge) for edge in edges])
    slopes = np.array([sampling_post.slope_at(time, vin, instant) for instant in crossings])
    if np.min(np.abs(slopes)) < 0.5 * RAMP_SLOPE:
        raise measure.MeasureError("the input does not ramp through zero at a sampling edge")
    return -sampling_post.sampling_delays(references, crossings, slopes, held)


def mdac_tau(residues, parameters):
    ramps = sample_indices("ramp")
    held = [held_input(residue, parameters["front_gain"], parameters["front_cubic"],
                       parameters["front_offset_0"]) for residue in residues["front"][ramps]]
    time, data = residues["time"], residues["data"]
    return sampling_lag(time, data["inp"] - data["inn"], data["ph1e"], residues["edges"][ramps], held)


def flash_tau(path):
    time, data = measure.read_columns(path, FLASH_COLUMNS)
    count = len(RAMPS) + len(FLASH_CALIBRATION)
    edges = measure.falling_edges(time, data["ph1e"])
    edges = edges[edges > sampling_edge(0) - PERIOD / 2][:count]
    ends = measure.falling_edges(time, data["ph2e"])
    if len(edges) < count or len(ends) == 0 or ends[-1] < edges[-1]:
        raise measure.MeasureError(f"only {len(edges)} of the flash's ramps and levels in the record")

    # each plate pair holds its sample to the end of the amplify phase, as the MDAC does
    reads = np.array([ends[np.searchsorted(ends, edge)] for edge in edges]) - READ_AHEAD
    vin = data["inp"] - data["inn"]
    levels = np.interp(edges[len(RAMPS):], time, vin)
    if np.any(np.abs(levels - np.array(FLASH_CALIBRATION)) > 5e-3):
        raise measure.MeasureError("a calibration level of the flash lies more than 5 mV from its value")
    lags = []
    for k in range(1, 7):
        readings = np.interp(reads, time, data[f"tn{k}"] - data[f"tp{k}"])
        gain, offset = sampling_post.calibration(levels, readings[len(RAMPS):])
        held = (readings[:len(RAMPS)] - offset) / gain
        lags.append(sampling_lag(time, vin, data["ph1e"], edges[:len(RAMPS)], held))
    print("flash sampling lags: " + " ".join(f"{lag * 1e12:.1f}" for lag in lags) + " ps")
    return float(np.mean(lags))


def trip_parameters(log, kinds):
    result = {}
    for kind in kinds:
        for index, name in enumerate(TRIP_NAMES[kind]):
            low, high = bracket(log, kind, index)
            if not low < high:
                raise measure.MeasureError(f"the {kind} bracket {index} is empty")
            if high - low > TRIP_RESOLUTION + 1e-9:
                raise measure.MeasureError(f"the {kind} bracket {index} is wider than {TRIP_RESOLUTION * 1e3:g} mV")
            result[name] = (low + high) / 2
    return result


def bracket(log, kind, index):
    # the final bracket, which must not touch an end of the range that the search began with
    found = {}
    for word in ("bracket", "range"):
        lines = re.findall(rf"^{kind}_{word} {index} (\S+) (\S+)\s*$", log, re.MULTILINE)
        if len(lines) != 1:
            raise measure.MeasureError(f"the run printed the {kind} {word} {index} {len(lines)} times")
        try:
            found[word] = [float(value) for value in lines[0]]
        except ValueError as error:
            raise measure.MeasureError(f"the {kind} {word} {index} is not a number") from error
    (low, high), (start, end) = found["bracket"], found["range"]
    if not all(math.isfinite(value) for value in (low, high, start, end)):
        raise measure.MeasureError(f"the {kind} bracket {index} is not finite")
    if abs(low - start) < 1e-9 or abs(high - end) < 1e-9:
        raise measure.MeasureError(f"the {kind} comparator {index} trips outside its search range")
    return low, high


def printed_number(log, name):
    return single_number(log, rf"^{name} (\S+)\s*$", name, "printed")


def single_number(log, pattern, name, verb, flags=0):
    found = re.findall(pattern, log, re.MULTILINE | flags)
    if len(found) != 1:
        raise measure.MeasureError(f"the run {verb} {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError as error:
        raise measure.MeasureError(f"the run {verb} {name} as {found[0]}") from error
    if not math.isfinite(value):
        raise measure.MeasureError(f"the run {verb} {name} as {found[0]}")
    return value


def netlist_text(path):
    try:
        return open(path).read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error


def subcircuits(text):
    # each subcircuit's ports and element lines, with continuation lines joined
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            current = {"ports": [w.lower() for w in words[2:] if "=" not in w], "elements": []}
            found[words[1].lower()] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(words)
    return found


def si_value(word):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", word.strip().lower())
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    try:
        return float(match.group(1)) * scale[match.group(2)]
    except (AttributeError, ValueError) as error:
        raise measure.MeasureError(f"{word} is not a capacitance") from error


def node_elements(text, top, node, prefix):
    """What hangs on a node of a subcircuit, through the levels below it: MIM units as
    (w, l, other node), capacitors as (other node, farads), and transistor terminals as
    (device path for ngspice, terminal), each terminal a gate, drain or source."""
    circuits = subcircuits(text)
    if top not in circuits:
        raise measure.MeasureError(f"the netlist holds no {top}")
    found = {"units": [], "capacitors": [], "terminals": []}

    def walk(name, node, path, depth):
        for words in circuits[name]["elements"]:
            positional = []
            for word in words:
                if "=" in word:
                    break
                positional.append(word.lower())
            kind = positional[0][0]
            if kind == "c" and len(positional) >= 4 and node in positional[1:3]:
                other = positional[2] if positional[1] == node else positional[1]
                found["capacitors"].append((other, si_value(positional[3])))
            if kind != "x" or node not in positional[1:-1]:
                continue
            model, pins = positional[-1], positional[1:-1]
            instance = f"{path}.{positional[0]}"
            if model == "sky130_fd_pr__cap_mim_m3_1":
                size = {key.lower(): value for key, value in re.findall(r"\b([wlWL])=([0-9.]+)", " ".join(words))}
                other = pins[1] if pins[0] == node else pins[0]
                found["units"].append((float(size["w"]) if "w" in size else None,
                                       float(size["l"]) if "l" in size else None, other))
            elif re.fullmatch(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?", model):
                if len(pins) != 4:
                    raise measure.MeasureError(f"{instance} has {len(pins)} terminals, not 4")
                for terminal, pin in zip(("drain", "gate", "source"), pins[:3]):
                    if pin == node:
                        found["terminals"].append((f"@m.{instance}.m{model}", terminal))
            elif model in circuits and depth < 8:
                for port, pin in zip(circuits[model]["ports"], pins):
                    if pin == node:
                        walk(model, port, instance, depth + 1)

    walk(top, node.lower(), prefix.lower(), 0)
    return found


def summing_nodes(netlist):
    """What hangs on each summing node of the residue deck's three stages, from the netlist
    that the run simulates and the stage cell's own file."""
    text = netlist_text(netlist) + netlist_text(os.path.join(ROOT, "spice", "stage_cell.spice"))
    nodes = {}
    for name, (circuit, instance, _) in SUMMING_NODES.items():
        for side in ("p", "n"):
            nodes[(name, side)] = node_elements(text, circuit, f"s{side}", instance)
    return nodes


def device_probes(nodes):
    # each transistor's capacitance on a summing node, read in the sampling phase
    lines = ["* generated by scripts/model_parameters.py: device capacitances on the summing nodes"]
    for (name, side), found in nodes.items():
        instant = sampling_edge(0) + SUMMING_NODES[name][2]
        for index, (path, terminal) in enumerate(found["terminals"]):
            vector = f"{path}[{DEVICE_CAPACITANCE[terminal]}]"
            lines += [f".save {vector}", f".meas tran {name}_{side}_{index} find {vector} at={instant:.6g}"]
    return "\n".join(lines) + "\n"


def node_capacitances(log, nodes, unit_count):
    """Sampling units, signal capacitance beside them and parasitic capacitance of each
    summing node. A capacitor to a unit's own bottom plate carries signal as the unit does,
    and every other capacitor and each device's capacitance only adds to the sampled charge
    noise."""
    result = {}
    for (name, side), found in nodes.items():
        # a capacitor may be drawn as parts on one bottom plate
        units = [(w, l) for w, l, _ in found["units"]]
        plates = {other for _, _, other in found["units"]}
        if len(plates) != unit_count[name]:
            raise measure.MeasureError(f"the {name} summing node s{side} has {len(plates)} capacitors, expected "
                                       f"{unit_count[name]}")
        if not any(terminal == "gate" for _, terminal in found["terminals"]):
            raise measure.MeasureError(f"the {name} summing node s{side} reaches no op-amp input")
        fringe = sum(value for other, value in found["capacitors"] if other in plates)
        parasitic = sum(value for other, value in found["capacitors"] if other not in plates)
        for index in range(len(found["terminals"])):
            value = measured_number(log, f"{name}_{side}_{index}")
            if not 0 < value < 1e-12:
                raise measure.MeasureError(f"a device on the {name} summing node shows {value:.3g} F")
            parasitic += value
        result[(name, side)] = (units, fringe, parasitic)
    return result


def measured_number(log, name):
    return single_number(log, rf"^\s*{name}\s*=\s*(\S+)", name, "measured", re.IGNORECASE)


def noise_parameters(log, parameters, capacitances, stage_side, half_side, kelvin):
    area_cap = printed_number(log, "mim_area_cap")
    side_bias = printed_number(log, "mim_side_bias") * 1e6
    mismatch = printed_number(log, "mim_mismatch")
    if not 1e-15 < area_cap < 5e-15 or not 0 <= side_bias < 1 or not 0 < mismatch < 0.1:
        raise measure.MeasureError("the kit's MIM constants lie outside their physical range")

    # An operating point with the bias cell off would leave the front op-amp nearly silent.
    bias = printed_number(log, "front_bias_current")
    if not BIAS_RANGE[0] < abs(bias) < BIAS_RANGE[1]:
        raise measure.MeasureError(f"the front noise runs at a bias current of {bias:.3g} A")

    # A resistor that the simulator left silent would hide its share of the noise.
    poly = printed_number(log, "poly_output_noise")
    expected = math.sqrt(BOLTZMANN * kelvin / POLY_PROBE_CAP)
    if abs(poly / expected - 1) > 0.1:
        raise measure.MeasureError(f"the kit's poly resistor shows {poly:.3g} V rms on 1 pF, not kT/C")

    def capacitance(width, length):
        return area_cap * (width + side_bias) * (length + side_bias)

    # The top-plate switch leaves kT x C_total of charge noise on its summing node, which
    # the signal capacitance refers to the input. The two sides are independent. Stage 1
    # samples on all four units of a side, and a stage cell on both of its own, whose
    # sides stand in for the netlist's parameter.
    sides = {"stage": stage_side, "half": half_side}
    variance = {}
    for (name, _), (units, fringe, parasitic) in capacitances.items():
        units = [(sides[name], sides[name]) if w is None else (w, l) for w, l in units]
        signal = sum(capacitance(w, l) for w, l in units) + fringe
        variance[name] = variance.get(name, 0.0) + BOLTZMANN * kelvin * (signal + parasitic) / signal ** 2

    result = {}
    for name, gain in (("front", 4), ("stage", 2), ("half", 2)):
        output = printed_number(log, f"{name}_output_noise")
        result[f"{name}_noise"] = output / (gain * parameters[f"{name}_gain"])
        if name not in variance:
            raise measure.MeasureError(f"no summing node of the {name} stage was read")
        result[f"{name}_ktc"] = math.sqrt(variance[name])

    # a stage's gain is the ratio of its two units, each drawn on its own
    for name, side in (("stage", stage_side), ("half", half_side)):
        result[f"{name}_cap_sigma"] = math.sqrt(2) * mismatch / (side + side_bias)
    return result


def check_range(parameters):
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} is not a finite number")
        if name.endswith("_tau") and not TAU_RANGE[0] < value < TAU_RANGE[1]:
            raise measure.MeasureError(f"{name} = {value:.6g} s lies outside {TAU_RANGE}")
        if name.endswith(("_noise", "_ktc")) and not NOISE_RANGE[0] < value < NOISE_RANGE[1]:
            raise measure.MeasureError(f"{name} = {value:.6g} V lies outside {NOISE_RANGE}")
        if name.endswith("_cap_sigma") and not SIGMA_RANGE[0] < value < SIGMA_RANGE[1]:
            raise measure.MeasureError(f"{name} = {value:.6g} lies outside {SIGMA_RANGE}")


def corner_kelvin():
    value = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(value) + 273.15
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"SIGNOFF_TEMP is {value!r}, not a temperature") from error


def characterise(run):
    stage_side, half_side = unit_sides()
    for name, text in (("model_timing.spice", timing(stage_side, half_side)),
                       ("model_residue_input.spice", residue_input()),
                       ("model_flash_input.spice", flash_input())):
        with open(run.path(name), "w") as out:
            out.write(text)

    nodes = summing_nodes(run.netlist)
    with open(run.path("model_summing_nodes.spice"), "w") as out:
        out.write(device_probes(nodes))

    log = run.simulate("model_residue")
    capacitances = node_capacitances(log, nodes, SAMPLING_CAPACITORS)
    residues = read_residues(run.path("model_residue.dat"))
    parameters = residue_parameters(residues)
    parameters["mdac_tau"] = mdac_tau(residues, parameters)

    log = run.simulate("model_flash")
    parameters.update(trip_parameters(log, ["flash"]))
    parameters["flash_tau"] = flash_tau(run.path("model_flash.dat"))
    log = run.simulate("model_comparators")
    parameters.update(trip_parameters(log, ["stage", "last"]))

    log = run.simulate("model_front_noise") + run.simulate("model_stage_noise")
    parameters.update(noise_parameters(log, parameters, capacitances, stage_side, half_side, corner_kelvin()))

    check_range(parameters)
    with open(run.path("model_parameters.txt"), "w") as text:
        for name, value in parameters.items():
            text.write(f"{name} {value:.9g}\n")
    return parameters


def measure_model():
    parameters = characterise(command_bench.Run())
    for name, value in parameters.items():
        measure.print_figure(name, value)


if __name__ == "__main__":
    measure.main(measure_model)
