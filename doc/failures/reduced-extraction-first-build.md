# Reduced extraction that could not be built from a clean tree

## Seen

With the bias generator's and the comparator's configurations naming their reduced netlists (`extracted = "build/reduced/{cell}.spice"`), `make layout` in a clean build folder stopped at its first extraction with `FAIL bias: extracted of bias: there is no file build/reduced/bias.spice`.

## Cause

`signoff extract` reads the configuration it is given and checks every key of the cell first, so it refuses to extract a cell whose `extracted` netlist does not exist yet. That netlist is written from the extraction, so the step could never start.

## Fix

`make layout` extracts the two blocks through layout/extraction.toml, a configuration that lists them with their schematics and layouts and without the `extracted` key, and then reduces build/extracted/CELL.spice into build/reduced/CELL.spice. The blocks' own configurations keep the key, so their sign-off checks and simulates the reduced netlist.
