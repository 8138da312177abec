* Fake frontend: output current 1 times the input at mode 0 and 2 times at
* mode = vdd, output common mode COMMON plus OFFSET times the mode over vdd,
* plus the mode through an RC of 50 ns less the mode through an RC of 100 ns,
* a bump of peak 0.25 at 100 ns ln 2 after each edge, times RISE after a
* rising edge and FALL after a falling one
.subckt frontend inp inn outp outn mode iref vdd vss
Rinput inp inn 1
Vground inn vss 0
Riref iref vss 1k
Bshare share vss V = v(mode, vss) / v(vdd, vss)
Rfast share fast 1k
Cfast fast vss 50p
Rslow share slow 1k
Cslow slow vss 100p
Bbump bump vss V = RISE * max(v(fast, slow), 0) + FALL * min(v(fast, slow), 0)
Bdifference difference vss V = 1e3 * v(inp, inn) * (1 + v(share, vss))
Bpositive positive vss V = COMMON + OFFSET * v(share, vss) + v(bump, vss) + v(difference, vss) / 2
Vpositive outp positive 0
Bnegative negative vss V = COMMON + OFFSET * v(share, vss) + v(bump, vss) - v(difference, vss) / 2
Vnegative outn negative 0
.ends
