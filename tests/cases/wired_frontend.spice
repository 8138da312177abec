** a small front end for the wiring budget's writer
.subckt frontend inp inn outp outn mode iref vdd vss
*.PININFO inp:I inn:I outp:O outn:O mode:I iref:I vdd:B vss:B
Rin_p inp x_p 1k
Rin_n inn x_n 1k
XMout_p outp x_p
+ vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad='int((nf+1)/2) * W/nf * 0.29' m=2
XMout_n outn x_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 m=2
Rmode mode vss 10k
Riref iref vss 10k
Rvdd vdd vss 10k
* spare is named in this comment only
.ends
