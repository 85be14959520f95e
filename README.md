# ditfusetrim

ditfusetrim is an 8-bit one-time-programmable trim store for IHP SG13G2. It is a hard macro
that holds the production trim word of a radio transceiver (reference, bias and oscillator
band codes) in eight differential eFuse pairs, and reads the word back with no reference
voltage.

Each bit is a pair of rsil links. Programming blows the true link for a 1 or the complement
link for a 0, through a 140 um thick-oxide program device whose gate rises to VPG, the level
that an on-chip current limiter sets from FSOURCE (3.0 to 3.6 V) so that the link carries 25 to
40 mA at every corner. A program pulse lasts 200 us.
A normal read puts equal strong rhigh loads on both links of every pair, and a PMOS-input
StrongARM latch in each column compares the two bit lines. A margin read, used on the tester,
loads one link with a weak load of three strong units and compares it with an rppd reference
leg of 1.1 kohm under a strong load, so the pass threshold is 3 x 1.1 kohm. The gap between
that threshold and the 1 kohm that a normal read resolves is the guard band against the
link's drift over its life.

## Block diagram

```
 A[2:0] DIN PGM MARGIN RWL STROBE                         FSOURCE
    |                                                        |
 +------------+  PT[7:0] PC[7:0]  +---------------+ PD,PDB    |  FT, FC
 | efuse_ctrl |------------------>| level_shifter |------+    |
 | kit cells  |                   |   x16         |      |    |
 |            |  RWLT RWLC        +---------------+      v    v
 |            |-------------------------^-----------> +----------+
 |            |  SBT SBC WBT WBC PCH    | VPG         |  column  |--> DOUT[7:0]
 |            |  REFT REFC SAE PRE PVAL |             |   x8     |
 +------------+-------------------------|-----------> | fuse_pair|
                              +-----------------+ PS  | bl_load  |
                              | program_limiter |<----| latch    |
                              +-----------------+     +----------+
        +--------------+ NOVDD   +---------+  NREF         ^
        | supply_guard |-------> | ref_leg |---------------'
        +--------------+         +---------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V core, 1.08 to 1.32 V |
| FSOURCE | supply | 3.0 to 3.6 V while programming, VSS (at most 50 mV) while reading |
| A[2:0] | in | bit address for program and margin read |
| DIN | in | bit value to program or to verify |
| PGM | in | program pulse on link (A, DIN) |
| MARGIN | in | margin read of the link that DIN selects in column A |
| RWL | in | read cycle; every latch is preset to its fail value at its rise |
| STROBE | in | latch strobe, at least 6 ns after RWL in a normal read and 30 ns in a margin read, high for at least 2 ns in a normal read and 4 ns in a margin read |
| DOUT[7:0] | out | read data, held until the next read |

## Results

The table is spec/table.md of the whole sign-off of .ci/run on a clean clone of effa226
(2026-12-25), which took 22 min 19 s on 8 cores and 171 CPU-min of user time. Every row of
signoff/ditfusetrim.toml was met there. The column (fuse_pair, bl_load and sense_latch) was
simulated from its extracted layout with its parallel fingers merged, every other block
(the program current limiter among them) from its schematic; "on the schematic" in the
status column says only that some blocks of the bench were schematic. The model rows come
from the model, which takes its parameters from simulations of the column that its bench
makes at each corner; the sequencer and routing rows from Icarus Verilog and the OpenROAD
flow. The column's own configuration, signoff/column.toml, ended SIGNOFF PASS in the same run
(DRC, LVS, extraction, its DC margin threshold at tt, ss_hot and ff_cold, LU.b, the
wide-line spacing, the program path's DC ratios and metal joins, and its planted fault).
In that run the planted load short of the array's configuration failed its build on the
merged netlist; it now runs in the column's configuration, where it is caught (note: Planted
load short on the merged netlist), and the commit that moved it was checked by a later whole
run. The drawn column is doc/column_layout.png. What is still open is listed in
signoff/pending: the link heads' current, which the PDK gives no pulse figure for, and the
read-side and 16-bit parts of the second release, which are not built yet. The limiter's
benches also passed at the six corner crossings outside CI (record Corner crossings).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Normal read correct for a blown link of 1 kohm or more | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Margin-read threshold | at least 2, at most 5 | 2.9245 | kohm | ff_cold | 2.9245 | 3.648 | met on the schematic |
| Margin read fails a link just below its threshold and passes one just above | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Latch input offset sigma, untrimmed, typical, mismatch run | at most 8 | 4.414 | mV | tt, sigma of 40 samples | 4.414 | 4.414 | met |
| Access from RWL to DOUT | at most 10 | 7.97 | ns | ss_hot | 7.97 | 7.97 | met on the schematic |
| Program current into an intact link | at least 20 | 26.295 | mA | ss_hot | 26.295 | 29.426 | met on the schematic |
| Read current through any leg | at most 150 | 121.99 | uA | ff_cold | 121.99 | 121.99 | met on the schematic |
| Read-mode VDD current | at most 3 | 2.1966 | mA | tt | 2.1966 | 2.1966 | met on the schematic |
| 0x00, 0xFF, 0xA5 and 0x5A written on a fresh array and read, typical | at most 0 | 0 |  | tt pattern=0 | 0 | 0 | met on the schematic |
| 0x00, 0xFF, 0xA5 and 0x5A written on a fresh array and read, every corner | at most 0 | 0 |  | tt pattern=0 | 0 | 0 | met on the schematic |
| Model against transistors on the margin-read threshold | at most 10 | 0.82546 | % | ff_cold | 0.048614 | 0.82546 | met on the schematic |
| Model estimate of the misread probability, log10, for a 1 kohm blown link | at most -9 | -99.895 |  | ss_cold | -237.66 | -99.895 | met on the schematic (stretch) |
| Self-checking sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| A link that never passes verify is flagged | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs known after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack after routing, slow and fast | at least 0 | 5.6385 | ns | tt | 5.6385 | 5.6385 | met |
| Hold slack after routing, slow and fast | at least 0 | 0.0932 | ns | tt | 0.0932 | 0.0932 | met |
| Routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| DOUT samples after a strobe cut during the decision that are mid-rail or hold neither the preset nor the decided value | at most 0 | 0 |  | ss_cold | 0 | 0 | met |
| No link blows with FSOURCE up 10 us before VDD, or with VDD removed under FSOURCE | at most 0 | 0 |  | tt late=0 state=0 | 0 | 0 | met on the schematic |
| Every program gate stays below 0.3 V in both supply-order cases, from both shifter states | at most 0.3 | 0.1035 | V | sf_cold late=0 state=0 | 0.0007 | 0.1035 | met on the schematic |
| No link blows with FSOURCE stepped up in 10 ns and in 100 ns with VDD absent | at most 0 | 0 |  | tt late=0 rise=10 state=0 | 0 | 0 | met on the schematic |
| Every program gate stays below 0.3 V with FSOURCE stepped up in 10 ns and in 100 ns with VDD absent, from both shifter states | at most 0.3 | 0.2132 | V | sf_cold late=0 rise=10 state=1 | 0.1494 | 0.2132 | met on the schematic |
| A read with FSOURCE above VSS returns the correct value or the fail value | at most 0 | 0 |  | tt fsource_hold=0.1 | 0 | 0 | met on the schematic |
| Peak program current into an intact link, against the 110 mA of the FSOURCE straps | at most 110 | 67.54 | mA | ff_cold | 67.54 | 67.54 | met on the schematic |
| The program gate is below 0.1 V when RWL rises after FSOURCE fell before PGM | at most 0.1 | 0.0002 | V | ss_hot | 0 | 0.0002 | met on the schematic |
| Margin verifies after FSOURCE fell before PGM pass a link above the threshold and an open link | at most 0 | 0 |  | ss_hot | 0 | 0 | met on the schematic |
| Both margin reads of every bit on a fresh array fail to the preset value, and the other latches hold | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| The model's own margin-read threshold from the column's operating points, so that a slip moving the model and the transistors together is caught | at least 2, at most 5 | 2.9126 | kohm | ff_cold | 2.9126 | 3.5776 | met on the schematic |
| Margin-read threshold from operating points, where BL and BLB cross | at least 2, at most 5 | 2.9126 | kohm | ff_cold | 2.9126 | 3.5778 | met on the schematic |
| Transient margin threshold against its DC crossing; the plan's 6 mV kickback budget at 18.75 mV/kohm is 0.32 kohm, 10 % of 3.2 kohm | at least -10, at most 10 | 1.96 | % | ss_hot | 0.41 | 1.96 | met on the schematic |
| Transient margin threshold within 3 % of its DC crossing at every corner, so that the corners move it no further than the operating points do | at least -3, at most 3 | 1.96 | % | ss_hot | 0.41 | 1.96 | met on the schematic |
| The sequencer's default program pulse at its 100 MHz reference clock, against the reference paper's 200 us | at least 200000 | 2e+05 | ns | tt | 2e+05 | 2e+05 | met |
| PGM stays low for the limiter's 2 us start-up after FS_ACK | at least 2000 | 2027 | ns | tt | 2027 | 2027 | met |
| efuse_ctrl on kit cells gives every control level of idle, normal read, margin reads and program, and the preset pulse | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Program gate within 0.1 V of FSOURCE after IN rises | at most 50 | 2.9782 | ns | sf_cold | 2.9782 | 2.9782 | met on the schematic |
| Link current during a program pulse, from 20 ns after PGM rises, through a 0.3 V FSOURCE step, at least 25 mA | at least 25 | 25.587 | mA | ss_hot fsource=3.0 | 25.587 | 38.106 | met on the schematic |
| Link current during a program pulse, from 20 ns after PGM rises, through a 0.3 V FSOURCE step, at most 40 mA | at most 40 | 39.224 | mA | ff_cold fsource=3.6 | 30.499 | 39.224 | met on the schematic |
| Time after PGM rises from which the link current stays inside 25 to 40 mA | at most 20 | 18.378 | ns | tt fsource=3.6 | 3.8319 | 18.378 | met on the schematic |
| Peak link current of a regulated pulse, against the 110 mA of the FSOURCE straps | at most 110 | 67.324 | mA | ff_cold fsource=3.6 | 32.075 | 67.324 | met on the schematic |
| From FSOURCE's rise, from the limiter's zero-current state, to 90 % of its idle current | at most 2000 | 72.106 | ns | ss_cold fsource=3.0 | 48.947 | 72.106 | met on the schematic |
| The limiter's draw from FSOURCE at its program level between pulses | at most 1000 | 678.01 | uA | ff_cold fsource=3.6 | 272.16 | 678.01 | met on the schematic |
| The limiter's draw from FSOURCE while FSOURCE is at VSS | at most 1 | 0 | uA | tt fsource=3.0 | 0 | 0 | met on the schematic |
| The limiter's draw from VDD while FSOURCE is at VSS | at most 1 | 0.0017 | uA | ss_hot fsource=3.6 | 0.0008 | 0.0017 | met on the schematic |
| Phase margin of the program current limiter's loop at the operating point of a pulse into an intact link | at least 60 | 68.324 | degrees | ff_cold fsource=3.6 | 68.324 | 89.069 | met on the schematic |
| Normal read correct for a blown link of 1 kohm or more, under mismatch | at most 0 | 0 |  | ss_cold sample 1 | 0 | 0 | met on the schematic |
| Under mismatch, a margin read passes a 2.0 kohm link as intact and fails a 5.0 kohm link as blown, both sides | at most 0 | 0 |  | ff_cold sample 1 | 0 | 0 | met on the schematic |

## Tools

The project needs ngspice, xschem, Magic, Netgen, KLayout (with its Python module), Yosys,
Icarus Verilog, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, and Python 3 with
pytest and matplotlib, and the IHP SG13G2 kit under PDK_ROOT. Sign-off is the machine's `signoff` command, which runs every
bench at every corner and holds each figure to the specification. Only a run whose last line
is SIGNOFF PASS is signed off. Open rows are listed in signoff/pending with their measured
figures.

## Set-up

On a fresh machine, `make read` builds everything and runs a normal read of a default word
(0x55, with links of 1 kohm to 1 Mohm blown on alternate sides) on the transistor array at
tt, printing DOUT and the table of its rows. `make test` builds everything, installs pytest
where it is missing, and runs the project's tests. `bash .ci/run` does both and then the
whole sign-off.

## Sources

| Folder | Contents |
|---|---|
| xschem | leaf schematics (the program current limiter among them) and the column |
| layout | Magic scripts that draw fuse_pair, bl_load, sense_latch and the column |
| spice | the 1 by 8 array and the macro |
| rtl | efuse_ctrl and the program-and-verify sequencer fuse_sequencer in SystemVerilog |
| scripts | synthesis script, the writer of the control logic's SPICE netlist, the layout rule checks, the program path's resistances, the merged-finger extraction, the layout plot and the writers of the CPU and spread records |
| benches | ngspice benches on the array and on a one-column rig, the Python that measures them, and the sequencer's Icarus testbench with its model of the array |
| flow | the OpenROAD flow script, configuration and constraints of fuse_sequencer, and the bench that reads its reports |
| signoff | sign-off configurations (the array, and the drawn column alone), locked limits, open items and the records run outside CI |
| doc | datasheet, design review, sequencer and read timing, column layout, corner crossings, threshold spread, CPU times and design failure notes |
| tests | tests of the measurement code, the layout rule checks and the control logic, hand-made layout cases and the planted faults |
