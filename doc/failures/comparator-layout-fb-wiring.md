# Unequal wiring on fb1 and fb2 after the sink array was made common-centroid

## Seen

The extraction of the comparator with its new common-centroid sink array (`signoff run signoff/comparator.toml --only drc,lvs,pex`) gave 26.97 fF of wiring on fb1 and 21.25 fF on fb2, against 27.74 and 26.98 fF in the layout before it.

## Cause

Each row of the sink array runs fb1 and fb2 on their own met2 tracks, from the outermost unit of that half to its spine. In the first and last rows fb1 takes both outer columns and fb2 one inner column, so fb1 ran about 73 um of track and fb2 about 40 um.

## Fix

The fb2 tracks of the first and last rows run further along the row, over the whole row in the first and to x = -9.8 um in the last. The extraction now gives 30.05 fF on fb1 and 29.06 fF on fb2. Running every track over its whole row matched them within 0.8 fF as well, but added 12 fF to each node, which slows the p path.
