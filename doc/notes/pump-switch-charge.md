# Steering switch charge with the real detector

Driven by the detector from two clocks of equal phase, the first steering pump left −0.192 fC a cycle, −6.19 ps of pump time at code 16 (pump bench detector_offset_ps at tt, −5.99 ps at ss and −4.65 ps at ff). With ideal 10 ps edges it left only 0.42 ps. The bench's sign is that of the net charge, the opposite of the loop's phase error.

- We split the output current between the two output switches in a design deck of detector and pump at tt. The up switch delivered 0.143 fC less than Iup times the pulse and the down switch 0.051 fC more, so the up side lost most of the charge.
- Within a cycle the output lost 0.31 fC around the rising edge of the pulses and gained 0.12 fC around the falling edge. At each edge both switches of a pair are nearly off for a moment, the steering nodes jump by 70 to 140 mV, and the charge that the gates and channels move is recovered through whichever switch is on. That is the output at the rising edge and the dump at the falling edge.
- Faster detector outputs made it worse (7.4 ps with the output stages doubled). Half-size dummy switches on the output took off only 0.5 ps. Halving the switches took it from 6.26 to 0.73 ps at tt, and the offset fell about in proportion to switch size on both sides.
- Fix: steering switches of 28 fins (PMOS) and 20 fins (NMOS), half the first size. The drop across a switch is now under 25 mV at code 31 at the range ends (design deck, every corner).

| Corner | detector_offset_ps, first cells | final cells |
|---|---|---|
| tt | −6.19 | 0.38 |
| ss | −5.99 | 0.73 |
| ff | −4.65 | −0.18 |

Figures are schematic, from the pump bench (`signoff sim signoff/eislock.toml pump --corner tt`, `ss`, `ff`) and from design decks of detector and pump.
