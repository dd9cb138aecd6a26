# Write Word-Line Driver

The write word-line driver takes a select from the row decoder in the VDD domain and drives one half-row WWL between VDD, where the row holds, and VNEG, where it writes. A select at VDD pulls WWL to VNEG. The circuit is the same on both kits. Its devices and sizes are held in `rhomemtile/sizing/wwl_driver.py`, and its layout is drawn by `rhomemtile/cells/wwl_driver.py`.

## 1 Circuit

An inverter in the VDD domain makes selb, the complement of the select. The output inverter between VDD and VNEG is driven by gn, which must go down to VNEG to turn the output NMOS off and which gives the output PMOS the whole of VDD - VNEG as drive. gn comes from a ratioed inverter between VDD and VNEG driven by selb. In hold its NMOS holds gn at VNEG and its PMOS is off, so no path conducts. In a write its PMOS pulls gn up against its NMOS, which has only |VNEG| on its gate and is long and narrow so that it loses. That NMOS conducts until the write ends.

The devices are given in the table below. The NMOS with a source at VNEG sit in the isolated p-well at VNEG, and the NMOS of the select inverter sits in the substrate at ground.

| device | type | drain | gate | source | body | W x L, SKY130 (um) | W x L, SG13G2 (um) |
|--------|------|-------|------|--------|------|--------------------|--------------------|
| pin    | PMOS | selb  | sel  | VDD    | VDD  | 1.00 x 0.15        | 0.80 x 0.13        |
| nin    | NMOS | selb  | sel  | GND    | GND  | 0.50 x 0.15        | 0.40 x 0.13        |
| pshift | PMOS | gn    | selb | VDD    | VDD  | 2.00 x 0.15        | 1.60 x 0.13        |
| nshift | NMOS | gn    | selb | VNEG   | VNEG | 0.42 x 0.50        | 0.30 x 0.50        |
| pout   | PMOS | WWL   | gn   | VDD    | VDD  | 2.00 x 0.15        | 1.60 x 0.13        |
| nout   | NMOS | WWL   | gn   | VNEG   | VNEG | 1.00 x 0.15        | 0.80 x 0.13        |

A level shifter with a cross-coupled NMOS pair on VNEG was tried first. Its PMOS pull-ups have only VDD of drive, while the latch NMOS that they must overcome has VDD - VNEG on its gate. With a long latch pair, the gate of the latch NMOS floated up with its channel, and at sf and -40 °C on SKY130 WWL never fell. Isolating the latch with PMOS pass devices left the release stuck at ss and -40 °C on SKY130.

## 2 Layout

The devices stand on one row in three rings, from left to right: the select NMOS in a p-tap ring on GND in the substrate, the three PMOS in an n-tap ring on VDD over one n-well, and the two NMOS on VNEG in an isolated p-well. The isolated p-well is a p-tap ring on VNEG inside an n-well ring with an n-tap ring on VDD, over a deep n-well on SKY130 and over nBuLay on SG13G2, drawn by `isolated_pwell` in `rhomemtile/primitives/wells.py`. The deep well keeps the n-well spacing to the PMOS well (4.5 um on SKY130, 2.2 um on SG13G2). Sources run down on metal 1 to the rail of their ring. Drains and gates run up on metal 1 to four metal 2 tracks (sel, selb, gn, WWL), and each gate reaches its contact over its own source. A metal 2 strap ties the two VDD rings. The ports are given in the table below.

| port | layer   | function                                       |
|------|---------|------------------------------------------------|
| sel  | metal 2 | select from the row decoder, VDD domain        |
| WWL  | metal 2 | write word line of the half row                |
| VDD  | metal 1 | supply, and the n rings and n-wells            |
| VNEG | metal 1 | negative rail, and the isolated p-well         |
| GND  | metal 1 | ground, and the substrate ring                 |

The size and the sign-off of the cell are given in the table below, from `make signoff` on the tree committed as 07ac9aa. drc, lvs and pex pass on both kits, and the extracted NMOS on VNEG have their body on VNEG. The own tap-ring check (`make check-taps`) finds all six device regions ringed on both kits, and the fault entry `tap_ring_missing`, which draws the cell without its rings, is caught on both.

| kit    | size (um)      | area (um^2) | drc  | lvs                        | pex wiring (fF) |
|--------|----------------|-------------|------|----------------------------|-----------------|
| SKY130 | 25.23 x 10.28  | 259.4       | pass | 6 devices and 5 ports match | 40.04          |
| SG13G2 | 22.13 x 8.965  | 198.4       | pass | 6 devices and 5 ports match | 16.69          |

The layout is loose. The rings stand apart, and the metal 2 tracks run the whole row, so the gn track alone spans the PMOS well and the isolated p-well.

## 3 Extracted driver

`benches/wwl_driver.cir` is rendered per kit and point by `benches/wwl_driver_study.py` (`make wwl-driver-study` for the schematic driver, `--extracted` for the driver of the last signoff run). The driver drives eight extracted gc4t_bitcell cells of the last signoff run, whose WWL wiring stands for the row wire, with WBL, RBL and RWL at ground. The select rises at 1 ns with a 100 ps edge, which stands for a decoder gate, and falls 2 ns later. VNEG is VDD - (oxide limit - 0.1 V). The transient runs to 8 ns with a 1 ps step. Delays run from the select at VDD/2 to WWL at VDD/2 and at 90% of its swing. The undershoot is the largest excursion of WWL below VNEG and the overshoot the largest above VDD. The VNEG current is averaged over the last 0.5 ns of the write and over the last 0.5 ns of the hold after release. oxide_v is the largest gate-to-terminal voltage of any device in the driver and the cells.

The figures of the extracted SKY130 driver are given in the table below, from the run `python3 benches/wwl_driver_study.py --kit sky130 --extracted --jobs 4 at d616c6d`.

| corner | temp (°C) | VDD (V) | fall VDD/2 (ps) | fall 90% (ps) | rise VDD/2 (ps) | rise 90% (ps) | undershoot (mV) | overshoot (mV) | I(VNEG) write (nA) | I(VNEG) hold (nA) | oxide_v (V) |
|--------|-----------|---------|-----------------|---------------|-----------------|---------------|-----------------|----------------|--------------------|-------------------|-------------|
| tt     | -40       | 1.20    | 471.2           | 558.5         | 645.3           | 706.8         | 30.5            | 74.0           | 245                | 0.005             | 1.818       |
| tt     | 85        | 1.20    | 389.8           | 464.6         | 539.5           | 605.6         | 19.2            | 68.5           | 209                | 7.90              | 1.806       |
| ss     | -40       | 1.08    | 1142.8          | 1368.2        | 1247.6          | 1319.0        | 26.5            | 42.8           | 1590               | 0.006             | 1.811       |
| ss     | 85        | 1.08    | 698.4           | 813.0         | 739.5           | 807.0         | 19.1            | 47.7           | 225                | 1.04              | 1.815       |
| ff     | -40       | 1.32    | 279.9           | 332.6         | 453.9           | 513.7         | 25.5            | 92.3           | 182                | 0.046             | 1.837       |
| ff     | 85        | 1.32    | 264.5           | 320.8         | 429.1           | 494.5         | 17.1            | 81.3           | 160                | 55.3              | 1.812       |
| sf     | -40       | 1.20    | 493.5           | 606.2         | 826.0           | 899.3         | 25.2            | 64.5           | 241                | 0.004             | 1.845       |
| sf     | 85        | 1.20    | 365.4           | 441.7         | 580.0           | 649.9         | 19.5            | 65.7           | 87.4               | 2.11              | 1.829       |
| fs     | -40       | 1.20    | 521.6           | 597.6         | 553.4           | 609.0         | 32.1            | 77.0           | 273                | 0.014             | 1.826       |
| fs     | 85        | 1.20    | 448.2           | 526.1         | 517.8           | 582.0         | 17.9            | 65.7           | 219                | 24.5              | 1.817       |

At ss and -40 °C the fall completes 1.37 ns after the select, so the average over the last 0.5 ns of the write still holds part of the edge, which is why its write current reads 1.59 uA.

The figures of the extracted SG13G2 driver are given in the table below, from the run `python3 benches/wwl_driver_study.py --kit sg13g2 --extracted --jobs 8 at d616c6d`.

| corner | temp (°C) | VDD (V) | fall VDD/2 (ps) | fall 90% (ps) | rise VDD/2 (ps) | rise 90% (ps) | undershoot (mV) | overshoot (mV) | I(VNEG) write (nA) | I(VNEG) hold (nA) | oxide_v (V) |
|--------|-----------|---------|-----------------|---------------|-----------------|---------------|-----------------|----------------|--------------------|-------------------|-------------|
| tt     | -40       | 1.20    | 175.0           | 211.7         | 229.1           | 263.9         | 27.0            | 60.4           | 525                | 0.296             | 1.674       |
| tt     | 85        | 1.20    | 183.4           | 228.1         | 272.7           | 317.3         | 22.0            | 53.6           | 1550               | 2.22              | 1.678       |
| ss     | -40       | 1.08    | 268.4           | 317.2         | 296.9           | 332.4         | 25.3            | 47.9           | 1360               | 0.084             | 1.650       |
| ss     | 85        | 1.08    | 272.9           | 332.5         | 344.5           | 390.1         | 20.7            | 44.1           | 2530               | 0.373             | 1.666       |
| ff     | -40       | 1.32    | 127.4           | 157.5         | 182.9           | 215.5         | 28.7            | 66.3           | 118                | 1.01              | 1.676       |
| ff     | 85        | 1.32    | 136.6           | 173.2         | 222.2           | 264.3         | 23.6            | 57.2           | 833                | 11.5              | 1.672       |
| sf     | -40       | 1.20    | 181.2           | 219.4         | 227.5           | 260.7         | 25.2            | 58.9           | 216                | 0.213             | 1.664       |
| sf     | 85        | 1.20    | 189.8           | 235.9         | 267.9           | 310.3         | 20.7            | 52.2           | 997                | 3.58              | 1.667       |
| fs     | -40       | 1.20    | 170.1           | 206.0         | 232.3           | 268.4         | 28.6            | 60.0           | 1030               | 0.494             | 1.684       |
| fs     | 85        | 1.20    | 179.7           | 224.2         | 279.1           | 325.5         | 23.4            | 53.1           | 2240               | 2.38              | 1.690       |

## 4 Hand check

The WWL fall at tt and 85 °C was compared with a hand estimate 2.2 R C for the edge from 10% to 90% of the swing. R is the swing over two divided by the current of the output NMOS with its gate at VDD and WWL at half swing, and C the small-signal load of the eight cells and the output pair at 1 MHz, plus the extracted WWL wiring of the driver where the extracted driver is used. The figures are given in the table below. The schematic runs are `python3 benches/wwl_driver_study.py --kit KIT --hand tt:85 at 82a432d` and the extracted runs the same with `--extracted`.

| kit    | driver    | I (uA) | R (ohm) | C (fF) | estimate (ps) | simulated (ps) | simulated / estimate |
|--------|-----------|--------|---------|--------|---------------|----------------|----------------------|
| SKY130 | schematic | 346.2  | 2455    | 10.62  | 57.4          | 62.6           | 1.09                 |
| SKY130 | extracted | 346.2  | 2455    | 14.30  | 77.3          | 112.1          | 1.45                 |
| SG13G2 | schematic | 471.6  | 1643    | 14.86  | 53.7          | 50.9           | 0.95                 |
| SG13G2 | extracted | 471.6  | 1643    | 18.28  | 66.1          | 68.1           | 1.03                 |

The schematic edges agree within 9%. The extracted SKY130 edge is 45% longer than its estimate, because the gate of the output pair rises through the long gn track and no longer steps, which the estimate leaves out.

The hold current of the extracted driver at tt and 85 °C was compared with an operating point of the same deck with the select at ground. It gives 7.896 nA against 7.896 nA from the transient on SKY130 and 2.220 nA against 2.220 nA on SG13G2, from the runs `python3 benches/wwl_driver_study.py --kit KIT --extracted --hold tt:85 at 7ee681b`. The undershoot, the overshoot and oxide_v have no second calculation yet.

## 5 Crossings

The extracted driver was run once at ss and -40 °C with 1.32 V and at ff and 85 °C with 1.08 V. The bench holds no lumped passive, and the extracted wiring has no corner of its own, so the passives were not moved. The figures are given in the table below, from the runs `python3 benches/wwl_driver_study.py --kit KIT --extracted --jobs 2 --out build/study/wwl_driver_crossings --point ss:-40:1.32 --point ff:85:1.08 at 82a432d`.

| kit    | corner | temp (°C) | VDD (V) | fall 90% (ps) | rise 90% (ps) | undershoot (mV) | overshoot (mV) | I(VNEG) write (nA) | I(VNEG) hold (nA) | oxide_v (V) |
|--------|--------|-----------|---------|---------------|---------------|-----------------|----------------|--------------------|-------------------|-------------|
| SKY130 | ss     | -40       | 1.32    | 533.5         | 752.2         | 50.9            | 96.0           | 251                | 0.004             | 1.856       |
| SKY130 | ff     | 85        | 1.08    | 470.9         | 542.7         | 12.9            | 53.3           | 831                | 55.3              | 1.796       |
| SG13G2 | ss     | -40       | 1.32    | 218.0         | 304.5         | 28.6            | 77.7           | 0.582              | 0.084             | 1.695       |
| SG13G2 | ff     | 85        | 1.08    | 222.8         | 275.1         | 20.8            | 38.4           | 7580               | 11.5              | 1.658       |

Both switch. oxide_v is above the limit at three of the four, as at the ten points. At ff and 85 °C with 1.08 V the ratioed NMOS draws 7.58 uA from VNEG during a write on SG13G2, because the supply is low and |VNEG| is at its largest there.

## 6 Pre-layout study

The schematic driver was run into the same load, with the bench of Section 3, before the layout was drawn.

The SKY130 figures are given in the table below, from the run `python3 benches/wwl_driver_study.py --kit sky130 --jobs 8 at 7613d34-dirty`. The working tree differed from 7613d34 only by new layer and rule entries in the kit modules, which the bench does not read.

| corner | temp (°C) | VDD (V) | fall VDD/2 (ps) | fall 90% (ps) | rise VDD/2 (ps) | rise 90% (ps) | undershoot (mV) | overshoot (mV) | I(VNEG) write (nA) | I(VNEG) hold (nA) | oxide_v (V) |
|--------|-----------|---------|-----------------|---------------|-----------------|---------------|-----------------|----------------|--------------------|-------------------|-------------|
| tt     | -40       | 1.20    | 217.6           | 258.9         | 289.2           | 326.8         | 29.2            | 69.0           | 175                | 0.005             | 1.821       |
| tt     | 85        | 1.20    | 188.2           | 232.6         | 256.1           | 294.6         | 19.2            | 67.7           | 150                | 7.89              | 1.810       |
| ss     | -40       | 1.08    | 482.6           | 568.5         | 503.6           | 542.7         | 25.0            | 43.2           | 236                | 0.004             | 1.788       |
| ss     | 85        | 1.08    | 312.4           | 370.3         | 335.4           | 374.2         | 19.3            | 51.7           | 7.66               | 1.04              | 1.804       |
| ff     | -40       | 1.32    | 139.2           | 169.6         | 216.6           | 253.9         | 25.7            | 80.8           | 156                | 0.046             | 1.834       |
| ff     | 85        | 1.32    | 135.5           | 170.9         | 209.8           | 248.2         | 17.3            | 76.0           | 130                | 55.3              | 1.810       |
| sf     | -40       | 1.20    | 227.0           | 275.7         | 355.6           | 399.7         | 25.4            | 59.5           | 160                | 0.004             | 1.844       |
| sf     | 85        | 1.20    | 176.5           | 219.1         | 273.5           | 315.1         | 19.9            | 63.1           | 33.1               | 2.11              | 1.831       |
| fs     | -40       | 1.20    | 237.8           | 278.6         | 254.4           | 287.9         | 29.8            | 73.8           | 190                | 0.014             | 1.814       |
| fs     | 85        | 1.20    | 213.7           | 261.1         | 246.3           | 282.7         | 17.7            | 68.0           | 138                | 24.5              | 1.800       |

The SG13G2 figures are given in the table below, from the run `python3 benches/wwl_driver_study.py --kit sg13g2 --jobs 8 at 7613d34-dirty`, with the same difference of the working tree.

| corner | temp (°C) | VDD (V) | fall VDD/2 (ps) | fall 90% (ps) | rise VDD/2 (ps) | rise 90% (ps) | undershoot (mV) | overshoot (mV) | I(VNEG) write (nA) | I(VNEG) hold (nA) | oxide_v (V) |
|--------|-----------|---------|-----------------|---------------|-----------------|---------------|-----------------|----------------|--------------------|-------------------|-------------|
| tt     | -40       | 1.20    | 116.9           | 144.9         | 150.9           | 176.3         | 21.3            | 50.9           | 525                | 0.303             | 1.653       |
| tt     | 85        | 1.20    | 121.4           | 155.8         | 176.6           | 208.5         | 17.2            | 44.2           | 1550               | 2.25              | 1.653       |
| ss     | -40       | 1.08    | 168.8           | 204.3         | 190.1           | 215.9         | 20.2            | 42.2           | 1360               | 0.087             | 1.643       |
| ss     | 85        | 1.08    | 171.4           | 215.9         | 218.5           | 251.0         | 16.5            | 38.0           | 2550               | 0.385             | 1.654       |
| ff     | -40       | 1.32    | 89.1            | 112.6         | 122.4           | 146.0         | 21.9            | 53.7           | 118                | 1.03              | 1.645       |
| ff     | 85        | 1.32    | 94.1            | 122.9         | 145.6           | 175.3         | 17.7            | 45.3           | 834                | 11.6              | 1.643       |
| sf     | -40       | 1.20    | 121.0           | 150.5         | 149.0           | 172.8         | 19.7            | 51.1           | 216                | 0.224             | 1.646       |
| sf     | 85        | 1.20    | 125.7           | 161.7         | 172.6           | 202.6         | 16.0            | 44.5           | 1000               | 3.62              | 1.645       |
| fs     | -40       | 1.20    | 113.5           | 140.6         | 153.6           | 180.2         | 22.7            | 49.6           | 1030               | 0.499             | 1.659       |
| fs     | 85        | 1.20    | 118.6           | 152.5         | 181.3           | 214.8         | 18.5            | 42.9           | 2250               | 2.40              | 1.662       |

## 7 Findings

Every point and crossing switches. The extracted driver takes WWL to 90% of its swing within 1.37 ns of the select on SKY130 (ss, -40 °C) and 0.33 ns on SG13G2, and it releases within 1.32 ns and 0.39 ns. Rise and fall delays are close, so the 2 ns select pulse reaches the cells about as wide as it leaves the decoder. The hold current from VNEG is at most 55 nA (SKY130, ff and 85 °C). The write current is that of the ratioed NMOS, up to 1.59 uA on SKY130 and 7.58 uA on SG13G2, and it flows only while a row is written.

The gate oxide is not within its limit. Extracted, oxide_v exceeds 1.8 V at all ten SKY130 points, by up to 45 mV (sf, -40 °C), and 1.65 V at nine of the ten SG13G2 points, by up to 40 mV (fs, 85 °C). The excess over VDD - VNEG is up to 145 mV on SKY130 and 140 mV on SG13G2, more than the VNEG margin of 0.1 V. It comes from the edges of gn and selb coupling through the gate-drain capacitance of the next stage, which carries each node past its rail for a few tens of picoseconds, and from WWL rising up to 92 mV above VDD as gn starts to rise. Either the driver is slowed or staged so that these excursions fit in the margin, or the margin is raised from what this bench measures, which moves the written '0' and the read path of the write and read path study. oxide_stress_write stays on the pending list for this reason, and the figures above are its measurement.

The extracted SKY130 driver is about twice as slow as its schematic, because the loose layout carries 40 fF of wiring. A denser layout, with the rings abutted and shorter tracks, is the next step.
