# Trim decode outputs left unconnected

## Seen

The first survey of the segmented ladder printed currents that jumped by thousands of mean steps between codes, and ngspice warned of a singular matrix at node segb1 of the ramp on every operating point.

## Cause

The NOR and NAND gates of the thermometer decode drove nets named seg1b and seg3b, while the dump switches of units 1 and 3 read segb1 and segb3, so those gates floated.

## Fix

The decode's outputs and the switches' gates share the names segb1 and segb3. The survey then ran without warnings, and the trim bench fails on such a slip, because a floating switch makes the codes step backwards.
