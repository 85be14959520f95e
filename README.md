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

The table is spec/table.md of the whole sign-off of .ci/run on a clean clone of 8898975
(2026-12-25), which ended SIGNOFF PASS for both configurations in 28 min 58 s on 8 cores.
The column (fuse_pair, bl_load and sense_latch) was simulated from its extracted layout,
every other block from its schematic; "on the schematic" in the status column says only that
some blocks of the bench were schematic. The model rows come from the model, which takes
its parameters from simulations of the column that its bench makes at each corner; the
sequencer and routing rows from Icarus Verilog and the OpenROAD flow. All three planted faults of the array were caught
there. The column's own configuration, signoff/column.toml, passed whole in the same run
(DRC, LVS, extraction, its DC margin threshold at tt, ss_hot and ff_cold, LU.b and the
wide-line spacing, and its planted layout fault). The drawn column is doc/column_layout.png.
The two open items, which no sign-off row judges, are in signoff/pending: the program path's
current against the kit's DC figures, and the time of a whole run, which took 28 min 58 s to
31 min 29 s with the same benches on the same day against the 30 minutes that CI aims at. The corner crossings outside CI all passed in their
run of 2026-12-25 (record Corner crossings).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Normal read correct for a blown link of 1 kohm or more | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Margin-read threshold | at least 2, at most 5 | 2.9395 | kohm | ff_cold | 2.9395 | 3.648 | met on the schematic |
| Margin read fails a link just below its threshold and passes one just above | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Latch input offset sigma, untrimmed, typical, mismatch run | at most 8 | 4.7232 | mV | tt, sigma of 40 samples | 4.7232 | 4.7232 | met |
| Access from RWL to DOUT | at most 10 | 8 | ns | ss_hot | 8 | 8 | met on the schematic |
| Program current into an intact link | at least 20 | 27.323 | mA | ss_hot | 27.323 | 27.323 | met on the schematic |
| Read current through any leg | at most 150 | 121.99 | uA | ff_cold | 121.99 | 121.99 | met on the schematic |
| Read-mode VDD current | at most 3 | 2.3122 | mA | tt | 2.3122 | 2.3122 | met on the schematic |
| 0x00, 0xFF, 0xA5 and 0x5A written on a fresh array and read, typical | at most 0 | 0 |  | tt pattern=0 | 0 | 0 | met on the schematic |
| 0x00, 0xFF, 0xA5 and 0x5A written on a fresh array and read, every corner | at most 0 | 0 |  | tt pattern=0 | 0 | 0 | met on the schematic |
| Model against transistors on the margin-read threshold | at most 10 | 0.90203 | % | ff_cold | 0.033645 | 0.90203 | met on the schematic |
| Model estimate of the misread probability, log10, for a 1 kohm blown link | at most -9 | -100.63 |  | ss_cold | -242.44 | -100.63 | met on the schematic (stretch) |
| Self-checking sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| A link that never passes verify is flagged | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs known after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack after routing, slow and fast | at least 0 | 5.9875 | ns | tt | 5.9875 | 5.9875 | met |
| Hold slack after routing, slow and fast | at least 0 | 0.0946 | ns | tt | 0.0946 | 0.0946 | met |
| Routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| DOUT samples after a strobe cut during the decision that are mid-rail or hold neither the preset nor the decided value | at most 0 | 0 |  | ss_cold | 0 | 0 | met |
| No link blows with FSOURCE up 10 us before VDD, or with VDD removed under FSOURCE | at most 0 | 0 |  | tt late=0 state=0 | 0 | 0 | met on the schematic |
| Every program gate stays below 0.3 V in both supply-order cases, from both shifter states | at most 0.3 | 0.1921 | V | sf_cold late=0 state=1 | 0.0001 | 0.1921 | met on the schematic |
| A read with FSOURCE above VSS returns the correct value or the fail value | at most 0 | 0 |  | tt fsource_hold=0.1 | 0 | 0 | met on the schematic |
| Peak program current into an intact link, against the 110 mA of the FSOURCE straps | at most 110 | 55.724 | mA | ff_cold | 55.724 | 55.724 | met on the schematic |
| The program gate is below 0.1 V when RWL rises after FSOURCE fell before PGM | at most 0.1 | 0 | V | ss_hot | 0 | 0 | met on the schematic |
| Margin verifies after FSOURCE fell before PGM pass a link above the threshold and an open link | at most 0 | 0 |  | ss_hot | 0 | 0 | met on the schematic |
| Both margin reads of every bit on a fresh array fail to the preset value, and the other latches hold | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| The model's own margin-read threshold from the column's operating points, so that a slip moving the model and the transistors together is caught | at least 2, at most 5 | 2.9126 | kohm | ff_cold | 2.9126 | 3.5776 | met on the schematic |
| Margin-read threshold from operating points, where BL and BLB cross | at least 2, at most 5 | 2.9126 | kohm | ff_cold | 2.9126 | 3.5778 | met on the schematic |
| Transient margin threshold against its DC crossing; the plan's 6 mV kickback budget at 18.75 mV/kohm is 0.32 kohm, 10 % of 3.2 kohm | at least -10, at most 10 | 2.49 | % | ss_cold | 0.92 | 2.49 | met on the schematic |
| Transient margin threshold within 3 % of its DC crossing at every corner, so that the corners move it no further than the operating points do | at least -3, at most 3 | 2.49 | % | ss_cold | 0.92 | 2.49 | met on the schematic |
| efuse_ctrl on kit cells gives every control level of idle, normal read, margin reads and program, and the preset pulse | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Program gate within 0.1 V of FSOURCE after IN rises | at most 50 | 1.6559 | ns | sf_cold | 1.6559 | 1.6559 | met on the schematic |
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
