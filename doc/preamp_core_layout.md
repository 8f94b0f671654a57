# Preamplifier core layout

The drawn cell is preamp_core, the flat subcircuit of circuits/preamp_core.spice. `make layout` runs layout/preamp_core.py, which places the kit's PCells (library SG13_dev) one at a time and wires them by coordinates into build/layout/preamp_core.gds. `make layout-picture` redraws the picture below.

![preamp_core](preamp_core_layout.png)

## Floorplan

The cell is 5733 um² (87.7 x 65.4 um).

- XM1 sits in the middle of the left column. It has 12 fingers of 14 um by 0.7 um between two dummy gates tied to VDD, inside an n-ring on VDD and a p-ring on VSS. Its gates are strapped in poly above the fingers, and its drains leave downwards to FOLD.
- The MIM array lies directly above XM1. IN comes down on Metal4 from the array's bottom right corner onto the Metal2 line that joins XM1's gate bus to the reset switch.
- XM2 (16 fingers of 17 um) and the cascode XM3 share one substrate ring below XM1, with FOLD running along their top edge. XR2 lies under them, one head on XM2's sources and the other on the ring.
- The reset switch XMSW and its dummy half XMDM have their own VDD well right of XM1, about 9 um clear of the array. XRST lies beside them, turned so that its FB head is level with the array's FB exit in the top row and its MID head faces the switch.
- XC1, the PMOS loads XM7, XM4 and XM5 (one VDD well) and the follower XM6 (its own well, tied to PA_OUT) fill the bottom right.

## Feedback and injection array

The array is 9 x 5 unit MIMs of 1.28 x 1.28 um at a 3.3 um pitch. The inner 7 x 3 block holds Cinj in the centre, the 17 Cf units and three dummies at (-3, -1), (2, 0) and (1, 1) in unit steps from the centre, so the Cf centroid falls on Cinj.

- IN is strapped on TopMetal1 (1.64 um, the minimum width) along the three inner rows. Each strap runs across all nine columns, so every Cf unit and Cinj has the same strap over its plate and no strap runs down through the block.
- The side columns of these rows hold dummies with both plates on IN, and the straps are joined down both of them. The right one continues to the bottom right unit, also on IN, whose bottom plate takes IN down to XM1.
- Each dummy on IN takes its bottom plate to its strap through one TopVia1 in the Metal5 margin, wholly under the strap with at least 0.42 um of TopMetal1 around it: above the plate in the bottom right unit, left of it in the right column, where the row strap ends 0.18 um past the plate, and right of it elsewhere.
- The three inner dummies have both plates on IN as well. A 0.2 um Metal5 fence on VSS runs in every gap between a plate on IN and a working unit, because a bare IN plate couples about 0.2 fF into each neighbour.
- The top and bottom rows are dummies with both plates on VSS, joined on Metal5 and TopMetal1, tied to the input guard ring and to the fences.
- The Cf bottom plates are joined by Metal5 bridges and leave from unit (3, 1) on Metal4 as the port FB, which the channel joins to PA_OUT. Cinj's bottom plate leaves upwards on Metal4 as CAL, under unit (0, 1) and the top row to the cell's top edge. Neither crosses an IN strap.

LVS drops every dummy because its plates are shorted.

### Unit size

Magic counts TopMetal1 over the whole Metal5 bottom plate, the MIM included, so every strapped unit gets 0.22 to 0.26 fF from IN to its bottom plate in the extraction. A MIM wider than the strap does not remove it. In a 3 x 3 test array with one strap per row, the centre unit got 0.257 fF at 1.35 x 1.35 um and 0.276 fF with a MIM 1.7 um across the strap and 1.14 um along it.

We therefore size the unit so that its MIM and its wiring give Cf/17. The MIM is 2.66 fF (1.28 x 1.28 um), and the schematic has the same size, so Cf in the schematic alone is 45.3 fF and Cinj 2.66 fF.

In the earlier array (1.35 um units, dummies without fences and a strap down column 1) the same extraction gave 0.20 to 0.67 fF per unit. The inner dummies coupled into their neighbours and the column strap loaded the two units under it, so Cinj matched the Cf average only by chance.

### Extracted values

Each value is the sum of the cap_cmim devices (1.5 fF/um² and 0.04 fF/um of perimeter at typical) and the parasitic capacitors between the two nets in build/extracted/preamp_core.spice. An ngspice AC run of the same netlist at 1 MHz, with IN driven and every other port held, gave 49.9 fF and 2.95 fF.

| capacitor | nets | MIM (fF) | wiring (fF) | total (fF) |
|---|---|---|---|---|
| Cf | IN to FB | 45.26 | 4.60 | 49.86 |
| Cinj | IN to CAL | 2.66 | 0.29 | 2.95 |

Cinj is 1/16.9 of Cf, 0.6 % above Cf/17, and gives 22,100 electrons for the 1.2 V fall of CAL.

With the Cf bridges left out and every bottom plate labelled, the units get 0.22 to 0.26 fF each (mean 0.239 fF), and the middle row about 0.015 fF more than the outer rows. The bridges and the FB route add 0.53 fF to Cf, and the CAL route 0.04 fF to Cinj.

## Reset switch pair

XMSW comes first and XMDM second, at a 2.3 um pitch in one n-ring. IN runs along the bottom of the pair on Metal1 and lands there from the Metal2 line of XM1's gate bus, left of XMSW. Each gate is strapped above its finger, contacted over an IN strip and taken up to the top edge of the cell on Metal3, so neither RST nor RSTB crosses an IN wire. MID leaves XMSW upwards and runs right to the XRST head on Metal2, under the RST line.

Because RST falls by VDD on the same edge as RSTB rises by VDD, the wiring puts (C(IN,RST) - C(IN,RSTB)) x VDD on IN at every release. We hold the difference below 15 aF, which is 0.05 fC at 3.3 V and about 0.07 mV on PA_OUT for each aF.

### Earlier layout

The pair used to sit level with XM1's gate bus, with IN on a Metal1 bus across the top of both devices. The Metal2 IN line ran along the dummy's gate bus, 0.34 um from it, to a via between the devices, and the RST line crossed both on its way up. The extraction gave 0.50 fF from IN to RST and 0.085 fF from IN to RSTB. The fall of RST pulled about 1.4 fC out of IN, and PA_OUT stepped up by 23 to 33 mV at every release. At tt that is 14 % of the 0.2 V trip window, and every reset cost 14 % of the drift time.

### What set the balance

We extracted variants of the pair with `signoff extract signoff/preamp_core.toml` and read the two capacitors from build/extracted/preamp_core.spice.

- Without the Metal3 gate lines and their vias, the gate wiring gave 82 aF to RST and 53 aF to RSTB with the dummy beside the IN landing, and 75 aF to both with the switch there. The landing makes up for the dummy's second IN strip.
- Magic counts fringe out to its 8 um side halo. At the old place, with the nearer gate line 2.8 um from the array's IN column, that line took 70 aF more than the other. A Metal3 line on VSS between the array and the pair cut the difference to 19 aF. With that line in place, moving the pair right by 3, 4 and 5 um left 15.5, 11.4 and 1.7 aF. From 6 um on, the difference was 0.6 aF with or without the VSS line.
- The dummy's contact over its far strip gave a difference of -1.1 aF, against 2.4 aF over its near strip.

The pair now starts 8.6 um right of the array's IN column, with no shield. Its ring keeps its old bottom edge so that the VDD strap stays 3.4 um below the IN line.

### Results

`make layout && signoff extract signoff/preamp_core.toml`, run on 2026-12-22 on this layout and on the one before it, gave the values below.

| nets | earlier layout (aF) | this layout (aF) |
|---|---|---|
| IN to RST | 504.5 | 80.1 |
| IN to RSTB | 84.8 | 81.2 |
| difference | 419.7 | -1.1 |
| IN to MID | 45.1 | 75.6 |
| RST to MID | none | 142.2 |
| RSTB to MID | 92.2 | 101.5 |

The difference leaves -0.004 fC on IN at 3.3 V. In a copy of an earlier version of this layout, setting RST to MID equal to RSTB to MID moved the step at fast by under 0.01 mV. The new crossing of MID and RST therefore does not matter here.

The release step was measured in scratch decks made from the run folders of `signoff sim signoff/kaptra.toml peaking --corner tt,slow,fast,slow_hot,fast_cold` (run on 2026-12-22), with the core's netlist exchanged and the control part replaced. RST_LV is held high for 10 us and then falls, CLAMP_LV stays high, there is no event and the leakage is 10 pA. The step is PA_OUT 2.1 us after the fall of RST_LV less PA_OUT 0.1 us before it, less 2 us of the drift measured over the following 2 us.

| corner | schematic (mV) | earlier layout (mV) | this layout (mV) |
|---|---|---|---|
| tt | -0.03 | 27.8 | 0.13 |
| slow | -0.14 | 23.2 | 0.01 |
| fast | 0.02 | 33.1 | 0.21 |
| slow_hot | -0.11 | 23.3 | 0.04 |
| fast_cold | -0.04 | 33.1 | 0.17 |

## Schematic changes

- The 18 array units (XCI, XCF1 to XCF17) are 1.28 x 1.28 um instead of 1.35 x 1.35 um, with a comment on the sizing beside XCI.
- XRST is drawn as one rppd PCell of 48 stripes (b = 47), so its l in the schematic is the PCell's l of one stripe, 39.35 um. The model's effective length, 48 l plus 47 bends, is 1922.97 um against the 1923 um of the straight resistor, so the resistance is unchanged.

No other device changed.

## Resistor bodies

Magic extracts the body of every rppd (its type pres) as a net of its own. The kit's Magic technology connects pres to nothing, yet its poly capacitance rules include it, so the body carries its capacitance to the substrate and to the wires above and touches no device. Before the change the extraction held two such nets, and signoff tied each of them to ground through 1e15 ohm (Rfloat).

| net | body of | to VSS (fF) | to other nets (fF) |
|---|---|---|---|
| net_47_26_31_7 | XRST | 123.8 | 0.24 to mid, 0.14 to VDD, 0.06 to FB |
| net_8_95_0 | XR2 | 14.1 | 0.27 to degen, 0.11 to VBNF |

Their areas in Magic's .ext output (972 um² and 124 um²) are those of the two bodies. They are not substrate cut off by a marker layer, and a tap or a ring would not reach them.

The kit's rppd model has the body capacitance of its own (its r3_cmc card splits it between the two ends), so Magic's copy was counted twice as well as left floating. We place a VSS text on PolyRes (128/0) inside each body. It adds no shape, and Magic merges the body into VSS. The duplicate capacitance to VSS drops out, and the few tenths of a fF from the body to other nets are counted to VSS instead. Note that the text must stay inside the body when a resistor is moved or redrawn.

`make layout && signoff extract signoff/preamp_core.toml`, run on 2026-12-22, gave no Rfloat line, and every net of build/extracted/preamp_core.spice reaches a device. No capacitance from IN to FB or CAL changed, so Cf and Cinj are still 49.9 fF and 2.95 fF.

## Sign-off results

The results below are from `make layout` and `signoff run signoff/preamp_core.toml`, run on 2026-12-24, which ended SIGNOFF PASS.

| check | result |
|---|---|
| drc | no errors in the kit's KLayout deck, extra rules included |
| lvs | circuits match |
| pex | capacitance only, 204.5 fF of wiring in the cell |
| core_pm | 71.1 deg at least, six values |
| faults | open_switch_input caught by lvs |

The kit deck's TV1.d is an enclosure check and passes a TopVia1 that crosses the edge of TopMetal1. A KLayout region check of the same GDS on 2026-12-24, outside sign-off and not kept in the project, found no TopVia1 that, grown by 0.42 um, reaches outside TopMetal1, and none that, grown by 0.10 um, reaches outside Metal5.

The extracted wiring capacitance on IN is 45.2 fF, of which 19.0 fF is to VDD, 16.6 fF to VSS, 4.6 fF to FB, 4.5 fF to FOLD, 0.29 fF to CAL and 0.08 fF each to RST and RSTB. Before the reset switch pair was redrawn it was 45.6 fF. The fences put 9.3 fF on IN to VSS and take 2.4 fF off IN to FB. An extraction of XM1's block alone with nothing above Metal1 gave 17 fF from IN to VDD, so most of that lies at XM1's gate poly.

The row core_pm runs benches/core_loop.sp on the extracted core with the bias and bias filter schematics, the reset switch open, 170 fF of pad and the loop broken between FB and PA_OUT.

| corner | core_pm at 0.2 pF (deg) | core_pm at 1 pF (deg) | gain_db | crossover at 0.2 pF (MHz) |
|---|---|---|---|---|
| tt | 71.7 | 80.5 | 83.2 | 18.6 |
| slow | 72.4 | 81.0 | 82.6 | 19.2 |
| fast | 71.1 | 80.2 | 83.2 | 19.5 |

The schematic gives 76.3 deg and 15.5 MHz at tt and 0.2 pF, because its Cf is 45.3 fF. The extracted Cf of 49.9 fF raises the feedback factor by a tenth, which accounts for most of the higher crossover.

## Planted fault

tests/faults/open_switch_input.patch leaves out the via that lands IN on the switch pair's bottom bus. DRC stays clean, and LVS finds the switch and its dummy on a net of their own, which the faults check reports as caught.

## Channel noise on the extracted core

signoff/kaptra.toml simulates this extraction through its layout key. `signoff sim signoff/kaptra.toml noise --corner tt`, run on 2026-12-22 after the change, gave the values below with no "Timestep too small" in either log.

| temperature | enc_6us_e (e) | enc_4us_e (e) | out_per_e_6us_uv |
|---|---|---|---|
| -30 C | 27.3 | 26.3 | 58.6 |
| +40 C | 29.8 | 28.7 | 57.7 |

## Open points

- The 8 us setting, which is printed for the ENC budget only, still drifts away from its starting level at tt (enc_8us_e 12.2 e at -30 C and negative at +40 C), so its figures are not valid.
- `signoff sim signoff/kaptra.toml noise --corner fast` stops with "Timestep too small" (trouble with node iref) in at least one setting at each temperature. It did so with the floating nets as well.
- In scratch copies of the fast decks, whether a transient failed, stepped or ran clean turned on a 1 % change of one wiring capacitance or on the step argument of tran. With the 1 TH hold inductor cut to 1 MH, every transient ran clean except the 4 us one at -30 C, whose .noise operating point had failed first, so the failures follow that inductor. 1 MH is no fix, because it raised enc_6us_e at tt and -30 C from 27 to 79 e. The hold network of the noise bench needs its own change.
