* Fake frontend: two integrators of 1 mS into C, a loop of natural
* frequency FREQUENCY Hz and quality QUALITY, after a gain of 10 A/A
.subckt frontend inp inn outp outn mode iref vdd vss
Rinput inp inn 1
Vground inn vss 0
Riref iref vss 1k
Ginput vss first inp inn 1m
Gfeedback first vss second vss 1m
Rdamping first vss {QUALITY * 1e3}
Cfirst first vss {1e-3 / (2 * 3.141592653589793 * FREQUENCY)}
Gsecond vss second first vss 1m
Csecond second vss {1e-3 / (2 * 3.141592653589793 * FREQUENCY)}
Eoutput outp outn second vss 10e3
Routn outn vss 1meg
.ends
