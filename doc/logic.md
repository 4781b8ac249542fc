# Control logic

The control logic calibrates and watches the loop from the reference clock. After reset it enables the bias, searches the oscillator band at the middle preset level, counts the feedback at the low and high levels to judge the target and set the pump trim, and then closes the loop and waits for lock. Every step runs on counts of feedback edges over a fixed number of reference cycles, so the logic needs no knowledge of the reference frequency or of N. In fractional mode a modulator in the fb domain gives the fractional divider eislock_divf a new count every feedback cycle (Modulator).

The RTL is synthesisable SystemVerilog in rtl/, one module a file, with a timescale of 1 ns / 1 ps in each file for d_cosim. Icarus 13 (`iverilog -g2012`), Verilator's lint and Yosys with read_slang all read it, with eislock_pkg compiled first.

| Module | Function |
|---|---|
| eislock_ctrl | top, reset synchroniser, register block, output registers for band and trim |
| eislock_seq | state machine from bias enable to lock, fail and restart |
| eislock_count | fb edge counter in the fb domain, Gray-coded two-flop crossing, settle and count windows |
| eislock_band | four binary steps at the middle preset and a fifth count of the neighbouring band |
| eislock_trim | counts at the low and high levels, reachability, code = clamp(round(K/dC) − 16, 0, 31) |
| eislock_lockdet | running reference-minus-feedback cycle difference, lock and loss of lock |
| eislock_mod | MASH 1-1 modulator in half oscillator cycles, its settings' crossing into the fb domain and the fractional divider's code |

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
| fractional | out | 1 | MODE[0], for the choice of divider. It follows the register at once, while the code below follows through the modulator |
| mp, ms, mh | out | 3, 1, 1 | code of eislock_divf, P − 4, S and h, from flops on the rising edge of fb. In integer mode DIVIDE's N with h = 0 |
| locked, cal_fail | out | 1 each | status |

Every output comes from a flop or from a multiplexer of flops, so all outputs are known from the moment rst_n falls. Every flop behind an output has a reset value except hold_late, which needs none. hold = preset || hold_late, and preset is high from reset through the bias cycles. mp, ms and mh are reset through the modulator's fb-domain reset, which rst_n asserts at once. eislock_pll does not have the fractional divider yet, so fractional, mp, ms and mh drive nothing there.

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | DIVIDE | [1:0] nsel, N = 2·(5 + nsel). A write starts a new calibration | 3 |
| 1 | BAND | [4] override, [3:0] band. With override set the search is skipped | 0 |
| 2 | TRIM | [5] override, [4:0] trim | 0 |
| 3 | CONTROL | [0] bypass | 0 |
| 4 | STATUS | [0] locked, [1] cal_fail, [2] ready, read only | 0 |
| 5 | FRAC_LO | [7:0] F[7:0]. A write starts a new calibration | 0 |
| 6 | FRAC_HI | [7:0] F[15:8]. A write starts a new calibration | 0 |
| 7 | MODE | [0] fractional, [2:1] spread (0 off, 1 0.25%, 2 0.5%), [3] reserved, [7:4] I − 10. A write starts a new calibration | 0 |

I + F runs from 10.0 to 16.0 in steps of 2⁻¹⁶. MODE[7:4] of 6 or more gives 16.0 whatever F holds. The spread bits are kept and read back but do nothing yet, because the spread generator is not built. MODE[3] reads 0. In fractional mode DIVIDE is not used for the count, but it still sets nsel and it sets N again when MODE[0] is cleared.

BAND, TRIM, FRAC_LO, FRAC_HI and MODE read back what was written. BAND and TRIM do not read the chosen codes, which are on the band and trim pins. Writes on the first two clk edges after rst_n rises are dropped, because the register block is still in its synchronised reset. STATUS[2] tells when writes are taken. It is the synchronised reset itself, so a write presented in the cycle where ready reads 1 is taken on the next edge (doc/notes/logic-register-reset-release.md).

## Modulator

eislock_mod turns I + F into one code of eislock_divf for every feedback cycle. It is a MASH 1-1 that works in half oscillator cycles, clocked by the rising edge of fb, with a random least significant bit every cycle. Fractional modulator order and step, in the design notes, gives the choice against whole-cycle steps and a 1-1-1.

| Item | Form |
|---|---|
| Value | 2(I + F) in half oscillator cycles, 24 bits, 6 whole and 18 fraction. F[15] is the lowest whole bit and F[14:0] fill fraction bits 17 to 3. Bits 2 to 0 lie below F's LSB and take only the spread's offset |
| Offset | a signed 20-bit input added to the value, so a down-spread borrows from the whole part. It is held at zero until the spread generator is built |
| Output y_k | whole + c1 + c2 − c2 of the cycle before, from floor(2(I + F)) − 1 to floor(2(I + F)) + 2 half cycles, 19 to 34 for I + F of 10.0 to 16.0 |
| Split | t = y_k + h_(k−1), N_k = t >> 1, h_k = t & 1, N_k = 2P + S. The code {P − 4, S, h} is {t[5], t[3:2], t[1], t[0]} for P of 4 to 9 |
| Counts asked for | N_k from 9 to 17, against 8 to 19 that eislock_divf counts |

The feedback period is N_k + (h_k − h_(k−1))/2 oscillator cycles, so its mean is I + F.

- **Dither.** A 23-bit LFSR (x²³ + x¹⁸ + 1) gives one bit a cycle, which enters the first accumulator as the carry into its lowest bit. It breaks up the short patterns that a MASH repeats at simple fractions (DR-28 in the design review). It is reseeded with a fixed value at every load, so a setting always starts from the same sequence. Its mean adds 2⁻²⁰ of an oscillator cycle, a sixteenth of F's LSB, which the mean-modulus cases read as 0.0625 LSB (Results).
- **Pipelining.** The ASAP7 slow library ripples a carry at about 63 ps a bit, so no fb path may hold more than three bits of carry in the 450 ps at which the flow times fb. Each adder is cut into eight segments of three bits with registered carries between them. Segment j works j edges behind segment 0, in the value and in both accumulators alike, so each carry meets the bits of its own cycle. The carries and the whole part meet eight edges back, the five possible values of t are summed a cycle ahead, and the output flop picks the code for its own h.
- **Crossing.** The settings reach the fb domain as one bundle by a request and acknowledge (Clock crossing). The fb side takes the bundle on the third fb edge after request toggles (the load), reseeds the LFSR and clears the value and its delay line. The datapath has no reset and the load clears it. A segment is held at zero until data of the new setting reaches it.
- **Latency to the pins.** An integer code is on the pins one fb edge after the load. A fractional code waits until the whole pipeline holds the new setting and reaches the pins on the fifteenth fb edge after request toggles, or the sixteenth if the first synchroniser flop samples the toggle late. Until then the pins keep the last code. The acknowledge is set on that same edge in both modes, and the modulator's ready tells the sequencer once it is through two clk flops (Sequence).
- **Divider timing.** eislock_divf samples its code on the rising edge of its q1, two vco cycles before a feedback edge. A code that changes after fb edge k sets the period from edge k + 1 to edge k + 2. The code may change from the rising fb edge until N − 3 vco cycles after it, at least five vco cycles, 0.78 ns at 6.4 GHz (Fractional feedback divider, Sampling state, latency and code window, in the design notes). The modulator's code changes shortly after each rising fb edge, inside that window.
- **Integer mode.** With MODE[0] low the code is DIVIDE's N, P = 5 + nsel with S = 0 and h = 0, and nothing of the datapath reaches the pins. Reset gives the code of N = 16, DIVIDE's reset value. A MODE write that clears MODE[0] returns the code to DIVIDE's N one fb edge after its load.
- **Calibration.** In fractional mode the modulator runs through calibration too, with the spread off, so the band and trim counts see fb at its mean rate fvco/(I + F) and the target is still the window length.

We chose half-cycle steps because they halve the quantisation jitter against whole-cycle steps, about 2.3 ps against 4.65 ps at ss and I + F = 10 by the plan's hand figures (DR-30), and a 1-1 because it puts less of its noise above the loop's bandwidth than a 1-1-1 and swings the feedback phase half as far. The price is that any error of the half step, mostly the ring's duty cycle near 4.0 GHz, becomes a periodic step error (Fractional modulator order and step, in the design notes).

## Sequence

| Step | Reference cycles | Outputs |
|---|---|---|
| Reset | while rst_n is low | en low, preset and hold high, middle level |
| Reset release | 2 | synchroniser |
| Bias settle | 64 | en high, preset and hold high, middle level |
| Load | 0 when the setting is on the divider's pins, otherwise until it is, time-out 256 | as the bias settle |
| Band search | 5 × (16 settle + 64 count) + 14 | middle level, band = trial band |
| Trim | 2 × (16 settle + 256 count) + 6 | low level, then high level |
| Centre | 16 | middle level again, the trim division runs alongside |
| Close and lock detect | 512 at least, time-out 1024 | preset and hold low |
| Total to locked in the bench | 1559 to 1560 | 3.90 µs at 400 MHz |

The fractional cold starts in the bench write FRAC_LO, FRAC_HI and MODE just after reset. Their code is on the pins before the bias settle ends, so they skip Load and take the same 1559 to 1560 cycles.

The count windows start after the settle cycles and run over BandWindow or TrimWindow reference cycles of eislock_pkg. The target count is the window length itself, because a locked fb runs at the reference frequency.

- **Load.** A write to DIVIDE, FRAC_LO, FRAC_HI or MODE opens the loop at the middle preset at once and enters Load. The new setting reaches the divider through the modulator in the fb domain, and Load waits for the modulator's ready, so the counts never see the old modulus. Writes that come while a transfer is open are sent together once it ends, and ready stays low until then. Without fb the setting never arrives, and after 256 cycles the search starts, counts nothing and ends in cal_fail. At the end of the bias settle the search starts at once if the setting is already on the pins and enters Load otherwise.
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
| Write to DIVIDE, FRAC_LO, FRAC_HI or MODE | the loop opens at the middle preset, cal_fail clears, and the band search starts again once the new code is on the divider's pins (Load). A write during the bias settle only sets the register, and the search waits for its code at the end of the bias settle |
| Write with the feedback clock stopped | the code never reaches the pins. The search starts at the 256-cycle time-out of Load, counts nothing and ends in cal_fail |
| BAND override | band follows the register at once. The search is skipped, but the trim counts still run on that band and judge reachability |
| TRIM override | trim follows the register at once. The counts still run and judge reachability |
| Feedback clock stops | the difference grows by one each cycle, so locked drops once it has moved by two and the crossing has passed it on (7 cycles in the bench). The search that follows counts nothing, the trim finds the target out of reach and cal_fail is raised. The logic stays in cal_fail until a write to DIVIDE, FRAC_LO, FRAC_HI or MODE or a reset, even if fb returns |
| cal_fail | cleared only by a write to DIVIDE, FRAC_LO, FRAC_HI or MODE, or by reset |

## Clock crossing

The fb edges are counted by a 12-bit binary counter in the fb domain, which also registers its Gray code one edge later. The counter runs in groups of four bits. A flag is registered on the edge where all bits below a group become ones, and the group steps on the next edge, so no carry crosses a group within one fb cycle. Two clk flops sample the Gray code, and the count is converted back to binary in the clk domain. Only one Gray bit changes per fb edge, so a sample taken during a change reads the old or the new count, including when fb runs faster than clk. The fb-domain counter leaves reset through its own two-flop synchroniser on fb. Counts are differences of the free-running value, so the counter is never cleared.

A count window runs at a preset level and sees at most 1.79 GHz at N = 10 (Layout), about 1150 edges in 256 reference cycles. With the loop closed vctrl can reach the rail, where the ring's ceiling at ff (fast devices, 0.735 V, −40 °C) is 31.05 GHz (osc bench in the signoff run of `.ci/run` on commit 7e7bb4c, schematic). fb then runs at 3.1 GHz at N = 10, 7.8 times the reference, and a 256-cycle window would hold about 1990 edges, still inside the 12 bits. The layout times the fb flops at 450 ps, 2.22 GHz, which covers every count window but not the ceiling at ff below N = 14 (Layout).

The modulator's settings cross into the fb domain as one bundle. The clk side holds a shadow of 2(I + F), the fractional flag and the integer code, which changes only while no transfer is open and in the same clk edge that toggles request. The fb side passes request through two flops and takes the shadow on the next edge, so the shadow has been still for at least one fb period, and it stays still until the acknowledge has come back through two clk flops. No bit of the bundle is caught in a change, and no path between the domains needs timing. The acknowledge returns once the new code is on the divider's pins (Modulator). The modulator's fb side leaves reset through a two-flop synchroniser of its own on fb.

## Bench

`tclsh benches/logic.tcl` (or `make logic`, through `signoff sim`) compiles the RTL with the testbench in tests/logic/ and runs it in Icarus. The testbench closes the loop around a behavioural plant and checks itself. The plant's oscillator comes from a per-corner table (tests/cases/logic/plant_<corner>.txt) of the 16 bands at the three preset levels, interpolated in vctrl. vctrl follows the selected level with a first-order slew while preset is high. With the loop closed, a sampled second-order loop with a detector that saturates at one cycle moves vctrl, so the frequency reaches N·fref if the band can reach it within 0 V to vdd, and otherwise vctrl rails and cycles slip. Its gain scales with (16 + trim) and the trim span, so a trim that meets the formula gives the nominal gain. For the held cases the plant fixes fb at (1 + e)·fref while preset is low, whatever vctrl does, as a loop pinned at a rail would run.

In fractional mode the plant's divider times each fb edge from the code on mp, ms and mh, as eislock_divf does. It counts N = 2P + S whole oscillator cycles from its own last edge and moves the edge by h half cycles, so a period is N + (h − h before)/2. The code on the pins at a rising fb edge sets the period that this edge starts, so a code driven after edge k sets the period from edge k + 1 to k + 2, as on eislock_divf. A code outside N = 8 to 19, or unknown, stops the plant's fb with an error. The plant takes over from the integer divider at the phase it has reached when fractional rises, and hands back when it falls.

The mean-modulus cases run in a testbench of their own, tests/logic/eislock_mean_tb.sv, which the bench builds with Verilator (`--binary --timing`, one compile job) after the Icarus run. It holds one copy of the logic on a plain fb of 10 GHz, with no plant, and sums y = 2N + h − h before from the code on its pins over 2²⁰ cycles, and the bench prints the sum. In Icarus they took most of the bench's 140 CPU-s in the run of `.ci/run` on commit 5410e3a, since the same testbench with 2¹⁰ cycles a case ran in 4.5 s. The Verilator build takes about 12 CPU-s and its run about 8, and their eight sums equal those of the Icarus run of commit 5410e3a to the cycle. The build is two-state, so it cannot see an unknown on the pins. The main testbench still checks every output for unknowns after reset in Icarus, and the mean testbench's summary counts no unknowns.

The tables are generated by tests/cases/logic/plant_tables.tcl from the model bench's figures, or from the osc bench's figures while the model bench is not in the configuration, and their first line names the source.

| Case | Checks |
|---|---|
| cold_tt_n10, n12, n14, n16 | band is the plant's nearest (within one count), both trim counts within 1.25 of the plant, trim equals the formula on the logic's counts, lock within 2000 cycles of reset, lock held 512 cycles with fb within 100 ppm |
| cold_ss_n10 to n16 and cold_ff_n10 to n16 | as above on the ss and ff tables |
| beyond_highest_band, beyond_lowest_band and their _1pct cases | reference 1.5% (or 1%) beyond band 0 at the high level or band 15 at the low level: search ends at the end band, cal_fail, locked never asserted, loop open at the middle preset |
| band_edge_nearer_slower, nearer_faster | target at 70% and 30% of the way between the middle frequencies of bands 5 and 6 at N = 12: the nearer band is kept |
| divide_write_during_trim | the write opens the loop at the middle preset, the search starts again at band 8 within 64 cycles of the write, then lock at N = 10 |
| reset_during_search | outputs at their reset values at once and through reset, the fractional flag and the code of N = 16 among them, then lock |
| feedback_stops | locked drops within 8 cycles of the stop, then cal_fail with the loop open |
| write_without_feedback | fb stopped after lock at N = 16, then a DIVIDE write: the search starts 256 to 260 cycles after the write, at the time-out of Load, then cal_fail with the loop open and locked never asserted |
| band_override | band stays at 3 with no search, trim from band 3's counts, lock |
| trim_override | trim 7 from the register, lock |
| bypass_and_registers | bypass and register read-back, STATUS reads locked and ready (05) and a write to it is ignored, lock with bypass set |
| loss_of_lock | oscillator 25% slower after lock at N = 10: locked drops, a new search starts, lock again |
| slipping_loop_times_out | pump dead after close with fb 1% fast: the loop slips, cal_fail after the time-out, locked never asserted |
| held_slow_0p4pct, held_fast_0p4pct | fb held 0.4% slow or fast of the reference from close, whatever vctrl does: an attempt starts on the cycle where the difference steps and runs to its miss, the longest such attempt lasts at least 480 cycles, the detector never sees lock, cal_fail 1024 cycles after close with the loop open |
| drift_into_rail | after lock at N = 10 the oscillator's scale against the table falls by 10⁻⁴ every cycle: locked holds until vctrl reaches vdd and drops after it with fb slow, a new search starts, the drift stops there and the loop locks again |
| first_write_after_reset | a DIVIDE write of 0 on the first clk edge after rst_n rises: STATUS reads ready = 0 then, the write is dropped (DIVIDE reads 3), ready reads 1 within 2 edges, a write presented in that cycle is taken, then the cold-start checks at N = 10 |
| mean_i12_f0, mean_i12_f1_2, mean_i12_f1_4, mean_i12_f1_8, mean_i12_f0p01, mean_i12_f0p99 | I = 12 with F of 0, 1/2, 1/4, 1/8, 655/65536 and 64881/65536 on the second copy: the modulator runs the setting, the mean of y/2 over 2²⁰ cycles lies within one LSB of F of I + F, and every y lies from floor(2(I + F)) − 1 to floor(2(I + F)) + 2 |
| mean_10p0, mean_16p0 | as above at the ends, I + F = 10.0 and 16.0 |
| fractional_tt_12p3, fractional_ss_10p01, fractional_ff_15p99 | I + F of 12.3, 10.01 and 15.99 written just after reset at tt, ss and ff: the fractional divider runs, band nearest at I + F, trim counts and code as in the cold starts, lock within 2000 cycles of reset and held 512 cycles, the oscillator's mean within 100 ppm of (I + F)·fref over them |
| fractional_switch_and_back | lock at N = 12, then I + F = 13.6 written with MODE[3] set: FRAC_LO, FRAC_HI and MODE read back with MODE[3] at 0, the MODE write restarts the calibration, lock in fractional mode, then MODE[0] cleared: DIVIDE's N = 12 with h = 0 again, lock in integer mode |
| fractional_write_during_search | I + F = 11.25, then FRAC_HI and MODE written for 14.75 during the band search: the search starts again at band 8 within 64 cycles of the writes, then band, trim and lock at 14.75 |
| fractional_beyond_highest_band, fractional_beyond_lowest_band | reference 1.5% beyond band 0 at the high level with I + F = 10.5, or beyond band 15 at the low level with 15.5: search ends at the end band, cal_fail, locked never asserted, loop open at the middle preset |
| reset_in_fractional | reset while locked at I + F = 12.5: the fractional flag and the code of N = 16 at once and through reset, MODE and FRAC_HI read 00 after it, then lock at N = 16 on the integer divider |

In every case hold must be high on every clk edge where preset is high, and reset_unknowns counts the clk edges with any unknown output from the start of each reset. The run prints failures, cases, reset_unknowns, fractional_cases and mean_modulus_error_lsb, the worst distance of a mean modulus from its I + F in LSBs of F, and lists each missed case. A run that prints no mean-modulus case fails.

## Results

`signoff sim signoff/eislock.toml logic` at tt on the tree of commit 2806fea, on the plant tables generated from the model bench (schematic blocks at each corner, fitted in the model), gives failures = 0, cases = 47, reset_unknowns = 0, fractional_cases = 16 and mean_modulus_error_lsb = 0.0938. All figures of this section come from that run. They are figures of the behavioural plant and of the RTL in Icarus, not of the transistor loop or of eislock_divf.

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
| divide_write_during_trim | the search starts again 16 cycles after the write, lock 1508 cycles after it |
| write_without_feedback | the search starts at the 256-cycle time-out of Load, then cal_fail |

The fractional cases:

| Case | I + F | Band, trim | Cycles to locked | Oscillator's mean from (I + F)·fref (ppm) |
|---|---|---|---|---|
| fractional_tt_12p3 | 12.3 | 7, 7 | 1560 from reset | −0.1 |
| fractional_ss_10p01 | 10.00999 | 5, 8 | 1560 from reset | +0.3 |
| fractional_ff_15p99 | 15.99001 | 9, 5 | 1560 from reset | −0.0 |
| fractional_switch_and_back | 13.60001 | 5, 6 | 1524 from the MODE write | −0.2 |
| fractional_write_during_search | 14.75 | | search again 26 cycles after the second write | +0.1 |

| Mean-modulus case | I + F | Mean of y/2 less I + F over 2²⁰ cycles (LSB of F) |
|---|---|---|
| mean_i12_f0 | 12.0 | 0.0625 |
| mean_i12_f1_2 | 12.5 | 0.0625 |
| mean_i12_f1_4 | 12.25 | 0.0625 |
| mean_i12_f1_8 | 12.125 | 0.0938 |
| mean_i12_f0p01 | 12 + 655/65536 | 0.0312 |
| mean_i12_f0p99 | 12 + 64881/65536 | 0.0625 |
| mean_10p0 | 10.0 | 0.0625 |
| mean_16p0 | 16.0 | 0.0625 |

- Every y of the eight cases lies in its four values.
- The means lie above I + F by a sixteenth of an LSB, the dither's mean, give or take the 1/32 LSB that one half cycle in 2²⁰ cycles resolves.
- The fractional cold starts lock on the same schedule as the integer ones, and each oscillator's mean lies within 0.3 ppm of (I + F)·fref over the 512 cycles after lock.
- The search started again 26 cycles after the second of two writes in a row, where the second waited for the first transfer, and 16 cycles after a single DIVIDE write.

With the earlier 256-cycle lock both held cases saw lock five times in 8000 cycles and never raised cal_fail (doc/notes/logic-lock-false-lock.md).

The planted fault tests/faults/logic_no_neighbour.patch ends the search after the four binary steps. On a scratch copy with it applied the bench gives failures = 12 in 11 cases on the present plant tables (Icarus).

The planted fault tests/faults/modulator_carry.patch feeds the first accumulator's carries from the value's lanes in place of its own, so no carry passes between its segments. On a scratch copy of the RTL of commit 2806fea with it applied the bench gives mean_modulus_error_lsb = 3441 against the limit of 1 (Icarus). On a scratch copy of the tree of commit ae031dd, where the mean cases are built by Verilator, it gives the same 3441 and also failures = 8, and the fault tests/faults/logic_no_neighbour.patch gives failures = 18.

## Layout

The logic goes from RTL to a routed layout on ASAP7 through the stock OpenROAD flow, `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`, with the settings in flow/. Yosys reads the SystemVerilog through read_slang (SYNTH_HDL_FRONTEND = slang), package first. The flow bench (`tclsh benches/flow.tcl`, or `make logic` after the logic bench) runs the flow in a work folder of its run folder, or of build/flow by hand, and reads the figures from the routed layout.

| Setting | Value | Reason |
|---|---|---|
| Synthesis libraries | CORNER = WC | setup binds at the slow corner |
| Timing corners | CORNERS = slow fast, SS at 0.63 V and 100 °C and FF at 0.77 V and 0 °C | the stock flow repairs only the corners it is given |
| Clocks | clk at 2500 ps, fb at 450 ps, asynchronous groups | fb runs at the reference rate once locked, but a count window sees it faster. See below. fb reaches clk only through the Gray crossing, the modulator's request and acknowledge and the two reset synchronisers on fb |
| Uncertainty | 50 ps setup, 30 ps hold | 20 ps of reference period jitter and 30 ps of skew margin. Hold takes the skew margin alone |
| Ports | 1000 ps outside for inputs and outputs, 0 ps early, BUFx2 drive, 4 fF load | counted from the mean clock arrival at our registers once the tree is built |
| Derate | 0.95 early, 1.05 late | the specification's 5% |
| Repair | SKIP_CTS_REPAIR_TIMING = 1, flow/post_cts.tcl, HOLD_SLACK_MARGIN = 20 ps, SETUP_SLACK_MARGIN = 50 ps | the hook reads the SDC again with the tree built, so port budgets follow the tree, then repairs and legalises. The setup margin makes the repairer work on paths that only just meet |
| Floorplan | CORE_UTILIZATION 40%, aspect 1, 2 µm margin, PLACE_DENSITY 0.60 | room for the hold buffers, and routes without violations |

The kit's libraries stop at 0 °C and 100 °C, so the logic is not timed at the specification's −40 °C and 125 °C.

We time fb at 450 ps (2.22 GHz). That covers every count window and every feedback period during calibration, but not the ring's ceiling at ff:

- The band search counts at the middle preset level and the trim at the low and high levels, on any band when BAND is overridden. The high level is at most 0.4483 V (ff) and stays below 0.45 V at every crossing (Preset level and slew, in the design notes).
- Band 0 at 0.45 V gives 11.16 GHz at tt, 9.62 at ss and 13.92 at ff (osc bench), and 17.86 GHz at the fastest crossing, fast devices at 0.735 V and 125 °C with passives at 0.8 (Crossings of the specification's ranges, in the design notes). At N = 10 a count window sees at most 1.79 GHz.
- In fractional mode a count sees the mean rate fvco/(I + F) with I + F of at least 10, so no more than at N = 10. Single periods are shorter, 9.5 oscillator cycles at I + F = 10.0 and 9 once a down-spread reaches 9.95, about 1.9 and 2.0 GHz at 17.86 GHz. The modulator's flops see these periods.
- The lock detector counts with the loop closed, where vctrl can reach the rail. The osc bench reads the ring's ceiling, band 0 with vctrl at vdd, at 20.12, 12.96 and 31.05 GHz at tt, ss and ff (signoff run of `.ci/run` on commit 7e7bb4c, schematic), and the div bench at 20.11, 12.96 and 31.04 GHz. At ff, fast devices at 0.735 V and −40 °C, fb then runs at 3.1 GHz at N = 10 (322 ps) and 3.9 GHz at the divider's shortest count of 8 (258 ps).
- 450 ps covers the ceiling at ss for every count, at tt for counts of 10 and more, and at ff only for counts of 14 and more. The flow therefore does not time fb at every rate the ring can make. The ceiling of 20.39 GHz (2.04 GHz at N = 10) that the constraints' comment still gives is not what the osc bench reads on the present cells. We have not judged what the fb counter and the modulator do past 2.22 GHz, and the fb period is unchanged.
- The fast libraries give the fb paths 229.5 ps of setup slack, about 4.5 GHz with the uncertainty and the derate (Layout results). They are at 0.77 V and 0 °C, not at the ff corner's 0.735 V and −40 °C, so this does not time the ceiling either.
- The codes mp, ms and mh leave fb flops for the divider, which samples them N − 3 oscillator cycles after the rising fb edge (Modulator). Their output delays count from fb, so that they settle within 279 ps of the edge, five cycles at 17.9 GHz, the fastest count window at the shortest count of 8. They may change any time after the edge.

flow/report.tcl reads the final database with the flow's parasitics and our SDC, and writes the worst path of each path group at the slow and fast corners and the cells, area and power at the typical libraries (TT, 0.7 V, 25 °C). Setup slack includes recovery and hold slack includes removal. Fill, decap and tap cells are not counted. Power is at 400 MHz on both clocks, the locked rate, with an input activity of 0.1, so the script sets fb to 2500 ps before the power. The route violations are the detailed router's last count, which must agree with the entries of its report.

The placed bench (`tclsh benches/placed.tcl`) runs the same flow only through the clock tree, the stock `cts` target with the repair of flow/post_cts.tcl, in a work folder of its run folder, or of build/placed by hand. flow/report.tcl then reads 4_cts.odb with parasitics estimated from placement, as the repair saw them, and the bench prints the same slack figures as the flow bench. Its rows are logic_setup_slack_placed and logic_hold_slack_placed. It needs no detailed route, so the flow fault is aimed at its hold row.

## Layout results

`signoff sim signoff/eislock.toml flow` on the tree of commit 3be3c06, with the modulator and its code ports timed on fb (routed layout):

| Figure | slow | fast | Worst | Limit |
|---|---|---|---|---|
| Setup slack (ns) | 0.0114 | 0.1155 | 0.0114 | ≥ 0 |
| Hold slack (ns) | 0.0652 | 0.0130 | 0.0130 | ≥ 0 |
| Route violations | | | 0 | 0 |

| Figure at tt | Value |
|---|---|
| Cells | 3537 |
| Cell area (µm²) | 457.2 |
| Power (mW) | 0.627 |

The worst path of each group in the same run, slack in ps:

| Group | Setup, slow | Setup, fast | Hold, slow | Hold, fast |
|---|---|---|---|---|
| clk | 11.4, hold_late to the hold port | 115.5, the same path | 73.3 | 16.1 |
| fb | 21.0, within the modulator's first accumulator | 149.1, the code port mp[2] | 65.2 | 13.0 |
| asynchronous | 97.1, recovery of the modulator's fb reset | 267.2 | 86.1 | 16.2, removal from the synchronised reset to a MODE flop |

- The worst setup path at slow is the half-period path from hold_late, on the falling clk edge, to the hold port, with 11.4 ps. hold_late now has no reset and maps to a falling-edge DFFLQx4 with no clock inverter. This did not gain slack. The new flop takes 122.4 ps from clock to Q at slow, where the rising-edge flop with its set took 90.1 ps to QN behind a clock inverter of 14.2 ps, and the path had 13.2 ps before the modulator, or 20.1 ps with the same setup margin, and 9.6 ps in a first run with the modulator whose code ports were not yet timed on fb (fb reset release and the tightest setup path, in the design notes). Placement differs between the runs too.
- The fb group's worst path is now the modulator's, 21.0 ps at slow, within its first accumulator. With the 50 ps uncertainty and the derate the fb paths keep up with fb to about 2.3 GHz at slow and 4.5 GHz at fast.
- The modulator's reset release is the asynchronous group's worst recovery check, with 97.1 ps. The worst hold path at fast is in the fb group, 13.0 ps, inside the modulator.
- Against the run of commit 400817e below, the logic has 1166 more cells and 166.6 µm² more cell area, and its power at 400 MHz rises from 0.220 to 0.627 mW. We have not split the power by module.

`signoff sim signoff/eislock.toml placed` on commit d8913c2 (placed layout after the clock tree, placement parasitics, 135.6 CPU-s):

| Figure | slow | fast | Worst | Limit |
|---|---|---|---|---|
| Setup slack (ns) | 0.0103 | 0.1139 | 0.0103 | ≥ 0 |
| Hold slack (ns) | 0.0690 | 0.0200 | 0.0200 | ≥ 0 |

- The worst setup path is the routed layout's, hold_late to the hold port, with 10.3 ps at slow.
- Every group's worst hold path at fast has 20.0 to 20.3 ps, the repair's margin of 20 ps, since the repair saw the same parasitics. The routed layout keeps 13.0 to 16.2 ps of it.

Earlier runs, before the modulator:

| Run | Setup slack slow, fast (ns) | Hold slack slow, fast (ns) | Cells | Area (µm²) | Power (mW) |
|---|---|---|---|---|---|
| `signoff sim signoff/eislock.toml flow` at commit 469e4ad (3.6 minutes on 4 cores) | 0.0522, 0.2418 | 0.0744, 0.0168 | 2378 | 290.06 | 0.217 |
| flow bench in the signoff run of `.ci/run` on commit 400817e, hold dropping on the falling clk edge | 0.0162, 0.1226 | 0.0747, 0.0173 | 2371 | 290.55 | 0.220 |

- At commit 469e4ad the worst setup path is the fb counter's, from the flag of the second group to bit 7, with 52 ps of the 450 ps period left at slow and 242 ps at fast. The counter then kept up with fb to about 2.5 GHz at slow and 4.8 GHz at fast. The register read from reg_addr to reg_rdata leaves 0.166 ns of the 2.5 ns period at slow. The worst hold path runs from reg_addr to band_register at the fast corner, and the fb reset's removal check is next with 0.0170 ns.
- We read the 16 ps at slow of the run of commit 400817e as the recovery check from the fb counter's reset flag. That was wrong. The flow's reports of commit 9c98f1c show that the figure of this size, 13.2 ps there, is the clk group's path from hold_late to the hold port, and that the fb counter's recovery check has about 210 ps (fb reset release and the tightest setup path, in the design notes). The reports list the asynchronous group first. We did not open the reports of commit 400817e itself.

![Routed layout of eislock_ctrl, metals M2 to M7](logic_layout.png)

The picture is of the flow bench in the signoff run of commit 400817e, before the modulator. It comes from flow/layout_png.py (`$PYTHON_EXE flow/layout_png.py GDS PNG [LYP]`), which draws the routing layers of the flow's GDS in KLayout with the platform's layer properties and colours of our own.

The planted fault tests/faults/flow_slow_corner_only.patch gives the flow the slow corner alone, so hold is repaired only there. On a copy of commit 469e4ad with it applied the bench gives hold_slack_ns = −0.0087 at fast, on the register path from reg_addr to bypass, against 0.0168 without it. The fault now fails logic_hold_slack_placed of the placed bench. On a scratch copy of commit d8913c2 with it applied, the placed bench gives hold_slack_ns = −0.0105 at fast, on the path from reg_wdata[0] to the flop of the fractional output, against 0.0200 without it. The removal check from rst_n to reset_meta has −10.2 ps and the fb group −2.5 ps there.
