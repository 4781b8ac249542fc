# Eislock

Eislock is an integer-N clock PLL for the PHY of a wide stacked-memory interface. It multiplies a 400 MHz reference by N = 10, 12, 14 or 16 to 4.0, 4.8, 5.6 or 6.4 GHz for the clock spine. It is schematic-level IP on ASAP7 low-threshold FinFETs at 0.7 V ±5% from −40 to 125 °C, with ideal resistors and capacitors scaled over corners and 0.15 fF of wire on every local net.

The pump is a gain-boosting charge pump: a single-transistor booster holds the drain of each current source, the sources never switch off, and their currents are steered either to the filter or to a dump node held at vctrl by a transistor buffer. The ring is current fed and banded, with a 4-bit capacitor bank and a 5-bit pump trim that holds the loop gain across bands and corners.

```
 ref ──►┌──────┐ up/upb ┌───────────┐ vctrl ┌─────┐   ┌──────────────────┐ vco   ┌─────┐ clkout
        │ PFD  ├───────►│ boosted   ├───┬──►│ V2I ├──►│ 3-stage ring     ├──┬───►│ BUF ├──► spine repeater
 fb ┌──►│ TSPC ├───────►│ pump      │   │   └─────┘   │ 4-bit cap bank   │  │    └──▲──┘
    │   └──▲───┘ dn/dnb └─────▲─────┘ ┌─┴───────┐     └────────▲─────────┘  │       │ ref (bypass)
    │      │ hold      trim[4:0]      │R1 C1 C2 │◄─ preset     │ band[3:0]  │
    │                  ┌─────┴─────┐  └─▲───────┘              │      ┌─────▼────┐  ┌──────────┐
    │                  │   bias    ├────┘ vpreset                      │ TSPC /2  ├─►│ /5 .. /8 ├──┐
    │                  └───────────┘                                   └──────────┘  └────▲─────┘  │
    │                                                                          nsel[1:0] │        │
    └──────────────────────────────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below comes from the run `signoff run signoff/eislock.toml` of `.ci/run` on a clean clone of commit ea113fd, which ended SIGNOFF PASS with 24 of 24 rows met (the specification's 20 and the drift bench's 4) and the four planted faults caught. The osc, pump, drift and loop figures come from the schematic, and the flow figures from the routed layout of the control logic. The model figures come from the behavioural loop, fitted at each corner to schematic runs of the blocks (doc/model.md). Random jitter and phase noise are estimates from the noise bench at ss, from simulated impulse sensitivity and .noise of the blocks shaped by the fitted loop (doc/notes/noise-budget.md).

| Figure | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Lowest band at 0.25 V (GHz) | osc | 1.895 | 1.389 | 2.775 | ≤ 4.0 |
| Highest band at 0.45 V (GHz) | osc | 12.025 | 8.742 | 16.941 | ≥ 6.4 |
| Least band overlap (% of span) | osc | 73.9 | 71.3 | 77.1 | ≥ 20 |
| Least band span, top step (% of centre) | osc | 53.9, 13.0 | 50.5, 13.8 | 56.4, 11.7 | |
| Kvco near 6.4 GHz (GHz/V) | osc | 17.04 | 15.58 | 19.42 |  |
| Pump up/down mismatch, trim 0, 16, 31 (%) | pump | 0.07 | 0.25 | 0.04 | ≤ 3 |
| Net charge with the detector at zero phase error (pump time, ps) | pump | −0.20 | 0.26 | −0.73 |  |
| Detector reset pulse, up (ps) | pump | 25.3 | 33.7 | 19.9 |  |
| Pump and detector offset, 3σ of 32 seeds (ps) | pump | 4.66 | 5.80 | 4.20 |  |
| Loop gain error, 3σ of 32 seeds (%) | pump | 12.8 | 10.8 | 14.8 |  |
| Preset levels low, middle, high (V) | model | 0.2657, 0.3500, 0.4271 | 0.2535, 0.3328, 0.4054 | 0.2788, 0.3673, 0.4483 | 0.25 to 0.45 |
| Trim code at N = 10 to 16 | model | 5, 6, 6, 7 | 8, 8, 9, 7 | 3, 4, 5, 5 |  |
| Bandwidth after trim, N = 10 to 16 (MHz) | model | 10.64 to 10.80 | 10.64 to 11.51 | 11.21 to 11.43 | 8 to 14 |
| Phase margin after trim, N = 10 to 16 (deg) | model | 66.1 to 66.1 | 67.4 to 67.6 | 61.4 to 61.6 | ≥ 55 |
| Bandwidth at the 3σ low and high gain (MHz) | model | 9.304, 12.229 | 9.404, 12.934 | 9.751, 12.990 |  |
| Cold start, reset to locked and settled, N = 10 to 16 (µs) | model | 3.895 | 3.895 | 3.895 | ≤ 5 |
| Settled after the close at 2.614 µs, N = 10 to 16 (ns) | model | 366 to 426 | 694 to 806 | 271 to 346 | |
| Least distance of a drifted lock point from 0.25 or 0.45 V (mV) | drift | 60.6 | 60.0 | 58.7 | ≥ 20 |
| Bandwidth at the drifted lock points (MHz) | drift | 10.09 to 11.68 | 9.73 to 12.14 | 10.68 to 12.53 | 8 to 14 |
| Least phase margin at the drifted lock points (deg) | drift | 65.9 | 67.3 | 60.9 | ≥ 55 |
| Lock from a 30 ps step, N = 16 | loop | yes | yes | yes |  |
| Settling, two 20-cycle windows (ns) | loop | 182.5 | 317.5 | 140.0 |  |
| Static phase error, nominal devices (ps) | loop | 3.65 | 2.55 | 4.41 |  |
| Static phase error with 3σ mismatch (ps) | loop | 8.31 | 8.35 | 8.61 | ≤ 15 |
| Model against transistors on the step (%) | loop | 3.86 | 5.60 | 3.68 | ≤ 20 |
| Control ripple, half peak to peak (mV) | loop | 0.098 | 0.081 | 0.107 |  |
| Reference spur (dBc) | loop | −53.6 | −54.5 | −52.4 | ≤ −32 |
| Supply power at 6.4 GHz with buffer (mW) | loop | 4.23 | 2.93 | 5.29 | ≤ 20 at tt |
| Random jitter, 100 kHz to 200 MHz, worst N (ps, estimate) | noise | | 2.13 (N = 16) | | ≤ 4 at ss |
| Jitter by source at N = 16: R1, feed, pump, ring devices, reference (ps) | noise | | 1.52, 1.40, 0.36, 0.36, 0.07 | | |
| Phase noise at 1 MHz and 10 MHz offset (dBc/Hz, estimate) | noise | | −99.3, −98.1 | | |
| Logic setup slack, worst of slow and fast libraries (ns) | flow | 0.013 | | | ≥ 0 |
| Logic hold slack, worst of slow and fast libraries (ns) | flow | 0.017 | | | ≥ 0 |
| Logic detailed-route violations | flow | 0 | | | 0 |
| Logic cells, area (µm²) and power at 400 MHz (mW) | flow | 2387, 292.9, 0.221 | | | |

The drift bench calibrates every N at −40, 25 and 125 °C at both supply ends, 0.665 and 0.735 V, and holds all 72 cases at each corner (doc/notes/vco-temperature-drift.md). The logic bench passes 30 cases with no failure and no unknown output after reset (logic bench, behavioural plant from the model's tables, doc/logic.md). Lock needs 512 reference cycles within ±1 of one base, so a steady frequency error of 0.4% or more never raises locked, and the cold start is the later of the lock flag and the settled phase of a fine model run from the close. The flow times clk at 2500 ps and fb at 450 ps, past the ring's ceiling at N = 10, with a 5% derate at the kit's slow and fast libraries. signoff/pending is empty. doc/datasheet.md holds every row of the specification with its margin, the model's loop at each N, the noise budget, power by block and the plots, generated from the same run. The drift bench's four rows are in the table above and in doc/notes/vco-temperature-drift.md, not in the datasheet. The osc bench's own row supply_pushing came after that run. On `signoff sim` of the osc bench at tt, ss and ff on the tree that added it (schematic), the largest pushing at either supply end is 0.337, 0.639 and 0.117 GHz/V against at most 1.0, and the noise bench at ss estimates 6.77 ps rms from a 5 mV supply ripple at 3.5 MHz (VCO supply pushing, in the design notes). doc/notes/wireload.md and doc/notes/crossings.md keep the rows with doubled wire loads and at the crossings of the specification's ranges.

## Use

Two commands do all set-up and use on a machine of this kind:

| Command | What it does |
|---|---|
| `make loop` | Runs the transistor loop at `CORNER=tt` and `N=16` (the defaults; CORNER is tt, ss or ff and N is 10, 12, 14 or 16). It takes the preset levels from the bias cell, picks the band at the middle level and the trim from the counts at the low and high levels, presets vctrl, releases the detector once the held loop and the pump's boosters are steady, applies a 30 ps phase error and prints lock, static phase error with the 3σ mismatch term, control ripple, spur, power and the agreement with the model. About 30 minutes at tt. |
| `make test` | Runs the unit tests of every measurement in lib/ and benches/ and then `signoff run signoff/eislock.toml`, whole. `.ci/run` calls it and installs what it uses. |

Other targets, each a `signoff sim` of one bench:

| Command | What it does |
|---|---|
| `make model CORNER=ff` | Measures the blocks at the corner, fits the behavioural loop, runs the cold start with the RTL at every N, then a fine run from each close judged by the loop bench's settling rule, and prints band, trim, loop values, the close, the lock flag, the lock time (the later of the flag and the settled phase), bandwidth and phase margin |
| `make loop STEP=60` | The loop bench from a 60 ps phase step in place of 30 ps, with the model's step on its reference so that any step compares |
| `make logic` | Runs the logic's self-checking bench in Icarus around its behavioural plant, then the flow bench, which takes the logic through the stock OpenROAD flow on ASAP7 and prints slack, route violations, cells, area and power, and copies the routed layout's picture to doc/logic_layout.png |
| `make loop CORNER=ss N=16 FSTEP=7.11 AT="temp=-40" BAND=0` | A closing run outside CI. It presets the held loop FSTEP percent from N·fref, in BAND if given (the band that the logic's search may end on), at the conditions in AT, and releases the detector as the sequencer does, with the first edges placed as far apart as the sequencer allows. It prints the peak phase error, cycle slips, the time to settle within 1 ps and the dump node's distance from vctrl (doc/notes/loop-closing-step.md). The model then runs from the same frequency error with its release and first edges placed alike, and acquisition_agreement_pct gives the largest difference of the two trajectories as a share of the transistor run's peak phase error (doc/notes/loop-model-agreement.md). The bench exits 0 once it has printed them, but signoff then reports the step run's rows static_phase_error and model_agreement as not measured, so make exits 1. |
| `make drift CORNER=ss` | At both supply ends, picks band and trim at −40, 25 and 125 °C as the logic would and prints each case's lock point, bandwidth and phase margin at all three temperatures, and drift_margin_mv, the least distance of any lock point from 0.25 or 0.45 V |
| `make mismatch-compare` | The pump bench at tt with five mismatch seeds also run as full transients of detector and pump |
| `make budget` | The noise bench at ss (or `CORNER=`): the fitted loop, the ring's impulse sensitivity from charge kicks, .noise of ring, feed, pump and bias, timing jitter of detector and dividers, and the Python noise budget (model/noise_budget.py), which prints jitter and phase noise by source at every N as estimates. It then holds the transistor loop near lock at N = 16, prints the PLL's supply power there (pll_power_mw) and the figure of merit fom_db = 10 log10(σ²/1 s² · P/1 mW) from the jitter at N = 16 and that power, and the time error of a 5 mV supply ripple from the bench's own supply pushing (ripple_jitter_ps) |
| `make wireload` | Every bench behind a row at its corners with cwire doubled to 0.30 fF, with a table of each row's margin before and after (`BASE=build/signoff/eislock` takes the figures as they stand from the last `make test`, doc/notes/wireload.md) |
| `make crossings` | The osc, pump, model and transistor loop benches at the five crossings of the specification's ranges, the loop at N = 10 and 16, with a table of every row there (doc/notes/crossings.md) |
| `make datasheet RUNNAME="..."` | Writes doc/datasheet.md and its plots from the signoff run in `RUN` (default build/signoff/eislock), which RUNNAME names, outside CI. `OSC_RUN` and `LOOP_RUN` with `OSC_RUNNAME` and `LOOP_RUNNAME` take those benches' plots from another run |

`signoff` is a tool the project needs: it runs the benches at every corner and holds each figure to the specification's limits. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in signoff/pending.

Also needed: ngspice 45 with OSDI and its Icarus bridge for d_cosim, Icarus Verilog 13, the ASAP7 kit under `$PDK_ROOT` (default /opt/pdk), OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD, KLayout's Python module in `$PYTHON_EXE`, tclsh 8.6 with tcltest and tcllib, openvaf for the behavioural loop, Python 3.11 with numpy 2.4.6 for the noise budget, and matplotlib 3.11.2 for the datasheet's plots (`.ci/run` installs both).

## Layout

| Path | Contents |
|---|---|
| cells/ | One subcircuit a file: eislock_bias, eislock_pfd, eislock_cp, eislock_lf, eislock_vco, eislock_div2, eislock_div58, eislock_buf, and the top eislock_pll |
| rtl/ | The control logic in SystemVerilog: eislock_ctrl (top and registers), eislock_seq, eislock_count, eislock_band, eislock_trim, eislock_lockdet and the package eislock_pkg (doc/logic.md) |
| benches/ | osc.tcl, pump.tcl, model.tcl, loop.tcl, noise.tcl, drift.tcl, logic.tcl and flow.tcl, the command benches of signoff/eislock.toml |
| flow/ | The logic's stock OpenROAD flow on ASAP7: config.mk, constraint.sdc, the repair after the clock tree (post_cts.tcl), the report of the routed layout (report.tcl) and its picture (layout_png.py) (doc/logic.md) |
| lib/ | Tcl measurement code (measure.tcl, loopdesign.tcl, mismatch.tcl), the flow's report readers (flow.tcl), the ngspice runner (ngspice.tcl), the block runs (oscillator.tcl, bias.tcl, model.tcl), the drift cases (drift.tcl), the ring's noise sources (phasenoise/, one file for each measurement: the cell's text, the pilot, the ISF, the ring's device noise, the feed, the fitted densities and the free-running estimate), the other blocks' noise sources (noisesources.tcl), the deck of the whole PLL with its power by block and the figure of merit (pll.tcl), the supply pushing (pushing.tcl) and the sweep tables (sweep.tcl) |
| sweeps/ | The wire-load and crossing sweeps behind `make wireload` and `make crossings` |
| model/ | The behavioural loop: Verilog-A oscillator, pump and filter, the d_cosim wrapper of the logic, its command line (doc/model.md), and the Python noise budget |
| tests/ | Unit tests, the logic testbench and plant (tests/logic/), inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | The configuration, the specification's limits (a locked copy) and the pending list |
| datasheet/ | The generator of doc/datasheet.md (datasheet.tcl) and of its plots (plots.py) |
| doc/ | design_review.rst, logic.md with the routed layout's picture (logic_layout.png), model.md, the generated datasheet.md with its plots, and notes on each design failure |

## Top-level ports

| Port | Direction | Function |
|---|---|---|
| ref | in | 400 MHz reference |
| band3 .. band0 | in | oscillator band, 0 is the fastest |
| trim4 .. trim0 | in | pump current Icp = Iu·(16 + trim) |
| nsel1, nsel0 | in | feedback divide by 2·(5 + nsel) |
| hold | in | holds the detector in reset |
| preset | in | ties both filter capacitors to vpreset |
| vpreset_sel1, vpreset_sel0 | in | vpreset of 0.38, 0.50 or 0.61 of vdd (00, 01, 10) |
| bypass | in | clkout follows ref |
| en | in | bias enable |
| clkout | out | to the spine repeater |
| fb | out | feedback clock at the reference rate |
| vdd, vss | supply | 0.7 V |
