# Stores moved by a supply step

## Seen

The store is the gate of the buffer's input pairs. With the pfet pair in a well on vdd, the supply bench (free store, supply stepped in 20 us to the other end of 1.62 to 1.98 V, move read 100 us after each step) moved the stores by 5.8 to 11.7 mV at tt and 12.9 to 22.8 mV at ff, from 0.3 to 1.46 V, and the moves stayed after the step (schematic, design-time). With the pair in its own well the same bench moved no store by more than 0.61 mV at tt and 0.82 mV at ss, but by 1.12 mV at ff and 1.05 mV at sf, both at 1.46 V, against the 1.0 mV of `supply_step` (schematic, design-time). With the storage cell extracted the same bench gave 1.22 mV at ff and 1.14 mV at sf.

## Cause

At 1.46 V and 1.62 V the idle pump pfet in the storage cell is near inversion, and its gate line `pump_p` and its well follow vdd. Holding the store and the two pair gates on separate ideal sources through a step from 1.98 to 1.62 V (ff, schematic) gave the charge that each takes from the supply: 0.76 fC into the storage cell, 0.21 fC into the pfet pair and 0.22 fC into the nfet pair, against about 1.0 pF of store. Below 1.17 V the cell takes 0.16 to 0.24 fC. The pfet pair couples through its well, whose tail rises by 1.4 mV because the tail sources (L=2) and the nbias diode's source carry 1.5% and 1.05% more current at the higher supply. The nfet pair's gate-source voltage falls by 1.8 mV, mostly because its drain at `fold_pr` follows vdd through `pcas`. The extracted cell adds 0.26 fF from the store to vdd and 0.18 fF to `pump_p` in its wiring, about 0.1 mV.

## Fix

The pfet pair and its current switch XMsw share a well tied to `tail_p`, so that the switch has no body effect, and the nfet pair is W=1 L=16, a quarter of the old overlap onto `fold_pr`. The row still failed at ff and sf until the storage cell was redrawn with a shorter pump pfet, which brings the largest move with the cell extracted to 0.95 mV at ff and 0.90 mV at sf (Supply step through the idle pump pfet). The own well costs droop under mismatch. The hold bench's worst of 10 samples at sf and 70 C (storage cell extracted) rose from 59.6 mV/s on the landed buffer to 111.6 mV/s with the well alone, 117.7 mV/s with an nfet pair of W=2 L=16 and 158.7 mV/s with W=1 L=16, against the limit of 200 mV/s, because the buffer's offset at 1.46 V reaches the idle pfet (3.7 mV in the worst sample). With the redrawn storage cell and the line switches in place, the worst of the same 10 samples is 90.3 mV/s (sample 6, design-time run of the present design), and the supply bench's largest move is 0.952 mV at ff (Supply step through the idle pump pfet). Three changes to the buffer were tried and dropped. Tail sources of W=8 L=8 raised the move at ff to 1.31 mV, a mirror of W=8 L=8 into the nbias diode raised it to 1.30 mV, and an nfet pair of W=0.42 L=16 cut it to 0.96 mV but raised the buffer's offset to 2.4 mV at 1 sigma at 1.46 V (tt, 10 samples) against 1.4 mV with W=1.
