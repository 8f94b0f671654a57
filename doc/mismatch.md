# Mismatch record

Written by scripts/mismatch.py (`make mismatch`) from the logs of `signoff run signoff/kaptra.toml`
of 2026-12-22, which runs the offset and window benches at 30 fixed-seed mismatch samples at tt. The
view is the schematic of every block with the extracted preamplifier core. The offset bench gives the
OUT baseline (row baseline_sigma). The window bench gives the trip window VTH - VR with the
comparator's offset, and the shaper output for 22200 e arriving from the reset level and 0.5 us
after the comparator trips (row trip_window_full_scale).

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| baseline_mv | 920.8 | 20.4 | 880.6 | 965.2 |
| shift_from_vbl_mv | 11.12 | 20.6 | -27.97 | 51.16 |
| trip_window_mv | 205.9 | 4.68 | 195.6 | 213.4 |
| full_scale_reset_v | 1.242 | 0.00357 | 1.237 | 1.251 |
| full_scale_trip_v | 1.243 | 0.00351 | 1.238 | 1.252 |
| top_error_pct | 0.05004 | 0.0186 | 0.03717 | 0.1452 |

The narrowest window is sample 24, 195.6 mV. There the
full scale from the top of the window is 1.2431 V against
1.2425 V from the reset level, an error of
0.043 % of full scale.

| sample | baseline_mv | trip_window_mv | full_scale_reset_v | full_scale_trip_v | top_error_pct |
|---|---|---|---|---|---|
| 1 | 965.19 | 206.80 | 1.2381 | 1.2388 | 0.051 |
| 2 | 888.02 | 212.80 | 1.2404 | 1.2411 | 0.054 |
| 3 | 943.22 | 200.81 | 1.2389 | 1.2396 | 0.054 |
| 4 | 887.15 | 213.07 | 1.2393 | 1.2399 | 0.052 |
| 5 | 925.37 | 205.37 | 1.2460 | 1.2466 | 0.045 |
| 6 | 923.76 | 197.88 | 1.2418 | 1.2424 | 0.045 |
| 7 | 952.56 | 213.37 | 1.2421 | 1.2428 | 0.058 |
| 8 | 935.07 | 200.26 | 1.2403 | 1.2409 | 0.053 |
| 9 | 934.58 | 208.82 | 1.2449 | 1.2455 | 0.046 |
| 10 | 928.83 | 200.03 | 1.2436 | 1.2440 | 0.038 |
| 11 | 921.60 | 209.13 | 1.2426 | 1.2432 | 0.048 |
| 12 | 923.70 | 200.09 | 1.2451 | 1.2457 | 0.045 |
| 13 | 915.63 | 205.24 | 1.2401 | 1.2407 | 0.042 |
| 14 | 932.29 | 205.84 | 1.2438 | 1.2444 | 0.047 |
| 15 | 910.89 | 205.50 | 1.2411 | 1.2416 | 0.043 |
| 16 | 897.12 | 208.35 | 1.2379 | 1.2397 | 0.145 |
| 17 | 922.28 | 206.14 | 1.2441 | 1.2447 | 0.047 |
| 18 | 912.91 | 211.54 | 1.2371 | 1.2377 | 0.044 |
| 19 | 933.92 | 203.84 | 1.2484 | 1.2489 | 0.037 |
| 20 | 949.78 | 207.62 | 1.2408 | 1.2414 | 0.049 |
| 21 | 885.40 | 208.30 | 1.2416 | 1.2422 | 0.047 |
| 22 | 913.22 | 208.99 | 1.2479 | 1.2485 | 0.047 |
| 23 | 933.62 | 206.81 | 1.2474 | 1.2480 | 0.047 |
| 24 | 880.57 | 195.59 | 1.2425 | 1.2431 | 0.043 |
| 25 | 936.06 | 209.63 | 1.2375 | 1.2381 | 0.050 |
| 26 | 900.93 | 203.45 | 1.2453 | 1.2458 | 0.040 |
| 27 | 920.63 | 210.96 | 1.2382 | 1.2387 | 0.043 |
| 28 | 925.62 | 207.86 | 1.2424 | 1.2430 | 0.046 |
| 29 | 918.33 | 204.53 | 1.2514 | 1.2520 | 0.047 |
| 30 | 904.45 | 198.72 | 1.2399 | 1.2405 | 0.049 |
