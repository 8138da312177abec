* Fake frontend: C_s across the inputs and RESISTANCE ohm between them,
* with an output of 10 times the resistor's current, so the pole is
* 1 / (2 pi RESISTANCE C_s)
.subckt frontend inp inn outp outn mode iref vdd vss
Rinput inp inn RESISTANCE
Vground inn vss 0
Riref iref vss 1k
Eoutput outp outn inp inn {10e3 / RESISTANCE}
Routn outn vss 1meg
.ends
