# Inner node following the supply through the soft path

## Seen

Once the psrr bench carried the line switch in hold on the inner node, the least rejection with the line off fell at the top of the band, 1 MHz. With XCgp at 0.8 pF it fell from 33.1 to 28.8 dB at tt and from 31.1 to 27.0 dB at sf, and at sf it is now the bench's worst figure. With the 20 pF line on the output the figures moved by at most 0.14 dB (schematic, design-time runs).

## Cause

The soft path's dummy on the inner side, XMryn, is an nfet whose gate is `soft_l`, so it is in inversion in hold, when `soft_l` sits at vdd. Its channel, 0.42 by 10 um, ties the inner node, which carries only 0.35 pF, to a line that follows the supply, and near 1 MHz the buffer's loop no longer removes what it brings in. With XMryn left out, the line-off figures at tt came back to 34.4, 33.5 and 33.1 dB at 0.3, 0.9 and 1.4 V, against 35.1, 33.5 and 33.1 dB without the switch.

## Fix

The psrr bench keeps the switch in hold on the inner node, with the line's 20 pF on the pin, so that `supply_rejection` includes this coupling. A larger XCgp does not cure it. At sf the line-off figure was 26.4 dB with 0.29 pF and 27.0 dB with 0.8 pF. The coupling belongs to the line switch, and a smaller dummy there, or one that is not in inversion in hold, would remove it. On the pin side the dummy XMrxn couples the pin to `soft_l` in the same way, which is why a pin in hold follows the supply by 10% with 9.85 to 9.97% of its load to vdd rather than 10%.
