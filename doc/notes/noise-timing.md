# Detector and divider timing noise

`noisesources::timing dir name N` estimates the white timing jitter that the detector (eislock_pfd) and the dividers (eislock_div2 then eislock_div58) add to each reference edge. ngspice devices are silent in transient, so each switching node's thermal charge is turned into time by the node's slew:

    σt² = k·T / (C·SR²)   for each node edge,   σ = sqrt(Σ σt²) over the edges of a path

C is the node's capacitance at its half-supply crossing, the sum of each device's own BSIM-CMG capacitances on that node (c_ii less the c_ij between two terminals on the same node), saved through the transient, plus the wire capacitors. The node list comes from the cells and the bench as written. SR is the slew between 40% and 60% of the supply around the crossing. Every figure is a schematic estimate.

## Paths

Only nodes whose edge sets the output edge count.

| Block | Edges counted | Left out |
|---|---|---|
| detector | each side: state_b fall, state rise, up (dn) rise, upb (dnb) fall at the clock edge, and arm fall, state_b rise, state fall, up (dn) fall, upb (dnb) rise at the reset. The net charge is Iup·(up fall − up rise) − Idn·(dn fall − dn rise), so all four ends count, and both outputs of a pair are counted in full | the reset NAND and inverter, which move both pulse ends together and cancel to the current mismatch. The ref input, which is the reference's own |
| dividers | the rising edge of fb, the fall of bit4 before it, the rising edge of half before that, and the fall of the divide-by-two's state before that | sample and evaluate nodes, which settle before the clock edge. Stack nodes. The ring's restorer output, which belongs to eislock_vco |

## Benches

- Detector: `bias::pump_fixture` at the middle level and code 16 loads the detector, as in the loop. The detector starts in hold, is released at 0.2 ns, and a reference and a feedback edge of equal phase come at 0.6 ns through 50 Ω with 20 ps edges. The run lasts 0.8 ns at a 1 ps step limit, and edges count from the reference's half-supply crossing.
- Dividers: a clock of N·fref through 100 Ω with 15 ps edges drives eislock_div2, which drives eislock_div58 at nsel = N/2 − 5, which drives the detector's feedback input (the detector in hold). The supply ramps up over 50 ps. After 0.5 ns the run stops first with fb low and then once fb passes 90% of the supply, so it holds one whole rising edge of fb wherever the counter started. The path runs back from that edge.
- A 0.2 ps step limit moved the divider figure by 0.7% and 0.25 ps moved the detector figure by 0.5% against 1 ps.

## Figures

| Corner | detector_s (fs) | divider_s, N = 10 / 12 / 14 / 16 (fs) |
|---|---|---|
| ss | 178.9 | 118.0 / 118.0 / 117.4 / 117.4 |
| tt | 104.8 | 68.9 / 69.0 / 68.6 / 68.6 |
| ff | 67.2 | 44.8 / 44.9 / 44.6 / 44.6 |

The divider figure hardly moves with N, because the edge path and its loads are the same for every ratio.

| Node edge at ss, N = 16 | C (fF) | slew (V/ns) | σt (fs) |
|---|---|---|---|
| up_stateb fall | 0.92 | 52.0 | 46.9 |
| up_state rise | 1.29 | 45.4 | 45.5 |
| up rise | 0.99 | 36.3 | 64.9 |
| upb fall | 1.00 | 110.2 | 21.3 |
| up_arm fall | 0.55 | 94.9 | 33.5 |
| up_stateb rise | 0.96 | 52.8 | 45.4 |
| up_state fall | 1.29 | 69.9 | 29.5 |
| up fall | 0.92 | 55.0 | 44.4 |
| upb rise | 1.01 | 107.8 | 21.7 |
| dn_stateb fall | 0.92 | 51.8 | 47.1 |
| dn_state rise | 1.31 | 51.9 | 39.5 |
| dn rise | 0.73 | 34.2 | 80.2 |
| dnb fall | 0.77 | 144.4 | 18.5 |
| dn_arm fall | 0.55 | 94.8 | 33.5 |
| dn_stateb rise | 0.96 | 52.8 | 45.4 |
| dn_state fall | 1.29 | 69.4 | 29.7 |
| dn fall | 0.74 | 71.8 | 37.9 |
| dnb rise | 0.78 | 119.1 | 22.4 |
| fb rise | 0.47 | 83.6 | 41.0 |
| div58 bit4 fall | 0.40 | 51.8 | 71.2 |
| half rise | 1.12 | 38.6 | 57.4 |
| div2 state fall | 0.55 | 51.9 | 61.1 |

## Limits of the estimate

kT/C counts the node's thermal charge at its crossing. It leaves out the driving device's channel noise integrated over the edge, which adds about 2γ·(gm/I)·ΔV of the kT/C variance, 2 to 3 for gates driven from rail to rail here. The rms figures may therefore be low by up to about 1.7 times. That would be 0.36 ps for detector and dividers together at ss, still well inside their 1 ps share.

## Failures on the way

- The divider run at ff, N = 16, failed with "Transient op failed, timestep too small", because the counter's operating point with the clock low does not converge. The supply now ramps from 0, as in the oscillator bench, and the run passes at ff, ss and tt for every N.
- ngspice reports each `stop when` as "Too many iterations without convergence" and "tran simulation interrupted". The run is judged by its log holding both "condition met" lines and by fb ending above 90% of the supply.

## Cost

At ss one call took 3.4 to 9 s of one thread on a shared machine: the preset levels 0.1 s, the detector about 1.6 s and the divider about 2.5 s.

Figures come from `noisesources::timing` run by hand on the corner netlists that `signoff sim` writes for ss, tt and ff.
