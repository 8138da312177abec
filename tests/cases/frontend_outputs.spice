* Fake frontend: outp at 1.0 V through 500 ohm, outn at 0.9 V through 1.5 kohm
.subckt frontend inp inn outp outn mode iref vdd vss
Rinput inp inn 1
Vground inn vss 0
Riref iref vss 1k
Vpositive positive vss 1.0
Rpositive positive outp 500
Vnegative negative vss 0.9
Rnegative negative outn 1.5k
.ends
