# Cold loop released before the pump's sink was biased

At −40 °C the transistor loop bench undershot a 30 ps step far more than the model. The loop was not at fault. The bench released the detector while the pump's sinking source was still coming up from the supply ramp.

## Seen

On the amplifier-fed oscillator, `make crossings` with the loop bench (commit e001818, before the mend) gave these agreements against the model, every run locked:

| Case | N = 10 | N = 16 |
|---|---|---|
| slow_cold (ss, 0.665 V, −40 °C) | 112.14% | 104.38% |
| fast_passive_high (ff, 0.735 V, −40 °C, passives 1.2) | 51.95% | 52.35% |
| fast_hot_low (ff, 0.665 V, 125 °C) | 3.22% | 3.94% |
| slow_passive_low (ss, 0.665 V, 125 °C, passives 0.8) | 5.00% | 3.44% |
| fast_hot_high (ff, 0.735 V, 125 °C) | 3.42% | 4.93% |

- At slow_cold, N = 16 (band 1, trim 8) the error fell from 30.12 ps through zero at 25 ns to −29.1 ps at 60 ns, where the model reached −2.5 ps.
- The oscillator followed the control. Its frequency over each feedback period against the mean control over that period gave 17.30 GHz/V in the first 150 ns after the step, against 17.32 GHz/V static.
- The pump did not. Just after each reference edge vctrl rose by 0.20 to 0.28 mV more than the phase error asked for, for the first 20 cycles, and by about 0.2 mV at cycle 10 where the error was −0.9 ps. That is about 0.3 fC a cycle of charge that no error called for.

## Search

We reran the bench's own settling deck of that run (release at 34.07 ns, 30 ps step) with one block at a time swapped for a behavioural one, and compared each trajectory with the bench's model trajectory scaled to the run's own step. These are design decks, not kept.

| Run | Block swapped | Step | Undershoot | Agreement |
|---|---|---|---|---|
| all transistors, more nodes saved | none | 30.1 ps | 86% | 79.9% over its first 61 cycles |
| pump alone | dump buffer for an ideal follower (E source, dump = out) | 24.9 ps | 128% | 121.6% |
| pump | whole pump for ideal switched currents of the measured Icp (18.60 µA), transistor detector | 27.3 ps | 12% | 5.8% |
| filter | cell for ideal R1, C1, C2 without the preset switches | 84.3 ps | 22% | 14.1% |
| oscillator input | vctrl to the converter through an ideal unity buffer | 64.9 ps | 40% | 32.2% |

- Only the behavioural pump removed the departure. The ideal dump follower did not, so the buffer was not the cause.
- The filter and buffer swaps moved the held frequency, since the bench's preset was set for the cell, so their steps came out larger. A fixed charge a cycle then counts for less of the step, and their agreements are not a clean comparison.

## Cause

The saved pump nodes of the first run and a held run without release (both design decks) showed it:

| Time after the supply ramp | 5 ns | 35 ns (release) | 60 ns | 100 ns | 140 ns | 190 ns |
|---|---|---|---|---|---|---|
| sinking booster output, ncascode_gate (V) | 0.001 | 0.156 | 0.217 | 0.297 | 0.354 | 0.364 |
| sinking source drain, nsource_drain (V) | 0.219 | 0.000 | 0.003 | 0.037 | 0.087 | 0.097 |
| dump less vctrl (mV) | | +13.6 | +12.0 | +2.4 | −0.2 | −0.2 |

- The booster's output falls to 0 V in the supply ramp. Its load is biased at 0.14 vdd gate-source, which with slow devices at −40 °C gives a few nA, so the output climbs at about 2.4 mV/ns and the cascode stays off for about 100 ns. The sinking source sits in triode with its drain at 0 V and sinks far less than Icp.
- In hold the dump buffer takes the sourcing current that the sink cannot, 13.6 mV off. After the release every reset pulse, with both switches on, delivers the sourcing current alone, so each cycle adds charge until the booster has recovered.
- The held feedback period, which was all the release waited for, settles in about 30 ns. The pump is not in the oscillator's path, so it does not show there.

The part itself closes microseconds after enable, after the band search and trim, so its pump has long settled. The fault was in the bench's start, not in the loop.

## Fix

The loop bench now waits, before the release, for 8 held feedback periods that are steady as before and over which both cascode booster outputs move by no more than 10 mV. The held limit is 400 ns.

| Loop bench run (commit c35fc0a) | Release | Agreement | Before |
|---|---|---|---|
| fast_passive_high, N = 16 | 88.3 ns | 8.03% | 52.35% at 38.3 ns |
| ff corner, N = 16 | 63.8 ns | 3.67% | 7.55% in the CI run of 7e7bb4c |
| slow_cold, N = 16 | 154.1 ns | 2.63% | 104.38% at 34.1 ns |

The crossings with the mend are in doc/notes/crossings.md.

## Later

- The booster loads carry a few nA at ss and −40 °C, so the pump's sink takes about 100 ns to come up after enable there. The cold start gives it microseconds, so we left the cell. A start-up pull-up on the booster output, or a load current that does not fall with temperature, would shorten it.
