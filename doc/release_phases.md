# Release at other SETTLE phases

Made by `make release-phases` (scripts/phases.py), outside CI. Each row is bench tone, 50 nA pp at 25 dB less the zero-tone output, simulated through `signoff sim` with build/phases/phases.toml, which includes signoff/hokpilot.toml (so the TIA is its extracted layout and the other blocks are schematics) and adds the deck variants.

We move the fall of SETTLE over the pilot period, so the couplers are released at the next rising LO edge from a different history of the LO driver and the release flip-flop. The last case shortens the pilot period by 2% with SETTLE falling 1.75 periods in. Its tone stays at 50 kHz, so the output beats at about 1 kHz against REF and its vout_mv is no tone reading. That row records whether the run completes.

| SETTLE falls at (periods) | period (us) | corner | vout_mv | completed |
|---|---|---|---|---|
| 1.1 | 20 | tt | 82.243 | yes |
| 1.1 | 20 | ss_cold | 90.058 | yes |
| 1.35 | 20 | tt | 82.243 | yes |
| 1.35 | 20 | ss_cold | 90.058 | yes |
| 1.6 | 20 | tt | 82.243 | yes |
| 1.6 | 20 | ss_cold | 90.058 | yes |
| 1.9 | 20 | tt | 82.243 | yes |
| 1.9 | 20 | ss_cold | 90.058 | yes |
| 1.75 | 19.608 | tt | -33.855 | yes |
| 1.75 | 19.608 | ss_cold | -37.454 | yes |
