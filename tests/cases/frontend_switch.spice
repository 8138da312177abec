* Fake frontend: output current GAIN_AMP or GAIN_BYP times the input, through
* a fast RC of TAU and a slow one of SLOW_TAU that carries SLOW_SHARE of it,
* output common mode 0.9 V plus CM_GAIN ohm times the injected current
* through an RC of CM_TAU
.subckt frontend inp inn outp outn mode iref vdd vss
Rinput inp inn 1
Vground inn vss 0
Riref iref vss 1k
Btarget target vss V = 1e3 * v(inp, inn) * (GAIN_AMP + (GAIN_BYP - GAIN_AMP) * v(mode, vss) / v(vdd, vss))
Rfast target fast 1k
Cfast fast vss {TAU / 1e3}
Rslow target slow 1k
Cslow slow vss {SLOW_TAU / 1e3}
Bdrive drive vss V = CM_GAIN * (i(Vpositive) + i(Vnegative)) / 2
Rcommon drive common 1k
Ccommon common vss {CM_TAU / 1e3}
Bpositive positive vss V = 0.9 + v(common, vss) + ((1 - SLOW_SHARE) * v(fast, vss) + SLOW_SHARE * v(slow, vss)) / 2
Vpositive outp positive 0
Bnegative negative vss V = 0.9 + v(common, vss) - ((1 - SLOW_SHARE) * v(fast, vss) + SLOW_SHARE * v(slow, vss)) / 2
Vnegative outn negative 0
.ends
