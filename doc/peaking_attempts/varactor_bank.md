# Peaking time: C1 bank in varactors

The shaper's time constants are all rppd times cap_cmim, whose product spans 1.514 over the kit's corners and temperatures against the 1.5 that the peaking-time rows allow. This attempt replaces the whole C1 bank of shaper1 by the kit's accumulation varactor, whose capacitance moves the other way from cap_cmim over the corners.

## Change
On a scratch copy of the project, every MIM unit of the C1 bank in circuits/shaper1.spice became sg13_hv_svaricap devices:

| unit | before | varactor bank |
|---|---|---|
| C1A, always connected | cap_cmim 69.78 x 69.78 um, 7.3 pF | 10 devices of w = 9.1 um, l = 0.8 um, Nx = 10 |
| C1B, C1C, C1D, switched | cap_cmim 72.41 x 72.41 um, 7.86 pF each | 10 devices of w = 9.74 um, l = 0.8 um, Nx = 10 each |

Both gates of each device are on the R1 side, the well on SUM (C1A) or on the unit's summing-side node (switched units), and the substrate on VSS. The switches, plate ties, C2 and C4 banks and their trims were left as they were. The kit's MOS corner sections load the varactor model and signoff's start-up file loads its OSDI library, so the deck needed no include. With 1.6 V across it, one device gives 777 fF at tt and 0.96 to 1.05 of that over the corners.

## Runs
The peaking, shaper_loop, linearity and noise benches through `signoff sim signoff/kaptra.toml BENCH --corner CORNER` on the scratch copy, at tt, slow, fast, slow_hot and fast_cold (noise at tt, slow and fast), 19 decks in all. The scratch copy kept the project's sign-off configuration, which simulates the preamplifier core from its extraction and the other blocks from their schematics. The runs were made on 2026-12-22 or earlier, and their exact date was not recorded.

| peaking (us) | tt | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| 2 us setting, 1.6 to 2.4 | 1.990 | 2.242 | 1.717 | 2.279 | 1.670 |
| 8 us setting, 6.4 to 9.6 | 7.900 | 8.995 | 6.740 | 9.127 | 6.645 |

Both rows were met at every corner, about 4.5 % inside each limit. Linearity read 0.46 % of full scale at tt (the top-of-window point, against 0.06 % with MIM), and full scale 1.234 V at tt and 1.506 V at fast_cold, with OUT peaking at 2.457 V. shaper1_pm_clamp fell to 62.3 deg at fast and 2 us, from the 40 fF of well junction that each device puts on SUM.

## Why it did not close
The operating point fell back to a transient one at the 6 and 8 us settings in 7 of the 19 decks: peaking at tt, slow, fast and slow_hot, and shaper_loop at tt, slow and slow_hot, where pm1_deg and pm2_deg then read 0. linearity at slow_hot did not finish in 40 minutes, stuck in the transient operating point of its 8 us run. The noise bench read 16.1 e at 6 us (tt, -30 C, against 28.6 e with MIM) and did not finish at +40 C. With abstol = 3e-12 its transient stopped with "timestep too small" at IN.

The model card leaves the gate resistances (rshg, rpv) at zero, which the model clips to 1 mohm and scales by Nx, and two 0.1 mohm resistors sense the well and the substrate. Roundoff in these branches puts currents of a few pA on the terminals. A DC sweep of one device read a gate current of 0, ±3.6 pA or ±7.3 pA at every bias, which the 1 Tohm hold of the noise bench and the high-gain loops of the operating point do not tolerate. The bank meets both rows in circuit terms but does not simulate reliably, so C1 stayed MIM.
