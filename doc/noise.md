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

Run B: `make test` (which runs `signoff run signoff/epicol.toml`) on commit 1bde174, with the OTA, the switches and the array extracted from their layout and the sink, buffer and clock driver from their schematics. Values in uV rms, input referred at gain 8.

| Corner | reset_ota | reset_switch | ota_phi2 | sink | input_switch | flicker | buffer | array | input_uv_rms |
|---|---|---|---|---|---|---|---|---|---|
| tt | 105.9 | 66.65 | 59.16 | 46.33 | 62.84 | 22.97 | 11.64 | 0.0005 | 161.0 |
| ss_cold | 93.87 | 57.45 | 51.24 | 41.27 | 54.17 | 20.62 | 10.55 | 0.0004 | 141.1 |
| ss_hot | 111.7 | 68.34 | 66.04 | 44.89 | 64.43 | 22.73 | 12.79 | 0.0004 | 168.4 |
| ff_cold | 102.3 | 65.43 | 57.05 | 48.09 | 61.69 | 23.73 | 10.64 | 0.0006 | 157.5 |
| ff_hot | 120.1 | 77.83 | 67.42 | 50.80 | 73.38 | 25.51 | 12.91 | 0.0006 | 183.9 |

The noise row (at most 220 uV rms) is met at every corner. The stretch row (at most 150 uV rms) is missed at four corners and gates nothing. reset_ota is the largest term; it is the OTA's thermal noise over its whole closed-loop band in phi1, which the capacitance at sum and ota_out limits. The lever named in the plan review (R4) for the stretch row, Cu raised towards 190 fF, has not been tried; it would also load the OTA and slow settling. In run A, on commit c277e0b with every leaf from its schematic, the total was 142.7 to 189 uV rms.
