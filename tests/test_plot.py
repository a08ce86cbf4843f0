"""Labels of the refresh plot."""

import pytest

from isolevelstore import plot

NETLIST = """* The cells of bench refresh
* storage_cell, extracted by Magic
.subckt storage_cell vdd vss pump_n pump_p inc dec follow store
.ends
* mux, extracted by Magic
.subckt mux vdd vss in0 in1 in2 in3 sel0 sel1 sel2 sel3 out
.ends
* buffer
.subckt buffer_core vdd vss inp inn out nbias pbias ncas pcas
.ends
.subckt buffer vdd vss in out nbias pbias ncas pcas
.ends
* ramp
.subckt ramp vdd vss nref ramp_reset ramp
.ends
"""


def test_blocks_are_split_by_how_they_ran():
    extracted, schematic = plot.simulated_as(NETLIST)
    assert extracted == ["storage_cell", "mux"]
    assert schematic == ["buffer", "ramp"]


def test_all_schematic_run_says_so():
    text = NETLIST.replace(", extracted by Magic", "")
    assert plot.subtitle(text) == "storage_cell, mux, buffer, ramp from schematics"


@pytest.mark.parametrize("text", ["", "* storage_cell\n* no subcircuit here\n", ".subckt\n"])
def test_netlist_without_blocks_fails(text):
    with pytest.raises(ValueError):
        plot.simulated_as(text)
