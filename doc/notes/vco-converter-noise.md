# Converter noise

The feed converter turns vctrl into the ring's current. At commit 6eb5eb5 it gave 1.40 of the 2.13 ps of random jitter at ss, N = 16 (noise bench, estimate). This is the first of three attempts on the row jitter_target (A quieter loop, in these notes).

## Cause

.noise of the noise bench's feed deck at ss, band 0, N = 16, at 10 MHz, shares of the converter's output noise power:

| Source | 6eb5eb5 | This change |
|---|---|---|
| Reference device Npref | 40% | 20% |
| Output device Npout | 12% | 22% |
| Amplifier, input pair and loads | 32% | 35% |
| Sense resistors | 16% | 23% |

- Npref sets the reference current inside the amplifier's loop, so its noise reaches Npout's gate. Through a 1:4 mirror it reached the ring four times over in current.

## Change

- Npref at 6400 fins, 1:1 with Npout, so its noise counts once.
- Amplifier at four times the fins and current (Rtail 125 Ω), for a lower input noise.
- Sense resistors at a quarter and band switches at four times, since the reference leg now carries the ring's current.

## Runs

`signoff sim signoff/eislock.toml BENCH --corner C` on commit 94b0e92, schematic.

| Bench | Corner | Figures |
|---|---|---|
| noise | ss | 1.799 ps at N = 16 (estimate), feed 0.812 ps, held PLL power 4.95 mW |
| drift | ss | margin 60.6 mV, bandwidth 9.72 to 12.13 MHz, least phase margin 67.26° |
| osc | tt, ss, ff | highest band 11.99, 8.73 and 16.88 GHz, overlap 74.0, 71.4 and 77.2% |

- The converter now draws about 6.6 mA at ss in band 0 against 3.7 mA before, so the held PLL power at ss rose from 2.99 to 4.95 mW.
- Twice the amplifier's current again lowered the converter's noise power by only 10% on the same deck, as its input pair leaves weak inversion, so we stopped at four times.
