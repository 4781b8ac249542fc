# Ring oscillator phase-noise sources

ngspice devices are silent in transient and ngspice has no periodic noise analysis, so we estimate the ring's phase noise from its impulse sensitivity function (ISF) and from the device noise at bias points through the cycle, by the linear time-variant model. The procedures in lib/phasenoise/ take both from the signed-off eislock_vco, and the noise budget combines them with the loop. Every figure here is a schematic figure from the model cards at ss, and every phase-noise figure is an estimate.

## ISF

- We open the cell as it stands in the sign-off netlist, with ring1, ring2, ring3 and ring_feed brought out as ports. Each copy of the ring carries the divide-by-two, the buffer and the spine repeater, as in the oscillator bench. The band pins come through 1 kΩ. vctrl is held at the pin, as in the oscillator bench, because the loop's lock voltage comes from there.
- A pilot run of the quiet ring gives the period, the node swings and the phase reference. Phases are measured from ring1's rising crossing of the middle of its own swing.
- One deck holds a quiet copy and one kicked copy for each node, so that every copy takes the same time steps (trap, a fixed step of T/200). Each node gets 24 kicks through the cycle, one every five cycles. Each kick is a 2 ps triangle of 1% of ring1's capacitance times its swing (2.8 fC at 6.4 GHz). Two more kicks at twice the charge repeat the phases a quarter and three quarters of the way through, each straight after its single kick, as a check of linearity.
- The lasting shift of a kick is read at ring1's last crossing before the next kick, at least two cycles after the kick, against the quiet copy. The result is in rad per coulomb, positive where the kicked copy runs ahead.
- A ring pmos puts its channel noise into ring_feed and into its output at once, with opposite signs. We therefore give each pmos a branch of its own, ring_feed>ringN, whose ISF is that of ringN less that of ring_feed at the same phase. The ISF of ring_feed itself is kept for the record. Its only other source is the feed mirror, which the feed figure covers.

## Sources and feed

- At each of 48 phases of the pilot's last cycle, the ring without its feed is held at the node voltages of that phase, so each stage's input and output are fixed. Zero-volt sources sense each branch and noiseless H sources turn the current into a voltage for .noise, with the Sparse solver.
- Each density from 1 kHz to 10 GHz is fitted to W + F/f by least squares on the relative error, with neither part below zero. The worst fit at 6.4 GHz departs by 1.6% of the total noise at its bias point.
- The feed (Nvin, Rdegen, Rfixed, the four mirror pmos) is run alone with ring_feed held at its mean, and .noise with vctrl as the input source gives its input-referred density. The converter's gain rolls off above 1 GHz, so that fit stops at 1 GHz.

## Figures at ss, 6.4 GHz

Band 1, vctrl = 0.350 V, the oscillator bench's lock point. From the procedures now in lib/phasenoise/ on a design deck at the figures of the oscillator bench at ss (build/final), 24 kicks a node, 48 bias points.

| Node | C (fF) | Swing (mV) | qmax (fC) | Γrms | Γdc |
|---|---|---|---|---|---|
| ring1 | 802 | 353 | 283 | 1.108 | 0.651 |
| ring2 | 796 | 353 | 281 | 1.099 | 0.645 |
| ring3 | 794 | 353 | 280 | 1.097 | 0.644 |
| ring_feed | 658 | 47 | 31 | 0.150 | 0.149 |

| Branch | mean ISF (rad/pC) | rms ISF (rad/pC) | mean W (A²/Hz) | mean F (A²) |
|---|---|---|---|---|
| ringN, from ground | 2.30 | 3.92 | 1.05e-21 | 2.3e-16 |
| ring_feed>ringN | −2.50 | 4.11 | 6.3e-22 | 1.5e-16 |
| ring_feed | 4.80 | 4.83 | (feed) | (feed) |

- Kicks at twice the charge agree with the single kicks within 2.1% of the peak response, and the shifts still move by at most 1.0% of the peak a cycle before the next kick. At 400 steps a cycle Γrms moves by 0.2%.
- The device flicker corner, ΣF/ΣW over the branches and the cycle, is 229 kHz.
- The ISF of ring_feed predicts the oscillator gain. Its mean of 4.80 rad/pC times the feed's transconductance of 11.0 mS (the ratio of output to input noise) gives 8.43 GHz/V, against 8.45 GHz/V from the oscillator bench.

The free-running phase noise that we expect from these, by L(f) = Σ⟨h²W⟩/(8π²f²) + Σ⟨h√F⟩²/(8π²f³) over the branches, is an estimate:

| Part | At 1 MHz (dBc/Hz) | Note |
|---|---|---|
| Ring devices, white | −96.7 | |
| Ring devices, flicker | −113.0 | 1/f³ corner 23 kHz |
| Feed through Kvco | −85.4 | 8.1e-17 V²/Hz at vctrl, flicker corner 73 kHz, Kvco 8.45 GHz/V |

The feed is the larger source. At 1 MHz the mirror's reference pair (Npref1, Npref2) gives 65% of its noise, because the 1:8 mirror multiplies it, and Rdegen and Rfixed give 23%.

## Linearity check at N = 16

The noise bench stopped at ff with the doubled kicks 5.3% of the peak response away from the single kicks, over the 5% limit. We reran the bench's N = 16 kick deck by itself, with the corner headers and cells of the bench's run on e2e20ba (schematic, model cards at each corner), and read it with the procedures in lib/phasenoise/.

- The doubled kicks then came at the end of the schedule. Every kick moves its copy on, so they landed 0.015 to 0.017 of a cycle (2.4 to 2.6 ps) past their single kicks.
- The worst error was always ring1's repeat at three quarters, on its steepest edge, where Γ rises by about 15 a cycle. There the line between two single kicks 0.044 of a cycle apart reads under the curve.
- Moved back onto its single kick's phase, the same doubled kick agreed with it within 0.6% of the peak. Tighter tolerances, finer steps and a later read-out left the error above 5%, so it came from the comparison and not from the kick, the time step or the settling.
- The doubled kicks now follow their single kicks at once and land within one kick's own shift, about 0.002 of a cycle, of them.

| Corner | Kick deck | Linearity (% of peak) | Settling (% of peak) | ring1 Γrms |
|---|---|---|---|---|
| ff | as the bench ran it | 5.30 | 0.35 | 1.0605 |
| ff | reltol 1e-4 | 5.25 | 0.35 | 1.0605 |
| ff | 400 steps a cycle | 6.42 | 0.35 | 1.0595 |
| ff | kicks 8 cycles apart | 6.01 | 0.01 | 1.0602 |
| ff | half the charge | 3.11 | 0.36 | 1.0609 |
| ff | a quarter of the charge | 1.96 | 0.39 | 1.0609 |
| ff | ring1's last repeat on its single kick's phase | 1.50 | 0.35 | 1.0605 |
| ff | repeats straight after their single kicks | 1.24 | 0.35 | 1.0595 |
| tt | as the bench ran it | 4.15 | 0.43 | 1.0683 |
| tt | repeats straight after their single kicks | 1.32 | 0.35 | 1.0680 |
| ss | as the bench ran it | 4.01 | 0.66 | 1.0430 |
| ss | repeats straight after their single kicks | 2.11 | 0.71 | 1.0429 |

The tt and ss rows as the bench ran them are read from that run's own waveforms. With ring1's last repeat on its phase the worst error moved to its first repeat, at 1.5%. Γrms of every node stayed within 0.2% across these decks.

## Cost

One thread at ss, the four bands in sequence in one process (build/final), on a machine shared with other jobs:

| N | f0 (GHz) | Kicks a node | Bias points | isf (s) | sources (s) | feed (s) |
|---|---|---|---|---|---|---|
| 16 | 6.40 | 24 | 48 | 148 | 1.3 | 0.02 |
| 14 | 5.60 | 6 | 16 | 56 | 0.7 | 0.03 |
| 12 | 4.80 | 6 | 16 | 53 | 0.6 | 0.03 |
| 10 | 4.00 | 6 | 16 | 52 | 0.7 | 0.02 |

The whole sequence took 311 s. The same N = 16 call took 124 s on a quiet machine, which puts the sequence near 290 s. The isf time includes the pilot (3.4 s), which sources and feed reuse within one process. With 6 kicks Γrms and Γdc come out 5% low at 6.4 GHz, so the lower bands are for the record. With 4 kicks they scatter by 12% between nodes that should agree, so 6 is the least we use.

## Failures met

- ring1 swings from ground to ring_feed only (0 to 0.36 V at ss), so vdd/2 lies at 93% of its swing. Phases and shifts are taken at the middle of ring1's own swing instead.
- Shifts read at the restorer output kept drifting for about 1 ns after each kick, because the restorer's self-bias (Rbias with the coupling capacitor) relaxes slowly. Read at ring1 they settle within two cycles, so kicks can come every three cycles instead of every eight.
- The doubled kicks first disagreed with the single kicks by 14% of the peak. Cause: kick phases were taken from the quiet copy, while the kicked copy runs ahead by the sum of its earlier kicks, up to 0.05 of a cycle. Fix: each copy's phases come from its own crossings. The disagreement is now 2.1%.
- With vctrl behind 1.9 kΩ and 1.3 pF, vctrl took about 3 ns to settle after start-up and sat 7 mV high at 6 ns, so the ring ran off the oscillator bench's lock point. vctrl is now held at the pin.
- At some phases a ring node's own branch is tiny and rises with frequency through the band switches, so an unconstrained fit gave negative flicker. The fit now keeps both parts non-negative and is judged against the total noise of its bias point.
- KLU made the kick transient slower (88 s against 61 s for 6 kicks a node), so every deck uses the Sparse solver, which .noise needs anyway.
