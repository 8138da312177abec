* Fake frontend: output common mode 0.9 V plus 1 kohm times the injected
* current through a second-order lowpass of 5 MHz, of damping ZETA_AMP at
* mode 0 and ZETA_BYP at mode = vdd, output current 10 times the input
.subckt frontend inp inn outp outn mode iref vdd vss
Rinput inp inn 1
Vground inn vss 0
Riref iref vss 1k
Bdrive drive vss V = 1e3 * (i(Vpositive) + i(Vnegative)) / 2
Lamp drive amp_middle 1u
Ramp amp_middle amp_low {2 * ZETA_AMP * sqrt(1e-6 / 1e-9)}
Camp amp_low vss 1n
Lbyp drive byp_middle 1u
Rbyp byp_middle byp_low {2 * ZETA_BYP * sqrt(1e-6 / 1e-9)}
Cbyp byp_low vss 1n
Bcommon common vss V = 0.9 + v(amp_low, vss) + (v(byp_low, vss) - v(amp_low, vss)) * v(mode, vss) / v(vdd, vss)
Bpositive positive vss V = v(common, vss) + 5e3 * v(inp, inn)
Vpositive outp positive 0
Bnegative negative vss V = v(common, vss) - 5e3 * v(inp, inn)
Vnegative outn negative 0
.ends
