# linearize after a stopped transient

The cold start runs with `stop when v(locked) > 0.5`, so the transient ends at lock, well before its stop time. `linearize` still fills its grid up to the stop time and writes zeros after the last computed point. The first reader took the final zero row for the codes at lock (band 0, trim 0) and a lock time of 5.49 µs.

- Fix: the deck echoes the last computed time as end_s before `linearize`, and `model::read_cold` keeps only the rows at least 1 ns before it. A run that ends before its stop time has locked, and its lock time is end_s less the reset release.
- The unit test cold-locked reads such a file with zero rows after the end.
