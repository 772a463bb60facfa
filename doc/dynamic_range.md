# Dynamic range of the model

Made by `make dynamic-range` (scripts/records.py), outside CI, from one `signoff sim
signoff/hokpilot.toml model` run at the five sign-off corners, on block simulations at each corner (TIA
extracted, capacitance only; other blocks schematics).

The smallest tone is the one the model reads at 0 dB SNR in a 10 Hz output bandwidth: the TIA's and the
post-amp's input-referred noise from .noise of each block as it is loaded in the chain, the photodiode's
shot noise at 1 uA, and the square-wave LO's folding of the odd harmonics up to 15 f0. The Gilbert
cell's own noise is not in it (.noise sees its quad stopped on one side). The largest tone is the one
where the model's sweep from the band's bottom first passes the specification's 2% from its best-fit line.
The model takes the TIA, the couplers and the post-amp as linear, so the top is the Gilbert cell's
compression alone; the transistor chain was not run at these tones. The chain's THD at the Gilbert input
is -93.5 dBc or less at the top of every band (row thd), so a cubic term there would compress the
fundamental by under 0.2% even at five times the band's top, against the Gilbert cell's 2%. Where the Gilbert cell stays within 2%
up to the largest step of its own bench (400 mV peak) or the photocurrent's limit of 2 uA pp, the table
gives that reach as a lower bound.

| corner | gain (dB) | smallest tone, 0 dB SNR in 10 Hz (pA pp) | largest within 2% (nA pp) | range (dB) |
|---|---|---|---|---|
| tt | 15 | 14.70 | 1158.8 | 97.9 |
| tt | 25 | 11.13 | 365.8 | 90.3 |
| tt | 35 | 9.61 | 115.2 | 81.6 |
| ss_hot | 15 | 15.24 | 1146.5 | 97.5 |
| ss_hot | 25 | 11.52 | 362.3 | 90.0 |
| ss_hot | 35 | 9.91 | 114.7 | 81.3 |
| ss_cold | 15 | 12.69 | 892.5 | 96.9 |
| ss_cold | 25 | 9.80 | 281.6 | 89.2 |
| ss_cold | 35 | 8.58 | 88.7 | 80.3 |
| ff_hot | 15 | 16.65 | 1446.2 | 98.8 |
| ff_hot | 25 | 12.46 | 456.8 | 91.3 |
| ff_hot | 35 | 10.65 | 143.8 | 82.6 |
| ff_cold | 15 | 13.82 | 1165.2 | 98.5 |
| ff_cold | 25 | 10.54 | 367.6 | 90.8 |
| ff_cold | 35 | 9.16 | 115.1 | 82.0 |
