# Comparator handover that followed the supply

## Seen

Common-mode sweeps of the schematic comparator, with its inputs 30 mV apart and the tail and steering currents probed, put half of the tail on the steering device at 0.754 V at ss, 0.999 V at tt and 1.277 V at ff. At tt it moved from 0.821 V at 1.62 V to 1.177 V at 1.98 V, and from 0.940 V at 0 C to 1.091 V at 70 C. Codes 12 to 26 therefore changed input pair when the supply moved after a trim, and each such level moved by the difference of the two pairs' offsets.

## Cause

The steering pfet had its gate on `pbias`, which lies one source-gate voltage below vdd, and it hands the tail over about 75 mV above its gate.

## Fix

The steering gate is now `qm`, the lower diode of the clamp replica, which is referenced to vss and costs no extra current. The device is a W=0.42 L=2 lvt pfet, 1/76 of the pair's W/L, which moves the handover about 0.22 V above `qm`. That offset grows with temperature, so it cancels most of the fall of `qm`. The same sweeps give:

| corner | handover | code | tail source-drain voltage at the handover | n tail drain at the handover |
|---|---|---|---|---|
| tt | 0.742 V | 11.8 | 0.612 V | 0.256 V |
| ss (1.62 V, 0 C) | 0.800 V | 13.3 | 0.301 V | 0.264 V |
| ff (1.98 V, 70 C) | 0.676 V | 10.0 | 0.960 V | 0.256 V |
| sf (1.62 V, 70 C) | 0.706 V | 10.8 | 0.449 V | 0.288 V |
| fs (1.62 V, 0 C) | 0.773 V | 12.6 | 0.512 V | 0.232 V |

At tt the handover lies at 0.753 V at 0 C and 0.722 V at 70 C (0.44 mV/K), and at 0.743 V, 0.742 V and 0.741 V at 1.62 V, 1.8 V and 1.98 V. At ss the p tail still carries 98.9% of the current it carries at 0.3 V, and the n tail 93.4% of its share at the top of the range, where its drain is highest.
