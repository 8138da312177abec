* Fake frontend: the input on 1 ohm and the outputs held together, so no
* signal reaches the load
.subckt frontend inp inn outp outn mode iref vdd vss
Rinput inp inn 1
Vground inn vss 0
Riref iref vss 1k
Voutput outp outn 0
Routn outn vss 1meg
.ends
