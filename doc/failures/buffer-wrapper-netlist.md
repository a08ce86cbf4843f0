# Buffer wrapper missing from the whole-circuit netlists

## Seen

With the buffer core drawn and `buffer_core` in place of `buffer` in the memory's cell lists, every command bench stopped at its first deck. The power-up bench at tt ended with `Error: unknown subckt: xtop.xchannel0.xbuffer ... buffer`, so a whole run of the memory would have ended with no value from the refresh, write, power-up, supply-run and model benches.

With `buffer` listed as a cell of its own beside `buffer_core`, those benches ran, but the supply bench printed supply_step 0.765 mV at ff, the schematic's figure to the last digit. Its netlist held the core's schematic and no extraction: the supply deck instantiates only `buffer`, and signoff resolved the core inside that schematic cell from spice/, not from the layout. The command benches' netlists held the core twice, the extraction first, and ngspice ignored the second as a redefinition.

## Cause

`buffer` is the level above the drawn core that ties its inverting input to its output. It was in the core's file, and signoff writes a cell's netlist only for the cells a bench names. A schematic cell that instantiates a drawn cell brings that cell's schematic along.

## Fix

The core has its own file (spice/buffer_core.spice) and `buffer` stays in spice/buffer.spice as a plain netlist of the level above, like spice/channel.spice. The decks include both files, and signoff replaces the core's copy with its extraction. The whole-circuit and block decks that the command benches write include spice/buffer.spice beside signoff's netlist (isolevelstore/circuit.py and isolevelstore/blocks.py), and the cell lists name `buffer_core` only. The supply bench at ff then gave 0.788 mV from the drawn core, and the power-up bench's netlist held the core once.
