# Peaking time: varactor in the first C1 unit only

The varactor C1 bank met both peaking-time rows, but its many devices left decks on a transient operating point. This attempt keeps the varactor only where it always counts, in the always-connected unit C1A, and the switched units C1B, C1C and C1D in MIM, to cut the number of devices and to keep the varactors off the switched plates.

## Change
On a scratch copy of the project, C1A in circuits/shaper1.spice became 10 sg13_hv_svaricap devices of w = 9.1 um, l = 0.8 um, Nx = 10, gates on the R1 side, well on SUM and substrate on VSS. C1B, C1C, C1D, the switches, the ties and every other bank stayed as they were.

## Runs
The peaking bench through `signoff sim signoff/kaptra.toml peaking --corner CORNER` at the three corners that decide the rows, and the operating points of 33 decks, the noise decks among them. The scratch copy kept the project's sign-off configuration, which simulates the preamplifier core from its extraction and the other blocks from their schematics. The runs were made on 2026-12-22 or earlier, and their exact date was not recorded.

| peaking (us) | tt | slow_hot | fast_cold |
|---|---|---|---|
| 2 us setting, 1.6 to 2.4 | 1.985 | 2.297 | 1.662 |
| 8 us setting, 6.4 to 9.6 | 7.925 | 9.510 | 6.415 |

Both rows were met at these corners, the 8 us one only 0.2 % inside its limit at fast_cold, because at 8 us the MIM units carry three quarters of C1.

## Why it did not close
The operating point still fell back to a transient one in 6 of the 33 decks, the noise decks included, and the noise bench's transient still stopped with "timestep too small" at IN. In a further scratch copy of the model with the varactor's intrinsic elements replaced by fixed capacitors, the noise bench ran and gave 28.67 e at 6 us (tt, -30 C, against 28.60 e with MIM). With only the gate resistances made finite (rshg = 1, rpv = 1e-11) it also ran (28.64 e), but 6 of the 33 decks still fell back, and 3 of 33 with the sense resistors at 1 ohm too. The fault is in the kit's varactor model, not in the bank, so C1 stayed MIM.
