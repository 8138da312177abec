* Fake frontend: one pole at POLE Hz after a gain of GAIN A/A
.subckt frontend inp inn outp outn mode iref vdd vss
Rinput inp inn 1
Vground inn vss 0
Riref iref vss 1k
Eamplifier amplified vss inp inn {GAIN * 1e3}
Rpole amplified pole 1k
Cpole pole vss {1 / (2 * 3.141592653589793 * 1e3 * POLE)}
Eoutput outp outn pole vss 1
Routn outn vss 1meg
.ends
