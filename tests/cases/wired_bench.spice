** a small bench for the wired runner's decks
x1 inp inn outp outn mode iref vdd 0 frontend
Vdd vdd 0 {vdd}
Iin inn inp 10u
Cs inp inn {cs}
.lib /kit/sky130.lib.spice tt

.param vdd=1.8 iref=10u cs=2p servo_start=0

.control
op
.endc

.subckt frontend inp inn outp outn mode iref vdd vss
*.ipin inp
.ends

.end
