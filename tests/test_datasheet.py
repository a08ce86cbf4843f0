"""Datasheet readers."""

import pytest

from isolevelstore import datasheet


def test_following_pairs_values_with_their_sweep_point():
    text = "level 0.25 V\nstep_mv = 0.9\nnoise\nstep_mv = 0.8\nlevel 0.3 V\nstep_mv = 0.91\nstep_mv = 0.81\n"
    table = datasheet.following(text, r"^level ([0-9.]+) V$", r"^step_mv = ([0-9.]+)$", 2, "pump")
    assert table.tolist() == [[0.25, 0.9, 0.8], [0.3, 0.91, 0.81]]


@pytest.mark.parametrize("text", [
    "",
    "step_mv = 0.9\nlevel 0.25 V\nstep_mv = 0.9\nstep_mv = 0.8\n",
    "level 0.25 V\nstep_mv = 0.9\n",
    "level 0.25 V\nstep_mv = 0.9\nstep_mv = 0.8\nstep_mv = 0.7\n",
])
def test_following_fails_on_missing_or_extra_values(text):
    with pytest.raises(datasheet.DataError):
        datasheet.following(text, r"^level ([0-9.]+) V$", r"^step_mv = ([0-9.]+)$", 2, "pump")


def write_trim_log(spec, codes):
    folder = spec / "trim" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"trim: code {code} at {24.5 + 0.1 * code} nA\n" for code in codes))


def test_trim_reads_every_code(tmp_path):
    write_trim_log(tmp_path, range(128))
    current = datasheet.trim_currents(tmp_path, "tt")
    assert len(current) == 128 and current[0] == pytest.approx(24.5) and current[127] == pytest.approx(37.2)


def test_trim_fails_with_a_code_missing(tmp_path):
    write_trim_log(tmp_path, [code for code in range(128) if code != 64] + [63])
    with pytest.raises(datasheet.DataError):
        datasheet.trim_currents(tmp_path, "tt")


def test_levels_fail_without_a_log(tmp_path):
    with pytest.raises(datasheet.DataError):
        datasheet.levels(tmp_path, "tt")


LOOP_LOG = """loop at 0.25 V, line switch state 1 (1 on, 0 hold)
pm_deg = 75.9
loop at 0.3 V, line switch state 1 (1 on, 0 hold)
pm_deg = 63.4
loop at 0.25 V, line switch state 0 (1 on, 0 hold)
pm_deg = 88.1
loop at 0.3 V, line switch state 0 (1 on, 0 hold)
pm_deg = 70.2
"""


def write_loop_log(spec, text):
    folder = spec / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_margins_split_by_line_switch_state(tmp_path):
    write_loop_log(tmp_path, LOOP_LOG)
    volts, margin = datasheet.margins(tmp_path, "tt", 1)
    assert volts.tolist() == [0.25, 0.3] and margin.tolist() == [75.9, 63.4]
    volts, margin = datasheet.margins(tmp_path, "tt", 0)
    assert volts.tolist() == [0.25, 0.3] and margin.tolist() == [88.1, 70.2]


@pytest.mark.parametrize("text", [LOOP_LOG.split("loop at 0.25 V, line switch state 0")[0],
                                  LOOP_LOG.replace("pm_deg = 70.2\n", ""), ""])
def test_margins_fail_without_both_sweeps(tmp_path, text):
    write_loop_log(tmp_path, text)
    with pytest.raises(datasheet.DataError):
        datasheet.margins(tmp_path, "tt", 0)


CURVE = """ frequency         line_0v3          open_0v3
 1.0e+01  1.0e+02  9.0e+01
 1.0e+05  2.5e+01  3.0e+01
"""


def write_curve(spec, text):
    folder = spec / "psrr" / "tt"
    folder.mkdir(parents=True)
    (folder / "psrr_curve.txt").write_text(text)


def test_rejection_takes_the_least_curve(tmp_path):
    write_curve(tmp_path, CURVE)
    frequency, least = datasheet.rejection(tmp_path, "tt")
    assert frequency.tolist() == [10.0, 1e5] and least.tolist() == [90.0, 25.0]


@pytest.mark.parametrize("text", ["", CURVE.replace(" frequency", " hertz"), CURVE.replace("3.0e+01", ""),
                                  CURVE.replace("2.5e+01", "nan?")])
def test_rejection_fails_on_a_broken_curve(tmp_path, text):
    write_curve(tmp_path, text)
    with pytest.raises(datasheet.DataError):
        datasheet.rejection(tmp_path, "tt")


def test_rejection_fails_without_a_curve(tmp_path):
    with pytest.raises(datasheet.DataError):
        datasheet.rejection(tmp_path, "tt")


SWITCH_ON = """ time pin_v inner_v gate_n_v supply_a
 0.0e+00 0.0e+00 1.2e+00 5.0e-01 1.0e-06
 2.0e-05 1.0e-01 1.1e+00 4.0e-01 3.0e-06
"""


def test_switch_on_reads_its_nodes(tmp_path):
    folder = tmp_path / "clamp" / "ff_switch_on_1"
    folder.mkdir(parents=True)
    (folder / "switch_on.txt").write_text(SWITCH_ON)
    time, nodes = datasheet.switch_on(tmp_path, "ff", "switch_on.txt")
    assert time.tolist() == [0.0, 2e-5]
    assert nodes["pin_v"].tolist() == [0.0, 0.1] and nodes["gate_n_v"].tolist() == [0.5, 0.4]


def test_switch_on_needs_every_node(tmp_path):
    folder = tmp_path / "clamp" / "ff_switch_on_1"
    folder.mkdir(parents=True)
    (folder / "switch_on.txt").write_text(SWITCH_ON.replace("gate_n_v", "gate_p_v"))
    with pytest.raises(datasheet.DataError, match="columns"):
        datasheet.switch_on(tmp_path, "ff", "switch_on.txt")
