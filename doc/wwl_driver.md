# Write Word-Line Driver

The write word-line driver takes a select from the row decoder in the VDD domain and drives one half-row WWL between VDD, where the row holds, and VNEG, where it writes. A select at VDD pulls WWL to VNEG. It is drawn as one slice per row at the row pitch of the array bitcell, holding the even and the odd half-row driver side by side, and the signed-off cell `wwl_driver` is four such slices between two end caps. The circuit is the same on both kits. Its devices and sizes are held in `rhomemtile/sizing/wwl_driver.py`, and the slice, the caps and the column are drawn by `rhomemtile/cells/wwl_driver.py`.

## 1 Circuit

An inverter in the VDD domain (pin, nin) makes selb, the complement of the select. The output inverter (pout, nout) between VDD and VNEG is driven by gn, which swings from VNEG to VDD. gn is pulled up by pshift, gated by selb, through the cascode pcasc, whose gate sits on VNEG, and pulled down by nshift, also gated by selb. In hold selb is at VDD, nshift holds gn at VNEG and pshift is off. In a write selb is at ground, and pshift wins against nshift, which has only |VNEG| on its gate. That ratioed current flows until the write ends.

The devices are given in the table below. The NMOS with a source at VNEG sit in the isolated p-well at VNEG, and nin sits in the substrate at ground. W is the total over the drawn fingers.

| device | type | drain | gate | source | body | SKY130 W x L (um), fingers | SG13G2 W x L (um), fingers |
|--------|------|-------|------|--------|------|----------------------------|----------------------------|
| pin    | PMOS | selb  | sel  | VDD    | VDD  | 1.00 x 0.15, 1             | 0.30 x 0.13, 1             |
| nin    | NMOS | selb  | sel  | GND    | GND  | 0.42 x 0.15, 1             | 0.30 x 0.13, 1             |
| pshift | PMOS | m     | selb | VDD    | VDD  | 6.00 x 0.18, 4             | 2.40 x 0.18, 2             |
| pcasc  | PMOS | gn    | VNEG | m      | VDD  | 6.00 x 0.15, 4             | 2.40 x 0.13, 2             |
| nshift | NMOS | gn    | selb | VNEG   | VNEG | 0.42 x 0.15, 1             | 0.30 x 0.13, 1             |
| pout   | PMOS | WWL   | gn   | VDD    | VDD  | 6.00 x 0.15, 4             | 6.40 x 0.13, 4             |
| nout   | NMOS | WWL   | gn   | VNEG   | VNEG | 1.50 x 0.15, 1             | 2.40 x 0.13, 2             |

Every node that swings from VNEG to VDD leaves the gate oxide of some device with VDD - VNEG across it, which is the oxide limit less the VNEG margin of 0.1 V. Any excursion of such a node past its rail must therefore stay under 0.1 V. The first drawn driver, a plain ratioed shifter with a long pull-down, went up to 145 mV past the rails, and each choice below removes one of its excursions.
- pcasc keeps the selb edge off gn. When selb falls, the gate of pshift couples into the node m between the two PMOS and not into gn.
- nshift is short and narrow, so that the channel charge it dumps into gn as selb falls stays small. A pull-down of 0.42 x 0.5 um took gn 140 mV under VNEG at sf and -40 °C on SKY130.
- pout and nout are wide. A held line is coupled to the switching line of its own row through every cell of the row, and the held line's pout must keep it near VDD. The wide output pair also loads gn, which slows the edges of the switching line.
- The selects enter on metal 3. A select on metal 2 beside its selb track coupled its edge into selb and lifted it 40 mV further past VDD.
- pshift is long because in hold it carries VDD - VNEG. A 1 um pfet_01v8 at ff and 85 °C with 1.72 V across leaks 34 nA at L = 0.15 um and 0.1 nA at L = 0.2 um.

Two other fixes were weighed and not taken. A larger VNEG margin would lower the VRWL ceiling of the write and read path study, which on SKY130 at sf and -40 °C is only 18 mV above the chosen rail. A clamp on gn can't tell an excursion from the level it holds.

## 2 Slice and column

The slice is one row pitch high, and its wells, taps and rails run from edge to edge in y, so stacked slices merge them. From left to right it holds four regions, each between two tap strips:
- the substrate region with both nin and a p-tap strip on GND each side,
- an n-well on VDD with both pin, the even driver's level-shifter PMOS and its pout,
- the isolated p-well on VNEG with nshift and nout of both drivers, over a deep n-well (nBuLay on SG13G2) that runs as one strip under the column,
- the n-well on the right of the p-well, with the odd driver's pout and level-shifter PMOS.

The two n-wells are the n ring of the isolated p-well, and the n-tap strips on either side of the p-well belong to both. Sources run down on local interconnect to a rail on the bottom edge, which the mirrored slice below shares. Gate contacts sit over a source or drain column near the top edge, which faces the mirrored slice above. Each level-shifter PMOS strip is pcasc, pshift, pshift, pcasc on one diffusion, with gn at both ends and VDD in the middle. The gates of pcasc reach VNEG through vertical metal 1 lines beside each strip, which the end caps tie to the p-well ring on metal 2.

The signals run on horizontal tracks, which are given in the table below with their centres from the bottom edge. The WWL tracks are those of the array bitcell, and the output leaves on them at the right edge.

| net | layer | SKY130 (um) | SG13G2 (um) | from | to |
|-----|-------|-------------|-------------|------|----|
| SELE   | met3 | 0.385 | 0.410 | left edge (port) | gates of nin and pin, even driver |
| SELO   | met3 | 1.615 | 1.685 | left edge (port) | gates of nin and pin, odd driver |
| gn     | met2 | 0.520 | 0.660 | level-shifter PMOS | pout, nshift and nout of the same driver; one track split between the two drivers |
| selbE  | met2 | 0.920 | 1.070 | nin, pin | pshift and nshift, even driver |
| selbO  | met2 | 2.310 | 2.300 | nin, pin | pshift and nshift, odd driver |
| WWLE   | met3 | 1.330 | 1.480 | drains of pout and nout, even driver | right edge (port) |
| WWLO   | met3 | 1.960 | 1.890 | drains of pout and nout, odd driver | right edge (port) |

The metal 2 tracks keep clear of the metal 2 landings where the WWL drains climb to metal 3. The end cap below the first slice closes every tap ring with a strip across its region, closes the n-well round the isolated p-well and ends the deep well inside it. It also ties the VNEG lines to the p-well ring and the two n-wells together on metal 2, because otherwise only the well would join the VDD of the right n-well to the rest. The cap above the last slice is its mirror image. The ports of the column are given in the table below.

| port | layer | function |
|------|-------|----------|
| SELE0 to SELE3 | metal 3 | select of the even half-row of each row, VDD domain |
| SELO0 to SELO3 | metal 3 | select of the odd half-row of each row |
| WWLE0 to WWLE3 | metal 3 | even half-row write word lines |
| WWLO0 to WWLO3 | metal 3 | odd half-row write word lines |
| VDD  | metal 1 | supply, n-wells and the n ring of the isolated p-well |
| VNEG | metal 1 | negative rail and the isolated p-well |
| GND  | metal 1 | ground and the substrate ring |

The sizes of the slice and the column are given in the table below. The sign-off is that of `signoff run signoff/gc_<kit>.toml --only drc,lvs,pex` on the tree of fad2ec6, where drc, lvs and pex pass on `wwl_driver` on both kits. `make check-taps` finds every device region of the column inside a tap ring on both kits, and the fault patch `tap_ring_missing`, which draws the caps without their tap strips, leaves every region unringed.

| kit    | slice (um)     | end cap (um)   | column (um)     | devices per slice | deep well width (um) |
|--------|----------------|----------------|-----------------|-------------------|----------------------|
| SKY130 | 30.93 x 2.535  | 30.93 x 2.845  | 30.93 x 15.83   | 32                | 7.25                 |
| SG13G2 | 29.315 x 2.635 | 29.315 x 2.830 | 29.315 x 16.20  | 26                | 9.02                 |

On SG13G2 the DRC deck adds nBuLay under every n-well wider than about 3 um, 1.0 um inside its edge. The drawn nBuLay therefore starts 1.0 um outside the hole of the isolated p-well, so that it merges with the generated layer under both n-wells instead of leaving a notch.

## 3 Extracted column

`benches/wwl_driver.cir` is rendered per kit and point by `benches/wwl_driver_study.py`. The deck instantiates the extracted column of the last signoff run and loads each of its eight tracks as in the 16x16 array. Each even track drives 10 extracted gc4t_bitcell cells (8 of the core and 2 standing for the dummy column cells) and passes over the 8 cells of the odd half, and each odd track drives 8 cells and passes over 10. WBL, RBL and RWL are at ground. The cells have a VDD source of their own, so that the column's rail currents are read apart.

Two drivers are pulsed in turn, WWLE1 in a mirrored slice and WWLO2 in a plain one, while the other six hold. Each select rises with a 100 ps edge, which stands for a decoder gate, and falls 2 ns later. VNEG is VDD - (oxide limit - 0.1 V). The transient runs to 11 ns with a 1 ps step. Delays run from the select at VDD/2 to WWL at VDD/2 and at 90% of its swing. The undershoot is the largest excursion of the pulsed WWL below VNEG and the overshoot the largest above VDD. The held lines figure is the largest excursion of the six held WWLs from VDD. oxide_v is the largest gate-to-terminal voltage of any device in the column and the cells. The hold current is an operating point with every select at ground, per driver (the column's rail current over eight). A shunt of 1e14 ohm at every node is needed for that operating point to converge at ss and -40 °C on SG13G2, and it adds under 1 pA per driver.

On SKY130 the study runs ngspice in its default mode, not in the kit's mode (`ngbehavior=hsa`), which sign-off uses. pshift is drawn at L = 0.18 um, a bin edge of the pfet_01v8 model, where the two modes give the device different currents, and in the kit's mode it leaks more.

The figures of SKY130 are given in the table below, from the run `python3 benches/wwl_driver_study.py --kit sky130 --extracted --jobs 4 at fad2ec6`.

| corner | temp (°C) | VDD (V) | line | fall VDD/2 (ps) | fall 90% (ps) | rise VDD/2 (ps) | rise 90% (ps) | undershoot (mV) | overshoot (mV) | held lines (mV) | oxide_v (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.20 | WWLE1 | 655.5 | 740.6 | 671.0 | 707.5 | 12.3 | 34.3 | 63.2 | 1.765 |
| tt | -40 | 1.20 | WWLO2 | 681.7 | 759.5 | 703.7 | 738.0 | 12.3 | 37.3 | 63.2 | 1.765 |
| tt | 85 | 1.20 | WWLE1 | 505.1 | 584.5 | 540.7 | 580.1 | 6.7 | 35.5 | 59.5 | 1.758 |
| tt | 85 | 1.20 | WWLO2 | 533.6 | 607.0 | 556.4 | 593.8 | 6.2 | 36.6 | 59.5 | 1.758 |
| ss | -40 | 1.08 | WWLE1 | 1877.6 | 2070.5 | 1153.7 | 1199.1 | 8.7 | 15.2 | 44.4 | 1.750 |
| ss | -40 | 1.08 | WWLO2 | 1940.1 | 2111.1 | 1264.8 | 1307.7 | 8.3 | 17.0 | 44.4 | 1.750 |
| ss | 85 | 1.08 | WWLE1 | 988.2 | 1106.4 | 774.1 | 814.9 | 6.3 | 22.2 | 56.5 | 1.759 |
| ss | 85 | 1.08 | WWLO2 | 1060.0 | 1168.1 | 802.1 | 840.9 | 5.9 | 23.4 | 56.5 | 1.759 |
| ff | -40 | 1.32 | WWLE1 | 365.3 | 419.6 | 462.5 | 498.1 | 9.9 | 49.3 | 66.3 | 1.779 |
| ff | -40 | 1.32 | WWLO2 | 380.1 | 430.1 | 481.7 | 515.2 | 9.6 | 52.2 | 66.3 | 1.779 |
| ff | 85 | 1.32 | WWLE1 | 330.1 | 390.9 | 418.9 | 458.3 | 5.8 | 45.5 | 63.0 | 1.762 |
| ff | 85 | 1.32 | WWLO2 | 345.1 | 401.3 | 429.9 | 467.3 | 5.1 | 46.2 | 63.0 | 1.762 |
| sf | -40 | 1.20 | WWLE1 | 775.3 | 880.6 | 797.1 | 839.2 | 12.9 | 24.2 | 60.5 | 1.763 |
| sf | -40 | 1.20 | WWLO2 | 781.4 | 878.7 | 828.3 | 867.7 | 13.3 | 26.4 | 60.5 | 1.763 |
| sf | 85 | 1.20 | WWLE1 | 473.5 | 554.1 | 547.1 | 587.2 | 7.3 | 32.3 | 65.5 | 1.760 |
| sf | 85 | 1.20 | WWLO2 | 493.0 | 567.4 | 564.4 | 602.2 | 6.7 | 33.7 | 65.5 | 1.760 |
| fs | -40 | 1.20 | WWLE1 | 733.9 | 810.3 | 618.6 | 653.1 | 10.0 | 39.5 | 59.8 | 1.764 |
| fs | -40 | 1.20 | WWLO2 | 788.0 | 857.9 | 645.9 | 678.4 | 10.0 | 42.3 | 59.8 | 1.764 |
| fs | 85 | 1.20 | WWLE1 | 601.8 | 683.9 | 554.4 | 596.4 | 5.7 | 33.0 | 51.3 | 1.766 |
| fs | 85 | 1.20 | WWLO2 | 643.3 | 719.3 | 567.5 | 607.5 | 5.2 | 33.4 | 51.3 | 1.766 |

The currents of the same SKY130 run are given in the table below. Its hold columns were taken without the kit's ngspice mode, so they are not bounds. The write current is the VNEG current averaged over the last 0.5 ns of the WWLE1 write. At ss and -40 °C the fall of WWLE1 is not complete within the 2 ns select, so that average still holds part of the edge.

| corner | temp (°C) | VDD (V) | I(VNEG) write (nA) | hold VDD (nA) | hold VNEG (nA) | hold GND (nA) |
|---|---|---|---|---|---|---|
| tt | -40 | 1.20 | 414 | 0.0208 | 0.019 | 0.0012 |
| tt | 85 | 1.20 | 302 | 0.465 | 0.462 | 0.00229 |
| ss | -40 | 1.08 | 4.93e+04 | 0.0201 | 0.0185 | 0.00108 |
| ss | 85 | 1.08 | 828 | 0.106 | 0.104 | 0.00137 |
| ff | -40 | 1.32 | 260 | 0.0217 | 0.0196 | 0.00132 |
| ff | 85 | 1.32 | 96.4 | 2.6 | 2.59 | 0.00896 |
| sf | -40 | 1.20 | 313 | 0.0202 | 0.0183 | 0.0012 |
| sf | 85 | 1.20 | 400 | 0.143 | 0.13 | 0.0126 |
| fs | -40 | 1.20 | 491 | 0.0215 | 0.0197 | 0.0012 |
| fs | 85 | 1.20 | 330 | 2.56 | 2.56 | 0.00153 |

The figures of SG13G2 are given in the table below, from the run `python3 benches/wwl_driver_study.py --kit sg13g2 --extracted --jobs 4 at fad2ec6`.

| corner | temp (°C) | VDD (V) | line | fall VDD/2 (ps) | fall 90% (ps) | rise VDD/2 (ps) | rise 90% (ps) | undershoot (mV) | overshoot (mV) | held lines (mV) | oxide_v (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.20 | WWLE1 | 229.7 | 264.9 | 324.0 | 348.8 | 6.4 | 15.8 | 98.5 | 1.625 |
| tt | -40 | 1.20 | WWLO2 | 222.7 | 255.5 | 313.1 | 336.2 | 6.7 | 17.2 | 98.5 | 1.625 |
| tt | 85 | 1.20 | WWLE1 | 244.7 | 286.9 | 347.8 | 377.5 | 5.1 | 13.2 | 98.5 | 1.624 |
| tt | 85 | 1.20 | WWLO2 | 236.4 | 275.8 | 335.4 | 363.1 | 5.1 | 14.0 | 98.5 | 1.624 |
| ss | -40 | 1.08 | WWLE1 | 345.9 | 394.2 | 455.4 | 481.9 | 5.4 | 12.8 | 87.8 | 1.621 |
| ss | -40 | 1.08 | WWLO2 | 336.2 | 380.3 | 437.3 | 461.6 | 5.9 | 14.6 | 87.8 | 1.621 |
| ss | 85 | 1.08 | WWLE1 | 358.3 | 415.6 | 476.8 | 508.0 | 4.4 | 11.1 | 88.0 | 1.621 |
| ss | 85 | 1.08 | WWLO2 | 347.3 | 399.7 | 457.1 | 486.1 | 4.7 | 12.3 | 88.0 | 1.621 |
| ff | -40 | 1.32 | WWLE1 | 168.9 | 196.6 | 244.7 | 267.9 | 7.4 | 16.7 | 97.5 | 1.622 |
| ff | -40 | 1.32 | WWLO2 | 163.2 | 189.3 | 236.9 | 258.6 | 7.5 | 17.7 | 97.5 | 1.622 |
| ff | 85 | 1.32 | WWLE1 | 183.8 | 217.3 | 266.8 | 294.8 | 5.7 | 13.6 | 95.5 | 1.619 |
| ff | 85 | 1.32 | WWLO2 | 177.1 | 208.7 | 257.7 | 284.1 | 5.5 | 14.0 | 95.5 | 1.619 |
| sf | -40 | 1.20 | WWLE1 | 237.7 | 272.9 | 313.9 | 338.4 | 6.1 | 15.3 | 88.7 | 1.618 |
| sf | -40 | 1.20 | WWLO2 | 231.4 | 264.3 | 303.1 | 326.1 | 6.3 | 16.8 | 88.7 | 1.618 |
| sf | 85 | 1.20 | WWLE1 | 252.8 | 294.9 | 337.3 | 366.6 | 4.8 | 12.8 | 88.3 | 1.617 |
| sf | 85 | 1.20 | WWLO2 | 245.2 | 284.6 | 325.1 | 352.6 | 4.7 | 13.6 | 88.3 | 1.617 |
| fs | -40 | 1.20 | WWLE1 | 222.6 | 257.8 | 334.1 | 359.2 | 6.7 | 15.7 | 104.9 | 1.630 |
| fs | -40 | 1.20 | WWLO2 | 214.9 | 247.7 | 322.4 | 345.8 | 7.1 | 17.1 | 104.9 | 1.630 |
| fs | 85 | 1.20 | WWLE1 | 239.2 | 281.9 | 359.7 | 389.8 | 5.5 | 13.2 | 104.6 | 1.629 |
| fs | 85 | 1.20 | WWLO2 | 230.2 | 270.1 | 346.3 | 374.5 | 5.6 | 13.9 | 104.6 | 1.629 |

The currents of the same SG13G2 run are given in the table below.

| corner | temp (°C) | VDD (V) | I(VNEG) write (nA) | hold VDD (nA) | hold VNEG (nA) | hold GND (nA) |
|---|---|---|---|---|---|---|
| tt | -40 | 1.20 | 15.2 | 0.182 | 0.178 | 8.39e-05 |
| tt | 85 | 1.20 | 166 | 2.17 | 2.08 | 0.0803 |
| ss | -40 | 1.08 | 77 | 0.0579 | 0.057 | 1.98e-06 |
| ss | 85 | 1.08 | 510 | 0.368 | 0.361 | 0.00525 |
| ff | -40 | 1.32 | 8.02 | 0.574 | 0.559 | 0.00136 |
| ff | 85 | 1.32 | 136 | 9.88 | 9.32 | 0.525 |
| sf | -40 | 1.20 | 6.15 | 0.287 | 0.282 | 1.15e-05 |
| sf | 85 | 1.20 | 10.1 | 2.33 | 2.3 | 0.0222 |
| fs | -40 | 1.20 | 45.2 | 0.137 | 0.135 | 0.00033 |
| fs | 85 | 1.20 | 472 | 3.16 | 2.95 | 0.201 |

## 4 Crossings

The extracted column was run once at ss and -40 °C with 1.32 V and at ff and 85 °C with 1.08 V. The bench holds no lumped passive, and the extracted wiring has no corner of its own, so the passives were not moved. The figures are given in the table below, from the runs `python3 benches/wwl_driver_study.py --kit KIT --extracted --jobs 2 --out build/study/wwl_driver_crossings --point ss:-40:1.32 --point ff:85:1.08 at fad2ec6`. The SKY130 hold VNEG figures are not bounds, as in Section 3.

| kit    | corner | temp (°C) | VDD (V) | line  | fall 90% (ps) | rise 90% (ps) | undershoot (mV) | overshoot (mV) | held lines (mV) | oxide_v (V) | hold VNEG (nA) |
|--------|--------|-----------|---------|-------|---------------|---------------|-----------------|----------------|-----------------|-------------|----------------|
| SKY130 | ss     | -40       | 1.32    | WWLE1 | 675.1         | 774.4         | 20.3            | 52.2           | 63.9            | 1.781       | 0.0184         |
| SKY130 | ss     | -40       | 1.32    | WWLO2 | 700.0         | 809.2         | 21.5            | 56.3           | 63.9            | 1.781       | 0.0184         |
| SKY130 | ff     | 85        | 1.08    | WWLE1 | 590.5         | 503.1         | 4.0             | 26.8           | 55.6            | 1.752       | 2.59           |
| SKY130 | ff     | 85        | 1.08    | WWLO2 | 611.4         | 513.2         | 3.5             | 27.6           | 55.6            | 1.752       | 2.59           |
| SG13G2 | ss     | -40       | 1.32    | WWLE1 | 267.5         | 391.8         | 7.5             | 20.6           | 103.0           | 1.628       | 0.057          |
| SG13G2 | ss     | -40       | 1.32    | WWLO2 | 258.3         | 377.4         | 7.9             | 22.2           | 103.0           | 1.628       | 0.057          |
| SG13G2 | ff     | 85        | 1.08    | WWLE1 | 288.4         | 324.2         | 4.2             | 9.1            | 83.4            | 1.616       | 9.32           |
| SG13G2 | ff     | 85        | 1.08    | WWLO2 | 276.0         | 310.7         | 4.1             | 9.5            | 83.4            | 1.616       | 9.32           |

## 5 Checks

The WWLE1 fall at tt and 85 °C was compared with a hand estimate 2.2 R C for the edge from 10% to 90% of the swing. R is the swing over two divided by the current of nout with its gate at VDD and WWL at half swing, and C the small-signal load of one even track (10 cells on it and 8 passed over) and of the output pair at 1 MHz. The estimate is compared first with a transient of the output pair alone into the same load, its gate stepped in 10 ps, and then with the fall in the extracted column, where C also takes the extracted wiring of WWLE1 in the column. The figures are given in the table below, from the runs `python3 benches/wwl_driver_study.py --kit KIT --extracted --hand tt:85 at ae138e7`.

| kit    | I (uA) | R (ohm) | C cells and pair (fF) | C column wiring (fF) | estimate without wiring (ps) | stepped pair (ps) | stepped / estimate | estimate with wiring (ps) | column (ps) | column / estimate |
|--------|--------|---------|-----------------------|----------------------|------------------------------|-------------------|--------------------|---------------------------|-------------|-------------------|
| SKY130 | 533.2  | 1594    | 20.91                 | 4.36                 | 73.3                         | 64.8              | 0.88               | 88.6                      | 121.7       | 1.37              |
| SG13G2 | 1529.5 | 507     | 32.51                 | 5.84                 | 36.2                         | 30.3              | 0.84               | 42.8                      | 70.6        | 1.65              |

The stepped edge agrees with the estimate within 16%. In the column the edge is 37% (SKY130) and 65% (SG13G2) longer than its estimate, because gn reaches the wide output pair as a ramp and not as a step, which the estimate leaves out.

oxide_v, the undershoot and the overshoot were compared at the worst point of each kit with a second calculation. The deck was run again, writing every vector it saves to an ASCII raw file, and separate code in the study (`read_raw`, `device_terminals`, `scan_oxide` and `excursions`) read the device terminals afresh from both netlists. It scanned the largest gate-to-drain, gate-to-source and gate-to-body difference of every device over every time point, and the excursions of each pulsed WWL below VNEG and above VDD. The figures are given in the table below, from the runs `python3 benches/wwl_driver_study.py --kit KIT --extracted --oxide-check POINT at e57d6ca`, whose cells and deck are those of fad2ec6.

| kit    | point      | figure              | deck     | scanned  |
|--------|------------|---------------------|----------|----------|
| SKY130 | ff, -40 °C | oxide_v (V)         | 1.779127 | 1.779127 |
| SKY130 | ff, -40 °C | WWLE1 undershoot (mV) | 9.916  | 9.916    |
| SKY130 | ff, -40 °C | WWLE1 overshoot (mV)  | 49.263 | 49.263   |
| SKY130 | ff, -40 °C | WWLO2 undershoot (mV) | 9.611  | 9.611    |
| SKY130 | ff, -40 °C | WWLO2 overshoot (mV)  | 52.160 | 52.160   |
| SG13G2 | fs, -40 °C | oxide_v (V)         | 1.629632 | 1.629632 |
| SG13G2 | fs, -40 °C | WWLE1 undershoot (mV) | 6.699  | 6.699    |
| SG13G2 | fs, -40 °C | WWLE1 overshoot (mV)  | 15.740 | 15.740   |
| SG13G2 | fs, -40 °C | WWLO2 undershoot (mV) | 7.126  | 7.126    |
| SG13G2 | fs, -40 °C | WWLO2 overshoot (mV)  | 17.104 | 17.104   |

The tests of the scan (`tests/test_wwl_driver.py`) hold a case in `tests/cases/oxide_scan_raw.txt`, an ASCII raw file written by hand, whose largest difference is 1.85 V, reached only from the drain and only with the gate below it. A scan that missed a terminal or took the difference with one sign would print 1.80 V.

## 6 Findings

The gate oxide is within its limit at every point and crossing on both kits. Extracted, oxide_v is at most 1.781 V on SKY130 (ss at -40 °C with 1.32 V, against 1.8 V) and 1.630 V on SG13G2 (fs at -40 °C, against 1.65 V), about 20 mV under the limit. The VNEG margin stays at 0.1 V, so the write and read path study keeps its chosen path and was not run again. The largest excursions are now the held line of the same row (up to 66 mV on SKY130 and 105 mV above or below VDD on SG13G2), the selb of the pulsed driver lifted past VDD by the select edge, and the overshoot of the pulsed WWL (up to 56 mV on SKY130).

The hold current from VNEG is at most 2.59 nA per driver on SKY130 (ff and 85 °C), within the aim of 5 nA, against 55 nA for the first drawn driver. On SG13G2 it is at most 9.32 nA, which is the leakage of the wide nout. 32 drivers of a 16x16 array, each with 1.7 V across its off devices, would draw about 0.55 nW per bit on SKY130 at ff and 85 °C. That is 20 times less than the first drawn driver and still about 10 times the 53.78 pW per bit of the reference paper's cell. Both SKY130 figures were taken without the kit's ngspice mode, which sign-off uses, so they are not bounds (Section 3).

The driver is slow at the slow corners. On SKY130 at ss and -40 °C WWL reaches 90% of its fall 2.11 ns after the select, later than the 2 ns select itself, and it releases within 1.31 ns. The write then still holds WWL below 90% of its swing for about 1.2 ns, against a t_write_ns of 0.35 ns at that point in the write and read path study. The WE pulse of the block must be stated with this delay. In a run outside the repository with the sizes of fad2ec6 but nin at 1.00 um, the fall at ss and -40 °C took 1.51 ns, but gn went under VNEG at ff and -40 °C far enough for oxide_v to reach 1.804 V, so speed and oxide are traded here. SG13G2 falls within 0.42 ns and releases within 0.51 ns at every point.
