# VCO feed mirror with held drains

The converter's output device Npout sat at about 0.21 V of source to drain at the crossing slow_passive_low while the reference device Npref sat at 0.40 V, so the 1:1 copy followed the supply (VCO supply pushing at slow with passives at 0.8, Candidate changes). We now hold Npref's drain at ring_feed with a pmos series device and a small amplifier, and scale the sense resistors by 1.09. The amplifier's pair has cascodes, since without them its load passed the supply into the hold. A first form with an nmos series device failed at ss, -40 C, high control. It stays below as history.

## What we built

Npref's drain moves from sense to a new node ref_drain. Npout stays one device from vdd to ring_feed. The cell is that of commit 0d1414c, which is the cell of commit ac6c38b with the pair's cascodes.

| Device | Connection | Size | Role |
|---|---|---|---|
| Npcas | pmos, ref_drain to sense, gate hold_gate | 51200 fins | series device |
| Nauxa | pair, gate ring_feed, drain aux_da | 64 fins | compares the drains |
| Nauxb | pair, gate ref_drain, drain aux_db | 64 fins | output falls as ref_drain rises |
| Ncasa, Ncasb | cascodes, gates on ring_feed, to aux_mirror and hold_gate | 1024 fins each | pair drains stay off the supply |
| Rauxtail | pair tail to vss | 500 × rscale | 180 to 350 uA |
| Nauxpa1/2, Nauxpb1/2 | stacked pmos mirror load | 128 fins each | lower output conductance |
| Nguard | pmos, hold_gate to vss, gate amp_out | 16 fins | clamps hold_gate when amp_out falls |

- That is 10 transistors and one resistor, with a wire-load capacitor on each of the eight new nodes (ref_drain, hold_gate, aux_tail, aux_da, aux_db, aux_mirror, aux_pa, aux_pb).
- Npcas's gate drive is ref_drain less hold_gate, so it does not run out of drive when sense rises at high control.
- When ring_feed falls to sense the pair pulls hold_gate low, Npcas turns fully on and the cell runs as the old cell did.
- The pair's output cannot fall below its tail, about ring_feed less the pair's Vgs. Npcas is large so that its Vsg at the reference current stays below that.
- Nguard is still needed, in a new form. Without it the cell latched at ss, -40 C, 0.45 V with ring_feed and ref_drain both near 0.65 V, Npref out of drain voltage and Npout at 1.9 to 3.3 times the reference. As amp_out falls, Nguard pulls hold_gate down and Npcas takes the current again. Nguard is off in normal operation.
- The reference currents match those of the nmos form within 0.1% (ring tran), so the resistor scale stays at 1.09.
- Every new device touches ref_drain, hold_gate or aux nodes fed from ring_feed, so the noise bench's feed trace reaches them.

Sizes we tried on the way (hand decks, ss, -40 C).

| Npcas | Pair | Rauxtail | Result |
|---|---|---|---|
| 12800 | 128 | 5k | hold_gate stops at the pair's tail, ratio 1.93 at band 0, 0.45 V |
| 25600 | 16 or 32 | 1k, with Nguard | ratio 1.01 everywhere, but the converter's 3 GHz ringing at band 15, 0.25 V decays only from 91 to 15 uA in 7 ns |
| 12800 | 32 | 1k, with Nguard | the converter oscillates at band 15, 0.25 V |
| 51200 | 32 | 500 or 1k | damped, hold bandwidth 422 to 562 MHz |
| 51200 | 64 | 500 | chosen |

## Earlier forms

- nmos series device Ncas (12800 fins, ref_drain to sense, gate hold_gate) with the pair inputs the other way round and Nguard as an 8 fin pmos from vdd on amp_out (commits 167cc43 and c0b213a). Pushing fell to 0.208, 0.074, 0.236 and 0.071 GHz/V at tt, ss, ff and the crossing (osc A). At ss, -40 C, 0.45 V sense sat at 0.40 V, Ncas could not pass the reference with its gate at vdd, ref_drain rose to 0.656 V and Npout ran 2.2 (band 0) and 3.0 (band 15) times the reference (ring tran, nmos form).
- A pmos of 400 fins from ref_drain to sense with its gate at vss, beside Ncas (commit c91c168). It fixed that point but made the converter oscillate at ff and ss, -40 C, band 15, 0.25 V, and the osc bench at ff stopped with a lock error (osc B). Commit c0b213a took it out again.
- A tail biased from a copy on amp_out. The converter DC deck found a second state with amp_out at 0.03 V, the pair in triode and Npout at 75 times the reference. The resistor tail has no path from amp_out to the pair.

## Runs

All figures are from the schematic.

| Run | What | Tree |
|---|---|---|
| osc C | `signoff sim signoff/eislock.toml osc` with `--corner tt`, `--corner ss`, `--corner ff`, `--corner ss --at rscale=0.8 --at cscale=0.8` and `--corner ss --at temp=-40` | commit ac6c38b |
| osc A | the first four of those runs | commit 167cc43, nmos form |
| osc B | the same four runs | commit c91c168, nmos form with the bypass |
| ring tran | the cell alone with its ring, 3 ns (table) or 6 ns (ramps), supply ramped in 50 ps or 3 ns, averages over the last 1 ns | hand deck, cell of ac6c38b |
| conv DC | the cell with ring_feed held by a source at the ring's value, supply at ±10 mV | hand deck, cell of ac6c38b |
| conv AC | the cell with ring_feed held, AC from ring_feed to ref_drain | hand deck, cell of ac6c38b |
| conv step | the same deck, 2 mV step on vctrl, 8 ns | hand deck, cell of ac6c38b and of f921ffb |
| osc D | `signoff sim signoff/eislock.toml osc` at `--corner tt`, `ss` and `ff` | commit 0d1414c |
| benches D | `signoff sim signoff/eislock.toml` noise and drift at tt, ss and ff | commit 0d1414c |
| benches C | the same noise and drift runs, and loop at tt, ss and ff | commit d8bf607, cell of ac6c38b (loop at ff with the model's 15-digit record) |
| noise old | noise at ss with the same feed fit | commit 41e8cb7, old mirror, feed fit to 200 MHz |
| push split | the ring, converter and output buffer alone, 5 ns, the supply at ±10 mV about the corner's, frequency from 2 ns, some devices' supply pins on a fixed source | hand deck, cell of d8bf607 and variants |

The hand decks use the kit's ngspice cards with the osc bench's header values and are not kept here.

The converter figures and the start-up runs below are of the cell of ac6c38b, before the cascodes. The cascodes changed the frequency by less than 0.35% at the eight points of those tables (push split, 6 ns from a 50 ps ramp, steady over the last 3 ns).

## Cascodes on the hold pair

The cell of ac6c38b met the 0.15 GHz/V target at tt, ss and ff in the osc bench, but at ff near 4.0 GHz its pushing of 0.094 GHz/V still gave the noise bench a ripple time error of 1.89 ps at N = 10 (benches C), over the 1.5 ps of the row ripple_jitter. push split put the hold amplifier's four load devices on a fixed supply and the pushing at ff near 6.4 GHz fell from +0.152 to -0.010 GHz/V. The load passes the supply, since its diode node follows vdd while hold_gate is held by Npcas, so the two pair devices see different drain voltages. Band switch drivers, pmos bodies and the guard changed nothing.

push split, ff at -40 C (GHz/V).

| Pair | 4.0 GHz, 0.735 V | 6.4 GHz, 0.735 V | 4.0 GHz, 0.665 V | 6.4 GHz, 0.665 V |
|---|---|---|---|---|
| 64 fins, no cascode (ac6c38b) | +0.094 | +0.139 | +0.099 | +0.146 |
| two 128 fin devices stacked | +0.067 | +0.098 | | |
| cascodes of 1024 fins, gates on ring_feed | +0.053 | +0.072 | +0.044 | +0.063 |
| both | +0.051 | +0.068 | | |

The same split gives +0.044 to +0.009 GHz/V at tt near 4.0 GHz, +0.061 to +0.002 at tt near 6.4 GHz, +0.050 to -0.013 at ss near 6.4 GHz and +0.205 to +0.093 at the crossing's 6.4 GHz point. Cascodes of 256 fins left the pair with too little drain voltage and gave +0.174 at ff. We took the 1024 fin cascodes. Their gates sit on ring_feed, so the pair's drains stay one cascode Vgs below ring_feed whatever the supply does.

## Oscillator bench before the cascodes

osc C, pmos form. The crossing is ss, 125 C, rscale = cscale = 0.8. Cold is ss at -40 C.

| Figure | tt | ss | ff | crossing | cold |
|---|---|---|---|---|---|
| supply_pushing_ghz_per_v | 0.0695 | 0.0543 | 0.1471 | 0.3261 | 0.1090 |
| supply_pushing_50mhz_ghz_per_v | 0.0925 | 0.0943 | 0.1574 | 0.2680 | 0.0894 |
| kvco_ghz_per_v | 15.1442 | 14.7009 | 16.6242 | 14.1803 | 15.4957 |
| range_bottom_ghz | 1.9664 | 1.3965 | 3.0063 | 2.6742 | 1.3773 |
| range_top_ghz | 11.8337 | 8.6434 | 16.7412 | 14.0909 | 8.9371 |
| band_overlap_pct | 71.28 | 69.79 | 73.52 | 72.70 | 68.85 |
| ceiling_ghz | 20.105 | 12.959 | 31.013 | 17.199 | 14.326 |
| divider_miscounts | 0 | 0 | 0 | 0 | 0 |

Before is the cell of commit f921ffb (figures from VCO supply pushing at slow with passives at 0.8 and the runs named there). nmos is osc A.

| Figure | tt before | tt nmos | ss before | ss nmos | ff before | ff nmos | crossing before | crossing nmos |
|---|---|---|---|---|---|---|---|---|
| supply_pushing_ghz_per_v | 0.344 | 0.208 | 0.649 | 0.074 | 0.120 | 0.236 | 1.119 | 0.071 |
| supply_pushing_50mhz_ghz_per_v | | 0.147 | 0.606 | 0.069 | | 0.174 | 1.019 | 0.079 |
| kvco_ghz_per_v | 17.02 | 15.16 | 15.56 | 14.68 | 19.40 | 16.58 | 16.18 | 14.40 |
| range_bottom_ghz | 1.891 | 1.944 | 1.384 | 1.384 | 2.761 | 2.954 | 2.627 | 2.655 |
| range_top_ghz | 11.99 | 11.79 | 8.727 | 8.630 | 16.88 | 16.61 | 13.78 | 14.48 |
| band_overlap_pct | 74.0 | 71.6 | 71.4 | 70.1 | 77.2 | 73.8 | 73.3 | 73.4 |

- Pushing falls at tt (0.208 to 0.070 GHz/V), ss (0.074 to 0.054) and ff (0.236 to 0.147) against the nmos form (osc A against osc C). All three now sit below the 0.15 GHz/V we aimed for.
- At the crossing it rises from 0.071 to 0.326 GHz/V, still well below the old cell's 1.119 GHz/V. The cause and its fix are under Cascodes on the hold pair.
- The cold run (ss, -40 C) reads 0.109 GHz/V and completes with no divider miscounts. The nmos form was not run there, and its converter copied 2 to 3 times the reference at high control (ring tran, nmos form).
- Kvco against the old cell falls 11% at tt, 6% at ss, 14% at ff and 12% at the crossing, within 0.3 GHz/V of the nmos form everywhere.
- Range, band overlap and ceiling stay close to the nmos form. Range bottom at ss moves from 1.384 to 1.397 GHz and range top at the crossing from 14.48 to 14.09 GHz. No run miscounts the divider.

## Benches with the product cell

osc D against osc C, schematic.

| Figure | tt C | tt D | ss C | ss D | ff C | ff D |
|---|---|---|---|---|---|---|
| supply_pushing_ghz_per_v | 0.0695 | 0.0155 | 0.0543 | 0.0306 | 0.1471 | 0.0724 |
| supply_pushing_50mhz_ghz_per_v | 0.0925 | 0.0350 | 0.0943 | 0.0553 | 0.1574 | 0.0929 |
| kvco_ghz_per_v | 15.144 | 15.135 | 14.701 | 14.715 | 16.624 | 16.652 |
| range_bottom_ghz | 1.9664 | 1.9641 | 1.3965 | 1.3944 | 3.0063 | 2.9964 |
| range_top_ghz | 11.834 | 11.818 | 8.643 | 8.639 | 16.741 | 16.704 |
| band_overlap_pct | 71.28 | 71.31 | 69.79 | 69.85 | 73.52 | 73.58 |
| ceiling_ghz | 20.105 | 20.112 | 12.959 | 12.960 | 31.013 | 31.038 |

benches D, noise and drift, schematic. Jitter and ripple are estimates.

| Figure | tt | ss | ff | Before the drain hold (tt, ss, ff) |
|---|---|---|---|---|
| ripple_jitter_ps (row, max 1.5) | 0.174 | 0.613 | 1.051 | 2.49, 6.89, 0.62 |
| worst N, frequency | 10, 4.06 MHz | 10, 3.53 MHz | 10, 5.05 MHz | |
| jitter_ps, worst N | 1.047 | 1.227 | 0.969 | 1.03, 1.19, 0.94 |
| feed term at the worst N (ps) | 0.848 | 0.898 | 0.829 | 0.77, 0.81, 0.74 |
| drift_margin_mv (row, min 20) | 63.0 | 51.9 | 59.2 | 61.2, 60.6, 59.3 |
| drift bandwidth (MHz) | 10.15 to 11.56 | 9.96 to 11.70 | 11.01 to 12.24 | |
| drift phase margin, least (deg) | 65.9 | 67.4 | 61.2 | 65.9, 67.3, 61.0 |
| drift cases failed | 0 of 72 | 0 of 72 | 0 of 72 | |

The before column is the README's table from the clean-clone run of commit 06ffe8a. The loop bench with the cell of ac6c38b locked at tt, ss and ff with every row met (benches C). Its static phase error with 3σ mismatch was 4.98, 4.24 and 4.94 ps and its model agreement 6.25, 4.78 and 4.57%. At ff its first run stopped in the model comparison (Model step run printed two times as one, in these notes).

- Pushing falls below 0.08 GHz/V at every corner, and the ripple's time error at ss falls from 6.89 to 0.61 ps.
- The noise bench at ss first stopped with the cell of ac6c38b, since the feed's density departed from white plus flicker by 0.64 of itself against the check's 0.25. The hold loop rolls the density off from about 100 MHz, 28% down in amplitude at 1 GHz, and the fit ran to 1 GHz. The fit now runs to 200 MHz, the top of the jitter band that the budget integrates. noise old gives 1.188 ps with that fit, as the old bench gave 1.187 ps with its own.
- The drift margin at ss falls from 60.6 to 51.9 mV, still far inside its 20 mV.
- The random jitter at ss rises from 1.19 to 1.23 ps (estimate). noise old gave 1.188 ps with the same feed fit, so the rise is the cell's. The feed term at ss rose from 0.815 to 0.898 ps. In the feed deck of the noise bench at ss and N = 16, run again by hand with its noise by device (cell of ac6c38b against the old mirror), the converter's output current noise with ring_feed held rose only 2% at 20 MHz, while the white density referred to vctrl that the bench fits rose 14%. Npref's share rose 6% and Npout's did not move. The hold pair adds about 2% of the noise power. The old mirror's low output resistance shunted part of its own noise, as it passed part of the supply. The held copy passes both its devices' noise in full, so supply rejection and this share of the feed noise go together.

## Converter figures

ring tran, Npout current over Npref current, 3 ns from a 50 ps ramp.

| Corner | band 0, 0.25 V | band 0, 0.35 V | band 0, 0.45 V | band 15, 0.25 V | band 15, 0.35 V | band 15, 0.45 V |
|---|---|---|---|---|---|---|
| tt, 25 C | 1.008 | 1.007 | 1.006 | 1.009 | 1.009 | 1.008 |
| ss, 125 C | 1.003 | 1.001 | 0.995 | 1.004 | 1.003 | 1.004 |
| ss, -40 C | 1.007 | 1.005 | 1.004 | 1.008 | 1.008 | 1.003 |
| ff, -40 C | 1.014 | 1.013 | 1.013 | 1.015 | 1.014 | 1.014 |
| ff, 125 C | 1.009 | 1.008 | 1.007 | 1.012 | 1.010 | 1.013 |

- ring_feed stands at least 37 mV above sense at tt and ss. At ff it comes within 9 mV (-40 C) and 3 mV (125 C) of sense at band 15, 0.45 V, and the hold still works there with Npcas passing the current at about 20 mV of drop.
- The copy runs up to 1.7% high, most at ff. That is the pair's offset, ref_drain -3 to 17 mV from ring_feed.
- The nmos form gave 2.2 and 3.0 at ss, -40 C, 0.45 V (ring tran, nmos form).

conv AC, ring_feed to ref_drain. The closed-loop -3 dB frequency of the drain hold stands for the amplifier loop's unity-gain frequency.

| Point | -3 dB (MHz) | Peak over DC gain |
|---|---|---|
| crossing, band 6, 0.3369 V | 891 | 1.00 |
| tt, band 6, 0.35 V | 891 | 1.17 at 7 GHz |
| ss, -40 C, band 0, 0.45 V | 1059 | 1.10 at 12 GHz |
| ff, -40 C, band 0, 0.45 V | 944 | 1.23 at 13 GHz |
| ss, -40 C, band 15, 0.25 V | 1122 | 4.9 at 2.8 GHz |
| ff, -40 C, band 15, 0.25 V | 1000 | 2.6 at 3.8 GHz |
| ff, -40 C, band 15, 0.45 V | 447 | 1.44 at 13 GHz |

- At ff, -40 C, band 15, 0.45 V ring_feed lies 9 mV above sense and the hold is close to giving up, as in the nmos form (119 MHz there).
- The peaks at 3 to 4 GHz belong to the converter's own loop, which peaks up to 7.8 times in the old cell.

conv step, peak-to-peak ripple of Npout's current in the 0.5 ns windows after a 2 mV step on vctrl (about 19 to 29 uA of step).

| Point | Old, 1.5 to 2 ns | Old, 7.5 to 8 ns | New, 1.5 to 2 ns | New, 7.5 to 8 ns |
|---|---|---|---|---|
| ss, -40 C, band 15, 0.25 V | 59.2 uA | 2.6 uA | 65.4 uA | 1.8 uA |
| ff, -40 C, band 15, 0.25 V | 46.1 uA | 0 | 49.5 uA | 0 |

At tt band 6, 0.35 V, the crossing band 6, 0.3369 V, ss and ff at -40 C band 0, 0.45 V and ff at -40 C band 15, 0.45 V, the ripple is below 5 uA from 0.5 ns after the step and below 1 uA from 1.5 ns. Neither the hold loop nor the converter rings on. At 12800 fins of Npcas the converter oscillated at ss, -40 C, band 15, 0.25 V, and at 25600 fins its ringing decayed slower than in the old cell, so Npcas's size is part of the converter's damping.

## Start-up

ring tran, supply ramped in 50 ps and in 3 ns, bands 0 and 15, control 0.25 and 0.45 V, at tt 25 C, ss 125 C, ss -40 C and ff -40 C.

- Both ramps reach the same state at every point, within 1% of the reference current and 0.2% of the copy ratio.
- The ratio lies between 0.995 and 1.017 in all 32 runs. We found no second state.

## Open

- The random jitter at ss is 1.227 ps against 1.19 before the drain hold (estimate, benches D). A reference device at twice the current of Npout, with the sense resistors halved, would halve Npref's share of the feed noise, about 8% of the feed term by our hand count from the feed's noise by device, at about 1 mA more supply current. We have not drawn it.
- Kvco is 5 to 14% below the old cell (osc C and D), inside the 15% we accept for now.
- The copy runs up to 1.7% high at ff from the pair's offset (ring tran, before the cascodes).
- The converter figures and start-up runs are of the cell without the cascodes.

## Status

The drain hold with the cascoded pair is in the product since commit 0d1414c.
