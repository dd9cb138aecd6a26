# Gain-Cell Sizing on SKY130

These figures are pre-layout hand estimates made from short ngspice runs on the kit's models. They are not sign-off figures. Wiring capacitance, extraction and mismatch are left out, and the retention rows are decided by the retention bench on the extracted cells.

## 1 Sizes

Every device is sky130_fd_pr__pfet_01v8 in the n-well at VDD. The chosen sizes are listed in the table below.

| device | function | W (um) | L (um) |
|---|---|---|---|
| PW | write device, WBL to BN | 0.42 | 0.15 |
| PB | buffer device, BN to SN | 0.42 | 0.15 |
| PF | feedback device, BN to ground, gate on SN | 0.42 | 0.15 |
| PR | read device, RWL to RBL, gate on SN | 0.84 | 0.15 |

The 2T reference cell uses the same PW and PR. PW and PB are drawn as one diffusion stack, so they share one size.

PW is at minimum size for write speed and because its off current sets the 2T retention, which must stay at least 5 times below the 4T figure. PB is at minimum length because its channel is not the leakage path of a held '0' (Section 4) and a longer PB raises the written '0'. With gain_cell_write.cir run at ss, 1.08 V and -40 °C, the written '0' of the 4T cell is 0.333 V with L 0.15 um, 0.368 V with L 0.20 um and 0.425 V with L 0.30 um, and every extra 10 mV costs PR gate drive where the read path is weakest. PF is at minimum size because a long PF only slows the discharge of BN. PR is drawn at twice the minimum width. This doubles its read current and adds about 0.28 fF of gate capacitance to SN at the '0' hold bias. The write and read path study keeps PR at this size, and reads it with a rail regulated against a replica of PR ("Write and Read Path on SKY130", Section 1). The rail and the sense inverter sizes are held in `rhomemtile/sizing/read_path.py`.

## 2 Equations

A write pulls WWL to VNEG, which tracks the supply as

VNEG = VDD - (1.8 V - 0.1 V)

where 0.1 V is the margin assumed for these runs. In hold WWL is at VDD, RWL and RBL are at ground and WBL is held opposite the stored bit.

The retention estimate is the time for a constant leakage to raise a held '0' to mid-supply:

t_ret = C_SN · ΔV / I_leak, with ΔV = VDD/2 - V_0

Here V_0 is the written '0' after WWL has returned to VDD, taken as the worse of the two cells. C_SN is the smaller of the SN capacitances measured at V_0 and at VDD/2, and I_leak is the larger of the leakages into SN at those two levels. The '1' is not modelled, because it settles above mid-supply in both cells, so the estimate is conservative. The SN capacitance is made up as follows:

C_SN,4T = C_gate,PR + C_gate,PF + C_drain,PB (junction and overlap)

C_SN,2T = C_gate,PR + C_drain,PW (junction and overlap)

## 3 Measured Constants

All runs are at 85 °C with the supply of the corner. Diffusions are modelled as contacted, extending 0.285 um past the gate (licon.11, licon.1 and licon.5c), with AD = W · 0.285 um and PD = 2 (W + 0.285 um).

The decks set gmin to 1e-15 S. ngspice places gmin across every junction diode, and the 1 pS default adds about 1.1 pA per junction at hold biases, which is four times the real junction leakage of SN.

### 3.1 Off current of PW and PB

The off current of a single device with its drain at a held '0' (0.1 V) and its gate, source and well at VDD is listed in the table below. The figure includes 0.27 pA of drain junction leakage.

| W (um) | L (um) | tt, 1.20 V (pA) | ff, 1.32 V (pA) |
|---|---|---|---|
| 0.42 | 0.15 | 275.3 | 1826 |
| 0.42 | 0.20 | 30.89 | 129.9 |
| 0.42 | 0.30 | 2.034 | 5.225 |
| 0.42 | 0.50 | 0.305 | 0.325 |
| 1.00 | 0.15 | 1908 | 12670 |
| 1.00 | 0.30 | 0.541 | 0.651 |

Widths of 0.55 um and 0.70 um were run as well and fall between these rows at L 0.15 um. At L 0.20 um the wider devices leak less than W 0.42 um, because the model raises the threshold of narrow devices.

### 3.2 Junction leakage and capacitance

The constants used for SN are listed in the table below.

| constant | value | condition |
|---|---|---|
| junction leakage of one W 0.42 um diffusion | 0.269 pA | 1.1 V reverse bias, same at tt and ff |
| GIDL of W 0.42 um, L 0.15 um, gate at VDD | below 0.01 pA | ff |
| gate capacitance of PR (0.84 / 0.15) | 0.489 fF | ff, gate at 0.1 V, source and drain at ground |
| gate capacitance of PF (0.42 / 0.15) | 0.224 fF | ff, gate at 0.1 V, BN at 0.3 V |
| SN capacitance, 4T cell | 0.885 fF | ff, SN at V_0 |
| SN capacitance, 2T cell | 0.700 fF | ff, SN at V_0 |

The 4T leakage into a held '0' is 0.270 pA at ff, which is the drain junction of PB alone. PF holds BN at 0.37 V, so PB has a gate-source voltage of about +0.95 V and its channel leakage is negligible.

## 4 Retention Estimates

The hand estimates at 85 °C are listed in the table below.

| corner | VDD (V) | VNEG (V) | V_0 (V) | ΔV (V) | C_SN 2T (fF) | C_SN 4T (fF) | I 2T (pA) | I 4T (pA) | t_ret 2T (ms) | t_ret 4T (ms) | 4T / 2T |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | -0.50 | 0.127 | 0.473 | 0.699 | 0.891 | 269 | 0.269 | 0.0012 | 1.57 | 1270 |
| ss | 1.08 | -0.62 | 0.104 | 0.436 | 0.702 | 0.899 | 34.3 | 0.269 | 0.0089 | 1.46 | 164 |
| ff | 1.32 | -0.38 | 0.151 | 0.509 | 0.700 | 0.885 | 1737 | 0.270 | 0.0002 | 1.67 | 8130 |
| sf | 1.20 | -0.50 | 0.257 | 0.343 | 0.735 | 0.948 | 10.0 | 0.269 | 0.0252 | 1.21 | 48 |
| fs | 1.20 | -0.50 | 0.111 | 0.489 | 0.675 | 0.850 | 3283 | 0.271 | 0.0001 | 1.53 | 15200 |

The lowest 4T estimate is 1.21 ms at sf, where the written '0' is highest. Every corner is above the 0.5 ms row and the ratio is above 5 everywhere, but no corner reaches the 2 ms stretch by this estimate.

A short transient of both cells, written through PW and PB with a 10 ns pulse and held with WBL opposite the bit, gives the crossing times in the table below.

| corner | t_ret 2T (ms) | t_ret 4T (ms) |
|---|---|---|
| tt | 0.0043 | 2.88 |
| ss | 0.0268 | 2.85 |
| ff | 0.0009 | 2.93 |
| sf | 0.107 | 3.21 |
| fs | 0.0004 | 2.27 |

The hand estimate of the 4T cell is between 1.5 and 2.7 times below the transient, as expected from ΔV ending at VDD/2 while the '1' settles well above mid-supply. With the default gmin the same transient gives 0.90 ms at ff, so the retention bench must set gmin explicitly to measure the cell rather than the simulator.

## 5 Reproduction

The printed figures come from

```
python -m rhomemtile.sizing sky130
```

which reads the constants recorded in the sizing module. The constants were produced by the decks in benches/characterise, which are run at every corner by

```
python3 benches/characterise/run.py
```

The decks are listed in the table below. Each one runs in a few seconds on one thread.

| deck | measures |
|---|---|
| pfet_leakage.cir | off current, GIDL and junction leakage of single devices over W and L |
| gain_cell_write.cir | written '0' and '1' of both cells after WWL returns to VDD |
| gain_cell_hold.cir | leakage into SN and SN capacitance of both cells in hold, gate capacitance of PR and PF |
| gain_cell_retention.cir | crossing of the '0' and '1' levels of both cells in hold |
