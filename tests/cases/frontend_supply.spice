* Fake frontend: the element SUPPLY on vdd, the outputs at 0 V
.subckt frontend inp inn outp outn mode iref vdd vss
Rinput inp inn 1
Vground inn vss 0
Riref iref vss 1k
SUPPLY
Routp outp vss 1meg
Routn outn vss 1meg
.ends
