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
| sizing study | `make sizing` writes `sizing/frontend_sizes.spice` and `sizing/report.md` with the wiring budget of `sizing/wiring.tcl` on every node, every prediction within its row at tt, ss_hot and ff_cold, the servo's trims and the common-mode loop within their ranges and every device's saturation margin checked at all eleven corners (see Sizing study) |
| front-end schematic | `xschem/frontend.sch` and its symbol, every size from the sizes file, held in CI to every row of the specification but area at tt, ss_hot and ff_cold, every binding row met, the rows of the ac, switch and servo benches met with the wiring budget at six corners as well, and three stretch rows missed (see Front end) |
| front-end testbenches | ac, op, noise, cs, thd, switch and servo drawn, and run by `make wired` on the schematic's subcircuit with the wiring budget at six corners |
| front-end layout | `layout/frontend.tcl` draws it from the primitives, DRC, LVS and extraction pass in CI, and `make check-layout` covers it. Every testbench on the extraction takes hours, so it stands outside CI, where cm_excursion misses at the three CI corners and the THD rows are not measured yet (see Layout and Results on the extraction) |
| front-end views, bandgap | not built yet |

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
`signoff/pending`. `make signoff` runs the primitives, the front end's
testbenches on its schematic as `signoff run signoff/frontend.toml -D
view=-schematic -D layout=`, and its layout's lock, drc, lvs and pex as
`signoff run signoff/frontend.toml --only lock,drc,lvs,pex`. `make
signoff-extraction` is the front end's full sign-off, every testbench on
the extraction and every fault, which CI does not run. Other targets are
`layout`, `netlist`, `signoff`, `sizing`, `wired`, `check-layout`, `plot`
and `clean`. `make wired` runs the ac,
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

Each input node is the common source of M_amp and M_byp. A sink of 52
fingers of 5 µA at tt sets the input pair's g_m. The pair runs in weak to
moderate inversion, where the pole g_m/(2π(2C_s + C_node)) gets the most
from its current. Its gate sits at the V_GS of a replica at the same
current density over a 30 kΩ res_high_po, which puts the input nodes near
0.28 V. In bypass a further 21 fingers join the sink, so that a one-way
200 µA peak leaves margin at ss_hot.

The x node drives the gate of a common-source nfet whose pfet load drives
the output device, a follower into R2. R1 = 9·R2 returns to x, and a MiM
from the gain node to x sets the closed loop's pole at A_f/(2π·R1·C_c),
where A_f is the follower's gain. A nulling resistor of 14.3 kΩ between
the gain node and the MiM turns the MiM's right-half-plane zero into a
left-half-plane one, and the gain stage's load carries 10 fingers, which
raises the gain node's pole. Together they hold the peaking with the wire
that the layout puts on the gain node, about five times the wiring budget
(see Layout). The targets of 515 MHz for the loop's pole and 14.3 kΩ for
the nulling resistor are set on the extraction, between the peaking at
ff_cold with C_s 1 pF and the bandwidth at the crossing
ff_high_passives_hot with 2 pF.

R2 of both halves returns to one node, ytail, and a tail of 128 unit
fingers draws from it. The divider still sets a differential gain of ten,
since ytail is a virtual ground for the differential signal, but the output
devices' common-mode current is the tail's current less I_R1. A current
taken from x therefore comes back out of the output device one for one, and
not ten for one, as it did when R2 ran to vss. This is what lets the mode
change keep the outputs' sink.

- The x source is split. Two fingers on xbias feed x in both modes. The
  other 43, about the input sink's current, feed a node ps, from which a
  pfet pair steers them into x in amplifier mode and into y in bypass.
- A copy of the common-gate pair, three fingers of the pair's 18 on a copy
  sink of 8 fingers, takes the same two gates and draws its current through
  two pfet diodes. The diodes set the steering pair's gates, so the steering
  follows the common-gate pair's split as it happens. The diodes hang from
  vdd through Rshift of 6.2 kΩ, which keeps ps near 1.53 V and the steered
  source in saturation. A bleed of one finger keeps each diode just on, and
  a pull-up parks the idle diode at Rshift's foot, so that the idle steering
  device stays off even with its drain above ps.
- The boost of 21 fingers is never switched off. Two nfet switches steer it
  into ytail in amplifier mode and into the input node in bypass.
- The amplifier stays on in bypass, where its output device carries about
  48 µA at tt.

The output sink, the output device's current plus M_byp's, is then the
tail's current plus the input sink and the boost less the x sources, the
same in both modes and at every instant of the change, whatever the split
of the common-gate pair, the steering or the boost. The outputs are pulled
up by pfet sources on obias and by a part that the output common-mode loop
drives from cmfb. That loop compares outp and outn with vref in two nfet
pairs of two fingers each. vref is the V_GS of a pair device's replica at
5 µA over R_vref, one res_xhigh_po segment of 18 µm, so each tail keeps
I_vref·R_vref, about 0.23 V, of headroom however the pairs' V_GS and the
supply move. The outputs' common mode follows the replica's V_GS.

Every mirrored current is taken at its own drain voltage from the drain
tables, and the balance at x and at the outputs is worked from the currents
that flow.

The servo holds the common-mode loop's current at its set point. A replica
of one cm unit on cmfb and a reference of one 5 µA finger meet at the servo
node on an 11-unit MiM in series with R_z, which therefore holds the loop's
current at nine times the reference, 45 µA at tt. The servo node drives two
nfet trims of one unit finger each, one beside the 4-finger leg of the pfet
diode xbias, which biases the x sources, and one beside the leg of obias,
which biases the output sources. Both act in both modes, and since the
output sink does not change with the mode, the servo's node stands at
nearly the same voltage in both, 0.753 and 0.754 V at tt in the sizing
model. xbias and obias feed both halves, so the servo acts on common mode
only and its noise leaves the differential output.

The output devices, 19 fingers, carry the input sink and the boost plus
about 45 µA, so that the amplifier keeps its operating point in bypass.
The study sizes the output sources for the least of that margin over the
eleven corners, 35 µA, and `sizing/report.md` gives it with three sigma of
mismatch at each corner. The tail is sized for 15 µA in R1, which puts y
near 0.56 V and the gain node near 1.39 V at tt, under the gain load's
saturation edge at every corner.

The sizes and currents below come from `make sizing` at commit 3be36c7.

| role | primitive | size | current at tt |
|---|---|---|---|
| M_amp and M_byp | pair_interdigitated, nfet | 18 fingers of 4 × 0.15 µm each | 241 µA, 340 µA in bypass |
| sink, boost | nfet_array | 52 and 21 fingers of 1.4 × 1 µm | 241 µA, 100 µA |
| boost switches | nfet_array | 2 × 0.15 µm to ytail and to the input node | |
| xbias and obias legs and diodes | nfet_array, pfet_array | 4 fingers of 1.4 × 1 µm and of 3.35 × 1 µm each | 25 µA each with its trim |
| x sources | pfet_array | 2 and 43 fingers of 3.35 × 1 µm on xbias | 12 and 247 µA |
| steering pair | pfet_array | 4 fingers of 4 × 0.15 µm, into x and into y | 247 µA in one of them |
| copy of the common-gate pair, its sink | pair_interdigitated, nfet_array | 3 fingers of 4 × 0.15 µm each, 8 fingers of 1.4 × 1 µm | 37 µA |
| copy diodes, bleeds, pull-ups | pfet_array, nfet_array | one finger of 3 × 0.15 µm, of 1.4 × 1 µm and of 1 × 0.15 µm each | 37 and 5 µA |
| Rshift | res_high_po_array | one 0.69 × 12 µm segment | 6.2 kΩ |
| trims | nfet_array | one finger each on xbias and obias, of 1.4 × 1 µm, gate at the servo node | 5 µA a finger |
| gain stage, its load | pair_common_centroid, pfet_array | 16 fingers of 4 × 0.5 µm, 10 fingers of 3.35 × 1 µm | 48 µA |
| output device | nfet_array | 19 fingers of 4 × 0.15 µm | 387 µA, 48 µA in bypass |
| tail on ytail | nfet_array | 128 fingers of 1.4 × 1 µm | 609 µA for both halves |
| output sources | pfet_array | 57 fingers of 3.35 × 1 µm on obias, 9 of 1.75 × 0.5 µm on cmfb | 346 and 45 µA |
| R2, R1 | res_high_po_array | 2 and 18 segments of 2.85 × 0.74 µm | 455 Ω, 4.10 kΩ |
| C_c and its nulling resistor | mim_array, res_high_po_array | one 4.85 µm unit, one 0.69 × 29.25 µm segment | 50 fF, 14.3 kΩ |
| common-mode pairs, tails | pair_common_centroid, nfet_array | 2 fingers of 1.4 × 0.5 µm, 4 of 1.4 × 1 µm | 18 µA a pair |
| vref replica, its source, R_vref | nfet_array, pfet_array, res_high_po_array | a pair device, one 3.35 × 1 µm finger on pbias, one 0.69 × 18 µm xhigh_po segment | 4.9 µA |
| servo | mirror, mim_array, res_high_po_array | one finger each of reference, diode, mirror and replica, 11 units of 10 µm, R_z of one 0.69 × 7.65 µm segment | 5 µA |
| vcg capacitor | nfet_array | 16 fingers of 4 × 4 µm, gate on vcg | |

`sizing/frontend_sizes.spice` lists the bias legs, the common-gate bias
and the decoder's devices as well, and `sizing/report.md` says what each
parameter sizes.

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

`make sizing` at commit bf8d376 gave these least margins over the eleven
corners, among the per-corner tables of `sizing/report.md`. The servo has
one need, the current that it must add to the x sources and the output
sources together. Since the output sink does not change with the mode, the
need is the same in both modes, within 6.5 µA at every corner. A trim's
margin is the distance from the need with three sigma to the nearer end of
its range, and the loop's room is the distance from its current, less
three sigma of the set point, to the bottom of its range less the 20 µA
step and to its top.

| mode | need at tt | its three sigma | least trim margin | least room of the loop |
|---|---|---|---|---|
| amplifier | −2.92 µA | 32.7 µA | 63.9 µA at ss_hot | 2.16 µA at ss_cold |
| bypass | −1.77 µA | 32.8 µA | 65.9 µA at ss_hot | 2.15 µA at ss_cold |

The loop's room is thin at ss_cold, where the set point follows the 8.5 µA
iref down to 36.0 µA while the step stays 20 µA. At the CI corners the
servo crosses over at 6.5 to 16.2 MHz in both modes, with its zero at 12.5
to 23.4 MHz, against the common-mode loop's 117 to 209 MHz, whose cmfb
pole lies 1.2 to 1.5 times above it. Both crossovers are estimates from
formulas, and no bench measures a loop's gain, so they stand on
`signoff/pending`. The switch and servo benches hold what the loops do
(see Front end).

`tests/sizing.test` runs one half's bias chain at tt in each mode as an
ngspice deck of kit devices with the sizes file's values
(`tests/cases/bias_chain.spice`), with test elements standing in for the
common-mode loop and the servo. In `make test` at commit bf8d376 it
printed these. The deck holds half the tail on ytail, and the table gives
the whole tail.

| figure | amplifier mode, model | ngspice | bypass, model | ngspice |
|---|---|---|---|---|
| sink | 241.5 µA | 242.3 µA | 241.9 µA | 242.7 µA |
| boost | 99.97 µA | 98.88 µA | 97.69 µA | 96.29 µA |
| static x source | 12.20 µA | 12.18 µA | 12.23 µA | 12.20 µA |
| steered x source | 246.7 µA | 247.7 µA | 247.8 µA | 248.5 µA |
| R1 | 17.48 µA | 17.55 µA | 12.23 µA | 12.20 µA |
| tail on ytail | 609.3 µA | 609.8 µA | 616.5 µA | 616.8 µA |
| output source on obias | 344.0 µA | 343.1 µA | 344.7 µA | 343.5 µA |
| cm source | 43.14 µA | 43.18 µA | 43.14 µA | 43.18 µA |
| gain load | 47.78 µA | 47.83 µA | 48.04 µA | 48.09 µA |
| output device | 387.2 µA | 386.2 µA | 48.24 µA | 47.75 µA |
| M_byp | | | 339.6 µA | 339.0 µA |
| x node | 631.0 mV | 631.2 mV | 631.8 mV | 632.0 mV |
| y node | 559.4 mV | 559.3 mV | 581.7 mV | 582.0 mV |
| ytail | 375.3 mV | 375.6 mV | 441.4 mV | 441.7 mV |
| input node | 281.6 mV | 284.2 mV | 285.5 mV | 288.8 mV |
| servo node | 753.0 mV | 751.8 mV | 753.9 mV | 752.5 mV |
| gain node | 1.391 V | 1.371 V | 1.315 V | 1.291 V |
| ps | 1.527 V | 1.536 V | 1.523 V | 1.532 V |
| vref | 1.019 V | 1.025 V | 1.019 V | 1.025 V |
| servo need | −2.92 µA | −4.41 µA | −1.77 µA | −3.55 µA |

These lie within the test's bounds. Each current agrees within 2% and the
output device's in bypass within 2 µA. Each node agrees within 10 mV, but
the gain node and ps within 30 mV, since the model lifts their devices'
gates by a linear body effect. The need agrees within 3 µA, since the
sources' ratio to the trim, about 25, turns 0.12 µA of trim current into
3 µA of need. A first try, on trial sizes that are not committed, drew
each trim as four fingers of 0.42 µm, where the kit's narrow-width
threshold gave the deck's trim 6% more current than the 4 µm table, and
the needs differed by 4.4 µA. Trims of one unit finger, which match the
fingers of the 4-finger legs beside them, brought it within bounds.

### Predictions

`make sizing` at commit 3be36c7 gave these, among the tables of
`sizing/report.md`. Bandwidth, peaking and gain come from a nodal model of
one half with the operating points of the tables and junction capacitances
from the kit's cj. Noise is the seed's expression (4) in MOS form, with
the pair's voltage noise on 2·C_s + C_node, the white and flicker noise of
the sink and x sources, R1 and the output sources through the gain, in the
balanced form of the seed's section III. Bypass THD integrates both input
nodes through a 10 MHz period with the pair's current from the table, and
amplifier-mode THD takes the output current as ten times the input until
the weaker output device runs out of bias or the stronger one reaches its
ceiling, where its gate would take the gain node past the load's
saturation edge.

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| supply current, amplifier mode | 1.55 mA | 1.32 mA | 1.83 mA | ≤ 1.85 mA |
| supply current, bypass mode | 1.56 mA | 1.33 mA | 1.83 mA | ≤ 1.85 mA |
| input pole at C_s 2 pF | 192 MHz | 136 MHz | 274 MHz | |
| bandwidth at C_s 1 pF | 230 MHz | 157 MHz | 319 MHz | ≥ 100 MHz |
| bandwidth at C_s 2 pF | 154 MHz | 106 MHz | 222 MHz | ≥ 100 MHz |
| gain | 9.771 | 9.765 | 9.766 | 9 to 11 |
| noise, 1 kHz to 100 MHz | 98.6 nA | 102 nA | 99.0 nA | ≤ 600 nA |
| bypass one-way input at 1% THD | 268 µA | 205 µA | 342 µA | ≥ 200 µA |
| amplifier one-way input at 1% THD | 30.9 µA | 31.2 µA | 35.6 µA | ≥ 20 µA |
| dynamic range | 59.7 dB | 57.0 dB | 61.7 dB | goal 50 dB |

Every figure holds the wiring budget, and the model gives no peaking at
the three corners. With the compensation
MiM four times larger the model gives 67.3 MHz at C_s 2 pF at tt, and with
the master bias mirror doubled 3.19 mA in amplifier mode, so both planned
faults should fail their rows, and on the schematic both do (see Front
end). Bandwidth, noise, gain,
supply current, the one-way inputs at 1% THD, the servo node in each mode
and the output device's current in bypass are compared with the schematic
under Front end.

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
symbols, 54 nfets, two of them MOS capacitors, 39 pfets, 52 resistor
segments and 3 MiMs, every pin on a labelled net. `xschem/frontend.sym`
carries the ports in the subcircuit's order.

| port | direction | description |
|---|---|---|
| inp, inn | in | differential input current |
| outp, outn | out | differential output current into a floating load, common mode near 1.0 V |
| mode | in | 0 for amplifier mode, vdd for bypass |
| iref | in | reference current sunk by the block, 10 µA nominal, and the gate of every nfet mirror |
| vdd | supply | 1.8 V. The rows hold down to 1.71 V (see `doc/corners.md`), and at 1.62 V, ss and −40 °C, the amplifier-mode gain fails its row. |
| vss | ground | the one ground |

The schematic's sections follow the sizing study.

- Bias mirrors. iref is the drain of the diode Mbias, so it is the nbias
  of the sizing study. Legs on it feed the pfet diodes pbias, xbias and
  obias, those of xbias and obias of 4 fingers, and the two trims sit
  beside the legs of xbias and obias with their gates on the servo node. A
  source on pbias feeds the replica over R_b that sets vcg.
- Input switch and sinks. M_amp carries each input to its `x` node and
  M_byp to its output, each 18 fingers, over a sink of 52 fingers. The
  boost of 21 fingers sinks from its own node, and two switches steer it
  into `ytail` in amplifier mode and into the input node in bypass. A MOS
  capacitor of 16 fingers holds vcg.
- Amplifier. The gain device, its load on pbias, drives the output device,
  a follower into R2. R2 of both halves returns to `ytail`, which the tail
  of 128 fingers sinks. R1 of 18 segments returns to `x`, and C_c with its
  nulling resistor runs from the gain node to `x`.
- Steered x source and the copy of the common-gate pair. Each `x` node has
  its static source on xbias. The steered source on xbias feeds `ps`, and
  the steering pair passes it to `x` or to `y`. The copy pair takes the
  gates of M_amp and M_byp over its copy sink and draws through the two
  pfet diodes, which set the steering pair's gates and hang from vdd
  through Rshift. A bleed keeps each diode on, and a pull-up parks the
  idle one at Rshift's foot.
- Output sources and the common-mode loop. Each output has its fixed
  sources on obias and the cm sources on cmfb. The two pairs compare the
  outputs with vref, the V_GS of a pair device's replica over R_vref,
  which a source on pbias feeds.
- Servo. The replica on cmfb and the reference leg meet on the servo node,
  which goes through R_z to its MiM of 11 units.
- Mode decoder. Two inverters give `amplifier`, high in amplifier mode,
  and `bypass`. An RC delay from `bypass`, of res_xhigh_po and a MOS
  capacitor, with two inverters gives `late`. A NAND of `bypass` and
  `late` gives `en_amp` and a NOR of the two `en_bypass_b`, and inverters
  give their complements. Each common-gate gate has a transmission gate
  from vcg, whose pfet sits in an n-well tied to vcg, and a device that
  pulls it to vss. On the change to bypass the NOR turns the bypass gate
  on at once and the NAND turns the amplifier's gate off only after the
  delay, and the reverse on the way back, so the new path's gate is on
  before the old one turns off. The boost switches and the copy diodes'
  pull-ups follow `en_amp` and `en_bypass`.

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
`m` multiplies the device, so a 52-finger sink has the spread of 52
fingers, as in the extraction. The kit's symbols write only `m` into an
LVS netlist, so every instance overrides `lvs_format` with the kit's full
format.

`make netlist` writes `build/netlist/frontend.spice` with
`set lvs_netlist 1`, without which xschem comments out the `.subckt` line,
and the testbenches without it. xschem writes `?` for an attribute it
cannot evaluate and still exits 0, so `tools/check_netlist.tcl` then
fails on any `?`, any `tcleval` left in a line and any net that xschem
named itself, which is a pin without a label.

### Layout

![The front end's layout, written by make plot](doc/frontend.png)

`layout/frontend.tcl` builds cell `frontend` from instances of our
generators, with wires, vias and labels painted at the top level and no
device drawn there. It reads every size from `sizing/frontend_sizes.spice`
and every net from the schematic's netlist `build/netlist/frontend.spice`,
so `make layout` runs `make netlist` first, and a fault edited into the
sizes or the schematic moves both views. `make plot` writes the picture
above with Magic's `plot pnm` and `tools/png.tcl`.

The cell stacks seven bands from the input edge up. Each band holds the p
half's parts from the axis outwards, their mirror images on the n half,
and the shared parts across the axis, in one row or two. Every band has a
channel of its own on one side.

| band | parts | ring | channel |
|---|---|---|---|
| input | M_amp and M_byp as one pair_interdigitated, sink, boost and its switches | p-tap | below, at the input edge |
| amplifier | gain device, output device, common-mode pair and tail, half of the tail on ytail each side, the bias legs, the trims and the servo's mirror | | above |
| sources | steering pair, x sources, gain load, R_cc and C_c, the steered source, the pfet diodes of the bias and the sources of vcg, vref and the servo | n-well | above |
| resistors | R2 beside the axis and R1 outside it on each side | | above |
| outputs | output sources, the common-mode and servo pfets, the copy diodes and pull-ups, the pass pfets and the decoder's pfets | n-well | above |
| capacitors | the servo's MiM and R_z, R_b, R_vref, Rshift and the decoder's delay | | below |
| decoder | the copy pair and its sink, the bleeds, the replicas, the vcg and delay capacitors, the decoder's nfets | | above |

Every port of a cell leaves on a metal3 stub to its band's channel, where
each net has a metal2 track. A net of more than one band rises on a metal4
spine near its pins, and a net of the p half takes the mirror column of
its n twin. vdd and vss have a 1 µm track in every channel and a 2 µm
spine at each side, and the two spines of each meet a 3 µm rail of metal5
that carries its port on the axis. A stub that has no free column keeps to its port's
metal past the cell's end, or jogs on metal2, and a MiM's lead goes on
down 2 µm for capm.11. Source and body of an array that share a net, and
a diode's gate and drain, are joined inside the cell. The ports are
labelled on their spine or track in the subcircuit's order.

Five measures come from the extraction. The figures before each measure
come from `signoff sim` and `signoff run` on drafts of the layout that
were never committed.

- The divider's current runs on no track. A metal2 strap joins R1 and R2
  of each half at y, and one joins the R2 of both halves at ytail. Without
  them the tracks added to R2 and the gain read 8.94 at tt.
- The compensation is sized on the extraction. The gain node carries
  about 50 fF of wire, 8 fF of it to x, where the budget held 10.6 fF,
  and with the budget's compensation the peaking read 1.47 dB at ff_cold
  with C_s 1 pF. The sizing study's targets of 515 MHz for the loop's
  pole and 14.3 kΩ for the nulling resistor give C_c a unit of 4.85 µm
  and R_cc a segment of 29.25 µm, drawn as two pieces of 14.625 µm. A
  larger nulling resistor widens the band at ff_high_passives_hot, but it
  lifts the outputs' common mode further at the change back to amplifier
  mode and widens bw_change on the schematic, two rows that already miss.
- The inputs' ports sit beside the common-gate pair. Each is labelled on
  its metal2 track at the end nearer the axis, next to the pair's source
  stub, so that no length of track lies between the port and the pair
  and both halves see the same wire. The wire between them adds to 1/g_m
  and lowers the input pole.
- The supplies are fed on the axis. With each port on the left spine,
  the right side's sources sat a few millivolts away through the channels'
  tracks, and the outputs read an offset of 24 µA at tt in amplifier mode
  (iout_off of the op bench) and switch_level read 119 µA, over its
  110 µA.
- Tap contacts run in pieces. A tap's contacts are 1 µm pieces at most
  5 µm apart, in rings and in the arrays' body strips. Unbroken rows of
  cuts gave signoff's extraction 78 000 resistors, 70 000 of them on vss
  after its reduction, and the p-tap ring of the input band alone came to
  6 533 resistors, now 1 372.

The layout departs from the plan in three places, each on
`signoff/pending`. R1 and R2 of each half are cells of their own,
mirrored about the axis with R2 beside it, and not one common-centroid
array of both halves, since the generator draws one resistor a cell. The
pfets stand in two n-well rings, with the resistors' band between them.
The MiMs sit in bands of their own, C_c beside the gain load, since the
stubs and spines run on metal3 and metal4 over every band.

| figure | value |
|---|---|
| box that `make layout` reports | 186.23 × 206.4 µm, 38 438 µm² |
| frontend.area_um2 of signoff | 38 438 µm² |
| area row | ≤ 40 000 µm² |
| target box of the plan | 150 × 150 µm, missed |

`make check-layout` covers the front end. It reads the instances from
`build/mag/frontend.mag` and their roles from `build/mag/frontend.dict`,
and fails when an input pair or sink stands outside every p-tap ring, a
pfet outside every n-well ring, a ring's side is broken or a matched row
lacks a dummy. `tests/check_layout.test` holds it to the clean cell and to
copies with each part missing, and `tests/frontend_layout.test` holds the
generator's placing, pins, tracks, spines and straps to hand-worked cases.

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

CI's run `signoff run signoff/frontend.toml -D view=-schematic -D layout=`
holds the schematic's netlist to every row that these benches measure, at
tt, ss_hot and ff_cold, and ends in `SIGNOFF OPEN`. Each row stands on
`signoff/pending` for this run, whose cell has no layout, and `make
signoff-extraction` holds the extraction to it (see Results on the
extraction). The schematic's figures come from that run in `make test`
at commit 3be36c7, and the wired column from `make wired` in the same run,
the worst of tt, ss_hot, ff_cold, sf_cold, ff_high_passives_hot and
ff_high_passives_cold with the wiring budget.

| row | where | tt | ss_hot | ff_cold | wired, worst | limit |
|---|---|---|---|---|---|---|
| gain | C_s 1 and 2 pF | 9.624 | 9.595 | 9.620 | 9.588 to 9.684 | 9 to 11 |
| gain_bypass | C_s 1 and 2 pF | 0.972 | 0.965 | 0.974 | 0.964 to 0.980 | 0.9 to 1.1 |
| bandwidth | C_s 1 pF | 251 MHz | 186 MHz | 310 MHz | 160 MHz at ff_high_passives_hot | ≥ 100 MHz |
| bandwidth | C_s 2 pF | 165 MHz | 119 MHz | 215 MHz | 111 MHz at ff_high_passives_hot | ≥ 100 MHz |
| peaking | C_s 1 pF | 0.00 dB | 0.00 dB | 0.00 dB | 0.09 dB at ff_cold | ≤ 1 dB |
| peaking | C_s 2 pF | 0.00 dB | 0.00 dB | 0.00 dB | 0.01 dB at ff_cold | ≤ 1 dB |
| noise | | 93.4 nA | 96.8 nA | 95.1 nA | | ≤ 600 nA |
| supply_current, supply_reserve | amplifier mode | 1.555 mA | 1.320 mA | 1.834 mA | | ≤ 2 mA, ≤ 1.85 mA |
| supply_current, supply_reserve | bypass | 1.557 mA | 1.322 mA | 1.838 mA | | ≤ 2 mA, ≤ 1.85 mA |
| output_cm | both modes | 1.013 V | 0.973 V | 1.037 V | | 0.7 to 1.1 V |
| thd_input | bipolar, bypass | ≥ 400 µA | ≥ 400 µA | ≥ 400 µA | | ≥ 200 µA |
| thd_input_unipolar | one-way, bypass | 274 µA | 211 µA | 350 µA | | ≥ 200 µA |
| thd_amplifier | one-way, amplifier mode | 33.1 µA | 29.2 µA | 40.1 µA | | ≥ 20 µA |
| switch_level | amplifier mode, 10 µA in | 96.2 µA | 95.9 µA | 96.2 µA | 95.9 to 96.8 µA | 90 to 110 µA |
| mode_switch | worse direction | 35 ns | 85 ns | 13 ns | 85 ns at ss_hot | ≤ 1 µs |
| cm_overshoot | worse mode | 0.06% | 0.02% | 0.61% | 0.65% at ff_cold | ≤ 20% |
| cm_excursion | worse change | 0.209 V | 0.234 V | 0.235 V | 0.231 V at ff_high_passives_hot | ≤ 0.3 V |
| servo_from_rails, our own | worst start and mode | 527 ns | 669 ns | 392 ns | 724 ns at ff_high_passives_hot | ≤ 1 µs |

A figure marked ≥ is the largest step of the CI list, which reached no 1%
THD. In 30 mismatch samples at tt the gain ran from 9.412 to 9.910, which
meets gain_mismatch.

The outputs' common mode moves at most 0.235 V at a mode change at the CI
corners, at ff_cold. At the crossings ss_cold_low_supply,
ss_low_passives_cold and ff_hot_low_supply it moved 0.229, 0.232 and
0.224 V in `signoff sim signoff/frontend.toml switch --schematic --corner
NAME -D corners=crossings` at commit bf8d376, before the compensation was
re-sized. glitch_pct, which no row
holds, read 4.1% at tt, 4.0% at ss_hot and 10.7% at ff_cold in the signoff
run of commit bf8d376, against 66 to 98% at commit 74f06da.

The stretch rows miss and stand on `signoff/pending`. bandwidth_220 misses
at four of its six points, all but tt and ff_cold with 1 pF.
bw_change reads 30.7 to 35.8%, because the common-gate pair's input pole,
which falls as C_s grows, is one of the two poles that set the bandwidth.
offset_sigma reads a sigma of 14.3 µA over 30 samples at tt, since the
block has no offset loop. signoff computes the dynamic-range goal only on
the extraction, so `tools/stretch_rows.tcl` takes the locked expression on
the schematic's worst figures in its stead, min(211.3 µA, 400 µA) /
(2√2 · 96.8 nA) = 772, or 57.7 dB, over the 50 dB goal. The 400 µA of
thd_input is a lower bound, so the one-way input sets the figure.

The thinnest margins at these corners are the supply current at ff_cold,
12 µA under 1.85 mA, and thd_input_unipolar at ss_hot, 11 µA over 200 µA.
Before the compensation was re-sized, `tclsh tools/wired.tcl full` on the
files of commit bf8d376 met every row at the
eleven corners and the two crossings of the passives but the stretch row
bandwidth_220, which misses at 20 of its 26 points. At worst the gain
reads 9.525 and gain_bypass 0.960, both at ff_hot, the bandwidth 155 MHz
with C_s 1 pF and 118 MHz with 2 pF, both at ff_high_passives_hot, the
peaking 0.78 dB with 1 pF and 0.31 dB with 2 pF, both at ff_hot,
mode_switch 86 ns at ss_hot, switch_level 95.2 µA at ff_hot, cm_overshoot
0.68% at ff_hot, cm_excursion 0.230 V at fs_cold and servo_from_rails
723 ns at ff_high_passives_hot.

At the crossing ss_cold_low_supply, ss at −40 °C on 1.71 V, the gain reads
9.454 and switch_level 93.4 µA, both within their rows, in `signoff sim
signoff/frontend.toml ac --schematic --corner ss_cold_low_supply -D
corners=crossings` and the same with `switch` at commit bf8d376. The
specification holds gain_mismatch only at tt. Outside it, two of the 30
mismatch samples of that ac run read a gain down to 7.74 against 9, and one
of 30 reads 8.89 at fs_cold in the same command with `--corner fs_cold -D
corners=full`, where at ss_cold all 30 lie from 9.33 to 9.93. The gain
node sits near 1.39 V at tt, and where mismatch lifts it further at
−40 °C the gain load leaves saturation. This stands on `signoff/pending` as
`logrex:corners:gain_mismatch_cold`. The servo's start from a rail at
ss_cold_low_supply settles in 615 ns, in the same command with `servo`.
`doc/corners.md` holds the eleven corners and the crossings of the sizes
before this wiring budget.

`tests/frontend_predictions.test` compares the sizing study with these
figures at tt. Bandwidth and noise must agree within a factor of 2, gain
within 3%, supply current within 5%, the one-way inputs at 1% THD within a
factor of 1.5, the servo node in each mode within 15 mV of the schematic's
`.op` and the output device's current in bypass within 10%. On the sizes
of commit 3be36c7 and the schematic's figures of its run in `make test` it
printed these.

| figure | sizing study | schematic |
|---|---|---|
| bandwidth at C_s 1 pF | 230.1 MHz | 250.6 MHz |
| bandwidth at C_s 2 pF | 153.6 MHz | 165.3 MHz |
| noise | 98.57 nA | 93.44 nA |
| gain | 9.771 | 9.624 |
| bypass gain | 0.9889 | 0.9715 |
| supply current, amplifier mode | 1.555 mA | 1.555 mA |
| supply current, bypass | 1.559 mA | 1.557 mA |
| one-way bypass input at 1% THD | 268.2 µA | 273.8 µA |
| one-way amplifier-mode input at 1% THD | 30.87 µA | 33.09 µA |
| servo node, amplifier mode | 753.0 mV | 752.0 mV |
| servo node, bypass | 753.9 mV | 752.4 mV |
| output device in bypass | 48.24 µA | 48.03 µA |

The bandwidth agrees within 10%, the noise within 6%, the other figures
within 2.5% and the servo node within 2 mV, but the amplifier-mode
one-way input, which the model puts 7% low, since it clips hard at the
gain load's saturation edge where the schematic only starts to compress.
The study's nodal model gives less peaking than the schematic, and no
test holds it.

### Faults of the schematic

`signoff/frontend.toml` plants four faults of the schematic, each a patch
in `tests/faults/` rebuilt by `make layout netlist`, so that the layout
follows them. The schematic run of `make test` at commit 3be36c7 catches
all four on the schematic. The fault of break before make trades the
outputs of the decoder's NAND and NOR, so that the old path's gate turns off at once and
the new one on only after the delay, which leaves a gap of the delay at
each change with neither gate on.

| fault | patch | row | figure under the fault |
|---|---|---|---|
| decoder outputs swapped | `decoder_swapped.patch`, on the schematic | gain | 0.965 at ss_hot |
| compensation MiM four times larger | `mim_times_four.patch`, on the sizes file | bandwidth | 49.8 MHz at ss_hot with 2 pF |
| master bias mirror doubled | `master_mirror_doubled.patch`, on the sizes file | supply_current | 3.68 mA at ff_cold in bypass |
| decoder turned back to break before make | `decoder_break_before_make.patch`, on the schematic | cm_excursion | 0.719 V at ss_hot |

### Results on the extraction

signoff extracts the layout with `parasitics = "rc"`, about 23 000
resistors and 3 200 capacitors around 1 144 transistors, and every bench
then simulates each finger on its own. A transient step of the thd bench
takes 4 to 7 minutes there and the bench up to 21 steps at each corner, so
`make signoff-extraction` takes hours even on six cores, and CI cannot hold
it (see CI). On the present layout every bench but thd ran once as
`signoff sim signoff/frontend.toml BENCH` at commit 3be36c7 at tt, ss_hot
and ff_cold, which is no sign-off, and the schematic's column comes from
the schematic run of `make test` at the same commit.

| row | where | schematic, tt | extraction, tt | extraction, worst of the three | limit |
|---|---|---|---|---|---|
| gain | C_s 1 and 2 pF | 9.624 | 9.451 | 9.427 at ff_cold | 9 to 11 |
| gain_bypass | C_s 1 and 2 pF | 0.972 | 0.969 | 0.960 at ss_hot | 0.9 to 1.1 |
| bandwidth | C_s 1 pF | 251 MHz | 215 MHz | 167 MHz at ss_hot | ≥ 100 MHz |
| bandwidth | C_s 2 pF | 165 MHz | 159 MHz | 118 MHz at ss_hot | ≥ 100 MHz |
| peaking | C_s 1 pF | 0.00 dB | 0.34 dB | 0.94 dB at ff_cold | ≤ 1 dB |
| peaking | C_s 2 pF | 0.00 dB | 0.02 dB | 0.37 dB at ff_cold | ≤ 1 dB |
| noise | | 93.4 nA | 96.7 nA | 101.7 nA at ss_hot | ≤ 600 nA |
| supply_current, supply_reserve | amplifier mode | 1.555 mA | 1.489 mA | 1.736 mA at ff_cold | ≤ 2 mA, ≤ 1.85 mA |
| supply_current, supply_reserve | bypass | 1.557 mA | 1.494 mA | 1.742 mA at ff_cold | ≤ 2 mA, ≤ 1.85 mA |
| output_cm | both modes | 1.013 V | 1.017 to 1.021 V | 0.976 to 1.045 V | 0.7 to 1.1 V |
| switch_level | amplifier mode, 10 µA in | 96.2 µA | 93.0 µA | 92.2 µA at ff_cold | 90 to 110 µA |
| mode_switch | worse direction | 35 ns | 137 ns | 203 ns at ss_hot | ≤ 1 µs |
| cm_overshoot | worse mode | 0.06% | 0.69% | 1.90% at ff_cold | ≤ 20% |
| cm_excursion | worse change | 0.209 V | 0.311 V | 0.393 V at ss_hot, missed at all three | ≤ 0.3 V |
| servo_from_rails, our own | worst start and mode | 527 ns | 591 ns | 792 ns at ss_hot | ≤ 1 µs |
| thd_input, thd_input_unipolar, thd_amplifier | | ≥ 400, 274 and 33.1 µA | not measured | | ≥ 200, 200 and 20 µA |
| gain_mismatch | 30 samples at tt | 9.412 to 9.910 | 29 samples, 9.298 to 9.576 | | ≥ 9 |
| area | | | 38 438 µm² | | ≤ 40 000 µm² |

The ac bench also ran at the eight further corners and the six crossings,
with `-D corners=full` and `-D corners=crossings` at the same commit, and
meets gain, bandwidth, gain_bypass and peaking there. The bandwidth is
lowest at the crossing ff_high_passives_hot, 101.2 MHz with C_s 2 pF, where
`signoff/frontend.corners-crossings.toml` holds it in a row of its own,
bandwidth_high_passives_hot, and the peaking is highest at ff_cold with
C_s 1 pF, 0.94 dB (see `doc/corners.md`). One of the 30 mismatch samples
at tt is voided by an ngspice error at its first try at the operating
point, so gain_mismatch stays on `signoff/pending`.

The extraction loses about 2% of gain to R2's contacts and the straps
and 4% of bandwidth at C_s 2 pF at tt, and shows an output offset of 1.0
to 2.0 µA in both modes where the schematic shows none (iout_off of the
op bench), from the wiring of the two halves. Its loss of bandwidth is
wire resistance rather than capacitance. In what-if runs on copies of
the extracted netlist, which are not committed, the wire resistance of
the input nets, the divider's y and ytail and vss took most of it at
ff_high_passives_hot, and the wire capacitance almost none.
cm_excursion misses at all three corners and stands on `signoff/pending`
with their figures. The mode change's nets carry 40 to 130 fF of wire,
and the schematic with that wire reads 0.34 V at ss_hot (see Layout).

The thd bench was not run to its end on the present layout. On the
layout of commit 349b345, before the supply rails, its run at tt ended
early, after its bipolar sweep read 0.37% THD at 400 µA, so thd_input
stays above its limit there, and after one step of its one-way sweep,
0.072% at 100 µA. The three THD rows and gain_mismatch stand on
`signoff/pending` for the extraction.

### Faults on the extraction

The layout adds two faults, each a patch of `layout/frontend.tcl` rebuilt
by `make layout netlist`: one R2 segment of the p half shorted by metal1
from pad to pad, judged on the gain row and on lvs, and the input band's
p-tap ring left out, judged by `make check-layout`. CI's schematic run
catches the ring with the line `check-layout: frontend: Mamp_p_1 is
outside every p-tap ring` and lists the two R2 entries as pending, since
it extracts nothing. The faults check of `signoff run
signoff/frontend.toml --only faults` at commit 349b345, whose layout
differs from the present one by the supply rails, the compensation and
the inputs' ports, planted them and the four faults of the schematic on
the extraction. It was stopped during
its last fault, break before make, whose switch bench on the extraction
takes longer than the rest together, so no verdict came of it, and these
figures are read from its runs.

| fault | row | figure on the extraction under the fault |
|---|---|---|
| one R2 segment shorted | gain | 12.12 to 12.17 at the CI corners |
| one R2 segment shorted | lvs | XR2_p[1] is L=1.48 in the schematic and 0.74 in the layout |
| input ring left out | `make check-layout` | `check-layout: frontend: Mamp_p_1 is outside every p-tap ring` and the same of Mamp_n_1, Msink_p_1 and Msink_n_1 |
| decoder outputs swapped | gain | 0.959 to 0.972 |
| compensation MiM four times larger | bandwidth | 42.5 MHz at ss_hot with 2 pF |
| master bias mirror doubled | supply_current | 3.36 mA at ff_cold in bypass |
| decoder turned back to break before make | cm_excursion | not measured, the run was stopped |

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
committed one. The front end's part of CI is its schematic run, every
testbench on the schematic with the six faults, and its layout run, lock,
drc, lvs and pex. Every testbench on the extraction takes hours even on
six cores (see Results on the extraction), so `make signoff-extraction`
stands outside CI.

On a clean clone of commit e21fd69 beside the shared lock, `HOME=$(mktemp
-d) CI=true taskset -c 0,1 bash .ci/run` passed in 411 s of wall time on
two cores, against the 60 minutes allowed, and closed with 731 passed, 0
failed. In that run the front end's schematic run took 100 s for its rows
and 49 s for its faults, and its layout run under half a minute. Commit
ff9862b took 1138 s the same way, commit 51755f8 1706 s while runs of the
extraction shared the machine's other six cores, and commit 349b345
942 s.

On a clean clone of commit a685a33 beside the shared lock,
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` passed in 732 s of
wall time on two cores, against the 60 minutes allowed, and closed with
598 passed, 0 failed. That run holds every testbench of the front end's
schematic and its four faults and `make wired` at six corners, and the
front end's signoff took 296 s of it, 235 s for its rows and 61 s for its
faults. Commit dc09cee, before the new mode change, took 873 s the same
way, its front end's signoff 313 s. Commit d5b71f8, before the wiring
budget, took 616 s the same way, and commit 5519902 607 s. On the files of commit 5519902,
`taskset -c 0,1 tclsh tests/all.tcl` took 105 s, under the 2 minutes
that the suite may take. Commit 4da044c, with the ac, op and noise
benches only, took 420 s, commit bb736bc 393 s, and commit ac5ca08,
before the front end, 309 s. Commit
eedacac took 251 s, and in its
clone `taskset -c 0,1 make sizing`, with its drain tables at all eleven
corners, took 144 s, so the eleven corners stay in `make sizing`. Commit b006466, before the drain tables, took 294 s
for the whole run.
