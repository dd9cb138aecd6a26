# Read Word-Line Driver

The read word-line driver takes a select from the row decoder in the VDD domain and drives one RWL between ground, where the row holds, and the read word-line rail VRWL, where it reads. A select at VDD raises RWL to VRWL. VRWL is a port and a bench source, set per point by the replica rule of the write and read path study, and it lies up to 0.56 V above VDD on SKY130 and between 0.09 V below and 0.22 V above VDD on SG13G2 ("Write and Read Path on SKY130" and "on SG13G2", Section 1). The driver is drawn as one slice per row at the row pitch of the array bitcell, and the signed-off cell `rwl_driver` is four such slices between two end caps. Its devices and sizes are held in `rhomemtile/sizing/rwl_driver.py`, and the slice, the caps and the column are drawn by `rhomemtile/cells/rwl_driver.py`.

## 1 Circuit

Two inverters in the VDD domain make selb and the delayed select seld from the select. A cross-coupled level shifter on VRWL (p1, p2) turns the select into the complementary nodes a and b. Its pull-downs reach a and b through NMOS cascodes with their gates on VDD. a is pulled down by n1 on the select and by n1b on seld, and b by n2 on selb. A taper of two inverters on VRWL (p3 and n3, then p4 and n4) follows a, and the output inverter (pout, nout) drives RWL. In hold the select is low, a is at VRWL, d is at VRWL and nout holds RWL at ground.

The devices are given in the table below. Every PMOS but those of the two input inverters sits in the one n-well on VRWL, and every NMOS sits in the substrate at ground. W is the total over the drawn fingers.

| device | type | drain | gate | source | body | SKY130 W x L (um), fingers | SG13G2 W x L (um), fingers |
|--------|------|-------|------|--------|------|----------------------------|----------------------------|
| pin    | PMOS | selb  | sel  | VDD    | VDD  | 0.84 x 0.15, 1             | 0.60 x 0.13, 1             |
| nin    | NMOS | selb  | sel  | GND    | GND  | 0.42 x 0.50, 1             | 0.30 x 0.50, 1             |
| pdl    | PMOS | seld  | selb | VDD    | VDD  | 0.84 x 0.15, 1             | 0.60 x 0.13, 1             |
| ndl    | NMOS | seld  | selb | GND    | GND  | 0.42 x 0.50, 1             | 0.30 x 0.50, 1             |
| ca     | NMOS | a     | VDD  | ma     | GND  | 1.30 x 0.15, 1             | 1.00 x 0.13, 1             |
| n1     | NMOS | ma    | sel  | GND    | GND  | 1.30 x 0.15, 1             | 1.00 x 0.13, 1             |
| cab    | NMOS | a     | VDD  | mab    | GND  | 1.30 x 0.15, 1             | 1.00 x 0.13, 1             |
| n1b    | NMOS | mab   | seld | GND    | GND  | 1.30 x 0.15, 1             | 1.00 x 0.13, 1             |
| cb     | NMOS | b     | VDD  | mb     | GND  | 1.30 x 0.15, 1             | 1.00 x 0.13, 1             |
| n2     | NMOS | mb    | selb | GND    | GND  | 1.30 x 0.15, 1             | 1.00 x 0.13, 1             |
| p1     | PMOS | a     | b    | VRWL   | VRWL | 0.42 x 0.50, 1             | 0.30 x 0.50, 1             |
| p2     | PMOS | b     | a    | VRWL   | VRWL | 0.42 x 0.50, 1             | 0.30 x 0.50, 1             |
| p3     | PMOS | c     | a    | VRWL   | VRWL | 1.00 x 0.15, 1             | 1.00 x 0.13, 1             |
| n3     | NMOS | c     | a    | GND    | GND  | 0.42 x 0.15, 1             | 0.30 x 0.13, 1             |
| p4     | PMOS | d     | c    | VRWL   | VRWL | 2.00 x 0.15, 2             | 2.00 x 0.13, 2             |
| n4     | NMOS | d     | c    | GND    | GND  | 2.60 x 0.15, 2             | 2.00 x 0.13, 2             |
| pout   | PMOS | RWL   | d    | VRWL   | VRWL | 23.40 x 0.18, 18           | 12.00 x 0.13, 12           |
| nout   | NMOS | RWL   | d    | GND    | GND  | 2.60 x 0.15, 2             | 2.00 x 0.13, 2             |

On SKY130 the chosen rail reaches 1.682 V at sf and -40 °C, so a node of the VRWL domain that passes its rail by more than 0.118 V there takes some gate oxide past the 1.8 V limit. The circuit was chosen on schematic runs of one driver into a row of 18 extracted cells, made outside the repository with a scratch deck written from the sizing table before the slice was drawn, and each choice below removes an excursion that those runs showed at sf and ss at -40 °C.
- The cascodes keep the selb and seld edges off the level shifter. The select's edge couples through the input inverters, and with the pull-downs on a and b directly selb went 0.17 V under ground while b held VRWL, which put 1.85 V across n2.
- Each side of the level shifter stays pulled down until the other side has flipped. Otherwise the flipping node drags the released one under ground through the channel of the PMOS that it gates, by up to 0.36 V in the first runs. On the rising select nin is long, so selb falls after a has fallen. On the falling select n1b, gated by seld, holds a until b has fallen.
- p1 and p2 are long so that the cascoded pull-downs win at every corner, the slow NMOS at -40 °C included.
- The taper steps up by about three and then six in gate width. The wrong-way glitch of an inverter output, as its input edge couples through the gate-drain capacitance, stayed under 60 mV at c and d in those runs.
- pout is sized for a drop of about 10 mV with the whole row reading '0' at the slow read point. It is drawn at L = 0.18 um on SKY130 to cut its leakage in hold at ff and 85 °C.

The same circuit is drawn on SG13G2, where the rail stays below 1.31 V and the oxide limit is 1.65 V. There pout is half as wide, because the read current of the longer PR is smaller.

## 2 Slice and column

The slice is one row pitch high, 32.000 x 2.535 um on SKY130 and 33.035 x 2.635 um on SG13G2, and its wells, taps and rails run from edge to edge in y. From left to right it holds four regions, each between two tap strips:
- an n-well on VDD with pin and pdl,
- the substrate with every NMOS but nout, between p-tap strips on GND,
- the n-well on VRWL with p1 to p4 and pout,
- a substrate region with nout beside the core.

The VRWL well keeps the kit's space for n-wells on different nets (1.27 um on SKY130, 1.80 um on SG13G2) from the VDD well and from the core's n-well, which reaches 0.045 um (SKY130) and 0.135 um (SG13G2) past the core's edge. The left edge keeps half that space to the VDD well, as the right edge of `wwl_driver` does. Sources run down to a rail on the bottom edge, which the mirrored slice below shares, and gate contacts sit over a source or drain column.

The signals run on horizontal tracks, given in the table below with their centres from the bottom edge. Four metal 2 slots hold two nets each, whose spans never overlap, and the lowest slot also takes the select on metal 3. A gate contact that stands over a column with a landing of its own always reaches a higher slot.

| net | layer | SKY130 (um) | SG13G2 (um) | from | to |
|-----|-------|-------------|-------------|------|----|
| SEL   | met3 | 0.415 | 0.455 | left edge (port) | gates of pin, nin and n1 |
| a     | met2 | 0.415 | 0.455 | cascodes of a | gates of n3, p2, p3 and drain of p1 |
| seld  | met2 | 0.835 | 0.865 | pdl, ndl | gate of n1b |
| b     | met2 | 0.835 | 0.865 | cascode of b | gate of p1 and drain of p2 |
| selb  | met2 | 1.255 | 1.275 | pin, nin | gates of pdl, ndl and n2 |
| c     | met2 | 1.255 | 1.275 | n3, p3 | gates of n4 and p4 |
| VDD   | met2 | 1.675 | 1.685 | tap strip of the VDD well | gates of the cascodes |
| d     | met2 | 1.675 | 1.685 | n4, p4 | gates of pout and nout |
| RWL   | met1 | 0.940 | 0.920 | drains of pout and nout | right edge (port), the bitcell's RWL line |
| WWLE  | met3 | 1.330 | 1.480 | left edge | right edge, the bitcell's even WWL track |
| WWLO  | met3 | 1.960 | 1.890 | left edge | right edge, the bitcell's odd WWL track |

The slice sits between the `wwl_driver` column and the core, so the two write word lines of each row pass through it on metal 3 and connect to no device. The end cap below the first slice closes every tap ring with a strip across its region and closes both n-wells. It also ties the two ground regions together on metal 2, because otherwise only the substrate would join the ground of nout to the rest. The cap above the last slice is its mirror image. The caps are 1.715 um high on SKY130 and 2.045 um on SG13G2, and the signed-off column is 32.000 x 13.570 um and 33.035 x 14.630 um. The ports of the column are given in the table below.

| port | layer | function |
|------|-------|----------|
| SEL0 to SEL3   | metal 3 | select of each row, VDD domain, asserted high |
| RWL0 to RWL3   | metal 1 | read word lines |
| WWLE0 to WWLE3 | metal 3 | even half-row write word lines, passing through |
| WWLO0 to WWLO3 | metal 3 | odd half-row write word lines, passing through |
| VDD            | metal 1 | supply of the input inverters and the cascode gates |
| VRWL           | metal 1 | read word-line rail |
| GND            | metal 1 | ground |

The row decoder must bring the read select to the left edge of this column across the `wwl_driver` column, whose metal 3 selects occupy the same low track. That crossing is left to the row decoder.
