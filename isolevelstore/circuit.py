"""Whole-circuit runs: the analog top on transistors, the sequencer in Icarus."""

import os
import subprocess
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

from .waveform import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "build" / "rtl" / "sequencer.vvp"
TOP = ROOT / "spice" / "isolevelstore.spice"
SEQUENCER16 = ROOT / "build" / "rtl" / "sequencer16.vvp"
TOP16 = ROOT / "spice" / "isolevelstore16.spice"
MUX16 = ROOT / "spice" / "mux16.spice"

CLOCK_START_US = 0.5
RESET_RELEASE_US = 0.2
SLOT_US = 50
FRAME_US = 200
LINE_LOAD = "20p"
TRIM_PINS = [f"trim{bit}" for bit in range(6, -1, -1)]
# d_cosim only warns when its port counts differ from the module's, so that warning fails a run
ERROR_MARKERS = ("Error", "ERROR", "aborted", "Timestep too small", "singular matrix", "mismatched")


def bus(name, width):
    """Bit names of a bus, most significant first, as d_cosim orders them."""
    return [f"{name}{bit}" for bit in range(width - 1, -1, -1)]


def address_bits(cells):
    return (cells - 1).bit_length()


def analog_controls(cells):
    """Sequencer outputs that drive the analog top."""
    return [*bus("sel", cells), "ramp_reset", *bus("inc", cells), *bus("dec", cells)]


def static_inputs(cells):
    """Sequencer inputs that the bench drives from PWL sources."""
    bits = address_bits(cells)
    return ["rst_n", "refresh_en", "wr_en", *bus("wr_addr", bits), *bus("wr_code", 5), *bus("rd_addr", bits)]


def sequencer_inputs(cells):
    return ["clk", "rst_n", "cmp", *static_inputs(cells)[1:]]


def sequencer_outputs(cells):
    return [*analog_controls(cells), *bus("rd_code", 5), "wr_done", "wr_error", "frame"]


SEQUENCER_INPUTS = sequencer_inputs(4)
SEQUENCER_OUTPUTS = sequencer_outputs(4)
ANALOG_CONTROLS = analog_controls(4)
STATIC_INPUTS = static_inputs(4)


@dataclass(frozen=True)
class Bank:
    """Cell count of the analog top, with its netlists and sequencer build."""

    cells: int
    top: str
    includes: tuple
    sequencer: Path
    saves_all: bool
    clock_resistor: str
    options: str


# The sixteen-cell bank drives clk through 1 kOhm. Straight from the source, its
# runs stopped with a time step too small in the step after the end of a falling
# clock edge, where the node voltage has a corner. It also allows 50 Newton
# iterations a time point (itl4) before a step is cut.
BANKS = {
    4: Bank(4, "isolevelstore", (TOP,), SEQUENCER, saves_all=True, clock_resistor="", options=""),
    16: Bank(16, "isolevelstore16", (MUX16, TOP16), SEQUENCER16, saves_all=False, clock_resistor="1k",
             options="itl4=50"),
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
    reltol: float = 1e-3
    method: str = "trap"
    stores: list = field(default_factory=lambda: [0.8] * 4)
    events: dict = field(default_factory=dict)
    cells: int = 4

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


def deck(header, netlist, vdd, stimulus, columns):
    """Deck of the whole circuit for one run."""
    top = bank(stimulus.cells)
    cells = range(top.cells)
    if len(stimulus.stores) != top.cells:
        raise SimulationError(f"{len(stimulus.stores)} store voltages for {top.cells} cells")
    pins = [f"{name}{cell}" for name in ("out", "inc", "dec", "sel") for cell in cells]
    lines = [
        "IsoLevelStore whole circuit",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{path}"' for path in top.includes),
        "",
        "* supplies and reference",
        f"Vdd vdd 0 {vdd}",
        f"Vlogic vlogic 0 {vdd}",
        "Iref vdd iref 100n",
        "",
        "* memory and the radio's bias lines",
        f"Xtop vdd 0 iref {' '.join(pins)} ramp_reset {' '.join(TRIM_PINS)} comparator {top.top}",
    ]
    lines += [f"Cline{cell} out{cell} 0 {LINE_LOAD}" for cell in cells]
    lines += ["", "* static trim pins"]
    lines += [f"V{pin} {pin} 0 {vdd * ((stimulus.trim >> bit) & 1):g}"
              for bit, pin in zip(range(len(TRIM_PINS) - 1, -1, -1), TRIM_PINS)]

    # Drive clk straight from the source, because it reaches only the bridge and
    # a kit buffer there took over half of the Newton iterations. The capacitor
    # must stay. ngspice drops the breakpoint at the end of some rising edges,
    # and without the capacitor the sequencer then sees such an edge 20 ns late.
    clock = f"PULSE(0 {vdd} {CLOCK_START_US}u 200p 200p 499.8n 1u)"
    if top.clock_resistor:
        lines += [
            "",
            f"* bench clock with 200 ps edges through {top.clock_resistor}Ohm",
            f"Vclock clock_source 0 {clock}",
            f"Rclock clock_source clk {top.clock_resistor}",
        ]
    else:
        lines += ["", "* bench clock with 200 ps edges", f"Vclock clk 0 {clock}"]
    lines += [
        "Cclock clk 0 1p",
        "",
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
    analog_inputs = " ".join(inputs)
    logic_nodes = " ".join(f"logic_{name}" for name in controls)
    monitors = " ".join(name for name in outputs if name not in controls)
    monitor_digital = " ".join(f"d_{name}" for name in outputs if name not in controls)
    control_digital = " ".join(f"d_{name}" for name in controls)

    lines += [
        "",
        "* sequencer in Icarus, with explicit bridge delays",
        f'.model sequencer d_cosim simulation="ivlng" sim_args=["{top.sequencer}"]',
        f".model to_logic adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=100p fall_delay=100p)",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        "input_load=1e-15 t_rise=200p t_fall=200p)",
        f"Ainputs [{analog_inputs}] [{digital_inputs}] to_logic",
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
        "clk": "v(clk)", "cmp": "v(cmp)", "ramp": "v(xtop.ramp)", "supply": "-i(vdd)",
        "cell": "v(xtop.cell)",
        **{f"store{cell}": f"v(xtop.store{cell})" for cell in cells},
    }
    if top.cells > 4:
        vectors.update({f"group{group}": f"v(xtop.xmux.group{group})" for group in range(top.cells // 4)})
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
        f".options klu reltol={stimulus.reltol:g} method={stimulus.method}" + (f" {top.options}" if top.options else ""),
        ".control",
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
