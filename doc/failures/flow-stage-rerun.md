# Flow stages rebuilt in the middle of a run

The first flow script called the flow's make targets one at a time (synth, floorplan, place, cts, route, finish) to print its progress. In one run the sequencer's RTL was saved again while routing was under way. The finish target then found a source newer than the netlist and ran synthesis and every later stage a second time, so the run took 5 min 45 s in place of about 3 min.

Each call of make compares the timestamps afresh, so a run split into calls can rebuild part of itself from a different version of its inputs. The script now makes the whole flow in one call, which decides once what to build, and prints the stage names from its log as progress. It also empties its work folder first, so that no stage is taken from an earlier run.
