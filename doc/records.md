# Records outside CI

These runs are too long for CI and are made by make targets. Each section names the run that made its figures. Every figure comes from the whole DAC with the extracted unit array, except where a section says otherwise.

## Drain difference over 200 mismatch samples

`make mismatch_200` runs the full-scale bench (benches/full_scale.sp: code 255, CLK low, the untrimmed trim code) at tt over 200 fixed-seed mismatch samples, and the sizing-rule measurement reads each operating point. The drain difference is the largest difference between XR and any of the 19 segment cascode nodes in that sample.

Run of 2026-12-25, 17:57 to 18:04 UTC, on commit a9bad46:

| Figure | Mean | Sigma | Least | Largest | Limit |
|---|---|---|---|---|---|
| drain difference (mV) | 1.864 | 0.751 | 0.645 | 5.090 | at most 10 |
| least saturation margin (mV) | 180.5 | 2.88 | 169.9 | 187.9 | at least 50 |

No sample had a sizing-rule violation. The largest drain difference is about 4.3 sigma of the samples above their mean, and the sample at 5.09 mV keeps 4.9 mV to the limit. The budget allowed 8 mV of cascode spread at 3.5 sigma and 2 mV of OTA offset.
