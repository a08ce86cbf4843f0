# Class-AB pfet starved by its bias stack

In the first cut the class-AB control pfet (XMabp), its bias diode and the level-shift device were regular pfet_01v8 with the bulk on vdd. The loop bench at tt gave a phase margin of 42 to 44 degrees over the whole output range.

The gate of XMabp sits two pfet source-gate voltages below vdd. With the body effect of a source near mid-supply, the pfet bias stack needed about 1.7 V, so its nbias sink was pushed into triode (`ab_p` at 13 mV) and XMabp carried about 1 nA against 14 nA in XMabn. Only the nfet side of the floating pair conducted, so the signal from the top branch never reached the nfet output gate.

XMabp, XMdp2 and XMfp are now pfet_01v8_lvt devices, each in its own well tied to its source. `ab_p` sits near 0.6 V at tt, both control devices carry 7 to 8 nA, and the margin rose above 60 degrees.
