# Every mux port shorted to the substrate

## Seen

The first `signoff extract signoff/mux.toml mux` reported vdd, vss, every input and sel0 shorted on the substrate's net, and every device in the extracted netlist had all four terminals on that one net. The li and met1 pads of the rails ran from x = 0 to 11 um, on whole microns, past the 10.78 um tap.

## Cause

The contact stack in layout/draw.py copied its box with `db.DBox(box)`. Given a DBox, KLayout's Python binding takes the constructor from an integer Box, so the copy was rounded to whole microns before the pads were joined to it. Pads then spread over their neighbours on every level.

## Fix

The stack copies with `box.dup()`. Never build a DBox from another DBox in these scripts.
