# fb reset release and the tightest setup path

The flow bench met timing with 13.2 ps of setup slack at the slow libraries, and a figure of this size had been read as the recovery check of the fb counter's reset release (Control logic, Layout results). We looked at the flow's own reports before adding logic to the fb domain. The reset release is not tight. The 13.2 ps belong to the hold output, a half-period path in the reference domain.

## Runs

| Run | Tree | Command |
|---|---|---|
| base | commit 9c98f1c | `signoff sim signoff/eislock.toml flow` |
| margin | the same tree with a setup repair margin of 50 ps in the flow configuration, committed with the fractional mode in 2806fea | `signoff sim signoff/eislock.toml flow` |
| logic | the same tree as margin | `signoff sim signoff/eislock.toml logic` |

Every timing figure is the flow's own OpenSTA timing of the routed layout with its extracted parasitics, at the slow (SS) and fast (FF) libraries. Cells, area and power are at the typical libraries, with power at 400 MHz on both clocks.

## What the base run shows

- The report lists the worst path of each path group at each corner, and the asynchronous group comes first. At slow its worst path is the recovery check from the fb_reset_n flop to fb_binary[0], with 210.6 ps of slack. The 13.2 ps are the second path listed, in the clk group.
- fb_reset_n reaches 25 reset pins (12 binary bits, 11 Gray bits and the 2 step flags). Synthesis merged the flop of Gray bit 0 with binary bit 1, which always holds the same value. The flop's QN drives a hold buffer and an inverter, which feed two buffers with 9 and 16 loads.
- The recovery path at slow takes 67.2 ps of fb clock latency, 88.8 ps from clock to QN, 36.5 ps in the hold buffer, 16.2 ps in the inverter and 71.0 ps in the buffer of 16 loads. It arrives at 282.7 ps against a required time of 493.4 ps. The ASAP7 recovery time of this flop is negative, −31.7 ps here.
- The fb tree is balanced. Every fb flop sees 66.9 to 67.7 ps of latency at slow, so launch and capture differ by less than 1 ps before the derate.
- The fb reset's tighter side is removal at fast, with 17.8 ps to fb_gray[5]. The hold repair put the buffer after the release flop for this check.
- The fb group's worst setup path is the counter's, from the second group's step flag to binary bit 7, with 57.5 ps at slow.
- fb is timed at 450 ps in the constraints, past the count windows at the preset levels (up to 1.79 GHz at N = 10). The constraints also said the ring's ceiling with vctrl at the rail gives 2.04 GHz, but the osc bench at ff reads that ceiling at 31.0 GHz, so fb there reaches 3.1 GHz at N = 10, which 450 ps does not cover.

## The tight path

The worst setup path at slow runs from the hold_late flop of the sequencer to the hold port. hold_late changes on the falling clk edge, so the path has half of the 2500 ps period. The port's output delay leaves 1000 ps of the period outside the block, which leaves 250 ps less the 50 ps uncertainty inside.

| Step at slow | Delay (ps) |
|---|---|
| clk latency to hold_late, with a local clock inverter | 159.8 |
| hold_late clock to QN | 90.1 |
| NAND2 of preset and hold_late | 26.6 |
| output buffer | 43.6 |
| capture reference, the mean clk arrival at our registers | 133.8 |

hold_late has an asynchronous set, and the only ASAP7 flop with a set or reset is rising-edge, so synthesis put an inverter of 14.2 ps in its clock. The launch thus sees 26 ps more latency than the capture reference.

## What we changed

- We kept the clocks, uncertainty, derate, port budgets and the reset logic as they were. The fb reset needs no repair.
- The flow configuration now repairs setup 50 ps past zero. Before, the repairer left any met path as placed. With the margin it upsized the hold output's buffer and swapped the NAND2's pins, and reported that it could not reach 50 ps on that path.

| Figure | base | margin |
|---|---|---|
| Setup slack, slow (ns) | 0.0132 | 0.0201 |
| Hold slack, slow (ns) | 0.0742 | 0.0729 |
| Setup slack, fast (ns) | 0.1188 | 0.1226 |
| Hold slack, fast (ns) | 0.0168 | 0.0161 |
| hold output setup slack, slow (ps) | 13.2 | 20.1 |
| fb reset recovery slack, slow (ps) | 210.6 | 210.9 |
| fb reset removal slack, fast (ps) | 17.8 | 17.8 |
| fb group setup slack, slow (ps) | 57.5 | 63.6 |
| Route violations | 0 | 0 |
| Cells | 2387 | 2388 |
| Area (µm²) | 292.898 | 293.029 |
| Power (mW) | 0.22123 | 0.22112 |

- In the margin run the worst setup path at slow is still the hold output. The worst hold path at fast is binary bit 8 of the fb counter onto itself, 16.1 ps, which placement moved by under 1 ps.
- The logic bench on the margin tree gives failures = 0, cases = 30 and reset_unknowns = 0.

## What is left

- The rest of the hold output's delay is set by the sequencer's RTL. hold = preset || hold_late, and preset is set by reset and stays high for the bias cycles, so the reset value of hold_late never reaches the port. Without its asynchronous set, hold_late could map to a falling-edge flop with no clock inverter. We have not tried this.
- A modulator on fb adds paths to the fb group, which has 57.5 to 63.6 ps at slow, and loads on fb_reset_n, whose recovery check has about 210 ps.
