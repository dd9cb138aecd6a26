# Review Cases on the SKY130 4T Bitcell

## 1 Runs

The figures below come from three decks on the 4T bitcell, each run once on the schematic netlist (build/sky130/spice/gc4t_bitcell.spice) and once on the extracted cell of the last signoff run (build/signoff/gc_sky130/netlists/gc4t_bitcell.spice). PW, PB and PF are pfet_01v8 at W 0.42 um and L 0.15 um, and PR at W 0.84 um and L 0.15 um, the sizes of the SKY130 hand sizing. WWL, WBL and RWL are ideal PWL sources with 20 ps edges (50 ps on RWL), and VNEG follows VDD - 1.7 V. Every run uses one thread and fixed step limits.

The command `benches/review/run.sh` makes every figure in this document and writes its logs to build/review/schematic/ and build/review/extracted/. The decks are listed in the table below.

| deck                                 | corner                  | stimulus                                                         |
|--------------------------------------|-------------------------|------------------------------------------------------------------|
| benches/review/write_pulse_ss.cir    | ss, 1.08 V, -40 °C      | '1' written, then '0' written with a 2 ns or a 1 us WWL pulse     |
| benches/review/hold_aged_ff.cir      | ff, 1.32 V, 85 °C       | '1' and '0' written with 2 ns pulses, held 1 ms                   |
| benches/review/read_column_ff.cir    | ff, 1.32 V, 85 °C       | one selected cell and 15 unselected cells on a 20 fF RBL          |

Note that the schematic netlist carries no diffusion areas, so junction leakage and junction capacitance are missing from it. The extracted cell has them, and its figures are the closer estimate. Neither includes periphery, array wiring or mismatch.

## 2 Write pulse width (case 3)

The ss deck writes '0' over '1' with WBL at ground and reports SN at the end of the pulse and 80 ns after WWL has returned to VDD. The read current is then taken from a DC point with SN forced to each held level, RWL at VDD and RBL at ground. The results are given in the table below.

| figure                                     | schematic | extracted |
|--------------------------------------------|-----------|-----------|
| SN of the '1' before the write             | 1.406 V   | 1.297 V   |
| SN at the end of the 2 ns pulse            | 0.328 V   | 0.358 V   |
| SN at the end of the 1 us pulse            | 0.040 V   | 0.069 V   |
| SN in hold after the 2 ns pulse            | 0.429 V   | 0.447 V   |
| SN in hold after the 1 us pulse            | 0.120 V   | 0.145 V   |
| PR current, SN after the 2 ns pulse        | 14.2 nA   | 10.2 nA   |
| PR current, SN after the 1 us pulse        | 3.02 uA   | 2.20 uA   |
| write delay against the 1 us level (90%)   | 47.1 ns   | 64.2 ns   |

The two pulses leave SN about 0.3 V apart in hold, and the read current differs by a factor of about 215. SN keeps falling during the long pulse through subthreshold conduction of PW and PB, as the table below shows for the extracted cell.

| time after WWL falls | 2 ns    | 5 ns    | 10 ns   | 20 ns   | 50 ns   | 100 ns  | 200 ns  | 500 ns  |
|----------------------|---------|---------|---------|---------|---------|---------|---------|---------|
| SN, extracted        | 0.358 V | 0.311 V | 0.278 V | 0.246 V | 0.204 V | 0.172 V | 0.141 V | 0.100 V |

Note that the present cell does not complete a write within 2 ns at ss and -40 °C by the 1 us reference, even from an ideal WWL. The rise of SN when WWL returns from VNEG to VDD (0.10 V to 0.15 V for a '0', and 0.26 V to 0.32 V above VDD for a '1') comes from coupling through PB.

## 3 Aged data levels (case 1)

The ff deck writes a '1' with WBL at VDD and a '0' with WBL at ground, each over the opposite data, and then holds both with WBL at the opposite level. The run takes 322 steps for 1 ms. SN over the hold is given in the table below.

| hold    | '1' schematic | '0' schematic | '1' extracted | '0' extracted |
|---------|---------------|---------------|---------------|---------------|
| 0       | 1.401 V       | 0.269 V       | 1.440 V       | 0.312 V       |
| 0.1 ms  | 1.020 V       | 0.270 V       | 1.052 V       | 0.329 V       |
| 0.2 ms  | 0.995 V       | 0.272 V       | 1.033 V       | 0.346 V       |
| 0.3 ms  | 0.980 V       | 0.273 V       | 1.024 V       | 0.364 V       |
| 0.4 ms  | 0.970 V       | 0.275 V       | 1.020 V       | 0.381 V       |
| 0.5 ms  | 0.962 V       | 0.276 V       | 1.017 V       | 0.398 V       |
| 0.75 ms | 0.949 V       | 0.280 V       | 1.014 V       | 0.441 V       |
| 1 ms    | 0.939 V       | 0.283 V       | 1.013 V       | 0.483 V       |

The levels do not meet within 1 ms in either netlist.

## 4 Column read (cases 1 and 2)

The column deck reads one selected cell whose SN starts at its stored level and floats, beside 15 unselected cells whose SN is held by a source. RBL starts at ground and RWL rises to VDD at 1 ns. The aged and fresh levels are those of Section 3 at 0.5 ms and at the start of the hold, taken from the same netlist. Two columns use the example levels of the issue (aged '0' at 0.45 V, fresh '0' at 0.10 V), and two raise RWL to VDD + 0.3 V as an example of a boosted RWL. The delay is counted from RWL crossing VDD/2 to RBL crossing 0.66 V. The results are given in the table below.

| column | selected        | unselected       | RWL        | RBL at 10 ns, schematic | delay, schematic | RBL at 10 ns, extracted | delay, extracted |
|--------|-----------------|------------------|------------|-------------------------|------------------|-------------------------|------------------|
| a      | aged '0'        | aged '0'         | VDD        | 0.769 V                 | 1.61 ns          | 0.844 V                 | 2.79 ns          |
| b      | aged '0'        | fresh '0'        | VDD        | 0.764 V                 | 1.61 ns          | 0.784 V                 | 2.84 ns          |
| c      | aged '1'        | aged '1'         | VDD        | 0.063 V                 | none             | 0.028 V                 | none             |
| d      | fresh '1'       | fresh '1'        | VDD        | 0.001 V                 | none             | 0.005 V                 | none             |
| e      | 0.45 V          | 0.45 V           | VDD        | 0.843 V                 | 3.35 ns          | 0.863 V                 | 3.62 ns          |
| f      | 0.45 V          | 0.10 V           | VDD        | 0.594 V                 | none             | 0.615 V                 | none             |
| g      | aged '1'        | aged '1'         | VDD + 0.3 V | 0.972 V                | 5.15 ns          | 0.703 V                 | 9.02 ns          |
| h      | fresh '1'       | fresh '1'        | VDD + 0.3 V | 0.144 V                | 37.9 ns          | 0.070 V                 | none             |

Refreshed neighbours lower the RBL level by 5 mV on the schematic and 60 mV on the extracted cell, and by about 0.25 V at the example levels, where the read no longer reaches 0.66 V. With RWL at VDD the aged '1' leaves RBL below 65 mV, but a 0.3 V boost lets the aged '1' charge RBL to 0.70 V to 0.97 V within the window while the fresh '1' stays below 0.15 V. The RWL edge lifts the floating SN of a selected '0' by 0.36 V on the schematic and 0.27 V on the extracted cell (from 0.276 V to 0.632 V and from 0.398 V to 0.663 V at 10 ns).

## 5 Cases 4 and 5

The trim code held over temperature and the read of a word being written need the sense_trim cell and the array, which are not built, and were not simulated.
