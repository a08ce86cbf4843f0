# Ramp mirror stuck off at power-up

## Seen

The first ramp with a replica mirror input (see the note on the level grid moving with the supply at a fixed trim) took the gate of its follower XMa from one more mirror output alone. A design-time transient of the bias and ramp from 0 V on every node (`uic`), with the supply and the trim's upper bit rising to 1.8 V in 20 us and the ramp held at 0.3 V, left the charging current below 0.4 pA after 400 us at all five process corners (27 C), with the gate line at vdd. The operating points of the levels bench still found the running state, so no bench saw it.

## Cause

With the gate line at vdd the mirror output that feeds XMa's gate is off, so XMa is off and nothing pulls the gate line down. The loop through XMa has a second stable state with no current.

## Fix

XMst, an nfet from vdd to XMa's gate with its own gate on the gate line, lifts that gate while the gate line sits near vdd. In the same transient the charging current then reached 35.6 to 36.9 nA at 100 us and 36.4 to 37.6 nA at 400 us at the five process corners, against 36.4 to 37.6 nA in the DC operating point. Once the mirror runs, XMst lies 0.3 V or more below its threshold.
