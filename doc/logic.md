# Control logic

The control logic calibrates and watches the loop from the reference clock. After reset it enables the bias, searches the oscillator band at the middle preset level, counts the feedback at the low and high levels to judge the target and set the pump trim, and then closes the loop and waits for lock. Every step runs on counts of feedback edges over a fixed number of reference cycles, so the logic needs no knowledge of the reference frequency or of N.

The RTL is synthesisable SystemVerilog in rtl/, one module a file, with a timescale of 1 ns / 1 ps in each file for d_cosim. Icarus 13 (`iverilog -g2012`), Verilator's lint and Yosys with read_slang all read it, with eislock_pkg compiled first.

| Module | Function |
|---|---|
| eislock_ctrl | top, reset synchroniser, register block, output registers for band and trim |
| eislock_seq | state machine from bias enable to lock, fail and restart |
| eislock_count | fb edge counter in the fb domain, Gray-coded two-flop crossing, settle and count windows |
| eislock_band | four binary steps at the middle preset and a fifth count of the neighbouring band |
| eislock_trim | counts at the low and high levels, reachability, code = clamp(round(K/dC) − 16, 0, 31) |
| eislock_lockdet | running reference-minus-feedback cycle difference, lock and loss of lock |

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | reference clock, 400 MHz |
| rst_n | in | 1 | asynchronous reset, active low, released on the second clk edge |
| fb | in | 1 | feedback clock from the divider |
| reg_we, reg_addr, reg_wdata | in | 1, 3, 8 | register write on a rising clk edge while reg_we is high |
| reg_rdata | out | 8 | register read for reg_addr (combinational from registers) |
| en | out | 1 | bias enable, low only in reset |
| hold | out | 1 | holds the detector in reset, high whenever preset is high. It rises with preset and falls on the falling clk edge after preset falls, so the detector is released half a reference period before its first rising edge (doc/notes/loop-closing-step.md) |
| preset | out | 1 | ties the filter to vpreset |
| bypass | out | 1 | CONTROL[0] |
| vpreset_sel | out | 2 | 0 low level, 1 middle, 2 high |
| band, trim, nsel | out | 4, 5, 2 | to the pins of eislock_pll |
| locked, cal_fail | out | 1 each | status |

Every output comes from a flop or from a multiplexer of flops, and every flop has a reset value, so all outputs are known from the moment rst_n falls.

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | DIVIDE | [1:0] nsel, N = 2·(5 + nsel). A write starts a new calibration | 3 |
| 1 | BAND | [4] override, [3:0] band. With override set the search is skipped | 0 |
| 2 | TRIM | [5] override, [4:0] trim | 0 |
| 3 | CONTROL | [0] bypass | 0 |
| 4 | STATUS | [0] locked, [1] cal_fail, [2] ready, read only | 0 |

Addresses 5 to 7 read zero. BAND and TRIM read back what was written, not the chosen codes, which are on the band and trim pins. Writes on the first two clk edges after rst_n rises are dropped, because the register block is still in its synchronised reset. STATUS[2] tells when writes are taken. It is the synchronised reset itself, so a write presented in the cycle where ready reads 1 is taken on the next edge (doc/notes/logic-register-reset-release.md).

## Sequence

| Step | Reference cycles | Outputs |
|---|---|---|
| Reset | while rst_n is low | en low, preset and hold high, middle level |
| Reset release | 2 | synchroniser |
| Bias settle | 64 | en high, preset and hold high, middle level |
| Band search | 5 × (16 settle + 64 count) + 14 | middle level, band = trial band |
| Trim | 2 × (16 settle + 256 count) + 6 | low level, then high level |
| Centre | 16 | middle level again, the trim division runs alongside |
| Close and lock detect | 512 at least, time-out 1024 | preset and hold low |
| Total to locked in the bench | 1559 to 1560 | 3.90 µs at 400 MHz |

The count windows start after the settle cycles and run over BandWindow or TrimWindow reference cycles of eislock_pkg. The target count is the window length itself, because a locked fb runs at the reference frequency.

- **Band search.** The trial bit stays set while the band counts more than the target (band 0 is the fastest). After four steps the target lies between the last trial band and its neighbour, one of which has not been counted. The fifth count takes that neighbour, and the band whose count lies nearer the target is kept. When the search runs off the slow end at band 15, the neighbour is band 14.
- **Trim and reachability.** The target is reachable only when the low-level count is at most TrimWindow, the high-level count at least TrimWindow, and the high count exceeds the low one. Otherwise cal_fail is raised at once. A reachable target gives dC = high − low, and a restoring divider finds round(K/dC) = floor((2K + dC)/(2dC)) one bit a cycle during the centring settle.
- **Centre.** The loop is closed from the middle level, where the band was judged nearest, rather than from the high trim level.
- **Lock.** The lock detector takes the reference-minus-feedback cycle difference at close as its base. Lock needs the difference within ±1 of that one base for 512 cycles, and the base is not taken again inside the window. A step to ±2 before lock starts a new attempt with a new base and a fresh count, and after lock it is a loss of lock.
- **False lock.** With a steady frequency error e the difference steps once every 1/e cycles. A base taken just after a step reaches ±2 after 2/e cycles, the longest any base lasts. An error of 0.4% therefore misses at about 500 cycles, before 512, and never asserts locked. The sequencer opens the loop with cal_fail at the time-out. An error below 2/512 = 0.39% can still lock once a base falls just after a step (doc/notes/logic-lock-false-lock.md).

## Special cases

| Event | Response |
|---|---|
| Target out of reach at the trim | cal_fail, loop left open at the middle preset (preset and hold high), locked never asserted |
| No lock within 1024 cycles of close | cal_fail, loop left open at the middle preset |
| Loop held 0.4% or more off the reference after close, as at a rail | no attempt lasts 512 cycles, so locked is never asserted and cal_fail follows at the time-out |
| Loss of lock | locked drops, a new band search starts at the middle preset |
| Write to DIVIDE | the calibration restarts from the band search and cal_fail clears. A write during the bias settle only sets N, because the search has not started |
| BAND override | band follows the register at once. The search is skipped, but the trim counts still run on that band and judge reachability |
| TRIM override | trim follows the register at once. The counts still run and judge reachability |
| Feedback clock stops | the difference grows by one each cycle, so locked drops once it has moved by two and the crossing has passed it on (7 cycles in the bench). The search that follows counts nothing, the trim finds the target out of reach and cal_fail is raised. The logic stays in cal_fail until a DIVIDE write or a reset, even if fb returns |
| cal_fail | cleared only by a DIVIDE write or reset |

## Clock crossing

The fb edges are counted by a 12-bit binary counter in the fb domain, which also registers its Gray code one edge later. The counter runs in groups of four bits. A flag is registered on the edge where all bits below a group become ones, and the group steps on the next edge, so no carry crosses a group within one fb cycle. Two clk flops sample the Gray code, and the count is converted back to binary in the clk domain. Only one Gray bit changes per fb edge, so a sample taken during a change reads the old or the new count, including when fb runs faster than clk (up to about 5.1 times the reference at the ring's ceiling of 20.4 GHz, fast devices at 125 °C). The 12-bit counter covers the 1305 edges of a 256-cycle window at that ceiling. The layout times the counter at 450 ps, past that ceiling at N = 10 (Layout). The fb-domain counter leaves reset through its own two-flop synchroniser on fb. Counts are differences of the free-running value, so the counter is never cleared.

## Bench

`tclsh benches/logic.tcl` (or `make logic`, through `signoff sim`) compiles the RTL with the testbench in tests/logic/ and runs it in Icarus. The testbench closes the loop around a behavioural plant and checks itself. The plant's oscillator comes from a per-corner table (tests/cases/logic/plant_<corner>.txt) of the 16 bands at the three preset levels, interpolated in vctrl. vctrl follows the selected level with a first-order slew while preset is high. With the loop closed, a sampled second-order loop with a detector that saturates at one cycle moves vctrl, so the frequency reaches N·fref if the band can reach it within 0 V to vdd, and otherwise vctrl rails and cycles slip. Its gain scales with (16 + trim) and the trim span, so a trim that meets the formula gives the nominal gain. For the held cases the plant fixes fb at (1 + e)·fref while preset is low, whatever vctrl does, as a loop pinned at a rail would run.

The tables are generated by tests/cases/logic/plant_tables.tcl from the model bench's figures, or from the osc bench's figures while the model bench is not in the configuration, and their first line names the source.

| Case | Checks |
|---|---|
| cold_tt_n10, n12, n14, n16 | band is the plant's nearest (within one count), both trim counts within 1.25 of the plant, trim equals the formula on the logic's counts, lock within 2000 cycles of reset, lock held 512 cycles with fb within 100 ppm |
| cold_ss_n10 to n16 and cold_ff_n10 to n16 | as above on the ss and ff tables |
| beyond_highest_band, beyond_lowest_band and their _1pct cases | reference 1.5% (or 1%) beyond band 0 at the high level or band 15 at the low level: search ends at the end band, cal_fail, locked never asserted, loop open at the middle preset |
| band_edge_nearer_slower, nearer_faster | target at 70% and 30% of the way between the middle frequencies of bands 5 and 6 at N = 12: the nearer band is kept |
| divide_write_during_trim | the write restarts the search at the middle preset, then lock at N = 10 |
| reset_during_search | outputs at their reset values at once and through reset, then lock |
| feedback_stops | locked drops within 8 cycles of the stop, then cal_fail with the loop open |
| band_override | band stays at 3 with no search, trim from band 3's counts, lock |
| trim_override | trim 7 from the register, lock |
| bypass_and_registers | bypass and register read-back, STATUS reads locked and ready (05) and a write to it is ignored, lock with bypass set |
| loss_of_lock | oscillator 25% slower after lock at N = 10: locked drops, a new search starts, lock again |
| slipping_loop_times_out | pump dead after close with fb 1% fast: the loop slips, cal_fail after the time-out, locked never asserted |
| held_slow_0p4pct, held_fast_0p4pct | fb held 0.4% slow or fast of the reference from close, whatever vctrl does: an attempt starts on the cycle where the difference steps and runs to its miss, the longest such attempt lasts at least 480 cycles, the detector never sees lock, cal_fail 1024 cycles after close with the loop open |
| drift_into_rail | after lock at N = 10 the oscillator's scale against the table falls by 10⁻⁴ every cycle: locked holds until vctrl reaches vdd and drops after it with fb slow, a new search starts, the drift stops there and the loop locks again |
| first_write_after_reset | a DIVIDE write of 0 on the first clk edge after rst_n rises: STATUS reads ready = 0 then, the write is dropped (DIVIDE reads 3), ready reads 1 within 2 edges, a write presented in that cycle is taken, then the cold-start checks at N = 10 |

In every case hold must be high on every clk edge where preset is high, and reset_unknowns counts the clk edges with any unknown output from the start of each reset. The run prints failures, cases and reset_unknowns and lists each missed case.

## Results

`signoff sim signoff/eislock.toml logic` on the plant tables generated from the model bench (schematic blocks at each corner, fitted in the model) gives failures = 0, cases = 30 and reset_unknowns = 0. These are figures of the behavioural plant, not of the transistor loop.

| Corner | N = 10 band, trim | N = 12 | N = 14 | N = 16 | Cycles from reset to locked |
|---|---|---|---|---|---|
| tt | 9, 5 | 7, 6 | 5, 6 | 4, 7 | 1559 to 1560 |
| ss | 5, 8 | 3, 8 | 1, 7 | 1, 10 | 1559 to 1560 |
| ff | 15, 3 | 13, 4 | 11, 5 | 9, 5 | 1559 to 1560 |

Every trim code lies inside 0 to 31. The lowest is 3 at ff and N = 10, where the band spans 59% of its centre (Oscillator drift after calibration, in the design notes).

The plant settles within the first lock attempt, so every cold start takes the sequence's own 1559 to 1560 cycles (3.90 µs at 400 MHz, against the 5 µs limit). A transistor loop that acquires more slowly restarts the lock attempt and adds its acquisition time. An attempt that starts in the last 512 cycles before the 1024-cycle time-out cannot end in lock.

| Case | Figures of the same run |
|---|---|
| held_slow_0p4pct | attempts of 334 cycles from close, 500 from a step to its miss and 191 to the time-out, cal_fail 1024 cycles after close |
| held_fast_0p4pct | attempts of 429 cycles from close, 500 from a step to its miss and 96 to the time-out, cal_fail 1024 cycles after close |
| drift_into_rail | vctrl reaches vdd at a scale of 0.4962, locked drops 138 cycles later, lock again 1492 cycles after the drop on band 1, trim 6 |
| first_write_after_reset | band 9, trim 5, lock 1559 cycles after reset at N = 10 |

With the earlier 256-cycle lock both held cases saw lock five times in 8000 cycles and never raised cal_fail (doc/notes/logic-lock-false-lock.md).

The planted fault tests/faults/logic_no_neighbour.patch ends the search after the four binary steps. On a scratch copy with it applied the bench gives failures = 12 in 11 cases on the present plant tables (Icarus).

## Layout

The logic goes from RTL to a routed layout on ASAP7 through the stock OpenROAD flow, `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`, with the settings in flow/. Yosys reads the SystemVerilog through read_slang (SYNTH_HDL_FRONTEND = slang), package first. The flow bench (`tclsh benches/flow.tcl`, or `make logic` after the logic bench) runs the flow in a work folder of its run folder, or of build/flow by hand, and reads the figures from the routed layout.

| Setting | Value | Reason |
|---|---|---|
| Synthesis libraries | CORNER = WC | setup binds at the slow corner |
| Timing corners | CORNERS = slow fast, SS at 0.63 V and 100 °C and FF at 0.77 V and 0 °C | the stock flow repairs only the corners it is given |
| Clocks | clk at 2500 ps, fb at 450 ps, asynchronous groups | fb runs at the reference rate once locked, but a count window sees it faster. See below. fb reaches clk only through the Gray crossing and its own reset synchroniser |
| Uncertainty | 50 ps setup, 30 ps hold | 20 ps of reference period jitter and 30 ps of skew margin. Hold takes the skew margin alone |
| Ports | 1000 ps outside for inputs and outputs, 0 ps early, BUFx2 drive, 4 fF load | counted from the mean clock arrival at our registers once the tree is built |
| Derate | 0.95 early, 1.05 late | the specification's 5% |
| Repair | SKIP_CTS_REPAIR_TIMING = 1, flow/post_cts.tcl, HOLD_SLACK_MARGIN = 20 ps | the hook reads the SDC again with the tree built, so port budgets follow the tree, then repairs and legalises |
| Floorplan | CORE_UTILIZATION 40%, aspect 1, 2 µm margin, PLACE_DENSITY 0.60 | room for the hold buffers, and routes without violations |

The kit's libraries stop at 0 °C and 100 °C, so the logic is not timed at the specification's −40 °C and 125 °C.

We time fb past the fastest rate any count can see:

- The band search counts at the middle preset level and the trim at the low and high levels, on any band when BAND is overridden. The high level is at most 0.4483 V (ff) and stays below 0.45 V at every crossing (Preset level and slew, in the design notes).
- Band 0 at 0.45 V gives 11.16 GHz at tt, 9.62 at ss and 13.92 at ff (osc bench), and 17.86 GHz at the fastest crossing, fast devices at 0.735 V and 125 °C with passives at 0.8 (Crossings of the specification's ranges, in the design notes). At N = 10 a count window sees at most 1.79 GHz.
- The lock detector counts with the loop closed, where vctrl can reach the rail. The ring's ceiling there is 20.39 GHz, so fb reaches 2.04 GHz (490 ps).
- 450 ps (2.22 GHz) lies 9% past the ceiling and 24% past the fastest count window, so every rate the ring can make is timed.
- The fastest fb comes with fast devices, where the counter is fastest too, so timing it at the slow libraries adds margin.

flow/report.tcl reads the final database with the flow's parasitics and our SDC, and writes the worst path of each path group at the slow and fast corners and the cells, area and power at the typical libraries (TT, 0.7 V, 25 °C). Setup slack includes recovery and hold slack includes removal. Fill, decap and tap cells are not counted. Power is at 400 MHz on both clocks, the locked rate, with an input activity of 0.1, so the script sets fb to 2500 ps before the power. The route violations are the detailed router's last count, which must agree with the entries of its report.

## Layout results

`signoff sim signoff/eislock.toml flow` at commit 469e4ad (routed layout, 3.6 minutes on 4 cores):

| Figure | slow | fast | Worst | Limit |
|---|---|---|---|---|
| Setup slack (ns) | 0.0522 | 0.2418 | 0.0522 | ≥ 0 |
| Hold slack (ns) | 0.0744 | 0.0168 | 0.0168 | ≥ 0 |
| Route violations | | | 0 | 0 |

| Figure at tt | Value |
|---|---|
| Cells | 2378 |
| Cell area (µm²) | 290.06 |
| Power (mW) | 0.217 |

The worst setup path is the fb counter's, from the flag of the second group to bit 7, with 52 ps of the 450 ps period left at slow and 242 ps at fast. With the 50 ps uncertainty and the derate the counter keeps up with fb to about 2.5 GHz at slow and 4.8 GHz at fast. The register read from reg_addr to reg_rdata leaves 0.166 ns of the 2.5 ns period at slow. The worst hold path runs from reg_addr to band_register at the fast corner, and the fb reset's removal check is next with 0.0170 ns.

With hold dropping on the falling clk edge, the flow bench in the signoff run of `.ci/run` on commit 400817e gave setup slack 0.0162 ns at slow and 0.1226 ns at fast, hold slack 0.0747 and 0.0173 ns, no route violations, 2371 cells, 290.55 µm² and 0.220 mW. Its worst setup path at slow is the recovery check from the fb counter's reset flag to bit 2 of its binary count, with 16 ps of the 450 ps period left. Placement differs from the run above, and we did not look for the cause of the 36 ps lost on that path.

![Routed layout of eislock_ctrl, metals M2 to M7](logic_layout.png)

The picture comes from flow/layout_png.py (`$PYTHON_EXE flow/layout_png.py GDS PNG [LYP]`), which draws the routing layers of the flow's GDS in KLayout with the platform's layer properties and colours of our own.

The planted fault tests/faults/flow_slow_corner_only.patch gives the flow the slow corner alone, so hold is repaired only there. On a copy of commit 469e4ad with it applied the bench gives hold_slack_ns = −0.0087 at fast, on the register path from reg_addr to bypass, against 0.0168 without it.
