# Peaking time: numerical remedies for the varactor bank

The varactor C1 bank of the first attempt met both peaking-time rows but left 7 of 19 decks on a transient operating point. This attempt kept that bank and tried to make the kit's varactor model converge in the project's benches, by simulator settings and by rearranging the devices.

## Change
Each remedy was tried alone on the scratch copy that carried the varactor bank:

- [spice] options: abstol from 3e-12 to 1e-10, itl1 = 400, gminfactor = 2 and 4, rshunt = 1e13
- Nx = 5 with twice the number of devices, so that each device's clipped gate resistance is scaled less
- half the number of devices
- an NMOS beside each X-side PMOS switch of the bank, so that no switched plate floats through a PMOS alone
- a series resistor to each varactor well

## Runs
The same 19 decks as the first attempt (peaking, shaper_loop and linearity at the five corners, noise at tt, slow and fast) through `signoff sim signoff/kaptra.toml BENCH --corner CORNER`, each run up to its operating point. The figure of merit is the number of decks whose operating point fell back to a transient one, which signoff notes. The scratch copy kept the project's sign-off configuration, which simulates the preamplifier core from its extraction and the other blocks from their schematics. The runs were made on 2026-12-22 or earlier, and their exact date was not recorded.

| remedy | decks on a transient operating point, of 19 |
|---|---|
| none (first attempt) | 7 |
| abstol = 1e-10, the best | 1 |
| series resistor to the wells, the worst | 19 |
| every other remedy | between these |

The peaking-time figures are those of the first attempt, because no remedy changed the bank's capacitance.

## Why it did not close
No setting or arrangement held the operating point in every deck, and the best one, abstol = 1e-10, is a tolerance of 100 pA on a preamplifier input whose leakage specification is 10 pA, so it would hide the currents that the benches measure. The few-pA roundoff currents of the model's milliohm branches remain whatever the solver settings.
