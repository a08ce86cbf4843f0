# Comparator offset step under mismatch

## Seen

With W=2 input pairs and mirrors, the levels testbench with three mismatch samples at tt (`signoff sim signoff/isolevelstore.toml levels --samples 3`) gave inl_mv of 7.1, 7.8 and 19.2 mV, against 0.96 mV without mismatch. In the worst sample the comparator delay was -768 ns on the levels below 0.85 V and +635 ns above 1.0 V, an offset step of about 46 mV at the handover between the input pairs. After a first resize (lvt p pair W=8, n pair W=4, L=4 mirrors), ten samples at tt gave 0.87 to 10.8 mV, a delay spread of up to 791 ns, and one sample that never tripped at level 0.

## Cause

The pairs and mirrors work in weak inversion, where a threshold mismatch refers to the input almost one to one. Below the handover the offset contains the p pair and the four folding mirror devices (1.0 and 1.3 mV per mV), above it only the n pair. The shared summing mirrors also count 1.4 times more below the handover, because the lvt p pair has the lower gm. Each region's offset is absorbed in its own levels, so the difference between the regions shows as a step in the level line. Narrow lvt pfets made it worse, with 5.9 mV sigma at W=2 L=1 against 3.2 mV at W=8 L=1.

## Fix

The comparator is now a folded cascode in which every device of the signal path carries the same current on both sides of the handover, so only the two input pairs and the p-pair sinks set the offset step.

- The tail (12 pbias units, 160 nA) is steered to the n pair above the handover as before, and the n tail is four fifths of it, so both pairs have the same gm (about 1.6 uS).
- The n pair drains feed pfet cascodes from constant sources of 160 nA a side, and the p pair drains feed nfet cascodes. Both cascodes meet at `y1` and `y2`, and an nfet mirror under the p-pair drains turns the difference into a single output.
- Sinks under the p-pair drains carry the p share of the tail, copied from the steering current, so the mirror carries about 100 nA at every common mode. Their gates sit on a quiet bias node, so they are long devices.
- A clamp holds `y2` just below the gain stage trip while the output is low, so the crossing needs little swing. MIM capacitors on the cascode sources spread the charge that a select edge pushes into `y2` (see comparator-select-kick.md).

The input pairs can't be made large enough for the 1.2 mV per-pair budget. Larger pairs bend the level line through the ramp load (see comparator-ramp-loading.md) and pass the 100 fF input budget, so the p pair is four lvt units of W=4 L=2 a side and the n pair two units of W=2 L=2. The offsets at tt, from the sensitivity of the trip point to each threshold and from a DC sweep over 20 mismatch seeds, are:

| part | sigma |
|---|---|
| p pair | 2.8 mV |
| p-pair sinks (below the handover only) | 1.1 mV |
| n pair | 1.7 mV |
| shared devices (mirror, n-pair loads, clamp, gain stage) | 2.9 mV, the same on both sides |
| trip point below the handover (20 seeds) | 4.4 mV |
| trip point above the handover (20 seeds) | 3.6 mV |
| step between the two (20 seeds) | 3.5 mV |

The step is 10 mV at 3 sigma, twice its budget, but the levels stay well inside 9 mV because the step spreads over several levels and only part of it shows as INL. The results below come from a scratch copy of the levels testbench whose ramp capacitor is scaled within the run to 37.5 mV a level, because the ramp trim was not in while the comparator was designed, with ten mismatch samples (`--samples 10`) at each corner. Every sample tripped at all 32 levels. The loop column is the smallest phase margin of the loop testbench.

| corner | inl_mv, no mismatch | inl_mv, 10 samples | delay_ns | delay_spread_ns | delay_spread_ns, worst sample | loop pm_deg |
|---|---|---|---|---|---|---|
| tt | 2.99 | 1.71 to 4.39 | 161 | 21 | 136 | 63.3 |
| ss | 2.31 | 2.14 to 3.31 | 184 | 23 | 141 | 65.3 |
| ff | 3.45 | 1.37 to 5.25 | 160 | 19 | 172 | 62.5 |
| sf | 3.46 | 2.27 to 4.58 | 161 | 18 | 133 | 63.1 |
| fs | 2.40 | 2.27 to 3.48 | 181 | 29 | 149 | 63.8 |

Under mismatch the delay spread is dominated by the offset step (1 mV is 27 ns of ramp), and the longest delay of a sample is 414 ns at ff. The comparator draws 0.70 uA to 0.72 uA at tt while its output is low and 0.52 uA while it is high, and 0.78 uA at most (ff). Its inputs load at most 89 fF (`inp`) and 99 fF (`inn`, at 1.46 V at ss with the output high) at 100 kHz.

The project's levels testbench with the trimmed ramp (`signoff sim signoff/isolevelstore.toml levels --corner C --samples 10`) gives:

| corner | inl_mv, no mismatch | inl_mv, 10 samples | delay_ns | delay_spread_ns |
|---|---|---|---|---|
| tt | 3.49 | 2.93 to 5.59 | 163 | 21 |
| ss | 4.50 | 3.52 to 5.33 | 182 | 24 |
| ff | 4.17 | 3.19 to 5.77 | 159 | 19 |
| sf | 4.48 | 4.39 to 5.34 (nine samples) | 169 | 20 |
| fs | 4.22 | 3.82 to 4.89 | 178 | 28 |

At sf, sample 8 stops with `ramp stops short of level 31`: its free ramp rises 16.907 mV past level 31 against a limit of 16.909 mV. Every sf sample lies within 0.1 mV of that limit, and with the former comparator the nominal sf ramp rose 17.08 mV against 16.97 mV now. The load of the larger pairs on the ramp rises by 16 fF from 1.1 V to 1.45 V at sf, against 9 fF before, which slows the top of the ramp.
