# Sink: noise of the hold switch not finite at ff_cold

## 1 Observation

In the first CI run after the gate hold of sink-gate-defect-drift.md was added (`.ci/run` on a clean clone of commit e5d5f59), the noise bench at ff_cold gave no value. scripts/noise_sum.py stopped on the line `onoise.m.xcol.xsink.xms.msky130_fd_pr__nfet_g5v0d10v5 is not finite`, so the noise row and the model bench, which takes its noise term from the same bench, both failed at ff_cold. The other four corners gave finite values.

## 2 Cause

MS, the hold switch between isink and the filter chain, carries no DC current, so it sits at zero drain bias with its gate near vdda. At W 0.42 L 0.5 the kit's model gives a noise density for it at ff_cold that is not a number. The pseudo-resistors of the filter sit at the same bias with L 20 and give finite values.

## 3 Fix

MS is now W 0.42 L 1. With it `signoff sim signoff/epicol.toml noise --corner C` gave finite values at all five corners (schematic sink, extracted OTA, switches and array): 161.7 uV rms at tt, 142.2 at ss_cold, 170.9 at ss_hot, 158.0 at ff_cold and 184.5 at ff_hot, against 220 uV. W 0.5 L 0.5 and W 0.42 L 0.6 were tried at ff_cold and still gave a value that is not finite. With L 1 the power-up bench read 0.882 % at ss_cold and 1.303 % at ff_hot, against 1.5 %. The switch leaf of all these runs was that of commit f9cb852.
