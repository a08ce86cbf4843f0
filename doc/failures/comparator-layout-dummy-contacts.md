# Dummy contacts too close to the mirror bar and the sd landing

## Seen

The first `signoff run signoff/comparator.toml --only drc,lvs,pex` of the comparator with its dummies on the rows' own diffusions gave two poly.2 markers from KLayout and six from Magic at both ends of the y1 bar of the mirror, and one ct.2 marker from KLayout and three mcon.2 markers from Magic where the sd spine landed on the sd bar of the n tail row.

## Cause

At the row's own pitch the dummy's gate contact lies 0.28 um from the outer active finger. The stack over the y1 bar stretches the poly pad 0.08 um past the outer fingers, which left 0.20 um of poly to the dummy's contact against 0.21 um. The sd spine had moved to the right end of the sd bar, where its mcon sat 0.03 um from the mcon that ties the last sd diode's drain to the bar.

## Fix

The mirror's bar is contacted over a box 0.1 um inside its outer fingers, so its pad ends within them. The sd spine lands at x = 20.9 um, 0.5 um inside the end of the bar. DRC is clean and LVS matches.
