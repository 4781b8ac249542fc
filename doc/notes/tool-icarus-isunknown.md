# Icarus $isunknown inside an if

In Icarus 13, `if ($isunknown({a, b, c}))` takes the true branch with every bit known, although `$display("%b", $isunknown(...))` prints 0. The first logic bench run therefore counted 21574 unknown outputs and held the plant's oscillator at zero, so every count read 0 (logic bench, Icarus, before the fix). The testbench and plant now test for unknowns with a reduction XOR compared by `=== 1'bx`, which a Z bit also sets. The RTL uses no $isunknown.
