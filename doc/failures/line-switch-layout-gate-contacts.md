# Line switch gate contacts crowding the rows

## Seen

The first DRC run of the line switch (`signoff run signoff/line_switch.toml --only drc,lvs`) matched in LVS but gave three kinds of markers from both decks: poly.2 at the clamp NOR, where the gate_n contact sat 0.025 um below the wide gate of the pfet XMkp2; li.3 at the gate_n contacts of the transmission gate's shared gate line and of the outer pfet dummy, 0.13 to 0.145 um from the pfet source and drain columns above them; and met1.2 where the soft_h riser's via pad stopped 5 nm short of a column's pad on the same track.

## Cause

gate_n ran on the top track of the channel, right under the pfet row. The clamp NOR's pfets are L=0.5 against the nfets' 0.15, so the gate line widens 0.13 um below the pfet diffusion, and a contact on the top track left a notch against it. The W=1 and W=2 pfets of the gate carry one more contact in their columns than the logic's W=0.84 pfets, so their column pads reach 0.065 um further down. Moving gate_n to the bottom track then brought its contact on the switch nfet's line within 0.145 um of the W=1 nfet's columns.

## Fix

gate_n runs on the bottom track and hold on the top one, where only the clamp's own gate and the NOR's output reach it, and the four tracks moved up by 0.03 um, which leaves 0.175 um between a bottom-track contact and the tallest nfet column. The risers of soft_h and soft_l and the input pins stand on the via stacks of the columns or contacts that they leave from, so that no pad stops just short of another on the same net.
