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

The first version took the offset from the currents and the pulse widths alone, (Iup·Tup − Idown·Tdown)/Icp, with the nominal switching charge added. Against a full transient of detector and pump at zero phase error (the pump bench's run with the detector, two steady cycles) it missed by 1.1 to 1.6 ps on some seeds (table below), because threshold mismatch of the steering switches, the dump buffer and the detector moves the switching charge as well. We now integrate the output current of the short run instead. The estimate stays in the comparison as a check.

`make mismatch-compare` runs the pump bench at tt with `--at compare=5`, which repeats seeds 0 to 5 as full transients.

| Seed | offset_ps, short run | pulse estimate | full transient |
|---|---|---|---|
| 0 | −0.381 | 0.012 | −0.378 |
| 1 | 0.793 | 1.410 | 0.767 |
| 2 | −1.760 | −2.494 | −1.777 |
| 3 | −0.852 | 0.197 | −0.860 |
| 4 | 0.747 | 0.843 | 0.765 |
| 5 | −0.515 | −0.061 | −0.491 |

The short run agrees with the full transient within 0.026 ps on every seed. The pulse estimate misses by up to 1.1 ps here, and by up to 1.6 ps in the same comparison on the bias cell before its rebuild.

## Figures

| Corner | offset_3sigma_ps | offset_mean_ps | current_mismatch_3sigma_pct | icp_error_3sigma_pct | gain_error_3sigma_pct | span_error_3sigma_pct | dac_step_smallest_pct |
|---|---|---|---|---|---|---|---|
| tt | 4.17 | −0.14 | 14.7 | 12.2 | 12.6 | 3.0 | 2.13 |
| ss | 4.87 | −0.58 | 11.9 | 10.6 | 11.2 | 3.3 | 2.10 |
| ff | 3.85 | 0.18 | 18.1 | 13.9 | 14.3 | 2.8 | 2.13 |

- With the bias cell before its rebuild, icp_error was 36% at 3σ at tt, and 10.1% with only the pump and detector varied (design run of 32 seeds). The rebuilt bias cell brought the whole to 12.2%.
- Seeds are drawn device by device in netlist order, so a change to any of the three cells redraws every device. The 3σ figures of two such runs differ by about the sampling error of 32 seeds, about 13% of the figure.
- Cost: a seed takes about 4 s of one thread, so 32 seeds take about 2 min. The whole pump bench took 3.6, 3.4 and 3.9 min at tt, ss and ff on a loaded machine.
- A failure on the way: the first bench with the mismatch run took 4.2 min at tt. The run with the detector went from 30 to 12.75 ns and the one-sided runs from a 5 ps to a 20 ps step limit, which read the same dump offsets to 0.1 mV.

Figures are schematic, from the pump bench (`signoff sim signoff/eislock.toml pump --corner tt`, `ss`, `ff`) and `make mismatch-compare`.

Each seed's detector run now starts from the nominal operating point, as the note "Operating point of the mismatch detector runs" describes. The figures at tt, ss and ff did not move.
