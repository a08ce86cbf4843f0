# Flow stopped in its first ABC pass

## Seen

In both whole CI runs with the flow bench, synthesis stopped at the first ABC pass of the stock flow ("Extracting gate netlist of module `\sequencer`") and never went on, until the bench's 1500 s limit failed the setup_slack, hold_slack and route_violations rows. Yosys sat in a read of its pipe from yosys-abc, and yosys-abc in a poll of its pipe from yosys, both at no CPU. The temporary folder held ABC's finished output.blif. The same flow passed in design-time `signoff sim` runs and in runs of flow/run.sh by hand, with and without a loaded machine.

## Cause

Yosys keeps one yosys-abc process for all its ABC calls and talks to it through pipes, sending each script with a marker line to echo at its end. ABC had run the script, but the marker never reached yosys, so each waited for the other. Reusing ABC processes in this way is known to be fragile, because ABC must flush its output before it reads the next command.

## Fix

flow/run.sh gives the flow a run-time copy of the stock synthesis script in the work folder in which both of its ABC calls name flow/abc.sh with `-exe`, and flow/config.mk passes `-noabc` to yosys's generic synth, whose own ABC pass was the one that hung. With an ABC of its own, yosys starts one process a call that reads its script from a file and exits, and no pipe is left to wait on. The script stops if the stock script no longer has the two calls. Without the generic pass the sequencer grew from 6765 to 7502 um² and from 7.4 to 8.3 uW at 1 MHz (design-time runs), with setup and hold slack almost unchanged.
