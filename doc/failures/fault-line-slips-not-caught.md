# Line switch slips that the clamped droop does not see

## Seen

Two slips planted in a copy of the line switch were run through the clamp bench at tt and 70 C (design-time runs). With the clamp device's drain on the inner node instead of the pin, `droop_mv_s` stayed at 23.6 to 26.2 mV/s, the same as the correct switch, and `edge_store_move_mv` rose only from 0.006 to 0.033 mV. With the nfet switch's gate driven in the wrong phase, so that it conducts while the line is off, the drift was again unchanged, and the bench stopped only because the pin never settled after the line closed.

## Cause

The idle pump sources sit on the inner node, and the buffer's loop holds that node within some microvolts of the store whatever a switch or a clamp draws from it (the inner node's error stayed below 0.01 mV). A slip on the pin's side of the buffer therefore cannot reach the store, which is the purpose of the inner node, so the row that guards the store cannot catch it.

## Fix

The planted fault of the clamp bench is the slip that the inner node exists to prevent: the storage cell's idle sources tied back to the pin, as the memory had them before the line switches (idle_sources_on_pin), which drains the store at 105 to 123 V/s with the line off. The bench also prints `clamp_pin_mv`, the pin's voltage with the line off and about 2 uA pulled into it from vdd through 1 MΩ, which shows whether the clamp holds the pin. No row judges it.
