# Dump buffer

The dump node is held at vctrl by a five-transistor follower. Any offset between them moves charge between the steering nodes and the output at every edge, which shows up as net charge when up and down pulse together.

- Offset: with an 8-fin PMOS mirror in the follower the offset reached 11 mV and the net charge 23 to 45 aC. The mirror's fins now centre its node near the dump level (24 fins at the present tail), and the static offset is 4.4, 0.7 and −3.7 mV at out 0.25, 0.35 and 0.45 V (design deck, tt, code 31).
- Capacity: the first tail copied the unit current at 32 fins, about 5.3 µA, while an idle side draws up to 47 units from the dump node. Far off frequency, with one side pulsing for many cycles, dump then runs away from out until the idle source leaves compliance.
- Fix: the tail copies the sinking source's gate at three times its current, so it carries the whole current of an idle side at every trim code (about 94 µA at tt and code 16, 180 µA at ff and code 31). The input pair is 512 fins a side.
- A failure on the way: when the sinking sources were resized, the tail of 1152 fins fell to 0.75 of Icp, because its current follows the sources' fin density. The one-sided case then read −50 to +59 mV. The tail's fins now follow the sinking stack, and its comment says so.

| One side pulsing 50% for 100 ns, code 31 | tt | ss | ff |
|---|---|---|---|
| dump_offset_up_mv (largest after 10 ns) | 16.76 | 18.54 | 13.81 |
| dump_offset_down_mv | 18.02 | 20.03 | 15.77 |

Figures are schematic, from the pump bench (`signoff sim signoff/eislock.toml pump --corner tt`, `ss`, `ff`) unless a design deck is named.
