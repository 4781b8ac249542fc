# VCO supply pushing at slow with passives at 0.8

The crossing slow_passive_low (ss devices, 0.665 V, 125 C, rscale = cscale = 0.8) reads 1.119 GHz/V of supply pushing against the 1.0 GHz/V of the row supply_pushing, which is set at tt, ss and ff only (Crossings, first section). We traced the figure to the converter's output device and tried one cell change on a scratch copy. The change is not in the product.

## Runs

All figures are from the schematic.

| Run | What | Tree |
|---|---|---|
| base | `signoff sim signoff/eislock.toml osc --corner ss --at rscale=0.8 --at cscale=0.8` | commit cd636e5 |
| probes | the osc bench's deck at the lock points, with 0 V probes in the drains of Npout and Npref | cd636e5 cells, crossing header |
| ideal feed | the same deck with Npout's current replaced by an ideal source at the lock current | cd636e5 cells, crossing header |
| converter DC | the converter alone at its operating point, with ring_feed held at the ring's average | cd636e5 cells, crossing header |
| try 1 | the osc bench at the crossing and at ss, with Npref and Npout at 12800 fins each | scratch copy of cd636e5 |

The probe, ideal feed and converter DC decks are design decks run by hand and are not kept here.

## Where the figure comes from

The base run gives 1.1188 GHz/V, the same as the crossings run. The worst case is the 6.4 GHz lock point at 0.665 V, stepping down, in band 6 at 0.3369 V. The same lock point reads 0.971 stepping up, 0.435 at 0.735 V, and the 4.0 GHz point (band 13, 0.342 V) reads 0.471 at 0.665 V.

At that lock point and control, with the supply at 0.655, 0.665 and 0.675 V (probes run):

| Quantity | 0.655 V | 0.665 V | 0.675 V |
|---|---|---|---|
| Frequency (GHz) | 6.3913 | 6.4025 | 6.4122 |
| Npout current (mA) | 3.7892 | 3.8000 | 3.8096 |
| Npref current (mA) | 4.2483 | 4.2481 | 4.2479 |
| ring_feed (V) | 0.4551 | 0.4556 | 0.4560 |
| sense (V) | 0.2635 | 0.2635 | 0.2635 |

- The reference current holds within 0.01% and sense within 0.1 mV, so the amplifier, the DAC resistors and their switches are not the path.
- The output current rises 1.08 mA/V, 28% per volt. Npout sits at 0.209 V of source to drain and Npref at 0.402 V, so the 1:1 mirror delivers 0.894 of the reference and that share follows the supply.
- With the ring on an ideal source at the lock current (ideal feed run) the frequency moves −0.08 GHz/V. Holding the ring's pmos bulks or the restorer's supply at 0.665 V removes none of it. Holding the band bits at 0.665 V removes all of it, so it is the bank switches' gate drive.
- The ring gives 1.121 GHz/mA at the lock point (±1% of the current). The converter's share is 1.08 mA/V × 1.121 GHz/mA = 1.21 GHz/V, the ring's −0.08 GHz/V, together 1.13 GHz/V against 1.12 measured.
- The converter DC run with ring_feed held gives 1.19 mA/V stepping down, close to the 1.08 mA/V with the ring, whose 40 Ω at ring_feed barely moves that node. Npout's own output conductance there is 3.0 mS, 79% of its current per volt. The amplifier lifts amp_out 10.3 mV for each 10 mV of supply to hold Npref, which takes back part of it.

## Why it grows with the passives at 0.8

At rscale = cscale = 0.8 the bands run about 2.2 times as fast at the same control as at ss, so the bench locks 6.4 GHz in band 6 rather than band 1. That band switches more capacitance onto each ring node.

| | ss corner, band 1 | Crossing, band 6 |
|---|---|---|
| Fixed and bank capacitance per node (fF) | 1.2 × 238 = 286 | 0.8 × 428 = 342 |
| Npout current at 6.4 GHz (mA) | 3.18 | 3.80 |
| ring_feed (V) | 0.430 | 0.456 |
| Npout source to drain at 0.665 V (V) | 0.235 | 0.209 |
| Output current per volt of supply | 17% | 28% |
| Pushing, 0.665 V, down (GHz/V) | 0.65 | 1.12 |

The ss column is the probes deck at band 1 and 0.361 V with the ss corner's header (6.387 GHz). The current at 6.4 GHz follows the node capacitance, and the higher current needs a higher ring_feed. Npout works in moderate inversion with 0.200 V from source to gate, and its conductance per unit current rises steeply as its source to drain voltage falls from 0.235 to 0.209 V.

## Candidate changes

Converter DC run at the crossing's 6.4 GHz lock point, ring_feed held at 0.4556 V. Output current change per volt of supply:

| Change | Npout over Npref | Down (%/V) | Up (%/V) |
|---|---|---|---|
| none | 0.894 | 31.5 | 27.2 |
| 10 Ω between Npref and sense | 0.914 | 29.6 | 25.4 |
| 20 Ω between Npref and sense | 0.934 | 26.4 | 22.6 |
| 45 Ω between Npref and sense | 0.999 | 0.8 | 0.7 |
| Npref and Npout at 12800 fins | 0.891 | 22.1 | 19.0 |
| Npref and Npout at 25600 fins | 0.885 | 17.2 | 14.8 |

- A resistor that puts Npref's drain at ring_feed removes the converter's share, but it raises the output current by 12% at this point and by about 8% at ss, where the ratio is 0.922, and with it every band and Kvco. A smaller resistor does little, as the conductance is steep only near ring_feed.
- Twice the fins on both mirror devices keeps the 1:1 ratio and the current. It lowers the gate drive by 35 mV and Npout's conductance per unit current with it.

## Try 1, Npref and Npout at 12800 fins

osc bench, scratch copy of cd636e5 with only those two lines changed, schematic.

| Figure | Crossing, cd636e5 | Crossing, try 1 | ss, cd636e5 | ss, try 1 |
|---|---|---|---|---|
| supply_pushing_ghz_per_v | 1.1188 | 0.7644 | 0.6489 | 0.4381 |
| 6.4 GHz, 0.665 V, up | 0.9709 | 0.6541 | | 0.3824 |
| supply_pushing_50mhz_ghz_per_v | 1.0188 | 0.6838 | 0.6061 | 0.4091 |
| kvco_ghz_per_v | 16.177 | 16.575 | 15.564 | 15.803 |
| kvco_vctrl_v | 0.3369 | 0.3358 | | 0.3611 |
| range_top_ghz | 13.781 | 13.970 | | 8.777 |
| range_bottom_ghz | 2.627 | 2.631 | | 1.391 |
| band_overlap_pct | 73.32 | 73.83 | | 71.55 |

The ss figures of cd636e5 are those of the quieter loop's signoff run (VCO supply pushing, section On the quieter loop) and, for Kvco, the 0.15 fF column of Wire-load sweep. The worst case stays the 6.4 GHz point at 0.665 V stepping down in all four runs.

- The crossing moves from 1.119 to 0.764 GHz/V.
- ss moves from 0.649 to 0.438 GHz/V, so the change also lowers the row's own worst corner by a third.
- Kvco rises 2.5% at the crossing and 1.5% at ss. In the converter DC run both the reference and the output current rise 0.6 to 1% at the same control with the wider mirror. We have not traced why.
- We have not run tt and ff with it. Their pushing should fall as at ss, since they share the mechanism, but that is not measured.

## Not done

- The change is not in the product. The cell still has 6400 fins on Npref and Npout.
- Taking it needs the osc bench at tt, ss and ff, the drift bench at every corner, the noise bench for the converter's share of the ring's noise and the ripple jitter, the loop benches for the bandwidth and phase margin with the new Kvco, and make crossings and make wireload. We ran none of these with it except the osc bench at ss and at the crossing.
- The amplifier now drives twice the gate capacitance on amp_out. The oscillator bench reads edges from 2 ns on the amplifier's settling at slow devices, −40 C and 0.25 V, which needs checking again.

## Replaced by the held-drain mirror

The wider mirror of try 1 is replaced. The note VCO feed mirror with held drains holds Npref's drain at ring_feed instead, with cascodes on its amplifier's pair. That cell is in the product since commit 0d1414c, and make crossings on it reads 0.195 GHz/V at this crossing (Crossings of the specification's ranges).
