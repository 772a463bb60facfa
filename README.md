# hokpilot

hokpilot is a pilot-tone receiver for an optical transceiver, on IHP SG13G2 with sg13_hv devices, rppd and
rhigh resistors and cap_cmim. It takes the current of a monitor photodiode (1 uA DC, 4 pF) and gives a DC
voltage proportional to the amplitude of its 50 kHz dither tone, linear from 2 to 200 nA peak-to-peak in
three gain bands, from one 3.0 to 3.6 V supply and -40 to 85 C. Every block is a hand-written SPICE
subcircuit. In this release the TIA with its feedback network, the couplers, the Gilbert cell and the LO
driver are drawn (layout/), and their extracted netlists stand in every bench that holds them; the
post-amplifier, the bias block (with the VALID logic), the step detector and the output filter are
schematics, with estimated wire loads on the nets between blocks. A step detector resets the couplers
after a DC light step and a VALID pin says when a reading counts; an output filter (OFP, OFN, BW)
holds each period's average, or an IIR of it, for an ADC.

```
 IIN ─┬──────┐ tp  ┌────────┐ ap  ┌──────────────────┐ pp  ┌────────┐ dp  ┌─────────┐ OUTP ┌───────┐ OFP
 PD   │ tia  ├────►│accouple├────►│ postamp          ├────►│accouple├────►│ gilbert ├──┬──►│ ofilt ├────►
 4 pF │ FD   │ tn  │ C1     │ an  │ followers, OTA,  │ pn  │ C2     │ dn  │ split   │ OUTN │ int,  │ OFN
 1 uA │ 80k  ├────►│ + rst  ├────►│ 15/25/35 dB      ├────►│ + rst  ├────►│ tail    ├──┴──►│ hold  ├────►
      └──────┘     └───▲────┘     └──▲───────────▲───┘     └───▲────┘     └──┬─▲────┘      └──▲──▲─┘ BW
             vcmt      │ vcm1        │ vcmp   G1 G0            │ vcmd  sense │ │ lop lon      │  │
                                                                    stepdet ◄┘ │      lop, hold┘  │ VALID
 bias: constant-gm reference, start-up, POR, replicas for vcm1 and vcmd; rst = SETTLE, POR, a trip of
       the step detector (held 2 periods) or REF missing, released at a rising LO edge; VALID low while
       rst and 5 periods after          lodrv: REF ─► make-before-break LO for the quad
```

## Results

From `signoff run signoff/hokpilot.toml` in `.ci/run` on a clean clone at 9992447, with an empty HOME
(the configuration's spec table), at the five corners of the specification (tt 3.3 V 27 C; ss 3.0 V 85 C
and -40 C; ff 3.6 V 85 C and -40 C) and 10 fixed-seed mismatch samples at tt. The verdict was SIGNOFF
PASS: all 49 rows met at every corner they run at (the stretch row snr printed beside them), and the 4
planted faults were caught. The rows of the whole receiver's step-recovery, REF-return and filter
transients and of the 1 ms power-up ramp are not in this table: they are rows of corners/recovery.toml,
which `make recovery` runs outside CI (doc/recovery.md, and Run times below).

The column "simulated" says
what each figure comes from, as the bench's run folder shows it: the receiver to OUTP and OUTN, or the
whole receiver with the output filter, with the drawn blocks (tia, accouple, gilbert, lodrv) as their
extracted layouts (capacitance only) and the post-amp, bias block, step detector and output filter as
schematics; a block bench with the drawn blocks it holds extracted; a schematic alone; or the Python
model built from block simulations at the same corner (model/chain.py). The SNR row is a stretch
row, an estimate from .noise of the chain because ngspice has no periodic noise analysis. signoff's own
table says "met on the schematic" for rows whose benches also hold a schematic block, though their run
folders show the drawn blocks "extracted by Magic". doc/datasheet.md gives every figure at every corner.

| row | limit | worst | unit | at | simulated | status |
|---|---|---|---|---|---|---|
| Power from VDDA, pilot running, no tone (transistors) | at most 1.8 | 1.6575 | mW | tt | whole receiver, drawn blocks extracted | met |
| Input-referred current noise at 50 kHz, photodiode shot noise excluded (TIA, .noise) | at most 1.5 | 0.78848 | pA/rtHz | ff_hot | tia, accouple extracted | met |
| TIA differential loop phase margin, 4 pF at each input | at least 55 | 64.93 | deg | ss_cold | tia, accouple extracted | met |
| TIA common-mode loop phase margin, 4 pF at each input | at least 55 | 69.35 | deg | ff_cold | tia, accouple extracted | met |
| Post-amplifier differential loop phase margin, each gain | at least 55 | 67.75 | deg | ff_hot gain=15 | accouple extracted | met |
| Post-amplifier common-mode loop phase margin, each gain | at least 55 | 65.92 | deg | ff_cold gain=15 | accouple extracted | met |
| Chain lower -3 dB edge, photocurrent to demodulator input, each gain | at most 5 | 0.0032923 | kHz | ff_hot gain=15 | receiver to OUTP and OUTN, drawn blocks extracted | met |
| Chain upper -3 dB edge, photocurrent to demodulator input, each gain | at least 150 | 272.69 | kHz | ss_hot gain=35 | receiver to OUTP and OUTN, drawn blocks extracted | met |
| THD at the demodulator input, tone at the top of the gain band | at most -50 | -62.24 | dBc | ff_hot gain=35 | receiver to OUTP and OUTN, drawn blocks extracted | met |
| Demodulated output from its best-fit line, % of reading, band ends and middle | at most 2 | 0.1345 | % | ss_cold gain=35 | receiver to OUTP and OUTN, drawn blocks extracted | met |
| Model against transistors, demodulated output at 50 nA pp, 25 dB | at most 3 | 0.2821 | % | tt | model, block runs with the drawn blocks extracted (comparison: whole receiver) | met |
| SNR at 0.2 nA pp, 10 Hz output bandwidth, shot noise included (model from .noise) | at least 20 | 25.42 | dB | ff_hot | model from .noise, receiver with the drawn blocks extracted | met (stretch) |
| Demodulated output at 50 nA pp, 25 dB, zero-tone output subtracted (typical) | at least 40, at most 160 | 81.177 | mV | tt | receiver to OUTP and OUTN, drawn blocks extracted | met |
| Demodulated output at 50 nA pp, 25 dB, zero-tone output subtracted | at least 40, at most 160 | 73.067 | mV | ff_cold | receiver to OUTP and OUTN, drawn blocks extracted | met |
| Reference settled within 5% after the supply ramp ends, fast and slow ramps | at most 100 | 1.064 | us | ss_hot ramp_us=1 | schematic | met |
| Reference current after start-up, away from the zero-current state | at least 2 | 7.7702 | uA | ss_cold ramp_us=1 | schematic | met |
| Linearity at 35 dB over 10 mismatch samples | at most 2 | 0.0851 | % | tt gain=35 sample 6 | receiver to OUTP and OUTN, drawn blocks extracted | met |
| THD at 35 dB band top over 10 mismatch samples | at most -50 | -79.17 | dBc | tt gain=35 sample 4 | receiver to OUTP and OUTN, drawn blocks extracted | met |
| POR releases the couplers at least 40 us before they are checked (review R4) | at least 40 | 79.997 | us | ss_cold ramp_us=1 | receiver to OUTP and OUTN, drawn blocks extracted | met |
| Coupled nodes against their references after the POR releases them (review R4) | at most 20 | 0.43 | mV | ff_hot ramp_us=1 | receiver to OUTP and OUTN, drawn blocks extracted | met |
| Tone output after power-up with SETTLE held low, 50 nA pp at 25 dB (review R4) | at least 40, at most 160 | 73.144 | mV | ff_hot ramp_us=1 | receiver to OUTP and OUTN, drawn blocks extracted | met |
| Output shift when SETTLE falls at a tone peak, 200 nA pp at 15 dB, % of reading | at most 0.5 | 0.00017657 | % | ss_hot | receiver to OUTP and OUTN, drawn blocks extracted | met |
| Output shift when VDDA falls from 3.6 to 3.0 V after settling, 50 nA pp at 25 dB, % of reading | at most 2 | 0.34934 | % | ss_cold | receiver to OUTP and OUTN, drawn blocks extracted | met |
| Missing-REF timer, last rising REF edge to hold, REF stopped low | at least 52, at most 78 | 52.275 | us | ff_hot | schematic | met |
| Missing-REF timer, last rising REF edge to hold, REF stopped high | at least 52, at most 78 | 52.275 | us | ff_hot | schematic | met |
| VALID rises 5 REF periods after rst falls | at least 4.9, at most 5.1 | 5.0004 | periods | ss_hot | schematic | met |
| rst high time after a 3 us trip pulse, in REF periods | at least 2 | 2.675 | periods | ss_hot | schematic | met |
| Post-amp output CM reference moved by a VDDA drop from 3.6 to 3.0 V | at least -10, at most 10 | -1.318 | mV | ff_hot | schematic | met |
| Model: demodulated output from its best-fit line over 16 amplitudes, 20 to 200 nA pp at 15 dB | at most 2 | 0.0846 | % | ss_cold | model, block runs with the drawn blocks extracted (comparison: whole receiver) | met |
| Model: demodulated output from its best-fit line over 16 amplitudes, 6 to 60 nA pp at 25 dB | at most 2 | 0.0763 | % | ss_cold | model, block runs with the drawn blocks extracted (comparison: whole receiver) | met |
| Model: demodulated output from its best-fit line over 16 amplitudes, 2 to 20 nA pp at 35 dB | at most 2 | 0.0859 | % | ss_cold | model, block runs with the drawn blocks extracted (comparison: whole receiver) | met |
| Model: Gilbert conversion gain, output per input peak, within its gain budget of 2.6 +-25% | at least 1.95, at most 3.25 | 2.5072 |  | ss_hot | model, block runs with the drawn blocks extracted (comparison: whole receiver) | met |
| Post-amp gain at 50 kHz, follower input to output, less 15, 25 or 35 dB (review R1) | at least -1, at most 1 | -0.17833 | dB | ff_hot gain=35 | accouple extracted | met |
| Post-amp output CM back within 20 mV of its level before, 40 us after both outputs are let go from a rail | at most 20 | 0 | mV | tt gain=15 rail=0 | accouple extracted | met |
| C1 transfer at 50 kHz into the post-amp input (review R6) | at least 0.95 | 0.96594 |  | ff_hot | accouple extracted | met |
| C2 transfer at 50 kHz into the Gilbert input (review R6) | at least 0.95 | 0.96008 |  | ff_cold | accouple extracted | met |
| Gilbert tail sinks, worst Vds - Vdsat over the run (review R3) | at least 100 | 259.49 | mV | ss_hot | lodrv, gilbert extracted | met |
| LO crossing: both quad gate lines high, shorter of the two crossings (review R5) | at least 0.2 | 0.76 | ns | ff_cold | lodrv, gilbert extracted | met |
| LO duty cycle (review R5) | at least 45, at most 55 | 50.009 | % | ss_hot | lodrv, gilbert extracted | met |
| Input-referred noise at 50 kHz to the Gilbert input, 35 dB, photodiode shot noise excluded (review R8) | at most 1.5 | 0.94995 | pA/rtHz | ff_hot | receiver to OUTP and OUTN, drawn blocks extracted | met |
| Step detector threshold, positive DC at the Gilbert input (LO static) | at least 30, at most 50 | 45.45 | mV | ss_hot | schematic | met |
| Step detector threshold, negative DC at the Gilbert input, magnitude (LO static) | at least 30, at most 50 | 45.45 | mV | ss_hot | schematic | met |
| Step detector trips during 10 periods of a 78 mV peak in-phase tone at the Gilbert input, twice the band top | at most 0 | 0 |  | tt | schematic | met |
| Output filter IIR time constant with BW high, a = 1/64 | at least 48, at most 80 | 62.199 | periods | ff_hot | schematic | met |
| Output filter integrator differential loop phase margin, sampling onto the hold capacitors | at least 55 | 71.82 | deg | tt | schematic | met |
| Output filter integrator common-mode loop phase margin, sampling onto the hold capacitors | at least 55 | 69.63 | deg | ff_cold | schematic | met |
| Output filter buffer differential loop phase margin, 10 pF at each output | at least 55 | 88.86 | deg | ss_cold | schematic | met |
| Output filter buffer common-mode loop phase margin, 10 pF at each output | at least 55 | 88.72 | deg | ss_cold | schematic | met |
| No reset during 5 periods of a tone at twice the band top | at most 0 | 0 |  | tt gain=15 | receiver to OUTP and OUTN, drawn blocks extracted | met |
| Model against transistors, OFP - OFN at 50 nA pp, 25 dB | at most 3 | 1.2116 | % | tt | model, block runs with the drawn blocks extracted (comparison: whole receiver) | met |

Each drawn block's own sign-off ends SIGNOFF PASS with zero DRC errors, an LVS match and its row on the
extracted netlist at every corner: `signoff run signoff/tia.toml` (30 devices, 7 ports, 912 fF of
wiring, noise 0.788 pA/rtHz worst at ff_hot, its layout fault caught), `signoff/accouple.toml` (8
devices, 8 ports, 71.6 fF, C2 transfer 0.9601 worst at ff_cold), `signoff/gilbert.toml` (12 devices,
11 ports, 209.9 fF, tail margin 259.5 mV worst at ss_hot, its crossed-LO layout fault caught) and
`signoff/lodrv.toml` (28 devices, 5 ports, 30.6 fF, LO crossing 0.72 ns worst at ff_cold). doc/design.md holds the chain's levels,
bands, error budget and the model; doc/sweeps.md, doc/dynamic_range.md, doc/crossings.md, doc/stress.md,
doc/release_phases.md and doc/recovery.md hold the runs outside CI. The whole receiver's step-recovery,
REF-return and filter transients (rows step_*, refret_*, filt_*) and the power-up on the 1 ms ramp
(rows powerup_*_slow) take 29 to 84 minutes a run, so they are rows of corners/recovery.toml, which
`make recovery` runs at every corner and CI does not (signoff/pending, recovery_outside_ci). The last
`make recovery` (simulated at 330f0c6 and 3b6eba5, on the schematic of the post-amp, bias block, step
detector and filter with the drawn blocks extracted) met every row in the 37 of its 40 cases that
completed: the step bench at 15 and 35 dB and REF's return resuming high and low at all five corners
(but the step bench at ff_cold, 35 dB), the filter's bench at all five corners, the 1 ms power-up at tt,
ss_cold and ff_hot, and lin and filt at 25 dB with a 20 and a 100 kHz pilot at tt, ss_cold and ss_hot
(but the filter's pilot runs at ss_hot). The worst figures: OUTP - OUTN 1.19% high in the period that holds a +200 nA step at
ss_hot, 15 dB (it ends before VALID falls) and 1.79% for the step just under the threshold at ss_hot,
35 dB; OFP - OFN within 0.3402% after a step; VALID back after 8.0 to 9.0 periods; after REF's return
VALID low within 2.59 to 3.84 periods and both outputs within 0.0167%; OFP - OFN within 0.1893% of its
line at any pilot; the 1 ms power-up released 160 to 400 us before the check, tone 73.143 to 89.15 mV.
The step bench at ff_cold, 35 dB stopped at 600 us on 'timestep too small' where the bench raised BW
with no rise time on a rising LO edge (doc/failures.md); the bench now gives BW a 2 ns edge, and its
rerun there, like the filter's pilot runs at ss_hot, was stopped unfinished when this record was
written, so doc/recovery.md lists these three as not run. Every case but that one ran with BW's
step of no rise time.

## Commands

    make build chain    # every drawn block's GDS, then the chain at typical: tone row, output against amplitude, model
    make test           # the project's tests (measurement code, model, netlist rules)

Both do the whole set-up themselves: the first target makes a virtual environment in build/venv from
requirements.txt and runs every Python step from it. `make build` draws each drawn block into
build/gds/ from its script in layout/ (every bench that holds a drawn block simulates its extraction, so
the chain needs them). `make chain` runs the tone bench, the lin bench
at 15, 25 and 35 dB and the model bench at tt through `signoff sim`; the model bench prints the model's
reading of 50 nA pp at 25 dB beside the transistor chain's and their difference, and the table at the end
is the demodulated output, less the zero-tone output, against the tone amplitude. The model's own rows
(its linearity in each band, the Gilbert cell's gain) come from bench model_blocks, which runs the block
simulations alone at every corner; bench model adds the whole receiver's tone transient and runs at tt
only. `make signoff` runs the
whole sign-off, and `make bench BENCH=tia_loop CORNER=ss_cold` one bench at one corner.

Outside CI, each writing its record in doc/:

| target | what it runs | record |
|---|---|---|
| `make sweeps` | the model's sweep of every band at every corner, beside the chain's lin steps | doc/sweeps.md, doc/sweeps.tsv |
| `make dynamic-range` | the model's smallest and largest tone at each gain and corner | doc/dynamic_range.md |
| `make crossings` | each block's shortest benches at the corner crossings, the LO driver at every skewed MOS corner, the chain (tone, lin at 35 dB) at every corner | doc/crossings.md |
| `make stress` | 48 chain decks with seeded random SETTLE release phases, gains and tone steps at ff_cold, ss_cold and fs_cold_3v6 | doc/stress.md |
| `make recovery` | the rows of corners/recovery.toml: the step-recovery bench (15 and 35 dB), REF's return (15 dB, REF resuming high and low) and the filter's bench at every corner, the power-up on the 1 ms ramp at tt, ss_cold and ff_hot; lin and filt at 25 dB with a 20 and a 100 kHz pilot at tt, ss_cold and ss_hot. `RECOVERY_ARGS="--bench steps --corner tt"` runs some of it | doc/recovery.md |
| `make release-phases` | the tone bench with SETTLE falling at other phases | doc/release_phases.md |
| `make datasheet` | the datasheet's tables and curves from the last `make signoff` and `make sweeps` | doc/datasheet.md, doc/*.png |
| `make layout-png` | a picture of each drawn block | doc/*_layout.png |

## Tools

- `signoff`, the project's sign-off command. It runs every bench at every corner and holds each figure to
  the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
  that every failure stands in signoff/pending, which CI prints.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (signoff loads the kit's models for each corner).
- Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt); the Makefile installs them in a
  virtual environment, build/venv.
- KLayout's Python module (klayout.db) with the kit's PCell library, run as `$PYTHON_EXE`; where the
  machine's `$PYTHON_EXE` lacks it, the Makefile installs the klayout wheel and psutil in the virtual
  environment. signoff runs KLayout's DRC deck of the kit and Magic with netgen for LVS and extraction.

`.ci/run` is the CI: it installs what it uses, runs `make build`, then `signoff run` on each configuration
in signoff/ (the chain, and each drawn block alone), prints signoff/pending and runs `make test`. The
rows of corners/recovery.toml (the whole receiver's step, REF-return and filter transients, the 1 ms
power-up) are not in CI: `make recovery` runs them.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA, VSS | supply | 3.0 to 3.6 V, 0 | the one supply; VSS is also the substrate |
| IIN | in | about 1.0 V | photodiode cathode (anode at VSS); photocurrent flows out of IIN |
| REF | in | VDDA CMOS | pilot reference, 50 kHz, high while the photocurrent is above its mean |
| G1 G0 | in | VDDA CMOS | gain: 00 15 dB, 01 25 dB, 1x 35 dB |
| SETTLE | in | VDDA CMOS | high: both couplers held at their references. Hold at least 2 periods after a gain change; VALID rises 5 periods after the release. REF must run for the release |
| BW | in | VDDA CMOS | output filter mode: low, OFP - OFN holds the last period's average; high, a first-order IIR of those averages, a = 1/64 (about 64 periods). Latched while LO is high |
| OUTP OUTN | out | about VDDA - 0.7 V | V(OUTP) - V(OUTN) rises with the in-phase tone; the benches load each pin with 10 pF |
| OFP OFN | out | about vcmp, 1.4 to 1.6 V | the output filter: V(OFP) - V(OFN) is 3.9 times (tt; 2.44 to 6.59 over the five corners, bench ofilt_op, schematic) the average of V(OUTP) - V(OUTN) over the period before each rising REF edge (less the 0.8 us of the last update), at 50 kHz, updated within 1 us after the edge and held between; 10 pF each |
| VALID | out | VDDA CMOS | high when a reading counts: low while the couplers are reset (SETTLE, POR, a DC light step seen by the step detector) and for 5 periods after their release, and low while REF is missing |

The firmware reads either output while VALID is high and subtracts the zero-tone reading of the same gain;
doc/datasheet.md gives the whole sequence. A DC photocurrent step that puts more than about 40 mV of DC
at the Gilbert input trips the step detector, which resets the couplers as SETTLE would, so the firmware
need not know that the light moved: it waits for VALID.

![OUTP - OUTN, OFP - OFN, rst and VALID through a +200 nA DC step](doc/steps.png)

Through a +200 nA DC step at 35 dB under a 20 nA pp tone, SETTLE low, BW low, at tt (bench steps, whole
receiver with the drawn blocks extracted, from the clean-clone sign-off run at e885dad; the plot is
written by scripts/datasheet.py): the detector resets the couplers, VALID stays low until 5 periods
after their release, and OUTP - OUTN is within 0.017% and OFP - OFN within 0.34% of their settled
readings whenever VALID is high.

The couplers are released at the first rising LO edge after SETTLE falls and the POR is done, so C1 stores
no tone. At power-up the POR holds them until VDDA is about 2.7 V and the reference has settled, plus
about 100 us, whatever SETTLE does.

## Run times

A chain transient now holds the step detector, the bias block's VALID and timer logic and, where a
bench reads the output filter, the filter itself. Benches that read OUTP, OUTN or VALID alone hold the
receiver up to OUTP and OUTN (hokpilot_afe) with the filter's input network as its load
(bench/load.inc); the filter's benches (steps, filt, power, and the model's comparison at tt) hold the
whole receiver (bench/filter.inc). With the filter's input network as load, a tone deck at 25 dB read
81.180 mV on OUTP - OUTN against 81.181 mV with the whole filter in place (scratch runs at tt, 50 nA pp,
120-160 us), and took 118 s for 200 us against 280 s, on a machine running other simulations.

One lin transient of 39 periods (35 dB, ss_cold, receiver up to OUTP and OUTN) took 430 s on one
thread in the last clean-clone CI (9992447; run folder's file times), with the other simulations on
the 8 cores, against 108 s before the step detector, the bias block's logic and the output filter; the
same deck on the whole receiver took 975 s in a scratch run. The plan's budget was 120 s a chain
transient: the step detector and the bias block's logic take the chain from 190 to 404 transistors,
and the filter's update events about double the time points of each period. The decks use ngspice's
default solver (Sparse 1.3, as each run log says). KLU ran 8 periods of the 15 dB step deck at tt in
342 s against 419 s (scratch runs, four at once on the machine), with the matrix load still 84% of its
time: the PSP models' evaluation, not the solver, sets the pace. KLU waits for the whole-run comparison
with the default solver (signoff/pending, klu_comparison).

The last clean-clone CI (9992447, `.ci/run` with an empty HOME) took 4094 s on the 8 cores: 3112 s
the chain configuration's spec rows (49 of 49 met) and 949 s its planted faults (4 of 4 caught; for
their last 11 minutes `make recovery` ran beside them), then 212 tests passed; every configuration
ended SIGNOFF PASS. The CI before (93fcdc6) took 11 853 s and ended SIGNOFF FAIL on the 1 ms power-up
runs' time-outs: there the whole receiver's step decks took 4460 to 5038 s a run, the REF-return decks
3814 to 3957 s and the filter decks 1733 to 1846 s, and the 1 ms power-up runs passed 30 minutes.
Those rows now live in corners/recovery.toml, which CI does not run (`make recovery`). In the
9992447 run the locked rows' simulations (lin at five corners and three gains and its ten mismatch
samples, tone, power, start-up, band, the loops, the model at tt) took about 16 250 processor
seconds, 34 minutes of the 8 cores, the project's own rows about 8 400 more, and the planted faults
(which follow the spec rows) 16 minutes, most of it the Gilbert fault's five model_blocks runs; so
the aim of 30 minutes (review B5) is not met.

## Layout

Each drawn block is one klayout.db script in layout/, with the kit's PCells; `make layout-png` draws
these pictures from the GDS that `make build` writes.

| block | matching | picture |
|---|---|---|
| tia | common-centroid input pair, interleaved feedback and sense resistors | ![TIA](doc/tia_layout.png) |
| accouple (C1 and C2) | MIM pair side by side with equal routing, bottom plates driven, pseudo-resistors in one n-well at vcm, outputs mirrored | ![coupler](doc/accouple_layout.png) |
| gilbert | ABBA lower pair, quad interleaved with shielded LO lines, loads interleaved, degeneration centred under matched sinks | ![Gilbert cell](doc/gilbert_layout.png) |
| lodrv | lop and lon halves mirrored about the input inverters, feedback lines swapped at the centre | ![LO driver](doc/lodrv_layout.png) |

## Layout of the project

| folder | contents |
|---|---|
| netlist/ | one leaf a file (tia, accouple, postamp, gilbert, lodrv, bias) and the top, hokpilot.sp, with wire loads |
| layout/ | one layout script a drawn block (klayout.db: tia, accouple, gilbert, lodrv) and the script that draws their pictures |
| bench/ | ngspice decks, one per figure group; chain.inc holds the photodiode, pins and loads around the top |
| measure/ | Python measurement code run after decks (loop gain, linearity and THD, settling) and the TIA loop bench's command |
| model/ | the chain model (chain.py), its block bench (blocks.py), its comparison with the receiver (bench.py), the noise equations (noise.py) and the SNR estimate's bench (snr.py) |
| tests/ | pytest tests; tests/cases holds own inputs, tests/faults the planted faults |
| signoff/ | the configurations (the chain, and each drawn block alone), the locked limits and the pending list |
| corners/ | configurations that CI does not run: the corner crossings with the stress decks' bench (crossings.toml), and the long transients' rows (recovery.toml) |
| doc/ | datasheet and its curves, design note with the error budget and the model, design review record and its coverage, design failures, records of the runs outside CI, layout picture |
| scripts/ | runs outside CI: corner crossings (with the skewed MOS corners), stress decks, SETTLE phases, the model's records, the datasheet |

## Not done yet

- The post-amplifier and the bias block are schematics. The wire loads on the nets between blocks are
  estimates; the coupled nodes' 50 fF now counts about 8 fF of the drawn coupler's own output wiring
  twice, on the safe side.
- The step detector, the output filter and the bias block with its VALID logic are schematics; they are
  to be drawn with the receiver's assembly.
- The output filter writes each period's value onto the hold at the next rising LO edge. The commit
  delay of two periods, with a detector trip discarding what is pending, and the step rows with the
  step at mid-period and 5 us before a rising LO edge are not built (signoff/pending,
  valid_commit_delay). Until then the firmware applies the rule that the datasheet gives for
  OUTP/OUTN to OFP/OFN too.
- The whole receiver's step, REF-return and filter rows and the 1 ms power-up rows are not in CI
  (corners/recovery.toml, `make recovery`). The last `make recovery` met every row in 37 of its 40
  cases; the step bench at ff_cold, 35 dB stopped on 'timestep too small' at BW's ideal step, and its
  rerun with BW's 2 ns edge, with the filter's two pilot runs at ss_hot, did not finish.
- The chain decks keep ngspice's default solver: the whole sign-off run with KLU against it, and
  `make stress` with KLU, are not run.
- CI takes 68 minutes against its 30-minute aim (Run times).
- The second channel (two receivers side by side, with crosstalk rows) is not built.
- lin at 35 dB, ff_cold, mismatch sample 6 stopped on 'timestep too small' at a falling REF edge in
  an earlier `make crossings` (doc/crossings.md). Its cause was not found. This release's deck runs
  all ten samples there to the end, but the kit draws mismatch in netlist order, so its sample 6 is
  another draw (doc/failures.md).
