# Amplitude sweeps: model and transistor chain

Made by `make sweeps` (scripts/records.py), outside CI, from one `signoff sim signoff/hokpilot.toml
model lin --samples 0` run at the five sign-off corners: the TIA is its extracted layout (capacitance only)
and the other blocks are schematics. The data are in doc/sweeps.tsv.

The model (bench model) sweeps each band at 16 log-spaced amplitudes from its bottom to its top, on block
simulations made at the same corner. The transistor chain (bench lin) reads the zero-tone step, both band
ends and the log-middle in one transient. Each worst is the largest deviation from that source's own
least-squares line through the origin, % of reading (the specification's limit is 2%). The last column is
the model's output at each of the chain's tone steps against the chain's reading, read between the model's
sweep points in log-log.

| corner | gain (dB) | model, worst of 16 (%) | chain, worst of 3 (%) | model against chain at the chain's steps (%) |
|---|---|---|---|---|
| tt | 15 | 0.0494 | 0.0793 | -0.30, -0.30, -0.30 |
| tt | 25 | 0.0443 | 0.0708 | -0.20, -0.20, -0.20 |
| tt | 35 | 0.0498 | 0.0810 | +0.09, +0.09, +0.09 |
| ss_hot | 15 | 0.0480 | 0.0794 | -0.26, -0.26, -0.26 |
| ss_hot | 25 | 0.0437 | 0.0715 | -0.18, -0.18, -0.17 |
| ss_hot | 35 | 0.0486 | 0.0790 | +0.07, +0.07, +0.07 |
| ss_cold | 15 | 0.0858 | 0.1361 | -0.20, -0.20, -0.20 |
| ss_cold | 25 | 0.0773 | 0.1221 | -0.12, -0.12, -0.12 |
| ss_cold | 35 | 0.0870 | 0.1365 | +0.13, +0.13, +0.13 |
| ff_hot | 15 | 0.0329 | 0.0513 | -0.42, -0.42, -0.42 |
| ff_hot | 25 | 0.0296 | 0.0461 | -0.31, -0.31, -0.31 |
| ff_hot | 35 | 0.0333 | 0.0512 | +0.04, +0.04, +0.04 |
| ff_cold | 15 | 0.0493 | 0.0788 | -0.34, -0.34, -0.34 |
| ff_cold | 25 | 0.0446 | 0.0713 | -0.23, -0.23, -0.23 |
| ff_cold | 35 | 0.0506 | 0.0808 | +0.12, +0.12, +0.12 |
