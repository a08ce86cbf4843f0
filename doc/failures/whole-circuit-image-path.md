# Sequencer image not found under a path with capitals

## Seen

A whole run of `.ci/run` in a fresh clone at /tmp/ci1/IsoLevelStore failed every whole-circuit run at every corner. The placement frames of the refresh bench at ff, fs and sf stopped within two minutes with `Warning: mismatched XSPICE/co-simulator input counts: 18/0` (and output counts 31/0), which the benches' error markers turn into a failure, and the same runs at tt and ss were still in their placement frames 45 minutes later, with every control of the analog top undriven. The same deck ran normally in clones whose paths had no capitals.

## Cause

ngspice lowercases the `.model` line of the d_cosim instance, the quoted `sim_args` included, so the Icarus image /tmp/ci1/IsoLevelStore/build/rtl/sequencer.vvp was looked for as /tmp/ci1/isolevelstore/build/rtl/sequencer.vvp. d_cosim then loaded no module and only warned that its port counts did not match. The same image copied to /tmp/AbcDef failed the same way, and under a 45-character path of lower-case letters it loaded.

## Fix

Each whole-circuit run copies the sequencer's image into its own run folder as sequencer.vvp, and the deck names it relative to that folder, where ngspice runs. A test holds the model line to that name and to lower case. The powerup bench at ff then ran through from a clone at /tmp/CaseTest/IsoLevelStore (`signoff sim signoff/isolevelstore.toml powerup --corner ff`, no wrong direction).
