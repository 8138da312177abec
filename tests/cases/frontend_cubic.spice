* Fake frontend: an output current g (x - c x^3) of the input current x,
* with g = 10 and c = AMPLIFIER at mode 0, g = 1 and c = BYPASS at mode = vdd,
* c in 1/A^2
.subckt frontend inp inn outp outn mode iref vdd vss
.param bypass = {BYPASS} amplifier = {AMPLIFIER}
Rinput inp inn 1
Vground inn vss 0
Riref iref vss 1k
Boutput outp outn V = 1e3 * (10 - 9 * v(mode, vss) / v(vdd, vss)) * (v(inp, inn) - ({amplifier} + ({bypass} - {amplifier}) * v(mode, vss) / v(vdd, vss)) * v(inp, inn) * v(inp, inn) * v(inp, inn))
Routn outn vss 1meg
.ends
