# Mismatch record

Written by scripts/mismatch.py (`make mismatch`) from the logs of `signoff run signoff/kaptra.toml`
of 2026-12-24, which runs the offset and window benches at 30 fixed-seed mismatch samples at tt. The
view is the schematic of every block with the extracted preamplifier core. The offset bench gives the
OUT baseline (row baseline_sigma). The window bench gives the trip window VTH - VR with the
comparator's offset, and the shaper output for 22200 e arriving from the reset level and 0.5 us
after the comparator trips (row trip_window_full_scale).

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| baseline_mv | 920.7 | 20.4 | 880.4 | 965.2 |
| shift_from_vbl_mv | 11.11 | 20.5 | -28.14 | 51.13 |
| trip_window_mv | 205.9 | 4.68 | 195.6 | 213.4 |
| full_scale_reset_v | 1.243 | 0.00352 | 1.237 | 1.252 |
| full_scale_trip_v | 1.243 | 0.00352 | 1.238 | 1.252 |
| top_error_pct | 0.04544 | 0.003 | 0.03997 | 0.05125 |

The narrowest window is sample 24, 195.6 mV. There the
full scale from the top of the window is 1.2431 V against
1.2426 V from the reset level, an error of
0.042 % of full scale.

| sample | baseline_mv | trip_window_mv | full_scale_reset_v | full_scale_trip_v | top_error_pct |
|---|---|---|---|---|---|
| 1 | 965.17 | 206.80 | 1.2382 | 1.2388 | 0.045 |
| 2 | 888.16 | 212.80 | 1.2406 | 1.2412 | 0.047 |
| 3 | 943.19 | 200.81 | 1.2390 | 1.2396 | 0.051 |
| 4 | 887.17 | 213.07 | 1.2393 | 1.2400 | 0.051 |
| 5 | 925.37 | 205.37 | 1.2462 | 1.2468 | 0.047 |
| 6 | 923.77 | 197.88 | 1.2420 | 1.2425 | 0.045 |
| 7 | 952.61 | 213.37 | 1.2423 | 1.2429 | 0.047 |
| 8 | 934.97 | 200.25 | 1.2404 | 1.2410 | 0.048 |
| 9 | 934.51 | 208.82 | 1.2451 | 1.2456 | 0.046 |
| 10 | 928.86 | 200.03 | 1.2437 | 1.2442 | 0.041 |
| 11 | 921.64 | 209.12 | 1.2428 | 1.2433 | 0.046 |
| 12 | 923.49 | 200.09 | 1.2452 | 1.2458 | 0.044 |
| 13 | 915.40 | 205.23 | 1.2403 | 1.2409 | 0.045 |
| 14 | 932.29 | 205.84 | 1.2439 | 1.2444 | 0.043 |
| 15 | 910.79 | 205.50 | 1.2411 | 1.2417 | 0.046 |
| 16 | 897.41 | 208.35 | 1.2393 | 1.2399 | 0.048 |
| 17 | 922.29 | 206.14 | 1.2442 | 1.2449 | 0.050 |
| 18 | 912.94 | 211.53 | 1.2372 | 1.2378 | 0.044 |
| 19 | 934.00 | 203.84 | 1.2485 | 1.2490 | 0.040 |
| 20 | 949.71 | 207.62 | 1.2409 | 1.2415 | 0.046 |
| 21 | 885.42 | 208.30 | 1.2417 | 1.2423 | 0.046 |
| 22 | 913.21 | 208.99 | 1.2480 | 1.2486 | 0.047 |
| 23 | 933.65 | 206.80 | 1.2476 | 1.2481 | 0.043 |
| 24 | 880.40 | 195.58 | 1.2426 | 1.2431 | 0.042 |
| 25 | 936.08 | 209.62 | 1.2376 | 1.2382 | 0.047 |
| 26 | 900.97 | 203.45 | 1.2453 | 1.2458 | 0.041 |
| 27 | 920.61 | 210.96 | 1.2383 | 1.2388 | 0.040 |
| 28 | 925.50 | 207.85 | 1.2426 | 1.2432 | 0.049 |
| 29 | 918.30 | 204.52 | 1.2516 | 1.2522 | 0.046 |
| 30 | 904.52 | 198.71 | 1.2400 | 1.2405 | 0.041 |
