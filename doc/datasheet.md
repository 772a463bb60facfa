# hokpilot datasheet

hokpilot is a pilot-tone receiver for an optical transceiver, on IHP SG13G2. It takes the current of a
monitor photodiode and gives a DC voltage proportional to the amplitude of the 50 kHz dither tone on it.
The tone is amplified as a differential AC signal and demodulated synchronously with the pilot
reference, so the photocurrent's DC part and the front end's offsets never reach the output. The output
is linear from 2 to 200 nA peak-to-peak in three gain bands selected by two pins. There is no trim.

```
 IIN ─┬──────┐ tp  ┌────────┐ ap  ┌──────────────────┐ pp  ┌────────┐ dp  ┌─────────┐ OUTP
 PD   │ tia  ├────►│accouple├────►│ postamp          ├────►│accouple├────►│ gilbert ├─────►
 4 pF │ FD   │ tn  │ C1     │ an  │ followers, OTA,  │ pn  │ C2     │ dn  │ split   │ OUTN
 1 uA │ 80k  ├────►│ + rst  ├────►│ 15/25/35 dB      ├────►│ + rst  ├────►│ tail    ├─────►
      └──────┘     └───▲────┘     └──▲───────────▲───┘     └───▲────┘     └────▲────┘
             vcmt      │ vcm1        │ vcmp   G1 G0            │ vcmd          │ lop lon
 bias: 10 uA constant-gm reference, start-up, POR, replicas for vcm1 and vcmd, rst = SETTLE or POR,
       released at a rising LO edge          lodrv: REF ─► make-before-break LO for the quad
```

The TIA is a fully differential two-stage amplifier closed by two 80 kOhm rppd resistors, with a 4 pF
dummy on its inner input. The couplers C1 and C2 are series MIM capacitors with MOS pseudo-resistors to
each stage's common-mode reference, and both are held at their references while rst is high. The
post-amplifier sets 15, 25 or 35 dB with a tapped resistor string. The Gilbert cell is driven by the LO
driver from REF.

## Pins and levels

The top cell is `hokpilot` in netlist/hokpilot.sp, with its pins in this order.

| pin | direction | level | function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | the one supply |
| VSS | supply | 0 | ground and substrate |
| IIN | in | 0.97 to 1.10 V | photodiode cathode, anode at VSS. Photocurrent flows out of IIN |
| REF | in | VDDA CMOS | pilot reference, 50 kHz, high while the photocurrent is above its mean |
| G1, G0 | in | VDDA CMOS | gain: 00 is 15 dB, 01 is 25 dB, 1x is 35 dB |
| SETTLE | in | VDDA CMOS | high holds both couplers at their references |
| BW | in | VDDA CMOS | output filter mode: low, OFP - OFN holds the last period's average; high, a first-order IIR of those averages (a = 1/64) |
| OUTP, OUTN | out | about VDDA - 0.7 V | V(OUTP) - V(OUTN) rises with the in-phase tone |
| OFP, OFN | out | about vcmp, 1.4 to 1.6 V | V(OFP) - V(OFN): the output filter's held reading, 3.9 times (tt; 2.44 to 6.59 over the five corners, bench ofilt_op, schematic) the average of V(OUTP) - V(OUTN) over the period before the last rising REF edge, at 50 kHz |
| VALID | out | VDDA CMOS | high when the outputs may be read |

The IIN level is the TIA's output common mode, vcmt, which the feedback resistors carry to the input. It
is 1.03 V at tt and 0.97 to 1.10 V over the five corners (bench bias_op, vcmt_v, from `signoff run
signoff/hokpilot.toml`, schematic bias block). The output common mode is a design value of the Gilbert
cell's rppd loads. No bench prints it.

## Firmware sequence

The firmware drives G1, G0, SETTLE and BW and reads VALID and either V(OFP) - V(OFN) (the output filter)
or V(OUTP) - V(OUTN) averaged over whole pilot periods. Either reading counts only while VALID is high,
and the zero-tone reading of the same gain is subtracted from it.

- **Power-up.** The POR holds both couplers at their references until VDDA is about 2.7 V and the bias
  reference has settled, plus about 100 us, whatever SETTLE does. With a 1 us supply ramp the couplers
  are released 99.0 us after the ramp ends at tt and 139.0 us after it at ss_cold (bench powerup, por_us,
  from `signoff run signoff/hokpilot.toml`, chain with the drawn blocks extracted). SETTLE may stay low
  through power-up; VALID rises 5 periods after the release.
- **Gain change.** Raise SETTLE for at least 2 pilot periods (40 us) after changing G1 and G0, so that C2
  takes up the post-amplifier's new output offset while its reset switch is closed. VALID is low while
  SETTLE holds the couplers and for 5 periods after their release.
- **Light-level step.** A DC photocurrent step that puts more than about 40 mV of DC at the Gilbert
  input (about 10 nA at 35 dB, 30 nA at 25 dB, 100 nA at 15 dB) trips the step detector: the couplers
  are reset for 2 periods, released at a rising LO edge, and VALID is low from the trip until 5 periods
  after the release. The firmware need not know that the light moved; it waits for VALID. A smaller step
  is not flagged and leaves an error in the reading (see Step recovery below).
- **Release.** The couplers are released at the first rising LO edge after SETTLE falls (or after the
  POR or a step reset) and the POR is done, so C1 stores no tone. REF must run for the release to
  happen.
- **REF missing.** With no rising LO edge for about 64 us at tt (52 to 78 us over the corners, bench
  bias_valid), VALID falls, the couplers are held in reset and the output filter's integrator is held
  dumped. When REF runs again, the couplers are released at its second rising edge and VALID rises 5
  periods later. REF may stop at either level and resume with either edge, in either BW mode: after a
  200 us stop, low or high, the first reading with VALID high is within 0.0001% on OUTP - OUTN and
  within 0.017% on OFP - OFN (bench refret at 15 dB, tt and ss_cold, receiver with the drawn blocks
  extracted, clean-clone CI at 93fcdc6).
- **Reading the output filter.** OFP - OFN is updated in the first microsecond after each rising REF edge
  (the filter's input is cut at the edge while the integrator is sampled, 0.5 us, then the integrator is
  dumped in 0.3 us; bench ofilt_op) and held between updates: an ADC may sample it at any other time.
  With BW low it holds the average of V(OUTP) - V(OUTN) over the period before the edge, from the end of
  the last dump (19.2 us of the 20 us at tt), times the filter's gain, about T / (Rin Cint): at tt 3.9
  at 50 kHz, about 10 at 20 kHz and 2 at 100 kHz. The gain follows the process corners and temperature
  of the rhigh input resistors and the MIM integrating capacitors: 2.44 (ss_cold) to 6.59 (ff_hot) at
  50 kHz over the five corners (bench ofilt_op, gain, from `signoff run signoff/hokpilot.toml`,
  schematic filter), so OFP - OFN does not carry the same scale to tone amplitude as OUTP - OUTN. With
  BW high each update moves the held value 1/64 of the way to the new period's value, a time constant
  of about 64 periods. While VALID is low every update is written whole, so the IIR starts from a fresh
  value when VALID rises. BW may change at any time; it is latched while LO is high, so that no update
  is split.

## Operating conditions

| parameter | condition |
|---|---|
| supply VDDA | 3.0 to 3.6 V |
| temperature | -40 to 85 C |
| photodiode | 1 uA DC, 4 pF junction, anode at VSS |
| tone | 50 kHz (20 to 100 kHz, see below), 20 to 200 nA pp at 15 dB, 6 to 60 nA pp at 25 dB, 2 to 20 nA pp at 35 dB |
| REF | square at the tone's frequency, 0 to VDDA, in phase with the tone |
| G1, G0, SETTLE | 0 to VDDA |
| loads | 10 pF on each of OUTP and OUTN |

The benches drive REF, G1, G0 and SETTLE from VDDA-level sources through 1 kOhm with 2 ns edges. The
corners are tt (3.3 V, 27 C), ss at 3.0 V with 85 C and -40 C, and ff at 3.6 V with 85 C and -40 C.

The sign-off rows run with a 50 kHz pilot. With a 20 kHz and a 100 kHz pilot, `make recovery`
(doc/recovery.md; schematic of the post-amp, bias block, step detector and filter, the drawn blocks
extracted; 25 dB at tt, ss_cold and ss_hot) met the lin, thd and filter rows: OUTP - OUTN within 0.121%
of its best-fit line, THD -81.7 dBc or better, OFP - OFN within 0.189% of its line, ripple 0.0006% and
settling 0.029% at most, no reset at twice the band top. The filter's gain is T / (Rin Cint), so it
scales with the period: about 10 at 20 kHz and 2 at 100 kHz at tt. It also follows the rhigh input
resistors' and the MIM integrating capacitors' corners and temperature: 2.44 to 6.59 at 50 kHz over the
five corners (Firmware sequence, Reading the output filter). The missing-REF timer counts time, not
periods: 52 to 78 us (bench bias_valid) is 1.0 to 1.6 periods at 20 kHz and 5.2 to 7.8 periods at
100 kHz, so at 100 kHz VALID falls later than the 4 periods that the rows refret_valid_low_* hold at 50 kHz
(from the timer's figures; no REF-stop run was made at 100 kHz). At 20 kHz the shortest timer, 52.3 us
at ff_hot, is 4.6% longer than a period; the 20 kHz runs were made at tt, ss_cold and ss_hot, not at
ff_hot.

## Results

The tables and the curves below are written by scripts/datasheet.py from the run that each of them
names.

The run behind the tables and curves is `.ci/run` on a clean clone at 9992447 with an empty HOME,
which ended SIGNOFF PASS for every configuration; every row gave a figure at every corner it runs at.
The step-recovery plot comes from the clean-clone run at e885dad, when CI still ran bench steps. The
rows of the whole receiver's step, REF-return and filter transients and of the 1 ms power-up ramp are
not in CI: doc/recovery.md gives them from `make recovery`.

<!-- results: generated by scripts/datasheet.py -->
From `signoff run signoff/hokpilot.toml`. The tia, accouple, gilbert, lodrv are simulated as extracted layout (capacitance only), and the bias, postamp, stepdet as schematics with estimated wire loads between blocks. The rows of benches model, model_blocks and snr come from the Python model. The limits are the specification's and the project's own rows. The netlist column of signoff's own table says schematic for every figure, so the source here follows from what each bench holds. A row of mismatch samples gives the worst of its samples; a dash is a corner its row does not run at.

| row | limit | unit | source | at | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|---|---|
| Power from VDDA, pilot running, no tone (transistors) | at most 1.8 | mW | chain, tia, accouple, gilbert, lodrv extracted |  | 1.6575 | - | - | - | - |
| Input-referred current noise at 50 kHz, photodiode shot noise excluded (TIA, .noise) | at most 1.5 | pA/rtHz | tia, accouple extracted |  | 0.68043 | 0.70651 | 0.56911 | 0.78848 | 0.63317 |
| TIA differential loop phase margin, 4 pF at each input | at least 55 | deg | tia, accouple extracted |  | 68.24 | 70.17 | 64.93 | 70.64 | 65.13 |
| TIA common-mode loop phase margin, 4 pF at each input | at least 55 | deg | tia, accouple extracted |  | 72.32 | 74 | 73.71 | 70.17 | 69.35 |
| Post-amplifier differential loop phase margin, each gain | at least 55 | deg | accouple extracted | gain=15 | 73.87 | 76.7 | 80.61 | 67.75 | 70.06 |
|  |  |  |  | gain=25 | 86.02 | 87.92 | 89.03 | 83.45 | 83.32 |
|  |  |  |  | gain=35 | 89.84 | 90.45 | 90.91 | 89.02 | 89 |
| Post-amplifier common-mode loop phase margin, each gain | at least 55 | deg | accouple extracted | gain=15 | 68.45 | 70.08 | 68.35 | 68.11 | 65.92 |
|  |  |  |  | gain=25 | 68.48 | 70.13 | 68.4 | 68.13 | 65.94 |
|  |  |  |  | gain=35 | 68.49 | 70.14 | 68.41 | 68.13 | 65.94 |
| Chain lower -3 dB edge, photocurrent to demodulator input, each gain | at most 5 | kHz | chain, tia, accouple, gilbert, lodrv extracted | gain=15 | 1.8563e-05 | 0.00044123 | 1.8241e-07 | 0.0032923 | 5.4058e-08 |
|  |  |  |  | gain=25 | 1.8521e-05 | 0.0004397 | 1.8189e-07 | 0.0032865 | 5.3991e-08 |
|  |  |  |  | gain=35 | 1.817e-05 | 0.00042679 | 1.7739e-07 | 0.003241 | 5.3359e-08 |
| Chain upper -3 dB edge, photocurrent to demodulator input, each gain | at least 150 | kHz | chain, tia, accouple, gilbert, lodrv extracted | gain=15 | 2331.6 | 1924.2 | 2043.3 | 2733.1 | 2897.2 |
|  |  |  |  | gain=25 | 1071.7 | 870.07 | 963.57 | 1245.9 | 1381.7 |
|  |  |  |  | gain=35 | 337.1 | 272.69 | 302.54 | 393.65 | 434.26 |
| THD at the demodulator input, tone at the top of the gain band | at most -50 | dBc | chain, tia, accouple, gilbert, lodrv extracted | gain=15 | -87.94 | -77.97 | -84.49 | -79.53 | -80.26 |
|  |  |  |  | gain=25 | -85.63 | -69.07 | -77.2 | -69.44 | -69.96 |
|  |  |  |  | gain=35 | -82.1 | -63.45 | -71.51 | -62.24 | -62.44 |
| Demodulated output from its best-fit line, % of reading, band ends and middle | at most 2 | % | chain, tia, accouple, gilbert, lodrv extracted | gain=15 | 0.0774 | 0.0784 | 0.1337 | 0.0505 | 0.0773 |
|  |  |  |  | gain=25 | 0.07 | 0.0705 | 0.1205 | 0.0455 | 0.0689 |
|  |  |  |  | gain=35 | 0.0774 | 0.0775 | 0.1345 | 0.05 | 0.0793 |
| Model against transistors, demodulated output at 50 nA pp, 25 dB | at most 3 | % | model |  | 0.2821 | - | - | - | - |
| SNR at 0.2 nA pp, 10 Hz output bandwidth, shot noise included (model from .noise) | at least 20 (stretch) | dB | model from .noise |  | 26.35 | 26.05 | 27.29 | 25.42 | 26.73 |
| Demodulated output at 50 nA pp, 25 dB, zero-tone output subtracted (typical) | at least 40, at most 160 | mV | chain, tia, accouple, gilbert, lodrv extracted |  | 81.177 | - | - | - | - |
| Demodulated output at 50 nA pp, 25 dB, zero-tone output subtracted | at least 40, at most 160 | mV | chain, tia, accouple, gilbert, lodrv extracted |  | 81.177 | 89.203 | 89.143 | 73.139 | 73.067 |
| Reference settled within 5% after the supply ramp ends, fast and slow ramps | at most 100 | us | schematic | ramp_us=1 | 0.793 | 1.064 | 0.911 | 0.634 | 0.527 |
|  |  |  |  | ramp_us=1000 | 0 | 0 | 0 | 0 | 0 |
| Reference current after start-up, away from the zero-current state | at least 2 | uA | schematic | ramp_us=1 | 10.118 | 10.197 | 7.7702 | 13.293 | 10.104 |
|  |  |  |  | ramp_us=1000 | 10.117 | 10.197 | 7.7702 | 13.293 | 10.104 |
| Linearity at 35 dB over 10 mismatch samples | at most 2 | % | chain, tia, accouple, gilbert, lodrv extracted | gain=35 (samples) | 0.0851 | - | - | - | - |
| THD at 35 dB band top over 10 mismatch samples | at most -50 | dBc | chain, tia, accouple, gilbert, lodrv extracted | gain=35 (samples) | -79.17 | - | - | - | - |
| POR releases the couplers at least 40 us before they are checked (review R4) | at least 40 | us | chain, tia, accouple, gilbert, lodrv extracted | ramp_us=1 | 120 | - | 79.997 | 160 | - |
| Coupled nodes against their references after the POR releases them (review R4) | at most 20 | mV | chain, tia, accouple, gilbert, lodrv extracted | ramp_us=1 | 0.3534 | - | 0.2691 | 0.43 | - |
| Tone output after power-up with SETTLE held low, 50 nA pp at 25 dB (review R4) | at least 40, at most 160 | mV | chain, tia, accouple, gilbert, lodrv extracted | ramp_us=1 | 81.182 | - | 89.149 | 73.144 | - |
| Output shift when SETTLE falls at a tone peak, 200 nA pp at 15 dB, % of reading | at most 0.5 | % | chain, tia, accouple, gilbert, lodrv extracted |  | 0 | 0.00017657 | 8.8536e-05 | 0.00017254 | 5.4064e-05 |
| Output shift when VDDA falls from 3.6 to 3.0 V after settling, 50 nA pp at 25 dB, % of reading | at most 2 | % | chain, tia, accouple, gilbert, lodrv extracted |  | - | - | 0.34934 | - | 0.32936 |
| Missing-REF timer, last rising REF edge to hold, REF stopped low | at least 52, at most 78 | us | schematic |  | 64.056 | 77.135 | 77.31 | 52.275 | 52.436 |
| Missing-REF timer, last rising REF edge to hold, REF stopped high | at least 52, at most 78 | us | schematic |  | 64.056 | 77.135 | 77.31 | 52.275 | 52.436 |
| VALID rises 5 REF periods after rst falls | at least 4.9, at most 5.1 | periods | schematic |  | 5.0003 | 5.0004 | 5.0003 | 5.0003 | 5.0002 |
| rst high time after a 3 us trip pulse, in REF periods | at least 2 | periods | schematic |  | 2.675 | 2.675 | 2.675 | 2.675 | 2.675 |
| Post-amp output CM reference moved by a VDDA drop from 3.6 to 3.0 V | at least -10, at most 10 | mV | schematic |  | -0.899 | -1.173 | -0.697 | -1.318 | -0.707 |
| Model: demodulated output from its best-fit line over 16 amplitudes, 20 to 200 nA pp at 15 dB | at most 2 | % | model |  | 0.0484 | 0.0478 | 0.0846 | 0.0325 | 0.0485 |
| Model: demodulated output from its best-fit line over 16 amplitudes, 6 to 60 nA pp at 25 dB | at most 2 | % | model |  | 0.0436 | 0.043 | 0.0763 | 0.0292 | 0.0438 |
| Model: demodulated output from its best-fit line over 16 amplitudes, 2 to 20 nA pp at 35 dB | at most 2 | % | model |  | 0.0491 | 0.0479 | 0.0859 | 0.0328 | 0.0498 |
| Model: Gilbert conversion gain, output per input peak, within its gain budget of 2.6 +-25% | at least 1.95, at most 3.25 |  | model |  | 2.5428 | 2.5072 | 2.5415 | 2.5403 | 2.5739 |
| Post-amp gain at 50 kHz, follower input to output, less 15, 25 or 35 dB (review R1) | at least -1, at most 1 | dB | accouple extracted | gain=15 | -0.0002985 | -0.0049615 | 0.016454 | -0.021224 | 0.004115 |
|  |  |  |  | gain=25 | -0.0033973 | -0.019738 | 0.044727 | -0.062085 | 0.011381 |
|  |  |  |  | gain=35 | -0.0030221 | -0.09947 | 0.1483 | -0.17833 | 0.078229 |
| Post-amp output CM back within 20 mV of its level before, 40 us after both outputs are let go from a rail | at most 20 | mV | accouple extracted | gain=15 rail=0 | 0 | 0 | 0 | 0 | 0 |
|  |  |  |  | gain=15 rail=1 | 0 | 0 | 0 | 0 | 0 |
|  |  |  |  | gain=25 rail=0 | 0 | 0 | 0 | 0 | 0 |
|  |  |  |  | gain=25 rail=1 | 0 | 0 | 0 | 0 | 0 |
|  |  |  |  | gain=35 rail=0 | 0 | 0 | 0 | 0 | 0 |
|  |  |  |  | gain=35 rail=1 | 0 | 0 | 0 | 0 | 0 |
| C1 transfer at 50 kHz into the post-amp input (review R6) | at least 0.95 |  | accouple extracted |  | 0.97042 | 0.97342 | 0.97395 | 0.96594 | 0.96676 |
| C2 transfer at 50 kHz into the Gilbert input (review R6) | at least 0.95 |  | accouple extracted |  | 0.96537 | 0.96947 | 0.9701 | 0.96036 | 0.96008 |
| Gilbert tail sinks, worst Vds - Vdsat over the run (review R3) | at least 100 | mV | lodrv, gilbert extracted |  | 315.24 | 259.49 | 273.03 | 358.96 | 372.67 |
| LO crossing: both quad gate lines high, shorter of the two crossings (review R5) | at least 0.2 | ns | lodrv, gilbert extracted |  | 1.13 | 1.64 | 1.12 | 1.12 | 0.76 |
| LO duty cycle (review R5) | at least 45, at most 55 | % | lodrv, gilbert extracted |  | 50.007 | 50.009 | 50.007 | 50.007 | 50.005 |
| Input-referred noise at 50 kHz to the Gilbert input, 35 dB, photodiode shot noise excluded (review R8) | at most 1.5 | pA/rtHz | chain, tia, accouple, gilbert, lodrv extracted |  | 0.82163 | 0.85866 | 0.68718 | 0.94995 | 0.76193 |
| Step detector threshold, positive DC at the Gilbert input (LO static) | at least 30, at most 50 | mV | lodrv, gilbert extracted |  | 39.95 | 45.45 | 40.15 | 39.95 | 35.05 |
| Step detector threshold, negative DC at the Gilbert input, magnitude (LO static) | at least 30, at most 50 | mV | lodrv, gilbert extracted |  | 39.95 | 45.45 | 40.15 | 39.95 | 35.05 |
| Step detector trips during 10 periods of a 78 mV peak in-phase tone at the Gilbert input, twice the band top | at most 0 |  | lodrv, gilbert extracted |  | 0 | 0 | 0 | 0 | 0 |
| Output filter IIR time constant with BW high, a = 1/64 | at least 48, at most 80 | periods | lodrv extracted |  | 62.977 | 63.111 | 63.313 | 62.199 | 62.877 |
| Output filter integrator differential loop phase margin, sampling onto the hold capacitors | at least 55 | deg | schematic |  | 71.82 | 72.41 | 77.65 | 95.01 | 72.42 |
| Output filter integrator common-mode loop phase margin, sampling onto the hold capacitors | at least 55 | deg | schematic |  | 70.36 | 71.39 | 72.9 | 81.15 | 69.63 |
| Output filter buffer differential loop phase margin, 10 pF at each output | at least 55 | deg | schematic |  | 88.99 | 88.93 | 88.86 | 89.2 | 88.95 |
| Output filter buffer common-mode loop phase margin, 10 pF at each output | at least 55 | deg | schematic |  | 88.83 | 88.78 | 88.72 | 89.2 | 88.77 |
| No reset during 5 periods of a tone at twice the band top | at most 0 |  | chain, tia, accouple, gilbert, lodrv extracted | gain=15 | 0 | 0 | 0 | 0 | 0 |
|  |  |  |  | gain=25 | 0 | 0 | 0 | 0 | 0 |
|  |  |  |  | gain=35 | 0 | 0 | 0 | 0 | 0 |
| Model against transistors, OFP - OFN at 50 nA pp, 25 dB | at most 3 | % | model |  | 1.2116 | - | - | - | - |

### Power

From `signoff run signoff/hokpilot.toml`, chain, tia, accouple, gilbert, lodrv extracted. Power from VDDA with the pilot running and no tone, averaged over whole pilot periods. Bench power runs at tt only, as its row asks. Bench tone takes the same average over its zero-tone step at every corner it runs.

| corner | VDDA (V) | temperature (C) | bench power (mW) | bench tone, zero-tone step (mW) |
|---|---|---|---|---|
| tt | 3.3 | 27 | 1.6575 | 1.3994 |
| ss_hot | 3 | 85 | not run | 1.2796 |
| ss_cold | 3 | -40 | not run | 0.97415 |
| ff_hot | 3.6 | 85 | not run | 2.0097 |
| ff_cold | 3.6 | -40 | not run | 1.528 |
<!-- end results -->

## Curves

<!-- response: generated by scripts/datasheet.py -->
![chain frequency response](response.png)

Transimpedance from the photocurrent to the Gilbert input at 15, 25 and 35 dB, tt solid, the other corners faint. From `signoff run signoff/hokpilot.toml`, bench band at every corner, chain, tia, accouple, gilbert, lodrv extracted.
<!-- end response -->

<!-- loops: generated by scripts/datasheet.py -->
![loop gains](loops.png)

Loop gains at tt, DM solid and CM dashed, dots at the unity crossing. From `signoff run signoff/hokpilot.toml`, bench tia_loop (tia, accouple extracted) and bench pa_loop at 15, 25 and 35 dB (accouple extracted).
<!-- end loops -->

<!-- noise: generated by scripts/datasheet.py -->
![input-referred noise](noise.png)

Input-referred current noise at tt, photodiode shot noise drawn as a line. From `signoff run signoff/hokpilot.toml`, bench snr, model from .noise.
<!-- end noise -->

<!-- transfer: generated by scripts/datasheet.py -->
![output against tone amplitude](transfer.png)

Output less the zero-tone output at tt, model lines and chain points, with the 2% band about the model's line. From the sweep record doc/sweeps.tsv (`make sweeps`): the model on block simulations at tt, and bench lin, chain with TIA extracted.
<!-- end transfer -->

## Step recovery

A DC step of the photocurrent reaches the Gilbert input whole, since the couplers' pseudo-resistors hold
C1 for seconds, and its DC there compresses the tone's gain. The step detector (block stepdet) takes the
mean of the Gilbert cell's split-tail difference over about two periods, so that the tone cancels,
and trips at about 40 mV of DC referred to the Gilbert input (bench stepdet: 35.1 to 45.5 mV over the
five corners). A trip resets the couplers as SETTLE would, for 2 periods, releases them at a rising LO
edge and keeps VALID low until 5 periods after the release. The rows step_up_*, step_down_* and
step_under_* (bench steps, corners/recovery.toml, run by `make recovery` outside CI) hold both
outputs within 2% of their settled reading whenever VALID is high, and VALID back within 12 periods:
after +-200 nA, OUTP - OUTN within 0.017% and OFP - OFN within 0.34%, VALID back after 9.0 periods
(`make recovery` at 330f0c6, tt and ss_cold, each at 15 and 35 dB, receiver with the drawn blocks
extracted; the clean-clone sign-off run at e885dad, when CI held these rows, gave the same figures).
At ss_hot, ff_hot and ff_cold an earlier `make recovery` (simulated at 6faffac, on an earlier release's
circuits) met all the step rows: the worst were OUTP - OUTN 1.19% high in the
period that holds a +200 nA step at ss_hot, 15 dB, which ends before VALID falls, and 1.79% for the
step just under the threshold at ss_hot, 35 dB.

What the firmware should know:

- The benches put every step on a rising LO edge. A step inside a period is demodulated as a chopped
  DC over the rest of that period, so the period holding the step can read wrong before the detector
  pulls VALID low, up to about a period and a half later at the slow corners. The rule: a period's
  average of OUTP - OUTN counts once VALID has stayed high for the two periods after it. The output
  filter does not delay its updates yet (not built: the commit delay of two periods), so the same rule
  holds for OFP - OFN: a reading counts once VALID has stayed high for two rising LO edges after it.
  While VALID is low every update overwrites the hold, in both BW modes, so a spoilt update does not
  stay in the IIR after a trip.
- A step under the threshold is not flagged. The largest such step at 35 dB (6 nA, rows step_under_*)
  is within the rows' 2%; a step just under the threshold at 15 dB puts the same 40 mV at the Gilbert
  input.
- The detector's latency grows at the slow corners (bench stepdet: 28.5 us at ss_cold against 18.5 us
  at tt); where it passes one period, the period that holds the step completes with VALID high.

<!-- steps: generated by scripts/datasheet.py -->
![step recovery](steps.png)

A +200 nA DC photocurrent step at 35 dB under a 20 nA pp tone, SETTLE low, BW low, tt: the step detector resets the couplers, VALID is low until 5 periods after their release, and both outputs are back on their reading by then. From `signoff run signoff/hokpilot.toml`, bench steps, chain, tia, accouple, gilbert, lodrv extracted.
<!-- end steps -->

## Layout

Four blocks are drawn, each by its script in layout/ (pictures by `make layout-png`), and each is signed
off alone with zero DRC errors, an LVS match and one row on its extracted netlist (`signoff run
signoff/NAME.toml`, capacitance-only extraction).

| block | area (um2) | extracted wiring (fF) | own row, worst of the five corners |
|---|---|---|---|
| tia | 23837 | 912.0 | input noise 0.788 pA/rtHz (ff_hot, at most 1.5) |
| accouple (C1 and C2) | 6035 | 71.6 | C2 transfer 0.9601 (ff_cold, at least 0.95) |
| gilbert | 3173 | 209.9 | tail sink Vds - Vdsat 259.5 mV (ss_hot, at least 100) |
| lodrv | 442 | 30.6 | LO crossing 0.72 ns (ff_cold, at least 0.2) |

![TIA layout](tia_layout.png)

The TIA with its feedback network: common-centroid input pair, interleaved feedback and sense resistors.

![coupler layout](accouple_layout.png)

The coupler, one cell for C1 and C2: the MIM pair side by side with equal routing and the bottom plates
on the driven side, the pseudo-resistors in one n-well at vcm, the reset pair and the outputs mirrored.

![Gilbert cell layout](gilbert_layout.png)

The Gilbert cell: loads interleaved at the top, the quad interleaved between shielded LO lines, the
ABBA lower pair, the sinks matched about the bias diode and the degeneration centred below them.

![LO driver layout](lodrv_layout.png)

The LO driver: the lop and lon halves mirrored about the input inverters.

## Model

The chain's model (model/chain.py, bench model) is built at each corner from block simulations at that
corner: the bias block's levels, the TIA with the photodiode and C1 into the post-amp, the post-amp at
each gain into C2 and the Gilbert cell (complex responses and .noise), and a transient of the Gilbert
cell with its LO driver from which its conversion, compression and offset are fitted. doc/design.md
gives its equations. At tt the same bench runs the transistor chain on the compared case.

| figure | tt | over the five corners | source |
|---|---|---|---|
| output at 50 nA pp, 25 dB | 82.08 mV (chain 82.24 mV, 0.20% apart) | 73.88 to 90.22 mV | model (row model_agree) |
| worst from the best-fit line, 16 amplitudes, 15 / 25 / 35 dB | 0.049 / 0.044 / 0.050% | 0.087% (ss_cold, 35 dB) | model (rows model_lin_*) |
| Gilbert conversion gain | 2.558 | 2.524 to 2.588 | model (row model_gilbert) |
| smallest tone at 0 dB SNR in 10 Hz, 35 dB | 9.6 pA pp | 8.6 to 10.7 pA pp | model, doc/dynamic_range.md |
| largest tone within 2%, 15 / 25 / 35 dB | 1159 / 366 / 115 nA pp | least 88.7 nA pp (ss_cold, 35 dB) | model, doc/dynamic_range.md |
| SNR at 0.2 nA pp, 10 Hz, shot noise included | 26.35 dB | 25.43 dB (ff_hot) | estimate from .noise of the chain at 35 dB (bench snr) |

The model figures are from `make sweeps` and `make dynamic-range` (`signoff sim signoff/hokpilot.toml
model`, every corner, TIA extracted); the SNR from `signoff sim signoff/hokpilot.toml snr` at each
corner. doc/sweeps.md sets the model beside the chain's lin steps at every corner and gain: within 0.42%
at every step. The SNR is an estimate from .noise, because ngspice has no periodic noise analysis; it
folds the odd harmonics' noise with the square-wave LO's weights and leaves out the Gilbert cell's own
noise. The model's largest tone takes the front end and post-amp as linear (their THD at the band top
is -86.2 dBc or less), so it is the Gilbert cell's compression alone. The model records above were made
with the TIA as the only drawn block; the rows in the results table are from the run with all four
drawn blocks extracted.
