# Filter fit weighted toward high frequencies

The first fit of R1, C1 and C2 to the AC run of eislock_lf solved Y (1 + s c) = s a + s² b by plain least squares, each equation divided by |Y|. Above the zero the term s Y c is many times |Y|, so the frequencies above a few megahertz set the answer. On the tt response it gave C1 = 2.7 pF and R1 = 1.67 kΩ, with the fitted Z off by a factor of ten.

- The off switches of the preset add about 0.8 GΩ in parallel at tt (Re Z is 1.95 kΩ at 10 kHz, against 1.80 kΩ for the ideal parts), and the switch devices add series resistance above 1 GHz. Plain least squares traded these against C1.
- The normal equations also span twelve decades between the unknowns.
- Fix: each column is scaled to unit length before the elimination, and each equation is divided by |Y (1 + s c)| from the previous pass (Sanathanan and Koerner, eight passes). The fit then gives R1 = 1899.5 Ω, C1 = 45.01 pF and C2 = 1.309 pF at tt, within 0.61% of the response from 10 kHz to 10 GHz (model bench, tt, schematic).
- `model::fit_filter` fails when the fitted Z misses any point by more than 2%.
