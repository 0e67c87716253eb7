# OTA load current with mismatch

Each folding sink carries half the tail current plus the load current by drawn ratios, so the load current of a side is the current of its NMOS cascode. This record holds that current for every mismatch sample of the OTA's operating point (bench ota_op, the extracted OTA with the bias block and the integrator's capacitors) at the corners where the bias current is least and where the gain has least room.

It was written by `make ota-mismatch` on commit b757557 (hybrid_adc/ota_mismatch.py). You regenerate it with the same command, and you do not edit it by hand.

A sample misses when either side carries less than 15 uA. A corner misses when sigma/mean of a side exceeds 10%. Sigma is the sample standard deviation.

## Summary

| Corner | Side | Mean (uA) | Sigma (uA) | Sigma/mean | Least (uA) | Samples below the floor | Result |
|---|---|---|---|---|---|---|---|
| ss_hot | OUTP | 25.33 | 1.23 | 4.9% | 22.51 | 0 of 30 | met |
| ss_hot | OUTN | 25.34 | 1.24 | 4.9% | 22.45 | 0 of 30 | met |
| ss_cold | OUTP | 15.50 | 1.40 | 9.1% | 12.31 | 13 of 30 | missed |
| ss_cold | OUTN | 15.50 | 1.42 | 9.2% | 12.26 | 13 of 30 | missed |

## ss_hot

The wider spread is on OUTN, with sigma/mean 4.9%.

| Sample | OUTP side (uA) | OUTN side (uA) | Result |
|---|---|---|---|
| 1 | 24.67 | 25.08 | met |
| 2 | 24.20 | 24.33 | met |
| 3 | 27.69 | 27.63 | met |
| 4 | 25.34 | 25.57 | met |
| 5 | 24.74 | 24.58 | met |
| 6 | 25.04 | 24.67 | met |
| 7 | 26.76 | 26.84 | met |
| 8 | 25.22 | 25.28 | met |
| 9 | 25.51 | 25.53 | met |
| 10 | 26.33 | 26.33 | met |
| 11 | 24.19 | 24.27 | met |
| 12 | 23.60 | 23.46 | met |
| 13 | 26.24 | 26.08 | met |
| 14 | 26.63 | 26.67 | met |
| 15 | 25.10 | 25.35 | met |
| 16 | 24.45 | 24.58 | met |
| 17 | 27.51 | 27.72 | met |
| 18 | 24.46 | 24.36 | met |
| 19 | 22.51 | 22.45 | met |
| 20 | 23.88 | 23.95 | met |
| 21 | 25.50 | 25.63 | met |
| 22 | 24.32 | 24.34 | met |
| 23 | 24.40 | 24.56 | met |
| 24 | 25.11 | 25.04 | met |
| 25 | 26.92 | 26.90 | met |
| 26 | 24.35 | 24.25 | met |
| 27 | 26.45 | 26.58 | met |
| 28 | 26.41 | 26.30 | met |
| 29 | 26.69 | 26.67 | met |
| 30 | 25.56 | 25.13 | met |

No sample is below 15 uA.

## ss_cold

The wider spread is on OUTN, with sigma/mean 9.2%.

| Sample | OUTP side (uA) | OUTN side (uA) | Result |
|---|---|---|---|
| 1 | 14.75 | 15.09 | missed |
| 2 | 14.69 | 14.76 | missed |
| 3 | 17.10 | 16.96 | met |
| 4 | 14.91 | 15.05 | missed |
| 5 | 15.62 | 15.43 | met |
| 6 | 14.93 | 14.55 | missed |
| 7 | 16.76 | 16.90 | met |
| 8 | 15.25 | 15.29 | met |
| 9 | 14.96 | 14.95 | missed |
| 10 | 19.01 | 19.09 | met |
| 11 | 14.73 | 14.85 | missed |
| 12 | 16.69 | 16.59 | met |
| 13 | 15.76 | 15.68 | met |
| 14 | 16.10 | 16.13 | met |
| 15 | 14.63 | 14.86 | missed |
| 16 | 13.98 | 14.04 | missed |
| 17 | 17.47 | 17.73 | met |
| 18 | 15.14 | 14.95 | missed |
| 19 | 12.31 | 12.26 | missed |
| 20 | 17.93 | 18.01 | met |
| 21 | 14.71 | 14.74 | missed |
| 22 | 13.57 | 13.59 | missed |
| 23 | 13.68 | 13.79 | missed |
| 24 | 14.86 | 14.78 | missed |
| 25 | 17.54 | 17.56 | met |
| 26 | 15.34 | 15.23 | met |
| 27 | 15.60 | 15.72 | met |
| 28 | 15.85 | 15.74 | met |
| 29 | 16.03 | 15.95 | met |
| 30 | 15.09 | 14.73 | missed |

Samples below 15 uA: 1, 2, 4, 6, 9, 11, 15, 16, 18, 19, 21, 22, 23, 24, 30.
