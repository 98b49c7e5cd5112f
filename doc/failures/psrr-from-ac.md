# Supply rejection: the .ac figure missed the sampled ripple

All figures in this note are from the psrr testbench at tt with every leaf simulated from its schematic: the first from the .ac testbench on commit c277e0b, the others from `signoff sim signoff/epicol.toml psrr --corner tt` on the transient testbench.

## 1 Observation

The first psrr testbench held the column in a static phi2 at gain 8 and read 41.5 dB at 100 kHz from .ac. Ten sampled rows at gain 8 with 10 mV at 100 kHz on vdda read 115.5 uV rms row to row at the input at out, 35.7 dB.

## 2 Cause

The ripple differs between the end of phi1, when the reset level is sampled on C1, and the phi2 instant, so each row keeps a different part of it. A static .ac run sees only the path through the phi2 loop.

## 3 Fix

The psrr testbench now runs eleven rows with the ripple on vdda and a clean pixel supply, and the first row is left out. rejection_db is the ripple's rms over the row-to-row rms of the phi2 level at out, divided by the gain of 8. The stretch row of 40 dB is missed with this figure.

The same testbench prints the rejection of a read taken from the hold to phi2, as an ADC that takes its reset sample in the hold would see it: 952 uV rms, 17.4 dB. In the hold C1 floats, and the charge that S_in leaves on cin when it opens changes with vdda, moving ota_out by up to 26 mV (the rows alternate between 5.6 and 26 mV below vref). This figure gates nothing, and is recorded here because a digital CDS read in the hold does not remove it.
