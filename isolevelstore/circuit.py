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

CLOCK_START_US = 0.5
RESET_RELEASE_US = 0.2
SLOT_US = 50
FRAME_US = 200
LINE_LOAD = "20p"
TRIM_PINS = [f"trim{bit}" for bit in range(6, -1, -1)]
ERROR_MARKERS = ("Error", "ERROR", "aborted", "Timestep too small", "singular matrix")

SEQUENCER_INPUTS = ["clk", "rst_n", "cmp", "refresh_en", "wr_en", "wr_addr1", "wr_addr0",
                    "wr_code4", "wr_code3", "wr_code2", "wr_code1", "wr_code0", "rd_addr1", "rd_addr0"]
SEQUENCER_OUTPUTS = ["sel3", "sel2", "sel1", "sel0", "ramp_reset", "inc3", "inc2", "inc1", "inc0",
                     "dec3", "dec2", "dec1", "dec0", "rd_code4", "rd_code3", "rd_code2", "rd_code1",
                     "rd_code0", "wr_done", "wr_error", "frame"]
ANALOG_CONTROLS = ["sel3", "sel2", "sel1", "sel0", "ramp_reset", "inc3", "inc2", "inc1", "inc0",
                   "dec3", "dec2", "dec1", "dec0"]
STATIC_INPUTS = ["rst_n", "refresh_en", "wr_en", "wr_addr1", "wr_addr0", "wr_code4", "wr_code3",
                 "wr_code2", "wr_code1", "wr_code0", "rd_addr1", "rd_addr0"]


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
    lines = [
        "IsoLevelStore whole circuit",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{TOP}"',
        "",
        "* supplies and reference",
        f"Vdd vdd 0 {vdd}",
        f"Vlogic vlogic 0 {vdd}",
        "Iref vdd iref 100n",
        "",
        "* memory and the radio's bias lines",
        "Xtop vdd 0 iref out0 out1 out2 out3 inc0 inc1 inc2 inc3 dec0 dec1 dec2 dec3 "
        f"sel0 sel1 sel2 sel3 ramp_reset {' '.join(TRIM_PINS)} comparator isolevelstore",
    ]
    lines += [f"Cline{cell} out{cell} 0 {LINE_LOAD}" for cell in range(4)]
    lines += ["", "* static trim pins"]
    lines += [f"V{pin} {pin} 0 {vdd * ((stimulus.trim >> bit) & 1):g}"
              for bit, pin in zip(range(len(TRIM_PINS) - 1, -1, -1), TRIM_PINS)]

    # Drive clk straight from the source, because it reaches only the bridge and
    # a kit buffer there took over half of the Newton iterations. The capacitor
    # must stay. ngspice drops the breakpoint at the end of some rising edges,
    # and without the capacitor the sequencer then sees such an edge 20 ns late.
    lines += [
        "",
        "* bench clock with 200 ps edges",
        f"Vclock clk 0 PULSE(0 {vdd} {CLOCK_START_US}u 200p 200p 499.8n 1u)",
        "Cclock clk 0 1p",
        "",
        "* comparator output through a kit buffer",
        "Xcompare comparator 0 0 vlogic vlogic cmp sky130_fd_sc_hd__buf_1",
        "",
        "* sequencer inputs",
    ]
    lines += [f"V{name} {name} 0 {pwl(stimulus.levels(name), vdd)}" for name in STATIC_INPUTS]

    digital_inputs = " ".join(f"d_{name}" for name in SEQUENCER_INPUTS)
    digital_outputs = " ".join(f"d_{name}" for name in SEQUENCER_OUTPUTS)
    analog_inputs = " ".join(SEQUENCER_INPUTS)
    logic_nodes = " ".join(f"logic_{name}" for name in ANALOG_CONTROLS)
    monitors = " ".join(name for name in SEQUENCER_OUTPUTS if name not in ANALOG_CONTROLS)
    monitor_digital = " ".join(f"d_{name}" for name in SEQUENCER_OUTPUTS if name not in ANALOG_CONTROLS)
    control_digital = " ".join(f"d_{name}" for name in ANALOG_CONTROLS)

    lines += [
        "",
        "* sequencer in Icarus, with explicit bridge delays",
        f'.model sequencer d_cosim simulation="ivlng" sim_args=["{SEQUENCER}"]',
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
              for name in ANALOG_CONTROLS]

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
        **{f"store{cell}": f"v(xtop.store{cell})" for cell in range(4)},
    }
    lets = []
    names = []
    for name in columns:
        expression = vectors.get(name, f"v({name})")
        lets.append(f"let {name}_ = {expression}")
        names.append(f"{name}_")
    lines += [
        "",
        "* KLU and a 200 ns step limit cut the run time by a quarter against the defaults",
        f".options klu reltol={stimulus.reltol:g} method={stimulus.method}",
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
    if not SEQUENCER.is_file():
        raise SimulationError(f"{SEQUENCER} is missing: build it with make")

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
