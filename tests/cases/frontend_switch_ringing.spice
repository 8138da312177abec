* Fake frontend: output current GAIN_AMP or GAIN_BYP times the input through
* a second-order lowpass of 5 MHz, of damping ZETA_AMP at mode 0 and ZETA_BYP
* at mode = vdd, output common mode 0.9 V
.subckt frontend inp inn outp outn mode iref vdd vss
Rinput inp inn 1
Vground inn vss 0
Riref iref vss 1k
Btarget target vss V = 1e3 * v(inp, inn) * (GAIN_AMP + (GAIN_BYP - GAIN_AMP) * v(mode, vss) / v(vdd, vss))
Lamp target amp_middle 1u
Ramp amp_middle amp_low {2 * ZETA_AMP * sqrt(1e-6 / 1e-9)}
Camp amp_low vss 1n
Lbyp target byp_middle 1u
Rbyp byp_middle byp_low {2 * ZETA_BYP * sqrt(1e-6 / 1e-9)}
Cbyp byp_low vss 1n
Bdifference difference vss V = v(amp_low, vss) + (v(byp_low, vss) - v(amp_low, vss)) * v(mode, vss) / v(vdd, vss)
Bpositive outp vss V = 0.9 + v(difference, vss) / 2
Bnegative outn vss V = 0.9 - v(difference, vss) / 2
.ends
