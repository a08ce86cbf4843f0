"""Write bench: two cells are written to the end codes and all four read back."""

from . import measure
from .circuit import SimulationError, Stimulus, fail, run, signoff_environment
from .place import RAMP_COLUMNS, place

CODES_BEFORE = [1, 11, 20, 30]
WRITES = [(0, 0), (3, 31)]
READ_SPACING_US = 2.0

# The two written cells start 6 mV inside their codes' boundaries toward their
# targets, so that each write crosses one boundary in one whole pulse (7.5 mV at
# the smallest step).
BOUNDARY_MARGIN_MV = 6.0
SPACING_MV = 37.5

# Times in us. The first frame ends near 200 us, so the first write
# starts there and the reads before it fall between the last decision of
# that frame and the first measuring slot of the write. The second request
# is made during the first write, which the sequencer holds until the
# first write ends and one whole refresh frame has run. Each write takes
# one measuring slot and a pulse to reach its code, then four more slots
# and four settling pulses, and refresh frames where a step would break the
# refresh bound, so the second write ends by about 1560 us and the reads
# after it fall in the refresh frame that follows, once cells 0 and 1 have
# been read again.
READ_BEFORE_US = 196.5
WRITE_START_US = [190.0, 300.0]
READ_AFTER_US = 1640.0
STOP_US = READ_AFTER_US + 4 * READ_SPACING_US + 2.0

MONITORS = ["rd_code4", "rd_code3", "rd_code2", "rd_code1", "rd_code0", "wr_done", "wr_error"]


def read_codes(table, start_us, vdd):
    """Codes of cells 0 to 3 read back through rd_addr, one every READ_SPACING_US."""
    codes = []
    for cell in range(4):
        at = 1e-6 * (start_us + READ_SPACING_US * cell + 1.0)
        codes.append(measure.read_bits(table, MONITORS[:5], at, vdd))
    return codes


def main():
    try:
        environment = signoff_environment()
        vdd = environment["vdd"]
        offsets = [0.0] * 4
        for cell, code in WRITES:
            toward = 1.0 if code > CODES_BEFORE[cell] else -1.0
            offsets[cell] = toward * (SPACING_MV / 2 - BOUNDARY_MARGIN_MV)
        trim, starts = place(environment, CODES_BEFORE, offsets)

        # Schedule the reads and writes
        stimulus = Stimulus(stop_us=STOP_US, trim=trim.code, refresh_en=1, stores=list(starts))
        for read_start in (READ_BEFORE_US, READ_AFTER_US):
            for cell in range(4):
                stimulus.set_bus(read_start + READ_SPACING_US * cell, "rd_addr", 2, cell)
        stimulus.set_bus(READ_AFTER_US + 4 * READ_SPACING_US, "rd_addr", 2, 0)
        for start, (cell, code) in zip(WRITE_START_US, WRITES):
            stimulus.set_bus(start - 3.0, "wr_addr", 2, cell)
            stimulus.set_bus(start - 3.0, "wr_code", 5, code)
            stimulus.set(start, "wr_en", 1)
            stimulus.set(start + 5.0, "wr_en", 0)

        table = run(environment, "write", stimulus, RAMP_COLUMNS + MONITORS)

        # Read back and compare with the pattern
        expected_before = CODES_BEFORE
        expected_after = list(CODES_BEFORE)
        for cell, code in WRITES:
            expected_after[cell] = code
        before = read_codes(table, READ_BEFORE_US, vdd)
        after = read_codes(table, READ_AFTER_US, vdd)
        print(f"codes before: {before}, expected {expected_before}", flush=True)
        print(f"codes after: {after}, expected {expected_after}", flush=True)

        time = table["time"]
        done = measure.crossings(time, table["wr_done"], vdd / 2, rising=True)
        errors = measure.crossings(time, table["wr_error"], vdd / 2, rising=True)
        print("write done at " + ", ".join(f"{1e6 * at:.1f} us" for at in done)
              + f"; {len(errors)} write errors", flush=True)

        mismatches = sum(a != b for a, b in zip(before, expected_before))
        mismatches += sum(a != b for a, b in zip(after, expected_after))
        print(f"trim_code = {trim.code}")
        print(f"code_errors = {mismatches}")
    except (SimulationError, measure.MeasurementError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
