hokpilot snr: noise of the TIA and post-amp at 35 dB at the odd harmonics of 50 kHz, spectrum and phase

.include bench/chain.inc
.include bench/ac_aid.inc
.include bench/load.inc

.param gain = 35
vdda VDDA 0 {vdd}
vsettle sets 0 0
vamp amp 0 0
iac IIN 0 dc 0 ac 1

.control
* Every multi-point noise run leaves a spectrum plot and an integrated one, so the spectra are
* noise1, noise3 and noise5 in the order below.

* HARMONICS
* 50 kHz and its odd harmonics to 39 f0, to the Gilbert input
noise v(xchip.dp, xchip.dn) iac lin 20 50k 1.95meg
setplot noise1
let harmonic = frequency / 50k
let transimpedance = onoise_spectrum / inoise_spectrum
wrdata snr_harmonics.txt harmonic inoise_spectrum transimpedance

* SPECTRUM
* TIA alone, then the whole path, on one sweep. The datasheet reads three columns, so the scale
* is written once.
noise v(xchip.tp, xchip.tn) iac dec 20 1k 1meg
noise v(xchip.dp, xchip.dn) iac dec 20 1k 1meg
setplot noise5
let tia = noise3.inoise_spectrum
set wr_singlescale
wrdata snr_noise.txt tia inoise_spectrum

* PHASE
ac lin 1 50k 50k
let transfer = v(xchip.dp) - v(xchip.dn)
wrdata snr_ac.txt transfer
.endc
.end
