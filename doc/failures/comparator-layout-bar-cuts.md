# Two contact grids on one gate bar

## Seen

The first DRC run of the comparator gave 41 licon.2 markers (poly contact spacing) from both decks along the pbias bars of the p tail, between its two rows of units.

## Cause

The lower tail row (three units, with the steering device beside it) and the upper row (four units) shared a bar, and each drew its own contacts over it. The two bars had different lengths, so the contacts were centred on two grids and came as close as 0.09 um.

## Fix

Where rows share a bar that their fingers do not share exactly, the rows are drawn without bars and `common_bar` draws one bar over all their fingers with one row of contacts. The sink array, whose second row has a single finger on its right half against two below it, uses it too.
