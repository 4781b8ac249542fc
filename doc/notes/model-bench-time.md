# Cost of the model bench

The model bench must stay within 5 minutes of one thread a corner. The oscillator bench's sweep costs about 4 s a point (4 ns at a 1 ps step limit, about 4000 time points of the ring, divide-by-two, buffer and repeater), so the 48 band points and a fine sweep of four bands would take over 6 minutes alone.

- Fix: `model::sweep` runs the same bench for 2.5 ns at a 2 ps step limit, about 1.4 s a point. Against 4 ns at 1 ps it reads the bands within about 0.08% at tt, because the ring's frequency still drifts by up to 800 ppm between 1 and 2.5 ns at band 15. The band choice and Kvco need no better.
- The fine sweep of a band adds four points (0.25, 0.30, 0.40 and 0.45 V) to its three level points, and a cubic is fitted through all seven.
- A cold start first took about 24 s. The d_cosim bridge to Icarus costs about as much per time point as the analog models, so the number of time points sets the cost. The oscillator now gives the half-rate clock itself, as the divide-by-two would, its edges are stepped to 10 ps and the step limit is 50 ps. A cold start then takes 11 to 15 s and reaches the same codes and lock time. The transient stops when locked rises.
- The 32-seed mismatch run with the parts currents and levels takes 30 to 50 s.
- Whole bench (`signoff sim signoff/eislock.toml model --corner ...`, figure bench_s, with other benches on the machine): 241 s at tt, 193 s at ss and 201 s at ff.
