* Fake frontend: 10 kohm across the inputs, its voltage at the outputs
.subckt frontend inp inn outp outn mode iref vdd vss
Rnoise inp inn 10k
Vground inn vss 0
Riref iref vss 1k
Eoutput outp outn inp inn 1
Routn outn vss 1meg
.ends
