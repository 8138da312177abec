Design review findings and what covers them
===========================================

Three reviewers read the specification and the first plan, and later
reviews read the servo and the schematic before layout. Each finding
below is in our words, with the fix the plan took and the test or run that
covers it. A cover marked *planned* does not exist yet, and its part stands
on ``signoff/pending``. Figures of the front end's schematic come from
``signoff run signoff/frontend.toml`` at commit 867fbe3, and those at
all eleven corners and at
the crossings from the runs that ``doc/corners.md`` names. Figures of the
extraction come from ``signoff sim signoff/frontend.toml BENCH`` at commit
51755f8, and those of W1 and W3 at commit 3be36c7, outside CI, which is no
sign-off.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - high
     - C_s floats across the inputs, so each half sees 2·C_s. A pole written
       with C_s alone is twice too high, and an input pair sized for 200 MHz
       gives about 146 MHz at ss and 125 °C.
     - ``sizing/circuits.tcl`` computes the input pole from 2·C_s + C_node
       with the pair's gm + gmb. Run in weak to moderate inversion, the pair
       gives 155 MHz at ss_hot with 241 µA per side in ``make sizing`` at
       commit d45bf03, and ``sizing/report.md`` lists the other corners.
     - ``tests/sizing.test``: sizing-pole-1.2 holds the bare pair's predicted
       pole within 10% of ``.ac`` at C_s 1 and 2 pF, sizing-pole-1.3 shows
       the pole halving from 1 to 2 pF, and sizing-pole-1.1 holds a floating
       2 pF between two 1/g_m resistors within 5% of g_m/(4π·C_s).
       Row bandwidth on the schematic in ``signoff run
       signoff/frontend.toml`` reads 122 MHz at ss_hot with 2 pF, and
       predictions-schematic-1.1 in ``tests/frontend_predictions.test``
       holds the study's bandwidth within a factor of 2 of it at tt.
       On the extraction the row reads 111 MHz at ss_hot with 2 pF.
   * - 2
     - high
     - A bench that feeds the outputs from an ideal 0.9 V source hides the
       current the block draws from it, and the block needs nothing to pull
       its outputs up.
     - A floating 1 kΩ load between ``outp`` and ``outn``, pfet output
       sources and a common-mode loop in the block, so I(vdd) is all its
       current.
     - Rows supply_current, supply_reserve and output_cm in both modes on
       the schematic in ``signoff run signoff/frontend.toml``. The op
       bench feeds ``iref`` from a supply of its own, so −i(vdd) is the
       block's current alone. ``tests/frontend_benches.test``:
       frontend-bench-6.1 finds one 1 kΩ between the outputs and nothing
       else on them in each deck, and frontend-bench-6.2 to 6.4 show the
       check failing on a source or a second resistor on an output and on
       a load of another value. On the extraction the supply current
       reads at most 1.742 mA, at ff_cold in bypass, and output_cm 0.976
       to 1.045 V at the CI corners.
   * - 3
     - high
     - signoff drops shorted dummies and treats taps as wires, so it cannot
       see a missing dummy or ring, and an R1 segment shorted moves the gain
       only to 9.5.
     - The specification's faults as ``[[fault]]`` entries, and our own
       ``make check-layout`` for rings and dummies. Predicted misses are
       listed, never designed away.
     - ``make check-layout`` (``tools/check_layout.tcl``) on every drawn
       primitive, with its own cases in ``tests/check_layout.test``. The
       faults check of ``signoff run signoff/primitives.toml`` plants
       ``tests/faults/pair_ring_removed.patch`` and
       ``tests/faults/pair_dummies_removed.patch``, which must fail
       ``make check-layout``, and ``tests/faults/pair_spacing_cut.patch``,
       which must fail drc. The faults check of ``signoff run
       signoff/frontend.toml`` catches the decoder swap on the gain row,
       the MiM four times larger on the bandwidth row and the master
       mirror doubled on the supply_current row, each on the schematic.
       ``make check-layout`` covers the front end as well, and the faults
       check plants ``tests/faults/input_ring_removed.patch``, which it
       reports as ``check-layout: frontend: Mamp_p_1 is outside every p-tap
       ring`` in CI's schematic run. ``tests/faults/r2_segment_short.patch``
       shorts one R2 segment of the p half in the layout. The faults check
       of ``signoff run signoff/frontend.toml --only faults`` at commit
       349b345 read LVS failing on it, XR2_p[1] of L=0.74 against 1.48 in
       the schematic, and a gain of 12.12 to 12.17 on its extraction, and
       the decoder swap, the MiM four times larger and the master mirror
       doubled failed their rows on the extraction too. That run was
       stopped during break before make and gave no verdict, and the
       README's table of faults on the extraction holds its figures. CI's
       schematic run extracts nothing, so the two entries of the R2 short
       stand on ``signoff/pending`` for it.
   * - 4
     - high
     - xschem 3.4.7 with the kit's rc comments out the top ``.subckt`` line,
       which loses the cell in LVS and every bench.
     - Cells are netlisted with ``set lvs_netlist 1``, testbenches without.
     - ``tests/frontend_netlist.test``: frontend-netlist-1.1 finds
       ``.subckt frontend inp inn outp outn mode iref vdd vss`` in
       ``build/netlist/frontend.spice``. ``make netlist`` runs
       ``tools/check_netlist.tcl``, which fails on a value xschem left as
       ``?`` and on a pin without a label, tested by netlist-check-1.1 to
       1.7.
   * - 5
     - high
     - With no stated source of sizes for the layout, a fault edited into
       the sizes would change only the schematic, fail LVS and pass the rows.
     - ``sizing/frontend_sizes.spice`` is the one source of sizes for the
       schematic and ``layout/frontend.tcl``, and faults rebuild with
       ``make layout netlist``. The primitives already follow this rule:
       ``layout/sizes.tcl`` feeds both ``layout/build.tcl`` and
       ``netlist/primitives.tcl``.
     - ``tests/sizing.test``: sizing-sizes-1.1 finds every parameter that
       the schematic will need in the sizes file, and sizing-sizes-1.5 finds
       the file that ``make sizing`` regenerates equal to the committed one.
       LVS of every primitive in ``signoff run signoff/primitives.toml``.
       The schematic reads every size from the sizes file through
       ``xschem/sizes.tcl`` at netlisting. ``tests/frontend_netlist.test``:
       frontend-netlist-1.3 holds each role's width, length and count to
       the sizes file, frontend-netlist-1.4 the segments of each resistor
       string, and xschem-size-1.1 to 1.4 the reader. The faults
       mim_times_four and master_mirror_doubled edit only the sizes file,
       rebuild with ``make layout netlist`` and fail their rows in CI's
       schematic run. ``layout/frontend.tcl`` reads every size from the
       sizes file and every net from the schematic's netlist, and LVS of
       the front end in every CI run (``signoff run signoff/frontend.toml
       --only lock,drc,lvs,pex``) matches 148 devices and 8 ports.
       ``tests/frontend_layout.test`` holds the layout's netlist reader and
       its splitting of fingers and segments.
   * - 6
     - high
     - Eleven corners with a 13-step THD sweep and 9 s of model loading per
       ngspice start took 80 to 140 minutes on 2 cores.
     - CI runs tt, ss_hot and ff_cold with short testbenches, the other
       eight corners run with ``-D corners=full`` before a release, and each
       testbench loads the models once.
     - ``.ci/run`` timed on two cores with ``taskset -c 0,1``, the time in
       the README: 1138 s at commit ff9862b, with the front end's schematic
       benches and faults and its layout's drc, lvs and pex. The
       extraction holds about 1 100 transistors that ngspice simulates one
       by one, and a transient step of the thd bench takes 4 to 7 minutes
       on it, so every testbench on the extraction takes hours even on six
       cores. It stands outside CI as ``make signoff-extraction``, has not
       run to its end on the present layout, and its rows stand on
       ``signoff/pending``.
   * - 7
     - medium
     - Stretch rows that must be empty at release, and a bounded
       dynamic-range goal that cannot carry an out-of-reach record, would
       block every release.
     - Stretch rows carry ``stretch = true``, the goal has no bound, and
       each unmet stretch row stands as ``logrex:stretch:frontend.ROW``.
     - ``tools/stretch_rows.tcl`` reads the spec check's notes and the
       goal in ``build/signoff/frontend/report.json`` and fails when a
       stretch row or the goal that is not met has no pending row, or a
       met one still has one. ``tests/stretch_rows.test`` runs it on a
       case of each kind, on an unknown note, a missing note, a report
       without the spec check and a missing or garbled report, and on the
       real report of each ``make test``.
   * - 8
     - medium
     - A slow 5% tail after a mode change read as settled, because the
       final value was the transient's last sample.
     - The final value comes from a ``.op`` in each mode, and ``settle_s``
       is printed only when the last 10% of the transient lies within 0.2%
       of it.
     - ``tests/frontend_switch.test`` runs the switch bench on fakes.
       frontend-switch-1.3 adds a 5% second component of 5 µs to an RC
       step, and the bench prints no ``settle_s`` and says why.
       frontend-switch-1.4 and 1.5 leave a tail of 0.19% and 0.21% of the
       ``.op`` level, and only the first prints. frontend-switch-1.1 and
       1.2 read τ·ln(100) within 5% with the worse direction either way.
       Row mode_switch on the schematic reads at most 160 ns, at ss_hot.
   * - 9
     - medium
     - The bandgap's current moves −13% to +18% with res_xhigh_po, so a
       front end signed off on 10 µA breaks at ff and ss once the bandgap
       feeds it.
     - Each corner carries ``iref`` with its resistor corner, 8.5 µA at ss
       and 11.8 µA at ff, in the locked limits.
     - ``sizing/report.md`` evaluates the sizes at tt, ss_hot and ff_cold,
       each with its own ``iref`` and resistor corner read from the locked
       limits. Every row that the ac, op and noise benches measure holds
       on the schematic at ss_hot and ff_cold in ``signoff run
       signoff/frontend.toml``, and so does every row of the cs, thd,
       switch and servo benches. On the extraction, in ``signoff sim`` at
       commit 51755f8, every row measured holds at ss_hot and ff_cold but
       cm_excursion, 0.379 V at ss_hot and 0.318 V at ff_cold, and the
       THD rows are not measured there yet.
   * - 10
     - medium
     - Output offset from mismatch is about 23 µA (σ) against the 1 µA
       stretch row.
     - A slow differential offset loop on the ``x`` sources, or an
       out-of-reach record with this analysis.
     - Row offset_sigma over 30 samples on the schematic reads a sigma of
       13.5 µA, against the 1 µA stretch row, and stands on
       ``signoff/pending`` as ``logrex:stretch:frontend.offset_sigma``. No
       offset loop is built yet.
   * - 11
     - low
     - No testbench excited the output common-mode loop, so a ringing loop
       would pass every differential row.
     - Row cm_overshoot after a 20 µA common-mode step.
     - Row cm_overshoot on the switch bench steps 20 µA into both outputs
       in each mode. Its first run on the schematic, ``signoff sim
       signoff/frontend.toml switch --schematic`` at commit ac1ebbc, read
       29 to 45%, all in amplifier mode, where the servo crossed over near
       the pole of the xbias node and rang with a period of about 33 ns.
       A resistor in series with
       the servo's MiM now puts a zero below that crossover, and the row
       reads at most 14.7% at the CI corners, at ff_cold, and 18.0% over
       all eleven, at sf_cold.
   * - 12
     - low
     - In Tcl ``fmod(0.15, 0.005)`` is 0.005 and ``int()`` truncates 0.29 um
       to 57 grid units, which rejects legal sizes or breaks the 1% LVS
       match. On our 5 nm grid ``int(0.42 / 0.005)`` happens to give 84,
       but ``fmod`` misjudges 0.42 as well.
     - Generators work in integer grid units, converted with ``round()``
       and a tolerance of a tenth of a unit.
     - ``tests/grid.test`` at 0.15, 0.29 and 0.42 um, and the generator
       cases in ``tests/generators.test``.
   * - 13
     - low
     - The kit's mismatch scales with ``mult``, not ``m``, so a schematic
       Monte Carlo with ``m=`` reads far worse than the extracted fingers.
     - Schematics use the device form of the extraction. The primitives'
       subcircuits already write one device per finger, resistor segment
       and MiM unit, as Magic extracts them.
     - ``tests/netlist.test`` for the primitives' device form. The front
       end's schematic gives every MOS instance ``mult`` and ``m`` equal,
       and every MiM ``MF`` and ``m``, which frontend-netlist-1.2 in
       ``tests/frontend_netlist.test`` checks. Row gain_mismatch on the
       schematic, 30 samples at tt, reads 9.541 to 9.706. *Planned*: Monte
       Carlo of gain on schematic and extraction compared once.
   * - 14
     - low
     - The ac bench ran at one C_s yet was to print the change between two.
     - A separate ``cs`` testbench runs both in one deck.
     - ``xschem/tb_cs.sch`` runs ``.ac`` at C_s 1 and 2 pF in one deck and
       prints ``bw_change_pct``. ``tests/frontend_benches.test``:
       frontend-bench-8.1 halves a physical pole and reads 50%, and 8.2 to
       8.5 cover a rise, a fall, no change and a pole beyond the sweep.
       The stretch row reads 20.9 to 22.0% at the CI corners and stands on
       ``signoff/pending`` as ``logrex:stretch:frontend.bw_change``.

Second review
-------------

These cases came from a second reading of the plan. Each holds for the
plan and touches the front end. Cases R1, R2 and R5 are rows of the
locked ``signoff/frontend.limits.toml``, and each of those rows stands on
``signoff/pending`` as ``frontend:spec:ROW`` until the front end meets it
on the extraction. The sizing study covers their bias. Cases R3 and R4
stand on the list under ``logrex:review2:`` for their parts not built
yet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - #
     - case
     - rule for the part
     - covered by
   * - R1
     - A photodiode's current flows one way, so 200 µA pp runs from 0 to
       200 µA and cuts off M_byp on one side when the sink bias is below
       200 µA. The bipolar THD sine peaks at only 100 µA and hides this.
     - A bypass THD row with a 200 µA pp sine on 100 µA DC at every corner,
       and a bypass sink bias sized for a 200 µA peak.
     - In ``sizing/report.md`` from ``make sizing`` at commit d45bf03, in
       bypass the decoder adds 28 fingers to each sink, which gives 352 µA
       at ss_hot with each current at its drain voltage, and the predicted
       one-way input at 1% THD is 262 µA there.
       ``make sizing`` fails when the bypass sink bias at any corner is not
       above 200 µA. sizing-thd-1.4 holds the prediction's method within 25%
       of an ngspice transient of the bare pair. Row thd_input_unipolar on
       the schematic reads 273 µA at ss_hot, the least of the CI corners.
       ``tests/frontend_thd.test`` holds the bench's THD and its 1%
       crossing to the closed form of a cubic source within 5%, for a
       sine on a DC of half its peak-to-peak as well as a bipolar one.
   * - R2
     - No row checks that amplifier mode carries a large signal. Output
       devices biased at 20 µA clip near 2 µA of input, and the switch
       bench compares against a ``.op`` clipped the same way.
     - An amplifier-mode row for 1% THD at 10 MHz with at least 20 µA pp,
       and a check that the switch bench's amplifier-mode ``.op`` output is
       90 to 110 µA.
     - In ``sizing/report.md`` from ``make sizing`` at commit d45bf03, each
       output device carries 326 µA at tt and 275 µA at ss_hot, held by a
       servo to the output sources plus the loop's set point, and the
       predicted one-way input at 1% THD was 28.4 µA at ss_hot. The
       schematic read 18.5 µA there in ``signoff sim signoff/frontend.toml
       thd --schematic`` at commit ebe1160, because the stronger side's gain
       node rose to the load's saturation edge, which that model left out.
       The model now clips the stronger output device at that ceiling, and
       the design puts y at 0.33 V with R2 and R1 a quarter smaller. Row
       thd_amplifier reads 24.7 µA at ss_hot and row switch_level 96.0 µA,
       both the least of the CI corners.
   * - R3
     - The common-mode step is applied in one mode only, and the overshoot
       percentage has no stated base.
     - The step in each mode with the worse printed, and overshoot as the
       swing past the final value divided by the first peak's deviation
       from it.
     - The switch bench steps the common mode in each mode and prints the
       worse. ``tests/frontend_switch.test``: frontend-switch-3.1 to 3.3
       read 100·exp(−πζ/√(1−ζ²)) within 5% for ζ of 0.3 and 0.6 with the
       worse mode either way, 3.4 reads no overshoot on a first-order
       step, and 3.5 reads a bump that returns to its start as its
       undershoot over its peak.
   * - R4
     - A signed bw_change_pct of −33% meets a lone maximum of 10, and
       ngspice reports I(vdd) as negative. signoff fails a figure that meets
       a lone maximum only by being negative, so these would fail rather
       than pass, but a small true drop would fail too.
     - ``bw_change_pct`` as 100·\|bw(2 pF) − bw(1 pF)\| / bw(1 pF), and
       ``idd`` as −i(vdd), each with a test of both signs.
     - The op bench prints ``idd`` as −i(vdd), and
       ``tests/frontend_benches.test`` runs it on a resistor that draws
       from vdd (frontend-bench-5.1, positive) and a source that pushes
       into it (frontend-bench-5.2, negative). frontend-bench-3.1 and 3.2
       hold the sign of the gain on a case of each sign.
       frontend-bench-8.2 and 8.3 read a rise from 100 to 130 MHz as 30%
       and a fall from 130 to 100 MHz as 23.1%, both positive.
   * - R5
     - The front end may use the whole 2 mA that ``rx`` later shares with
       the bandgap.
     - A row holding the front end to 1.85 mA in both modes at every
       corner, which keeps 150 µA for the bandgap.
     - ``sizing/report.md`` adds up every branch in each mode at tt,
       ss_hot and ff_cold, the largest being 1.79 mA in amplifier mode at
       ff_cold in ``make sizing`` at commit 09cfb70, and ``make sizing``
       fails on a total over 1.85 mA. The check itself is tested just over
       and under the limit in either mode by sizing-budget-1.1 to 1.6. Row
       supply_reserve holds on the schematic, 1.807 mA at ff_cold in
       amplifier mode the largest, and on the extraction, 1.742 mA at
       ff_cold in bypass the largest.

Review of the output-current servo
----------------------------------

A reviewer ran one half's bias chain on the kit's models at the eleven
corners and found that the sizing study's servo could not hold the output
current. The sizing study now carries each fix, from commit d45bf03.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - high
     - Every mirrored current was taken as fingers times 5 µA at
       V_DS = 0.9 V. The sink at 0.28 V carries about 279 µA, the surplus at
       x then needs a trim below zero, which a pfet trim cannot give, and
       output_cm and gain fail at tt and ss_hot.
     - ``sizing/drain.spice`` writes drain tables over V_GS and V_DS at all
       eleven corners, and ``sizing/bias.tcl`` takes every mirrored current
       at its own drain voltage. The servo now drives two nfet trims beside
       the legs of xbias and obias, which bias the x sources and the output
       sources. Each works in both directions from its centre, and the
       design centres the x sources on the need over the eleven corners.
     - ``make sizing`` fails when the need of a trim with three sigma of the
       bias chains' mismatch leaves its range at any of the eleven corners
       in either mode. ``tests/sizing.test``: sizing-bias-1.1 runs one
       half's bias chain at tt as an ngspice deck of kit devices and holds
       each current within 2% and the need within 2 µA of the model,
       sizing-range-1.1 to 1.8 put a need just past each end, pick the worst
       corner from unequal margins in both orders and fail garbled input,
       and sizing-drain-1.1 to 1.10 read, interpolate and refuse drain
       tables. Rows output_cm and gain hold on the schematic at tt,
       ss_hot and ff_cold, 0.966 to 0.968 V and 9.59 to 9.65, in
       ``signoff run signoff/frontend.toml``, and 0.960 to 0.971 V and
       9.52 to 9.69 over all eleven corners in one run with
       ``-D corners=full`` on the files of commit e105bd3, outside CI.
       On the extraction they read 0.976 to 1.045 V and 9.42 to 9.45 at the
       CI corners.
   * - S2
     - high
     - In bypass the common-mode loop's current is the sinks less the
       output sources, which fell below zero at every 125 °C corner, and the
       held servo could not correct it.
     - The servo trims the output sources through obias in both modes, so
       in bypass it sets the loop's current to its set point. The cm sources
       are 9 units against a cmfb diode of 4, so the set point of 45 µA at
       tt stands above the bottom of the loop's range by the 20 µA step and
       three sigma of the set point.
     - ``make sizing`` fails when the loop's room below its current, less
       the step and three sigma, or above it, less three sigma, is below
       zero at any of the eleven corners in either mode, and
       sizing-range-1.3 puts each just past. Rows output_cm and
       cm_overshoot in bypass hold on the schematic at the three CI
       corners.
   * - S3
     - medium
     - A servo node held through bypass leaks away in about a microsecond
       at 125 °C and re-acquires from a rail in 0.9 to 1.0 µs at ss_hot.
     - Both trims stay on in both modes and the servo stays closed, so no
       value is held across a mode change.
     - ``xschem/tb_servo.sch`` starts the servo node at vss and at vdd in
       each mode and prints the worst settling, held to 1 µs by our own
       row servo_from_rails in ``signoff/frontend.toml``. Its first run,
       ``signoff sim signoff/frontend.toml servo --schematic`` at commit
       ac1ebbc, read 1.12 µs at ss_hot from vdd. With the servo's MiM at 14 units
       in place of 18 it reads 835 ns there, the worst of all eleven
       corners. ``tests/frontend_switch.test`` runs the bench on a fake
       whose settling from each rail is known.

Review of the schematic before layout
-------------------------------------

A reviewer added capacitance to ground on named nets of a copy of the
schematic's subcircuit, as the layout's wires will, and ran our own
testbenches at the eleven corners and the crossings. We answered with a
wiring budget in the sizing study, new compensation and common-mode sizes
and ``make wired``, which runs the ac, switch and servo testbenches on the
subcircuit with the budget's capacitors at tt, ss_hot, ff_cold, sf_cold,
ff_high_passives_hot and ff_high_passives_cold and fails on a missed row
that ``signoff/pending`` does not hold, and then with a new mode change.
Figures of ``make wired`` come from ``tclsh tools/wired.tcl`` and
``tclsh tools/wired.tcl full`` on the files of commit bf8d376, and the
schematic's from ``signoff run signoff/frontend.toml`` on the same files.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - W1
     - high
     - The compensation MiM of about 50 fF is the size of one long wire.
       20 and 50 fF on each gain node gave 0.92 and 1.18 dB of peaking at
       ff_hot with 1 pF, and 40 fF on gain, x, y and the outputs 1.30 dB at
       ff_cold.
     - ``sizing/wiring.tcl`` gives the wire of each node, its metal, width
       and length, and takes the capacitance per µm from the kit's Magic
       technology file. Every node capacitance of the sizing model holds
       it. A nulling resistor of 3.6 kΩ sits between the gain node and the
       MiM of 4.7 µm, and the gain stage's load has 10 fingers, which moves
       the gain node's pole and the MiM's zero away from the crossover.
     - ``make wired``: peaking reads at most 0.74 dB at the six corners, at
       ff_cold with 1 pF, and ``tclsh tools/wired.tcl full`` reads at most
       0.78 dB at ff_hot with 1 pF.
       ``tests/wired.test`` holds the writer, the budget and the row check.
       Those figures are of commit bf8d376. The layout then put about
       52 fF of wire on each gain node, 8 fF of it to x, five times the
       budget, and a draft of it read 1.47 dB at ff_cold with 1 pF. The
       sizing study now sets the loop's pole at 515 MHz and the nulling
       resistor at 14.3 kΩ, which gives C_c a unit of 4.85 µm. At commit
       3be36c7 row peaking reads 0.00 dB on the schematic at the CI
       corners, at most 0.09 dB in ``make wired``, and at most 0.94 dB on
       the extraction at the eleven corners and the crossings, at ff_cold
       with 1 pF. The budget itself is not raised yet and stands on
       ``signoff/pending`` as ``logrex:budget:extraction``.
   * - W2
     - high
     - 50 fF on each output or 30 fF on ``cmfb`` took cm_overshoot to 22.1%
       and 20.6% at sf_cold, and with 30 fF on gain, x and y as well to
       28.3% at sf_cold and 23.5% at ff_cold.
     - The vref divider first carried 10 µA in place of 5 and each
       common-mode pair device was one finger, and the servo's MiM is 11
       units with its zero at 17 MHz. The new mode change (W4) made the
       loop's step response overdamped, and the pairs went back to two
       fingers for the tails' headroom (margin).
     - ``make wired``: cm_overshoot reads at most 0.65% at ff_cold, and
       ``tclsh tools/wired.tcl full`` reads at most 0.68% at ff_hot. Row
       cm_overshoot on the schematic reads at most 0.61% at the CI corners.
   * - W3
     - high
     - At the crossing ff_high_passives_hot with 2 pF, 50 fF on each gain
       node gave 97.0 MHz against 100 MHz, and a larger MiM alone makes it
       worse.
     - The nulling resistor and the larger load raise the gain node's pole,
       so the MiM could shrink while the peaking fell.
     - ``make wired``: bandwidth read 118 MHz at ff_high_passives_hot with
       2 pF at commit bf8d376, and reads 111 MHz there in ``make test`` at
       commit 3be36c7, the least of the six corners. On the extraction the
       crossings' own row bandwidth_high_passives_hot reads 101.2 MHz there
       with 2 pF in ``signoff sim signoff/frontend.toml ac -D
       corners=crossings``.
   * - W4
     - medium
     - At tt the outputs' common mode rose to ``vdd`` at both mode changes,
       and no row saw it.
     - ``xschem/tb_switch.sch`` prints ``cm_excursion_v``, the largest
       distance of the outputs' common mode from the new mode's ``.op``
       value after either change, held by the locked row cm_excursion. The
       mode change keeps the output sink constant and the decoder makes
       before it breaks. See below.
     - Row cm_excursion reads 0.196 V at tt, 0.228 V at ss_hot and
       0.215 V at ff_cold on the schematic, 0.174 to 0.225 V in ``make
       wired``, and 0.224 to 0.232 V at the crossings ss_cold_low_supply,
       ss_low_passives_cold and ff_hot_low_supply in ``signoff sim
       signoff/frontend.toml switch --schematic -D corners=crossings``. The
       planted fault ``tests/faults/decoder_break_before_make.patch`` fails
       the row and is caught. ``tests/frontend_switch.test``:
       frontend-switch-6.1 and 6.2 put bumps of 0.2 and 0.1 V after the two
       changes in both orders and read the larger within 2%, 6.3 reads no
       excursion on a still common mode, and 6.4 to 6.7 print no figure for
       a dead output, undriven outputs or a transient cut short.
   * - W5
     - medium
     - servo_from_rails read 0 s in bypass, where the differential current
       is the input passed through, while the common mode stayed outside
       its band for 677 ns at tt.
     - ``xschem/tb_servo.sch`` takes the later of the current's and the
       common mode's settling to 1% of their ``.op`` values for each start
       and mode.
     - Row servo_from_rails reads at most 669 ns at ss_hot on the
       schematic, 723 ns at ff_high_passives_hot in ``make wired`` and
       615 ns at the crossing ss_cold_low_supply. ``tests/frontend_switch.test``:
       frontend-switch-5.6 and 5.7 make the common mode the later trace and
       then the current, each within 5% of τ·ln of its start, 5.8 and 5.9
       put the common mode's tail at 0.19% and 0.21%, and 5.10 a common
       mode of 0 V.
   * - margin
     - low
     - The common-mode tails sat 20, 13 and 5 mV past saturation at
       ss_high_passives_hot, ff_hot_low_supply and ss_cold_low_supply,
       because their reference divides ``vdd``.
     - vref is the V_GS of a pair device's replica, fed 5 µA from pbias,
       over R_vref, so each tail keeps I_vref·R_vref of headroom, about
       0.23 V, whatever the supply and the pairs' V_GS. The pairs are two
       fingers each.
     - ``make sizing`` checks every device's saturation margin at all eleven
       corners, and the tails clear it by 11 to 85 mV.
       ``tests/sizing.test`` holds the check, and sizing-bias-1.1 and 1.2
       hold the model's vref within 10 mV of an ngspice deck of kit devices.

The first decoder switched the gates of the common-gate pair, the boosted
sinks, the x sources and the output boost between their bias nodes and a
rail through transmission gates, so the new path's gates rose over about
60 ns while the old path's fell within 1 ns, and for that time the outputs
had no sink. Turning the new path on first made it no better, because the
amplifier's output current was V_x/R2 − 10·I_R1: it took any current that
the bypass device drew away from x as a signal and cut its output device at
ten times that current. We probed drain switches and a two-phase decoder on
copies of the netlist, which are not committed, and neither met the row.

The repair makes the output sink the same in both modes and at every
instant of the change, whatever the split of the common-gate pair.

- R2 of each side returns to a shared node, ``ytail``, that a tail sink
  draws from. The divider still sets a differential gain of ten, but the
  output devices' common-mode current is now the tail's current less I_R1,
  so a current taken from x comes back out of the output device one for
  one and no longer ten for one.
- The x source is split. Two fingers stay on x, and the rest, about the
  input sink's current, is steered by a pfet pair either into x, in
  amplifier mode, or into y, in bypass. A copy of the common-gate pair at a
  sixth of its current, with the same gates, sets the steering pair's gates
  through two pfet diodes, so the steering follows the common-gate pair's
  split as it happens. The output sink, the output device's current plus
  M_byp's, is then the tail's current plus the input sink less the x
  sources in both modes, and the servo's need is the same in both modes.
- The amplifier stays on in bypass. Its output device carries 48 µA
  there at tt in the sizing model, so the gain node and x stay at their operating points and the way
  back starts from them.
- The bypass boost is no longer switched on and off. It is a sink of its
  own that two nfet switches steer to ``ytail`` in amplifier mode and to
  the input node in bypass, so it leaves the output sink unchanged as well.
- The decoder turns the new path's common-gate gate on at once and the old
  one off after the delay of an RC of about 100 kΩ of res_xhigh_po and
  75 fF of gate, in both directions, through a NAND and a NOR of
  ``bypass`` and its delayed copy. Make before break is
  what the change needs now that the amplifier's common mode passes a moved
  current one for one. In the overlap both common-gate devices conduct and
  the input node never loses its path. The planted fault that trades the
  NAND's and the NOR's outputs opens a gap of the same delay and fails the
  row.
- The pass pfets that put vcg on the common-gate gates sit in an n-well of
  their own tied to vcg, and vcg has a MOS capacitor of about 2 pF. With
  their body on vdd the pass devices were near cut-off at ss_cold, where
  the amplifier's gate took 8 ns to reach 0.95 V and the row read 0.72 V in
  a probe of the netlist that is not committed.

On the sizes of commit bf8d376 the schematic meets every binding row at
the CI corners, and ``make wired`` every row at its six corners. The new
mode change costs supply current. The output sources now carry the bypass
sink plus what keeps the amplifier alive in both modes, and the x sources
stay on in bypass, so the two modes draw 1.834 and 1.838 mA at ff_cold
against the reserve of 1.85 mA. The tail lifts y and the gain node, and
where mismatch lifts the gain node further at −40 °C its load loses
saturation. Outside CI, where the specification holds gain_mismatch only
at tt, one of 30 mismatch samples reads a gain of 8.89 at fs_cold and two
read down to 7.74 at the crossing ss_cold_low_supply, against 9, in
``signoff sim signoff/frontend.toml ac --schematic``. That stands on
``signoff/pending``.
