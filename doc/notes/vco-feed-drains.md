# VCO feed mirror with held drains

The converter's output device Npout sat at about 0.21 V of source to drain at the crossing slow_passive_low while the reference device Npref sat at 0.40 V, so the 1:1 copy followed the supply (VCO supply pushing at slow with passives at 0.8, Candidate changes). We now hold Npref's drain at ring_feed with a series device and a small amplifier, and scale the sense resistors by 1.09. Supply pushing falls below 0.24 GHz/V at tt, ss, ff and the crossing. The cell is not ready to take: it fails at ss, -40 C, high control, and Kvco falls 6 to 15%.

## What we built

Npref's drain moves from sense to a new node ref_drain. Npout stays one device from vdd to ring_feed.

| Device | Connection | Size | Role |
|---|---|---|---|
| Ncas | ref_drain to sense, gate hold_gate | 12800 fins nmos | series device |
| Nauxa, Nauxb | pair, gates ref_drain and ring_feed | 32 fins each | compares the drains |
| Rauxtail | pair tail to vss | 5k × rscale | 30 to 75 uA |
| Nauxpa1/2, Nauxpb1/2 | stacked pmos mirror load | 128 fins each | lower output conductance |
| Nguard | vdd to hold_gate, gate amp_out | 8 fins pmos | lifts hold_gate when amp_out falls |

- That is 8 transistors and one resistor, with a wire-load capacitor on each of the six new nodes.
- Rbase and R0 to R3 are all 1.09 times their old values, so the band ratios stay.
- Every new device touches ref_drain, hold_gate or amp_out, so the noise bench's feed trace reaches them. We did not run the noise bench.

Two forms we tried and dropped:

- A tail biased from a copy on amp_out. In the converter DC deck the pair's tail then grew with the converter current. The deck found a second state with amp_out at 0.03 V, the pair in triode and Npout at 75 times the reference. The resistor tail has no path from amp_out to the pair.
- A pmos of 400 fins from ref_drain to sense with its gate at vss, beside Ncas (commit c91c168). It fixed the failure at ss, -40 C, 0.45 V below. It also made the converter oscillate at ff and ss, -40 C, band 15, 0.25 V, and the osc bench at ff stopped with a lock error. Commit c0b213a takes it out again, so the cell is the same as at commit 167cc43.

## Runs

All figures are from the schematic.

| Run | What | Tree |
|---|---|---|
| osc A | `signoff sim signoff/eislock.toml osc` at tt, ss, ff and at ss with rscale = cscale = 0.8 | commit 167cc43, whose cell is the same as c0b213a |
| osc B | the same four runs | commit c91c168, with the bypass |
| conv DC | the cell with ring_feed held by a source, supply at ±10 mV | hand deck, final cell |
| ring tran | the cell alone with its ring, 3 to 6 ns, supply ramped in 50 ps or 3 ns | hand deck, final cell |
| conv AC | the cell with ring_feed held, AC from ring_feed to ref_drain and from vctrl to Npout's current | hand deck, final cell |
| conv step | the same deck, 2 mV step on vctrl, 8 ns | hand deck, final cell |

The hand decks use the kit's ngspice cards with the osc bench's header values and are not kept here. The "old" columns of the hand decks use the cell of commit f921ffb.

## Oscillator bench

Before is the cell of commit f921ffb, with figures from VCO supply pushing at slow with passives at 0.8 (Try 1 table and Runs) and from the earlier signoff runs named there. After is osc A.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | crossing before | crossing after |
|---|---|---|---|---|---|---|---|---|
| supply_pushing_ghz_per_v | 0.344 | 0.208 | 0.649 | 0.074 | 0.120 | 0.236 | 1.119 | 0.071 |
| supply_pushing_50mhz_ghz_per_v | | 0.147 | 0.606 | 0.069 | | 0.174 | 1.019 | 0.079 |
| kvco_ghz_per_v | 17.02 | 15.16 | 15.56 | 14.68 | 19.40 | 16.58 | 16.18 | 14.40 |
| range_bottom_ghz | 1.891 | 1.944 | 1.384 | 1.384 | 2.761 | 2.954 | 2.627 | 2.655 |
| range_top_ghz | 11.99 | 11.79 | 8.727 | 8.630 | 16.88 | 16.61 | 13.78 | 14.48 |
| band_overlap_pct | 74.0 | 71.6 | 71.4 | 70.1 | 77.2 | 73.8 | 73.3 | 73.4 |

- The worst pushing case is now the 6.4 GHz lock point at tt, ff and the crossing and the 4.0 GHz point at ss. Every static pushing figure of osc A is negative (frequency falls with supply), where the old crossing figures were positive.
- The crossing falls from 1.119 to 0.071 GHz/V and ss from 0.649 to 0.074 GHz/V. tt falls from 0.344 to 0.208 GHz/V.
- ff rises from 0.120 to 0.236 GHz/V. tt and ff stay above the 0.15 GHz/V we aimed for. The converter DC run gives -2.3%/V at tt and -3.3%/V at ff against +2.4%/V at the crossing, so the converter's remaining share has the sign of the bench figure there. We have not split the figure further.
- Kvco falls 6% at ss, 11% at tt and the crossing, and 15% at ff. The old mirror's ratio rose with control (0.87 at 0.25 V to 0.95 at 0.45 V, tt, band 6, ring tran), which added about a tenth to the slope. With that ratio held near 1, one resistor scale cannot keep both the lock currents and the slope.
- Range bottom at ff rises 7% and range top at the crossing 5%. The other range figures stay within 3%. Band overlap falls by up to 3.4 points (ff).

osc B, with the bypass, for comparison. tt 0.237, ss 0.082 and the crossing 0.057 GHz/V, with Kvco and range figures within 1.5% of osc A. At ff the bench stopped with a lock error.

## Converter figures

conv DC, output current change per volt of supply, stepping down and up, ring_feed held at the value the final cell's ring gives.

| Point | Old down / up (%/V) | New down / up (%/V) | New Npout over Npref |
|---|---|---|---|
| crossing, band 6, 0.3369 V, ring_feed 0.4713 V | 41.1 / 35.2 | 2.4 / 2.0 | 0.992 |
| tt, band 6, 0.35 V, ring_feed 0.433 V | 5.8 / 4.8 | -2.3 / -2.2 | 0.995 |
| ss, band 1, 0.3655 V, ring_feed 0.45 V | 29.0 / 22.9 | 0.2 / 0.1 | 0.993 |
| ff, -40 C, band 8, 0.3425 V, ring_feed 0.40 V | 0.9 / 0.8 | -3.3 / -3.0 | 0.995 |

conv AC, ring_feed to ref_drain. The closed-loop -3 dB frequency of the drain hold stands for the amplifier loop's unity-gain frequency. We did not break the loop to measure it directly.

| Point | -3 dB (MHz) | Peak over DC gain |
|---|---|---|
| crossing, band 6, 0.3369 V | 750 | 1.09 |
| tt, band 6, 0.35 V | 631 | 1.94 |
| ss, 125 C, band 0, 0.45 V | 596 | 1.00 |
| ff, -40 C, band 15, 0.25 V | 596 | 5.6 |
| ss, -40 C, band 15, 0.25 V | 501 | 8.3 |
| ff, -40 C, band 15, 0.45 V | 119 | 2.1 |

- At ff, -40 C, band 15, 0.45 V, ring_feed (0.42 V) lies close to sense. The hold gives up there and the cell runs as before.
- The peaks at -40 C sit at 3 to 4 GHz, where the converter's own loop already peaks up to 7.8 times in the old cell.
- vctrl to Npout's current stays within 0.7 to 1.8% of its DC value at 100 MHz, with 3 to 6 degrees of phase, at five of the six points (0 to 0.2% and 1 to 3 degrees in the old cell). At ff, -40 C, band 15, 0.45 V it is 12.7% and 8 degrees. By 300 MHz it rises 5 to 12%, and 24% at that point. The PLL's 10 to 12 MHz is far below.

conv step, ringing left 0.5 ns and 7 ns after a 2 mV step, as a share of the step.

| Point | Old, 0.5 ns | Old, 7 ns | New, 0.5 ns | New, 7 ns |
|---|---|---|---|---|
| ss, -40 C, band 15, 0.25 V | 3.54 | 0.12 | 4.21 | 0.22 |
| ff, -40 C, band 15, 0.25 V | 3.54 | 0 | 4.61 | 0.01 |
| tt, band 6, 0.35 V | 2.97 | 0 | 3.82 | 0 |

The cold low-current ringing was there before. The hold slows its decay a little.

## Start-up and the failure at ss, -40 C

ring tran, supply ramped in 50 ps and in 3 ns, bands 0 and 15, control 0.25 and 0.45 V, at tt 25 C, ss 125 C, ss -40 C and ff -40 C.

- Both ramps reach the same state at every point, within 0.7% of Npout's current, and 1.5% at ss, -40 C, band 15, 0.25 V, where the converter still rings at 5 ns.
- At tt, ss 125 C and ff -40 C Npout over Npref lies between 0.991 and 1.008.
- At ss, -40 C, 0.45 V it does not. Sense sits at 0.40 V, Ncas cannot pass the reference with its gate at 0.665 V, ref_drain rises to 0.656 V and Npout carries 2.2 times (band 0) and 3.0 times (band 15) the reference. The reference current itself holds at 4.9 and 3.5 mA.
- At ss, -40 C, 0.25 V the hold works (band 0 and 15, ratio 0.997 and 0.998).
- The osc bench runs ss at 125 C only, so none of its figures shows this.

With ring_feed swept by a source from 0.1 V to vdd (conv DC), the reference current holds within 1.3% at tt, the crossing and ff -40 C. Where ring_feed falls below sense the copy returns to the old ratio within 1%. At ss, -40 C, band 0, 0.45 V the copy stays above 5 times the reference for ring_feed up to 0.6 V.

## Not done

- The failure at ss, -40 C, high control is open. A bypass at vss fixes it and makes the cold corners oscillate. Options we have not tried are a pmos series device, a larger Ncas, or a bypass gated by the hold amplifier's own output.
- Kvco is 6 to 15% below before, outside the 2% we aimed for.
- We did not run the drift, noise, loop, crossings or wireload benches with this cell, nor the osc bench at other temperatures.
