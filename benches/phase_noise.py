"""Oscillator phase noise estimate: ISF by charge kicks on the settled oscillator, device noise by .noise across the cycle."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import isf  # noqa: E402
import pllbench  # noqa: E402
import vco  # noqa: E402
from pllbench import BenchError  # noqa: E402

TARGETS_GHZ = (2.90, 3.02)
LABELS = ("low", "high")
OFFSETS_HZ = (1e5, 1e6, 1e7)
OFFSET_NAMES = ("100k", "1m", "10m")
PARALLEL = 2

# operating point
SEARCH_STEPS = 5
TOLERANCE_GHZ = 0.001

# kicks, each about 0.5% of the tank's peak charge, from the time the operating point's run settled, and never
# before 25 ns
KICK_START_NS = 25
KICKS = 20
SPACING = 4
KICK_SHARE = 0.005

# The ISF's mean of every node comes from a settled run with this DC current into it, because the bias filters
# and varactor bias keep a kick's phase moving for tens of ns, longer than the kicks are apart. 0.2 uA moves the
# tail gate or a varactor bias by a few mV. The run without a current is extended until it settles, and every run
# with a current then stops at the same time, so that the settling they share cancels in the difference.
# Each node takes the current in both directions and the mean comes from the difference of the two runs. One run
# against the unshifted run left about 2.5 kHz of time-step noise, which read as 4 fs/fC on the tank and coil
# nodes, whose DC path is the coil to the supply.
DC_CURRENT = 0.2e-6
DC_NS = 15

BIAS_POINTS = 12
LARGEST = 6

GROUPS = (
    ("core pair", r"^xmcore"),
    ("tail and switch pair", r"^xmtail|^xmswitch"),
    ("tail mirror and bias input", r"^xmdiode|^xrmirror|^bias$"),
    ("varactors and bank", r"^xmvar|^xrtune|^xmslice[pn]_|^xmbank|^xrbias|^xrpull"),
    ("coil resistance", r"^coil"),
    ("fixed PMOS", r"^xmfixed"),
)
OTHER = "other"


@dataclass
class Device:
    """One noise current: the element's card with its nodes as bench vectors, and the two nodes it flows between."""
    name: str
    group: str
    card: str
    nodes: list
    measured: int
    into: str
    out_of: str


@dataclass
class Operating:
    label: str
    target_ghz: float
    band: int
    vctrl: float
    frequency_ghz: float = 0.0
    swing_vppd: float = 0.0
    settled_ns: float = 0.0
    power_mw: float = 0.0
    columns: dict = field(default_factory=dict)


# netlist facts

def cards(text, name):
    """Element cards of one subcircuit, continuation lines joined."""
    lines, inside, ports = [], False, None
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, ports = True, [word.lower() for word in words[2:] if "=" not in word]
        elif inside and words[0].lower().startswith(".ends"):
            break
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif inside:
            lines.append(line.strip())
    if ports is None:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return ports, lines


def group_of(name):
    for group, pattern in GROUPS:
        if re.search(pattern, name):
            return group
    return OTHER


def partner(node, nodes):
    """The other half's node of a differential pair (outp and outn), or the node itself when it is shared."""
    other = re.sub(r"p(?=(_|\d|$))", "n", node, count=1)
    return other if other != node and other in nodes else node


@dataclass
class Oscillator:
    ports: list
    wiring: list
    devices: list
    kicked: list
    mirrored: dict
    coil_ohm: float
    coil_h: float
    saves: list


def oscillator(text):
    """Noise currents, kicked nodes and coil values read from the netlist."""
    ports, lines = cards(text, "vco")
    if ports != list(vco.PORTS):
        raise BenchError(f"vco ports are {' '.join(ports)}, not {' '.join(vco.PORTS)}")
    wiring = ["tank", "0", "outp", "outn", "vctrl", "b0", "b1", "ib_vco"]

    def vector(node):
        return vco.node_vector(node, ports, wiring, "xvco")

    devices, nodes = [], set()
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name.startswith("x") and len(words) > 5 and "fet" in words[5].lower():
            drain, gate, source, bulk = [word.lower() for word in words[1:5]]
            nodes.update((drain, gate, source, bulk))
            if drain != source:
                measured, out_of, into = 0, drain, source
            elif gate != drain:
                measured, out_of, into = 1, gate, drain
            else:
                continue
            devices.append(Device(name, group_of(name), " ".join(words[5:]), [drain, gate, source, bulk], measured, into, out_of))
        elif name.startswith("x") and len(words) > 4 and "res_" in words[4].lower():
            first, second, body = [word.lower() for word in words[1:4]]
            nodes.update((first, second, body))
            devices.append(Device(name, group_of(name), " ".join(words[4:]), [first, second, body], 0, second, first))
    if not devices:
        raise BenchError("the vco holds no noisy device")

    coil_ports, coil_lines = cards(text, "coil")
    resistors = [line.split() for line in coil_lines if line.lower().startswith("r")]
    inductors = [line.split() for line in coil_lines if line.lower().startswith("l")]
    if len(resistors) != 1 or len(inductors) != 1:
        raise BenchError("the coil must be one series resistor and one inductor")
    resistor = resistors[0]
    coil_ohm, coil_h = spice_number(resistor[3]), spice_number(inductors[0][3])
    for instance, tank_node in (("xcoilp", "outp"), ("xcoiln", "outn")):
        mapping = dict(zip(coil_ports, ["tank", tank_node]))
        ends = [mapping.get(node.lower(), f"{instance}.{node.lower()}") for node in resistor[1:3]]
        devices.append(Device(f"coil.{instance}", "coil resistance", resistor[3], ends, 0, ends[1], ends[0]))

    # kicked nodes: each core drain and source, the tail, the bank nodes, the varactor nodes, the tail gate, ib and
    # vctrl. Nodes with slow restoring paths go last, so that their drift does not run into the trains of fast nodes.
    # vctrl is kicked because the varactor bias resistors return their noise current to it. A DC current into a
    # varactor node also moves vctrl through the bench's filter resistor and so every segment, and only the
    # difference of the two nodes' sensitivities is the resistor's own.
    kicked = []
    for prefixes, terminals in ((("xmcore",), (0, 2)), (("xmtail",), (0,)), (("xmbank",), (0, 2)), (("xmvar",), (0,)),
                                (("xmtail",), (1,))):
        kicked += [device.nodes[k] for device in devices if device.name.startswith(prefixes) for k in terminals]
    kicked += ["ib", "vctrl"]
    every = nodes | set(ports)
    mirrored, chosen = {}, []
    for node in dict.fromkeys(kicked):
        other = partner(node, every)
        if other in mirrored or node in mirrored:
            mirrored.setdefault(node, other)
            continue
        chosen.append(node)
        mirrored[node], mirrored[other] = node, node
    coil_nodes = [device.nodes[1] for device in devices if device.name.startswith("coil.")]
    chosen.insert(chosen.index(mirrored[kicked[0]]) + 1, coil_nodes[0])
    mirrored[coil_nodes[0]] = coil_nodes[0]
    mirrored[coil_nodes[1]] = coil_nodes[0]

    # vectors, with the device nodes turned into bench names
    for device in devices:
        if not device.name.startswith("coil."):
            device.nodes = [bench_node(node, ports, wiring) for node in device.nodes]
            device.into = bench_node(device.into, ports, wiring)
            device.out_of = bench_node(device.out_of, ports, wiring)
    kicked = [bench_node(node, ports, wiring) if "." not in node else node for node in chosen]
    mirrored = {(bench_node(key, ports, wiring) if "." not in key else key): (bench_node(value, ports, wiring) if "." not in value else value)
                for key, value in mirrored.items()}
    needed = {node for device in devices for node in device.nodes} | {"ib_cp", "ib_div", "ib_dtc", "ib_buf", "vhold", "pd"}
    saves = sorted({f"v({node})" for node in needed if node != "0"} | {"v(outp)", "v(outn)", "i(vtank)", "i(vibsense)"})
    devices.append(Device("bias", "tail mirror and bias input", "bias", [], 0, "ib_vco", "0"))
    return Oscillator(ports, wiring, devices, kicked, mirrored, coil_ohm, coil_h, saves)


def bench_node(node, ports, wiring):
    vector = vco.node_vector(node, ports, wiring, "xvco")
    return "0" if vector is None else vector[2:-1]


def spice_number(word):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise BenchError(f"{word} is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match[1]) * scale.get(match[2], 1.0)


# transients

def transient(where, name, band, vctrl, saves, first_ns, extensions=0, extra=()):
    """One oscillator run from vco.bench_body with extra bench lines, and an ammeter in the bias input.

    The run stops at first_ns, or later when extensions allows the oscillator bench's settling loop to go on."""
    _, cells = vco.netlist_cells(where)
    body = vco.bench_body(where, cells, band, vctrl, saves, first_ns=first_ns, extensions=extensions).replace("{name}", name)
    instance = "xvco tank 0 outp outn vctrl b0 b1 ib_vco vco"
    if instance not in body:
        raise BenchError("the oscillator bench no longer wires xvco as this bench expects")
    body = body.replace(instance, instance.replace("ib_vco vco", "ib_vco_in vco") + "\nvibsense ib_vco ib_vco_in 0")
    body = body.replace(".options method=trap", "\n".join([*extra, ".options method=trap"]))
    pllbench.run(where, name, pllbench.deck(where, f"phase noise estimate, band {band}, vctrl {vctrl:.4f} V", body))
    return pllbench.waveforms(where.folder / f"{name}.txt")


def last_window(columns):
    """The last vco.WINDOW_NS of a run."""
    time = columns["time"]
    keep = time >= time[-1] - vco.WINDOW_NS * 1e-9
    return {vector: values[keep] for vector, values in columns.items()}


def settled(where, band, vctrl, saves, name=None, extra=(), label=""):
    """Frequency, swing and last window of a run extended as the oscillator bench extends its own, refused unless
    its last two windows agree."""
    name = name or f"pn{label}_b{band}_{round(vctrl * 1e5):06d}"
    columns = transient(where, name, band, vctrl, saves, vco.FIRST_STOP_NS, vco.MAX_EXTENSIONS, extra)
    differential = columns["v(outp)"] - columns["v(outn)"]
    frequency = vco.settled_frequency(columns["time"], differential)
    window = last_window(columns)
    swing = vco.settled_swing(window["time"], window["v(outp)"] - window["v(outn)"])
    return frequency, swing, window


def choose(where, osc, target, lows):
    """Band by the band-search rule, then vctrl by regula falsi on settled runs."""
    label, target_ghz = target
    below = [band for band, low in enumerate(lows) if low[0] <= target_ghz]
    band = max(below) if below else 0
    low_v, high_v = vco.control_range(where.vdd)
    points = {low_v: lows[band]}
    if target_ghz > points[low_v][0]:
        points[high_v] = settled(where, band, high_v, osc.saves, label=f"_{label}")
    lower, upper = low_v, high_v if high_v in points else low_v
    for _ in range(SEARCH_STEPS):
        best = min(points, key=lambda v: abs(points[v][0] - target_ghz))
        if abs(points[best][0] - target_ghz) < TOLERANCE_GHZ or lower == upper:
            break
        if target_ghz >= points[upper][0] or target_ghz <= points[lower][0]:
            break
        step = lower + (target_ghz - points[lower][0]) * (upper - lower) / (points[upper][0] - points[lower][0])
        points[step] = settled(where, band, step, osc.saves, label=f"_{label}")
        if points[step][0] < target_ghz:
            lower = step
        else:
            upper = step
    best = min(points, key=lambda v: abs(points[v][0] - target_ghz))
    frequency, swing, columns = points[best]
    if abs(frequency - target_ghz) > 10 * TOLERANCE_GHZ:
        print(f"note: {label} target {target_ghz} GHz is out of band {band}'s reach, {frequency:.4f} GHz used",
              file=sys.stderr)
    operating = Operating(label, target_ghz, band, best, frequency, swing, settled_ns=float(columns["time"][-1] * 1e9),
                          columns=columns)
    operating.power_mw = power_mw(where, columns, frequency)
    return operating


def power_mw(where, columns, frequency_ghz):
    """Supply and coils, and the bias input, over whole periods."""
    time = columns["time"]
    period = 1e-9 / frequency_ghz
    cycles = np.floor((time[-1] - time[0]) / period)
    keep = time >= time[-1] - cycles * period
    current = -np.mean(columns["i(vtank)"][keep]) + np.mean(columns["i(vibsense)"][keep])
    if not current > 0:
        raise BenchError("the oscillator draws no current")
    return 1e3 * where.vdd * current


# kicks

def tank_charge(osc, operating):
    """Peak charge of one tank node's capacitance, from the coil and the measured frequency and swing."""
    omega = 2 * np.pi * operating.frequency_ghz * 1e9
    return operating.swing_vppd / 4 / (omega ** 2 * osc.coil_h)


def kick_plan(osc, operating):
    """Kicks of each node in turn, each train ending at the next one's first kick."""
    period = 1e-9 / operating.frequency_ghz
    charge = KICK_SHARE * tank_charge(osc, operating)
    start, trains = max(KICK_START_NS, np.ceil(operating.settled_ns)) * 1e-9, []
    for node in osc.kicked:
        kicks, end = isf.schedule(start, period, KICKS, SPACING, charge, offset=0.5)
        trains.append((node, kicks))
        start = end
    ends = [kicks[0].time for _, kicks in trains[1:]] + [start + period / 2]
    return [(node, kicks, end) for (node, kicks), end in zip(trains, ends)], start + period


def kick_lines(plan):
    lines = ["* charge kicks, a bench stimulus"]
    for index, (node, kicks, _) in enumerate(plan):
        lines.append(f"ikick{index} 0 {node} pwl({isf.pulse(kicks)})")
    return lines


def sensitivities(where, osc, operating):
    """ISF of each kicked node in rad/C: its shape from a kicked and an unkicked run, its mean from DC runs."""
    plan, stop = kick_plan(osc, operating)
    stop_ns = stop * 1e9 + 1
    saves = ["v(outp)", "v(outn)"]
    base = f"pn_{operating.label}"

    # The tank node's train again at half charge, in a short run of its own, shows that the kicks are linear.
    tank_node, tank_kicks, tank_end = plan[0]
    halved = [(tank_node, [isf.Kick(kick.time, kick.charge / 2) for kick in tank_kicks], tank_end)]
    half_stop_ns = tank_end * 1e9 + 1

    # The unkicked run carries the same sources at zero current, so that its time steps break at the same edges.
    silent = [(node, [isf.Kick(kick.time, 0.0) for kick in kicks], end) for node, kicks, end in plan]
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = [pool.submit(transient, where, f"{base}_reference", operating.band, operating.vctrl, saves, stop_ns,
                            extra=kick_lines(silent)),
                pool.submit(transient, where, f"{base}_kicked", operating.band, operating.vctrl, saves, stop_ns,
                            extra=kick_lines(plan)),
                pool.submit(transient, where, f"{base}_halved", operating.band, operating.vctrl, saves, half_stop_ns,
                            extra=kick_lines(halved))]
        reference, kicked, half = [run.result() for run in runs]
    edges = [isf.crossings(columns["time"], columns["v(outp)"] - columns["v(outn)"]) for columns in (reference, kicked, half)]
    trains = [isf.train(node, kicks, edges[0], edges[1], end) for node, kicks, end in plan]
    period = float(np.median(np.diff(edges[0])))
    common = min(len(edges[2]), len(edges[0]))
    linear = isf.linearity(isf.phase_shifts(edges[0][:common], edges[1][:common], tank_kicks, tank_end, period),
                           isf.phase_shifts(edges[0][:common], edges[2][:common], tank_kicks, tank_end, period))

    saves = ["v(outp)", "v(outn)", "i(vtank)", "i(vibsense)"]
    _, stop_ns = dc_frequency(where, operating, saves, f"{base}_dc", [], DC_NS, vco.MAX_EXTENSIONS)
    injections = [(f"{base}_dc{tag}_{item.node.replace('.', '_')}", [f"idc 0 {item.node} dc {sign * DC_CURRENT:.6g}"])
                  for item in trains for tag, sign in (("", 1), ("_minus", -1))]
    with ThreadPoolExecutor(PARALLEL) as pool:
        shifted = [frequency for frequency, _ in pool.map(lambda job: dc_frequency(where, operating, saves, *job, stop_ns),
                                                          injections)]
    result = {}
    for index, item in enumerate(trains):
        coefficients = isf.fourier(item.phase, item.sensitivity)
        kicked_mean = coefficients[0]
        coefficients[0] = dc_mean(shifted[2 * index], shifted[2 * index + 1], DC_CURRENT)
        result[item.node] = (coefficients, item, kicked_mean)
    return result, linear


def dc_mean(raised_ghz, lowered_ghz, current):
    """ISF's mean in rad/C from the settled frequencies (GHz) with the current into a node and out of it."""
    if not (np.isfinite(raised_ghz) and np.isfinite(lowered_ghz) and raised_ghz > 0 and lowered_ghz > 0 and current > 0):
        raise BenchError("a DC sensitivity needs two positive, finite frequencies and a positive current")
    return 2 * np.pi * (raised_ghz - lowered_ghz) * 1e9 / (2 * current)


def dc_frequency(where, operating, saves, name, extra, first_ns, extensions=0):
    """Settled frequency in GHz, with or without a DC current into a node, and the run's length in ns. Each run
    starts from an operating point that holds the current already, so the bias filters start near their settled
    levels and a shorter run than the operating point's will do."""
    columns = transient(where, name, operating.band, operating.vctrl, saves, first_ns, extensions, extra)
    frequency = vco.settled_frequency(columns["time"], columns["v(outp)"] - columns["v(outn)"])
    return frequency, float(columns["time"][-1] * 1e9)


def node_isf(result, mirrored, node, phases):
    """ISF of any node at the given phases; the other half's nodes are their partners half a period on."""
    if node == "0" or node not in mirrored:
        return np.zeros_like(phases)
    source = mirrored[node]
    coefficients = result[source][0]
    shift = np.pi if source != node else 0.0
    return isf.evaluate(coefficients, phases + shift)


# device noise

def bias_points(operating):
    """Times of the bias points over the last whole period, and their phases after the rising zero crossing."""
    columns = operating.columns
    edges = isf.crossings(columns["time"], columns["v(outp)"] - columns["v(outn)"])
    if len(edges) < 2:
        raise BenchError("no whole period for the bias points")
    start, period = edges[-2], edges[-1] - edges[-2]
    times = start + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    return times, 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS


def sample(columns, node, time):
    if node == "0":
        return 0.0
    key = f"v({node})"
    if key not in columns:
        raise BenchError(f"{key} was not saved")
    return float(np.interp(time, columns["time"], columns[key]))


def noise_deck(where, osc, operating, time, point):
    """Every noise current held at its nodes' voltages at one bias point, each through its own ammeter into a
    summing node, so that .noise gives each element's generators apart."""
    columns = operating.columns
    lines = [".options sparse", "vin in 0 dc 0 ac 1", "rin in 0 1 noisy=0", "rsum sum 0 1 noisy=0", ""]
    for index, device in enumerate(osc.devices):
        tag = f"d{point}n{index}"
        if device.name == "bias":
            ports = ["vdd", "0", "pd", "ib_vco", "ib_cp", "ib_div", "ib_dtc", "ib_buf", "vhold"]
            local = [f"{tag}_{port}" if port != "0" else "0" for port in ports]
            for port, node in zip(ports, local):
                if port == "0":
                    continue
                value = where.vdd if port == "vdd" else sample(columns, port, time)
                held = f"{node}_held" if port == "ib_vco" else node
                lines.append(f"v{node} {held} 0 dc {value:.6g}")
            lines += [f"vm{tag} {tag}_ib_vco_held {tag}_ib_vco 0", f"f{tag} 0 sum vm{tag} 1",
                      f"x{tag} {' '.join(local)} bias", ""]
            continue
        distinct = list(dict.fromkeys(device.nodes))
        local = {node: f"{tag}_{k}" for k, node in enumerate(distinct)}
        terminals = [local[node] for node in device.nodes]
        for node in distinct:
            lines.append(f"v{local[node]} {local[node]} 0 dc {sample(columns, node, time):.6g}")
        terminals[device.measured] = f"{tag}_m"
        lines += [f"vm{tag} {local[device.nodes[device.measured]]} {tag}_m 0", f"f{tag} 0 sum vm{tag} 1"]
        prefix = "r" if device.name.startswith("coil.") else "x"
        lines += [f"{prefix}{tag} {' '.join(terminals)} {device.card}", ""]
    name = f"pn_{operating.label}_noise{point}"
    conductances = [f"print @m.xd{point}n{index}.m{device.card.split()[0]}[gds]"
                    for index, device in enumerate(osc.devices) if "fet" in device.card.split()[0]]
    lines += [".control", "op", *conductances, "noise v(sum) vin dec 1 1e5 1e10 1", "setplot noise1",
              "set filetype=ascii", f"write {name}.raw", ".endc"]
    return name, "\n".join(lines)


GENERATOR = re.compile(r"(?:^|[._])([xr]d(\d+)n(\d+))(?=[._]|$)")


def device_noise(where, name, deck_text, devices, frequency_hz):
    """Thermal density at the carrier, and flicker at each offset and at the carrier, of each device (A^2/Hz).

    At ff_cold the kit's model gives a fully-on switch with almost no drain-source voltage a negative channel
    thermal density, which .noise writes as nan. That generator is replaced by 4kT gds, the channel's thermal
    noise at zero drain-source voltage, and the bench says so."""
    log = pllbench.run(where, name, pllbench.deck(where, f"device noise at a bias point, {name}", deck_text))
    conductance = {match[1]: float(match[2])
                   for match in re.finditer(r"(?m)^@m\.(x\S+?)\.\S+\[gds\]\s*=\s*([-+0-9.eE]+)", log)}
    vectors = pllbench.rawfile(where.folder / f"{name}.raw")
    frequency = vectors.get("frequency")
    if frequency is None or len(frequency) < 6:
        raise BenchError(f"{name}.raw holds no noise sweep")
    names = [key for key in vectors if key.startswith("onoise") and key != "onoise_spectrum"]
    totals = {key for key in names if any(other != key and other.startswith(key) and other[len(key)] in "._" for other in names)}
    thermal = np.zeros(len(devices))
    flicker = np.zeros((len(devices), len(OFFSETS_HZ) + 1))
    found = set()
    for key in names:
        if key in totals:
            continue
        match = GENERATOR.search(key)
        if not match:
            raise BenchError(f"{name}: noise generator {key} belongs to no device")
        index = int(match[3])
        found.add(index)
        density = np.asarray(vectors[key], float) ** 2
        if not np.all(np.isfinite(density)) and key.endswith(".id") and match[1] in conductance:
            density = np.full(len(frequency), 4 * isf.BOLTZMANN * (where.temp + 273.15) * conductance[match[1]])
            print(f"note: {name}: {devices[index].name} has no finite channel thermal noise in the kit's model, "
                  f"4kT gds ({conductance[match[1]]:.3g} S) stands in", file=sys.stderr)
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise BenchError(f"{name}: {key} is not a finite density")
        at_carrier = float(np.exp(np.interp(np.log(frequency_hz), np.log(frequency), np.log(density + 1e-60))))
        if "1overf" in key:
            flicker[index] += [*np.interp(np.log(OFFSETS_HZ), np.log(frequency), density), at_carrier]
        else:
            thermal[index] += at_carrier
    missing = [devices[k].name for k in range(len(devices)) if k not in found]
    if missing:
        raise BenchError(f"{name}: no noise generator found for {', '.join(missing)}")
    total = np.asarray(vectors["onoise_spectrum"], float) ** 2
    if not np.all(np.isfinite(total)):
        raise BenchError(f"{name}: the total noise is not finite")
    return thermal, flicker


def estimate(where, osc, operating, result):
    """L(offset) of each device, thermal and flicker apart, in 1/Hz."""
    times, phases = bias_points(operating)
    frequency_hz = operating.frequency_ghz * 1e9
    decks = [noise_deck(where, osc, operating, time, point) for point, time in enumerate(times)]
    with ThreadPoolExecutor(PARALLEL) as pool:
        noises = list(pool.map(lambda item: device_noise(where, item[0], item[1], osc.devices, frequency_hz), decks))
    thermal = np.array([noise[0] for noise in noises])
    flicker = np.array([noise[1] for noise in noises])

    per_device = []
    for index, device in enumerate(osc.devices):
        effective = node_isf(result, osc.mirrored, device.into, phases) - node_isf(result, osc.mirrored, device.out_of, phases)
        white, coloured = isf.phase_noise(effective, thermal[:, index], flicker[:, index, :-1], flicker[:, index, -1],
                                          OFFSETS_HZ)
        per_device.append((device, white, coloured))
    return per_device


# report

def report(where, osc, operating, per_device, result, linear):
    total_white = sum(white for _, white, _ in per_device)
    total_flicker = sum(coloured for _, _, coloured in per_device)
    total = total_white + total_flicker
    levels = isf.dbc(total)
    fom = isf.figure_of_merit(levels[1], operating.frequency_ghz * 1e9, operating.power_mw * 1e-3)

    groups = {}
    for device, white, coloured in per_device:
        entry = groups.setdefault(device.group, [np.zeros(len(OFFSETS_HZ)), np.zeros(len(OFFSETS_HZ))])
        entry[0] += white
        entry[1] += coloured
    print(f"phase noise estimate at {where.name}, {operating.label} end: {operating.frequency_ghz:.4f} GHz, "
          f"band {operating.band}, vctrl {operating.vctrl:.4f} V, {operating.swing_vppd:.3f} Vppd, {operating.power_mw:.2f} mW")
    print(f"  half-charge kicks on the tank node give half the shift within {100 * linear:.1f}% of the largest")
    print("  ISF of the kicked nodes in fs of shift a fC, mean from a DC run (estimate):")
    scale = 1 / (2 * np.pi * operating.frequency_ghz * 1e9)
    for node, (coefficients, item, kicked_mean) in result.items():
        print(f"    {node:22s} rms {scale * isf.isf_rms(coefficients):9.4f}  mean {scale * coefficients[0]:9.4f} "
              f"(kicks alone {scale * kicked_mean:8.4f})")
    print("  L by group, dBc/Hz (estimate), thermal / flicker at " + ", ".join(OFFSET_NAMES) + ", share at 1 MHz")
    shares = {}
    for group, (white, coloured) in groups.items():
        share = 100 * (white[1] + coloured[1]) / total[1]
        shares[group] = share
        cells = "  ".join(f"{safe_db(w):7.1f} / {safe_db(c):7.1f}" for w, c in zip(white, coloured))
        print(f"    {group:28s} {cells}   {share:5.1f}%")
    largest = sorted(per_device, key=lambda entry: -(entry[1][1] + entry[2][1]))[:LARGEST]
    print("  largest devices at 1 MHz: " + ", ".join(f"{device.name} {100 * (white[1] + coloured[1]) / total[1]:.1f}%"
                                                    for device, white, coloured in largest))
    table = ["group " + " ".join(f"thermal_{name} flicker_{name}" for name in OFFSET_NAMES)]
    for group, (white, coloured) in list(groups.items()) + [("total", (total_white, total_flicker))]:
        table.append(group.replace(" ", "_") + " " + " ".join(f"{w:.6e} {c:.6e}" for w, c in zip(white, coloured)))
    (where.folder / f"pn_{operating.label}_groups.txt").write_text("\n".join(table) + "\n")
    print("  total " + "  ".join(f"{name} {level:.1f}" for name, level in zip(OFFSET_NAMES, levels))
          + f" dBc/Hz, FOM {fom:.1f} dB (estimate)")

    # Leeson's formula from the coil, the swing and f0, against the bench's thermal part
    kelvin = where.temp + 273.15
    reference = isf.leeson(1e6, operating.frequency_ghz * 1e9, osc.coil_ohm, osc.coil_h, operating.swing_vppd / 4, kelvin)
    coil = groups.get("coil resistance")
    coil_db = safe_db(coil[0][1]) if coil else float("nan")
    print(f"  Leeson (noise factor 1) at 1 MHz {isf.dbc(reference):.1f} dBc/Hz, coil resistance thermal {coil_db:.1f}, "
          f"all thermal {safe_db(total_white[1]):.1f} (estimate)")
    if not coil or abs(coil_db - isf.dbc(reference)) > 6:
        raise BenchError("the coil's thermal part is more than 6 dB from Leeson's formula")
    return levels, fom, shares


def safe_db(value):
    return 10 * np.log10(value) if value > 0 else float("-inf")


def body():
    where = pllbench.corner()
    text, cells = vco.netlist_cells(where)
    for cell in ("vco", "coil", "bias"):
        if cell not in cells:
            raise BenchError(f"the netlist has no {cell}")
    osc = oscillator(text)
    print("note: nodes not kicked are taken as quiet (held by bench sources or large capacitors): the bias ladder, "
          "slice and band-bit nodes", file=sys.stderr)

    low_v, _ = vco.control_range(where.vdd)
    with ThreadPoolExecutor(PARALLEL) as pool:
        lows = [run.result() for run in [pool.submit(settled, where, band, low_v, osc.saves) for band in range(vco.BANDS)]]
    print(f"band frequencies at vctrl {low_v} V, GHz: " + " ".join(f"{low[0]:.4f}" for low in lows))
    with ThreadPoolExecutor(PARALLEL) as pool:
        operatings = list(pool.map(lambda target: choose(where, osc, target, lows), zip(LABELS, TARGETS_GHZ)))

    outcomes = []
    for operating in operatings:
        result, linear = sensitivities(where, osc, operating)
        per_device = estimate(where, osc, operating, result)
        outcomes.append(report(where, osc, operating, per_device, result, linear))

    label, fom = isf.worst([outcome[1] for outcome in outcomes], LABELS)
    worse = LABELS.index(label)
    for operating, (levels, fom_each, shares) in zip(operatings, outcomes):
        for name, level in zip(OFFSET_NAMES, levels):
            pllbench.figure(f"l_{name}_{operating.label}_dbc", level)
        pllbench.figure(f"fom_{operating.label}_db", fom_each)
        pllbench.figure(f"f0_{operating.label}_ghz", operating.frequency_ghz)
        pllbench.figure(f"power_{operating.label}_mw", operating.power_mw)
    levels, _, shares = outcomes[worse]
    for name, level in zip(OFFSET_NAMES, levels):
        pllbench.figure(f"l_{name}_dbc", level)
    group = max(shares, key=shares.get)
    print(f"largest share at 1 MHz ({label} end, estimate): {group}")
    pllbench.figure("largest_share_pct", shares[group])
    pllbench.figure("fom_db", fom)
    pllbench.figure("power_mw", operatings[worse].power_mw)
    pllbench.figure("cpu_minutes", pllbench.child_cpu_minutes())


if __name__ == "__main__":
    pllbench.main(body)
