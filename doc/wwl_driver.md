# Write Word-Line Driver

The write word-line driver takes a select from the row decoder in the VDD domain and drives one half-row WWL between VDD, where the row holds, and VNEG, where it writes. A select at VDD pulls WWL to VNEG. The circuit is the same on both kits, and its devices and sizes are held in `rhomemtile/sizing/wwl_driver.py`. The layout is not drawn yet, so the figures below are those of the schematic driver into extracted cells.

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

## 2 Pre-layout study

`benches/wwl_driver.cir` is rendered per kit and point by `benches/wwl_driver_study.py` (`make wwl-driver-study`). The driver drives eight extracted gc4t_bitcell cells of the last signoff run, whose WWL wiring stands for the row wire, with WBL, RBL and RWL at ground. The select rises at 1 ns with a 100 ps edge, which stands for a decoder gate, and falls 2 ns later. VNEG is VDD - (oxide limit - 0.1 V). The transient runs to 8 ns with a 1 ps step. Delays run from the select at VDD/2 to WWL at VDD/2 and at 90% of its swing. The undershoot is the largest excursion of WWL below VNEG and the overshoot the largest above VDD. The VNEG current is averaged over the last 0.5 ns of the write (select) and of the hold after release. oxide_v is the largest gate-to-terminal voltage of any device in the driver and the cells.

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

## 3 Findings

Every point switches, and WWL reaches 90% of its swing within 569 ps of the select on SKY130 and 216 ps on SG13G2, inside the 2 ns write pulse. The hold current from VNEG is at most 55 nA (SKY130, ff and 85 °C). The write current is that of the ratioed NMOS, at most 236 nA on SKY130 and 2.55 uA on SG13G2, where the NMOS threshold is lower against the same |VNEG|.

The gate oxide is not yet within its limit. oxide_v exceeds 1.8 V at nine of the ten SKY130 points, by up to 44 mV (sf, -40 °C), and 1.65 V at six of the ten SG13G2 points, by up to 12 mV (fs, 85 °C). The excess over VDD - VNEG is up to 144 mV on SKY130 and 112 mV on SG13G2, more than the VNEG margin of 0.1 V. It comes from the edges of gn and selb coupling through the gate-drain capacitance of the next stage, which carries each node past its rail for a few tens of picoseconds, and from WWL rising up to 81 mV above VDD as gn starts to rise. Either the driver is slowed or staged so that these excursions fit in the margin, or the margin is raised from what this bench measures, which moves the written '0' and the read path of the write and read path study. This is open.

The study has no hand RC estimate of the delay, no crossings and no extracted driver yet.
