# Preamplifier core layout

The drawn cell is preamp_core, the flat subcircuit of circuits/preamp_core.spice. `make layout` runs layout/preamp_core.py, which places the kit's PCells (library SG13_dev) one at a time and wires them by coordinates into build/layout/preamp_core.gds. `make layout-picture` redraws the picture below.

![preamp_core](preamp_core_layout.png)

## Floorplan

The cell is 5739 um² (87.7 x 65.4 um).

- XM1 sits in the middle of the left column. It has 12 fingers of 14 um by 0.7 um between two dummy gates tied to VDD, inside an n-ring on VDD and a p-ring on VSS. Its gates are strapped in poly above the fingers, and its drains leave downwards to FOLD.
- The MIM array lies directly above XM1, so IN is a short Metal4 drop onto XM1's gate bus.
- XM2 (16 fingers of 17 um) and the cascode XM3 share one substrate ring below XM1, with FOLD running along their top edge. XR2 lies under them, one head on XM2's sources and the other on the ring.
- The reset switch XMSW and its dummy half XMDM have their own VDD well right of XM1, with IN on Metal2 level with XM1's gate bus. XRST lies beside them, turned so that its FB head is level with the array's FB exit and its MID head faces the switch.
- XC1, the PMOS loads XM7, XM4 and XM5 (one VDD well) and the follower XM6 (its own well, tied to PA_OUT) fill the bottom right.

## Feedback and injection array

The array is 9 x 5 unit MIMs of 1.35 x 1.35 um at a 3.3 um pitch. The inner 7 x 3 block holds Cinj in the centre, the 17 Cf units and three dummies at (-3, -1), (2, 0) and (1, 1) in unit steps from the centre, so the Cf centroid falls on Cinj. Every top plate in the block is IN, strapped on TopMetal1 by row and down column 1. The Cf bottom plates are joined on Metal5 away from the straps and leave on Metal4 as the port FB, which the channel joins to PA_OUT. Cinj's bottom plate leaves downwards on Metal4 as CAL.

The outer ring holds 24 dummies with both plates on VSS. The ring unit below column 1 has both plates on IN and takes IN down to XM1. The inner dummies have both plates on IN. LVS drops all of them because their plates are shorted.

We note that TopMetal1 must be 1.64 um wide, so each strap overhangs its unit's Metal5 margin. The extraction gives about 0.39 fF from IN to each unit's bottom plate (6.5 fF on Cf, 0.39 fF on Cinj), which is about 13 % of a unit. It is the same in every unit, so the Cinj to Cf ratio holds, but Cf is about 57 fF with its wiring.

## Schematic change

XRST is drawn as one rppd PCell of 48 stripes (b = 47), so its l in the schematic is now the PCell's l of one stripe, 39.35 um. The model's effective length, 48 l plus 47 bends, is 1922.97 um against the 1923 um of the straight resistor, so the resistance is unchanged. No other device changed.

## Sign-off results

`signoff run signoff/preamp_core.toml` passes DRC (the kit's KLayout deck, extra rules included), LVS and the extraction, with capacitance only. The extracted wiring capacitance on IN is 39.3 fF, of which 19.4 fF is to VDD, 7.9 fF to VSS, 6.5 fF to FB and 4.6 fF to FOLD. An extraction of XM1's block alone with nothing above Metal1 still gave 17 fF from IN to VDD, so most of it lies at XM1's gate poly.

The row core_pm runs benches/core_loop.sp on the extracted core with the bias and bias filter schematics, the reset switch open, 170 fF of pad and the loop broken between FB and PA_OUT.

| corner | core_pm at 0.2 pF (deg) | core_pm at 1 pF (deg) | gain_db | crossover at 0.2 pF (MHz) |
|---|---|---|---|---|
| tt | 69.3 | 79.2 | 83.2 | 21.0 |
| slow | 70.2 | 79.7 | 82.6 | 21.6 |
| fast | 68.7 | 78.7 | 83.2 | 22.0 |

The schematic gave 74.6 deg and 17.0 MHz at tt and 0.2 pF. About half of the rise in crossover comes from the 6.5 fF between IN and FB, which raises the feedback factor. With that capacitor taken out of the extracted netlist, a scratch ngspice run of the same deck gave 18.9 MHz and 71.7 deg.

## Planted fault

tests/faults/open_switch_input.patch leaves out the via that lands IN on the switch pair's top bus. DRC stays clean, and LVS finds the switch and its dummy on a net of their own, which the faults check reports as caught.

## Open points

- signoff/kaptra.toml still simulates the schematic of preamp_core. Giving it the layout key will bring the extra Cf into the channel rows, full_scale first.
