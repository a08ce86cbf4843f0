# Level grid moving with the supply at a fixed trim

## Seen

The fixed-trim entry of the levels bench trims at 1.8 V and 27 C and keeps the code at the corner's own supply and temperature. On the ramp whose mirror input was a diode of eight W=4 L=10 (`signoff sim signoff/isolevelstore.toml levels --corner sf --samples 0 --at fixed_trim=1`, comparator and mux extracted, design-time), it gave Δ = 36.89 mV at sf, below the 37.125 mV of the level-spacing rows, and moved level 31 by -19.9 mV against its place at 1.8 V and 27 C; at ff it gave Δ = 37.79 mV and moved level 31 by +11.4 mV. A DC sweep of the ramp alone at code 64 and tt, charging into 0.3 to 1.46 V, moved its mean current by -0.47% at 1.62 V and +0.44% at 1.98 V against 1.8 V.

## Cause

The mirror's input was a diode, whose drain sits one gate voltage below vdd, while the charging devices see the ramp, a voltage from vss. Through an output conductance of about 1/(40 V), the mirror ratio followed vdd.

## Fix

Seven of the eight input devices are now replicas of a charging device with their drains on a node x, and the base sink and the trim ladder draw their current from x. An nfet (XMa) holds x one gate voltage below a bias made from two copies of it, 0.37 to 0.51 V over the corners, and the eighth input device stays a diode that carries XMa's current. Seven eighths of the input then see a drain voltage set from vss, as the charging devices do. Nothing was added in series with the charging source, so its headroom at 1.62 V is unchanged. In the same DC sweep the current at code 64 now moves by -0.07% and +0.03% at 1.62 and 1.98 V (tt). With the ladder cells also redrawn (see the note on the trim ladder drifting with temperature) and the mirror started by XMst (see the note on the ramp mirror stuck off at power-up), the fixed-trim entry gave, with the same command at each corner:

| corner | trim code at 1.8 V, 27 C | Δ at the corner | INL | level 31 against 1.8 V, 27 C |
|---|---|---|---|---|
| tt | 66 | 37.50 mV | 3.74 mV | 0 |
| ss (1.62 V, 0 C) | 93 | 37.37 mV | 3.08 mV | -5.76 mV |
| ff (1.98 V, 70 C) | 42 | 37.65 mV | 4.53 mV | +3.32 mV |
| sf (1.62 V, 70 C) | 63 | 37.28 mV | 4.05 mV | -9.07 mV |
| fs (1.62 V, 0 C) | 68 | 37.30 mV | 3.22 mV | -6.10 mV |

Ten mismatch samples each gave Δ from 37.22 to 37.44 mV at ss and from 37.56 to 37.73 mV at ff, and INL at most 5.22 mV (ss) and 6.39 mV (ff) (design-time runs with `--samples 10`).

Of the -9.07 mV that level 31 still moves at sf, about 4 mV is the ramp's charging current, -0.29% at code 64 from 1.8 V and 27 C to 1.62 V and 70 C; the rest lies in the comparator, whose delay and pair handover follow the supply and temperature, and in the ramp capacitor, which these runs do not separate.
