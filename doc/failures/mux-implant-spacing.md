# Mux implant spacing and the gate contact next to the substrate tap

## Seen

The first DRC run of the mux (`signoff run signoff/mux.toml --only drc,lvs`) gave 12 nsdm.1 and 20 psdm.1 markers from KLayout, and four licon.9 + psdm.5a markers from Magic at the nfet gate contacts of the transmission gates.

## Cause

Each device had its own implant 0.125 um around its diffusion. The inverter and transmission gate nfets of a slice were 0.27 um apart, so their nsdm left a 0.02 um gap against the 0.38 um spacing, and the psdm of the substrate tap columns met the psdm of the pfets at a corner. Magic also holds a poly contact 0.235 um from p diffusion, and the substrate tap counts as such. The nfet gate contact was 0.205 um from the vss tap.

## Fix

Each slice gets one nsdm region over its nfets and one psdm region over its pfets, which abut the implants of the tap columns. An nsdm stripe runs across the block between the rows and the substrate tap columns stop below it, so no two regions of one implant meet at a corner. The rows moved up by 0.05 um, which put the gate contact 0.255 um from the vss tap.
