* Fake frontend: a gain of 10 A/A and one pole that moves linearly with
* the bench's cs, at LOW Hz for 1 pF and HIGH Hz for 2 pF
.subckt frontend inp inn outp outn mode iref vdd vss
Rinput inp inn 1
Vground inn vss 0
Riref iref vss 1k
Eamplifier amplified vss inp inn 10e3
Rpole amplified pole 1k
Cpole pole vss {1 / (2 * 3.141592653589793 * 1e3 * (LOW + (HIGH - LOW) * (cs - 1e-12) / 1e-12))}
Eoutput outp outn pole vss 1
Routn outn vss 1meg
.ends
