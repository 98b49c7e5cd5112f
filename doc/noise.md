# Noise estimate of the column

## 1 Method

ngspice has no periodic noise analysis, so the noise row is an estimate. bench/noise.spice holds the column in each phase with static clocks at gain 8, gives sum its DC path through a bench-only 1 MH inductor, and fails unless the operating point puts sum within 10 mV of vref. It writes two .noise runs from 10 Hz to 2 GHz, one in phi1 at sum and one in phi2 at out, with C1, C2, the mid-band gain from col to out and the temperature. scripts/noise_sum.py reads them and prints each term of the budget, input referred at gain 8, and their root sum of squares as input_uv_rms.

The switches enter as kT/C terms and are left out of the spectra, as is the static clock driver, because the kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise. Devices outside the column (pixel, bench sources) are left out too: the row excludes the pixel.

## 2 Terms

| Term | What it is | How it is computed |
|---|---|---|
| reset_ota | OTA thermal noise that C1 holds at the end of phi1 | thermal part of the OTA devices' noise at sum in phi1, integrated over the whole band |
| reset_switch | kT/C of the reset, sampled on C1 + C2 at sum | sqrt(kT (C1 + C2)) / C1 |
| ota_phi2 | OTA thermal noise at the output in phi2 | thermal part of the OTA devices' noise at out in phi2, whole band, over the gain |
| sink | the 1:6 sink mirror, its reference noise included | all of the sink devices' noise at out in phi2, CDS weighted, over the gain |
| input_switch | kT/C of S_in on C1 | sqrt(kT / C1) |
| flicker | OTA 1/f noise left after CDS | flicker part of the OTA devices' noise at out in phi2, CDS weighted, over the gain |
| buffer | the PMOS follower and its current source | all of the buffer devices' noise at out in phi2, CDS weighted, over the gain |
| array | the resistors that the extracted array uses to tie its substrate (the MIM units make no noise, so the schematic array gives zero) | all of the array's noise at out in phi2, CDS weighted, over the gain |

The CDS weight is 4 sin^2(pi f T) with T = 2.8 us, the interval between the two samples of a row.

## 3 Figures

Run A: `signoff run signoff/epicol.toml` on commit c277e0b, schematic leaves. Values in uV rms, input referred at gain 8.

| Corner | reset_ota | reset_switch | ota_phi2 | sink | input_switch | flicker | buffer | input_uv_rms |
|---|---|---|---|---|---|---|---|---|
| tt | 109.6 | 68.33 | 57.61 | 46.9 | 64.42 | 21.1 | 11.65 | 164.1 |
| ss_cold | 96.45 | 58.72 | 48.51 | 41.64 | 55.36 | 18.83 | 10.55 | 142.7 |
| ss_hot | 116.1 | 69.84 | 62.11 | 45.35 | 65.85 | 20.76 | 12.79 | 170.9 |
| ff_cold | 106.1 | 67.33 | 54.57 | 48.8 | 63.47 | 21.59 | 10.66 | 160.5 |
| ff_hot | 126.4 | 80.08 | 65.29 | 51.65 | 75.5 | 23.47 | 12.93 | 189 |

The noise row (at most 220 uV rms) is met at every corner. The stretch row (at most 150 uV rms) is missed at four corners and gates nothing. reset_ota is the largest term; it is the OTA's thermal noise over its whole closed-loop band in phi1, which the capacitance at sum and ota_out limits. The lever named in the plan review (R4) for the stretch row, Cu raised towards 190 fF, has not been tried in this step; it would also load the OTA and slow settling.
