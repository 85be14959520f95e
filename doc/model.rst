Read model
==========

The read model describes a column as resistors and a latch with an input offset. The
equations are in model/fusemodel.py, and model/bench.py takes their parameters from
simulations of the column at the corner that signoff sets, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. The same bench simulates the transistor margin threshold of one column, so
that the model is held to it at each corner. The bench writes no cache and reads no result of
another bench.

Bit lines
---------

A bit line is a divider between its load and its read path. With a load R_L from VDD and a
path R_P to FSOURCE, which is at VSS during a read,

    V = VDD * R_P / (R_L + R_P)

In a normal read both bit lines have the strong load R_s, and the path is the read device
R_on, the intact link R_link and, on the blown side, the blown resistance R_b. The split is
V(BL) - V(BLB). In a margin read of the true link, BL has the weak load R_w in series with
R_on, R_link and the bench resistor R, and BLB has the strong load in series with the
reference select R_sel (three read-device units in parallel) and the reference leg R_ref.

Margin threshold
----------------

The two bit lines are equal where (R_on + R_link + R) / R_w = (R_sel + R_ref) / R_s, so the
DC threshold is

    R_th,dc = k * (R_ref + R_sel) - R_on - R_link,    k = R_w / R_s

At the threshold the tested read device carries 1/k of the reference current, and each of the
three select units carries the same current at the same gate and drain voltages. R_sel is then
R_on/3, and the read-device terms cancel for k = 3. The model writes the threshold as the
nominal k * R_ref with the terms that move it:

===========  ================  ==================================================
term         expression        cause
===========  ================  ==================================================
nominal      3 * R_ref         reference leg
load ratio   (k - 3) * R_ref   switch drop and sizing of the weak and strong legs
read device  k * R_sel - R_on  unequal bias of the tested device and the select
link         -R_link           intact link in series with the bench resistor
latch        V_os,m / G        latch offset and kickback in a margin read
===========  ================  ==================================================

G is the margin-read gain, the slope of V(BL) with R at the threshold,

    G = VDD * R_w / (R_w + R_on + R_link + R_th)^2

and V_os,m is the latch's systematic input offset with the bit lines' own common level and
Thevenin resistances of a margin read, and with the margin read's 4 ns strobe. A positive
offset needs a larger link to pass. The strobe comes 30 ns after RWL, many bit-line time
constants, so the model carries no settling term.

Mismatch window
---------------

The threshold sigma adds five terms in power:

===========  ======================================================
term         sigma
===========  ======================================================
latch        sigma(V_os) / G
read device  \|dR_on/dV_t\| * sigma(V_t) of the read device
select       k * \|dR_sel/dV_t\| * sigma(V_t) of one unit / sqrt(3)
load ratio   k * R_ref * sqrt(sigma_w^2 + sigma_s^2)
reference    k * R_ref * sigma_ref
===========  ======================================================

The window is R_th ± 3 sigma. A run without samples loads no mismatch models, so every
sigma comes from the kit's mismatch parameters (Pelgrom coefficients for threshold voltage,
relative sheet-resistance sigmas for resistors) and the schematic's device sizes, and each
sensitivity comes from a finite difference. MOS threshold shifts are applied as a 10 mV
source in series with the gate. The read-device and select sensitivities come from operating
points of the column with RWLT or REFC driven 10 mV high. The resistor sigma of a unit is the
kit's smm_rsh divided by the square root of its area in µm². R_w has three rhigh units in
series, R_s one, and R_ref four rppd units. The load switches' mismatch is left out.

Latch offset and noise
----------------------

The latch's offset sigma is

    sigma(V_os)^2 = sum over pairs of 2 * (s_i * sigma(V_t,i))^2

for the input pair (s = 1), the cross-coupled PMOS pair and the cross-coupled NMOS pair. Each
s_i is the shift of the bisected offset when one device of the pair has its gate driven
10 mV high, in the latch_offset deck with the margin read's common level, source resistances
and strobe width. For this, the bench copies the extracted column subcircuit and routes that
one device's gate through the source. Current-factor mismatch, the reset devices and the MIM
capacitors are left out.

Near its offset the latch at ss_cold is still between the rails 0.6 ns after the strobe falls,
so every offset search decides on the DOUT sample 1.4 ns after the fall. A latch that has not
resolved by the end of the strobe keeps its preset value of 0. With the normal read's 2 ns
strobe at ss_cold, this moves the offset mu to 4.8 mV, which is the read's own behaviour and
is kept in the misread estimate.

ngspice has no periodic noise analysis, so the noise is an estimate from two .noise runs with
the sparse solver. The bit lines' differential noise is taken at the operating point of a
normal read with a 1 kΩ blown link. The latch's own noise is the input-referred noise of its
input pair in saturation, with the pair's drains cut from the rest of the latch and held at
VDD/6 and the tail on. Both are integrated from 1 kHz to 1/(2 T), where T is the time from
the strobe's mid-rail to the integrating node XA reaching VDD/3 with equal inputs. This ends
the integration early, so the bandwidth is overstated.

Misread probability
-------------------

A normal read of a 1 kΩ blown link is wrong when the split falls below the latch offset. With
the systematic offset mu at the normal read's bias and the two splits s_t (true link blown,
V(BL) - V(BLB)) and s_c (complement link blown, V(BLB) - V(BL)),

    P = Q( min(s_t - mu, s_c + mu) / sqrt(sigma(V_os)^2 + sigma_n^2) )

with Q the Gaussian upper tail and sigma_n the two noise figures added in power. The bench
prints log10 P (p_misread_log10) as an estimate. The bit lines' own mismatch is not in it.

Benches
-------

===============  ================================  ======================================================================================
bench            command                           prints
===============  ================================  ======================================================================================
model            python3 model/bench.py            rth_kohm, rth_error_pct, the 3 sigma window, p_misread_log10, every parameter and term
model_threshold  python3 model/bench.py threshold  rth_kohm of the DC threshold, and the resistances
===============  ================================  ======================================================================================

Both name the cells of margin_read (column, level_shifter, supply_guard, ref_leg) and use its
circuit. The resistances come from one DC sweep of the bench resistor in a static margin read
of the true link, with a meter in series with ref_leg. At each point, R_w, R_on, R_link, R_s,
R_sel and R_ref are the voltage drops over the currents, and the bench takes them where the
model's own DC threshold equals the bench resistor. That is the point where the bit lines
cross, so the resistances are those of the threshold's own bias. model_threshold prints this
DC threshold with no latch term, and it is held to 2.0 to 5.0 kΩ at every corner. Its runs
took 1.7 to 4.0 CPU-s of analysis at the five corners.

The transistor threshold is the true link's, from margin_read's transient reads and
bisection, in a bracket of 0.93 to 1.075 times the model's DC threshold halved twice. That
leaves it within about 2 %. rth_error_pct is \|model - transistor\| in percent of the
transistor value.

Figures
-------

Each figure below comes from `signoff sim signoff/ditfusetrim.toml model --corner CORNER -j 1`.
The column is the extracted layout, and level_shifter, supply_guard and ref_leg are
schematics. Figures marked model are computed by the model from the parameters. The
transistor threshold is simulated on the same netlists.

====================================  =====  =======  =======
figure                                tt     ss_cold  ff_cold
====================================  =====  =======  =======
k (extracted column)                  3.000  3.000    3.000
R_ref, kΩ (ref_leg schematic)         1.095  1.192    0.982
R_on, kΩ (extracted column)           0.587  0.816    0.299
R_sel, kΩ (extracted column)          0.196  0.272    0.100
R_link, Ω (extracted column)          44.9   38.6     32.7
DC threshold, kΩ (model)              3.239  3.536    2.913
latch term, kΩ (model)                0.042  0.087    0.026
threshold, kΩ (model)                 3.281  3.624    2.939
threshold, kΩ (transistors)           3.298  3.601    2.965
rth_error_pct                         0.51   0.63     0.90
G, mV/kΩ (model)                      27.0   17.5     34.4
V_os,m, mV (latch deck, margin bias)  1.13   1.52     0.90
mu, mV (latch deck, normal bias)      1.45   4.80     1.76
sigma(V_os), mV (model)               3.08   2.87     3.39
threshold sigma, kΩ (model)           0.119  0.168    0.103
3 sigma low, kΩ (model)               2.92   3.12     2.63
3 sigma high, kΩ (model)              3.64   4.13     3.25
split at 1 kΩ, mV (extracted column)  95.1   66.2     114.9
T, ps (latch deck)                    414    684      256
latch noise, µV rms (estimate)        242    181      226
bit-line noise, µV rms (estimate)     102    89       89
p_misread_log10 (model, estimate)     -201   -101     -242
CPU time of the run, s                202    192      203
====================================  =====  =======  =======

The CPU time is the user time of the whole signoff sim, ngspice and Python together, with up to
three runs side by side. The analyses alone took 149, 141 and 152 s, in 51 ngspice runs each.
The latch term dominates the threshold sigma at every corner. The load ratio adds about 30 Ω,
and the read device, select and reference leg add less than 12 Ω each.

Comparison with the mismatch records
------------------------------------

doc/margin_spread.rst holds 20 seeded samples per corner, run on the schematic column.
Against them:

=======  ===========================  =============================  ===========================================
corner   offset sigma, mV             threshold sigma, kΩ            3 sigma window, kΩ
=======  ===========================  =============================  ===========================================
tt       3.08 (model), not recorded   0.119 (model), 0.148 (record)  2.92 to 3.64 (model), 2.87 to 3.76 (record)
ss_cold  2.87 (model), 2.95 (record)  0.168 (model), not recorded    3.12 to 4.13 (model), not recorded
ff_cold  3.39 (model), 5.11 (record)  0.103 (model), 0.148 (record)  2.63 to 3.25 (model), 2.52 to 3.40 (record)
=======  ===========================  =============================  ===========================================

The offset sigma agrees with the record at ss_cold within 3 %. The model's sigmas are lower
than the records at tt and ff_cold, by 20 % and 30 % for the threshold and by 34 % for the
offset at ff_cold. A sigma from 20 samples is itself uncertain by about 16 %. The model leaves
out current-factor and capacitor mismatch, and takes its latch sensitivities at the margin
read's bias, whereas the offset record uses the normal read's (60 mV common level, 1 kΩ
sources). The records also come from the schematic column and this bench from the extracted
one. The model's window is narrower than the recorded spread at tt and ff_cold, and the seeded
records remain the reference for the spread.

Planted fault
-------------

tests/faults/ref_leg_short_strings.patch labels the lower pin of the first unit of both
reference strings FSOURCE, so that each string is one unit long and R_ref halves. The build is
`make netlists`, which writes build/xschem/ref_leg.spice again, and the fault's row is
model_threshold. With the patch, model_threshold printed 1.60 kΩ at tt, 1.76 kΩ at ss_hot and
1.44 kΩ at ff_cold, below the 2.0 kΩ floor. Without it the row printed 3.24, 3.58, 3.54, 2.91
and 3.22 kΩ at tt, ss_hot, ss_cold, ff_cold and sf_cold.
