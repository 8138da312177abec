* Fake frontend: output common mode 0.9 V plus the injected current into a
* parallel RLC of 5 MHz and damping ZETA, whose step response returns to
* 0.9 V, output current 10 times the input
.subckt frontend inp inn outp outn mode iref vdd vss
Rinput inp inn 1
Vground inn vss 0
Riref iref vss 1k
Bdrive vss tank I = (i(Vpositive) + i(Vnegative)) / 2
Rtank tank vss {sqrt(1e-7 / 1e-8) / (2 * ZETA)}
Ltank tank vss 0.1u
Ctank tank vss 10n
Bpositive positive vss V = 0.9 + v(tank, vss) + 5e3 * v(inp, inn)
Vpositive outp positive 0
Bnegative negative vss V = 0.9 + v(tank, vss) - 5e3 * v(inp, inn)
Vnegative outn negative 0
.ends
