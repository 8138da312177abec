# Logrex

Logrex is the front end of a photodiode receiver on SKY130 (sky130A). It is
a balanced CMOS current amplifier with a current gain of 10 and a current
switch at its input, after *Wide-Band Integrated Optical Receiver with
Improved Dynamic Range Using a Current Switch at the Input* (van den Broeke
and Nieuwkerk). In amplifier mode common-gate nfets carry the photodiode's
current into the amplifier, which holds its input as a virtual ground and
returns ten times the current through a res_high_po divider. In bypass mode
a second pair of common-gate nfets steers large currents straight to the
outputs, which extends the dynamic range. A sub-1 V current-mode bandgap
beside it will supply its bias.

Every layout is drawn by our own Magic Tcl generators in `layout/cells/`,
and every subcircuit is written apart from the layout by
`netlist/primitives.tcl` from the same sizes in `layout/sizes.tcl`.

## Status

| part | state |
|---|---|
| nfet_array, pfet_array | drawn at s, m and l, DRC, LVS and extraction pass |
| mirror, pair_interdigitated, pair_common_centroid | drawn at s, m and l, DRC, LVS and extraction pass, value and mismatch benches met, guarded by `make check-layout` and three planted faults, one of which signoff cannot judge yet (see Results) |
| ptap_ring, nwell_ring | drawn at s, m and l, DRC and extraction pass, LVS stands in by our own extraction test (see below) |
| res_high_po_array | drawn at s, m and l, DRC, LVS and extraction pass, value and divider benches met |
| mim_array | drawn at s, m and l, DRC, LVS and extraction pass, its value row reads over its limit under signoff's extraction and stands open (see Results) |
| pnp_array | not drawn yet |
| sizing study | `make sizing` writes `sizing/frontend_sizes.spice` and `sizing/report.md` with the wiring budget of `sizing/wiring.tcl` on every node, every prediction within its row at tt, ss_hot and ff_cold, the servo's trims and the common-mode loop within their ranges and every device's saturation margin checked at all eleven corners, the common-mode tails' misses at nine of them open on `signoff/pending` (see Sizing study) |
| front-end schematic | `xschem/frontend.sch` and its symbol, every size from the sizes file, held by `signoff run signoff/frontend.toml` to every row of the specification but area at tt, ss_hot and ff_cold, every binding row met but cm_excursion, which misses at 0.85 V against 0.3 V because the decoder leaves the outputs without a sink at each mode change, and three stretch rows missed (see Front end) |
| front-end testbenches | ac, op, noise, cs, thd, switch and servo drawn, and run by `make wired` on the schematic's subcircuit with the wiring budget at six corners |
| front-end layout, views, bandgap | not built yet |

`signoff/pending` lists every item that is not built or not met, one row
each, and CI prints it. signoff's lvs fails a cell of kind analog whose
schematic holds no device, which a tap ring never has, so the rings' LVS
stands open with a reason starting `tool:` and `tests/rings.test` extracts
each ring with Magic and finds its one port and no device.

## Commands

    make          # builds every cell, netlist and the sizes, and runs signoff on each configuration
    make test     # the same, then the tcltest suite; ends with "N passed, N failed"

`make test` fails on a failed test or on a signoff verdict of FAIL or
ERROR. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed stands on
`signoff/pending`. Other targets are `layout`, `netlist`, `signoff`,
`sizing`, `wired`, `check-layout` and `clean`. `make wired` runs the ac,
switch and servo testbenches on the schematic's subcircuit with the
wiring budget's capacitors at three CI corners and three further ones,
and `tclsh tools/wired.tcl full` at all eleven corners and the two
crossings of the passives. `make netlist` writes the
primitives' subcircuits and netlists the front end and its testbenches
with xschem. Outside CI, `signoff run signoff/frontend.toml -D
corners=full` adds the eight further corners of the specification,
`-D corners=crossings` the crossings of its ranges from
`signoff/frontend.corners-crossings.toml`, and `-D thd=tb_thd_full` the
THD amplitude lists of the datasheet. `views` and `datasheet` fail, saying that their part is not
built yet.

## Primitives

| cell | options | ports |
|---|---|---|
| nfet_array, pfet_array | `-w` per finger, `-l`, `-fingers`, `-multiplier` (rows), `-dummies` 0 or 1, `-strap` top or bottom | D G S B |
| mirror | `-polarity` n or p, `-w`, `-l`, `-fingers` (reference), `-ratio` (output fingers per reference finger), `-multiplier` (rows) | IN OUT S B |
| pair_interdigitated | `-polarity`, `-w`, `-l`, `-fingers` (each device, each row), `-multiplier`, `-pattern` ABAB or AABB, `-dummies` 1 (0 is refused) | DA DB GA GB S B |
| pair_common_centroid | the same, with `-pattern` ABBA or ABBA/BAAB | DA DB GA GB S B |
| ptap_ring | `-inner_width`, `-inner_height`, `-ring_width` (tap width) | B |
| nwell_ring | `-inner_width`, `-inner_height`, `-ring_width` (well width) | W |
| res_high_po_array | `-model` high_po or xhigh_po, `-w` per segment (0.35, 0.69, 1.41, 2.85 or 5.73 µm, the widths the kit models), `-l` (the model's l), `-fingers` (segments a row), `-multiplier` (rows), `-series`, `-parallel`, `-dummies` 0 or 1 | P N B |
| mim_array | `-w`, `-l` (capm of a unit), `-fingers` (units a row), `-multiplier` (rows), `-dummies` 0 or 1 (dummy ring) | TOP BOT |

Every generator also takes `-kit` (only sky130A) and `-folder`. It checks
every option before it paints, and a bad one stops it with
`logrex: CELL: reason` and nothing written. Sizes are converted to whole
5 nm grid units with `round()` and a tolerance of a tenth of a unit. Each
generator returns a dict with the cell's name, its area in µm² (of the GDS
that Magic writes, implants included), its ports with their boxes, its
dummies, taps and ring.

A transistor row alternates source and drain columns from the left, with
the gate strap on one side, the drain bus over it, and the source bus and
body tap strip on the other side. An end dummy shares the end diffusion, and
its gate and outer diffusion are tied to that diffusion's net, so it is
shorted. Rows of a multiplier stack upwards and join through metal2 straps.

A mirror or a pair is built from units of two fingers around one drain
column, with the source columns between units shared. A row string such as
ABBA names the device of each unit from the left. A poly bridge joins the
two gates of a unit, device A's bridges meet a gate line of local
interconnect at the first level above the row and device B's at the
second, and each drain rises in metal1 to its device's metal2 bus. A
mirror has one gate level, tied to the reference drain IN, and spreads its
reference units symmetrically among the output units (BBABB for mirror_m).
Every row of a mirror has end dummies, and so does every row of a pair,
whose generator refuses `-dummies 0`. A pair has a contacted tap ring
around everything, p-tap for nfets and n-tap inside the n-well for pfets,
which the body tap strips of its rows reach. ABBA/BAAB alternates a row and
its complement, so both devices share one centroid in both directions, and
needs an even number of rows. Fingers must be even, and ABBA and AABB need
an even number of units in a row.

A resistor segment is an xhrpoly body (high_po) or a uhrpoly body
(xhigh_po) between two xpc heads of 2.16 µm. Magic cuts each head's contact
slot 0.08 µm inside it, and the model's l runs from slot to slot, so the
body is drawn 0.16 µm shorter than l. Segments stand 0.35 µm apart, which
keeps licon.2c between the slots of the narrowest ones. `-parallel`
neighbouring segments form a series step, and the steps run left to right
in even rows and back in odd ones, joined by metal1 straps at alternate
ends. `-series` times `-parallel` must equal `-fingers` times
`-multiplier`. A row of an odd number of steps leaves at its top, right
below the next row's first step, so an array of several rows needs an odd
number of steps a row. The end dummies of each row are tied at both heads
to a p-tap ring, which lies poly.9 from every head and body and is B.

A MiM unit is a capm plate over one metal3 bottom plate shared by the
array, with mimcc over all of it but the capm.4 border and one metal4 plate
over all active units. Each unit of the dummy ring holds one mimcc at its
outer side, tied by metal4 and a via3 just outside to the bottom plate, so
it is shorted. TOP leaves the plate's lower left corner on a 0.5 µm metal4
lead down the gap left of the first column and ends 1 µm below the bottom
plate. BOT is labelled on the bottom plate's lower margin.

Before any array was drawn, `tests/passive_extract.test` drew one segment
of each model and one MiM unit with these generators and extracted them
with `signoff extract`. A 4 µm body comes out as
`sky130_fd_pr__res_high_po_0p69` or `sky130_fd_pr__res_xhigh_po_0p69` with
l = 4.16, and a 6 µm unit as `sky130_fd_pr__cap_mim_m3_1` with l = w = 6
and TOP first. The test runs on every `make test`.

`make check-layout` reads every cell of `layout/sizes.tcl` in Magic and
compares its dummies and ring with the generator's dict. Each dummy's gate,
resistor body or MiM plate must be fully covered by its layer and each side
of a ring by its layer, probed in 50 nm windows. A pair and a resistor
array must have a ring, a mirror, a pair or a resistor array with dummies
at least two dummies, and a MiM array with its dummy ring at least eight. A missing file, an unreadable dict or an
unknown cell type fails.

## Value benches

`netlist/bench/nfet_array_current.spice` runs the extracted nfet_array_m
beside its schematic at V_DS = 0.9 V and prints the difference of their
drain currents in percent of the schematic's.

| row | V_GS | limit | reason for the limit |
|---|---|---|---|
| nfet_array_current | 0.6 V | ≤ 2% | a lost finger moves the current by 12.5% |
| nfet_array_current_strong | 0.9 V | ≤ 5% | about 0.4 mA through the source's contacts and wires lowers the current by a few percent |

`netlist/bench/mirror_ratio.spice` feeds 10 µA into IN of the extracted
mirror_m (2 reference and 8 output fingers, w = 2 µm, l = 1 µm) and holds
OUT at V(IN) with a unity VCVS, so both drains sit at one voltage.
`netlist/bench/pair_offset.spice` diode-connects each half of the extracted
pair_interdigitated_m and pair_common_centroid_m (4 fingers a device,
w = 2 µm, l = 0.5 µm) outside the cell, feeds each half 10 µA and prints the
gate voltage difference. The sigma rows run 30 fixed-seed mismatch samples
at tt. Each limit was set from a hand estimate before any run, and
`signoff/primitives.toml` gives its derivation.

| row | figure | limit | reason for the limit |
|---|---|---|---|
| mirror_ratio | \|I_OUT/(4·I_IN) − 1\| | ≤ 2% | one of the 8 output fingers lost or added moves the ratio by 12.5% |
| mirror_ratio_sigma | σ of I_OUT/(4·I_IN) − 1 | ≤ 3% | 1.5 times a Pelgrom estimate of 2.0% from the kit's threshold mismatch |
| pair_interdigitated_offset_sigma | σ of V(GA) − V(GB) | ≤ 4.6 mV | 1.5 times a Pelgrom estimate of 3.05 mV |
| pair_common_centroid_offset_sigma | σ of V(GA) − V(GB) | ≤ 4.6 mV | the same estimate, since the kit draws no gradient |

The hand estimate of the mirror's spread took g_m/I_D as 9.2 per volt, where
the operating point gives 12.5, so it should have read 2.8%. The limit stays
as it was set, and the row passes by a small margin.

`netlist/bench/res_value.spice` puts 0.1 V across the extracted
res_high_po_array_m and res_high_po_array_l beside their schematics, with
the body at ground, and prints each resistance and its difference in
percent of the schematic's. It also divides 1 V by res_high_po_array_m
(18 segments) over res_high_po_array_s (2 segments of the same size), the
9:1 divider of the feedback, and prints the ratio's distance from 9.
`netlist/bench/mim_value.spice` drives BOT of the extracted mim_array_m and
of its schematic with 1 V at 1 MHz and reads the current out of TOP, held
at ground, so that neither plate's capacitance to the substrate enters the
capacitance it prints.

| row | figure | limit | reason for the limit |
|---|---|---|---|
| res_high_po_value | \|R/R_schematic − 1\| of res_high_po_array_m | ≤ 1% | a body drawn as long as l reads 2.0% high and a shorted segment of the 18 5.6% low |
| res_xhigh_po_value | the same of res_high_po_array_l | ≤ 1% | a body drawn as long as l reads 1.6% high and a lost parallel segment 11% high |
| res_divider_ratio | \|R_m/(9·R_s) − 1\| | ≤ 0.5% | a shorted R1 segment moves the ratio by 5.6%, and 0.5% is a twentieth of the gain row's band |
| mim_value | \|C/C_schematic − 1\| of mim_array_m | ≤ 5% | an estimate of 3.4% for the plate's edges and TOP's lead, and a lost unit of the four reads 25% low |

`tests/passive_benches.test` runs both benches at tt on the kit's models,
with the schematics in place of the extracted cells, and holds each figure
within 2% of a hand calculation from the continuous models that signoff
simulates. Run at commit 47ae393, it printed these.

| figure | model's numbers | hand | simulated |
|---|---|---|---|
| R of res_high_po_array_m | 325 Ω/sq over l + 0.247 µm, one head of 345.83 Ω/sq | 34 067 Ω | 34 021 Ω |
| R of res_high_po_array_l | 2000 Ω/sq over l − 0.0592 µm, two heads of 188.2 Ω·µm/(w_eff + 1.41 µm) | 141 944 Ω | 141 940 Ω |
| C of mim_array_m | 2 fF/µm² over sides grown by 0.15 µm | 302.58 fF | 302.58 fF |

With the second terminal and the body of every segment swapped, the same
run reads 94% low, and each bench's own arithmetic is tested on plain
resistors and capacitors in both signs and just past its limit.

## Results

From `make test` at commit be27efe, which ends in `SIGNOFF OPEN`. The
passive cells below come from `make test` at commit 47ae393, which gave the
same figures for the cells above.

| cell | area (µm²) |
|---|---|
| nfet_array_s, _m, _l | 7.0152, 29.862, 209.96 |
| pfet_array_s, _m, _l | 7.9104, 31.89, 216.84 |
| mirror_s, _m, _l | 29.832, 81.203, 240.51 |
| pair_interdigitated_s, _m, _l | 27.55, 67.089, 116.64 |
| pair_common_centroid_s, _m, _l | 59.157, 67.089, 302.24 |
| ptap_ring_s, _m, _l | 9.4249, 104.06, 1335.9 |
| nwell_ring_s, _m, _l | 13.542, 120, 1419 |
| res_high_po_array_s, _m, _l | 115.02, 519.69, 452.1 |
| mim_array_s, _m, _l | 36.487, 774.12, 2988.3 |

| cell | devices | value at tt from the models' numbers above, worked by hand |
|---|---|---|
| res_high_po_array_s | 2 segments of high_po, 1.41 by 7 µm, in series | R2 of the divider, 3.8 kΩ |
| res_high_po_array_m | 18 such segments in series, 2 rows of 9 | R1 of the divider, 34.2 kΩ |
| res_high_po_array_l | 9 steps of 2 xhigh_po segments, 0.69 by 10 µm, 3 rows | 142 kΩ, for the bandgap |
| mim_array_s | one 5 µm unit | 53 fF |
| mim_array_m | 2 by 2 units of 6 µm in a dummy ring | 303 fF, for the compensation |
| mim_array_l | 3 by 3 units of 10 µm in a dummy ring | 1.85 pF |

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| nfet_current.id_error_pct | 0.127 | 0.228 | 0.068 |
| nfet_current.id_error_strong_pct | 3.08 | 2.51 | 3.78 |
| mirror.ratio_error_pct | 0.051 | 0.043 | 0.061 |
| res.r_high_error_pct | 0.577 | 0.485 | 0.687 |
| res.r_xhigh_error_pct | 0.067 | 0.058 | 0.078 |
| res.divider_error_pct | 0.283 | 0.238 | 0.336 |
| mim.capacitance_error_pct | 6.08 | 5.29 | 7.05 |

| figure | σ over 30 samples at tt | limit |
|---|---|---|
| mirror.ratio_deviation_pct | 2.81% | 3% |
| pair.offset_interdigitated | 3.36 mV | 4.6 mV |
| pair.offset_common_centroid | 2.86 mV | 4.6 mV |

The same mirror bench on the schematic (`signoff sim signoff/primitives.toml
mirror --schematic --samples 30` on the files of commit be27efe) gave a σ of
3.20%, over its 3% limit. The
extraction numbers its devices differently and so draws other samples, and
the gap between the two lies within the 13% sampling error of 30 samples.

signoff's faults check catches the removed ring and the removed dummies of
the pairs through `make check-layout`. It cannot judge the spacing cut,
because the planted li.3 error renames the drc item `pair_interdigitated_m`
to `pair_interdigitated_m/li.3`, so no item goes from pass to fail. That
fault stands on `signoff/pending` with a reason starting `tool:`, and
`tests/faults.test` stands in by building the planted pair_interdigitated_m
and finding li.3 and no other rule in Magic's DRC.

The resistor rows were first run on segments of 3.5 µm, where
res.r_high_error_pct read 1.006% at tt against its 1% limit (`signoff sim
signoff/primitives.toml res` on those sizes, not committed). Magic counts
each xpc head as contacts of 152 Ω, about 5.7 Ω a head, on top of the head
resistance that the model already holds, which the limit's estimate left
out. We lengthened the segments to 7 µm, where the heads also weigh less in
the divider's mismatch and temperature coefficient, and kept the limit.

mim_value reads over its 5% limit at every corner and stands open on
`signoff/pending` with a reason starting `tool:`. signoff's extraction
applies Magic's metal4 over metal3 overlap under the metal4 over each
mimcc, though the capm between them is the top plate and shields them.
`tests/passive_extract.test` fits that overlap from units of 6 and 12 µm
at 83 aF/µm², against the 84.03 aF/µm² of the kit's technology file, and
stands in for the row. With 4 × 34.2 µm² of it, 11.4 fF, taken from
signoff's reading, mim_array_m lies 2.3% from its schematic at tt, 2.0% at
ss_hot and 2.7% at ff_cold, as the test printed in `make test` at commit
c5ca187. Three layouts were tried with
`signoff sim signoff/primitives.toml mim`, the last two on trial files that
are not committed.

| layout of mim_array_m | tt | ss_hot | ff_cold |
|---|---|---|---|
| four 6 µm units under one metal4 plate, as drawn | 6.08% | 5.29% | 7.05% |
| four 6 µm units, each with its own metal4 0.18 µm inside the capm, joined by 1 µm bridges | 6.00% | 5.22% | 6.96% |
| one 12 µm unit in a dummy ring | 5.92% | 5.22% | 6.75% |

The bridges also broke met4.5a, whose halo of 0.4 µm around a wide plate
leaves the pieces at a bridge's two ends less than 0.4 µm apart. A smaller
mimcc would lower the reading only by hiding the top plate's resistance,
which the kit's model does not hold, so we do not take it.

`tests/wiring.test` checks the cause of the strong-inversion figure with a
second simulation at tt. With every wire resistance of the extraction set to
1 mΩ, the difference falls below 0.01%, and with the wires it lies between
2 and 5% and lowers the current.

## Sizing study

`make sizing` sizes every device of the front end before anything is
drawn. `sizing/gmid.spice` loads the kit's models once for each of tt at
27 °C, ss at 125 °C and ff at −40 °C and sweeps V_GS of nfet_01v8 and
pfet_01v8, 4 µm wide, at V_DS = 0.9 V and L of 0.15, 0.3, 0.5 and 1 µm. It
writes tables of I_D/W, g_m/I_D, f_T, g_ds/I_D, C_gg/W and g_mb/I_D into
`build/gmid/`, and for each device the channel and flicker noise at one
bias. `sizing/drain.spice` runs once for each of the eleven corners of
`signoff/frontend.limits.toml` and `signoff/frontend.corners-full.toml`
and writes drain tables of both types at L of 0.15, 0.5
and 1 µm over V_GS from 0.3 to 1.6 V and V_DS from 0.1 to 1.8 V into
`build/drain/`, two runs at a time beside `sizing/gmid.spice`. Each corner
has a run of its own, because every further corner loaded into one ngspice
took longer than the last.

`sizing/frontend.tcl` reads the tables with the corners and rows of the
limits and the kit's resistor, MiM and mismatch parameters, and writes
`sizing/frontend_sizes.spice`, the one source of sizes for the schematic
and the layout, and `sizing/report.md`. It fails when a prediction misses
its row at any of the three CI corners, or when a trim or the common-mode
loop leaves its range at any of the eleven. The model lives in files named
after its parts.

| file | part |
|---|---|
| `sizing/tables.tcl` | gm/Id and drain tables, interpolation |
| `sizing/kit.tcl` | limits, resistor, MiM and mismatch parameters of the kit |
| `sizing/circuits.tcl` | input pole, nodal solver, bandwidth and peaking |
| `sizing/bias.tcl` | mirrors at their drain voltages, the operating point of one half, the trims, mismatch and range checks |
| `sizing/design.tcl` | the sizes and the sizes file |
| `sizing/predictions.tcl` | every figure at a corner, in parts |
| `sizing/noise.tcl`, `sizing/distortion.tcl`, `sizing/budget.tcl` | the seed's expression (4), THD, the supply current |
| `sizing/report.tcl` | checks and report |

### Design

Each input node is the common source of M_amp and M_byp. A sink of 60
fingers of 5 µA at tt sets the input pair's g_m, and in bypass the decoder
adds 28 fingers so that a one-way 200 µA peak leaves margin at ss_hot. The
pair runs in weak to moderate inversion (g_m/I_D of 17 at tt), where the
pole g_m/(2π(2C_s + C_node)) gets the most from its current. Its gate sits
at the V_GS of a replica at the same current density over a 30 kΩ
res_high_po, which puts the input nodes near 0.28 V.

The x node drives the gate of a common-source nfet whose pfet load drives
the output device, a follower into R2. R1 = 9·R2 returns to x, and a MiM
from the gain node to x sets the closed loop's pole at A_f/(2π·R1·C_c),
where A_f is the follower's gain. A nulling resistor of 3.6 kΩ between
the gain node and the MiM turns the MiM's right-half-plane zero into a
left-half-plane one, near 1.7 GHz at ff_hot by a hand estimate of
1/(C_c·(R − 1/g_m)), and the gain stage's load carries 10
fingers against the 8 that its device's own current would ask for, which
raises the gain node's pole. Together they hold the peaking with the
wiring budget on the gain node (see Wiring budget). The outputs are pulled
up by pfet sources, a further boost in bypass, and a part that the output
common-mode loop drives from cmfb. That loop compares outp and outn with
0.98 V from a res_xhigh_po divider of 6 and 5 segments in two nfet pairs
of one finger each. One finger in place of two runs each pair at twice
the current density, and the divider carries 10 µA in place of 5, which
halves the impedance at vref. Both held cm_overshoot with the wiring
budget, where the sizes of commit cda0f48 read 21.0 to 26.5% at ff_cold,
sf_cold and ff_high_passives_cold in `make wired` run on them before the
tool was committed. The pairs' higher V_GS leaves the tails 3 to 35 mV
past their saturation edge at nine corners of eleven in `make sizing` at
commit 74f06da, and a vref 37 mV higher, which cleared them, raised
cm_overshoot to 28% at the cold corners in `make wired` on trial sizes
that are not committed, so the tails stand open on `signoff/pending`
until vref comes from a replica.

Every mirrored current is taken at its own drain voltage from the drain
tables. The sink at 0.28 V carries 282 µA where its fingers would give
300 µA at the diode's voltage, and the balance at x and at the outputs is
worked from the currents that flow.

The output device's current is V_x/R2 − 10·I_R1, a small difference of
large mirrored currents, so a servo sets it. A replica of one cm unit on
cmfb and a reference of one 5 µA finger meet at the servo node on an
11-unit MiM in series with R_z, whose zero lies at 17 MHz, which therefore holds
the common-mode loop's current at nine times the reference, 45 µA at tt.
The servo node drives two nfet trims of unit fingers, two beside the
8-finger leg of the pfet diode xbias, which biases the x sources, and one
beside the leg of obias, which biases the output sources. Each trim finger
carries 5 µA with its gate at nbias, its centre, and can go down to
nothing or up by far more, so it works in both directions. Both trims stay on in both modes, so no value is
held across a mode change. In amplifier mode the xbias trim acts ten times
more strongly on the output current than the obias trim, and in bypass,
where the x sources are off, the obias trim alone sets the outputs. xbias
and obias feed both halves, so the servo acts on common mode only and its
noise leaves the differential output. In amplifier mode the servo crosses
over near the pole that the xbias diode makes with the gates of the x
sources, and `sizing/report.md` gives its crossover and zero at each
corner. Before R_z was added, the switch bench's common-mode step rang
with a period of about 33 ns, in `signoff sim signoff/frontend.toml
switch --schematic` at commit ac1ebbc, and R_z's phase lead damps it. The
MiM's size sets two rows against each other. In `make wired` on trial
sizes that are not committed, with 14 units the start from a rail took
1.18 µs at ss_hot, against our own 1 µs, and with 9 units the common-mode
step overshot by 35% at ff_high_passives_cold. 11 units meet both at the six corners of `make
wired` and leave cm_overshoot 0.59 points over its limit at fs_hot in the
run of all corners (see Results on the schematic).

The gain node must carry the output device's gate above y, and on the
side that a large one-way input loads the output device carries its bias
plus ten times the input. y sits at 0.33 V, where the gate stays under
the gain load's saturation edge up to 23 µA of one-way input at ss_hot in
the sizing model. With y at the earlier 0.43 V the schematic reached 1%
THD at 18.5 µA of input at ss_hot, in `signoff sim signoff/frontend.toml
thd --schematic` at commit ebe1160.

The x sources' fingers are shifted until the need of the x trim is centred
over the eleven corners, and the output boost's until the obias trim's is,
and each trim gets the fingers that its widest need with three sigma of
mismatch asks for, with a tenth to spare. Sigma is each device's share of
the bias chain scaled by g_m/I_D over the square root of its area from
mirror_ratio_sigma of mirror_m, and for pfets by the kit's ratio of pfet to
nfet threshold mismatch, 5.856 to 3.356 mV·µm. The cm sources are 9 cm
units against a cmfb diode of 4, so the loop spans about 80 µA at tt and
its set point stands the 20 µA step of the cm_overshoot testbench and three
sigma above the bottom of its range.

The sizes and currents below come from `make sizing` at commit 74f06da.

| role | primitive | size | current at tt |
|---|---|---|---|
| M_amp and M_byp | pair_interdigitated, nfet | 18 fingers of 4 × 0.15 µm each | 282 µA, 413 µA in bypass |
| sink, bypass boost | nfet_array | 60 and 28 fingers of 1.4 × 1 µm | 282 µA, 131 µA |
| xbias and obias legs and diodes | nfet_array, pfet_array | 8 fingers of 1.4 × 1 µm and of 3.35 × 1 µm each | 45 µA each with its trim |
| x sources | pfet_array | 52 fingers of 3.35 × 1 µm on xbias | 319 µA |
| trims | nfet_array | two fingers on xbias and one on obias, of 1.4 × 1 µm, gate at the servo node | 5 µA a finger |
| gain stage, its load | pair_common_centroid, pfet_array | 4 fingers of 4 × 0.5 µm, 10 fingers of 3.35 × 1 µm | 48 µA |
| output device | nfet_array | 5 fingers of 4 × 0.15 µm | 325 µA |
| output sources | pfet_array | 51 and 17 fingers of 3.35 × 1 µm on obias, 9 of 1.75 × 0.5 µm on cmfb | 282, 94 and 43 µA |
| R2, R1 | res_high_po_array | 2 and 18 segments of 2.85 × 2.95 µm | 958 Ω, 8.63 kΩ |
| C_c and its nulling resistor | mim_array, res_high_po_array | one 4.7 µm unit, one 0.69 × 6.55 µm segment | 47 fF, 3.6 kΩ |
| common-mode pairs, tails | pair_common_centroid, nfet_array | 1 finger of 1.4 × 0.5 µm, 4 of 1.4 × 1 µm | 18.5 µA a pair |
| servo | mirror, mim_array, res_high_po_array | one finger each of reference, diode, mirror and replica, 11 units of 10 µm, R_z of one 0.69 × 7.65 µm segment | 5 µA |

`sizing/frontend_sizes.spice` lists the bias legs, the common-gate bias,
the divider and the decoder's switches as well, and `sizing/report.md`
says what each parameter sizes.

### Wiring budget

The schematic holds no wire, yet the compensation MiM of about 50 fF is
the size of one long one. `sizing/wiring.tcl` gives each node's wire, its
nets, metal, width and length from the floorplan of the Layout section of
the plan, each length holding the buses inside the primitive cells. Its
capacitance per µm is the width times the area capacitance plus twice the
perimeter and twice the sidewall capacitance of that metal in the kit's
Magic technology file, read when `make sizing` runs, a neighbour on each
side counted as ground.

| node | nets | metal | width | length per net | fF per µm | per net |
|---|---|---|---|---|---|---|
| input | inp, inn | met2 | 0.5 µm | 80 µm | 0.184 | 14.7 fF |
| x | x_p, x_n | met2 | 0.5 µm | 140 µm | 0.184 | 25.8 fF |
| gain | gain_p, gain_n | met1 | 0.3 µm | 60 µm | 0.177 | 10.6 fF |
| y | y_p, y_n | met1 | 0.3 µm | 40 µm | 0.177 | 7.1 fF |
| output | outp, outn | met2 | 0.5 µm | 200 µm | 0.184 | 36.9 fF |
| cmfb | cmfb | met2 | 0.3 µm | 120 µm | 0.181 | 21.7 fF |
| servo | servo | met1 | 0.3 µm | 60 µm | 0.177 | 10.6 fF |

Every node capacitance of the sizing model holds the budget.
`make wired` writes `build/netlist/frontend_wired.spice`, the schematic's
subcircuit with one capacitor to vss on each net of the budget, which is
generated and never signed off. It runs the ac testbench at C_s 1 and
2 pF, the switch and the servo testbenches on it with ngspice at tt,
ss_hot, ff_cold, sf_cold, ff_high_passives_hot and ff_high_passives_cold,
two runs at a time, each corner's models set up as the kit's own library
sections do. It holds every figure to its row of
`signoff/frontend.limits.toml` and our own servo_from_rails, prints a
line for each, and fails on a missed row, a missing figure or a failed
run. A missed row with a `logrex:wired:ROW` row on `signoff/pending` is
printed as open, and a pending row under which nothing misses fails the
run, as signoff does. `tclsh tools/wired.tcl full` runs all eleven
corners and the two crossings. `tests/wired.test` tests the budget against
a hand calculation of the capacitance per µm of met1 at 0.3 µm and met2 at
0.5 µm, the writer on a small subcircuit, a budget net that the
subcircuit lacks, garbled budgets and technology lines, the corner header,
each row just inside and just past its limits, the pending rows and one
kit run at tt. Once the layout exists the budget is compared with the
extraction's capacitance on each net and raised where it was low, which
stands on `signoff/pending`.

### Trims and the common-mode loop

`make sizing` at commit 74f06da gave these least margins over the eleven
corners, among the per-corner tables of `sizing/report.md`. A trim's
margin is the distance from its need with three sigma to the nearer end of
its range, and the loop's room is the distance from its current, less three
sigma of the set point, to the bottom of its range less the 20 µA step and
to its top.

| mode | trim need at tt | its three sigma | least trim margin | least room of the loop |
|---|---|---|---|---|
| amplifier | −1.15 µA | 17.7 µA | 36.2 µA at ss_hot | 2.28 µA at ss_cold |
| bypass | −2.83 µA | 23.8 µA | 9.82 µA at ss_hot | 2.20 µA at ss_cold |

The loop's room is thin at ss_cold, where the set point follows the 8.5 µA
iref down to 36 µA while the step stays 20 µA. At the CI corners the servo
crosses over at 37 to 92 MHz in amplifier mode and 2.1 to 5.4 MHz in
bypass, against the common-mode loop's 96 to 163 MHz, whose cmfb pole lies
1.6 to 1.8 times above it. Both crossovers are estimates from formulas, and no bench
measures a loop's gain, so they stand on `signoff/pending`. The switch and
servo benches hold what the loops do (see Front end).

`tests/sizing.test` runs one half's bias chain at tt as an ngspice deck of
kit devices with the sizes file's values (`tests/cases/bias_chain.spice`),
with test elements standing in for the two loops. In `make test` at commit
d45bf03 it printed these.

| figure | model | ngspice |
|---|---|---|
| sink | 282.2 µA | 279.4 µA |
| x source | 304.6 µA | 304.2 µA |
| output device | 325.6 µA | 323.1 µA |
| R1 | 24.55 µA | 24.80 µA |
| output source | 282.2 µA | 279.7 µA |
| cm source | 43.46 µA | 43.38 µA |
| gain load | 38.56 µA | 38.46 µA |
| x trim need | 2.39 µA | 0.64 µA |

Each current agrees within 2% and the need within 2 µA, the test's bounds.
A first try, on trial sizes that are not committed, drew each trim as four
fingers of 0.42 µm, where the kit's narrow-width threshold gave the deck's
trim 6% more current than the 4 µm table, and the needs differed by
4.4 µA. Trims of one unit finger, which match the
legs beside them, brought it within bounds.

### Predictions

`make sizing` at commit 74f06da gave these, among the tables of
`sizing/report.md`. Bandwidth, peaking and gain come from a nodal model of
one half with the operating points of the tables and junction capacitances
from the kit's cj. Noise is the seed's expression (4) in MOS form, with the
pair's voltage noise on 2·C_s + C_node, the white and flicker noise of the
sink and x sources, R1 and the output sources through the gain, in the
balanced form of the seed's section III. Bypass THD integrates both input
nodes through a 10 MHz period with the pair's current from the table, and
amplifier-mode THD takes the output current as ten times the input until
the weaker output device runs out of bias or the stronger one reaches its
ceiling, where its gate would take the gain node past the load's
saturation edge.

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| supply current, amplifier mode | 1.56 mA | 1.34 mA | 1.82 mA | ≤ 1.85 mA |
| supply current, bypass mode | 990 µA | 845 µA | 1.16 mA | ≤ 1.85 mA |
| input pole at C_s 2 pF | 217 MHz | 155 MHz | 309 MHz | |
| bandwidth at C_s 1 pF | 197 MHz | 143 MHz | 270 MHz | ≥ 100 MHz |
| bandwidth at C_s 2 pF | 158 MHz | 114 MHz | 220 MHz | ≥ 100 MHz |
| gain | 9.77 | 9.76 | 9.76 | 9 to 11 |
| noise, 1 kHz to 100 MHz | 105 nA | 108 nA | 106 nA | ≤ 600 nA |
| bypass one-way input at 1% THD | 340 µA | 262 µA | 430 µA | ≥ 200 µA |
| amplifier one-way input at 1% THD | 29.6 µA | 23.3 µA | 38.3 µA | ≥ 20 µA |
| dynamic range | 61.2 dB | 58.6 dB | 63.1 dB | goal 50 dB |

Every figure holds the wiring budget. Peaking stays at or below 0.12 dB. With the compensation MiM four times
larger the model gives 52.7 MHz at tt, and with every mirror doubled
2.98 mA, so both planned faults should fail their rows, and on the
schematic both do (see Front end). Bandwidth, noise, gain, supply current
and the one-way inputs at 1% THD are compared with the schematic's benches
under Front end. The trims' operating points and the loops' crossovers
stand on `signoff/pending`, since no bench measures them.

`tests/sizing.test` checks each method on a small circuit. In `make test`
at commit 46fba16 it printed these, and at commit d45bf03 the same.

| method | circuit | prediction | second simulation or hand calculation |
|---|---|---|---|
| input pole | the bare pair at 300 µA, ideal sinks, floating C_s 1 pF | 465 MHz | 482 MHz in `.ac` |
| input pole | the same at 2 pF | 235 MHz | 244 MHz in `.ac` |
| input pole | floating 2 pF between two 250 Ω | 159.15 MHz | 159.16 MHz in `.ac` |
| bypass THD | the bare pair at 440 µA, 400 µA pp one way | 1.55% | 1.46% in a transient |
| bandwidth, peaking | one RC pole, a second-order section of Q 2 | | within 1% of the closed forms |
| noise | one case written out in the test | 83.4 nA | 83.4 nA |

The table readers fail on a missing, short or garbled table, and the drain
table reader on a grid with a point missing or twice. The interpolation is
tested on rising and falling points, the budget check just over and under
1.85 mA in either mode with the modes in both orders, each trim and loop
check just past each end of its range, and the pick of the worst corner on
unequal margins in both orders.

## Front end

### Schematic

`xschem/frontend.sch` draws the front end from the kit's sky130_fd_pr
symbols, 40 nfets, 29 pfets, 58 resistor segments and 3 MiMs, every pin on
a labelled net. `xschem/frontend.sym` carries the ports in the
subcircuit's order.

| port | direction | description |
|---|---|---|
| inp, inn | in | differential input current |
| outp, outn | out | differential output current into a floating load, common mode near 0.97 V |
| mode | in | 0 for amplifier mode, vdd for bypass |
| iref | in | reference current sunk by the block, 10 µA nominal, and the gate of every nfet mirror |
| vdd | supply | 1.8 V |
| vss | ground | the one ground |

The schematic's sections follow the sizing study.

- Bias mirrors. iref is the drain of the diode Mbias, so it is the nbias
  of the sizing study. Legs on it feed the pfet diodes pbias, xbias and
  obias, and the two trims sit beside the legs of xbias and obias with
  their gates on the servo node.
- Input switch and sinks. M_amp carries each input to its `x` node and
  M_byp to its output, each 18 fingers, over a sink of 60 fingers and a
  bypass boost of 28.
- Amplifier. The gain device drives the output device, a follower into
  R2. R1 of 18 segments returns to `x`, and C_c runs from the gain node to
  `x`.
- Output sources and the common-mode loop. Each output has its fixed
  sources on obias, the bypass boost on obias and the cm sources on cmfb.
  The two pairs compare the outputs with vref from a res_xhigh_po divider.
- Servo. The replica on cmfb and the reference leg meet on the servo node,
  which goes through R_z to its MiM of 14 units.
- Mode decoder. Two inverters give `amplifier`, high in amplifier mode,
  and `bypass`. Each switched gate has a transmission gate from its bias
  and a device that turns it off. The gates of M_amp and M_byp take vcg or
  vss, the boost sinks iref or vss, the x sources and gain loads their bias
  or vdd, and the source boost obias or vdd. An nfet on each gain node
  turns the output device off in bypass.

`xschem/xschemrc` sources the kit's xschemrc, adds `xschem/` to the
symbol path and loads `xschem/sizes.tcl`. Every width, length and count
of the schematic is an attribute such as `tcleval([logrex::size
sink_fingers])`, which reads `sizing/frontend_sizes.spice` at netlisting,
so an edit of the sizes file moves the schematic at the next
`make netlist`. Open it with

    xschem --rcfile xschem/xschemrc xschem/frontend.sch

The resistor strings are vectored instances such as `R1_p[17:0]`, whose
counts are drawn, because xschem cannot take an instance's width from
Tcl. `tests/frontend_netlist.test` holds each string to the sizes file's
segments and length, and each role's width, length and count to its
parameters.

Each MOS instance carries `mult` and `m` of equal value, and each MiM
`MF` and `m`. The kit divides mismatch by the square root of `mult`, and
`m` multiplies the device, so a 60-finger sink has the spread of 60
fingers, as in the extraction. The kit's symbols write only `m` into an
LVS netlist, so every instance overrides `lvs_format` with the kit's full
format.

`make netlist` writes `build/netlist/frontend.spice` with
`set lvs_netlist 1`, without which xschem comments out the `.subckt` line,
and the testbenches without it. xschem writes `?` for an attribute it
cannot evaluate and still exits 0, so `tools/check_netlist.tcl` then
fails on any `?`, any `tcleval` left in a line and any net that xschem
named itself, which is a pin without a label.

### Testbenches

Each testbench drives the inputs from a floating current source `Iin`
from `inn` to `inp` with C_s = {cs} across them, loads the outputs with one
1 kΩ between `outp` and `outn` and nothing else but the switch bench's two
step sources, and sinks {iref} into
`iref` from a supply of its own, so that −i(vdd) counts only the block's
current. Each runs one ngspice with one thread and prints its figures in
base SI units.

| testbench | what it runs | prints |
|---|---|---|
| `xschem/tb_ac.sch` | `.ac` from 100 kHz to 10 GHz at 40 points a decade, at mode 0 and then with `mode` at vdd | gain_amp, bw_amp, peaking_amp, gain_byp |
| `xschem/tb_op.sch` | `.op` at mode {mode} | idd, vocm, iout_off |
| `xschem/tb_noise.sch` | `.noise` of v(outp, outn) from `Iin`, 1 kHz to 100 MHz at 100 points a decade, amplifier mode | in_rms, in_density_10meg |
| `xschem/tb_cs.sch` | `.ac` as in tb_ac in amplifier mode, at C_s 1 pF and then 2 pF | bw_1p, bw_2p, bw_change_pct |
| `xschem/tb_thd.sch` | a 10 MHz sine from `Iin`, each amplitude of a list in turn by `alterparam`, bipolar and one-way in bypass and one-way in amplifier mode | iin_pp_1pct, iin_pp_1pct_dc, iin_pp_1pct_amp, and THD at each step |
| `xschem/tb_switch.sch` | 10 µA from `Iin`, a `.op` in each mode, `mode` switched each way with a 100 ps edge, then 20 µA stepped into both outputs in each mode | settle_s, glitch_pct, iout_amp, cm_excursion_v, cm_overshoot_pct |
| `xschem/tb_servo.sch` | 10 µA from `Iin`, the servo node started at vss and at vdd by `.ic`, in each mode | servo_settle_s |

Gain is v(outp, outn) / (1 kΩ · I_in), the real part at 100 kHz, so a
gain that inverts prints negative. bw_amp is the first frequency where the
magnitude falls to 1/√2 of its 100 kHz value, and peaking_amp is the
largest magnitude over that value in dB. iout_off is v(outp, outn) / 1 kΩ.

in_rms is the square root of the input-referred density squared,
integrated over the sweep. ngspice's own `inoise_total` divides each
step's output noise by the gain at one end of the step, and on a 10 kΩ
across the inputs, whose pole with C_s lies at 8 MHz, it read 5.2% high at
20 points a decade. On the front end at tt the two differ by 0.07%.

bw_change_pct is 100·|bw(2 pF) − bw(1 pF)| / bw(1 pF), so a rise and a
fall read alike.

tb_thd runs each amplitude for two periods of 10 MHz to settle and two
more that it reads, on a 0.1 ns grid from `linearize`. Its own DFT over
those whole periods takes the fundamental and harmonics 2 to 9 of the
differential output current, without the DC term. The one-way sweeps ride
the sine on a DC of half its peak-to-peak, so the input runs from 0 to its
peak. Each sweep's figure is the first step whose THD reaches 1%,
interpolated linearly from the step below, or from zero at the first step,
which reads below the crossing. A sweep that reaches no 1% prints its
largest step as a lower bound. ngspice's `reset` drops an `alter` of
`Vmode`, so the mode is set again after each one and read back, and a
step whose source or mode reads wrong voids its sweep.

| list | CI, peak to peak | datasheet, `-D thd=tb_thd_full` |
|---|---|---|
| bypass, bipolar and one-way | 100 to 400 µA in 7 steps | 20 µA to 2 mA in 18 steps |
| amplifier mode, one-way | 10 to 50 µA in 7 steps | 2 to 200 µA in 16 steps |

The amplifier-mode list of the datasheet ends at 200 µA, which gives the
same output currents as 2 mA in bypass. `tools/thd_full.tcl` writes
`build/netlist/tb_thd_full.spice` at `make netlist`, the same deck with
the datasheet's lists.

tb_switch takes each mode's final output current from a `.op`, never from
the transient's end. In each direction `settle_s` is the time from the
edge after which the current stays within 1% of the new mode's `.op`
value, and the worse direction is printed. It prints no `settle_s` when
any point of the last 10% of the 3 µs transient lies more than 0.2% from
that value, and says why in a line of its own. glitch_pct is the largest
excursion beyond the two `.op` levels over their difference.
cm_excursion_v is the largest distance of the outputs' common mode from
the new mode's `.op` common mode after the edge, in the worse direction,
and it is not printed when a transient ends early or an `.op` common mode
is zero. For the common-mode step the final value comes from a `.op` with the 20 µA
injected. The first peak is the largest deviation from it, and
cm_overshoot_pct is the largest swing past the final value on the other
side after that peak, over the peak, in the worse mode. The two injection
sources are the only elements on the outputs besides the load, and the
load test holds them to zero at DC and to equal steps.

tb_servo starts the servo node at each rail with `.ic`, set through
`alterparam`, in each mode. For each start and mode it takes the time to
within 1% of the mode's `.op` output current and the time to within 1% of
the mode's `.op` common mode, with the same rule on both tails, and the
later of the two, because in bypass the output current is the input
passed through and shows nothing of the servo. It prints the worst over
the starts and modes. Our own row servo_from_rails in
`signoff/frontend.toml` holds it to 1 µs, the same as mode_switch.

### Results on the schematic

`signoff run signoff/frontend.toml` holds the schematic's netlist to
every row that these benches measure, at tt, ss_hot and ff_cold, and ends
in `SIGNOFF OPEN`. Each row stands on `signoff/pending` for its
extraction, which waits for the layout, and cm_excursion also for its
miss. The schematic's figures come from `signoff run
signoff/frontend.toml` at commit 74f06da, and the wired column from
`make wired` on the same files, the worst of tt, ss_hot, ff_cold,
sf_cold, ff_high_passives_hot and ff_high_passives_cold with the wiring
budget.

| row | where | tt | ss_hot | ff_cold | wired, worst | limit |
|---|---|---|---|---|---|---|
| gain | C_s 1 and 2 pF | 9.640 | 9.597 | 9.652 | 9.590 to 9.704 | 9 to 11 |
| gain_bypass | C_s 1 and 2 pF | 0.972 | 0.967 | 0.974 | 0.967 to 0.979 | 0.9 to 1.1 |
| bandwidth | C_s 1 pF | 202 MHz | 150 MHz | 268 MHz | 137 MHz at ff_high_passives_hot | ≥ 100 MHz |
| bandwidth | C_s 2 pF | 157 MHz | 116 MHz | 206 MHz | 106 MHz at ff_high_passives_hot | ≥ 100 MHz |
| peaking | C_s 1 pF | 0.02 dB | 0.00 dB | 0.11 dB | 0.33 dB at ff_cold | ≤ 1 dB |
| peaking | C_s 2 pF | 0.00 dB | 0.00 dB | 0.06 dB | 0.21 dB at ff_cold | ≤ 1 dB |
| noise | | 100.8 nA | 103.3 nA | 103.1 nA | | ≤ 600 nA |
| supply_current, supply_reserve | amplifier mode | 1.549 mA | 1.315 mA | 1.832 mA | | ≤ 2 mA, ≤ 1.85 mA |
| supply_current, supply_reserve | bypass | 0.982 mA | 0.834 mA | 1.160 mA | | ≤ 2 mA, ≤ 1.85 mA |
| output_cm | amplifier mode | 0.950 V | 0.945 V | 0.953 V | | 0.7 to 1.1 V |
| output_cm | bypass | 0.950 V | 0.946 V | 0.953 V | | 0.7 to 1.1 V |
| thd_input | bipolar, bypass | ≥ 400 µA | ≥ 400 µA | ≥ 400 µA | | ≥ 200 µA |
| thd_input_unipolar | one-way, bypass | 350 µA | 272 µA | ≥ 400 µA | | ≥ 200 µA |
| thd_amplifier | one-way, amplifier mode | 30.1 µA | 24.8 µA | 33.4 µA | | ≥ 20 µA |
| switch_level | amplifier mode, 10 µA in | 96.4 µA | 95.9 µA | 96.5 µA | 95.9 to 97.0 µA | 90 to 110 µA |
| mode_switch | worse direction | 83 ns | 157 ns | 68 ns | 157 ns at ss_hot | ≤ 1 µs |
| cm_overshoot | worse mode | 7.4% | 10.4% | 9.3% | 17.6% at ff_high_passives_cold | ≤ 20% |
| cm_excursion | worse change | 0.854 V | 0.858 V | 0.861 V | 0.859 V at ss_hot | ≤ 0.3 V, missed |
| servo_from_rails, our own | worst start and mode | 654 ns | 920 ns | 476 ns | 929 ns at ss_hot | ≤ 1 µs |

A figure marked ≥ is the largest step of the CI list, which reached no
1% THD. In 30 mismatch samples at tt the gain ran from 9.571 to 9.731,
which meets gain_mismatch.

cm_excursion misses at every corner. The decoder switches the gates of
the common-gate pair and of the switched mirrors from bias nodes of a few
µA, so the new path's gates take about 60 ns to rise while the old path's
fall in 1 ns, and the outputs run to vdd without a sink. `doc/design_review.rst`
gives the probes of other decoders (finding W4), and the row, its wired
run and the planned fault of break before make stand on
`signoff/pending`.

The stretch rows miss and stand on `signoff/pending` with their figures.
bandwidth_220 reads 116 MHz at ss_hot with 2 pF. bw_change reads 22.2 to
22.9%, because the common-gate pair's input pole, which falls as C_s
grows, is one of the two poles that set the bandwidth. offset_sigma reads
a sigma of 14.0 µA, since the block has no offset loop. signoff computes
the dynamic-range goal only on the extraction, so `tools/stretch_rows.tcl`
takes the locked expression on the schematic's worst figures in its
stead, min(272 µA, 400 µA) / (2√2 · 103.3 nA) = 930, or 59.4 dB, over the
50 dB goal.

glitch_pct, which no row holds, reads 74% at tt, 66% at ss_hot and 98%
at ff_cold, against 155 to 184% at commit 867fbe3 before the nulling
resistor and the one-finger common-mode pairs.

The thinnest margins at these corners are the servo's start from a rail
at ss_hot, 80 ns under 1 µs, and the supply current at ff_cold, 18 µA
under 1.85 mA. With the wiring budget at all eleven corners and the two
crossings of the passives, `tclsh tools/wired.tcl full` on the same files
reads every binding row within its limit but cm_excursion, up to 0.879 V at fs_hot, and cm_overshoot, 20.59% at fs_hot, which stands on `signoff/pending`. Its worst peaking is 0.52 dB at ff_hot and its least bandwidth 106 MHz at ff_high_passives_hot. At the crossing ss_cold_low_supply the servo's start from
vss settles in 1.021 µs against 1 µs, which stands on `signoff/pending`.
`doc/corners.md` holds the eleven corners and the crossings of the sizes
before this wiring budget.

`tests/frontend_predictions.test` compares the sizing study with these
figures at tt. Bandwidth and noise must agree within a factor of 2, gain
within 3%, supply current within 5% and the one-way inputs at 1% THD
within a factor of 1.5, and all agree far closer. In `make test` at
commit eb8186d it printed these.

| figure | sizing study | schematic |
|---|---|---|
| bandwidth at C_s 1 pF | 204.5 MHz | 205.1 MHz |
| bandwidth at C_s 2 pF | 163.6 MHz | 161.3 MHz |
| noise | 104.9 nA | 100.7 nA |
| gain | 9.769 | 9.642 |
| bypass gain | 0.990 | 0.972 |
| supply current, amplifier mode | 1.532 mA | 1.528 mA |
| supply current, bypass | 0.990 mA | 0.980 mA |
| one-way bypass input at 1% THD | 339.8 µA | 350.8 µA |
| one-way amplifier-mode input at 1% THD | 29.0 µA | 30.2 µA |

The study's nodal model gives less peaking than the schematic, 0.09 dB
against 0.33 dB at tt with 1 pF, and no test holds it.

### Faults of the schematic

`signoff/frontend.toml` plants three faults, each a patch in
`tests/faults/` rebuilt by `make netlist`. All three are caught in
`signoff run signoff/frontend.toml` at commit 74f06da. The fault of a
decoder turned back to break before make waits on `signoff/pending` for
a decoder that meets cm_excursion.

| fault | patch | row | figure under the fault |
|---|---|---|---|
| decoder outputs swapped | `decoder_swapped.patch`, on the schematic | gain | 0.967 at ss_hot |
| compensation MiM four times larger | `mim_times_four.patch`, on the sizes file | bandwidth | 38.8 MHz at ss_hot with 2 pF |
| master bias mirror doubled | `master_mirror_doubled.patch`, on the sizes file | supply_current | 3.41 mA at ff_cold in amplifier mode |

### Tests of the benches

`tests/frontend_benches.test` runs each testbench's deck as xschem wrote
it with the `frontend` subcircuit replaced by a small circuit of known
answer from `tests/cases/frontend_*.spice`. `tests/frontend_thd.test` and
`tests/frontend_switch.test` do the same for the thd, switch and servo
benches. In `make test` at commit eb8186d they printed these.

| method | circuit | closed form | testbench |
|---|---|---|---|
| bandwidth, peaking | one pole at 150 MHz | 150 MHz, 0 dB | 150.005 MHz, 0 dB |
| bandwidth, peaking | second-order section of Q 2 at 100 MHz | 148.45 MHz, 6.301 dB | 148.58 MHz, 6.296 dB |
| bandwidth, peaking | the same of Q 0.9 | 120.56 MHz, 0.688 dB | 120.60 MHz, 0.687 dB |
| noise integration | 10 kΩ across the inputs at 27 °C | 1.28748 pA/√Hz, 12.8747 nA | 1.28748 pA/√Hz, 12.8747 nA |
| 1% THD crossing | cubic source, bipolar in bypass | 394.1 µA | 393.7 µA |
| 1% THD crossing | cubic source, one-way in bypass | 160.2 µA | 158.9 µA |
| 1% THD crossing | cubic source, one-way in amplifier mode | 32.04 µA | 31.79 µA |
| settling | RC of 100 ns, levels 10 and 20 µA | τ·ln(100) = 460.5 ns | 460.6 ns |
| overshoot | second-order common mode, ζ 0.3 | 37.23% | 37.24% |
| overshoot | second-order common mode, ζ 0.6 | 9.478% | 9.482% |
| bw_change | 500 Ω across C_s, 1 and 2 pF | 50% | 50% within 1% |

Further cases hold the sign of gain_amp and gain_byp on a gain of each
sign and on a circuit whose gain follows `mode`, idd on a resistor that
draws from vdd and a source that pushes into it, vocm and iout_off on
outputs held at known voltages, and the load check on all three decks and
on copies with a source or a second resistor on an output. A deck without
its `.control` block or its `frontend` subcircuit fails. The cs bench reads
a rise from 100 to 130 MHz as 30% and a fall from 130 to 100 MHz as 23.1%.
The thd bench reads under 0.01% on a linear circuit and prints its
largest step, prints the interpolation from zero when the first step
already distorts, and prints no figure for a dead output, a list word that
is no number, a list that goes down or a transient cut short. The switch
bench prints no `settle_s` for an RC step with a 5% tail of 5 µs, prints
it for a tail of 0.19% of the `.op` level and not for 0.21%, reads no
overshoot on a first-order step and the undershoot over the peak on a
bump that returns to its start. On a common mode that carries bumps of
0.2 and 0.1 V after the two mode changes, in both orders, the switch bench
prints the larger as cm_excursion_v within 2% of the closed form, reads no
excursion on a common mode that the change leaves still, and prints none
for a dead output, undriven outputs or a transient cut short. A transient
cut short prints no glitch_pct either, and a common mode that the
injected step moves by no more than rounding prints no cm_overshoot_pct. The servo
bench reads the later of the current's and the common mode's settling,
each within 5% of τ·ln of its start with either one the later, and prints
no servo_settle_s when the common mode's tail lies 0.21% off or its `.op`
value is zero. The load test lets the switch bench's two injection
sources through only at zero DC and with equal steps.

`tools/stretch_rows.tcl` reads `build/signoff/frontend/report.json` and
fails when a stretch row or the dynamic-range goal that is not met has no
`logrex:stretch:frontend.ROW` row on `signoff/pending`, or a met one still
has one. `tests/stretch_rows.test` runs it on its own cases of each kind
and on the real report.

## Tools

The project needs these, used where they lie. `.ci/run` checks each one,
prints its version and stops with a message when one is missing.

| tool | version seen |
|---|---|
| signoff | 1.6c |
| magic | 8.3.629 |
| netgen | 1.5.321 |
| ngspice | 45 |
| xschem | 3.4.7 |
| openvaf | OpenVAF-reloaded |
| klayout | 0.30.8 |
| tclsh | 8.6.16 with tcllib 2.0 (json, csv, tcltest) |
| make | 4.4.1 |
| patch | GNU patch 2.8 |

The sky130A kit is found under `$PDK_ROOT`. `.ci/run` installs the Debian
packages make, tcl, tcllib and patch when one is missing. gnuplot-nox, which the
datasheet will need, is served by Debian and is not installed until the
datasheet exists.

## CI

`.ci/run` checks the tools, runs `make test` and prints `signoff/pending`.
`make test` runs `make sizing` and `make wired` too, and
`tests/sizing.test` fails when the sizes file it writes differs from the
committed one. On a clean clone of commit dc09cee beside the shared lock,
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` passed in 873 s of
wall time on two cores, against the 60 minutes allowed, and closed with
577 passed, 0 failed. That run holds every testbench of the front end's
schematic and its faults and `make wired` at six corners, and the front
end's signoff took 313 s of it, 291 s for its rows and 22 s for its
faults. Commit d5b71f8, before the wiring budget, took 616 s the same way. Commit 5519902 took 607 s the
same way. On the files of commit 5519902,
`taskset -c 0,1 tclsh tests/all.tcl` took 105 s, under the 2 minutes
that the suite may take. Commit 4da044c, with the ac, op and noise
benches only, took 420 s, commit bb736bc 393 s, and commit ac5ca08,
before the front end, 309 s. Commit
eedacac took 251 s, and in its
clone `taskset -c 0,1 make sizing`, with its drain tables at all eleven
corners, took 144 s, so the eleven corners stay in `make sizing`. Commit b006466, before the drain tables, took 294 s
for the whole run.
