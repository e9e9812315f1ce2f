import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dootick import converter, kit
from dootick.tables import run_ngspice

# ANALYSIS SETTINGS
# .noise needs the default sparse solver: KLU breaks it, so no deck here sets .options klu.
# Below 1 MHz the window weight of a 0.1 ns transition is under 1e-6, so the spectra start there.
FREQUENCY_LOW = 1e6
FREQUENCY_HIGH = 1e12
POINTS_PER_DECADE = 10
# Each switching node is held at mid-supply by a servo that sets its block's input through 1 Gohm and 1 F,
# so the loop acts at DC only and the .noise and .ac runs see the block open.
SERVO_GAIN = 100
LEVEL_TOLERANCE_V = 0.01
# the edge chains that give the slews
EDGE_PS = 60
SOURCE_OHM = 100
EDGE_AT_NS = 0.5
FALL_AT_NS = 3.5
TRAN_END_NS = 6.0
TRAN_STEP_PS = 1
IBIAS_UA = 40.0


class NoiseError(RuntimeError):
    pass


# INTEGRATION

def window_weight(frequency_hz, window_s):
    """|1 - exp(-j 2 pi f T)|^2, the change of a noise voltage over a window T, with its mean of 2 taken
    where the log grid can no longer follow its ripple (f T above 1)."""
    phase = np.pi * np.asarray(frequency_hz, dtype=float) * window_s
    return np.where(phase < np.pi, 4.0 * np.sin(phase) ** 2, 2.0)


def _spectrum(frequency_hz, density):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency_hz.size < 10 or frequency_hz.size != density.size:
        raise NoiseError("a noise spectrum needs ten or more points and one density a frequency")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(density))):
        raise NoiseError("a noise spectrum is not finite")
    if np.any(np.diff(frequency_hz) <= 0) or frequency_hz[0] <= 0 or np.any(density < 0):
        raise NoiseError("noise frequencies must rise from above zero and densities must not be negative")
    return frequency_hz, density


def window_noise(frequency_hz, density_v, window_s):
    """rms change (V) over a window of a noise voltage with one-sided density density_v (V/sqrt(Hz))."""
    frequency_hz, density_v = _spectrum(frequency_hz, density_v)
    if not window_s > 0:
        raise NoiseError("the window must be positive")
    return float(math.sqrt(np.trapezoid(density_v ** 2 * window_weight(frequency_hz, window_s), frequency_hz)))


def own_density(node_v, previous_v, gain):
    """A node's own noise density: its whole density less the previous node's, carried over by gain.

    node_v and previous_v are densities (V/sqrt(Hz)) at one operating point, gain the magnitude of the
    node's response over the previous node's. What the subtraction would leave below zero is taken as zero.
    """
    node_v, previous_v, gain = (np.asarray(values, dtype=float) for values in (node_v, previous_v, gain))
    if not node_v.shape == previous_v.shape == gain.shape:
        raise NoiseError("densities and gain must be given at the same frequencies")
    if not (np.all(np.isfinite(node_v)) and np.all(np.isfinite(previous_v)) and np.all(np.isfinite(gain))):
        raise NoiseError("a density or gain is not finite")
    return np.sqrt(np.clip(node_v ** 2 - (gain * previous_v) ** 2, 0.0, None))


def edge_jitter(frequency_hz, density_v, slew_v_per_s, supply):
    """rms timing jitter (s) of one crossing: the noise gathered over the node's transition, over its slew.

    The transition lasts supply / slew, the time the node would take to cross the whole supply at its
    slew at mid-supply.
    """
    if not slew_v_per_s > 0 or not supply > 0:
        raise NoiseError("slew and supply must be positive")
    return window_noise(frequency_hz, density_v, supply / slew_v_per_s) / slew_v_per_s


def slew_at(time_s, wave, level, after_s, rising):
    """dV/dt (V/s, positive) at the first crossing of level in the given direction after after_s."""
    time_s = np.asarray(time_s, dtype=float)
    wave = np.asarray(wave, dtype=float)
    sign = 1.0 if rising else -1.0
    above = sign * (wave - level) >= 0
    index = np.flatnonzero(~above[:-1] & above[1:] & (time_s[1:] > after_s))
    if not index.size:
        raise NoiseError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after "
                         f"{after_s * 1e9:.2f} ns")
    k = index[0]
    span = slice(max(k - 2, 0), min(k + 4, wave.size))
    slope = np.polyfit(time_s[span], wave[span], 1)[0]
    if not sign * slope > 0:
        raise NoiseError("the crossing has no slope in its own direction")
    return abs(float(slope))


# BLOCKS
# Each block gives the netlist of one copy of the circuit under test with its real load, named by a tag,
# the switching nodes of that copy in signal order, and a driver that gives the edge copy a real input.
# A copy that holds node k leaves out the loads of nodes two or more stages past it, which no longer
# reach node k, because the kit flops' noise makes each .noise run slow.

@dataclass
class Node:
    label: str
    name: str           # node of the copy, with {tag} in it
    inverting: bool     # from the block's input
    rising: bool        # direction of this node for a rising block input


@dataclass
class Block:
    name: str
    sources: list
    copy: callable      # copy(tag, input, held node or None for the whole copy) -> netlist lines
    nodes: list
    driver: callable    # driver(tag, input) -> (netlist lines, output node)
    both_edges: bool = False


def _kit(cell, *pins):
    return " ".join(pins) + f" sky130_fd_sc_hd__{cell}"


def ring_block(bias):
    """One ring stage at IH, loaded by the next stage, its wire and route and a sampler flop."""
    lines = [f"v{name} {name} 0 {value:.6f}" for name, value in bias.items()]

    def copy(tag, node_in, held=None):
        stage = "resn resp vbnl vbpl vcn vcp vdd 0 ring_stage"
        return [
            f"xdut_{tag} {node_in} p_{tag} {stage}",
            f"cw_{tag} p_{tag} 0 1f",
            f"croute_{tag} p_{tag} 0 2f",
            f"xflop_{tag} " + _kit("dfxtp_1", "0", f"p_{tag}", "0", "0", "vdd", "vdd", f"q_{tag}"),
            f"xnext_{tag} p_{tag} n_{tag} {stage}",
            f"cwn_{tag} n_{tag} 0 3f",
            f"xflopn_{tag} " + _kit("dfxtp_1", "0", f"n_{tag}", "0", "0", "vdd", "vdd", f"qn_{tag}"),
            f"xlast_{tag} n_{tag} l_{tag} {stage}",
            f"cwl_{tag} l_{tag} 0 3f",
        ]

    # two stages, so that the stage under test sees the edge copy's input the right way up
    def driver(tag, node_in):
        stage = "resn resp vbnl vbpl vcn vcp vdd 0 ring_stage"
        return [f"xfar_{tag} {node_in} z_{tag} {stage}", f"cwz_{tag} z_{tag} 0 3f",
                f"xdrive_{tag} z_{tag} a_{tag} {stage}", f"cwa_{tag} a_{tag} 0 3f"], f"a_{tag}"

    return Block("ring", lines, copy, [Node("stage", "p_{tag}", True, False)], driver, both_edges=True)


def _tap_load(tag, node):
    return [
        f"xflop_{node} " + _kit("dfxtp_1", "0", node, "0", "0", "vdd", "vdd", f"q_{node}"),
        f"xdly_{node} " + _kit("clkdlybuf4s50_1", node, "0", "0", "vdd", "vdd", f"d_{node}"),
        f"ctap_{node} {node} 0 5f",
    ]


def line_block(vtrim):
    """One delay cell at the trimmed vtrim, its tap loaded as in the line (next cell, code flop, the D
    chain's first buffer and the crossing wire)."""
    def copy(tag, node_in, held=None):
        lines = [f"xdut_{tag} {node_in} t_{tag} vtrim vdd 0 delay_cell"]
        lines += _tap_load(tag, f"t_{tag}")
        lines += [f"xnext_{tag} t_{tag} u_{tag} vtrim vdd 0 delay_cell"]
        lines += _tap_load(tag, f"u_{tag}")
        lines += [f"xlast_{tag} u_{tag} w_{tag} vtrim vdd 0 delay_cell"]
        return lines

    def driver(tag, node_in):
        return [f"xdrive_{tag} {node_in} a_{tag} vtrim vdd 0 delay_cell"] + _tap_load(tag, f"a_{tag}"), f"a_{tag}"

    nodes = [Node("mid", "xdut_{tag}.mid", True, False), Node("out", "t_{tag}", False, True)]
    return Block("cell", [f"vvtrim vtrim 0 {vtrim:.6f}"], copy, nodes, driver)


DELAY_INNER = (("a_27_47#", True), ("a_283_47#", False), ("a_390_47#", True))


def delay_block(vtrim):
    """One D chain of two clkdlybuf4s50, as on a tap, ending at its nand2 of the tap selection."""
    # The second buffer's nodes are held from its own input, since eight stages of gain are more than the
    # operating point can resolve at the input.
    def copy(tag, node_in, held=None):
        if held is not None and held > len(DELAY_INNER):
            first = [f"vlink_{tag} {node_in} da_{tag} 0"]
        else:
            first = [f"xfirst_{tag} " + _kit("clkdlybuf4s50_1", node_in, "0", "0", "vdd", "vdd", f"da_{tag}")]
        return first + [
            f"xsecond_{tag} " + _kit("clkdlybuf4s50_1", f"da_{tag}", "0", "0", "vdd", "vdd", f"dd_{tag}"),
            f"cwd_{tag} dd_{tag} 0 1f",
            f"xgate_{tag} " + _kit("nand2_1", f"dd_{tag}", "vdd", "0", "0", "vdd", "vdd", f"g_{tag}"),
            f"cwg_{tag} g_{tag} 0 1f",
            f"xpick_{tag} " + _kit("nand3_1", f"g_{tag}", "vdd", "vdd", "0", "0", "vdd", "vdd", f"h_{tag}"),
        ]

    def driver(tag, node_in):
        return [f"xdrive_{tag} {node_in} a_{tag} vtrim vdd 0 delay_cell"] + _tap_load(tag, f"a_{tag}")[:1] + [
            f"ctap_a_{tag} a_{tag} 0 5f"], f"a_{tag}"

    nodes = []
    for cell, output in (("first", "da_{tag}"), ("second", "dd_{tag}")):
        nodes += [Node(f"{cell}_{k}", f"x{cell}_{{tag}}.{inner}", inverting, not inverting)
                  for k, (inner, inverting) in enumerate(DELAY_INNER, 1)]
        nodes.append(Node(f"{cell}_out", output, False, True))
    return Block("delay", [f"vvtrim vtrim 0 {vtrim:.6f}"], copy, nodes, driver)


SD_FLOPS = 12


def path_block():
    """The Stop path from the pin: conditioner, the two nand2 of MUX_CAL in normal operation, the
    buffer and the two inverters on sd, with the line's code flops and the window's one-shot on sd."""
    def copy(tag, node_in, held=None):
        lines = [
            f"xcond_{tag} {node_in} c_{tag} vdd 0 conditioner",
            f"cwc_{tag} c_{tag} 0 2f",
            f"xmatch_{tag} " + _kit("inv_1", f"c_{tag}", "0", "0", "vdd", "vdd", f"cm_{tag}"),
            f"xmuxa_{tag} " + _kit("nand2_1", f"c_{tag}", "vdd", "0", "0", "vdd", "vdd", f"n_{tag}"),
            f"cwn_{tag} n_{tag} 0 3f",
            f"xmuxb_{tag} " + _kit("nand2_1", f"n_{tag}", "vdd", "0", "0", "vdd", "vdd", f"m_{tag}"),
            f"cwm_{tag} m_{tag} 0 1f",
            f"xbufa_{tag} " + _kit("inv_2", f"m_{tag}", "0", "0", "vdd", "vdd", f"b_{tag}"),
        ]
        if held is not None and held < 3:
            return lines
        lines += [
            f"xbufb_{tag} " + _kit("inv_2", f"b_{tag}", "0", "0", "vdd", "vdd", f"sd_{tag}"),
            f"xbufc_{tag} " + _kit("inv_2", f"b_{tag}", "0", "0", "vdd", "vdd", f"sd_{tag}"),
            f"cwsd_{tag} sd_{tag} 0 5f",
            f"xshot_{tag} " + _kit("inv_1", f"sd_{tag}", "0", "0", "vdd", "vdd", f"o_{tag}"),
            f"xset_{tag} " + _kit("nand3_1", f"sd_{tag}", "vdd", "vdd", "0", "0", "vdd", "vdd", f"s_{tag}"),
        ]
        lines += [f"xclk{k}_{tag} " + _kit("dfxtp_1", f"sd_{tag}", "0", "0", "0", "vdd", "vdd", f"q{k}_{tag}")
                  for k in range(SD_FLOPS)]
        return lines

    def driver(tag, node_in):
        return [f"rpin_{tag} {node_in} a_{tag} {SOURCE_OHM}"], f"a_{tag}"

    nodes = [Node("cond_mid", "xcond_{tag}.middle", True, False), Node("cond_out", "c_{tag}", False, True),
             Node("mux_a", "n_{tag}", True, False), Node("mux_b", "m_{tag}", False, True),
             Node("buffer", "b_{tag}", True, False), Node("sd", "sd_{tag}", False, True)]
    return Block("path", [], copy, nodes, driver)


# DECKS

def _pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v}" for t, v in points) + ")"


def _vector(node):
    return f"v({node})"


def block_deck(block, include_text, supply):
    """One deck per block: a servo-held copy for every switching node, then the edge copy.

    Returns the deck and, for each node, the files its run writes.
    """
    level = supply / 2
    edge = EDGE_PS / 1000
    lines = [f"Dootick jitter estimate: {block.name}", include_text.rstrip("\n"), "",
             "* SUPPLY, REFERENCE AND BIAS", f"vsupply vdd 0 {supply}", f"vref ref 0 {level:.6f}"]
    lines += block.sources
    probes = []
    for k, node in enumerate(block.nodes):
        tag = f"k{k}"
        name = node.name.format(tag=tag)
        previous = block.nodes[k - 1].name.format(tag=tag) if k else None
        # negative feedback at DC: the input moves against the node's error
        sensed = f"{name} ref" if node.inverting else f"ref {name}"
        lines += ["", f"* {node.label.upper()} HELD AT MID-SUPPLY",
                  f"eservo_{tag} servo_{tag} ref {sensed} {SERVO_GAIN}",
                  f"rservo_{tag} servo_{tag} hold_{tag} 1g",
                  f"cservo_{tag} hold_{tag} 0 1",
                  f"vin_{tag} in_{tag} hold_{tag} dc 0 ac 1"]
        lines += block.copy(tag, f"in_{tag}", k)
        probes.append((node, tag, name, previous))
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    control += [f"echo level {k} $&{_vector(name)}" for k, (_, _, name, _) in enumerate(probes)]
    control.append(f"ac dec {POINTS_PER_DECADE} {FREQUENCY_LOW:g} {FREQUENCY_HIGH:g}")
    ratios = []
    for k, (_, _, name, previous) in enumerate(probes):
        if previous is not None:
            control.append(f"let gain{k} = mag({_vector(name)} / {_vector(previous)})")
            ratios.append(f"gain{k}")
    if ratios:
        control.append("wrdata gain.txt " + " ".join(ratios))
    plot = 0
    for k, (_, tag, name, previous) in enumerate(probes):
        for role, probe in (("node", name), ("previous", previous)):
            if probe is None:
                continue
            plot += 1
            control += [f"noise {_vector(probe)} vin_{tag} dec {POINTS_PER_DECADE} {FREQUENCY_LOW:g} "
                        f"{FREQUENCY_HIGH:g}",
                        f"setplot noise{2 * plot - 1}",
                        f"wrdata noise_{k}_{role}.txt onoise_spectrum"]
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n", probes


def edge_deck(block, include_text, supply):
    """The block's whole copy behind its driver, a rising then a falling input edge."""
    edge = EDGE_PS / 1000
    points = [(0, 0), (EDGE_AT_NS, 0), (EDGE_AT_NS + edge, supply), (FALL_AT_NS, supply),
              (FALL_AT_NS + edge, 0)]
    driver_lines, driven = block.driver("edge", "edge_in")
    nodes = [_vector(node.name.format(tag="edge")) for node in block.nodes]
    lines = [f"Dootick jitter estimate: {block.name} edges", include_text.rstrip("\n"), "",
             "* SUPPLY, BIAS AND EDGE", f"vsupply vdd 0 {supply}", *block.sources,
             f"vedge edge_in 0 {_pwl(points)}", "", "* BLOCK", *driver_lines,
             *block.copy("edge", driven), "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(nodes),
             f"tran {TRAN_STEP_PS}p {TRAN_END_NS}n",
             *[f"let edge{k} = {node}" for k, node in enumerate(nodes)],
             "wrdata edges.txt " + " ".join(f"edge{k}" for k in range(len(nodes))),
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: expected {columns} finite columns")
    return data


def _levels(log, count):
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "level":
            found[int(fields[1])] = float(fields[2])
    if sorted(found) != list(range(count)):
        raise NoiseError(f"the operating point printed levels {sorted(found)} of {count}")
    return [found[k] for k in range(count)]


@dataclass
class NodeJitter:
    label: str
    level_v: float
    slews_v_per_ns: list
    window_mv: float     # rms noise gathered over the transition, own noise only
    jitter_fs: float     # rms over the edges counted


@dataclass
class BlockJitter:
    name: str
    jitter_ns: float
    nodes: list = field(default_factory=list)
    wall_s: float = 0.0


def run_block(block, workdir, include_text, supply):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck, probes = block_deck(block, include_text, supply)
    began = time.monotonic()
    try:
        log = run_ngspice(deck, workdir, f"{block.name}.sp")
        (workdir / f"{block.name}.log").write_text(log)
        edge_log = run_ngspice(edge_deck(block, include_text, supply), workdir, f"{block.name}_edges.sp")
        (workdir / f"{block.name}_edges.log").write_text(edge_log)
    except RuntimeError as error:
        raise NoiseError(str(error)) from None
    level = supply / 2
    levels = _levels(log, len(probes))
    for (node, _, _, _), value in zip(probes, levels):
        if abs(value - level) > LEVEL_TOLERANCE_V:
            raise NoiseError(f"{block.name}: {node.label} held at {value:.4f} V, not mid-supply")

    gains = None
    if len(probes) > 1:
        gains = _read_columns(workdir / "gain.txt", len(probes))
    edges = _read_columns(workdir / "edges.txt", 1 + len(probes))
    time_s = edges[:, 0]
    results, gain_column = [], 1
    for k, (node, _, _, previous) in enumerate(probes):
        spectrum = _read_columns(workdir / f"noise_{k}_node.txt", 2)
        frequency, density = spectrum[:, 0], spectrum[:, 1]
        if previous is not None:
            before = _read_columns(workdir / f"noise_{k}_previous.txt", 2)
            if not np.allclose(before[:, 0], frequency) or not np.allclose(gains[:, 0], frequency):
                raise NoiseError(f"{block.name}: the spectra of {node.label} are on other frequencies")
            density = own_density(density, before[:, 1], gains[:, gain_column])
            gain_column += 1
        directions = [True, False] if block.both_edges else [node.rising]
        jitters, slews = [], []
        for rising in directions:
            after = (EDGE_AT_NS if rising == node.rising else FALL_AT_NS) * 1e-9
            slew = slew_at(time_s, edges[:, 1 + k], level, after, rising)
            slews.append(slew * 1e-9)
            jitters.append(edge_jitter(frequency, density, slew, supply))
        jitter = float(np.sqrt(np.mean(np.square(jitters))))
        window = float(np.mean([window_noise(frequency, density, supply / (slew * 1e9)) for slew in slews]))
        results.append(NodeJitter(node.label, levels[k], slews, window * 1e3, jitter * 1e15))
    total = float(np.sqrt(sum((node.jitter_fs * 1e-6) ** 2 for node in results)))
    wall = time.monotonic() - began
    print(f"# noise {block.name}: ngspice {wall:.0f} s", file=sys.stderr, flush=True)
    return BlockJitter(block.name, total, results, wall)


# RING BIAS

def ring_bias(workdir, include_text, supply):
    """Bias lines and switch gates of the ring at IH, from the operating point with res held high."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    nodes = " ".join(f"p{k}" for k in range(14, -1, -1))
    names = ("vbnl", "vbpl", "vcn", "vcp", "resn", "resp")
    deck = "\n".join([
        "Dootick ring bias at IH",
        include_text.rstrip("\n"),
        f"vsupply vdd 0 {supply}",
        f"ibias_source 0 ibias {IBIAS_UA}u",
        "rbias ibias 0 5meg",
        f"vres res 0 {supply}",
        f"xring res ibias {nodes} vdd 0 ring",
        ".control",
        "set num_threads=1",
        "op",
        *[f"echo bias {name} $&v(xring.{name})" for name in names],
        ".endc",
        ".end",
    ]) + "\n"
    try:
        log = run_ngspice(deck, workdir, "ring_bias.sp")
    except RuntimeError as error:
        raise NoiseError(str(error)) from None
    (workdir / "ring_bias.log").write_text(log)
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "bias" and fields[1] in names:
            found[fields[1]] = float(fields[2])
    if sorted(found) != sorted(names):
        raise NoiseError(f"the ring bias run printed {sorted(found)}")
    if not (found["resn"] > 0.9 * supply and found["resp"] < 0.1 * supply):
        raise NoiseError(f"the ring's switches are not on at IH: resn {found['resn']:.3f} V, "
                         f"resp {found['resp']:.3f} V")
    return found


# ESTIMATES

@dataclass
class Estimate:
    ring: BlockJitter     # per transition at IH
    cell: BlockJitter     # per line cell, rising tap
    delay: BlockJitter    # per D chain
    path: BlockJitter     # per Start or Stop path

    def terms(self):
        """The model's jitter entries, ns rms."""
        return {"jitter_ring_ns": self.ring.jitter_ns, "jitter_cell_ns": self.cell.jitter_ns,
                "jitter_delay_ns": self.delay.jitter_ns, "jitter_path_ns": self.path.jitter_ns}


def estimate(workdir, include_text, supply, vtrim, workers=2):
    """Jitter of the ring stage at IH and of the line cell, D chain and Stop path, from .noise at the
    bench's corner. Runs up to `workers` ngspice processes at once."""
    workdir = Path(workdir)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        bias = pool.submit(ring_bias, workdir / "ring_bias", include_text, supply)
        cell = pool.submit(run_block, line_block(vtrim), workdir / "cell", include_text, supply)
        delay = pool.submit(run_block, delay_block(vtrim), workdir / "delay", include_text, supply)
        path = pool.submit(run_block, path_block(), workdir / "path", include_text, supply)
        ring = pool.submit(run_block, ring_block(bias.result()), workdir / "ring", include_text, supply)
        result = Estimate(ring.result(), cell.result(), delay.result(), path.result())
    write_nodes(result, workdir / "noise_nodes.txt")
    return result


def write_nodes(result, path):
    lines = ["block node level_v slews_v_per_ns window_mv jitter_fs"]
    for block in (result.ring, result.cell, result.delay, result.path):
        for node in block.nodes:
            slews = ",".join(f"{slew:.3f}" for slew in node.slews_v_per_ns)
            lines.append(f"{block.name} {node.label} {node.level_v:.4f} {slews} {node.window_mv:.4f} "
                         f"{node.jitter_fs:.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


def sample_jitter(result, parameters, taps=4):
    """Input-referred jitter per sample (ps rms): the ring's over the table's middle advance, and that of
    the line, D chains and paths for a Stop near tap `taps`."""
    advances = np.asarray(parameters.transfer_advance, dtype=float)
    intervals = np.asarray(parameters.transfer_ns, dtype=float)
    slope = float(np.polyfit(intervals, advances, 1)[0])
    middle = float(np.median(advances))
    per_transition = result.ring.jitter_ns * 30 * parameters.f_high_ghz
    ring_ps = per_transition * math.sqrt(middle) / slope * 1e3
    line_ps = math.sqrt(2 * result.path.jitter_ns ** 2 + taps * result.cell.jitter_ns ** 2
                        + 2 * result.delay.jitter_ns ** 2) * 1e3
    return ring_ps, line_ps


def report(result, parameters=None):
    print(f"noise_ring_jitter_fs = {result.ring.jitter_ns * 1e6:.2f}")
    print(f"noise_cell_jitter_fs = {result.cell.jitter_ns * 1e6:.2f}")
    print(f"noise_delay_jitter_fs = {result.delay.jitter_ns * 1e6:.2f}")
    print(f"noise_path_jitter_fs = {result.path.jitter_ns * 1e6:.2f}")
    for block in (result.ring, result.cell, result.delay, result.path):
        for node in block.nodes:
            print(f"# noise {block.name} {node.label}: {node.jitter_fs:.2f} fs, slew "
                  f"{'/'.join(f'{slew:.2f}' for slew in node.slews_v_per_ns)} V/ns, "
                  f"{node.window_mv:.3f} mV over the transition", file=sys.stderr)
    if parameters is not None:
        ring_ps, line_ps = sample_jitter(result, parameters)
        print(f"ring_jitter_ps = {ring_ps:.4f}")
        print(f"line_jitter_ps = {line_ps:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter estimates from .noise at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vtrim", type=float, help="line trim in volts; trims the line when left out")
    args = parser.parse_args(argv)
    process = os.environ.get("SIGNOFF_PROCESS", args.corner)
    supply = float(os.environ.get("SIGNOFF_VDD", kit.CORNERS.get(process, kit.CORNERS["tt"])[1]))
    workdir = Path(args.workdir or Path("build") / "noise" / args.corner)
    workdir.mkdir(parents=True, exist_ok=True)
    include_text = converter.includes(process)
    try:
        if args.vtrim is None:
            from dootick import static
            vtrim = static.trimmed(workdir, include_text, supply)
        else:
            vtrim = args.vtrim
        report(estimate(workdir, include_text, supply, vtrim))
    except NoiseError as error:
        print(f"noise failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
