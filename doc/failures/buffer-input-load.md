# Input pair loading the storage node

The first cut used a pfet input pair of W=16, L=10 with its well tied to the tail. A probe deck that drives `in` with a 100 Hz test signal through the closed buffer measured 90 fF at 0.25 V but 540 fF at 1.45 V and 950 fF at 1.65 V at tt.

Above about 1.1 V the pfet pair is off and the current switch holds the tail, and with it the well, near 1.35 V. The gate then rises above its own well, and the full oxide capacitance of the 160 um² gates loads the 1 pF storage node. This would cut the pump step by up to half at the top levels.

Both pairs now have 32 um² of gate, and the pfet wells are on vdd. The input load is 88 to 141 fF over 0.25 to 1.45 V at every corner. This load is not bootstrapped, so the storage cell must be sized for about 1.1 pF.
