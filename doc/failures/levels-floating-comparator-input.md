# Levels bench: an operating point that failed with the comparator input floating

## Seen

With the comparator steered from `qm`, one level transient near the top of the levels bench found no operating point at fs: in one mismatch sample (level 30, input 1.432 V) and in the fixed-trim entry with the bias generator extracted (its trim check at level 31). Dynamic and true gmin stepping and source stepping all failed, ngspice fell back to its transient operating point, which left the bias lines far from their values (pbias 1.59 V against 0.74 V), and the comparator never tripped, so the run gave no value. The same deck cut down to that one level failed at inputs of 1.4315, 1.43195 and 1.433 V and found its point at 1.431, 1.4325 and 1.435 V.

## Cause

The bench. At time zero no select is high, and the levels deck had no park, so the comparator's `cell` input was held only by the leakage of the four open mux gates: in the point that converged at a gmin of 1e-13 S it sat at 0.83 V, set by femtoamperes. With the configuration's gmin of 1e-15 S that node has almost no conductance to anything, and Newton's iteration on it is ill-conditioned, so whether it converges depends on the last digits of the other nodes. A gmin of 1e-13 or 1e-12 S cured it, but moved the free ramp's levels by about 0.4 mV through the extra junction conductance on the ramp node. The memory itself never leaves that node floating: the park holds it at vss between selects.

## Fix

The levels deck instantiates the park on the comparator input, driven by the same four selects, as the memory does. Every level transient now starts from a defined node (vss until `sel0` rises, then the cell input through the mux), and the operating point converged by plain Newton at every input tried. The levels bench at fs with its ten mismatch samples and the fixed-trim entry with its ten samples then ran through with the bias generator extracted (design-time run build/lv_fs_bx: level_spacing_fixed_trim_mismatch 37.201 to 37.416 mV, level_inl_mismatch 3.08 to 4.81 mV).
