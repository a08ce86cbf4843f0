# Crowded contacts and low-threshold implants in the comparator

## Seen

The first DRC run of the comparator gave li.3, mcon.2, met1.2 and via2.1a_b markers from both decks at two places: where the z track of the n cascode band met the first output inverter's gate, and where nc landed on its spine beside the drain of the nc diode Mdd2. It also gave two lvtn.2 markers between the pc diodes Mcd1 and Mcd2, and between Mcd2 and the dummy of the p cascodes.

## Cause

The z track and the inverter's gate bar landed on the z spine 0.12 um apart, and the two nc landings 0.17 um apart, so their contact stacks overlapped without merging. The lvt devices had their own lvtn 0.18 um around them, and the gaps between those regions were 0.26 and 0.23 um against 0.38 um.

## Fix

The inverters are placed so that the first gate bar lands on the z track itself, and the z spine and the inverters moved 0.3 um to the right, clear of the qm diode's contact. The nc diode's drain lands at the height of the nc bar's landing, with Mdd2 and its neighbours 0.2 um further out. One lvtn region covers both pc diodes, and the pair moved 0.5 um away from the dummy.
