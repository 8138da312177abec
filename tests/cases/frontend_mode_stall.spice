* Fake frontend: output current 1 times the input at mode 0 and 2 times at
* mode = vdd, output common mode 0.9 V, and a node that from STALL on has
* no solution, so every transient stops there
.subckt frontend inp inn outp outn mode iref vdd vss
Rinput inp inn 1
Vground inn vss 0
Riref iref vss 1k
Bdifference difference vss V = 1e3 * v(inp, inn) * (1 + v(mode, vss) / v(vdd, vss))
Bpositive outp vss V = 0.9 + v(difference, vss) / 2
Bnegative outn vss V = 0.9 - v(difference, vss) / 2
Bstall stall vss V = time > STALL ? 1 - u(v(stall, vss) - 0.5) : 0
Rstall stall vss 1k
.ends
