# Detector reset path

- Wire load: a reset delay made of 1-fin gates moved from 32.9 to 40.7 ps when cwire was doubled at tt. We then used stronger gates with two 7-fin gate loads on the reset nodes, and the reset pulse moved from 33.4 to 38.3 ps.
- Device budget: a series reset PMOS in each flop, a NOR-NOR-inverter reset path carrying hold and buffered outputs needed more than 32 devices. We dropped the series PMOS, so reset and hold pull the first-stage node against its 1-fin pull-up while the clock is low. Hold is one pull-down a flop and the reset is a NAND and an inverter. The cost is 14 to 37 µW of static current while hold is high.
- Pulse length: with the gate loads the pulse was 33.4 ps at tt, 43.8 ps at ss and 26.8 ps at ff. The pump's sources never switch off, so no dead zone needs a long pulse, while the offset from up and down current mismatch grows with it. We removed the two gate loads.

| Corner | pulse_up_ps | pulse_down_ps | pulse_skew_ps | peak of up − upb |
|---|---|---|---|---|
| tt | 25.28 | 25.27 | 0.63 | 0.71 V |
| ss | 33.66 | 33.80 | 1.23 | 0.67 V |
| ff | 19.87 | 19.75 | 0.38 | 0.75 V |

The pulses are timed where the gates of each steering pair cross, in the pump bench's run with the detector (`signoff sim signoff/eislock.toml pump --corner tt`, `ss`, `ff`). Each steering pair still swings to the full supply (the peaks, from the mismatch run's nominal detector deck). Schematic figures.

With cwire doubled (`signoff sim signoff/eislock.toml pump --corner tt --at cwire=0.3e-15`, run on the bias cell before its rebuild) the pulse grows from 25.3 to 30.2 ps, the same 4.9 ps as with the loads. detector_offset_ps moved from 0.30 to 1.06 ps and offset_3sigma_ps from 4.26 to 4.87 in that run.
