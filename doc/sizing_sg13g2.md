# Gain-Cell Sizing on SG13G2

These figures are pre-layout hand estimates made from short ngspice runs on the kit's PSP models. They are not sign-off figures. Wiring capacitance, extraction and mismatch are left out, and the retention rows are decided by the retention bench on the extracted cells.

## 1 Sizes

Every device is sg13_lv_pmos in the n-well at VDD. The chosen sizes are listed in the table below.

| device | function | W (um) | L (um) |
|---|---|---|---|
| PW | write device, WBL to BN | 0.15 | 0.20 |
| PB | buffer device, BN to SN | 0.15 | 0.20 |
| PF | feedback device, BN to ground, gate on SN | 0.15 | 0.13 |
| PR | read device, RWL to RBL, gate on SN | 0.84 | 0.50 |

The 2T reference cell uses the same PW and PR. PW and PB are drawn as one diffusion stack, so they share one size.

PW and PB are at minimum width. On SG13G2 a held '0' of the 4T cell is raised by the junction of the SN diffusion of PB, and the model grows this leakage with width alone (Section 3.2). The width also sets the charge that WWL throws onto SN when it returns to VDD, which is what lifts the written '0' above its level at the end of the pulse. A width of 0.20 um cuts the least 4T estimate from 0.98 ms to 0.64 ms and a width of 0.30 um cuts it to 0.38 ms (Section 5).

PW and PB are drawn at L 0.20 um rather than at the 0.13 um minimum. The narrow device has a reverse short-channel effect, so at ss the off current of PW, which is the leakage into a held '0' of the 2T cell, is largest near L 0.20 um. At ss, where the 4T / 2T ratio is lowest, this leakage doubles from 2.34 pA at L 0.13 um to 4.71 pA, while the 4T figures change by less than 2 %. The margin on the ratio therefore comes from a weaker reference cell and not from a longer 4T retention. The same length also gives the lowest written '0'. With run.py --kit sg13g2 at ss, 1.08 V and -40 °C and the 2 ns pulse, the written '0' of the 4T cell is 0.276 V with L 0.13 um, 0.272 V with L 0.15 um, 0.267 V with L 0.20 um, 0.268 V with L 0.25 um and 0.272 V with L 0.30 um. The lowest estimated 4T / 2T ratio at these lengths is 5.0, 7.8, 10.1, 9.4 and 8.4, in the same order.

PF is at minimum size. A long PF adds gate capacitance to SN, but at L 0.50 um it gains only 6 % on both retention figures, and the PF sweep on SKY130 lost retention with a long PF once the cell was extracted.

PR is long for capacitance and wide for read current. The gate current of a device with its gate on SN and its source and drain at ground does not change with L, while its gate capacitance grows with L (Section 3.2). At L 0.50 um the SN capacitance of the 4T cell is 1.59 fF at ff, against 0.98 fF at L 0.13 um. A width of 0.84 um gives PR 13.1 uA of read current at ss and -40 °C with the written '0' on its gate. A narrow, long PR of 0.30 um by 1.00 um gives 1.07 ms by transient against 1.33 ms, with only 2.0 uA of read current. The write and read path study keeps PR at this size, and reads it with a rail regulated against a replica of PR ("Write and Read Path on SG13G2", Section 1). The rail and the sense inverter sizes are held in `rhomemtile/sizing/read_path.py`.

## 2 Equations

A write pulls WWL to VNEG, which tracks the supply as

VNEG = VDD - (1.65 V - 0.1 V)

where 1.65 V is the gate-oxide limit of the 1.2 V devices and 0.1 V is the margin assumed for these runs. In hold WWL is at VDD, RWL and RBL are at ground and WBL is held opposite the stored bit. Every write uses the 2 ns pulse of the benches unless 10 ns is named.

The retention estimate is the time for a constant leakage to raise a held '0' to mid-supply:

t_ret = C_SN · ΔV / I_leak, with ΔV = VDD/2 - V_0

Here V_0 is the written '0' after WWL has returned to VDD, taken as the worse of the two cells. C_SN is the smaller of the SN capacitances measured at V_0 and at VDD/2, and I_leak is the larger of the leakages into SN at those two levels. The SN capacitance is made up as follows:

C_SN,4T = C_gate,PR + C_gate,PF + C_drain,PB (junction and overlap)

C_SN,2T = C_gate,PR + C_drain,PW (junction and overlap)

The estimate leaves out the '1'. On SKY130 the '1' settles above mid-supply, which makes the estimate conservative. On SG13G2 the '1' is discharged by gate tunnelling of PR and PF into RWL, RBL and ground, so the estimate is not a bound (Section 4).

## 3 Measured Constants

All runs are at 85 °C with the supply of the corner. Diffusions are modelled as contacted, extending 0.34 um past the gate (Cnt.f, Cnt.a and Cnt.c), with AD = W · 0.34 um and PD = 2 (W + 0.34 um). BN, which PW and PB share without a contact, is modelled as contacted as well, which overstates the capacitance of BN but not of SN.

The decks set gmin to 1e-15 S as on SKY130. The SG13G2 devices are PSP models loaded through OSDI, and they place no gmin across their junctions. The 4T crossing at tt and ff is the same when gain_cell_retention.cir is run with the 1 pS default.

### 3.1 Off current of PW and PB

The off current of a single device with its drain at a held '0' (0.1 V) and its gate, source and well at VDD is listed in the table below. The figure includes the drain junction leakage, which is 0.72 pA at W 0.15 um and tt.

| W (um) | L (um) | tt, 1.20 V (pA) | ff, 1.32 V (pA) |
|---|---|---|---|
| 0.15 | 0.13 | 38.52 | 657.1 |
| 0.15 | 0.15 | 46.06 | 596.0 |
| 0.15 | 0.20 | 42.02 | 421.6 |
| 0.15 | 0.30 | 26.45 | 236.5 |
| 0.15 | 0.50 | 13.92 | 120.1 |
| 0.42 | 0.13 | 240.4 | 2005 |
| 0.42 | 0.50 | 39.39 | 182.0 |
| 0.84 | 0.13 | 461.2 | 3443 |
| 0.84 | 0.50 | 72.81 | 289.1 |

Widths of 0.20 um and 0.30 um were run as well and fall between these rows. At W 0.15 um and tt the off current is largest at L 0.15 um, which is the reverse short-channel effect used in Section 1.

### 3.2 Junction leakage, gate current and capacitance

The constants used for SN are listed in the table below.

| constant | value | condition |
|---|---|---|
| junction leakage of one W 0.15 um diffusion | 0.716 pA | tt, 1.1 V reverse bias |
| junction leakage of one W 0.15 um diffusion | 0.859 pA | ff, 1.1 V reverse bias |
| junction leakage of one W 0.84 um diffusion | 4.83 pA | tt, 1.1 V reverse bias |
| GIDL and gate-edge tunnelling of W 0.15 um, gate at VDD | 0.148 pA | tt, beyond the junction leakage |
| GIDL and gate-edge tunnelling of W 0.15 um, gate at VDD | 0.714 pA | ff, beyond the junction leakage |
| gate capacitance of PR (0.84 / 0.50) | 1.421 fF | ff, gate at V_0, source and drain at ground |
| gate capacitance of PF (0.15 / 0.13) | 0.149 fF | ff, gate at V_0, BN at 0.3 V |
| SN capacitance, 4T cell | 1.586 fF | ff, SN at V_0 |
| SN capacitance, 2T cell | 1.495 fF | ff, SN at V_0 |

At W 0.42 um the junction leakage is 2.32 pA at tt, nine times the SKY130 figure. Raising the diffusion extension in pmos_sg13g2.cir from 0.34 um to 5 um changes it by less than 0.4 % in pfet_leakage.cir, so only the width of PB counts.

The models give the 1.2 V PMOS an oxide of 1.97 nm (toxo in sg13g2_moslv_parm.lib) and carry gate tunnelling. The gate current and capacitance of a device with its gate on SN, source and drain at ground and well at VDD are listed in the table below for ff.

| W (um) | L (um) | gate current at 0.3 V (pA) | gate current at 1.2 V (pA) | gate capacitance at 0.3 V (fF) |
|---|---|---|---|---|
| 0.15 | 0.13 | 0.140 | 1.132 | 0.146 |
| 0.15 | 0.50 | 0.140 | 1.132 | 0.240 |
| 0.84 | 0.13 | 0.947 | 7.640 | 0.855 |
| 0.84 | 0.50 | 0.947 | 7.640 | 1.421 |
| 0.84 | 1.00 | 0.947 | 7.640 | 2.134 |

At tt the gate current of PR (0.84 / 0.50) is 0.240 pA at 0.3 V and 2.170 pA at 1.2 V. This current flows out of SN, so it pulls a held '0' down and a held '1' down alike.

The 4T leakage into a held '0' is 0.492 pA at tt and 0.134 pA at ff. It is the junction and the gate-edge tunnelling of the SN diffusion of PB, less the tunnelling out of SN through the gates of PR and PF. At VDD/2 the net current into a held '0' of the 4T cell is -0.16 pA at tt and -2.0 pA at ff, so the '0' settles below mid-supply and does not cross it by itself.

## 4 Retention Estimates

The hand estimates at 85 °C are listed in the table below.

| corner | VDD (V) | VNEG (V) | V_0 (V) | ΔV (V) | C_SN 2T (fF) | C_SN 4T (fF) | I 2T (pA) | I 4T (pA) | t_ret 2T (ms) | t_ret 4T (ms) | 4T / 2T |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | -0.35 | 0.263 | 0.337 | 1.487 | 1.600 | 40.4 | 0.492 | 0.0124 | 1.10 | 88 |
| ss | 1.08 | -0.47 | 0.209 | 0.331 | 1.479 | 1.605 | 4.71 | 0.508 | 0.104 | 1.05 | 10 |
| ff | 1.32 | -0.23 | 0.306 | 0.354 | 1.495 | 1.586 | 404 | 0.134 | 0.0013 | 4.20 | 3206 |
| sf | 1.20 | -0.35 | 0.226 | 0.374 | 1.500 | 1.595 | 130 | 0.481 | 0.0043 | 1.24 | 288 |
| fs | 1.20 | -0.35 | 0.295 | 0.305 | 1.475 | 1.599 | 13.8 | 0.496 | 0.0327 | 0.98 | 30 |

The lowest 4T estimate is 0.98 ms at fs and the lowest ratio is 10 at ss. Every corner is above the 0.5 ms row and the ratio is above 5 everywhere, but no corner other than ff reaches the 2 ms stretch by this estimate.

A short transient of both cells, written through PW and PB with the 2 ns pulse and held with WBL opposite the bit, gives the crossing times in the table below. The last column is the transient over the hand estimate of the 4T cell.

| corner | t_ret 2T (ms) | t_ret 4T (ms) | 4T / 2T | 4T transient / estimate |
|---|---|---|---|---|
| tt | 0.0358 | 3.89 | 109 | 3.55 |
| ss | 0.295 | 8.13 | 27.6 | 7.78 |
| ff | 0.0040 | 1.31 | 330 | 0.31 |
| sf | 0.0136 | 2.44 | 179 | 1.96 |
| fs | 0.101 | 5.88 | 58.4 | 5.98 |

At tt the transient is 3.55 times the hand estimate of the 4T cell, which is wider than the 1.5 to 2.7 found on SKY130. The '0' does not rise at a constant rate, because the tunnelling out of SN grows with the level and the '0' settles below mid-supply, so the crossing waits for the '1' to come down. At ff the estimate is 3.2 times the transient. There the '0' starts close to the level at which it settles, so its leakage is small and the estimate is long, while the '1' falls through the gate tunnelling of PR and PF to meet it. The estimate at ff also swings widely with small changes of size (Section 5). The sizes were therefore judged on the lower of the two figures at every corner. The lowest is 1.31 ms at ff by transient, 2.6 times the 0.5 ms row, and the transient misses the 2 ms stretch only at ff. Running gain_cell_retention.cir with a step limit of 1 us instead of 10 us moves the 4T crossing at tt and ff by less than 0.1 %.

The written levels and the read current of PR at ss, 1.08 V and -40 °C are listed in the table below. The read current is taken with RWL at VDD, RBL at ground and the written level on the gate of PR.

| figure | 2 ns pulse | 10 ns pulse |
|---|---|---|
| written '0', 4T cell | 0.267 V | 0.209 V |
| written '0', 2T cell | 0.216 V | 0.169 V |
| written '1', 4T cell | 1.252 V | 1.251 V |
| written '1', 2T cell | 1.158 V | 1.158 V |
| PR current from the written '0' of the 4T cell | 13.1 uA | |
| PR current from the written '1' of the 2T cell | 0.12 pA | |

The 2 ns pulse ends with the 4T SN at 0.182 V against 0.123 V for 10 ns, so the write of a '0' is not complete within 2 ns at this corner. At 85 °C the read current from the written '0' ranges from 15.0 uA at ss to 34.3 uA at ff.

## 5 Alternatives

The sizes tried on the way to the choice are listed in the table below, with the worst corner of each figure in brackets. PW and PB are one size in every row, the estimates follow Section 2 and the last two columns are at ss, 1.08 V and -40 °C.

| PW, PB (um) | PF (um) | PR (um) | t_ret 4T estimate (ms) | t_ret 4T transient (ms) | 4T / 2T estimate | 4T / 2T transient | written '0' (V) | PR current (uA) |
|---|---|---|---|---|---|---|---|---|
| 0.42 / 0.13 | 0.42 / 0.13 | 0.84 / 0.13 | 0.153 (fs) | 0.417 (ff) | 16.0 (ss) | 30.2 (ss) | 0.459 | 5.77 |
| 0.15 / 0.13 | 0.15 / 0.13 | 0.84 / 0.13 | 0.610 (fs) | 0.826 (ff) | 5.3 (ss) | 14.3 (ss) | 0.312 | 24.1 |
| 0.15 / 0.13 | 0.15 / 0.13 | 0.30 / 1.00 | 0.407 (ff) | 1.072 (ff) | 5.1 (ss) | 12.8 (ss) | 0.324 | 2.04 |
| 0.15 / 0.13 | 0.15 / 0.13 | 0.84 / 0.50 | 1.002 (fs) | 1.326 (ff) | 5.0 (ss) | 13.7 (ss) | 0.276 | 12.4 |
| 0.15 / 0.13 | 0.30 / 0.50 | 0.84 / 0.50 | 1.198 (fs) | 1.242 (ff) | 6.0 (ss) | 15.2 (ss) | 0.283 | 12.0 |
| 0.20 / 0.20 | 0.15 / 0.13 | 0.84 / 0.50 | 0.642 (fs) | 1.174 (ff) | 10.1 (ss) | 24.5 (ss) | 0.286 | 11.8 |
| 0.30 / 0.20 | 0.15 / 0.13 | 0.84 / 0.50 | 0.377 (fs) | 0.995 (ff) | 11.0 (ss) | 20.1 (ss) | 0.307 | 10.5 |
| 0.15 / 0.20 | 0.15 / 0.13 | 0.84 / 0.50 | 0.984 (fs) | 1.314 (ff) | 10.1 (ss) | 27.6 (ss) | 0.267 | 13.1 |
| 0.15 / 0.20 | 0.15 / 0.50 | 0.84 / 0.50 | 1.042 (fs) | 1.392 (ff) | 10.6 (ss) | 29.5 (ss) | 0.264 | 13.3 |
| 0.15 / 0.20 | 0.15 / 0.13 | 0.60 / 0.50 | 0.676 (fs) | 1.093 (ff) | 10.3 (ss) | 26.2 (ss) | 0.286 | 8.61 |
| 0.15 / 0.20 | 0.15 / 0.13 | 0.84 / 0.75 | 1.209 (fs) | 1.621 (ff) | 9.9 (ss) | 27.3 (ss) | 0.260 | 9.71 |
| 0.15 / 0.20 | 0.15 / 0.13 | 0.42 / 1.00 | 0.671 (fs) | 1.290 (ff) | 10.0 (ss) | 22.9 (ss) | 0.283 | 3.54 |

The first row is the size first entered for SG13G2, taken from the SKY130 cell at the shorter minimum length. Its written '0' at ss and -40 °C is 0.459 V and its 4T retention is below the 0.5 ms row by either figure. The chosen row is the eighth. PR at L 0.75 um gains 23 % on both retention figures at a quarter less read current and a longer cell, and is the first step if the extracted cell falls short of the stretch row.

## 6 Reproduction

The printed figures come from

```
python -m rhomemtile.sizing sg13g2
```

which reads the constants recorded in the sizing module. The constants were produced by the decks in benches/characterise, which are run at every corner by

```
python3 benches/characterise/run.py --kit sg13g2
```

The runner copies the kit's .spiceinit beside each deck and sets PDK, so that ngspice loads the PSP models. A row of Section 5 is the same command with the sizes of the row given as wpw, lpw, wpb, lpb, wpf, lpf, wpr and lpr arguments in um. The decks are listed in the table below. Each one runs in a few seconds on one thread.

| deck | measures |
|---|---|
| pmos_sg13g2.cir | device wrapper, sg13_lv_pmos in um with contacted diffusions |
| pfet_leakage.cir | off current, GIDL and junction leakage of single devices over W and L |
| pfet_gate.cir | gate current and capacitance of single devices at hold levels of SN |
| gain_cell_write.cir | written '0' and '1' of both cells after WWL returns to VDD |
| gain_cell_hold.cir | leakage into SN and SN capacitance of both cells in hold, gate capacitance of PR and PF |
| gain_cell_retention.cir | crossing of the '0' and '1' levels of both cells in hold |
| pr_read.cir | read current of PR from the written '0' and '1' |
