"""Block simulations that give the error model its parameters."""

import re
from dataclasses import dataclass

import numpy as np

from .circuit import BUFFER, simulate
from .waveform import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BISECTIONS = 26
# Noise below 1 kHz moves a level more slowly than one step a frame (5 V/s),
# so refresh follows it; a decision sees the noise above.
NOISE_SWEEP = "dec 10 1k 10g"


@dataclass
class Table:
    """Figures of one block against the cell voltage."""

    volts: np.ndarray
    values: dict

    def at(self, name, volts):
        """Figure interpolated at cell voltages inside the measured range."""
        volts = np.asarray(volts, dtype=float)
        if np.any(volts < self.volts[0] - 1e-9) or np.any(volts > self.volts[-1] + 1e-9):
            raise MeasurementError(f"{name} asked at {volts.min():.4f} to {volts.max():.4f} V, "
                                   f"outside the measured {self.volts[0]:.4f} to {self.volts[-1]:.4f} V")
        return np.interp(volts, self.volts, self.values[name])


def header(environment, title):
    return [
        title,
        f'.include "{environment["header"]}"',
        f'.include "{environment["netlist"]}"',
        f'.include "{BUFFER}"',
        "",
        "* supply and reference",
        f"Vdd vdd 0 {environment['vdd']}",
        "Iref vdd iref 100n",
        "Xbias vdd 0 iref nbias pbias ncas pcas pump_n pump_p nbias_cmp pbias_cmp bias",
    ]


def cell_lines(vdd):
    return [
        "",
        "* cell, its buffer and the radio's bias line through its closed switch",
        "Xcell vdd 0 pump_n pump_p inc dec follow store storage_cell",
        "Xbuffer vdd 0 store follow nbias pbias ncas pcas buffer",
        "Xline vdd 0 vdd 0 0 follow pin line_switch",
        "Cline pin 0 20p",
    ]


def run_deck(environment, name, lines, minutes=20):
    """Write and run one deck in its own folder, and return its log."""
    folder = environment["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    print(f"{name}: running at {environment['corner']}", flush=True)
    return simulate(folder, name, minutes)


def sweep(environment, name, lines, keyword, names, count):
    """Close a deck's control block, run it, and read its result lines."""
    log = run_deck(environment, name, lines + ["rusage totalcputime", ".endc", ".end"])
    return parse(log, keyword, names, count)


def parse(log, keyword, names, count):
    """Read count lines of 'keyword V name value ...' from a log, in order of V."""
    pattern = re.compile(rf"^{keyword}\s+({NUMBER})" + "".join(rf"\s+{name}\s+({NUMBER})" for name in names)
                         + r"\s*$")
    rows = []
    for line in log.splitlines():
        if line.startswith(keyword + " "):
            match = pattern.match(line.strip())
            if match is None:
                raise MeasurementError(f"{keyword}: cannot read the line '{line.strip()}'")
            rows.append([float(value) for value in match.groups()])
    if len(rows) != count:
        raise MeasurementError(f"{keyword}: {len(rows)} result lines, {count} expected")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{keyword}: a result is not a number")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{keyword}: cell voltages out of order")
    return Table(table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)})


# Pump steps

def pump_steps(environment, volts, name="pump"):
    """Up and down steps (mV) of one 8 us pulse each, from each start voltage.

    Each step is read 90 us after its pulse, as a frame later. The cell's
    buffer takes some tens of microseconds to bring follow back onto the
    store, and the idle pump devices move the store by several percent of a
    step meanwhile, so a step read at the end of its pulse is short.
    """
    vdd = environment["vdd"]
    lines = header(environment, "pump steps for the error model") + cell_lines(vdd) + [
        "",
        "* one up pulse, then one down pulse, through kit buffers",
        f"Vinc inc_drive 0 PULSE(0 {vdd} 2u 2n 2n 8u 1)",
        f"Vdec dec_drive 0 PULSE(0 {vdd} 102u 2n 2n 8u 1)",
        "Xinc inc_drive 0 0 vdd vdd inc sky130_fd_sc_hd__buf_1",
        "Xdec dec_drive 0 0 vdd vdd dec sky130_fd_sc_hd__buf_1",
        ".param vstart=0.25",
        ".ic v(store)={vstart}",
        "",
        "* A 1 mV step on 1.6 V needs a tight reltol, and Gear, because the trapezoidal rule",
        "* leaves the idle source nodes ringing after a pulse",
        ".options reltol=1e-5 method=gear",
        ".control",
        "set num_threads=1",
        "save v(store)",
    ]
    for volt in volts:
        lines += [
            f"alterparam vstart={volt:.6f}",
            "reset",
            "tran 1u 200u 0 1u",
            "linearize v(store)",
            "let up = (v(store)[100] - v(store)[1])*1e3",
            "let down = (v(store)[100] - v(store)[200])*1e3",
            f"echo pump {volt:.6f} up $&up down $&down",
            "destroy all",
        ]
    table = sweep(environment, name, lines, "pump", ["up", "down"], len(volts))
    for key in ("up", "down"):
        if np.any(table.values[key] <= 0):
            raise MeasurementError(f"{name}: a {key} step is not positive")
    return table


# Hold drift

def drift(environment, volts, name="hold"):
    """Signed drift (mV/s, positive upward) of a held store at each voltage."""
    vdd = environment["vdd"]
    lines = header(environment, "hold drift for the error model") + cell_lines(vdd) + [
        "",
        "* idle pump controls through kit buffers",
        "Vidle idle_drive 0 0",
        "Xinc idle_drive 0 0 vdd vdd inc sky130_fd_sc_hd__buf_1",
        "Xdec idle_drive 0 0 vdd vdd dec sky130_fd_sc_hd__buf_1",
        "",
        "* Vhold carries the net leakage into store: current into its + node would charge the cell",
        "Vhold store 0 DC 0.25 AC 1",
        ".control",
        "set num_threads=1",
        "let leak = 0",
        "let capacitance = 0",
        "let rate = 0",
    ]
    for volt in volts:
        lines += [
            f"alter vhold dc = {volt:.6f}",
            "op",
            "let leak = i(vhold)",
            "ac lin 1 1 1",
            "let capacitance = abs(imag(i(vhold)))/(2*pi)",
            "let rate = leak/capacitance*1e3",
            f"echo hold {volt:.6f} rate $&rate farad $&capacitance",
            "destroy all",
        ]
    table = sweep(environment, name, lines, "hold", ["rate", "farad"], len(volts))
    capacitance = table.values["farad"]
    if np.any(capacitance < 0.5e-12) or np.any(capacitance > 2e-12):
        raise MeasurementError(f"{name}: store capacitance outside 0.5 to 2 pF")
    return table


# Comparator noise and delay

def comparator(environment, volts, slope=37.5e3, name="comparator"):
    """Input noise at the trip point (uV rms, an estimate) and delay (ns) from the trip on a ramp, at each cell voltage.

    The noise is the output noise at z, integrated from 1 kHz to 10 GHz,
    over the low-frequency gain from inp to z.
    """
    vdd = environment["vdd"]
    lines = header(environment, "comparator noise and delay for the error model") + [
        "",
        "* ramp on inp, cell on inn, output into a kit buffer",
        "Vinp inp 0 DC 0.3 AC 1 PWL(0 0.3 1 0.3)",
        "Vinn inn 0 DC 0.3",
        "Xcmp vdd 0 inp inn nbias_cmp pbias_cmp out comparator",
        "Xload out 0 0 vdd vdd load sky130_fd_sc_hd__buf_1",
        ".control",
        "set num_threads=1",
        "let low = 0",
        "let high = 0",
        "let middle = 0",
        "let output = 0",
        "let gain = 0",
        "let noise_in = 0",
        "let delay = 0",
    ]
    for volt in volts:
        lines += [
            f"* find the trip point at {volt:.4f} V by bisection",
            f"alter vinn dc = {volt:.6f}",
            f"let low = {volt - 0.06:.6f}",
            f"let high = {volt + 0.06:.6f}",
            "let step = 0",
            f"while step < {BISECTIONS}",
            "  let middle = (low + high)/2",
            "  alter vinp dc = $&middle",
            "  op",
            f"  if v(out) > {vdd / 2:.4f}",
            "    let high = middle",
            "  else",
            "    let low = middle",
            "  end",
            "  let output = v(out)",
            "  destroy all",
            "  let step = step + 1",
            "end",
            "alter vinp dc = $&middle",
            "op",
            "let output = v(xcmp.z)",
            "destroy all",
            "",
            "* Take the noise at z, the gain stage's output: at the trip it sits at the",
            "* inverters' threshold, the inverters add nothing referred to the input, and",
            "* the operating point need not find the output's narrow linear range.",
            f"noise v(xcmp.z) vinp {NOISE_SWEEP}",
            "let gain = noise1.onoise_spectrum[0]/noise1.inoise_spectrum[0]",
            "let noise_in = noise2.onoise_total/gain*1e6",
            "destroy all",
            "",
            "* time the output edge on a ramp at the level slope, from the trip point",
            "* Offset moves the trip by some millivolts, 0.3 us of ramp in a mismatch sample.",
            f"alter @vinp[pwl] = [ 0 {volt - 0.15:.6f} 2u {volt - 0.15:.6f} {2e-6 + 0.3 / slope:.4e} {volt + 0.15:.6f} ]",
            f"tran 1n {2e-6 + 0.3 / slope:.4e} 0 5n",
            "meas tran crossing when v(inp)=$&middle rise=1",
            f"meas tran edge when v(out)={vdd / 2:.4f} rise=1",
            "let delay = (edge - crossing)*1e9",
            f"echo comparator {volt:.6f} trip $&middle output $&output gain $&gain noise $&noise_in delay $&delay",
            "destroy all",
            "alter vinp dc = 0.3",
        ]
    table = sweep(environment, name, lines, "comparator", ["trip", "output", "gain", "noise", "delay"], len(volts))
    output = table.values["output"]
    if np.any(output < 0.1) or np.any(output > vdd - 0.1):
        raise MeasurementError(f"{name}: the bisection left z against a rail")
    if np.any(table.values["gain"] < 10) or np.any(table.values["noise"] <= 0):
        raise MeasurementError(f"{name}: no gain or no noise at the trip point")
    if np.any(table.values["delay"] <= 0):
        raise MeasurementError(f"{name}: no output edge after the crossing")
    return table


# Buffer output noise

def buffer_noise(environment, volts, name="buffer"):
    """Noise of a cell's buffer on the inner node that the mux reads (uV rms, an estimate) at each voltage."""
    lines = header(environment, "buffer noise on the inner node") + [
        "",
        "* buffer from a held store onto its inner node, and through the closed switch the radio's line",
        "Vstore store 0 DC 0.3 AC 1",
        "Xbuffer vdd 0 store out nbias pbias ncas pcas buffer",
        "Xline vdd 0 vdd 0 0 out pin line_switch",
        "Cline pin 0 20p",
        ".control",
        "set num_threads=1",
        "let output = 0",
    ]
    for volt in volts:
        lines += [
            f"alter vstore dc = {volt:.6f}",
            f"noise v(out) vstore {NOISE_SWEEP}",
            "let output = noise2.onoise_total*1e6",
            f"echo buffer {volt:.6f} noise $&output",
            "destroy all",
        ]
    table = sweep(environment, name, lines, "buffer", ["noise"], len(volts))
    if np.any(table.values["noise"] <= 0):
        raise MeasurementError(f"{name}: no output noise")
    return table


# Ramp current noise

def ramp_noise(environment, volt=0.9, name="ramp"):
    """Untrimmed ramp current (A) and the spectrum (Hz, A^2/Hz) of its noise, an estimate from .noise.

    The ramp node is held at volt by a source whose current a transresistance
    of 1 GV turns into the output that .noise reads.
    """
    vdd = environment["vdd"]
    lines = header(environment, "ramp current noise for the error model") + [
        "",
        "* ramp charging at code 64, its node held",
        "Vreset ramp_reset 0 0",
        f"Vtrim6 trim6 0 {vdd}",
        *[f"Vtrim{bit} trim{bit} 0 0" for bit in range(6)],
        "Xramp vdd 0 iref ramp_reset trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp ramp",
        f"Vhold ramp 0 DC {volt:.6f} AC 1",
        "Hsense sense 0 Vhold 1e9",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let current = i(vhold)",
        "echo ramp current $&current",
        f"noise v(sense) vhold {NOISE_SWEEP}",
        "wrdata spectrum.txt noise1.onoise_spectrum",
        "rusage totalcputime",
        ".endc",
        ".end",
    ]
    log = run_deck(environment, name, lines)
    found = re.findall(rf"^ramp current ({NUMBER})\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{name}: {len(found)} current lines, 1 expected")
    current = float(found[0])
    if not 10e-9 < current < 100e-9:
        raise MeasurementError(f"{name}: ramp current {current:g} A is not that of a charging ramp")
    path = environment["folder"] / name / "spectrum.txt"
    if not path.is_file():
        raise MeasurementError(f"{name}: no noise spectrum written")
    try:
        table = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise MeasurementError(f"{name}: cannot read the noise spectrum ({error})") from None
    if table.ndim != 2 or table.shape[1] < 2 or len(table) < 10 or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{name}: the noise spectrum is garbled")
    return current, table[:, 0], (table[:, 1] / 1e9) ** 2


def integrated_noise(frequency, density, duration, capacitance):
    """Voltage noise (V rms) of a current with this spectrum integrated on a capacitor for a duration.

    The variance of the integral over a window T is the integral of the
    density times T^2 sinc^2(f T).
    """
    window = duration ** 2 * np.sinc(frequency * duration) ** 2
    return float(np.sqrt(np.trapezoid(density * window, frequency)) / capacitance)
