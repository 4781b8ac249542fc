# Design notes

One note for each design failure, with its cause and fix. Figures that name a bench or a driver of this repository come from it. The others come from runs of the block alone on design benches that are not kept here, all on the schematic.
