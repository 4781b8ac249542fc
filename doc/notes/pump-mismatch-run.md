# Mismatch run of pump and detector

`mismatch::run dir count ?parts?` gives every device of eislock_cp, eislock_pfd and eislock_bias a delvtrand drawn from a Gaussian of 0.020/√nfin V, with seed k for sample k, in a copy of the corner's netlist. Each seed costs one ngspice run of operating points and one short transient of detector, pump and bias.

| Part | Runs a seed | Gives |
|---|---|---|
| currents | up and down current at code 16 (and up at code 15) at the middle preset level | current_pct, icp_error, step_pct |
| levels | low and high preset level | span_error, gain_error |
| detector | detector from hold into the pump, one pulse pair at zero phase error, to 0.6 ns after the edge | offset_ps |

- delvtrand was checked first in a design deck at tt on 96-fin devices. +10 mV raises the current of both an nmos_lvt and a pmos_lvt (+20% and +18%), −10 mV lowers both (−18% and −16%), so a positive value lowers the threshold magnitude of either type. The sign does not matter for a Gaussian of zero mean.
- offset_ps is the net output charge of that first pulse pair over Icp, with the sign of the loop's phase error (positive: feedback trails). The pump bench's detector_offset_ps has the opposite sign.

## The short run against a full transient

The first version took the offset from the currents and the pulse widths alone, (Iup·Tup − Idown·Tdown)/Icp, with the nominal switching charge added. Against a full transient of detector and pump at zero phase error (the pump bench's run with the detector, two steady cycles) it missed by up to 1.6 ps from seed to seed (table below), because threshold mismatch of the steering switches, the dump buffer and the detector moves the switching charge as well. We now integrate the output current of the short run instead. The estimate stays in the comparison as a check.

`make mismatch-compare` runs the pump bench at tt with `--at compare=5`, which repeats seeds 0 to 5 as full transients.

| Seed | offset_ps, short run | pulse estimate | full transient |
|---|---|---|---|
| 0 | −0.307 | 0.012 | −0.304 |
| 1 | −0.761 | −1.208 | −0.776 |
| 2 | −0.266 | 1.301 | −0.265 |
| 3 | −0.844 | −0.479 | −0.822 |
| 4 | 1.677 | 1.835 | 1.693 |
| 5 | 0.330 | −0.298 | 0.346 |

The short run agrees with the full transient within 0.025 ps on every seed. The pulse estimate misses by up to 1.6 ps.

## Figures

| Corner | offset_3sigma_ps | offset_mean_ps | current_mismatch_3sigma_pct | icp_error_3sigma_pct | gain_error_3sigma_pct | dac_step_smallest_pct |
|---|---|---|---|---|---|---|
| tt | 4.26 | −0.14 | 12.1 | 36.1 | 43.7 | 1.94 |
| ss | 4.97 | −0.63 | 9.9 | 38.1 | 46.6 | 1.99 |
| ff | 3.74 | 0.23 | 14.8 | 34.6 | 41.6 | 1.94 |

- The Icp error comes mostly from the bias cell. With only the pump and detector varied, icp_error is 10.1% at 3σ at tt (design run of 32 seeds).
- Cost: 32 seeds take about 100 s of one thread at tt. The whole pump bench takes 2.5 min at tt and ss and 3.1 min at ff.
- A failure on the way: the first bench with the mismatch run took 4.2 min at tt. The run with the detector went from 30 to 12.75 ns and the one-sided runs from a 5 ps to a 20 ps step limit, which read the same dump offsets to 0.1 mV.

Figures are schematic, from the pump bench (`signoff sim signoff/eislock.toml pump --corner tt`, `ss`, `ff`) and `make mismatch-compare`.
