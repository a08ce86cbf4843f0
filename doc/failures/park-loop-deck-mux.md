# Loop bench without the mux in the park's configuration

## Seen

The first whole run of the park's own configuration (`signoff run signoff/park.toml -j 2`) gave no phase margin at any corner: ngspice stopped on "unknown subckt: xmux" in the loop bench.

## Cause

The loop bench took the mux from signoff, which supplies only the blocks that a configuration lists. The mux's own configuration lists the mux, and the memory's lists every block, so no run had needed the deck to include it.

## Fix

The loop deck includes the mux's schematic beside those of the bias generator, the buffer, the comparator, the line switch and the park. Signoff drops a deck's copy of any block that the configuration lists, so the mux's configuration and the memory's still simulate the drawn mux. The park's and the line switch's configurations run the mux from its schematic.
