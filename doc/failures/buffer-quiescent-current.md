# Output current rising with the level

The summing branches carry the fixed top current less half the nfet pair current, so their current fell as the nfet pair took over the tail. The class-AB loop sets the output current inversely to the current in XMabp and XMabn. In the DC sweep of the closed buffer at tt the output current rose from 260 to 520 nA between 0.25 V and 1.65 V. Once the tail was doubled to 52 nA to reduce offset, the branch current at the top levels fell to 8 nA, the output current reached 870 nA and the buffer drew 1.06 uA, above its 0.85 uA budget.

Tracking sources (XMtc, XMta, XMtb, XMtl, XMtr) now copy the current-switch current and return half of it into each top fold. The branch current stays near 14 nA at every level, the output current varies only from 330 to 480 nA over all corners, and the buffer draws 0.47 to 0.75 uA.
