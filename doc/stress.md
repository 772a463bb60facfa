# Release-edge stress runs

Chain transients with the couplers let go at a random phase and random tone steps, to show that the
sign-off's own deck options carry every chain deck through the release edge and the steps. Each deck
is bench stress: SETTLE falls at a time drawn between 21 and 59 us (the release follows at the next
rising LO edge), then 8 periods of no tone and three steps of 8 periods at amplitudes drawn between
zero and twice the band top, at a gain drawn from 15, 25 and 35 dB. The draws come from one seeded
generator (seed 20261223), 16 decks a corner at ff_cold, ss_cold, fs_cold_3v6, one thread a run. The
drawn blocks are simulated as their extracted layouts, the rest as schematics, as in the sign-off.

The release edge is where such decks stopped before. At the first rising LO edge after SETTLE falls,
the release flip-flop's slave flips, rst falls across the four reset gates and lop rises, all within
a nanosecond. Newton resolves these switchings inside one time step, and the PSP models limit no
iterate, so the iterates overshoot, to tens of volts at every REF edge (doc/failures.md); where one
overflows, every shorter retry of that step fails too. Whether it overflows depends on the step the
solver happens to take at the edge, and that follows from all that came before, so a deck that
differs from bench lin only in its tone steps can stop where lin runs. The decks below vary
exactly that history.

The table was made by

    make stress    # python3 scripts/stress.py 16

48 decks run, 48 completed.

| deck | corner | gain | SETTLE falls, us | steps, nA pp | result |
|---|---|---|---|---|---|
| ff_cold-00 | ff_cold | 35 | 50.956 | 21.973, 26.577, 22.253 | completed: zero_mv 0.0113807; step1_mv 102.209; step2_mv 123.564; step3_mv 103.509 |
| ff_cold-01 | ff_cold | 15 | 40.502 | 47.049, 389.465, 260.292 | completed: zero_mv 0.0123298; step1_mv 21.974; step2_mv 181.311; step3_mv 121.397 |
| ff_cold-02 | ff_cold | 35 | 22.496 | 38.86, 1.819, 11.991 | completed: zero_mv 0.012277; step1_mv 180.35; step2_mv 8.47005; step3_mv 55.8179 |
| ff_cold-03 | ff_cold | 25 | 22.205 | 113.589, 62.3, 61.87 | completed: zero_mv 0.0123217; step1_mv 167.143; step2_mv 91.8518; step3_mv 91.2189 |
| ff_cold-04 | ff_cold | 25 | 30.591 | 41.13, 8.924, 87.956 | completed: zero_mv 0.0123265; step1_mv 60.6684; step2_mv 13.1678; step3_mv 129.57 |
| ff_cold-05 | ff_cold | 25 | 58.489 | 36.959, 115.109, 2.626 | completed: zero_mv 0.0123267; step1_mv 54.5198; step2_mv 169.367; step3_mv 3.87485 |
| ff_cold-06 | ff_cold | 35 | 22.18 | 34.869, 3.045, 18.74 | completed: zero_mv 0.0122783; step1_mv 161.933; step2_mv 14.1786; step3_mv 87.195 |
| ff_cold-07 | ff_cold | 15 | 49.394 | 230.333, 258.352, 319.733 | completed: zero_mv 0.0123296; step1_mv 107.459; step2_mv 120.495; step3_mv 149.009 |
| ff_cold-08 | ff_cold | 25 | 57.618 | 12.513, 7.47, 106.262 | completed: zero_mv 0.0120419; step1_mv 18.4635; step2_mv 11.0227; step3_mv 156.417 |
| ff_cold-09 | ff_cold | 25 | 56.939 | 10.456, 63.083, 68.766 | completed: zero_mv 0.0123268; step1_mv 15.4282; step2_mv 93.0043; step3_mv 101.366 |
| ff_cold-10 | ff_cold | 35 | 42.215 | 5.064, 17.65, 18.987 | completed: zero_mv 0.0122758; step1_mv 23.5789; step2_mv 82.1304; step3_mv 88.3424 |
| ff_cold-11 | ff_cold | 25 | 44.264 | 93.228, 48.528, 33.957 | completed: zero_mv 0.0123266; step1_mv 137.308; step2_mv 71.5706; step3_mv 50.0937 |
| ff_cold-12 | ff_cold | 25 | 58.149 | 77.239, 97.95, 39.001 | completed: zero_mv 0.0125105; step1_mv 113.826; step2_mv 144.234; step3_mv 57.53 |
| ff_cold-13 | ff_cold | 35 | 26.832 | 10.101, 34.569, 2.08 | completed: zero_mv 0.0122759; step1_mv 47.0243; step2_mv 160.547; step3_mv 9.68534 |
| ff_cold-14 | ff_cold | 15 | 27.428 | 276.569, 288.891, 61.168 | completed: zero_mv 0.012329; step1_mv 128.964; step2_mv 134.69; step3_mv 28.5673 |
| ff_cold-15 | ff_cold | 15 | 33.397 | 65.695, 268.243, 390.237 | completed: zero_mv 0.0123295; step1_mv 30.6812; step2_mv 125.094; step3_mv 181.668 |
| ss_cold-00 | ss_cold | 25 | 56.577 | 0.765, 62.145, 112.941 | completed: zero_mv 0.00836008; step1_mv 1.37431; step2_mv 111.483; step3_mv 201.929 |
| ss_cold-01 | ss_cold | 15 | 36.467 | 375.935, 240.247, 267.003 | completed: zero_mv 0.00836371; step1_mv 212.916; step2_mv 136.499; step3_mv 151.623 |
| ss_cold-02 | ss_cold | 35 | 44.858 | 33.874, 20.756, 0.529 | completed: zero_mv 0.00833043; step1_mv 188.379; step2_mv 115.742; step3_mv 2.95467 |
| ss_cold-03 | ss_cold | 35 | 44.831 | 20.309, 37.417, 23.817 | completed: zero_mv 0.00833091; step1_mv 113.257; step2_mv 207.88; step3_mv 132.742 |
| ss_cold-04 | ss_cold | 35 | 22.225 | 12.133, 21.593, 25.516 | completed: zero_mv 0.00833106; step1_mv 67.7291; step2_mv 120.393; step3_mv 142.167 |
| ss_cold-05 | ss_cold | 15 | 33.308 | 362.624, 181.083, 345.806 | completed: zero_mv 0.00836692; step1_mv 205.455; step2_mv 102.98; step3_mv 196.015 |
| ss_cold-06 | ss_cold | 35 | 57.872 | 5.606, 34.987, 30.066 | completed: zero_mv 0.00833122; step1_mv 31.3075; step2_mv 194.511; step3_mv 167.357 |
| ss_cold-07 | ss_cold | 25 | 28.85 | 2.947, 3.614, 28.705 | completed: zero_mv 0.00835887; step1_mv 5.29425; step2_mv 6.49249; step3_mv 51.5527 |
| ss_cold-08 | ss_cold | 15 | 58.115 | 309.068, 183.048, 137.726 | completed: zero_mv 0.00836843; step1_mv 175.351; step2_mv 104.095; step3_mv 78.3636 |
| ss_cold-09 | ss_cold | 25 | 43.262 | 80.652, 0.666, 44.793 | completed: zero_mv 0.00835983; step1_mv 144.541; step2_mv 1.19645; step3_mv 80.4107 |
| ss_cold-10 | ss_cold | 15 | 27.618 | 246.228, 293.914, 90.804 | completed: zero_mv 0.00836294; step1_mv 139.882; step2_mv 166.811; step3_mv 51.6863 |
| ss_cold-11 | ss_cold | 15 | 38.528 | 78.893, 241.93, 133.01 | completed: zero_mv 0.00836854; step1_mv 44.9099; step2_mv 137.451; step3_mv 75.6838 |
| ss_cold-12 | ss_cold | 25 | 30.842 | 17.995, 22.094, 65.834 | completed: zero_mv 0.00833029; step1_mv 32.3241; step2_mv 39.6846; step3_mv 118.08 |
| ss_cold-13 | ss_cold | 35 | 37.105 | 5.534, 3.827, 12.216 | completed: zero_mv 0.00832802; step1_mv 30.9055; step2_mv 21.3737; step3_mv 68.1919 |
| ss_cold-14 | ss_cold | 15 | 24.035 | 186.479, 39.015, 97.439 | completed: zero_mv 0.0083631; step1_mv 106.041; step2_mv 22.2131; step3_mv 55.4605 |
| ss_cold-15 | ss_cold | 25 | 58.815 | 99.747, 29.034, 46.936 | completed: zero_mv 0.0083595; step1_mv 178.53; step2_mv 52.1432; step3_mv 84.2516 |
| fs_cold_3v6-00 | fs_cold_3v6 | 15 | 34.777 | 228.626, 255.503, 49.571 | completed: zero_mv 0.0111399; step1_mv 118.892; step2_mv 132.817; step3_mv 25.8163 |
| fs_cold_3v6-01 | fs_cold_3v6 | 35 | 47.554 | 8.373, 38.048, 1.437 | completed: zero_mv 0.0110943; step1_mv 43.0929; step2_mv 195.007; step3_mv 7.39726 |
| fs_cold_3v6-02 | fs_cold_3v6 | 15 | 37.327 | 10.135, 136.208, 302.241 | completed: zero_mv 0.0111399; step1_mv 5.2786; step2_mv 70.9026; step3_mv 156.99 |
| fs_cold_3v6-03 | fs_cold_3v6 | 15 | 36.567 | 177.328, 327.238, 307.663 | completed: zero_mv 0.0111352; step1_mv 92.2723; step2_mv 169.894; step3_mv 159.791 |
| fs_cold_3v6-04 | fs_cold_3v6 | 15 | 44.283 | 132.392, 101.089, 281.187 | completed: zero_mv 0.0111421; step1_mv 68.9183; step2_mv 52.6345; step3_mv 146.108 |
| fs_cold_3v6-05 | fs_cold_3v6 | 15 | 44.132 | 243.322, 301.949, 273.552 | completed: zero_mv 0.0111418; step1_mv 126.508; step2_mv 156.84; step3_mv 142.159 |
| fs_cold_3v6-06 | fs_cold_3v6 | 25 | 40.4 | 89.561, 19.956, 0.104 | completed: zero_mv 0.0111185; step1_mv 146.893; step2_mv 32.8048; step3_mv 0.170986 |
| fs_cold_3v6-07 | fs_cold_3v6 | 15 | 41.946 | 73.188, 36.955, 105.363 | completed: zero_mv 0.0111421; step1_mv 38.1126; step2_mv 19.2465; step3_mv 54.8584 |
| fs_cold_3v6-08 | fs_cold_3v6 | 15 | 40.937 | 269.184, 171.287, 122.829 | completed: zero_mv 0.0111551; step1_mv 139.899; step2_mv 89.1345; step3_mv 63.9447 |
| fs_cold_3v6-09 | fs_cold_3v6 | 15 | 53.406 | 62.941, 86.771, 387.593 | completed: zero_mv 0.0111643; step1_mv 32.7778; step2_mv 45.183; step3_mv 200.967 |
| fs_cold_3v6-10 | fs_cold_3v6 | 25 | 44.45 | 53.82, 32.482, 44.505 | completed: zero_mv 0.0111185; step1_mv 88.4072; step2_mv 53.3855; step3_mv 73.1257 |
| fs_cold_3v6-11 | fs_cold_3v6 | 15 | 29.629 | 62.63, 93.033, 94.349 | completed: zero_mv 0.0111398; step1_mv 32.6159; step2_mv 48.4422; step3_mv 49.127 |
| fs_cold_3v6-12 | fs_cold_3v6 | 15 | 27.11 | 78.148, 125.638, 141.732 | completed: zero_mv 0.0111398; step1_mv 40.6946; step2_mv 65.4058; step3_mv 73.7748 |
| fs_cold_3v6-13 | fs_cold_3v6 | 25 | 36.098 | 36.613, 103.184, 107.747 | completed: zero_mv 0.0111179; step1_mv 60.1698; step2_mv 169.104; step3_mv 176.531 |
| fs_cold_3v6-14 | fs_cold_3v6 | 15 | 41.895 | 106.11, 289.113, 128.678 | completed: zero_mv 0.0111422; step1_mv 55.2471; step2_mv 150.206; step3_mv 66.9868 |
| fs_cold_3v6-15 | fs_cold_3v6 | 25 | 55.701 | 83.465, 96.881, 88.665 | completed: zero_mv 0.0111188; step1_mv 136.938; step2_mv 158.834; step3_mv 145.43 |

## Misses

None.
