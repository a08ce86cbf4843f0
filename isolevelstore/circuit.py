"""Whole-circuit runs: the analog top on transistors, the sequencer in Icarus."""

import os
import shutil
import subprocess
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .waveform import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "build" / "rtl" / "sequencer.vvp"
BUFFER = ROOT / "spice" / "buffer.spice"
CHANNEL = ROOT / "spice" / "channel.spice"
TOP = ROOT / "spice" / "isolevelstore.spice"
SEQUENCER16 = ROOT / "build" / "rtl" / "sequencer16.vvp"
TOP16 = ROOT / "spice" / "isolevelstore16.spice"
MUX16 = ROOT / "spice" / "mux16.spice"

CLOCK_START_US = 0.5
CLOCK_PERIOD_US = 1.0
RESET_RELEASE_US = 0.2
# The digital bench clock is held low until this time, after reset and before its first edge
CLOCK_ENABLE_US = 0.3
# Delay of the gate that holds the digital bench clock low, as the sequencer sees its edges
CLOCK_GATE_DELAY_S = 1e-12
SLOT_US = 50
FRAME_US = 200
LINE_LOAD = "20p"
WHOLE_CIRCUIT_ABSTOL = 1e-12
WHOLE_CIRCUIT_ITL1 = 1000
TRIM_PINS = [f"trim{bit}" for bit in range(6, -1, -1)]
# Name of the sequencer's Icarus image in each run folder
IMAGE = "sequencer.vvp"
# d_cosim only warns when its port counts differ from the module's, so that warning fails a run
ERROR_MARKERS = ("Error", "ERROR", "aborted", "Timestep too small", "singular matrix", "mismatched")


def bus(name, width):
    """Bit names of a bus, most significant first, as d_cosim orders them."""
    return [f"{name}{bit}" for bit in range(width - 1, -1, -1)]


def address_bits(cells):
    return (cells - 1).bit_length()


def analog_controls(cells):
    """Sequencer outputs that drive the analog top."""
    return [*bus("sel", cells), "ramp_reset", *bus("inc", cells), *bus("dec", cells), *line_controls(cells)]


def static_inputs(cells):
    """Sequencer inputs that the bench drives from PWL sources."""
    bits = address_bits(cells)
    return ["rst_n", "refresh_en", "wr_en", *bus("wr_addr", bits), *bus("wr_code", 5), *bus("rd_addr", bits),
            *bus("line_en", cells)]


def sequencer_inputs(cells):
    return ["clk", "rst_n", "cmp", *static_inputs(cells)[1:]]


def clock_edges(stop_s):
    """Rising and falling edges of the digital bench clock up to stop_s, as the sequencer sees them."""
    period = CLOCK_PERIOD_US * 1e-6
    rises = np.arange(CLOCK_START_US * 1e-6, stop_s, period) + CLOCK_GATE_DELAY_S
    falls = rises + period / 2
    return rises[rises <= stop_s], falls[falls <= stop_s]


def line_controls(cells):
    """Sequencer outputs for the line switches, the pins' clamps and the soft paths."""
    return [*bus("line_on", cells), *bus("line_clamp", cells), *bus("line_soft", cells)]


def sequencer_outputs(cells):
    return [*analog_controls(cells), *bus("rd_code", 5), "wr_done", "wr_error",
            "wr_busy", "wr_refused", "frame"]


@dataclass(frozen=True)
class Bank:
    """Cell count of the analog top, with its netlists and sequencer build."""

    cells: int
    top: str
    includes: tuple
    sequencer: Path
    saves_all: bool
    options: str


# The sixteen-cell bank allows 50 Newton iterations a time point (itl4) before a
# step is cut.
BANKS = {
    4: Bank(4, "isolevelstore", (BUFFER, CHANNEL, TOP), SEQUENCER, saves_all=True, options=""),
    16: Bank(16, "isolevelstore16", (BUFFER, CHANNEL, MUX16, TOP16), SEQUENCER16, saves_all=False, options="itl4=50"),
}


def bank(cells):
    if cells not in BANKS:
        raise SimulationError(f"no analog top has {cells} cells")
    return BANKS[cells]


class SimulationError(Exception):
    """An ngspice run that failed or gave no usable output."""


@dataclass
class Stimulus:
    """What the bench drives into the sequencer, as logic levels over time in us."""

    stop_us: float
    trim: int
    refresh_en: int = 1
    line_en: int = 1
    reltol: float = 1e-3
    method: str = "trap"
    stores: list = field(default_factory=lambda: [0.8] * 4)
    events: dict = field(default_factory=dict)
    cells: int = 4
    # Supply moves as (time in us, volts) breakpoints, both supplies alike; none keeps the
    # corner's vdd, and a point at 0 us sets the start
    supply: list = field(default_factory=list)
    # ngspice's chgtol, for a check of the comparator edges; None keeps its default
    chgtol: float | None = None

    def set(self, at_us, name, level):
        self.events.setdefault(name, []).append((at_us, level))

    def set_bus(self, at_us, name, width, value):
        for bit in range(width):
            self.set(at_us, f"{name}{bit}", (value >> bit) & 1)

    def levels(self, name):
        """Breakpoints of one static input, starting from its idle level."""
        if name == "rst_n":
            # A falling edge is needed: Icarus sees no reset in an input that starts low
            return [(0.0, 1), (RESET_RELEASE_US / 2, 0), (RESET_RELEASE_US, 1)]
        if name == "refresh_en":
            return [(0.0, self.refresh_en)]
        if name.startswith("line_en"):
            return [(0.0, self.line_en)] + sorted(self.events.get(name, []))
        return [(0.0, 0)] + sorted(self.events.get(name, []))


def pwl(points, vdd, edge_ns=2.0):
    """PWL source text for logic levels, with finite edges."""
    _, level = points[0]
    text = [f"0 {vdd * level:g}"]
    for at_us, new_level in points[1:]:
        if new_level == level:
            continue
        text.append(f"{at_us * 1e3:.3f}n {vdd * level:g}")
        text.append(f"{at_us * 1e3 + edge_ns:.3f}n {vdd * new_level:g}")
        level = new_level
    return "PWL(" + " ".join(text) + ")"


def supply_source(points, vdd, scale=1):
    """DC or PWL text of a supply that moves through points (us, V), times scale.

    The supply starts at vdd, or at the first point's volts where that point lies at 0 us.
    """
    if not points or scale == 0:
        return f"{vdd * scale:g}"
    start = vdd
    if points[0][0] == 0:
        (_, start), *points = points
    text = [f"0 {start * scale:g}"] + [f"{at_us * 1e3:.3f}n {volts * scale:g}" for at_us, volts in points]
    return "PWL(" + " ".join(text) + ")"


def deck(header, netlist, vdd, stimulus, columns):
    """Deck of the whole circuit for one run."""
    top = bank(stimulus.cells)
    cells = range(top.cells)
    if len(stimulus.stores) != top.cells:
        raise SimulationError(f"{len(stimulus.stores)} store voltages for {top.cells} cells")
    pins = [f"{name}{cell}" for name in ("out", "line_on", "line_clamp", "line_soft", "inc", "dec", "sel")
            for cell in cells]
    lines = [
        "IsoLevelStore whole circuit",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{path}"' for path in top.includes),
        "",
        "* supplies and reference",
        f"Vdd vdd 0 {supply_source(stimulus.supply, vdd)}",
        f"Vlogic vlogic 0 {supply_source(stimulus.supply, vdd)}",
        "Iref vdd iref 100n",
        "",
        "* memory and the radio's bias lines",
        f"Xtop vdd 0 iref {' '.join(pins)} ramp_reset {' '.join(TRIM_PINS)} comparator {top.top}",
    ]
    lines += [f"Cline{cell} out{cell} 0 {LINE_LOAD}" for cell in cells]
    lines += ["", "* static trim pins, on the logic supply"]
    lines += [f"V{pin} {pin} 0 {supply_source(stimulus.supply, vdd, (stimulus.trim >> bit) & 1)}"
              for bit, pin in zip(range(len(TRIM_PINS) - 1, -1, -1), TRIM_PINS)]

    # The bench clock reaches only the sequencer, so it is a digital oscillator into
    # d_cosim and never an analog node: the 200 ps edges of an analog clock took 67 of
    # the 72 time points a microsecond, as the step grew again after each corner. The
    # oscillator's first rising edge falls half a period in, at CLOCK_START_US. An AND
    # with an enable that rises after reset holds it low until then, because the
    # oscillator's level at time zero reaches the sequencer as unknown, and the clock
    # gates then lost the first edge. d_cosim cannot take back a time step, so an
    # analog breakpoint is kept at every rising edge, where the sequencer's outputs
    # change: the step after an edge then starts from the edge, and Icarus is never
    # asked to go back in time. A repeated PWL sets them (a PULSE with no flat top
    # dropped them), with 1 us between breakpoints, so the step regrows in a few points.
    if abs(CLOCK_START_US - CLOCK_PERIOD_US / 2) > 1e-9:
        raise SimulationError("the digital bench clock's first edge must fall half a period in")
    start = CLOCK_START_US
    lines += [
        "",
        "* digital bench clock, held low until clock_en rises",
        "Vclock_control clock_control 0 0.5",
        "Aclock clock_control d_clock_free bench_clock",
        f".model bench_clock d_osc(cntl_array=[0 1] freq_array=[{1e6 / CLOCK_PERIOD_US:g} {1e6 / CLOCK_PERIOD_US:g}] "
        "duty_cycle=0.5 init_phase=0)",
        f"Vclock_en clock_en 0 {pwl([(0.0, 0), (CLOCK_ENABLE_US, 1)], vdd)}",
        "Aclock_en [clock_en] [d_clock_en] to_logic",
        "Aclock_gate [d_clock_free d_clock_en] d_clk clock_gate",
        f".model clock_gate d_and(rise_delay={CLOCK_GATE_DELAY_S:g} fall_delay={CLOCK_GATE_DELAY_S:g})",
        "* an analog breakpoint at every rising clock edge",
        f"Vclock_mark clock_mark 0 PWL(0 0 {start:g}u 0 {start + CLOCK_PERIOD_US:g}u 1 r={start:g}u)",
        "Rclock_mark clock_mark 0 1meg",
        "",
    ]
    lines += [
        "* comparator output through a kit buffer",
        "Xcompare comparator 0 0 vlogic vlogic cmp sky130_fd_sc_hd__buf_1",
        "",
        "* sequencer inputs",
    ]
    inputs = sequencer_inputs(top.cells)
    outputs = sequencer_outputs(top.cells)
    controls = analog_controls(top.cells)
    lines += [f"V{name} {name} 0 {pwl(stimulus.levels(name), vdd)}" for name in static_inputs(top.cells)]

    digital_inputs = " ".join(f"d_{name}" for name in inputs)
    digital_outputs = " ".join(f"d_{name}" for name in outputs)
    bridged = [name for name in inputs if name != "clk"]
    analog_inputs = " ".join(bridged)
    logic_nodes = " ".join(f"logic_{name}" for name in controls)

    monitored = [name for name in outputs if name not in controls]
    monitors = " ".join(monitored)
    monitor_digital = " ".join(f"d_{name}" for name in monitored)
    control_digital = " ".join(f"d_{name}" for name in controls)
    bridged_digital = " ".join(f"d_{name}" for name in bridged)
    # Name the image relative to the run folder. ngspice lowercases the model line,
    # quoted arguments included, so an image under a path with capitals was not found,
    # and d_cosim then only warned that the module has no ports.
    lines += [
        "",
        "* sequencer in Icarus, with explicit bridge delays",
        f'.model sequencer d_cosim simulation="ivlng" sim_args=["{IMAGE}"]',
        f".model to_logic adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=100p fall_delay=100p)",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        "input_load=1e-15 t_rise=200p t_fall=200p)",
        f"Ainputs [{analog_inputs}] [{bridged_digital}] to_logic",
        f"Asequencer [{digital_inputs}] [{digital_outputs}] sequencer",
        f"Acontrols [{control_digital}] [{logic_nodes}] to_analog",
        f"Amonitors [{monitor_digital}] [{monitors}] to_analog",
        "",
        "* kit buffers between the bridges and the analog pins",
    ]
    lines += [f"Xdrive_{name} logic_{name} 0 0 vlogic vlogic {name} sky130_fd_sc_hd__buf_1"
              for name in controls]

    # Set only the stores: the operating point then finds every buffer output
    # at its own value, where a second initial condition on the outputs made
    # them settle for 20 us into the first slot.
    lines += ["", "* cell start voltages"]
    for cell, volts in enumerate(stimulus.stores):
        lines.append(f".ic v(xtop.store{cell})={volts:.6f}")

    # Start the ramp at 0 V. The sequencer's outputs are unknown at the
    # operating point, and a ramp that starts at vdd leaves its charging
    # source in triode, whose channel charge then shifts the first ramp by
    # about 30 mV.
    lines.append(".ic v(xtop.ramp)=0")

    vectors = {
        "cmp": "v(cmp)", "ramp": "v(xtop.ramp)", "supply": "-i(vdd)", "cell": "v(xtop.cell)",
        **{f"store{cell}": f"v(xtop.store{cell})" for cell in cells},
        **{f"inner{cell}": f"v(xtop.inner{cell})" for cell in cells},
    }
    if top.cells > 4:
        vectors.update({f"group{group}": f"v(xtop.xmux.group{group})" for group in range(top.cells // 4)})
    # The bench clock has no analog node, and run() gives its edges
    if "clk" in columns:
        raise SimulationError("the bench clock is digital, so clk is no waveform column")
    lets = []
    names = []
    for name in columns:
        expression = vectors.get(name, f"v({name})")
        lets.append(f"let {name}_ = {expression}")
        names.append(f"{name}_")

    # Save only the columns of a large bank, because ngspice otherwise keeps
    # every node in memory. The sixteen-cell bank has about 10,000 equations
    # and 80 time points a microsecond, so five frames would need over 20 GB.
    if not top.saves_all:
        saved = " ".join(vectors.get(name, f"v({name})").lstrip("-") for name in columns)
        lines += ["", "* columns of the waveform", f".save {saved}"]
    lines += [
        "",
        "* KLU and a 200 ns step limit cut the run time by a quarter against the defaults",
        "* abstol 1e-12: the configuration's 1e-15 A serves the droop benches, and here it held the",
        "* femtoamp branches of the trim sources against the milliamps of a clock edge, so that runs",
        "* stopped with a time step too small and every time point took twice the Newton iterations.",
        "* itl1 1000: with the default 100, the last gmin step to 1e-15 S failed on some operating",
        "* points at fs, whose comparator n tail and line switch stack nodes are held only by leakage,",
        "* and the transient operating point that followed left the stores and the comparator wrong.",
        f".options klu reltol={stimulus.reltol:g} method={stimulus.method} abstol={WHOLE_CIRCUIT_ABSTOL:g}"
        f" itl1={WHOLE_CIRCUIT_ITL1}"
        + (f" {top.options}" if top.options else "")
        + (f" chgtol={stimulus.chgtol:g}" if stimulus.chgtol is not None else ""),
        ".control",
        "* one thread, and the circuit rebuilt under that setting: the thread pool took a",
        "* placement frame at tt from 39 to 54 s of CPU, for 30 s of wall time on an idle machine",
        "set num_threads=1",
        "reset",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10n {stimulus.stop_us:g}u 0 200n",
        *lets,
        "wrdata waveform.txt " + " ".join(names),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def signoff_environment():
    """Corner, folder and netlists that signoff hands to a command bench."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        }
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None


def run(environment, name, stimulus, columns, minutes=100):
    """Run one whole-circuit simulation and read its waveform."""
    sequencer = bank(stimulus.cells).sequencer
    if not sequencer.is_file():
        raise SimulationError(f"{sequencer} is missing: build it with make")

    folder = environment["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(environment["header"], environment["netlist"], environment["vdd"], stimulus, columns)
    (folder / "run.sp").write_text(text)
    shutil.copyfile(sequencer, folder / IMAGE)
    waveform = folder / "waveform.txt"
    if waveform.exists():
        waveform.unlink()

    print(f"{name}: {stimulus.stop_us:g} us at {environment['corner']}", flush=True)
    started = clock.time()
    simulate(folder, name, minutes)
    try:
        table = read_table(waveform)
    except MeasurementError as error:
        raise SimulationError(f"{name}: {error}") from None
    table = {key.removesuffix("_"): values for key, values in table.items()}
    table["clock_rises"], table["clock_falls"] = clock_edges(table["time"][-1])
    print(f"{name}: done in {clock.time() - started:.0f} s", flush=True)
    return table


def simulate(folder, name, minutes):
    """Run ngspice on folder/run.sp, keep its log, and return the log's text."""
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    for line in log.splitlines():
        if any(marker in line for marker in ERROR_MARKERS):
            raise SimulationError(f"{name}: ngspice reported: {line.strip()}")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    return log


def fail(message):
    """Report a bench that cannot measure and stop with an error."""
    print(f"error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)
