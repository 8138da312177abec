# Front end at the corners

CI holds the schematic to the specification at tt, ss_hot and ff_cold.
Outside CI we ran every testbench on the schematic at all eleven corners
of the specification and at the crossings of its ranges, once each, with
the files of commit 09cfb70. Each table below names the command that made
it. The figures are those that `signoff sim` printed, and the one-way
THD inputs come from its `spec/values.csv`.

These tables are of the sizes before the wiring budget, the nulling
resistor, the one-finger common-mode pairs, the servo's 11-unit MiM and the
finer vref divider. They are not rerun on the current sizes.
`tclsh tools/wired.tcl full` holds the ac, switch and servo testbenches of
the current sizes, with the wiring budget, at all eleven corners and the
crossings of the passives, and the README gives its figures. The ac
testbench also ran on the extraction of the present layout at the
crossings, in the last section.

The tables name these figures in their columns.

| column | figure |
|---|---|
| idd | op.idd in each mode |
| vocm | op.vocm over both modes |
| gain | ac.gain_amp, the same at 1 and 2 pF |
| bandwidth | ac.bw_amp at each C_s |
| peaking | ac.peaking_amp, the larger of 1 and 2 pF |
| noise | noise.in_rms |
| bw_change | cs.bw_change_pct |
| thd one-way, thd amplifier | thd.iin_pp_1pct_dc and thd.iin_pp_1pct_amp |
| settle | switch.settle_s |
| cm overshoot | switch.cm_overshoot_pct |
| servo from rails | servo.servo_settle_s |

## Eleven corners

    signoff sim signoff/frontend.toml BENCH -D corners=full --schematic

for BENCH in op, ac, noise, cs, switch, servo and thd, at commit 09cfb70.

| corner | idd, amplifier | idd, bypass | vocm | gain | bandwidth, 1 pF | bandwidth, 2 pF | peaking | noise | bw_change | thd one-way | thd amplifier | settle | cm overshoot | servo from rails |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.528 mA | 0.980 mA | 0.967 V | 9.642 | 205 MHz | 161 MHz | 0.33 dB | 100.7 nA | 21.4% | 351 µA | 30.2 µA | 119 ns | 6.2% | 616 ns |
| ss_hot | 1.296 mA | 0.832 mA | 0.965 to 0.966 V | 9.599 | 154 MHz | 122 MHz | 0.21 dB | 103.2 nA | 20.9% | 273 µA | 24.7 µA | 160 ns | 5.9% | 835 ns |
| ff_cold | 1.807 mA | 1.157 mA | 0.967 to 0.968 V | 9.653 | 268 MHz | 209 MHz | 0.49 dB | 103.0 nA | 22.0% | ≥ 400 µA | 33.8 µA | 91 ns | 14.7% | 456 ns |
| tt_cold | 1.534 mA | 0.974 mA | 0.967 to 0.968 V | 9.676 | 221 MHz | 175 MHz | 0.26 dB | 96.6 nA | 20.7% | 356 µA | 30.3 µA | 96 ns | 12.6% | 602 ns |
| tt_hot | 1.516 mA | 0.984 mA | 0.966 V | 9.575 | 182 MHz | 141 MHz | 0.40 dB | 108.4 nA | 22.3% | 336 µA | 29.0 µA | 137 ns | 6.9% | 642 ns |
| ss_cold | 1.311 mA | 0.824 mA | 0.967 to 0.968 V | 9.698 | 185 MHz | 149 MHz | 0.11 dB | 90.8 nA | 19.3% | 295 µA | 25.4 µA | 89 ns | 10.7% | 810 ns |
| ff_hot | 1.783 mA | 1.165 mA | 0.966 V | 9.524 | 207 MHz | 158 MHz | 0.67 dB | 114.3 nA | 23.7% | ≥ 400 µA | 32.1 µA | 119 ns | 10.3% | 487 ns |
| sf_cold | 1.524 mA | 0.978 mA | 0.971 V | 9.675 | 222 MHz | 176 MHz | 0.25 dB | 96.4 nA | 20.9% | 358 µA | 30.3 µA | 90 ns | 18.0% | 617 ns |
| sf_hot | 1.508 mA | 0.988 mA | 0.970 V | 9.573 | 183 MHz | 142 MHz | 0.40 dB | 108.2 nA | 22.4% | 339 µA | 30.0 µA | 127 ns | 4.3% | 650 ns |
| fs_cold | 1.543 mA | 0.970 mA | 0.962 V | 9.676 | 221 MHz | 175 MHz | 0.25 dB | 96.7 nA | 20.6% | 354 µA | 30.0 µA | 119 ns | 8.5% | 710 ns |
| fs_hot | 1.524 mA | 0.980 mA | 0.960 to 0.961 V | 9.575 | 181 MHz | 141 MHz | 0.39 dB | 108.5 nA | 22.2% | 333 µA | 27.0 µA | 149 ns | 10.5% | 639 ns |

Every binding row and our own row servo_from_rails hold at every corner.
gain_bypass runs from 0.962 at ff_hot to 0.977 at ss_cold, switch_level
from 95.2 µA at ff_hot to 97.0 µA, and the bipolar bypass input reaches no
1% THD within the CI list at any corner, so it reads its lower bound of
400 µA. A one-way figure marked ≥ is that bound too.

The thinnest margins are these.

- cm_overshoot reaches 18.0% at sf_cold against 20%.
- servo_from_rails takes 835 ns at ss_hot against 1 µs.
- The supply current reaches 1.807 mA at ff_cold against 1.85 mA.
- thd_amplifier reads 24.7 µA at ss_hot against 20 µA.

The stretch rows miss at every corner. bw_change runs from 19.3% to 23.7%
against 10%, and bandwidth_220 from 122 to 268 MHz against 220 MHz.

## Crossings

The specification's ranges cross in ways that no named corner covers.
`signoff/frontend.corners-crossings.toml` sets them, each with the iref
that its resistor corner gives.

| corner | process | temperature | vdd | R and C | iref |
|---|---|---|---|---|---|
| ss_cold_low_supply | ss | −40 °C | 1.71 V | high | 8.5 µA |
| ff_hot_low_supply | ff | 125 °C | 1.71 V | low | 11.8 µA |
| ss_low_passives_cold | ss | −40 °C | 1.8 V | low | 11.8 µA |
| ss_low_passives_hot | ss | 125 °C | 1.8 V | low | 11.8 µA |
| ff_high_passives_cold | ff | −40 °C | 1.8 V | high | 8.5 µA |
| ff_high_passives_hot | ff | 125 °C | 1.8 V | high | 8.5 µA |

    signoff sim signoff/frontend.toml BENCH -D corners=crossings --schematic

for the same benches, at commit 09cfb70. The run holds the three CI corners
as well, which read as above.

| corner | idd, amplifier | idd, bypass | vocm | gain | bandwidth, 1 pF | bandwidth, 2 pF | peaking | noise | bw_change | thd one-way | thd amplifier | settle | cm overshoot | servo from rails |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_low_supply | 1.303 mA | 0.820 mA | 0.910 V | 9.682 | 184 MHz | 148 MHz | 0.12 dB | 90.7 nA | 19.2% | 292 µA | 23.2 µA | 118 ns | 5.9% | 1041 ns |
| ff_hot_low_supply | 1.774 mA | 1.160 mA | 0.909 V | 9.497 | 204 MHz | 156 MHz | 0.66 dB | 114.2 nA | 23.5% | ≥ 400 µA | 27.1 µA | 125 ns | 12.7% | 462 ns |
| ss_low_passives_cold | 1.809 mA | 1.141 mA | 0.959 to 0.960 V | 9.652 | 279 MHz | 221 MHz | 0.40 dB | 100.7 nA | 20.6% | ≥ 400 µA | 31.3 µA | 99 ns | 12.8% | 563 ns |
| ss_low_passives_hot | 1.784 mA | 1.145 mA | 0.953 to 0.954 V | 9.518 | 230 MHz | 180 MHz | 0.50 dB | 111.3 nA | 21.8% | ≥ 400 µA | 29.0 µA | 143 ns | 15.9% | 490 ns |
| ff_high_passives_cold | 1.309 mA | 0.834 mA | 0.971 V | 9.695 | 180 MHz | 144 MHz | 0.18 dB | 92.4 nA | 20.4% | 299 µA | 25.4 µA | 99 ns | 18.8% | 810 ns |
| ff_high_passives_hot | 1.292 mA | 0.845 mA | 0.972 V | 9.593 | 140 MHz | 109 MHz | 0.38 dB | 105.8 nA | 22.4% | 275 µA | 25.1 µA | 131 ns | 1.8% | 862 ns |

On the schematic of those sizes the block works at every crossing and
every binding row holds, and our own row servo_from_rails misses at one.

- At ss_cold_low_supply the servo node started at vss takes 1.041 µs to
  bring the amplifier-mode output within 1% of its `.op` value, against
  1 µs. From vdd it takes 730 ns there. The servo's MiM charges from the
  difference of the replica's and the reference's currents, a few µA. A
  smaller MiM would be faster but raises cm_overshoot, which reads 18.8%
  at ff_high_passives_cold with the present one. On the sizes of commit
  bf8d376 the same start settles in 615 ns there (see the README).
- The bandwidth is lowest at ff_high_passives_hot, 109 MHz at C_s 2 pF
  against 100 MHz. Fast transistors there run on the 8.5 µA iref of high
  resistors, and the high R and C of the feedback divider and MiMs set
  the loop's pole. On the extraction it is lowest there as well (see
  below).
- The supply current is highest at ss_low_passives_cold, 1.809 mA against
  1.85 mA, where the low resistors give 11.8 µA of iref.
- At 1.71 V the output common mode follows vref's divider down to 0.91 V.

## Crossings on the extraction

    signoff sim signoff/frontend.toml ac -D corners=crossings

at commit 3be36c7, on the extraction of the present layout, which holds
the three CI corners as well. The peaking column is the larger of 1 and
2 pF.

| corner | gain | bandwidth, 1 pF | bandwidth, 2 pF | peaking |
|---|---|---|---|---|
| tt | 9.451 | 215 MHz | 159 MHz | 0.34 dB |
| ss_hot | 9.439 | 167 MHz | 118 MHz | 0.00 dB |
| ff_cold | 9.427 | 255 MHz | 194 MHz | 0.94 dB |
| ss_cold_low_supply | 9.224 | 203 MHz | 150 MHz | 0.00 dB |
| ff_hot_low_supply | 9.265 | 184 MHz | 137 MHz | 0.66 dB |
| ss_low_passives_cold | 9.269 | 269 MHz | 209 MHz | 0.77 dB |
| ss_low_passives_hot | 9.284 | 217 MHz | 164 MHz | 0.54 dB |
| ff_high_passives_cold | 9.527 | 205 MHz | 148 MHz | 0.15 dB |
| ff_high_passives_hot | 9.432 | 142 MHz | 101.2 MHz | 0.10 dB |

The rows gain, bandwidth, gain_bypass and peaking hold at every crossing
on the extraction.
The bandwidth is lowest at ff_high_passives_hot, 101.2 MHz at C_s 2 pF
against 100 MHz, and `signoff/frontend.corners-crossings.toml` holds it
there in a row of its own, bandwidth_high_passives_hot. The peaking is
highest at ff_cold with C_s 1 pF, 0.94 dB against 1 dB. The two ends
pull against each other, since the compensation and the wire resistance
that widen the band at ff_high_passives_hot raise the peaking at
ff_cold.

The op testbench, in the same command with `op`, meets supply_current,
supply_reserve and output_cm at every crossing, with at most 1.757 mA at
ff_hot_low_supply in bypass and the common mode from 0.936 to 1.084 V.
The switch testbench at ff_high_passives_hot, with `switch --corner
ff_high_passives_hot`, meets mode_switch with 144 ns, cm_overshoot and
switch_level and misses cm_excursion with 0.339 V, as it does at the CI
corners. The noise, cs, thd and servo testbenches have not run at the
crossings on the extraction.
