# hokpilot design note

hokpilot turns the monitor photodiode's current into a DC voltage proportional to the amplitude of its
50 kHz pilot tone. The tone is amplified as a differential AC signal and demodulated synchronously with
the pilot reference, so the DC photocurrent and the offsets of the front end never reach the output.

## The chain as designed

```
 IIN ─► tia ─► C1 ─► postamp ─► C2 ─► gilbert ─► OUTP, OUTN
        Zt       x0.97   15/25/35 dB   x0.97   2.5 per volt peak
```

- **TIA.** A PMOS-input gm stage into a shunt-feedback transresistance stage, closed by two 80 kOhm rppd
  feedback resistors. The inner input carries a 4 pF MIM dummy, so both inputs see the photodiode's
  capacitance. The 1 uA DC photocurrent flows through one feedback resistor and leaves about 73 mV of
  differential offset at the output, which C1 blocks. The TIA is drawn (layout/tia.py) and every bench
  that holds it simulates its extracted netlist.
- **Couplers C1 and C2.** A 3.46 pF series MIM capacitor on each side, with two diode-connected PMOS back
  to back as a pseudo-resistor to the stage's common-mode reference. The pseudo-resistor is several TOhm,
  so the high-pass corner is far below the band, and it also sets the DC level of the next stage. An NMOS
  reset switch ties each output to its reference while rst is high.
- **Post-amplifier.** PMOS source followers in source-tied wells drive an Ri of 20 kOhm into a fully
  differential two-stage Miller OTA. One resistor string per side has taps for 15, 25 and 35 dB, picked at
  the OTA gate by a switch tree, so the switches carry no signal current.
- **Gilbert cell.** An NMOS lower pair with a split tail and its degeneration between the two sinks, so no
  DC flows through it. The NMOS quad is driven by the LO driver's make-before-break outputs, and the loads
  are rppd.
- **Bias.** A 10 uA constant-gm reference with start-up, the common-mode references, a POR with a supply
  detector, and the release flip-flop that lets rst fall only at a rising LO edge.

### Levels

From bench bias_op in the sign-off run (`signoff run signoff/hokpilot.toml`, schematic bias block), over
the five corners of the specification.

| node | level at tt | range over the corners | set by |
|---|---|---|---|
| vcmt, TIA output CM and IIN | 1.03 V | 0.97 to 1.10 V | one NMOS Vgs |
| vcm1, follower input CM | 0.86 V | 0.66 to 1.08 V | replica follower under vcmp |
| vcmp, post-amp output CM | 1.51 V | 1.39 to 1.64 V | 100 kOhm above vcmt |
| vcmd, Gilbert input CM | 1.52 V | 1.41 to 1.63 V | replica of a lower device over its sink |
| OUTP, OUTN | about VDDA - 0.7 V | | rppd loads at 25 uA (design value, no bench prints it) |

### Swings and bands

At the top of each gain band (200 nA pp at 15 dB, 60 nA at 25 dB, 20 nA at 35 dB) the Gilbert input
carries 34 to 46 mV peak differential (bench lin, vin_top_mv, every corner and gain). The TIA output
carries at most 8.5 mV peak of tone (200 nA pp times 84.9 kOhm at ss_hot). The chain's band, photocurrent
to the Gilbert input, runs from below 3.3 Hz (ff_hot, 15 dB) to above 272.6 kHz (ss_hot, 35 dB), from
bench band. The couplers' own high-pass corners are 0.012 Hz at tt and 2.1 Hz at ff_hot (bench coupler).

## Error budget

Every figure below is from the sign-off run of this release, `signoff run signoff/hokpilot.toml`, with
the TIA as its extracted layout (capacitance only) and the other blocks as schematics with estimated
wire loads. The bench that printed each figure is named beside it. Ranges are over the five corners.

### Gain at 25 dB, 50 nA pp

| block | share at tt | range over the corners | bench and figure |
|---|---|---|---|
| TIA transimpedance | 76.5 kOhm | 68.3 to 84.9 kOhm | tia_noise, zt_kohm |
| C1 into the post-amp | 0.973 | 0.969 to 0.977 | coupler, c1_gain |
| post-amp, follower input to output | 24.997 dB (17.77) | 24.94 to 25.04 dB | pa_loop at 25 dB, gain_db |
| C2 into the Gilbert cell | 0.968 | 0.963 to 0.973 | coupler, c2_gain |
| Gilbert cell, average output per input peak | 2.50 | 2.28 to 2.72 | gilbert_op, gain (its own 2.8 pF coupler included) |
| whole chain, IIN to Gilbert input | 1289 kOhm | 1146 to 1437 kOhm | band at 25 dB, transimpedance_kohm |
| demodulated output | 82.24 mV | 74.05 to 90.38 mV | tone, vout_mv (limit 40 to 160 mV) |

The product of the block shares at tt (25 nA peak through 76.5 kOhm, 0.973, 17.77, 0.968, then 2.50
divided by the Gilbert bench's own coupler transfer of 0.983) gives 81.5 mV, within 1% of the chain's
82.24 mV. The spread over the corners comes from the TIA's rppd feedback resistors (+-11%) and the
Gilbert cell's tail current and load ratio (+-9%). The post-amp holds its gain within 0.18 dB at every
gain and corner (row pa_gain), because its gain is a resistor ratio and its followers were sized to
gm*Ri >= 10.

### Noise at 50 kHz, referred to IIN, photodiode shot noise excluded

| share | tt | worst | bench and figure |
|---|---|---|---|
| TIA, loaded by C1 and the post-amp | 0.681 pA/rtHz | 0.788 (ff_hot) | tia_noise, in_pa (row noise, limit 1.5) |
| of which the feedback resistors | 0.64 pA/rtHz | | 4kT/R of two 80 kOhm at 27 C, by hand |
| post-amp and couplers, at 35 dB | 0.459 pA/rtHz | 0.536 (ff_hot) | chain_noise, in_post_pa |
| post-amp alone, input-referred | 34.0 nV/rtHz | 40.1 (ss_hot) | pa_loop at 35 dB, in_noise_nv |
| total to the Gilbert input, 35 dB | 0.821 pA/rtHz | 0.949 (ff_hot) | chain_noise, in_total_pa (own row, limit 1.5) |

The feedback resistors set the TIA's noise, as planned. The post-amp's 34 nV/rtHz divided by the TIA's
transimpedance and C1 gives its 0.46 pA/rtHz share. The Gilbert cell's own noise is not in these
figures, because chain_noise ends at its input. With the photodiode's shot noise at 1 uA (0.57 pA/rtHz) the total is
about 1.0 pA/rtHz at tt. The SNR estimate at 0.2 nA pp (bench snr, stretch row) folds the odd
harmonics' noise with the square-wave LO's weights and adds the shot noise: 26.35 dB at tt and 25.43 dB
at ff_hot, the worst corner (`signoff sim signoff/hokpilot.toml snr`, each corner, chain with TIA
extracted). The folding costs 0.52 to 0.65 dB, less than the pi^2/8 (0.91 dB) of white noise, because
the chain's gain falls above its upper edge. It is an estimate from .noise: ngspice has no periodic noise
analysis, and the Gilbert cell's own noise is left out.

### Nonlinearity, % of reading from the best-fit line

| share | tt | worst | bench and figure |
|---|---|---|---|
| TIA, C1, post-amp and C2 | below 0.01% | | lin, thd_dbc at the Gilbert input: -93.5 dBc worst (ss_cold, 15 dB) |
| Gilbert cell, 3.9 to 39 mV peak | 0.071% | 0.088% (ff_cold) | gilbert_op, lin_err_pct |
| whole chain, band ends and middle | 0.081% | 0.137% (ss_cold, 35 dB) | lin, err_pct (row lin, limit 2) |
| whole chain, 10 mismatch samples at 35 dB | | 0.090% | lin, err_pct (row lin_mismatch) |

The front end's share is bounded from its THD: a cubic term that gives -93.5 dBc of third harmonic
compresses the fundamental by three times as much, about 0.006%. The Gilbert cell's compression is most
of the rest. The chain reads 0.01% above the Gilbert bench at tt and 0.07% above it at ss_cold. We have
not split that remainder further; the Gilbert bench drives the cell from ideal sources through its own
coupler, while the chain's steps also carry the front end's settling. Every share is well
under the 2% limit, which leaves room for the offsets that mismatch adds (row lin_mismatch).

### Current at 3.3 V, tt

From the block benches of the sign-off run at tt (schematic blocks, drawn ones extracted where a bench
holds them); each block's own supply current, with the current it takes from the bias block's sinks.

| block | current | bench and figure |
|---|---|---|
| post-amp | 194.4 uA | pa_loop, idd_ua |
| output filter | 87.2 uA | ofilt_op, idd_ua |
| Gilbert cell | 49.1 uA | gilbert_op, ivdda_ua |
| bias block | 49.2 uA | bias_op, ibias_ua |
| step detector | 7.0 uA (7.5 uA while tripped) | stepdet, idd_ua and idd_trip_ua |
| LO driver | 0.03 uA | lodrv, ilo_ua |
| TIA | 115.4 uA | the whole receiver's total less the blocks above |
| whole receiver | 1.6575 mW (502.3 uA) | power, p_mw (row power, limit 1.8 mW) |

## Chain model

model/chain.py is the chain's model in Python, and bench model (model/bench.py) builds it at each corner
from block simulations at that corner and prints what it predicts. Its equations:

- The tone's phasor at the Gilbert input is (Ipp/2) Zt(f) C1(f) A(f) C2(f), each a complex response from
  an .ac of its block loaded as in the chain: the TIA with the photodiode and C1 into the post-amp
  (bench/model_front.sp), the post-amp at each gain into C2 and the Gilbert cell (bench/model_post.sp).
- The Gilbert cell is an odd polynomial g(x) = k1 x + k3 x^3 + ... + k9 x^9 on its input, switched by
  the LO s(theta) = +1 for a fraction d of the period and -1 for the rest, plus an offset. The output is
  the average over one period of s(theta) g(A sin(theta + phi)); the zero-tone output is subtracted.
  The k's and the offset are a least-squares fit to a transient of the cell and its LO driver with
  in-phase tones from 0 to 400 mV peak (bench/model_gilbert.sp), through the same averaging, and d is
  the LO duty measured in that run.
- The bias block's currents and levels at the corner come first, from bench bias_op, and feed the other
  block decks as sources.
- The noise at IIN is the TIA's input-referred noise and the post-amp's, divided by |Zt C1|, each from a
  .noise of the same decks. With the shot noise of 1 uA and the LO's folding (model/noise.py) it gives
  the smallest tone readable in 10 Hz.

At typical the same command also runs the tone deck on the transistor chain and compares:

| figure at tt | model | chain | bench |
|---|---|---|---|
| output at 50 nA pp, 25 dB | 82.08 mV | 82.24 mV | model, vout_mv and chain_mv; err_pct 0.20% (row model_agree, limit 3%) |
| Gilbert conversion gain, output per input peak | 2.558 | | model, gilbert_gain (row model_gilbert, 1.95 to 3.25) |
| Gilbert compression at the 25 dB band top (39 mV) | 0.077% | | model, gilbert_comp_pct |
| chain phase at 50 kHz, 15 / 25 / 35 dB | -2.0 / -3.5 / -9.3 deg | | model, phase_*_deg |
| worst from the best-fit line, 16 amplitudes a band | 0.049 / 0.044 / 0.050% | 0.079 / 0.071 / 0.081% (3 steps) | model lin_*_pct (rows model_lin_*), lin err_pct |

These are from `make sweeps` (`signoff sim signoff/hokpilot.toml model lin`, TIA extracted), as are the
full sweeps in doc/sweeps.md: over the five corners and three gains the model reads within 0.42% of the
chain at every one of the chain's steps, and its output at 50 nA pp and 25 dB lies 0.12 to 0.31% below
the tone row's reading at every corner (tone from `signoff run signoff/hokpilot.toml`). The model's worst linearity error is 0.087% (ss_cold, 35 dB), about two
thirds of the chain's at its three steps; the two are fitted to different points, and the chain's also
carries the front end's settling. doc/dynamic_range.md holds the dynamic range at every corner and gain:
9.6 pA pp (35 dB) to 14.7 pA pp (15 dB) at 0 dB SNR in 10 Hz at tt, and the Gilbert cell's compression
passes 2% at 5.8 to 6.1 times the top of each band (115, 366 and 1159 nA pp at tt), where the model's linear
front end is still good to 0.2% by the THD row.

## Layout of the TIA

layout/tia.py draws every device of netlist/tia.sp with the kit's PCells. The eight input devices sit in
one row as D ABBA | BAAB D, with shorted dummies at the ends and a well tap in the middle. The two feedback
resistors are four straight stripes each, interleaved as BABAABAB, and the two CMFB sense resistors
sixteen stripes each, interleaved the same way. The sinks are drawn alike and side by side. midn and midp
each run on one straight track with a shield between them, and the loads sit side by side with vdda
between their drain tracks, because the first floorplan's coupling between opposite phases cost the DM
loop about 9 degrees of phase margin (doc/failures.md). The extracted DM margin is 67.3 deg at ss_cold against
68.7 deg on the schematic (tia_loop), and the noise is 0.788 pA/rtHz at ff_hot against 0.784 (tia_noise).

The drawn TIA is 23,800 um2, most of it the two MIM capacitors and the resistor bank.

![TIA layout](tia_layout.png)
