# Open diodes at the ends of gate bars

## Seen

The labelled extraction that showed the vdd short also showed six open diodes. One of the five sd diodes had its drain open, and the qm diode Mqm, the nc diode Mdd2, both pc diodes Mcd1 and Mcd2 and the pt diode Mtd in the top row of the loads had gates of their own.

## Cause

A diode ties its drain column to the gate bar with an li contact placed on the column. Where the column is the last one of the row, it lies 0.14 um beyond the last finger, while the bar's li ends at most 0.035 um beyond it, so the contact's li pad missed the bar by 5 to 35 nm. The bar of the loads' single top row covered only its own finger and stopped short of the pt spine in the middle, which the bars of the row pairs reach across the middle.

## Fix

A diode now draws li from the bar to its contact. Every bar of the load array is drawn out to the middle, where it lands on the pt spine.
