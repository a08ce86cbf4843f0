# Sequencer pins too close to the power grid

## Seen

With the clock gates and the new line and write pins, the stock flow placed some of the sequencer's output pins on met3 at the right edge of the die. Detailed routing then kept two met3 spacing violations between `VDD` and the pins `rd_code[4]` and `rd_code[3]` at x = 137.9 to 138.1 µm, just inside the die's edge, from its fifth round onward, and after 21 rounds and about 15 minutes it still had both. route_violations allows none.

## Cause

The core reaches to 1 µm from the die's edge, and the power grid's shapes on met3 at the core's edge leave no room for a pin wire on the same layer to pass beside them. The pin placer does not see that, so which pins land there depends on the netlist and the placement.

## Fix

The flow's configuration places pins on the top and bottom edges only (PLACE_PINS_ARGS = -exclude left:* -exclude right:*), where they are on met2 and cross no met3 of the grid. The same netlist then routed with no violation, with the same setup slack (93.39 ns at the slow corner) and 0.17 ns of hold slack at the fast corner. A core margin of 4 µm with the pins on every edge also routed with no violation, and was not kept.
