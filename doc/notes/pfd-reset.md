# Detector reset path

- Wire load: a reset delay made of 1-fin gates moved from 32.9 to 40.7 ps when cwire was doubled at tt. We use stronger gates with two 7-fin gate loads on the reset nodes, and the reset pulse now moves from 33.4 to 38.3 ps.
- Device budget: a series reset PMOS in each flop, a NOR-NOR-inverter reset path carrying hold and buffered outputs needed more than 32 devices. We dropped the series PMOS, so reset and hold pull the first-stage node against its 1-fin pull-up while the clock is low. Hold is one pull-down a flop and the reset is a NAND and an inverter. The cost is 14 to 37 µW of static current while hold is high.
- The reset pulse is 33.4 ps at tt, 43.8 ps at ss and 26.8 ps at ff. The 30 to 40 ps window is met at tt only.
