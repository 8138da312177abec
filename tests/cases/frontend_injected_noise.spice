* Fake frontend: a 10 kohm's noise current across a noiseless 1 ohm input,
* that input's voltage at the outputs
.subckt frontend inp inn outp outn mode iref vdd vss
Ginput inp inn inp inn 1
Vground inn vss 0
Rnoise source vss 10k
Vsense source vss 0
Fnoise inn inp Vsense 1
Riref iref vss 1k
Eoutput outp outn inp inn 1
Routn outn vss 1meg
.ends
