* Fake frontend: a gain of 10 A/A at mode 0 and 1 A/A at mode = vdd
.subckt frontend inp inn outp outn mode iref vdd vss
Rinput inp inn 1
Vground inn vss 0
Riref iref vss 1k
Boutput outp outn V = (10e3 - 9e3 * v(mode, vss) / v(vdd, vss)) * v(inp, inn)
Routn outn vss 1meg
.ends
